* opamp: fully differential two-stage Miller opamp (folded-cascode stage 1, SC CMFB with reset precharge).
* rst precharges every CMFB capacitor; vcmo only charges capacitors; outp follows inp.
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
* input pair, PMOS lvt, body on the tail (tail saturated at 1.7 V); 4 x 48/0.5 a side (96 um2): near weak
* inversion, offset sigma about 1.7 mV estimated; separate instances (each its own mismatch draw); Cgg about
* 220 fF a side; drains on the fold nodes (about 0.33 V)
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
* PMOS loads, 10 units of 8/1 = 100 uA; gate from the output CMFB
xm7a outp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7b outn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB reference: a stage-2 replica at 1/5 current, two m5 units at vcn1 (the stage-1 output CM, without its
* switching ripple) into four m7 units as a diode: vrep is the vcp that balances stage 2
xmnra vrep vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnrb vrep vcn1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpra vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmprb vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

*** Miller compensation: 550 fF (16.55 um square MIM) with a 7 kohm nulling resistor (0.69/15 res_high_po), above
* 1/gm5 (about 1 kohm): left-half-plane zero. Sized on the drawn core: PM at ff_hot against tau at ss_cold.
xrza ap za vss sky130_fd_pr__res_high_po w=0.69 l=15
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55
xrzb an zb vss sky130_fd_pr__res_high_po w=0.69 l=15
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
* ck1: cs1 shorted (0 V) by one switch across it, plates near the stage-1 CM; ck2: cs1 across cc1. Minimum NMOS.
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
* ck1: cs2 between vcmo and vrep
xs2a1n t2a ck1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a1p t2a ck1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a2n b2a ck1 vrep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a2p b2a ck1b vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b1n t2b ck1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b1p t2b ck1b vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b2n b2b ck1 vrep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b2p b2b ck1b vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ck2: cs2 across cc2
xs2a3n t2a ck2 spa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a3p t2a ck2b spa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a4n b2a ck2 vcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2a4p b2a ck2b vcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b3n t2b ck2 spb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b3p t2b ck2b spb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b4n b2b ck2 vcp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2b4p b2b ck2b vcp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rst: sense plates to vcmo, vcp to vrep (cs2 reaches vcmo - vrep through whichever phase is on)
xr2an spa rst vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2ap spa rstb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2bn spb rst vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2bp spb rstb vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2cn vcp rst vrep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2cp vcp rstb vrep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends opamp
