* adc: analog top of lawfulresidue (not a leaf cell: benches .include it; the leaf blocks come from cells/).
* It joins the seven leaf blocks; the logic (rtl/, through d_cosim in benches) closes the loop from cmp[3:0] to
* pair_b, in_sample, zero, bzero and the DAC bits, clocked by dclk.
* Ports:
*  vinp vinn         converter input (0.9 V +- 0.4 V each)      refp refn  bench reference (1.3 V, 0.5 V)
*  clk reset         6 MHz clock, asynchronous reset (precharges the opamp's CMFB)
*  pair_b in_sample zero bzero da0..da3 db0..db3   the logic's registered levels (bzero: pair B samples zero in
*                    cycle 11)
*  cmp0..cmp3        comparator decisions (-3/8, -1/8, +1/8, +3/8; 1 = input above the threshold)
*  dclk              the logic's clock (clk + about 6 ns)
*  vdd vss
.subckt adc vinp vinn refp refn clk reset pair_b in_sample zero bzero da0 da1 da2 da3 db0 db1 db2 db3
+ cmp0 cmp1 cmp2 cmp3 dclk vdd vss
xbias vdd vss ibo ibc0 ibc1 ibc2 ibc3 bias
xlad refp refn t105 t095 t085 t075 vcm vcmi vss ladder
* the p-side summing node carries Cf from outp, so it is the opamp's inverting input
xop sumn sump outp outn vcm ibo ck1 ck2 rst vdd vss opamp
xph clk reset pair_b in_sample zero bzero da0 da1 da2 da3 db0 db1 db2 db3
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb
+ b1p b1pb b1m b1mb b1z b1zb b2p b2pb b2m b2mb b2z b2zb
+ aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb bsen bsenb
+ strobe dclk ck1 ck2 rst vdd vss phases
xbsp vinp vsp bsen bsenb vdd vss bootstrap
xbsn vinn vsn bsen bsenb vdd vss bootstrap
xmd outp outn sump sumn vsp vsn cinp cinn vinp vinn vcm vcmi refp refn
+ ampa ampab sta sba sbab ampb ampbb stb sbb sbbb
+ a1p a1pb a1m a1mb a1z a1zb a2p a2pb a2m a2mb a2z a2zb
+ b1p b1pb b1m b1mb b1z b1zb b2p b2pb b2m b2mb b2z b2zb
+ aout aoutb az azb cmo cmob cmi cmib cmz cmzb sla slab slz slzb bz bzb vdd vss mdac
* comparators: x above a threshold T when (cinp - cinn) > (thp - thn) = T x VREF
xc0 cinp cinn t075 t105 strobe cmp0 cmp0b ibc0 vdd vss comparator
xc1 cinp cinn t085 t095 strobe cmp1 cmp1b ibc1 vdd vss comparator
xc2 cinp cinn t095 t085 strobe cmp2 cmp2b ibc2 vdd vss comparator
xc3 cinp cinn t105 t075 strobe cmp3 cmp3b ibc3 vdd vss comparator
.ends adc
