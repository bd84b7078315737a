amp_op: per-device saturation margins of the opamp in amp_loop's state (schematic netlists only)
* The circuit is amp_loop's (pair A amplifying in the real mdac, the four real comparators on the mux output, DC
* paths on the capacitor-only nodes, the opamp's ibias from the bias block's ibo as in the analog top: 5.16 / 3.64 /
* 7.35 uA at tt / ss_cold / ff_hot, printed as ib_opamp_ua); only its operating point is taken. The device probes
* (@m...) exist only in the schematic: extracted devices are renumbered. No row uses this bench, so the sign-off run
* skips it; it runs as `signoff sim signoff/lawfulresidue.toml amp_op --schematic --corner CORNER`.
* Prints sat_margin_mv: the least |vds| - |vdsat| over the signal-path and bias devices (the first finger of each
* matched device m1, m3, m4, which are separate instances a finger), and gm, gds, cgg of m1, m2, m4, m5, m7 (one finger).
* The saturation proof of the sign-off runs is amp_loop's DC gain; this bench says which device is nearest the edge.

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
* the bias block's opamp output ibo is the opamp's ibias (0 V meter vmib), as in the analog top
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
op
let minmar = 10
let mar = abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm4a_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4a_1.msky130_fd_pr__pfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm4b_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4b_1.msky130_fd_pr__pfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm1b_1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1b_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm3a_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3a_1.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm3b_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3b_1.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5b.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xm7b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7b.msky130_fd_pr__pfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
let mar = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
if mar < minmar
  let minmar = mar
end
print @m.xdut.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xm4a_1.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm5a.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xm7a.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[cgg]
print minmar
let satmv = 1000*minmar
echo "sat_margin_mv = $&satmv"
let ibu = 1e6*i(vmib)
echo "ib_opamp_ua = $&ibu"
.endc
.end
