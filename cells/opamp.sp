* opamp: fully differential two-stage Miller opamp of lawfulresidue (the MDAC amplifier).
* Stage 1: folded cascode, PMOS lvt pair (input common mode vcmi = 0.6 V) into NMOS sinks m3a/m3b. The loads' common gate
* vcn1 is held at the average of the stage-1 outputs ap/an by a switched-capacitor averager (cc1, cs1):
* for the common mode the loads are diodes (stage-1 CM = Vgs of m3 at the half tail current), for the
* difference they are current sources. Stage 2: NMOS common source m5a/m5b (2.5 x m3, so stage 2 mirrors
* stage 1) with PMOS loads m7a/m7b whose gate vcp comes from the switched-capacitor output CMFB
* (cc2, cs2, reference vcmo and the nominal bias vbp). Miller compensation cc with nulling resistor rz.
* Bias: 5 uA flows into ibias (diode mnb); mnt sends 10 uA to the PMOS diode mpd (vbp): tail 50 uA,
* stage 2 100 uA a side; about 0.48 mW at tt (amp_loop bench).
* ck1/ck2 (non-overlapping, active high): ck1 shorts cs1 (0 V) and charges cs2 to vcmo - vbp; ck2 puts them across
* cc1/cc2. rst (active high, asynchronous) precharges every CMFB capacitor to its nominal value: cc2 and cs2
* to vcmo - vbp (the output side is cut from the outputs and tied to vcmo, vcp tied to vbp) and cc1, cs1 to
* 0 V (ap, an tied to vcn1). vcmo only charges capacitors: no DC current.
* Ports: inp inn outp outn vcmo ibias ck1 ck2 rst vdd vss. outp follows inp.
.subckt opamp inp inn outp outn vcmo ibias ck1 ck2 rst vdd vss

