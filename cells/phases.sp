* phases: clock phases and switch gate drivers of lawfulresidue, from clk and the logic's registered levels.
.subckt phases clk reset pair_b in_sample zero bzero da0 da1 da2 da3 db0 db1 db2 db3
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb
+ b1p b1pb b1m b1mb b1z b1zb b2p b2pb b2m b2mb b2z b2zb
+ aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb bsen bsenb
+ strobe dclk ck1 ck2 rst vdd vss

* ---- clock input buffer ----
xck0 clk ckb vdd vss ph_inv
xck1 ckb ckx vdd vss ph_inv
* strobe (= clk) to four comparators, delayed by two slow inverters (about 1 ns at tt) so that the comparators latch
* only after the sampling pair's top plates have opened: their kickback cannot reach a sample
xst0 ckb stb0 vdd vss ph_invs
xst3 stb0 stb1 vdd vss ph_invs
xst6 stb1 stb4 vdd vss ph_inv
xst1 stb4 strobe_n vdd vss ph_inv4
xst2 strobe_n strobe vdd vss ph_inv4

* ---- dclk (the logic's clock) = clk + about 6 ns at tt: RC delay (res_high_po 30 kohm, MIM 200 fF) between
* inverters; a poly R and a MIM C track each other across the R/C corners better than an inverter chain ----
xdr1 ckx dd1 vss sky130_fd_pr__res_high_po w=0.5 l=45
xdc1 dd1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdi1 dd1 dd2 vdd vss ph_inv
xdi2 dd2 dd3 vdd vss ph_inv
xdi3 dd3 dclk_n vdd vss ph_inv4
xdi4 dclk_n dclk vdd vss ph_inv4

* ---- swap: pair_b through an RC delay (45 kohm, 200 fF) of about 9 ns at tt (>= 6 ns at ff_hot) ----
xsw0 pair_b pb1 vdd vss ph_inv
xsw1 pb1 pb2 vdd vss ph_inv
xsr1 pb2 ps1 vss sky130_fd_pr__res_high_po w=0.5 l=68
xsc1 ps1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsw2 ps1 ps2 vdd vss ph_inv
xsw3 ps2 sw vdd vss ph_inv
xsw4 sw swb vdd vss ph_inv

* ---- non-overlap: cross-coupled NORs, each fed back from the other's final driver through three slow inverters
* (about 0.5 ns each), so the new pair's phase rises >= 1 ns after the old one has fallen ----
xno1 sw fbb na vdd vss ph_nor2
xno2 swb fba nb vdd vss ph_nor2
xna1 na na1 vdd vss ph_inv
xna0 na1 na2 vdd vss ph_inv
xna2 na2 ampab vdd vss ph_inv4
xna3 ampab ampa vdd vss ph_inv4
xnb1 nb nb1 vdd vss ph_inv
xnb0 nb1 nb2 vdd vss ph_inv
xnb2 nb2 ampbbi vdd vss ph_inv4
xnb3 ampbbi ampb vdd vss ph_inv4
xfa1 ampa fa1 vdd vss ph_invs
xfa2 fa1 fa2 vdd vss ph_invs
xfa3 fa2 fa3 vdd vss ph_invs
xfa4 fa3 fba vdd vss ph_inv
xfb1 ampb fb1 vdd vss ph_invs
xfb2 fb1 fb2 vdd vss ph_invs
xfb3 fb2 fb3 vdd vss ph_invs
xfb4 fb3 fbb vdd vss ph_inv
* ampbb (the PMOS gates of pair B's Cf switches) = zl AND NOT fbb: low outside cycle 11, so pair B's Cf bottom
* plates stay on the output while pair B amplifies and samples it. Released with ampb, they kicked the summing nodes
* while pair B's top-plate switches still conducted (failure notes, SNDR at ff_hot). zl: set by bzero once ampb has
* fallen, cleared when ampb rises (or reset). So Cf leaves the output in cycle 11 only after ampb has fallen (fbb),
* before bz closes, and is back when ampb rises in cycle 0, not at bzero's fall (joined then, it kicked pair A's
* loop just before the swap: failure notes)
xzl0 ampb rst rz_n vdd vss ph_nor2
xzl1 rz_n rz vdd vss ph_inv
xzl2 rz zlb zl vdd vss ph_nor2
xzl3 bzero zl zlb vdd vss ph_nor2
xzl4 zl zln vdd vss ph_inv
xab1 zln fbb abp vdd vss ph_nor2
xab2 abp abn vdd vss ph_inv
xab3 abn ampbb vdd vss ph_inv4

* ---- sampling: the pair that is not amplifying samples from the swap until the next clk rise, top plates (sta/stb)
* first, bottom plates (sba/sbb) about 1 ns later. Which pair amplified at the last clk rise (q = 1: B): ----
xq ampb ckx q qb vdd vss ph_dff
* A samples while B amplifies and q = 0 (B's amplification began after the last clk rise); B likewise.
xsa1 ampb qb sta_n vdd vss ph_nand2
xsa2 sta_n sta_x vdd vss ph_inv
xsa3 sta_x sta_nn vdd vss ph_inv
xsa4 sta_nn sta vdd vss ph_inv4
xsb1 ampa q stb_n vdd vss ph_nand2
xsb2 stb_n stb_x vdd vss ph_inv
* stb also carries the over-range flush (fl, below)
xsb3 stb_x fl stb_nn vdd vss ph_nor2
xsb4 stb_nn stb vdd vss ph_inv4
* bottom plates: the same phase, its falling edge about 1 ns later (OR of the phase and its delayed copy)
xba1 sta_x bd1 vdd vss ph_inv
xba2 bd1 bd2 vdd vss ph_invs
xba3 bd2 bd3 vdd vss ph_invs
xba4 bd1 bd3 sba_p vdd vss ph_nand2
xba5 sba_p sbab vdd vss ph_inv4
xba6 sbab sba vdd vss ph_inv4
xbb1 stb_x be1 vdd vss ph_inv
xbb2 be1 be2 vdd vss ph_invs
xbb3 be2 be3 vdd vss ph_invs
xbb4 be1 be3 sbb_p vdd vss ph_nand2
* pair B's bottom plates: to the output (sbb) outside cycle 11; in cycle 11 (bzero) Cf to vcm (bz), C1 and C2 to
* vcm through their DAC (zs of xgb1, xgb2), so pair B samples zero
xbz0 bzero bzn vdd vss ph_inv
xbb7 sbb_p bzn sbb_n vdd vss ph_nand2
xbb8 sbb_n sbb_x vdd vss ph_inv
xbb5 sbb_x sbbb vdd vss ph_inv4
xbb6 sbbb sbb vdd vss ph_inv4
xbz1 sbb_p bzero bz_n vdd vss ph_nand2
xbz2 bz_n bz_x vdd vss ph_inv
xbz3 bz_x bzb vdd vss ph_inv4
xbz4 bzb bz vdd vss ph_inv4
* pair A's slice: A's bottom-plate phase, to vcm in cycle 0 (in_sample), to the bus otherwise
xsl1 sba isb slab vdd vss ph_nand2
xsl2 slab sla vdd vss ph_inv
xsz1 sba in_sample slzb vdd vss ph_nand2
xsz2 slzb slz vdd vss ph_inv

* ---- over-range flush: from the strobe that ends cycle 0 until pair A amplifies step 1, pair B's top plates go to
* vcmi while still on the summing nodes, so step 1 starts from vcmi whatever the spare step left there ----
xfl0 in_sample stb4 c0 c0b vdd vss ph_dff
xfl1 c0 ampab flb vdd vss ph_nand2
xfl2 flb fl vdd vss ph_inv

* ---- DAC gates: bit AND amplify phase; vcm when neither bit of the capacitor is set ----
xga1 da0 da1 ampa a1p a1pb a1m a1mb a1z a1zb vdd vss ph_dacgate
xga2 da2 da3 ampa a2p a2pb a2m a2mb a2z a2zb vdd vss ph_dacgate
xgb1 db0 db1 ampb bz_x b1p b1pb b1m b1mb b1z b1zb vdd vss ph_dacgatez
xgb2 db2 db3 ampb bz_x b2p b2pb b2m b2mb b2z b2zb vdd vss ph_dacgatez

* ---- pair A's bus source (output, input through the bootstrap, or vcm in test mode) and the comparator mux ----
* in_sample changes at dclk. The bootstrap (and the vcm switch of test mode) follow it at once: they must be on
* before pair A starts sampling at the swap. The comparator mux and the bus-to-output switch follow a copy of
* in_sample delayed like the swap (isd), so that they move only once the new pair is in feedback.
xin0 in_sample isb vdd vss ph_inv
xzr0 zero zb vdd vss ph_inv
xid0 isb id1 vdd vss ph_inv
xidr id1 id2 vss sky130_fd_pr__res_high_po w=0.5 l=68
xidc id2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xid2 id2 id3 vdd vss ph_inv
xid3 id3 isd vdd vss ph_inv
xid4 isd isdb vdd vss ph_inv
* bus to the output: off from dclk of cycle 0 (before the bootstrap turns on) until the swap that ends it
xao1 in_sample isd aout_n vdd vss ph_nor2
xao2 aout_n aoutb vdd vss ph_inv
xao3 aoutb aout vdd vss ph_inv
* mux on the output: outside the delayed cycle 0
xcm1 isdb cmob vdd vss ph_inv
xcm2 cmob cmo vdd vss ph_inv
* input (bootstrap enable): cycle 0 and not test mode; mux on the input pins: delayed cycle 0, not test mode
xbi1 in_sample zb bsenb vdd vss ph_nand2
xbi2 bsenb bsen vdd vss ph_inv
xci1 isd zb cmib vdd vss ph_nand2
xci2 cmib cmi vdd vss ph_inv
* vcm (bus, and mux delayed): cycle 0 in test mode
xzi1 in_sample zero azb vdd vss ph_nand2
xzi2 azb az vdd vss ph_inv
xzc1 isd zero cmzb vdd vss ph_nand2
xzc2 cmzb cmz vdd vss ph_inv

* ---- CMFB phases: ck1 while clk is high, ck2 while it is low, non-overlapping ----
xc1 ckb c2f c1n vdd vss ph_nor2
xc2 ckx c1f c2n vdd vss ph_nor2
xc3 c1n ck1 vdd vss ph_buf
xc4 c2n ck2 vdd vss ph_buf
xc5 ck1 c1f vdd vss ph_buf
xc6 ck2 c2f vdd vss ph_buf
* opamp CMFB precharge during reset
xr1 reset rb vdd vss ph_inv
xr2 rb rst vdd vss ph_inv
* wire loads (estimated; rule in the datasheet)
cwampa ampa vss 10f
cwampab ampab vss 10f
cwsta sta vss 10f
cwsba sba vss 10f
cwsbab sbab vss 10f
cwampb ampb vss 10f
cwampbb ampbb vss 10f
cwstb stb vss 10f
cwsbb sbb vss 10f
cwsbbb sbbb vss 10f
cwa1p a1p vss 10f
cwa1pb a1pb vss 10f
cwa1m a1m vss 10f
cwa1mb a1mb vss 10f
cwa1z a1z vss 10f
cwa1zb a1zb vss 10f
cwa2p a2p vss 10f
cwa2pb a2pb vss 10f
cwa2m a2m vss 10f
cwa2mb a2mb vss 10f
cwa2z a2z vss 10f
cwa2zb a2zb vss 10f
cwb1p b1p vss 10f
cwb1pb b1pb vss 10f
cwb1m b1m vss 10f
cwb1mb b1mb vss 10f
cwb1z b1z vss 10f
cwb1zb b1zb vss 10f
cwb2p b2p vss 10f
cwb2pb b2pb vss 10f
cwb2m b2m vss 10f
cwb2mb b2mb vss 10f
cwb2z b2z vss 10f
cwb2zb b2zb vss 10f
cwaout aout vss 10f
cwaoutb aoutb vss 10f
cwaz az vss 10f
cwazb azb vss 10f
cwcmo cmo vss 10f
cwcmob cmob vss 10f
cwcmi cmi vss 10f
cwcmib cmib vss 10f
cwcmz cmz vss 10f
cwcmzb cmzb vss 10f
cwsla sla vss 10f
cwslab slab vss 10f
cwslz slz vss 10f
cwslzb slzb vss 10f
cwbz bz vss 10f
cwbzb bzb vss 10f
* wire loads (estimated; rule in the datasheet)
cwstrobe strobe vss 30f
cwdclk dclk vss 20f
cwck1 ck1 vss 20f
cwck2 ck2 vss 20f
cwrst rst vss 20f
cwbsen bsen vss 20f
cwbsenb bsenb vss 20f
.ends phases

* ---- gates used by phases (minimum-length logic, sized for a few fF to a few hundred fF) ----
* inverter 0.5/1: about 100 ps into 10 fF
.subckt ph_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ph_inv
* 4x inverter for gate lines (up to about 16 switch gates, some 100 fF)
.subckt ph_inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ph_inv4
* slow inverter (long channel) for the 1 ns bottom-plate lag
.subckt ph_invs a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends ph_invs
.subckt ph_buf a y vdd vss
x1 a m vdd vss ph_inv
x2 m y vdd vss ph_inv
.ends ph_buf
.subckt ph_nand2 a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_nand2
.subckt ph_nor2 a b y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ph_nor2
* transmission gate 0.5/1 for the flip-flop
.subckt ph_tg a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp a gb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ph_tg
* positive-edge master-slave flip-flop (transmission gates); q = d at the rising edge of ck
.subckt ph_dff d ck q qb vdd vss
xi0 ck ckn vdd vss ph_inv
xi1 ckn ckp vdd vss ph_inv
* master: transparent while ck is low
xt1 d m1 ckn ckp vdd vss ph_tg
xi2 m1 m2 vdd vss ph_inv
xi3 m2 m3 vdd vss ph_inv
xt2 m3 m1 ckp ckn vdd vss ph_tg
* slave: transparent while ck is high
xt3 m2 s1 ckp ckn vdd vss ph_tg
xi4 s1 q vdd vss ph_inv
xi5 q s3 vdd vss ph_inv
xt4 s3 s1 ckn ckp vdd vss ph_tg
xi6 q qb vdd vss ph_inv
.ends ph_dff
* DAC gate of one capacitor: p = bp AND amp, m = bm AND amp, z = amp AND NOT (bp OR bm); both polarities
.subckt ph_dacgate bp bm amp p pb m mb z zb vdd vss
x1 bp amp pb vdd vss ph_nand2
x2 pb p vdd vss ph_inv
x3 bm amp mb vdd vss ph_nand2
x4 mb m vdd vss ph_inv
x5 bp bm nbm vdd vss ph_nor2
x6 nbm amp zb vdd vss ph_nand2
x7 zb z vdd vss ph_inv
.ends ph_dacgate
* the same with vcm forced: z = (amp AND NOT (bp OR bm)) OR zs
.subckt ph_dacgatez bp bm amp zs p pb m mb z zb vdd vss
x1 bp amp pb vdd vss ph_nand2
x2 pb p vdd vss ph_inv
x3 bm amp mb vdd vss ph_nand2
x4 mb m vdd vss ph_inv
x5 bp bm nbm vdd vss ph_nor2
x6 nbm amp za vdd vss ph_nand2
x7 zs zsb vdd vss ph_inv
x8 za zsb z vdd vss ph_nand2
x9 z zb vdd vss ph_inv
.ends ph_dacgatez
