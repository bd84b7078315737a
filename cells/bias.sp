* bias: 5 uA beta multiplier on res_high_po with start-up; five PMOS outputs (opamp, four comparators).
.subckt bias vdd vss ibo ibc0 ibc1 ibc2 ibc3
* core: the loop settles where mn1's extra gate drive equals I x rs (constant gm: gm of mn1 tracks 1/rs)
* NMOS diode, 2/1: about 0.15 V overdrive at 5 uA
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x mn1 (K = 4), source on rs
xmn2 vbp n1 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rs: sets 5 uA (about 14 kohm, tuned in simulation at tt), w = 1 for matching; bulk of the poly resistor on vss
xrs s2 vss vss sky130_fd_pr__res_high_po w=1 l=42
* PMOS mirror, 4/2: long L for output resistance; mp2 is the diode (gate vbp)
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* outputs: one PMOS unit each, 5 uA
xmo0 ibo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1 ibc0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 ibc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo3 ibc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo4 ibc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: with no current ms2 is off and the weak pull-up takes x high, so ms1 pulls vbp down and the mirror
* drives the NMOS diode. Two PMOS 0.42/8 in series form the pull-up (under 1 uA); ms2 is a copy of the core
* (2 x mn1, 10 uA when running), so x is held low whenever the core carries current and ms1 (x high
* only while the core is off) then stays off with its gate below its source.
xmps1 xm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmps2 x vss xm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 x n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls the PMOS gate vbp down while x is high, so mp1 drives the NMOS diode; to vss rather than into n1,
* because the PMOS and NMOS diodes in series need more than 1.7 V at ss_cold (Vtp + Vtn = 1.81 V)
xms1 vbp x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire loads (estimated; rule in the datasheet)
cwibo ibo vss 20f
cwibc0 ibc0 vss 20f
cwibc1 ibc1 vss 20f
cwibc2 ibc2 vss 20f
cwibc3 ibc3 vss 20f
.ends bias
