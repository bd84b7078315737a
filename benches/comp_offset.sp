* comp_offset: input-referred offset of the +3/8 comparator, one mismatch sample a run (doc/thresholds.md).
* The time step is held to 0.1 ns: the latch resolves within the strobe's 1 ns edge.
.include $ROOT/benches/sar.sp
.param tper=166.6667n
vsup vdd 0 pwl(0 0 0.5u {vdd})
vbsup vb 0 pwl(0 0 0.5u {vdd})
iib vb ibias 5u
vthp thp 0 1.05
vthn thn 0 0.75
vstb strobe 0 pulse(0 {vdd} {1u-0.5n} 1n 1n {tper/2-1n} {tper})
vsck sck 0 pulse(0 {vdd} {1.54u-0.5n} 1n 1n 20n {tper})
vinit init 0 pwl(0 {vdd} 1.52u {vdd} 1.521u 0)
xs q sck init vd sar vlo=0.2744 lsb=0.1m
binp inp 0 v = 0.9 + v(vd)/2
binn inn 0 v = 0.9 - v(vd)/2
xc inp inn thp thn strobe q qb ibias vdd 0 comparator
cq q 0 5f
cqb qb 0 5f
.save v(q) v(vdd) v(vd)
.control
tran 0.1n 2.9u 0 0.1n
let vdv = v(vd)
let vd_first = vdv[0]
let vd_end = vdv[length(vdv)-1]
let code = (vd_end - 0.2744)/0.0001
echo "comp_offset: first trial $&vd_first V, last code $&code"
if abs(vd_first - 0.3) > 1e-6
  echo "comp_offset: the search did not start on its middle code; offset_mv not printed"
else
  if code > 0.5 and code < 510.5
    let offset_mv = (vd_end + 0.00005 - 0.3)*1000
    echo "offset_mv = $&offset_mv"
  else
    echo "comp_offset: no trip between 274.4 mV and 325.6 mV; offset_mv not printed"
  end
end
.endc
.end
