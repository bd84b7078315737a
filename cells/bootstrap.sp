* bootstrap: bootstrapped NMOS input switch, one a side; on (en = vdd) its gate sits near vin + 0.9 vdd.
.subckt bootstrap vin vout en enb vdd vss
* off (en = 0): g = 0 and cb recharges to vdd; PMOS bodies on ct, the highest node
* oxide by terminal voltage: 1.8 V devices where every pair stays within vdd + 0.1 V; the 5 V class
* (g5v0d10v5: 5 V gate, 10.5 V drain; L >= 0.5 um) where a pair reaches vin + Vth or more (mng1, mp5, mpx, mnx).
* main switch: W/L = 8/0.15 gives about 100 ohm at Vgs = 0.9 vdd, 1.7 V, vin = 1.3 V (budget 200 ohm);
* small L keeps its gate load (and the bootstrap ratio) modest. Vgs and Vgd stay near vdd: 1.8 V device.
xsw vin g vout vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bootstrap capacitor: 400 fF (14 x 14 um MIM) against about 40 fF on g keeps Vgs near 0.9 vdd.
xcb ct cb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* off: cb to ground; on-resistance not critical (80 ns to recharge), 1/0.15.
xmnc cb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* off: ct to vdd through a PMOS whose gate is g (g = 0 when off; g = ct when on, so it is off then); body on ct.
xmpc ct g vdd ct sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on: cb follows vin through an NMOS gated by g (Vgs = vdd); 2/0.15 so cb settles within a nanosecond.
xmn4 vin g cb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* on: ct drives g through a PMOS whose gate x is pulled toward cb; x lags cb at turn-on, so x to ct
* reaches about vdd + 0.6 V: 5 V class. 3/0.5: g within 3 ns of its final value; small gate, little kick into ct.
xmp5 g x ct ct sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* x pulled to cb while en is high (cb = 0 at the first instant, so mp5 turns on and g starts rising).
* cb dips below ground as g takes charge from cb at turn-on (en to cb about vdd + 0.2 V): 5 V class;
* 1/0.5 still beats mpx at 1.7 V.
xmnx x en cb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x held at ct while g is low (switch off), keeping mp5 off; weak (0.42/1) so mnx wins at turn-on.
* Its drain x sees ct - x like mp5's gate: 5 V class.
xmpx x g ct ct sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off: g discharged through two NMOS in series; the one gated by vdd keeps mng2's Vds below vdd.
* mng1 holds vin + Vth drain to source while on (2.1 to 2.3 V): 5 V class. 5/0.5 so the pair beats mp5
* (still on from cb) at turn-off: g below 0.3 V within 2 ns.
xmng1 g vdd y vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmng2 y enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads (estimated; rule in the datasheet)
cwvout vout vss 10f
.ends bootstrap
