amp_settle: settling of the opamp in the real MDAC (pair A amplifying, pair B sampling the output) to a DAC step
* The opamp is wired as in the analog top (inp = sumn, inn = sump); the mdac's gates are the DC levels of amp_loop
* (pair A amplifying with C1 and C2 on vcm, pair B sampling the output, bus and comparator mux on the output,
* bootstrap switches off), except A's C1 DAC, which steps from vcm to "+" at ts = 110 ns: a1z falls (a1zb rises)
* with 0.1 ns edges, then 0.5 ns later a1p rises (a1pb falls). Pair A then gives out = 2x - (D1 + D2)/2 with D1 0 -> +1:
* the output steps by -0.5 VREF = -0.4 V differential (0.2 V a side).
* Comparator load: the four real comparators on cinp/cinn, wired as in the analog top (ladder taps from a real ladder
* on the same vcm and vcmi, bias currents from a real bias block); their strobe runs as in the converter, high
* from clk + 1 ns for half a period, so they latch 9 ns before the step and reset in mid-settling, at ts + 73 ns.
* Opamp bias: the same bias block's opamp output ibo into ibias, as in the analog top: 5.16 / 3.64 / 7.35 uA at
* tt / ss_cold / ff_hot (bench comp_load).
* Settled start: the DC operating point holds the summing nodes at vcmi and the differential output at 0 through
* paths that open at 1.1 ns (a unity DC servo, as in amp_loop), and vcn1/vcp at their switched-capacitor steady
* state; 1 GH inductors there stopped the transient at its first step ("timestep too small"). The CMFB clocks run as in the converter: ck1 while clk is high,
* ck2 while it is low, about 0.8 ns apart; clk rises at 100 ns and every 166.67 ns after, so ck2 closes again at
* ts + 74 ns, as in a conversion (the amplification phase starts about 10 ns after clk rises).
* Figures:
*  step_mv         differential output step (final value at ts + 140 ns + 6 clock periods, same clock phase)
*  tau_ns          settling time constant: (t(e^-6) - t(e^-3))/3, where t(e^-k) is the last time before ts + 72 ns
*                  that the error falls below e^-k of the step (the linear part of the settling, before ck2 closes)
*  settle_err_pct  |vod(ts + 140 ns) - final| in percent of the step
* Architecture budget: tau_ns <= 8 at ss_cold.
.options reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vrst rst 0 0
* CMFB clocks (period 166.67 ns)
vck1 ck1 0 pulse(0 {vdd} 100.5n 0.2n 0.2n 82.3n 166.67n)
vck2 ck2 0 pulse({vdd} 0 99.5n 0.2n 0.2n 84.3n 166.67n)
* A's C1 DAC step: z off first, then "+"
va1z a1z 0 pwl(0 {vdd} 110n {vdd} 110.1n 0)
va1zb a1zb 0 pwl(0 0 110n 0 110.1n {vdd})
va1p a1p 0 pwl(0 0 110.5n 0 110.6n {vdd})
va1pb a1pb 0 pwl(0 {vdd} 110.5n {vdd} 110.6n 0)
vis vis 0 0.9
rinp vis vinp 200
rinn vis vinn 200

xdut sumn sump outp outn vcm ibias ck1 ck2 rst vdd 0 opamp

* gate order by line: ampa ampab sta sba sbab ampb ampbb stb sbb sbbb / a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb
* a2z a2zb / b1p .. b2zb (all off) / aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss
xmd outp outn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ vdd 0 0 0 vdd 0 vdd vdd vdd 0
+ a1p a1pb 0 vdd a1z a1zb 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mdac
xbsp vinp vsp 0 vdd vdd 0 bootstrap
xbsn vinn vsn 0 vdd vdd 0 bootstrap
* the four comparators on the mux output, as in the analog top; strobe = clk + 1 ns (phases' strobe buffer)
vstrobe strobe 0 pulse(0 {vdd} 101n 0.2n 0.2n 82.1n 166.67n)
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
* the bias block's opamp output ibo is the opamp's ibias, as in the analog top
xbias vdd 0 ibias ibc0 ibc1 ibc2 ibc3 bias
xc0 cinp cinn t075 t105 strobe cmp0 cmp0b ibc0 vdd 0 comparator
xc1 cinp cinn t085 t095 strobe cmp1 cmp1b ibc1 vdd 0 comparator
xc2 cinp cinn t095 t085 strobe cmp2 cmp2b ibc2 vdd 0 comparator
xc3 cinp cinn t105 t075 strobe cmp3 cmp3b ibc3 vdd 0 comparator
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0

* DC paths for the operating point only: switches closed at t = 0 (ron 1 ohm), open from 1.1 ns (roff 1e14 ohm)
* (inn = sump: a positive vod raises sump)
vdcon dcon 0 pwl(0 1 1n 1 1.1n 0)
.model swdc sw(vt=0.5 vh=0 ron=1 roff=1e14)
ssp sump dcp dcon 0 swdc
ssn sumn dcn dcon 0 swdc
bdcp dcp 0 v = v(vcmi) + 0.5*(v(outp) - v(outn))
bdcn dcn 0 v = v(vcmi) - 0.5*(v(outp) - v(outn))
scn1 xdut.vcn1 dccn1 dcon 0 swdc
bcn1 dccn1 0 v = 0.5*(v(xdut.ap) + v(xdut.an))
scp xdut.vcp dccp dcon 0 swdc
bcp dccp 0 v = 0.5*(v(xdut.spa) + v(xdut.spb)) - v(vcm) + v(xdut.vrep)

.save v(outp) v(outn) v(sump) v(sumn)
.tran 0.02n 1250n 0 0.05n
.control
run
let vod = v(outp) - v(outn)
let ok = 1
* the start must be the settled state: summing nodes at vcmi, output CM at vcm, vod near 0
meas tran vsp0 find v(sump) at=100n
meas tran vsn0 find v(sumn) at=100n
meas tran vop0 find v(outp) at=100n
meas tran von0 find v(outn) at=100n
if abs(vsp0 - 0.6) gt 0.02
  echo "check: summing node p off vcmi at the start"
  let ok = 0
end
if abs(vsn0 - 0.6) gt 0.02
  echo "check: summing node n off vcmi at the start"
  let ok = 0
end
if abs(0.5*(vop0 + von0) - 0.9) gt 0.02
  echo "check: output CM off vcm at the start"
  let ok = 0
end
meas tran v0 find vod at=109n
meas tran vf find vod at=1250n
meas tran v140 find vod at=250n
let step = vf - v0
let stepmv = 1000*step
print v0 vf v140 stepmv
if abs(step) lt 0.1
  echo "check: output step below 0.1 V; no figure printed"
  let ok = 0
end
let e = abs(vod - vf)/abs(step)
let tk3 = -1
let tk6 = -1
meas tran tk3 when e=0.049787 fall=last from=110n to=182n
meas tran tk6 when e=0.0024788 fall=last from=110n to=182n
let tau = (tk6 - tk3)/3
let taun = 1e9*tau
let errp = 100*abs(v140 - vf)/abs(step)
print tk3 tk6 taun errp
if ok = 1
  echo "step_mv = $&stepmv"
  echo "settle_err_pct = $&errp"
  if tk3 gt 0
    if tk6 gt tk3
      echo "tau_ns = $&taun"
    else
      echo "check: error not below e^-6 of the step before ck2 closes; tau_ns not printed"
    end
  else
    echo "check: error never fell below e^-3 of the step; tau_ns not printed"
  end
else
  echo "check: start state failed (see lines above); no figure printed"
end
.endc
.end
