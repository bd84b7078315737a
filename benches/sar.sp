* sar, sar10: nine- and ten-decision successive-approximation searches of a comparator's trip (doc/thresholds.md).
.model sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model sar_ff d_dff(clk_delay=0.5n set_delay=0.5n reset_delay=0.5n rise_delay=0.1n fall_delay=0.1n ic=0)
.model sar_and d_and(rise_delay=0.1n fall_delay=0.1n)
.model sar_or d_or(rise_delay=0.1n fall_delay=0.1n)
.model sar_inv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model sar_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=1n t_fall=1n)

* one bit: s (this bit under test) follows sup (the bit above under test); b is set when sup is, takes the
* inverted decision when s is, else holds
.subckt sarbit ck dqb sset srst bset brst sup s b
as sup ck sset srst s sn sar_ff
a1 [s dqb] t1 sar_and
a2 [sn b] t2 sar_and
a3 [sup t1 t2] nb sar_or
ab nb ck bset brst b bn sar_ff
.ends sarbit

.subckt sar q sck init vd vlo=0 lsb=1m
ai [q sck init 0] [dq dck dinit dlo] sar_in
an dq dqb sar_inv
x8 dck dqb dinit dlo dinit dlo dlo s8 b8 sarbit
x7 dck dqb dlo dinit dlo dinit s8 s7 b7 sarbit
x6 dck dqb dlo dinit dlo dinit s7 s6 b6 sarbit
x5 dck dqb dlo dinit dlo dinit s6 s5 b5 sarbit
x4 dck dqb dlo dinit dlo dinit s5 s4 b4 sarbit
x3 dck dqb dlo dinit dlo dinit s4 s3 b3 sarbit
x2 dck dqb dlo dinit dlo dinit s3 s2 b2 sarbit
x1 dck dqb dlo dinit dlo dinit s2 s1 b1 sarbit
x0 dck dqb dlo dinit dlo dinit s1 s0 b0 sarbit
ao [b8 b7 b6 b5 b4 b3 b2 b1 b0] [v8 v7 v6 v5 v4 v3 v2 v1 v0] sar_out
bvd vd 0 v = vlo + lsb*(256*v(v8) + 128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4) + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0))
.ends sar

.subckt sar10 q sck init vd vlo=0 lsb=1m
ai [q sck init 0] [dq dck dinit dlo] sar_in
an dq dqb sar_inv
x9 dck dqb dinit dlo dinit dlo dlo s9 b9 sarbit
x8 dck dqb dlo dinit dlo dinit s9 s8 b8 sarbit
x7 dck dqb dlo dinit dlo dinit s8 s7 b7 sarbit
x6 dck dqb dlo dinit dlo dinit s7 s6 b6 sarbit
x5 dck dqb dlo dinit dlo dinit s6 s5 b5 sarbit
x4 dck dqb dlo dinit dlo dinit s5 s4 b4 sarbit
x3 dck dqb dlo dinit dlo dinit s4 s3 b3 sarbit
x2 dck dqb dlo dinit dlo dinit s3 s2 b2 sarbit
x1 dck dqb dlo dinit dlo dinit s2 s1 b1 sarbit
x0 dck dqb dlo dinit dlo dinit s1 s0 b0 sarbit
ao [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] [v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] sar_out
bvd vd 0 v = vlo + lsb*(512*v(v9) + 256*v(v8) + 128*v(v7) + 64*v(v6) + 32*v(v5) + 16*v(v4) + 8*v(v3) + 4*v(v2) + 2*v(v1) + v(v0))
.ends sar10
