* ladder: 16 res_high_po units from refn to refp; comparator taps and the vcm, vcmi common modes.
.subckt ladder refp refn t105 t095 t085 t075 vcm vcmi vss
* units from refn upward (node n<k> is k units above refn, 50 mV a unit); taps vcmi 2, t075 5, t085 7, vcm 8, t095 9,
* t105 11. Unit 2 kohm (w 2.85, l 16.3: 325 ohm/sq body plus about 115 ohm head): 25 uA at tt against the 40 uA
* budget, at most 8 kohm behind a tap; at this width the kit's mismatch is about 0.3 % a unit, well under 1 mV a tap
xr1  refn n1   vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr2  n1   vcmi vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr3  vcmi n3   vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr4  n3   n4   vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr5  n4   t075 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr6  t075 n6   vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr7  n6   t085 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr8  t085 vcm  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr9  vcm  t095 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr10 t095 n10  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr11 n10  t105 vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr12 t105 n12  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr13 n12  n13  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr14 n13  n14  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr15 n14  n15  vss sky130_fd_pr__res_high_po w=2.85 l=16.3
xr16 n15  refp vss sky130_fd_pr__res_high_po w=2.85 l=16.3
* decoupling, 5 plates of 30 x 30 um (about 9 pF) a node. vcmi: a 300 fF top-plate kick 0.2 V away leaves 7 mV,
* restored through 3.5 kohm (tau 32 ns) to under 0.5 mV in half a period; vcm: 8 kohm behind it (tau 72 ns)
* keeps a DAC kick at the 10 mV level, common mode for the opamp. Bottom plates and resistor bodies on vss.
xcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xci5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* wire loads (estimated; rule in the datasheet)
cwt105 t105 vss 20f
cwt095 t095 vss 20f
cwt085 t085 vss 20f
cwt075 t075 vss 20f
cwvcm vcm vss 30f
cwvcmi vcmi vss 30f
.ends ladder
