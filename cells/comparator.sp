* comparator: preamp and StrongARM latch; q = 1 when inp - inn > thp - thn at the strobe's rise.
.subckt comparator inp inn thp thn strobe q qb ibias vdd vss
* --- bias: diode sinks ibias (5 uA); W/L = 4 keeps Vov near 0.1 V so the tails work with 0.1 V across them
xmb  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- first stage: two degenerated NMOS pairs (inp/inn and thp/thn) summed into resistor loads, gain about 0.95;
* one tail a pair, so tail mismatch makes no offset
* pair A (inp/inn): lvt for headroom (sources near 0.3 V at ss_cold); 10 x 2 um gives 1.2 mV sigma a device
xa1  xn inp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa2  xp inn sa2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* degeneration 17.5 kohm a leg (w 1.41 um, l 74.7 um: 0.2 % mismatch a resistor): linear beyond +-0.35 V
* (2 x 10 uA x 17.5 kohm plus the Vgs step, about 0.5 V), so both pairs keep gain at the +-3/8 thresholds (DR7),
* and matched resistors set both pairs' transconductance alike
xra1 sa1 ta vss sky130_fd_pr__res_high_po w=1.41 l=74.7
xra2 sa2 ta vss sky130_fd_pr__res_high_po w=1.41 l=74.7
* tail 20 uA: 4 x the diode's W at the same L
xta  ta ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* --- pair B (thp/thn), identical to pair A; thp steers into xp, so xp - xn follows (inp - inn) - (thp - thn)
xb1  xp thp sb1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb2  xn thn sb2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrb1 sb1 tb vss sky130_fd_pr__res_high_po w=1.41 l=74.7
xrb2 sb2 tb vss sky130_fd_pr__res_high_po w=1.41 l=74.7
xtb  tb ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* --- loads: 30 kohm each (w 2.85 um, l 261.7 um: 0.08 % mismatch); resistors, as PMOS loads need more than 0.8 V
* at ss_cold; 20 uA drop 0.6 V, so the second stage's input sits near 1.1 V at tt and 1.0 V at ss_cold
xrln vdd xn vss sky130_fd_pr__res_high_po w=2.85 l=261.7
xrlp vdd xp vss sky130_fd_pr__res_high_po w=2.85 l=261.7
* --- second preamp stage: plain NMOS pair (its input is small, no degeneration needed), gain about
* gm * 60 kohm = 6 (measured, tt), so the latch's offset counts about ten times less at the input. Its 10 uA tail (2 x the diode)
* and 60 kohm loads (0.3 V drop) put the latch input near vdd - 0.3 V. 10 x 1 um: 1.1 mV sigma a device, referred
* to the input through the first stage's gain of about 1.
xc1  yn xp tc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2  yp xn tc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtc  tc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xryn vdd yn vss sky130_fd_pr__res_high_po w=1.41 l=259.4
xryp vdd yp vss sky130_fd_pr__res_high_po w=1.41 l=259.4
* --- StrongARM latch. yp high (inp wins) -> xl1 pulls d1/o1 down first -> o1 low -> s high sets q.
* strobe buffer: the latch gets a sharp edge whatever the strobe's slope; first inverter minimum (one gate load)
xsi1_p stn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi1_n stn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2/1 um: drives the tail and the four reset gates (about 10 fF) in under 0.1 ns
xsi2_p stl stn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsi2_n stl stn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked tail: 2 um, short, a switch; weak enough that the input pair integrates for a few hundred ps
xlt  ls stl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair 4 x 0.5 um: about 2.4 mV sigma a device, divided by the preamp gain of about 6
xl1  d1 yp ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2  d2 yn ls vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled NMOS
xn1  o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2  o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: 3 x 0.5 um keeps their mismatch (about 5 mV sigma, acting late in the decision) small
xp1  o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2  o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* reset to vdd while strobe is low: outputs and the input pair's drains
xr1  o1 stl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2  o2 stl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3  d1 stl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4  d2 stl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- output buffers: equal, state-independent loads on o1 and o2
xi1_p s o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1_n s o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2_p r o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2_n r o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- SR latch of two NOR2 (s = o1 low = inp wins sets q): holds q through reset (s = r = 0); PMOS stacks 2 um
* wide for the 1.7 V slow corner
xq_p1 q_m r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_p2 q qb q_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_n1 q r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqb_p1 qb_m s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_p2 qb q qb_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqb_n1 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wire loads (estimated; rule in the datasheet)
cwinp inp vss 6f
cwinn inn vss 6f
cwq q vss 20f
.ends comparator
