phases: dclk, swap and non-overlap timing of the phase generator
* pair_b toggles at every dclk rise (as the logic's pair_b does), through an XSPICE toggle flip-flop and a bridge
* with the logic's output delay (0.5 ns, 0.2 ns edges). Clock 6 MHz, 1 ns edges. Measured on the cycle that starts at
* 1.5 us (B starts amplifying) and the next one (A starts amplifying); every figure is the worse of the two.
vdd vdd 0 pwl(0 0 1u {vdd})
vclk clk 0 pulse(0 {vdd} 1.0001u 1n 1n 82.33n 166.667n)
vrst reset 0 pwl(0 {vdd} 1.05u {vdd} 1.051u 0)
vlo lo 0 0
xph clk reset pair_b lo lo lo lo lo lo lo lo lo lo lo
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb
+ b1p b1pb b1m b1mb b1z b1zb b2p b2pb b2m b2mb b2z b2zb
+ aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb bsen bsenb
+ strobe dclk ck1 ck2 rst vdd 0 phases
* loads standing in for the MDAC's gates: about 60 fF on each amplify line, 40 fF on each sampling line
camp1 ampa 0 60f
camp2 ampb 0 60f
cst1 sta 0 20f
cst2 stb 0 20f
csb1 sba 0 40f
csb2 sbb 0 40f
abr1 [dclk vdd] [dclkd one] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
atf one dclkd nul nul pbd pbdn tff1
.model tff1 d_tff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n rise_delay=1e-12 fall_delay=1e-12)
anul [lo] [nul] adcb
abr2 [pbd] [pair_b] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.save v(vdd) v(clk) v(dclk) v(ampa) v(ampb) v(sta) v(stb) v(sba) v(sbb) v(pair_b) v(ck1) v(ck2) v(strobe)
.tran 0.5n 1.9u
.control
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let v10 = 0.1*v(vdd)[length(v(vdd))-1]
let v90 = 0.9*v(vdd)[length(v(vdd))-1]
meas tran tclk1 when v(clk)=vh rise=1 from=1.4u
meas tran tdclk1 when v(dclk)=vh rise=1 from=1.4u
meas tran tclk2 when v(clk)=vh rise=1 from=1.6u
meas tran tdclk2 when v(dclk)=vh rise=1 from=1.6u
* the pair that starts amplifying after the clk rise at tclk1 is A (pair_b falls), after tclk2 it is B
meas tran tb_fall1 when v(ampb)=v10 fall=1 from=1.4u
meas tran ta_rise1 when v(ampa)=v10 rise=1 from=1.4u
meas tran ta_on1 when v(ampa)=v90 rise=1 from=1.4u
meas tran tb_half1 when v(ampb)=vh fall=1 from=1.4u
meas tran ta_fall2 when v(ampa)=v10 fall=1 from=1.6u
meas tran tb_rise2 when v(ampb)=v10 rise=1 from=1.6u
meas tran tb_on2 when v(ampb)=v90 rise=1 from=1.6u
meas tran ta_half2 when v(ampa)=vh fall=1 from=1.6u
meas tran tsta when v(sta)=vh fall=1 from=1.4u
meas tran tsba when v(sba)=vh fall=1 from=1.4u
meas tran tstb when v(stb)=vh fall=1 from=1.4u
meas tran tsbb when v(sbb)=vh fall=1 from=1.4u
meas tran tstr when v(strobe)=vh rise=1 from=1.4u
let d1 = tdclk1 - tclk1
let d2 = tdclk2 - tclk2
let dclk_ns = 1e9*max(d1, d2)
* the swap: the old pair's amplify phase leaving, counted from dclk
let s1 = tb_half1 - tdclk1
let s2 = ta_half2 - tdclk2
let swap_ns = 1e9*min(s1, s2)
let n1 = ta_rise1 - tb_fall1
let n2 = tb_rise2 - ta_fall2
let nonoverlap_ns = 1e9*min(n1, n2)
* settling time left: from the new pair fully in feedback to the next clk rise
let o1 = ta_on1 - tclk1
let o2 = tb_on2 - tclk2
let amp_on_ns = 1e9*max(o1, o2)
let settle_ns = 166.667 - amp_on_ns
let str_a = tstr - tsta
let strobe_lag_ns = 1e9*str_a
let lag_a = tsba - tsta
let lag_b = tsbb - tstb
let bottom_lag_ns = 1e9*min(lag_a, lag_b)
echo "dclk_ns = $&dclk_ns"
echo "swap_ns = $&swap_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "amp_on_ns = $&amp_on_ns"
echo "settle_ns = $&settle_ns"
echo "bottom_lag_ns = $&bottom_lag_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
.endc
.end
