bootstrap: on-resistance of the bootstrapped input switch at 0.5, 0.9 and 1.3 V, and its device stress by oxide class
* Three switches, one at each input level; each output is held 10 mV above its input, so Ron = 10 mV / I.
* after a 1 us supply ramp, en is high from 1.1 to 1.18 us, every 166.7 ns; Ron is read at the end of the third
* on-phase (1.433..1.513 us).
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pulse(0 {vdd} 1.1u 1n 1n 80n 166.7n)
venb enb 0 pulse({vdd} 0 1.1u 1n 1n 80n 166.7n)
vi1 i1 0 0.5
vi2 i2 0 0.9
vi3 i3 0 1.3
vo1 o1 0 0.51
vo2 o2 0 0.91
vo3 o3 0 1.31
x1 i1 o1 en enb vdd 0 bootstrap
x2 i2 o2 en enb vdd 0 bootstrap
x3 i3 o3 en enb vdd 0 bootstrap
.save v(vdd) i(vo1) i(vo2) i(vo3) v(en) v(enb) v(i1) v(i2) v(i3) v(o1) v(o2) v(o3)
.save v(x1.g) v(x1.ct) v(x1.cb) v(x1.x) v(x1.y) v(x2.g) v(x2.ct) v(x2.cb) v(x2.x) v(x2.y)
.save v(x3.g) v(x3.ct) v(x3.cb) v(x3.x) v(x3.y)
.tran 0.1n 1.55u
.control
run
meas tran cur1 find i(vo1) at=1.512u
meas tran cur2 find i(vo2) at=1.512u
meas tran cur3 find i(vo3) at=1.512u
let r1 = 0.01/abs(cur1)
let r2 = 0.01/abs(cur2)
let r3 = 0.01/abs(cur3)
let rmax = max(max(r1, r2), r3)
* stress at each input level: Vgs, Vgd and Vds of every device, and the bootstrap capacitor, by oxide class.
* Body pairs are not probed. Time window: three turn-ons and turn-offs after the supply ramp.
let thin_all = 0
let thick_all = 0
foreach n 1 2 3
* 1.8 V devices and the capacitor: vdd + 0.1 V (the block's budget)
  let p_cb = abs(v(x{$n}.ct) - v(x{$n}.cb))
  let p_sw_gd = abs(v(x{$n}.g) - v(i$n))
  let p_sw_gs = abs(v(x{$n}.g) - v(o$n))
  let p_sw_ds = abs(v(i$n) - v(o$n))
  let p_nc_gd = abs(v(enb) - v(x{$n}.cb))
  let p_nc_gs = abs(v(enb))
  let p_nc_ds = abs(v(x{$n}.cb))
  let p_pc_gd = abs(v(x{$n}.g) - v(x{$n}.ct))
  let p_pc_gs = abs(v(x{$n}.g) - v(vdd))
  let p_pc_ds = abs(v(x{$n}.ct) - v(vdd))
  let p_n4_gd = abs(v(x{$n}.g) - v(i$n))
  let p_n4_gs = abs(v(x{$n}.g) - v(x{$n}.cb))
  let p_n4_ds = abs(v(i$n) - v(x{$n}.cb))
  let p_ng2_gd = abs(v(enb) - v(x{$n}.y))
  let p_ng2_ds = abs(v(x{$n}.y))
* 5 V class (g5v0d10v5: 5 V gate, 10.5 V drain; mp5, mpx, mnx, mng1): 5.0 V on every pair
  let p_p5_gd = abs(v(x{$n}.x) - v(x{$n}.g))
  let p_p5_gs = abs(v(x{$n}.x) - v(x{$n}.ct))
  let p_p5_ds = abs(v(x{$n}.g) - v(x{$n}.ct))
  let p_nx_gd = abs(v(en) - v(x{$n}.x))
  let p_nx_gs = abs(v(en) - v(x{$n}.cb))
  let p_nx_ds = abs(v(x{$n}.x) - v(x{$n}.cb))
  let p_px_gd = abs(v(x{$n}.g) - v(x{$n}.x))
  let p_px_gs = abs(v(x{$n}.g) - v(x{$n}.ct))
  let p_px_ds = abs(v(x{$n}.x) - v(x{$n}.ct))
  let p_ng1_gd = abs(v(x{$n}.g) - v(vdd))
  let p_ng1_gs = abs(v(vdd) - v(x{$n}.y))
  let p_ng1_ds = abs(v(x{$n}.g) - v(x{$n}.y))
  let thin = max(p_cb, p_sw_gd)
  let thin = max(thin, p_sw_gs)
  let thin = max(thin, p_sw_ds)
  let thin = max(thin, p_nc_gd)
  let thin = max(thin, p_nc_gs)
  let thin = max(thin, p_nc_ds)
  let thin = max(thin, p_pc_gd)
  let thin = max(thin, p_pc_gs)
  let thin = max(thin, p_pc_ds)
  let thin = max(thin, p_n4_gd)
  let thin = max(thin, p_n4_gs)
  let thin = max(thin, p_n4_ds)
  let thin = max(thin, p_ng2_gd)
  let thin = max(thin, p_ng2_ds)
  let thick = max(p_p5_gd, p_p5_gs)
  let thick = max(thick, p_p5_ds)
  let thick = max(thick, p_nx_gd)
  let thick = max(thick, p_nx_gs)
  let thick = max(thick, p_nx_ds)
  let thick = max(thick, p_px_gd)
  let thick = max(thick, p_px_gs)
  let thick = max(thick, p_px_ds)
  let thick = max(thick, p_ng1_gd)
  let thick = max(thick, p_ng1_gs)
  let thick = max(thick, p_ng1_ds)
  meas tran thin_max$n max thin from=1.1u to=1.55u
  meas tran thick_max$n max thick from=1.1u to=1.55u
  let thin_all = max(thin_all, thin_max$n)
  let thick_all = max(thick_all, thick_max$n)
end
let thin_max = thin_all
let thick_max = thick_all
let vfin = v(vdd)[length(v(vdd))-1]
let thin_margin = vfin + 0.1 - thin_max
let thick_margin = 5.0 - thick_max
let margin = min(thin_margin, thick_margin)
echo "ron_05_ohm = $&r1"
echo "ron_09_ohm = $&r2"
echo "ron_13_ohm = $&r3"
echo "ron_max_ohm = $&rmax"
echo "stress_thin_max_v = $&thin_max"
echo "stress_thick_max_v = $&thick_max"
echo "stress_thin_margin_v = $&thin_margin"
echo "stress_thick_margin_v = $&thick_margin"
echo "stress_margin_v = $&margin"
.endc
.end
