amp_powerup: output common mode of the opamp in the real MDAC after power-up and reset (DR9: CMFB reset precharge)
* vdd ramps from 0 to {vdd} in 1 us; rst is high until 1.2 us (the opamp precharges every CMFB capacitor to its
* nominal value), then low. The bias block supplies ibias (its start-up included). The CMFB clocks run from t = 0
* at 6 MHz: ck1 while clk is high, ck2 while it is low, about 1 ns apart. The pairs alternate as in a conversion of
* the zero input: pair A amplifies in even cycles (clk rises at k x 166.67 ns, amplification from 9 ns after the
* rise to about 1 ns before the next swap) and samples vcm through its bus (az = 1, aout = 0) in odd cycles; pair B
* samples the output while A amplifies and amplifies it in odd cycles; every DAC sits on vcm while its pair
* amplifies (D = 0). Sampling ends at the clk rise, top plates first, bottom plates 1 ns later. All gate levels are
* 0 / vdd of the ramping supply. refp/refn, vcm and vcmi are ideal sources. The four real comparators load the mux
* output as in the analog top (ladder taps from a real ladder on the same vcm and vcmi, bias currents from the bias
* block), their strobe running with clk (high while clk is high, 1 ns after its rise) from t = 0.
* Figure: cm_err_mv = |output CM - vcm| at 2.2 us (1 us after rst falls; 33 ns into an amplification phase of B).
* Also printed: vod_mv there (differential output, near 0 for the zero input) and the summing-node CM.

vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vis vis 0 0.9
rinp vis vinp 200
rinn vis vinn 200

* 0/1 timing waveforms (period T = 166.67 ns for the clock, 2T for the pair alternation), scaled to vdd below
vprst prst 0 pwl(0 1 1.2u 1 1.201u 0)
vpck1 pck1 0 pulse(0 1 0.5n 0.2n 0.2n 82.1n 166.67n)
vpck2 pck2 0 pulse(0 1 84n 0.2n 0.2n 82.1n 166.67n)
vpampa pampa 0 pulse(0 1 9n 0.2n 0.2n 165.27n 333.33n)
vpampb pampb 0 pulse(0 1 175.67n 0.2n 0.2n 165.27n 333.33n)
vpsta psta 0 pulse(0 1 175.67n 0.2n 0.2n 157.27n 333.33n)
vpsba psba 0 pulse(0 1 175.67n 0.2n 0.2n 158.27n 333.33n)
vpstb pstb 0 pulse(0 1 9n 0.2n 0.2n 157.27n 333.33n)
vpsbb psbb 0 pulse(0 1 9n 0.2n 0.2n 158.27n 333.33n)
brst rst 0 v = v(vdd)*v(prst)
bck1 ck1 0 v = v(vdd)*v(pck1)
bck2 ck2 0 v = v(vdd)*v(pck2)
bampa ampa 0 v = v(vdd)*v(pampa)
bampab ampab 0 v = v(vdd)*(1 - v(pampa))
bampb ampb 0 v = v(vdd)*v(pampb)
bampbb ampbb 0 v = v(vdd)*(1 - v(pampb))
bsta sta 0 v = v(vdd)*v(psta)
bsba sba 0 v = v(vdd)*v(psba)
bsbab sbab 0 v = v(vdd)*(1 - v(psba))
bstb stb 0 v = v(vdd)*v(pstb)
bsbb sbb 0 v = v(vdd)*v(psbb)
bsbbb sbbb 0 v = v(vdd)*(1 - v(psbb))

xbias vdd 0 ibias ibc0 ibc1 ibc2 ibc3 bias
* the four comparators on the mux output, as in the analog top
vpstr pstr 0 pulse(0 1 1n 0.2n 0.2n 82.1n 166.67n)
bstrobe strobe 0 v = v(vdd)*v(pstr)
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
xc0 cinp cinn t075 t105 strobe cmp0 cmp0b ibc0 vdd 0 comparator
xc1 cinp cinn t085 t095 strobe cmp1 cmp1b ibc1 vdd 0 comparator
xc2 cinp cinn t095 t085 strobe cmp2 cmp2b ibc2 vdd 0 comparator
xc3 cinp cinn t105 t075 strobe cmp3 cmp3b ibc3 vdd 0 comparator

xdut sumn sump outp outn vcm ibias ck1 ck2 rst vdd 0 opamp

* gate order by line: ampa ampab sta sba sbab ampb ampbb stb sbb sbbb / a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb
* a2z a2zb / b1p b1pb b1m b1mb b1z b1zb b2p .. b2zb / aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss
xmd outp outn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ 0 vdd 0 vdd ampa ampab 0 vdd 0 vdd ampa ampab
+ 0 vdd 0 vdd ampb ampbb 0 vdd 0 vdd ampb ampbb
+ 0 vdd vdd 0 vdd 0 0 vdd 0 vdd sba sbab 0 vdd 0 vdd vdd 0 mdac
xbsp vinp vsp 0 vdd vdd 0 bootstrap
xbsn vinn vsn 0 vdd vdd 0 bootstrap

.save v(outp) v(outn) v(sump) v(sumn) v(vdd) v(rst) v(xdut.vcp) v(xdut.vbp)
.tran 0.1n 2400n 0 0.2n
.control
run
let vocm = 0.5*(v(outp) + v(outn))
let vod = v(outp) - v(outn)
let vscm = 0.5*(v(sump) + v(sumn))
meas tran cm22 find vocm at=2.2u
meas tran od22 find vod at=2.2u
meas tran scm22 find vscm at=2.2u
meas tran vdd22 find v(vdd) at=2.2u
meas tran rst22 find v(rst) at=2.2u
let cmerr = 1000*abs(cm22 - 0.9)
let odmv = 1000*od22
print cm22 scm22 odmv vdd22 rst22
let ok = 1
if abs(vdd22 - v(vdd)[length(v(vdd)) - 1]) gt 1e-6
  echo "check: supply not at its final value at 2.2 us"
  let ok = 0
end
if rst22 gt 0.01
  echo "check: rst still high at 2.2 us"
  let ok = 0
end
if ok = 1
  echo "cm_err_mv = $&cmerr"
  echo "vod_mv = $&odmv"
else
  echo "check: bench state failed; cm_err_mv not printed"
end
.endc
.end
