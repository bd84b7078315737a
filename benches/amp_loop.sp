amp_loop: opamp loop gain in the MDAC amplification state of pair A, real mdac load (PM, UGF, DC gain, offset, power)
* The opamp is wired as in the analog top: inp = sumn, inn = sump (the p-side summing node carries Cf from outp).
* The real mdac holds pair A amplifying (ampa = 1, sta = sba = 0; C1 and C2 of A on vcm: a1z = a2z = 1) and pair B
* sampling the output (ampb = 0, stb = sbb = 1, B's DAC off); pair A's bus on the output (aout = 1, az = 0); the
* comparator mux on the output (cmo = 1, cmi = cmz = 0). The bootstrap input switches sit off on the bus (bsen = 0).
* All gates are DC levels (0 or vdd). refp/refn, vcm and vcmi are ideal sources; vinp/vinn are 0.9 V through 200 ohm.
* Comparator load: the four real comparators on cinp/cinn, wired as in the analog top (ladder taps from a real
* ladder on the same vcm and vcmi, bias currents from a real bias block), on their own supply vdc. Strobe: a DC
* level, low (reset), the comparators' state through the second half of every cycle, when the residue settles to
* the value they decide; the latch is then reset and its SR latch holds (q = 0 set by .nodeset): a DC operating
* point with the strobe high would put the StrongARM on a metastable balance. The preamps run in either state.
* Opamp bias: the same bias block's opamp output ibo into ibias (through the 0 V meter vmib), as in the analog top:
* 5.16 / 3.64 / 7.35 uA at tt / ss_cold / ff_hot (bench comp_load), printed as ib_opamp_ua.
* The loop is broken at the opamp OUTPUT, between the opamp's output pins (op, on) and the mdac's outp/outn (fp, fn),
* by Middlebrook's double injection (R. D. Middlebrook, "Measurement of loop gain in feedback systems",
* Int. J. Electronics, 1975): run 1 injects a series voltage (vinjp/vinjn, antiphase) and gives
* Tv = -vod(opamp side)/vod(network side); run 2 injects a shunt current (iinjp/iinjn, antiphase) and gives
* Ti = i(into opamp)/i(into network); T = (Tv*Ti - 1)/(Tv + Ti + 2). The opamp keeps its real load in both runs.
* ck2 = vdd, ck1 = 0, rst = 0: cs1/cs2 sit across cc1/cc2, the CMFB's normal closed state.
* Capacitor-only nodes and their DC paths (DR10): the summing nodes sump/sumn (with pair A's top plates through the
* closed ampa switches) get 1 GH to vcmi through a unity DC servo that holds the differential output at vodt; the
* opamp's vcn1 to the average of ap/an and vcp to the output CM - vcmo + vrep (the switched-capacitor CMFBs' steady
* state). Every other capacitor plate has a closed switch to a source: A's C1/C2 bottoms to vcm, A's Cf bottoms to
* the output, B's top plates to vcmi, B's bottoms to the output.
* Figures are printed only if the operating point holds (DR10, DR15), read on nets, never on device names, so that
* the deck runs on extracted netlists as well: summing nodes and B's top plates within 20 mV of vcmi, output CM
* within 20 mV of vcm, the opamp's inner nets inside the windows below, and the loop's own DC gain a0_db >= 90 dB
* as the proof that every device of the signal path is saturated; the least schematic figure is 92.0 dB at ff_hot
* (7.35 uA of bias), 2.0 dB above the bar. Per-device margins: bench amp_op (schematic only).
* Windows: the schematic's values at tt / ss_cold / ff_hot (amp_loop --schematic, the bias block's current), widened
* by 60 mV and rounded out to 10 mV (66 to 68 mV in all), less than the least saturation margin of any device there
* (102 mV at ff_hot; 177 / 129 mV at tt / ss_cold; amp_op --schematic):
*   fa, fb        0.335 / 0.236 / 0.472 V   ->  0.17 .. 0.54 V
*   ap, an, vcn1  0.720 / 0.738 / 0.716 V   ->  0.65 .. 0.80 V
*   vcp - vrep    -2.6 / -3.9 / -1.1 mV     ->  -60 .. +60 mV (the output CMFB's correction)
*   vdd - tail    0.824 / 0.526 / 1.123 V   ->  0.46 .. 1.19 V
* Also printed: offset_mv (input-referred, v(inp) - v(inn) of the opamp while the servo holds vod = 0;
* meaningful with --samples) and power_mw (opamp supply power, vdd alone: the bias block, and so the opamp's
* ibias current, is on vdc; the mdac's gates and bodies are on a separate source vdg).

* opamp supply (measured) and the gate-level/body supply of the mdac and bootstrap switches
vdd vdd 0 {vdd}
vdg vdg 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vck1 ck1 0 0
vck2 ck2 0 {vdd}
vrst rst 0 0
* target differential output for the DC servo (0 for loop gain; +-0.8 V for gain at swing)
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
* bootstrap switches, off, on pair A's bus
xbsp vinp vsp 0 vdg vdg 0 bootstrap
xbsn vinn vsn 0 vdg vdg 0 bootstrap
* the four comparators on the mux output, as in the analog top; ladder, bias and comparators on vdc
vdc vdc 0 {vdd}
vstrobe strobe 0 0
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
* the bias block's opamp output ibo is the opamp's ibias (0 V meter vmib); on vdc, so not in power_mw
xbias vdc 0 ibo ibc0 ibc1 ibc2 ibc3 bias
vmib ibo ibias 0
xc0 cinp cinn t075 t105 strobe cmp0 cmp0b ibc0 vdc 0 comparator
xc1 cinp cinn t085 t095 strobe cmp1 cmp1b ibc1 vdc 0 comparator
xc2 cinp cinn t095 t085 strobe cmp2 cmp2b ibc2 vdc 0 comparator
xc3 cinp cinn t105 t075 strobe cmp3 cmp3b ibc3 vdc 0 comparator
.nodeset v(cmp0)=0 v(cmp1)=0 v(cmp2)=0 v(cmp3)=0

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
* input-referred offset: v(inp) - v(inn) = v(sumn) - v(sump) while the DC servo holds vod = 0; and power
let vos = 1000*(vsn - vsp)
set vosv = "$&vos"
let pw = 1000*v(vdd)*(-i(vdd))
set pwv = "$&pw"
let ibu = 1e6*i(vmib)
set ibuv = "$&ibu"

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

* ---- gain with the outputs at +-0.4 V per side (vod = +0.8 and -0.8 V), at 10 Hz
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter vodt dc = 0.8
op
let vod = v(op) - v(on)
set vodp = "$&vod"
ac lin 1 10 10
let asw = 20*log10(mag((v(op) - v(on))/(v(sump) - v(sumn))))
set asp = "$&asw"
alter vodt dc = -0.8
op
let vod = v(op) - v(on)
set vodm = "$&vod"
ac lin 1 10 10
let asw = 20*log10(mag((v(op) - v(on))/(v(sump) - v(sumn))))
set asm = "$&asw"
echo "gain at a differential output of $vodp V: $asp dB; at $vodm V: $asm dB"
let aswing = $asp
if $asm < $asp
  let aswing = $asm
end
let swok = 1
if abs($vodp - 0.8) > 0.02
  let swok = 0
end
if abs($vodm + 0.8) > 0.02
  let swok = 0
end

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
  echo "offset_mv = $vosv"
  echo "power_mw = $pwv"
  echo "ib_opamp_ua = $ibuv"
  if swok = 1
    echo "a0_swing_db = $&aswing"
  else
    echo "check: servo did not reach +-0.8 V differential; a0_swing_db not printed"
  end
else
  echo "check: operating point failed (see lines above); no figure printed"
end
.endc
.end
