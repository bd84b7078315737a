* mdac: pairs A and B (C1 = C2 = Cu, Cf = 2 Cu a side, Cu = 125 fF cap_mim_m3_1), DAC, top-plate switches,
* comparator input mux, zero-input switches; pair A's Cu/8 slice samples vcm in cycle 0. MIM top plate (c0) on the
* summing node.
.subckt mdac outp outn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb
+ b1p b1pb b1m b1mb b1z b1zb b2p b2pb b2m b2mb b2z b2zb
+ aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss
* ---- pair A: capacitors (top plates ta*, bottom plates a1*, a2*, af*) ----
xca1p tap ba1p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca2p tap ba2p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcafp1 tap bafp sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* second Cf unit split 7/8 + 1/8 (area plus perimeter: 114.5 fF + 16.4 fF = 130.8 fF, one unit)
xcafp2 tap bafp sky130_fd_pr__cap_mim_m3_1 w=7.375 l=7.375
xcasp tap basp sky130_fd_pr__cap_mim_m3_1 w=2.675 l=2.675
xca1n tan ba1n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xca2n tan ba2n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcafn1 tan bafn sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcafn2 tan bafn sky130_fd_pr__cap_mim_m3_1 w=7.375 l=7.375
xcasn tan basn sky130_fd_pr__cap_mim_m3_1 w=2.675 l=2.675
* top plates: to the summing node while amplifying (NMOS lvt 2/0.15: under 1 kohm at 0.6 V even at ss_cold, a few
* percent of the loop's time constant), to vcmi while sampling (NMOS 1/0.15: opens first, so its small size keeps
* charge injection small)
xmtap tap ampa sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtan tan ampa sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtsap tap sta vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsan tan sta vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plates to the sampling bus (transmission gates: the bus swings 0.5..1.3 V)
xsa1p ba1p vsp sba sbab vdd vss mdac_tg
xsa2p ba2p vsp sba sbab vdd vss mdac_tg
xsafp bafp vsp sba sbab vdd vss mdac_tg
xsa1n ba1n vsn sba sbab vdd vss mdac_tg
xsa2n ba2n vsn sba sbab vdd vss mdac_tg
xsafn bafn vsn sba sbab vdd vss mdac_tg
* Cf to the output while amplifying
xafp bafp outp ampa ampab vdd vss mdac_tg
xafn bafn outn ampa ampab vdd vss mdac_tg
* slice (Cu/8): samples vcm in cycle 0, so pair A holds x1 = (31/32) x (headroom at full scale); samples the bus
* in the other sampling phases and joins Cf in every step
xslp basp vsp sla slab vdd vss mdac_tg
xsln basn vsn sla slab vdd vss mdac_tg
xszp basp vcm slz slzb vdd vss mdac_tg
xszn basn vcm slz slzb vdd vss mdac_tg
xsfp basp outp ampa ampab vdd vss mdac_tg
xsfn basn outn ampa ampab vdd vss mdac_tg
* DAC of C1 and C2
xda1 ba1p ba1n refp refn vcm a1p a1pb a1m a1mb a1z a1zb vdd vss mdac_dac
xda2 ba2p ba2n refp refn vcm a2p a2pb a2m a2mb a2z a2zb vdd vss mdac_dac
* ---- pair B: the same, its sampling source is the opamp output itself (vcm in cycle 11) ----
xcb1p tbp bb1p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcb2p tbp bb2p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcbfp1 tbp bbfp sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcbfp2 tbp bbfp sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcb1n tbn bb1n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcb2n tbn bb2n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcbfn1 tbn bbfn sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcbfn2 tbn bbfn sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xmtbp tbp ampb sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtbn tbn ampb sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtsbp tbp stb vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsbn tbn stb vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1p bb1p outp sbb sbbb vdd vss mdac_tg
xsb2p bb2p outp sbb sbbb vdd vss mdac_tg
xsbfp bbfp outp sbb sbbb vdd vss mdac_tg
xsb1n bb1n outn sbb sbbb vdd vss mdac_tg
xsb2n bb2n outn sbb sbbb vdd vss mdac_tg
xsbfn bbfn outn sbb sbbb vdd vss mdac_tg
xbfp bbfp outp ampb ampbb vdd vss mdac_tg
xbfn bbfn outn ampb ampbb vdd vss mdac_tg
* Cf to vcm in cycle 11, with C1 and C2 (DAC vcm switches): pair B samples zero there, so the spare step in cycle 0
* amplifies zero (injection 0), not step 11's residue of the conversion before
xbzp bbfp vcm bz bzb vdd vss mdac_tg
xbzn bbfn vcm bz bzb vdd vss mdac_tg
xdb1 bb1p bb1n refp refn vcm b1p b1pb b1m b1mb b1z b1zb vdd vss mdac_dac
xdb2 bb2p bb2n refp refn vcm b2p b2pb b2m b2mb b2z b2zb vdd vss mdac_dac
* ---- pair A's sampling bus: the opamp output in cycles 1..11, the input (bootstrap, outside) in cycle 0, vcm in test mode ----
xbuso1 vsp outp aout aoutb vdd vss mdac_tg
xbuso2 vsn outn aout aoutb vdd vss mdac_tg
xbusz1 vsp vcm az azb vdd vss mdac_tg
xbusz2 vsn vcm az azb vdd vss mdac_tg
* ---- comparator input mux: the output, the input pins (cycle 0), or vcm (cycle 0 in test mode) ----
xcmo1 cinp outp cmo cmob vdd vss mdac_tg
xcmo2 cinn outn cmo cmob vdd vss mdac_tg
xcmi1 cinp vinp cmi cmib vdd vss mdac_tg
xcmi2 cinn vinn cmi cmib vdd vss mdac_tg
xcmz1 cinp vcm cmz cmzb vdd vss mdac_tg
xcmz2 cinn vcm cmz cmzb vdd vss mdac_tg
.ends mdac

* Transmission gate, low-Vt: NMOS lvt 2/0.15, PMOS lvt 4/0.35 (the PMOS lvt's shortest L): a few kohm at 0.9 V at
* ss_cold, where regular-Vt devices are nearly off.
.subckt mdac_tg a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mdac_tg

* DAC of one capacitor, both sides: "+" puts the p side on refp and the n side on refn, "-" the reverse, "z" both on vcm.
* refp (1.3 V) is passed by a PMOS lvt 4/0.35 (a regular PMOS has only 0.15 V of overdrive at 1.3 V at ss_cold),
* refn (0.5 V) by NMOS 1/0.15 (1.2 V of gate drive), vcm (0.9 V) by a low-Vt transmission gate.
.subckt mdac_dac bp bn refp refn vcm p pb m mb z zb vdd vss
xpp bp pb refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn bn p refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp bp m refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn bn mb refp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzp bp vcm z zb vdd vss mdac_tg
xzn bn vcm z zb vdd vss mdac_tg
.ends mdac_dac
