comp_load: what the undrawn blocks present to the core in amp_loop's state (comparator input, bootstrap off, bias)
* The loads and sources that benches/core_loop.sp puts in place of the blocks that are not drawn, at the corner.
* State: amp_loop's (pair A amplifying, comparator mux on the output, bootstrap switches off, strobe low).
* Comparator input: the four comparators on cinp/cinn wired as in the analog top (ladder taps from a real ladder on
* ideal refp, refn, vcm, vcmi; bias currents from a real bias block), strobe low, q held at 0 (the latch in reset,
* its SR latch holding; the preamps run). cinp/cinn sit at the output CM (0.9 V, vod = 0, amp_loop's
* operating point) and are driven by ideal sources: run 1 differential (+-0.5), run 2 common mode (0.5 each).
* Per side: yd = i(into cinp)/v(cinp) in run 1, yc the same in run 2. The two-port that gives both: a shunt yc from
* each side to ground and a bridge (yd - yc)/2 from cinp to cinn.
* Bootstrap: the two switches off (en = 0), vin pins at 0.9 V through 200 ohm as in amp_loop, vout (pair A's
* sampling bus, on the output through the closed aout gate) at 0.9 V and driven with 1 V; one instance a side, so
* one shunt a side.
* Each branch is fitted at f_fit = 30 MHz (the loop's unity-gain frequency is 25 to 38 MHz over the corners, at
* 5 uA or the bias block's current) to a capacitor in series with a resistor, Y = jwC/(1 + jwRC): exact at f_fit,
* blocking DC as the gates do, its real part rising as f^2 as a Miller load's does. The differential capacitance a
* side, im(yd)/w, is also printed at 10 and 100 MHz (flatness over the loop's band), and the differential
* conductance at f_fit.
* Bias: the bias block's opamp output ibo into a diode like the opamp's ibias input (nfet 2/2), measured by a 0 V
* source: the opamp's bias current at the corner (amp_loop feeds the opamp an ideal 5 uA at every corner).
* Figures: cmp_csh_ff, cmp_rsh_ohm (shunt a side), cmp_cbr_ff, cmp_rbr_ohm (bridge), cmp_cd_ff (differential
* capacitance a side, im(y)/w, for reading), cmp_cd10_ff, cmp_cd100_ff, cmp_gd_us (conductance a side at f_fit);
* bs_c_ff, bs_r_ohm (bootstrap off, a side); ib_opamp_ua. Figures only from an operating point that holds
* (cinp/cinn currents under 1 nA at DC, every q low, every latch in reset, the bias started).

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vstrobe strobe 0 0

* comparator input, driven
vcp cinp 0 dc 0.9 ac 0.5
vcn cinn 0 dc 0.9 ac 0.5 180
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
xbias vdd 0 ibo ibc0 ibc1 ibc2 ibc3 bias
* the opamp's share: into a diode like the opamp's ibias input
vmo ibo ibd 0
xlb ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc0 cinp cinn t075 t105 strobe cmp0 cmp0b ibc0 vdd 0 comparator
xc1 cinp cinn t085 t095 strobe cmp1 cmp1b ibc1 vdd 0 comparator
xc2 cinp cinn t095 t085 strobe cmp2 cmp2b ibc2 vdd 0 comparator
xc3 cinp cinn t105 t075 strobe cmp3 cmp3b ibc3 vdd 0 comparator
* q held low: a .nodeset alone leaves the SR latches on their balance (0.90 V at tt); 10 kohm to ground tips
* them, then carries nothing (q = 0). The latch's state does not reach the input: with q on its balance the load
* differs in the tenth digit (tt).
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0
rq0 cmp0 0 10k
rq1 cmp1 0 10k
rq2 cmp2 0 10k
rq3 cmp3 0 10k

* bootstrap switches, off; vout driven
vinp vis 0 0.9
rinp vis vinp 200
rinn vis vinn 200
vbsp vsp 0 dc 0.9 ac 1
vbsn vsn 0 dc 0.9 ac 1
xbsp vinp vsp 0 vdd vdd 0 bootstrap
xbsn vinn vsn 0 vdd vdd 0 bootstrap

.control
* ---- operating point
op
let ok = 1
let icp = abs(i(vcp))
let icn = abs(i(vcn))
if icp > 1n or icn > 1n
  echo "check: comparator input draws DC current"
  let ok = 0
end
let qmax = v(cmp0)
if v(cmp1) > qmax
  let qmax = v(cmp1)
end
if v(cmp2) > qmax
  let qmax = v(cmp2)
end
if v(cmp3) > qmax
  let qmax = v(cmp3)
end
if qmax > 0.05
  echo "check: a comparator's q is not low"
  let ok = 0
end
* the StrongARM in reset (strobe low): its outputs at vdd
let olo = v(xc0.o1)
if v(xc3.o2) < olo
  let olo = v(xc3.o2)
end
if olo < v(vdd) - 0.05
  echo "check: a latch is not in reset"
  let ok = 0
end
* the bias started (its own bench, bias, reads 5.16 / 3.64 / 7.35 uA at tt / ss_cold / ff_hot)
let ibo = i(vmo)*1e6
if ibo < 2 or ibo > 10
  echo "check: bias output outside 2 .. 10 uA"
  let ok = 0
end
set ibv = "$&ibo"
set ok0 = "$&ok"

* ---- run 1: differential drive at f_fit (30 MHz); bootstrap vout driven with 1 V
ac lin 1 30meg 30meg
let yd = -i(vcp)/0.5
let ybs = -i(vbsp)
* ---- run 2: common-mode drive at f_fit
alter vcn acphase = 0
ac lin 1 30meg 30meg
let yc = -i(vcp)/0.5
* ---- differential capacitance a side at 10 and 100 MHz
alter vcn acphase = 180
ac lin 1 10meg 10meg
let cd10 = imag(-i(vcp)/0.5)/(2*pi*10e6)*1e15
ac lin 1 100meg 100meg
let cd100 = imag(-i(vcp)/0.5)/(2*pi*100e6)*1e15

* ---- series R-C fits at f_fit: R = re(1/y), C = -1/(w im(1/y))
let wfit = 2*pi*30e6
let cd10 = ac3.cd10
let ysh = ac2.yc
let ybr = (ac1.yd - ac2.yc)/2
let zsh = 1/ysh
let zbr = 1/ybr
let zbs = 1/ac1.ybs
let csh = -1e15/(wfit*imag(zsh))
let rsh = real(zsh)
let cbr = -1e15/(wfit*imag(zbr))
let rbr = real(zbr)
let cbs = -1e15/(wfit*imag(zbs))
let rbs = real(zbs)
let cd = imag(ac1.yd)/wfit*1e15
let gd = real(ac1.yd)*1e6
print csh rsh cbr rbr cd gd cd10 cd100 cbs rbs
if $ok0 = 1
  echo "cmp_csh_ff = $&csh"
  echo "cmp_rsh_ohm = $&rsh"
  echo "cmp_cbr_ff = $&cbr"
  echo "cmp_rbr_ohm = $&rbr"
  echo "cmp_cd_ff = $&cd"
  echo "cmp_cd10_ff = $&cd10"
  echo "cmp_cd100_ff = $&cd100"
  echo "cmp_gd_us = $&gd"
  echo "bs_c_ff = $&cbs"
  echo "bs_r_ohm = $&rbs"
  echo "ib_opamp_ua = $ibv"
else
  echo "check: operating point failed (see lines above); no figure printed"
end
.endc
.end
