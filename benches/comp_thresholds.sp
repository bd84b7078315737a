* comp_thresholds: the four comparators' trips on one ladder, and the +3/8 decision time (doc/thresholds.md).
* The time step is held to 0.1 ns: the latch resolves within the strobe's 1 ns edge.
.include $ROOT/benches/sar.sp
.param tper=166.6667n
vsup vdd 0 pwl(0 0 0.5u {vdd})
vsup3 vdd3 0 pwl(0 0 0.5u {vdd})
vbsup vb 0 pwl(0 0 0.5u {vdd})
vrefp refp 0 1.3
vrefn refn 0 0.5
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
vstb strobe 0 pulse(0 {vdd} {1u-0.5n} 1n 1n {tper/2-1n} {tper})
vsck sck 0 pulse(0 {vdd} {1.54u-0.5n} 1n 1n 20n {tper})
vinit init 0 pwl(0 {vdd} 1.52u {vdd} 1.521u 0)
* after the searches: the +3/8 comparator's decision-time step; the other three parked 40 mV below their last codes,
* as quick decisions (their slow decisions near a trip would kick the shared taps during the +3/8 one)
vdec dec 0 pwl(0 0 3.0456667u 0 3.0466667u -0.019 3.44u -0.019 3.441u 0.001)
vpark park 0 pwl(0 0 3.0456667u 0 3.0466667u -0.04)
xs_m3 q_m3 sck init vd_m3 sar10 vlo=-0.556 lsb=0.5m
binp_m3 inpx_m3 0 v = 0.9 + (v(vd_m3) + v(park))/2
binn_m3 innx_m3 0 v = 0.9 - (v(vd_m3) + v(park))/2
rinp_m3 inpx_m3 inp_m3 200
rinn_m3 innx_m3 inn_m3 200
iib_m3 vb ib_m3 5u
xc_m3 inp_m3 inn_m3 t075 t105 strobe q_m3 qb_m3 ib_m3 vdd 0 comparator
cq_m3 q_m3 0 5f
cqb_m3 qb_m3 0 5f
xs_m1 q_m1 sck init vd_m1 sar10 vlo=-0.356 lsb=0.5m
binp_m1 inpx_m1 0 v = 0.9 + (v(vd_m1) + v(park))/2
binn_m1 innx_m1 0 v = 0.9 - (v(vd_m1) + v(park))/2
rinp_m1 inpx_m1 inp_m1 200
rinn_m1 innx_m1 inn_m1 200
iib_m1 vb ib_m1 5u
xc_m1 inp_m1 inn_m1 t085 t095 strobe q_m1 qb_m1 ib_m1 vdd 0 comparator
cq_m1 q_m1 0 5f
cqb_m1 qb_m1 0 5f
xs_p1 q_p1 sck init vd_p1 sar10 vlo=-0.156 lsb=0.5m
binp_p1 inpx_p1 0 v = 0.9 + (v(vd_p1) + v(park))/2
binn_p1 innx_p1 0 v = 0.9 - (v(vd_p1) + v(park))/2
rinp_p1 inpx_p1 inp_p1 200
rinn_p1 innx_p1 inn_p1 200
iib_p1 vb ib_p1 5u
xc_p1 inp_p1 inn_p1 t095 t085 strobe q_p1 qb_p1 ib_p1 vdd 0 comparator
cq_p1 q_p1 0 5f
cqb_p1 qb_p1 0 5f
xs_p3 q_p3 sck init vd_p3 sar10 vlo=0.044 lsb=0.5m
binp_p3 inpx_p3 0 v = 0.9 + (v(vd_p3) + v(dec))/2
binn_p3 innx_p3 0 v = 0.9 - (v(vd_p3) + v(dec))/2
rinp_p3 inpx_p3 inp_p3 200
rinn_p3 innx_p3 inn_p3 200
iib_p3 vb ib_p3 5u
xc_p3 inp_p3 inn_p3 t105 t075 strobe q_p3 qb_p3 ib_p3 vdd3 0 comparator
cq_p3 q_p3 0 5f
cqb_p3 qb_p3 0 5f
.save v(q_m3) v(q_m1) v(q_p1) v(q_p3) v(vd_m3) v(vd_m1) v(vd_p1) v(vd_p3) v(vdd) v(strobe) i(vsup3) i(vrefp)
.control
tran 0.1n 3.6u 0 0.1n
meas tran vdd_v find v(vdd) at=1.45u
let qth = vdd_v/2
set qthv = "$&qth"
let nfound = 0
let maxerr = 0
let found_p3 = 0
meas tran vde_m3 find v(vd_m3) at=3.3666667u
meas tran vdf_m3 find v(vd_m3) at=1.45u
let code_m3 = (vde_m3 - (-0.556))/0.0005
if abs(vdf_m3 - (-0.3)) < 1e-6 and code_m3 > 0.5 and code_m3 < 1022.5
  let trip_m3_mv = (vde_m3 + 0.00025)*1000
  let err_m3 = abs(trip_m3_mv - (-0.3*1000))
  echo "trip_m3_mv = $&trip_m3_mv"
  let nfound = nfound + 1
  if err_m3 > maxerr
    let maxerr = err_m3
  end
