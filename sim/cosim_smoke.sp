lawfulresidue logic: d_cosim smoke test of the Verilator library
* Loads the library that `make cosim` builds and runs it from PWL and pulse sources: shows pair_b toggling every
* dclk (period 2 T = 333 ns), valid pulsing once a conversion (period 12 T = 2 us, one cycle wide), with the
* first valid 36 dclks after reset (none for the first conversion), and bzero high for cycle 11 only (one
* cycle a conversion, falling as in_sample rises). Runs in the cosim build folder
* (`make cosim_smoke`), where the library lies as ./lawfulresidue_cosim.so.
* Delays: adc_bridge 0.1 ns (comparator and control inputs), d_cosim output delay 0.5 ns, dac_bridge edges 0.5 ns.

.param vdd=1.8 tclk=166.667n

* dclk = clk + 6 ns, 1 ns edges, 50 %.
vdclk dclk 0 pulse(0 {vdd} 6n 1n 1n {tclk/2-1n} {tclk})
* reset high at the start, released at 100 ns, between two dclk rises; start high; test mode off.
vreset reset 0 pwl(0 {vdd} 99.5n {vdd} 100.5n 0)
vstart start 0 pwl(0 {vdd} 1u {vdd})
vtest  test_en 0 0
* Comparators: a thermometer pattern that changes at clk rises (6 ns before dclk), t = 1, 2, 3, 2.
vc0 cmp0 0 pwl(0 {vdd})
vc1 cmp1 0 pwl(0 0 999.5n 0 1000.5n {vdd})
vc2 cmp2 0 pwl(0 0 1999.5n 0 2000.5n {vdd} 3999.5n {vdd} 4000.5n 0)
vc3 cmp3 0 0

.model ab adc_bridge(in_low=0.9 in_high=0.9 rise_delay=0.1n fall_delay=0.1n)
.model db dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=0.5n t_fall=0.5n)
.model logic d_cosim(simulation="./lawfulresidue_cosim.so" delay=0.5n)

ain [test_en start reset cmp3 cmp2 cmp1 cmp0 dclk] [d_test d_start d_reset d_c3 d_c2 d_c1 d_c0 d_dclk] ab
* d_cosim vectors, most significant bit first: din[7:0], dout[24:0].
alogic [d_test d_start d_reset d_c3 d_c2 d_c1 d_c0 d_dclk]
+ [d_bzero d_tframe d_tdo d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_dacb3 d_dacb2 d_dacb1 d_dacb0 d_daca3 d_daca2 d_daca1 d_daca0 d_zero d_in_sample d_pair_b] logic
aout [d_pair_b d_in_sample d_valid d_daca0 d_dacb0 d_code9 d_bzero] [pair_b in_sample valid daca0 dacb0 code9 bzero] db

.save v(dclk) v(pair_b) v(in_sample) v(valid) v(daca0) v(dacb0) v(code9) v(bzero)

.control
tran 0.1n 9u
let tclk = 166.667e-9
let tdclk = 0
let tpb1 = 0
let tpb2 = 0
let tv1 = 0
let tv2 = 0
let tv1f = 0
let ts1 = 0
let ts2 = 0
let tbz1 = 0
let tbz2 = 0
let tbz1f = 0
meas tran tdclk when v(dclk)=0.9 rise=2
meas tran tpb1 when v(pair_b)=0.9 rise=1
meas tran tpb2 when v(pair_b)=0.9 rise=2
meas tran tv1 when v(valid)=0.9 rise=1
meas tran tv2 when v(valid)=0.9 rise=2
meas tran tv1f when v(valid)=0.9 fall=1
meas tran ts1 when v(in_sample)=0.9 rise=1
meas tran ts2 when v(in_sample)=0.9 rise=2
meas tran tbz1 when v(bzero)=0.9 rise=1
meas tran tbz2 when v(bzero)=0.9 rise=2
meas tran tbz1f when v(bzero)=0.9 fall=1
* Every measure must have found its event (a failed one keeps its preset 0).
let found = tdclk gt 0 & tpb1 gt 0 & tpb2 gt 0 & tv1 gt 0 & tv2 gt 0 & tv1f gt 0 & ts1 gt 0 & ts2 gt 0
let found = found & tbz1 gt 0 & tbz2 gt 0 & tbz1f gt 0
if found
  let out_delay_ns = (tpb1 - tdclk) / 1e-9
  let pair_b_period_ns = (tpb2 - tpb1) / 1e-9
  let in_sample_period_ns = (ts2 - ts1) / 1e-9
  let valid_period_ns = (tv2 - tv1) / 1e-9
  let valid_width_ns = (tv1f - tv1) / 1e-9
  let valid_first_dclks = (tv1 - tdclk) / tclk
  let bzero_period_ns = (tbz2 - tbz1) / 1e-9
  let bzero_width_ns = (tbz1f - tbz1) / 1e-9
  let bzero_fall_to_in_sample_ns = (ts2 - tbz1f) / 1e-9
  echo "out_delay_ns = $&out_delay_ns"
  echo "pair_b_period_ns = $&pair_b_period_ns"
  echo "in_sample_period_ns = $&in_sample_period_ns"
  echo "valid_period_ns = $&valid_period_ns"
  echo "valid_width_ns = $&valid_width_ns"
  echo "valid_first_dclks = $&valid_first_dclks"
  echo "bzero_period_ns = $&bzero_period_ns"
  echo "bzero_width_ns = $&bzero_width_ns"
  echo "bzero_fall_to_in_sample_ns = $&bzero_fall_to_in_sample_ns"
  let ok = abs(pair_b_period_ns - 333.33) lt 1 & abs(valid_period_ns - 2000) lt 1 & abs(valid_width_ns - 166.67) lt 1
  let ok = ok & abs(valid_first_dclks - 36) lt 0.1 & abs(in_sample_period_ns - 2000) lt 1
  let ok = ok & abs(bzero_period_ns - 2000) lt 1 & abs(bzero_width_ns - 166.67) lt 1
  let ok = ok & abs(bzero_fall_to_in_sample_ns) lt 0.1
  echo "cosim_smoke_ok = $&ok"
else
  echo "cosim smoke: a measure found no event (dclk $&tdclk, pair_b $&tpb1 $&tpb2, valid $&tv1 $&tv2 $&tv1f)"
  echo "cosim smoke: in_sample $&ts1 $&ts2, bzero $&tbz1 $&tbz2 $&tbz1f"
  echo "cosim_smoke_ok = 0"
end
.endc

.end
