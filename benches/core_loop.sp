core_loop: opamp loop gain in the MDAC state of pair A amplifying, the drawn opamp and mdac alone (PM, UGF, DC gain)
* amp_loop's circuit and measurement with only the drawn cells: the blocks that are not drawn become the loads and
* sources that they present, each from a simulation of those blocks (bench comp_load of the models configuration,
* same corner), given to the deck as the corner's parameters in signoff/core.toml:
*   comparators (four, on cinp/cinn through the mux, strobe low): a two-port, shunt a side (cmp_csh in series with
*   cmp_rsh) and bridge cinp-cinn (cmp_cbr in series with cmp_rbr), each exact at 30 MHz (the loop's unity-gain
*   frequency is 25 to 38 MHz); cmp_rsh is negative: the common-mode conductance there is negative (the preamps'
*   degenerated sources follow the gates);
*   bootstrap switches, off, on pair A's sampling bus vsp/vsn: bs_c in series with bs_r a side;
*   bias: the bias block's opamp output at the corner, ib_opamp, into the ibias pin (amp_loop: an ideal 5 uA);
*   ladder: vcm, vcmi, refp, refn ideal sources as in amp_loop (its taps feed only the comparators, whose input
*   the two-port holds with the real ladder behind it).
* The opamp is wired as in the analog top: inp = sumn, inn = sump (the p-side summing node carries Cf from outp).
* The mdac holds pair A amplifying (ampa = 1, sta = sba = 0; C1 and C2 of A on vcm: a1z = a2z = 1) and pair B
* sampling the output (ampb = 0, stb = sbb = 1, B's DAC off, bz = 0); pair A's bus on the output (aout = 1, az = 0);
* the comparator mux on the output (cmo = 1, cmi = cmz = 0). All gates are DC levels (0 or vdd). vinp/vinn (the
* mux's and the bootstrap's input side) are 0.9 V through 200 ohm.
* Loop break at the opamp output by Middlebrook's double injection (R. D. Middlebrook, "Measurement of loop gain in
* feedback systems", Int. J. Electronics, 1975): run 1 a series voltage, Tv = -vod(opamp side)/vod(network side);
* run 2 a shunt current, Ti = i(into opamp)/i(into network); T = (Tv*Ti - 1)/(Tv + Ti + 2).
* ck2 = vdd, ck1 = 0, rst = 0: cs1/cs2 across cc1/cc2, the CMFB's normal closed state.
* Capacitor-only nodes and their DC paths (DR10), as in amp_loop: the summing nodes get 1 GH to vcmi through a unity
* DC servo that holds vod at 0; the opamp's vcn1 to the average of ap/an, vcp to the output CM - vcmo + vrep.
* Figures only if the operating point holds (DR10, DR15), read on nets, never on device names (the deck runs on
* extracted netlists): summing nodes and B's top plates within 20 mV of vcmi, output CM within 20 mV of vcm, the
* opamp's inner nets inside the windows below, and a0_db >= 90 dB as the proof that every device of the signal path
* is saturated (as in amp_loop).
* Windows: amp_loop's rule at this bench's bias currents (the bias block's, not amp_loop's 5 uA): the schematic's
* values at tt / ss_cold / ff_hot (core_loop --schematic), widened by 60 mV and rounded out to 10 mV; 60 mV is less
* than the least saturation margin of any device at these currents (102 mV at ff_hot; 177 / 129 mV at tt / ss_cold;
* amp_op's circuit with these currents):
*   fa, fb        0.335 / 0.236 / 0.472 V   ->  0.17 .. 0.54 V (amp_loop at 5 uA: 0.22 .. 0.44 V)
*   ap, an, vcn1  0.720 / 0.738 / 0.716 V   ->  0.65 .. 0.80 V
*   vcp - vrep    -2.6 / -3.9 / -1.1 mV     ->  -60 .. +60 mV (amp_loop's)
*   vdd - tail    0.824 / 0.526 / 1.123 V   ->  0.46 .. 1.19 V
* Figures: pm_deg, ugf_mhz, a0_db.

* opamp supply and the gate-level/body supply of the mdac's switches
vdd vdd 0 {vdd}
vdg vdg 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vck1 ck1 0 0
vck2 ck2 0 {vdd}
vrst rst 0 0
* the bias block's opamp output at the corner (comp_load: ib_opamp_ua)
ib vdd ibias {ib_opamp}
* target differential output for the DC servo
vodt vodt 0 0
* converter input pins: 0.9 V through 200 ohm each
vinp vis 0 0.9
rinp vis vinp 200
rinn vis vinn 200

xdut sumn sump op on vcm ibias ck1 ck2 rst vdd 0 opamp

* loop break at the outputs: series voltage and shunt current injection, differential
vinjp fp op dc 0 ac 1
vinjn fn on dc 0 ac 1 180
iinjp 0 fp dc 0 ac 0
iinjn 0 fn dc 0 ac 0 180

* the real mdac; gates: pair A amplifying, pair B sampling the output. Gate order by line: ampa ampab sta sba sbab
* ampb ampbb stb sbb sbbb / a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb / b1p .. b2zb (all off) /
* aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss
xmd fp fn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ vdg 0 0 0 vdg 0 vdg vdg vdg 0
+ 0 vdg 0 vdg vdg 0 0 vdg 0 vdg vdg 0
+ 0 vdg 0 vdg 0 vdg 0 vdg 0 vdg 0 vdg
+ vdg 0 0 vdg vdg 0 0 vdg 0 vdg 0 vdg 0 vdg 0 vdg vdg 0 mdac
* bootstrap switches, off, on pair A's bus (comp_load: bs_c_ff, bs_r_ohm)
cbsp vsp nbsp {bs_c}
rbsp nbsp 0 {bs_r}
cbsn vsn nbsn {bs_c}
rbsn nbsn 0 {bs_r}
* the four comparators on the mux output (comp_load: cmp_csh_ff, cmp_rsh_ohm, cmp_cbr_ff, cmp_rbr_ohm)
ccsp cinp ncsp {cmp_csh}
rcsp ncsp 0 {cmp_rsh}
ccsn cinn ncsn {cmp_csh}
rcsn ncsn 0 {cmp_rsh}
ccbr cinp ncbr {cmp_cbr}
rcbr ncbr cinn {cmp_rbr}

* DC paths of the capacitor-only nodes; inn = sump, so a positive vod error raises sump
lsp sump dcp 1g
lsn sumn dcn 1g
bdcp dcp 0 v = v(vcmi) + 0.5*(v(op) - v(on) - v(vodt))
bdcn dcn 0 v = v(vcmi) - 0.5*(v(op) - v(on) - v(vodt))
lcn1 xdut.vcn1 dccn1 1g
bcn1 dccn1 0 v = 0.5*(v(xdut.ap) + v(xdut.an))
lcp xdut.vcp dccp 1g
bcp dccp 0 v = 0.5*(v(xdut.spa) + v(xdut.spb)) - v(vcm) + v(xdut.vrep)

.control
* ---- operating point at vod = 0
op
let vsp = v(sump)
let vsn = v(sumn)
let vocm = 0.5*(v(op) + v(on))
print vsp vsn vocm
let ok = 1
if abs(vsp - 0.6) > 0.02
  echo "check: summing node p off vcmi"
  let ok = 0
end
if abs(vsn - 0.6) > 0.02
  echo "check: summing node n off vcmi"
  let ok = 0
end
if abs(vocm - 0.9) > 0.02
  echo "check: output CM off vcmo"
  let ok = 0
end
if abs(v(xmd.tbp) - 0.6) > 0.02
  echo "check: pair B top plate p off vcmi"
  let ok = 0
end
if abs(v(xmd.tbn) - 0.6) > 0.02
  echo "check: pair B top plate n off vcmi"
  let ok = 0
end
if abs(v(xmd.tap) - vsp) > 0.005
  echo "check: pair A top plate p not on the summing node"
  let ok = 0
end
* inner nets against their windows (see the header)
let wfa = v(xdut.fa)
let wfb = v(xdut.fb)
let wap = v(xdut.ap)
let wan = v(xdut.an)
let wcn = v(xdut.vcn1)
let wcp = 1000*(v(xdut.vcp) - v(xdut.vrep))
let wtl = v(vdd) - v(xdut.tail)
print wfa wfb wap wan wcn wcp wtl
if wfa < 0.17 or wfa > 0.54 or wfb < 0.17 or wfb > 0.54
  echo "check: fold node fa or fb outside 0.17 .. 0.54 V"
  let ok = 0
end
if wap < 0.65 or wap > 0.80 or wan < 0.65 or wan > 0.80
  echo "check: stage-1 output ap or an outside 0.65 .. 0.80 V"
  let ok = 0
end
if wcn < 0.65 or wcn > 0.80
  echo "check: vcn1 outside 0.65 .. 0.80 V"
  let ok = 0
end
if abs(wcp) > 60
  echo "check: vcp more than 60 mV from vrep"
  let ok = 0
end
if wtl < 0.46 or wtl > 1.19
  echo "check: vdd - tail outside 0.46 .. 1.19 V"
  let ok = 0
end
set ok0 = "$&ok"

* ---- run 1: series voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 40 10 10g
let tv = -(v(op) - v(on))/(v(fp) - v(fn))
let aol = (v(op) - v(on))/(v(sump) - v(sumn))
* ---- run 2: shunt current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 10 10g
let io = i(vinjp) - i(vinjn)
let ti = io/(2 - io)
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi
let f = real(frequency)
* unity crossing, interpolated on log frequency
let n = length(f)
let k = 0
let ugf = 0
let pm = 0
let found = 0
while k < n - 1
  if found = 0
    if tmag[k] >= 1
      if tmag[k+1] < 1
        let a = ln(tmag[k])/(ln(tmag[k]) - ln(tmag[k+1]))
        let ugf = exp(ln(f[k]) + a*(ln(f[k+1]) - ln(f[k])))
        let pm = 180 + tph[k] + a*(tph[k+1] - tph[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
* cph unwraps from 10 Hz, where the 1 GH servo paths still set T (phase near 180 deg): bring the crossing's phase
* into (-360, 0] before taking the margin (bounded loop)
let kw = 0
while kw < 4
  if pm gt 180
    let pm = pm - 360
  end
  if pm le -180
    let pm = pm + 360
  end
  let kw = kw + 1
end
let a0 = 20*log10(mag(ac1.aol[0]))
let ugf_mhz = ugf/1e6
print a0 ugf_mhz pm
set found = "$&found"
set pmv = "$&pm"
set ugfv = "$&ugf_mhz"
set a0v = "$&a0"

* ---- figures, only from a valid operating point with the loop's DC gain of saturated devices
if $a0v < 90
  echo "check: loop DC gain $a0v dB below 90 dB: a device is out of saturation"
  set ok0 = 0
end
if $ok0 = 1
  if $found = 1
    echo "pm_deg = $pmv"
    echo "ugf_mhz = $ugfv"
  else
    echo "check: no unity crossing of the loop gain; pm_deg not printed"
  end
  echo "a0_db = $a0v"
else
  echo "check: operating point failed (see lines above); no figure printed"
end
.endc
.end