else
  echo "comp_thresholds: comparator m3 ended on code $&code_m3 of 0 .. 1023 (first trial $&vdf_m3 V): no trip within its +-256 mV window"
end
meas tran vde_m1 find v(vd_m1) at=3.3666667u
meas tran vdf_m1 find v(vd_m1) at=1.45u
let code_m1 = (vde_m1 - (-0.356))/0.0005
if abs(vdf_m1 - (-0.1)) < 1e-6 and code_m1 > 0.5 and code_m1 < 1022.5
  let trip_m1_mv = (vde_m1 + 0.00025)*1000
  let err_m1 = abs(trip_m1_mv - (-0.1*1000))
  echo "trip_m1_mv = $&trip_m1_mv"
  let nfound = nfound + 1
  if err_m1 > maxerr
    let maxerr = err_m1
  end
else
  echo "comp_thresholds: comparator m1 ended on code $&code_m1 of 0 .. 1023 (first trial $&vdf_m1 V): no trip within its +-256 mV window"
end
meas tran vde_p1 find v(vd_p1) at=3.3666667u
meas tran vdf_p1 find v(vd_p1) at=1.45u
let code_p1 = (vde_p1 - (-0.156))/0.0005
if abs(vdf_p1 - (0.1)) < 1e-6 and code_p1 > 0.5 and code_p1 < 1022.5
  let trip_p1_mv = (vde_p1 + 0.00025)*1000
  let err_p1 = abs(trip_p1_mv - (0.1*1000))
  echo "trip_p1_mv = $&trip_p1_mv"
  let nfound = nfound + 1
  if err_p1 > maxerr
    let maxerr = err_p1
  end
else
  echo "comp_thresholds: comparator p1 ended on code $&code_p1 of 0 .. 1023 (first trial $&vdf_p1 V): no trip within its +-256 mV window"
end
meas tran vde_p3 find v(vd_p3) at=3.3666667u
meas tran vdf_p3 find v(vd_p3) at=1.45u
let code_p3 = (vde_p3 - (0.044))/0.0005
if abs(vdf_p3 - (0.3)) < 1e-6 and code_p3 > 0.5 and code_p3 < 1022.5
  let trip_p3_mv = (vde_p3 + 0.00025)*1000
  let err_p3 = abs(trip_p3_mv - (0.3*1000))
  echo "trip_p3_mv = $&trip_p3_mv"
  let nfound = nfound + 1
  let found_p3 = 1
  if err_p3 > maxerr
    let maxerr = err_p3
  end
else
  echo "comp_thresholds: comparator p3 ended on code $&code_p3 of 0 .. 1023 (first trial $&vdf_p3 V): no trip within its +-256 mV window"
end
if nfound = 4
  echo "max_threshold_err_mv = $&maxerr"
end
meas tran i3_avg avg i(vsup3) from=1.49u to=2.823333u
let cmp_uw = (-i3_avg + 5e-6)*vdd_v*1e6
echo "cmp_uw = $&cmp_uw"
meas tran iref avg i(vrefp) from=1.49u to=2.823333u
let ladder_ua = -iref*1e6
echo "ladder_ua = $&ladder_ua"
if found_p3 = 1
  meas tran q_before find v(q_p3) at=3.49u
  if q_before < $qthv
    let t_stb = 0
    let t_q = 0
    meas tran t_stb when v(strobe)=$qthv rise=1 from=3.49u
    meas tran t_q when v(q_p3)=$qthv rise=1 from=3.49u
    if t_stb > 3.4666667u and t_q > t_stb
      let t_decide_ns = (t_q - t_stb)*1e9
      echo "t_decide_ns = $&t_decide_ns"
    else
      echo "comp_thresholds: q of +3/8 did not rise after the strobe edge at 3.5 us; t_decide_ns not printed"
    end
  else
    echo "comp_thresholds: q of +3/8 was not low before the overdrive step; t_decide_ns not printed"
  end
end
.endc
.end