*** bias
* 5 uA diode; 2/2 keeps the mirror accurate (long L) at about 0.2 V overdrive
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA into the PMOS diode (2 x mnb)
xmnt vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode, unit 4/1 carries 5 uA; 2 units
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 10 units = 50 uA
xmpt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** stage 1: folded cascode
* input pair, PMOS lvt, body on the tail (no body effect: keeps the tail in saturation at 1.7 V);
* 4 fingers of 48/0.5 a side (192 um wide, 96 um2), each finger its own instance so each draws its own mismatch
* (m= copies share one draw and read the pair as one 48 um2 device). Offset by device at tt (amp_loop, delvto
* sensitivity x the kit's Pelgrom coefficient, per side): pair 1.02 mV, sinks 0.54, tops 0.28, cascodes 0.11;
* about 1.7 mV in all (30 samples: 1.5 mV). L = 0.5 at W/L 96 a finger puts the pair near weak inversion
* (gm/I about 1.5 x that of the former 16/1 fingers), which divides the sinks' and tops' share; Cgg about 220 fF a
* side (the former 4 x 16/1: 203 fF), so the MDAC's feedback factor barely moves.
* Its drains sit at the fold nodes fa/fb (about 0.33 V), so it has 0.8 V across it and a high ro.
xm1a_1 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1a_2 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1a_3 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1a_4 fa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1b_1 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1b_2 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1b_3 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm1b_4 fb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* sinks, 40 uA each (25 uA from the pair + 15 uA through the cascode): 2 units of 10/2 (area for offset), separate
* instances; gate from the common-mode averager, so the stage-1 output CM is Vgs of this device and stage 2 mirrors
* it (a longer sink would need m5 at the same L: 4x its gate capacitance on ap)
xm3a_1 fa vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a_2 fa vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_1 fb vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b_2 fb vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS cascodes, 15 uA; 5/0.5 at low overdrive so the fold nodes sit about 0.35 V below vcasn - Vth
xm2a ap vcasn fa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2b an vcasn fb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS tops, 3 x 8/2 (same W/L as the 4/1 unit, longer for ro and offset; separate instances), about 15 uA a
* side: with the cascoded NMOS side they set the stage-1 output resistance
xm4a_1 ap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4a_2 ap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4a_3 ap vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b_1 an vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b_2 an vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b_3 an vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode bias: one PMOS unit (5 uA) into a long NMOS diode, 1/6 at about 0.45 V overdrive: vcasn about 1.05 V
xmpc vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnc vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** stage 2
* common source, 5 units of 10/2 (2.5 x m3, same L so it mirrors m3) = 100 uA a side: gm5 sets the output
* pole against about 1 pF
xm5a outp ap vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b outn an vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS loads, 20 units = 100 uA at vcp = vbp; gate from the output CMFB
xm7a outp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7b outn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

*** Miller compensation: 550 fF (16.55 um square MIM) with a 5.6 kohm nulling resistor (0.69/12 res_high_po), above
* 1/gm5 (about 1 kohm) so the zero sits in the left half plane and adds phase. Sized on the drawn core (opamp and
* mdac extracted): amp_loop 57.9 deg at ff_hot, amp_settle tau 5.5 ns at ss_cold. 500 fF: 53.7 deg; 590 fF: 60.3 deg
* but tau 8.1 ns (a slow tail).
xrza ap za vss sky130_fd_pr__res_high_po w=0.69 l=12
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55
xrzb an zb vss sky130_fd_pr__res_high_po w=0.69 l=12
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55

*** control complements
xick1p ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xick1n ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xick2p ck2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xick2n ck2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xirstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xirstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** stage-1 common-mode averager (cc1 = 50 fF, cs1 = 25 fF a side; small against the Miller capacitor)
xcc1a ap vcn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcc1b an vcn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs1a t1a b1a sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcs1b t1b b1b sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* ck1: cs1 shorted (0 V) by one switch across it; ck2: cs1 across cc1. Nodes near 0.7 V: minimum NMOS switches.
* Shorting, not grounding: grounded plates took 0.7 V swings each cycle (junction charge pumped out of vcn1) and a
* switch with 1.8 V of gate drive put about 0.35 fC on the plate that joins vcn1; vcn1 sat 17 mV below the
* stage-1 output CM and the output CM 20 to 30 mV below vcmo. The shorted plates stay near the stage-1 CM.
xs1a0 t1a ck1 b1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1a3 t1a ck2 ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1a4 b1a ck2 vcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b0 t1b ck1 b1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b3 t1b ck2 an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1b4 b1b ck2 vcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rst: stage-1 loads diode-connected, cc1 and cs1 (via ck2 or ck1) at 0 V
xr1a ap rst vcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1b an rst vcn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** output CMFB (cc2 = 100 fF, cs2 = 50 fF a side)
* sense plates spa/spb joined to the outputs except during rst; lvt transmission gates (0.45..1.35 V at 1.7 V)
xsoan outp rstb spa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoap outp rst spa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsobn outn rstb spb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsobp outn rst spb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc2a spa vcp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcc2b spb vcp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs2a t2a b2a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcs2b t2b b2b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ck1: cs2 between vcmo and vbp
xs2a1n t2a ck1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a1p t2a ck1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a2n b2a ck1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a2p b2a ck1b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b1n t2b ck1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b1p t2b ck1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b2n b2b ck1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b2p b2b ck1b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ck2: cs2 across cc2
xs2a3n t2a ck2 spa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a3p t2a ck2b spa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a4n b2a ck2 vcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a4p b2a ck2b vcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b3n t2b ck2 spb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b3p t2b ck2b spb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b4n b2b ck2 vcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b4p b2b ck2b vcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rst: sense plates to vcmo, vcp to vbp (cs2 reaches vcmo - vbp through whichever phase is on)
xr2an spa rst vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2ap spa rstb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2bn spb rst vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2bp spb rstb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2cn vcp rst vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2cp vcp rstb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends opamp
