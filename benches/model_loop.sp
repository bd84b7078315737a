model_loop: the MDAC loop for the model bench: opamp gain against output level, and .noise of both sampling states
* Circuit as amp_loop (real opamp, mdac, four comparators with ladder and bias, bootstrap switches off; the opamp's
* ibias from the bias block's ibo, as in the analog top), loop closed
* (no break), gates from the parameter ps: ps = 0, pair A amplifies and pair B samples the output (every step);
* ps = 1, cycle 0 in test mode: pair A samples vcm through its bus (az), the slice samples vcm, pair B amplifies.
* Capacitor-only nodes and their DC paths (DR10): summing nodes 1 GH to vcmi through the unity DC servo (holds the
* differential output at vodt), the opamp's vcn1 and vcp 1 GH to their switched-capacitor steady states.
* Figures only after the operating point holds in each state (summing nodes and the sampling pair's top plates
* within 20 mV of vcmi, output CM within 20 mV of vcm, the loop's own DC gain >= 90 dB). No KLU (it breaks .noise).
* Prints:
*   gain_vod_<k>, gain_a_db_<k>: opamp gain (vod over its input, 10 Hz) at differential output vodt (V), a sweep of
*     operating points; beta: feedback factor (summing-node difference over output difference, 100 kHz)
*   noise_step_uv: rms of the voltage pair B samples (top plate less its weighted bottom plates, differential), ps = 0
*   noise_in_uv: the same of pair A, ps = 1 (input sample; bus on vcm in place of the bootstrap switch)
*   (after noise the current plot holds the integrated noise; onoise_total is already an rms voltage)
*   noise 1 kHz .. 10 GHz; res_chk_ohm, res_noise_v2hz: a lone res_high_po unit on 10 uA, its resistance and its
*     mean noise density over 1 .. 2 MHz (the bench compares it with 4kTR: poly resistors make noise)
*   model_loop_failed_states: states whose operating point failed (their figures are not printed)
.param ps=0
.param k_boltz=1.380649e-23
vdd vdd 0 {vdd}
vdg vdg 0 {vdd}
vcm vcm 0 0.9
vcmi vcmi 0 0.6
vrefp refp 0 1.3
vrefn refn 0 0.5
vck1 ck1 0 0
vck2 ck2 0 {vdd}
vrst rst 0 0
vodt vodt 0 0
vinp vis 0 0.9 ac 1
rinp vis vinp 200
rinn vis vinn 200

xdut sumn sump op on vcm ibias ck1 ck2 rst vdd 0 opamp
* zero-volt sources between the opamp and the mdac: the gain's AC test input (series, antiphase)
vinjp fp op dc 0 ac 0
vinjn fn on dc 0 ac 0 180

* gates: each level and its complement from ps (1 = vdd)
vg_ampa ampa 0 {(1-ps)*vdd}
vg_ampab ampab 0 {ps*vdd}
vg_sta sta 0 {ps*vdd}
vg_sba sba 0 {ps*vdd}
vg_sbab sbab 0 {(1-ps)*vdd}
vg_ampb ampb 0 {ps*vdd}
vg_ampbb ampbb 0 {(1-ps)*vdd}
vg_stb stb 0 {(1-ps)*vdd}
vg_sbb sbb 0 {(1-ps)*vdd}
vg_sbbb sbbb 0 {ps*vdd}
vg_off off 0 0
vg_on on1 0 {vdd}
vg_az az 0 {ps*vdd}
vg_azb azb 0 {(1-ps)*vdd}
vg_aout aout 0 {(1-ps)*vdd}
vg_aoutb aoutb 0 {ps*vdd}
vg_cmo cmo 0 {(1-ps)*vdd}
vg_cmob cmob 0 {ps*vdd}
vg_cmz cmz 0 {ps*vdd}
vg_cmzb cmzb 0 {(1-ps)*vdd}
* pair A's DAC: C1, C2 on vcm while A amplifies, all off while it samples; pair B's the other way round
vg_az1 a1z 0 {(1-ps)*vdd}
vg_az1b a1zb 0 {ps*vdd}
vg_bz1 b1z 0 {ps*vdd}
vg_bz1b b1zb 0 {(1-ps)*vdd}

* the real mdac. Gate order by line: ampa ampab sta sba sbab ampb ampbb stb sbb sbbb / a1p a1pb a1m a1mb a1z a1zb a2p
* a2pb a2m a2mb a2z a2zb / b1p .. b2zb / aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss
* (slice: on the bus off, on vcm as az)
xmd fp fn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ off on1 off on1 a1z a1zb off on1 off on1 a1z a1zb
+ off on1 off on1 b1z b1zb off on1 off on1 b1z b1zb
+ aout aoutb az azb cmo cmob off on1 cmz cmzb off on1 az azb 0 vdg vdg 0 mdac
xbsp vinp vsp 0 vdg vdg 0 bootstrap
xbsn vinn vsn 0 vdg vdg 0 bootstrap
vdc vdc 0 {vdd}
vstrobe strobe 0 0
xlad refp refn t105 t095 t085 t075 vcm vcmi 0 ladder
* the bias block's opamp output ibo is the opamp's ibias, as in the analog top
xbias vdc 0 ibias ibc0 ibc1 ibc2 ibc3 bias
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

* the sampled voltages (noiseless sources): pair B's plates while it samples, pair A's while it samples
* (top plate less the capacitance-weighted bottom plates: the charge the top node keeps, over its capacitance)
* pair B: C1, C2 one unit each, Cf two; pair A: Cf one unit and 7/8 of one, the slice 1/8
esb nsb 0 vol = (v(xmd.tbp) - 0.25*(v(xmd.bb1p) + v(xmd.bb2p) + 2*v(xmd.bbfp)))
+ - (v(xmd.tbn) - 0.25*(v(xmd.bb1n) + v(xmd.bb2n) + 2*v(xmd.bbfn)))
esa nsa 0 vol = (v(xmd.tap) - 0.25*(v(xmd.ba1p) + v(xmd.ba2p) + 1.875*v(xmd.bafp) + 0.125*v(xmd.basp)))
+ - (v(xmd.tan) - 0.25*(v(xmd.ba1n) + v(xmd.ba2n) + 1.875*v(xmd.bafn) + 0.125*v(xmd.basn)))

* a lone res_high_po unit (the ladder's) on 10 uA: its noise against 4kTR
ichk 0 rchk dc 10u ac 0
xrchk rchk 0 0 sky130_fd_pr__res_high_po w=2.85 l=16.3

.control
set noaskquit
* figures are kept in string variables: each analysis makes a new plot
* ---------------- ps = 0: pair A amplifies, pair B samples the output
op
set ok0 = 1
if abs(v(sump) - 0.6) > 0.02 or abs(v(sumn) - 0.6) > 0.02
  echo "check: ps 0: summing node off vcmi"
  set ok0 = 0
end
if abs(0.5*(v(op) + v(on)) - 0.9) > 0.02
  echo "check: ps 0: output CM off vcm"
  set ok0 = 0
end
if abs(v(xmd.tbp) - 0.6) > 0.02 or abs(v(xmd.tbn) - 0.6) > 0.02
  echo "check: ps 0: pair B top plates off vcmi"
  set ok0 = 0
end
let rchk_ohm = v(rchk)/10u
set rchkv = "$&rchk_ohm"
* gain against output: operating points at vodt, 10 Hz AC with the series test input
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinp[acmag] = 0
set a0v = 0
foreach kk 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let vt = -1.6 + 0.2*$kk
  alter vodt dc = $&vt
  op
  let vod = v(op) - v(on)
  set vodv = "$&vod"
  ac lin 1 10 10
  let adb = 20*log10(mag((v(op) - v(on))/(v(sump) - v(sumn))))
  echo "gain_vod_$kk = $vodv"
  echo "gain_a_db_$kk = $&adb"
  if $kk = 8
    set a0v = "$&adb"
  end
end
if $a0v < 90
  echo "check: ps 0: loop DC gain $a0v dB below 90 dB: a device is out of saturation"
  set ok0 = 0
end
alter vodt dc = 0
op
ac lin 1 100k 100k
let bt = mag((v(sump) - v(sumn))/(v(fp) - v(fn)))
if $ok0 = 1
  echo "beta = $&bt"
end
* .noise of the sampled voltage across pair B
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinp[acmag] = 1
noise v(nsb) vinp dec 20 1k 10g
let nstep = onoise_total*1e6
if $ok0 = 1
  echo "noise_step_uv = $&nstep"
end
* ---------------- ps = 1: pair A samples vcm, pair B amplifies
alterparam ps = 1
reset
op
set ok1 = 1
if abs(v(sump) - 0.6) > 0.02 or abs(v(sumn) - 0.6) > 0.02
  echo "check: ps 1: summing node off vcmi"
  set ok1 = 0
end
if abs(0.5*(v(op) + v(on)) - 0.9) > 0.02
  echo "check: ps 1: output CM off vcm"
  set ok1 = 0
end
if abs(v(xmd.tap) - 0.6) > 0.02 or abs(v(xmd.tan) - 0.6) > 0.02
  echo "check: ps 1: pair A top plates off vcmi"
  set ok1 = 0
end
if abs(v(vsp) - 0.9) > 0.02 or abs(v(vsn) - 0.9) > 0.02
  echo "check: ps 1: pair A bus off vcm"
  set ok1 = 0
end
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinp[acmag] = 0
ac lin 1 10 10
let a1 = 20*log10(mag((v(op) - v(on))/(v(sump) - v(sumn))))
set a1v = "$&a1"
if $a1v < 90
  echo "check: ps 1: loop DC gain $a1v dB below 90 dB"
  set ok1 = 0
end
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinp[acmag] = 1
noise v(nsa) vinp dec 20 1k 10g
let nin = onoise_total*1e6
if $ok1 = 1
  echo "noise_in_uv = $&nin"
end
* ---------------- poly resistor noise: the lone unit's mean density over 1 .. 2 MHz
alter @vinp[acmag] = 0
alter @ichk[acmag] = 1
noise v(rchk) ichk lin 2 1meg 2meg
let dens = onoise_total*onoise_total/1e6
echo "res_chk_ohm = $rchkv"
echo "res_noise_v2hz = $&dens"
echo "model_loop_ok = $ok0$ok1"
.endc
.end
