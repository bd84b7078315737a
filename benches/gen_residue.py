#!/usr/bin/env python3
"""Writes benches/residue.sp, the residue bench of lawfulresidue, and benches/residue_model.sp, the model bench's
compact residue deck, with their group files, and both again at 12 MHz (residue_fast.sp, residue_model_fast.sp:
the 1 MS/s stretch runs) (run: python3 benches/gen_residue.py).

The deck runs the analog top (cells/adc.sp) through a fixed sequence of MDAC steps with its real phases: the
logic's levels (pair_b, in_sample, bzero, DAC bits) come from PWL "next value" sources registered by XSPICE
flip-flops on the real dclk, as the logic registers them. Each group of six cycles is
  cycle 0: B amplifies zero (the spare step, injection 0), A samples the input x on 31/32 of its capacitance
  cycle 1: A amplifies with injA, B samples y1 = s g_A x - h_A injA + c_1
  cycle 2: B amplifies with injB, A samples y2 = g_B y1 - h_B injB + c_B
  cycle 3: A amplifies with inj3, B samples y3 = g_A y2 - h_A inj3 + c_A
  cycle 4: B amplifies with inj4, A samples y4 = g_B y3 - h_B inj4 + c_B
  cycle 5: A amplifies with inj5, B samples zero (bzero), as in the conversion's cycle 11
inj4 and inj5 keep the output within about +-0.9 (from the ideal stage). Two zero groups (one conversion, 12
cycles) run first and are not read: the converter discards its first conversion after reset, and the CMFBs settle
through it. The deck then writes the differential output at every clk rise (the sampling instants) to
residue.dat; the post script benches/residue_fit.py fits g, h and c of each pair by least squares and prints the
figures. The compact deck runs five of the nine groups.
"""
import os

from deckgen import registers, supplies

T_6 = 166.667   # ns, 6 MHz (the clock source's period, to the picosecond)
T_12 = 83.333   # ns, 12 MHz
T0 = 1500.0  # ns, first clk rise of the sequence (clock starts at one period, edges at n*T: 9 T at 6 MHz, 18 at 12)
RUN_IN = 2   # zero groups before the read ones: one conversion
NCG = 6      # cycles a group
# (x, injA, injB, inj3). Pair A holds x1 = (31/32) x (its slice samples vcm in cycle 0), so step 1 has its own
# scale and is fitted apart; pair A's g, h, c come from step 3 (pair B samples the output then), pair B's from
# steps 2 and 4.
# y2 spans about +-0.9 with each of inj3 = -1, 0, +1; every residue stays within +-0.95 for g = 2, h = 1.
GROUPS = [
    (0.0, 0, 0, 0),
    (+0.49, 0, +1, +1),
    (-0.49, 0, -1, -1),
    (+0.632, +1, 0, +1),
    (-0.632, -1, 0, -1),
    (-0.18, 0, -1, 0),
    (+0.18, 0, +1, 0),
    (-0.594, -1, -1, +1),
    (+0.594, +1, +1, -1),
]
# the model's five: inj3 and injB each at -1, 0 and +1, x of both signs; on the residue runs of three corners the
# least-squares figures of these groups lie within 0.03 % (g, h, s_a1) and 3e-4 (c) of all nine's
MODEL_GROUPS = [GROUPS[i] for i in (1, 2, 3, 6, 7)]


def dac_bits(inj):
    """(C1+, C1-, C2+, C2-) for a full injection of +-1 or 0."""
    return {+1: (1, 0, 1, 0), -1: (0, 1, 0, 1), 0: (0, 0, 0, 0)}[inj]


def keep(y):
    """A full injection that keeps the next output 2 y - inj within about +-0.9."""
    return +1 if y > 0.25 else (-1 if y < -0.25 else 0)


def with_fillers(groups):
    """(x, injA, injB, inj3, inj4, inj5) of each group: inj4 and inj5 from the ideal stage."""
    out = []
    for x, ia, ib, i3 in groups:
        y3 = 2 * (2 * (2 * (31 / 32) * x - ia) - ib) - i3
        i4 = keep(y3)
        i5 = keep(2 * y3 - i4)
        out.append((x, ia, ib, i3, i4, i5))
    return out


def deck(groups, name, title, T=T_6):
    """The deck's lines for this sequence of read groups, clk period T (ns)."""
    cycles = []  # per cycle: dict of the logic's levels
    i5_prev = 0
    seq = with_fillers([(0.0, 0, 0, 0)] * RUN_IN + groups)
    for x, ia, ib, i3, i4, i5 in seq:
        # as the logic does: only the coming cycle's amplifying pair gets new DAC bits; the other pair's hold (they
        # change at dclk, while that pair still amplifies until the swap)
        cycles.append(dict(x=x, pair_b=1, in_sample=1, bzero=0, da=dac_bits(i5_prev), db=dac_bits(0)))
        cycles.append(dict(x=x, pair_b=0, in_sample=0, bzero=0, da=dac_bits(ia), db=dac_bits(0)))
        cycles.append(dict(x=x, pair_b=1, in_sample=0, bzero=0, da=dac_bits(ia), db=dac_bits(ib)))
        cycles.append(dict(x=x, pair_b=0, in_sample=0, bzero=0, da=dac_bits(i3), db=dac_bits(ib)))
        cycles.append(dict(x=x, pair_b=1, in_sample=0, bzero=0, da=dac_bits(i3), db=dac_bits(i4)))
        cycles.append(dict(x=x, pair_b=0, in_sample=0, bzero=1, da=dac_bits(i5), db=dac_bits(i4)))
        i5_prev = i5
    n = len(cycles)
    stop = T0 + (n + 1) * T + 20

    def pwl(values, edge=0.1):
        """PWL of 'next value' levels: cycle k's value is set half a period before its clk rise, held after."""
        pts = [(0.0, values[0])]
        for k, v in enumerate(values):
            t = T0 + k * T - T / 2
            if v != pts[-1][1]:
                pts.append((t, pts[-1][1]))
                pts.append((t + edge, v))
        return " ".join(f"{t:.3f}n {{{v}*vdd}}" if isinstance(v, int) else f"{t:.3f}n {v}" for t, v in pts)

    def pwl_x(sign):
        # input pins: 0.9 V +- x*0.4 V; x changes just after the clk rise that ends cycle 0 (A has sampled)
        pts = [(0.0, 0.9 + sign * 0.4 * cycles[0]["x"])]
        for g in range(1, len(seq)):
            t = T0 + (NCG * g - NCG + 1) * T + 2.0
            v_old, v_new = pts[-1][1], 0.9 + sign * 0.4 * seq[g][0]
            pts.append((t, v_old))
            pts.append((t + 1.0, v_new))
        return " ".join(f"{t:.3f}n {v:.6f}" for t, v in pts)

    lines = []
    lines.append("%s: generated by benches/gen_residue.py (do not edit); %s" % (name, title))
    lines.append("* Analog top with its real phase generator; the logic's levels are registered by XSPICE flip-flops on dclk.")
    lines.append("* Sequence of %d zero groups (one conversion, not read) and %d groups of six cycles (see the generator's" % (RUN_IN, len(groups)))
    lines.append("* docstring); residue.dat holds the differential output at every clk rise of the read groups, read by")
    lines.append("* benches/residue_fit.py (post)." if name in ("residue", "residue_fast")
                 else "* benches/model.py through residue_fit.fit().")
    lines += supplies(T)
    lines.append(f"vxp xp 0 pwl({pwl_x(+1)})")
    lines.append(f"vxn xn 0 pwl({pwl_x(-1)})")
    lines.append("rsp xp vinp 200")
    lines.append("rsn xn vinn 200")
    lines.append("vlo lo 0 0")
    sig = {
        "pair_b": [c["pair_b"] for c in cycles],
        "in_sample": [c["in_sample"] for c in cycles],
        "bzero": [c["bzero"] for c in cycles],
    }
    for i in range(4):
        sig[f"da{i}"] = [c["da"][i] for c in cycles]
        sig[f"db{i}"] = [c["db"][i] for c in cycles]
    for name, vals in sig.items():
        lines.append(f"vn_{name} n_{name} 0 pwl({pwl(vals)})")
    lines += registers(sig)
    lines.append("xadc vinp vinn refp refn clk reset pair_b in_sample lo bzero da0 da1 da2 da3 db0 db1 db2 db3")
    lines.append("+ cmp0 cmp1 cmp2 cmp3 dclk vdd 0 adc")
    lines.append(".save v(xadc.outp) v(xadc.outn) v(clk) v(vdd) i(vdd) i(vrp) i(vrn)")
    lines.append("* KLU: about 15 % faster than the sparse solver. The step ceiling stays at 0.5 ns: with 5 ns the phase")
    lines.append("* generator's flip-flop flipped state inside one long step (failure notes).")
    lines.append(".options klu")
    lines.append(f".tran 0.5n {stop:.1f}n")
    lines.append(".control")
    lines.append("run")
    lines.append("let vod = v(xadc.outp) - v(xadc.outn)")
    lines.append("let voc = 0.5*(v(xadc.outp) + v(xadc.outn))")
    lines.append("let k = 0")
    t_read = T0 + NCG * RUN_IN * T
    n_read = NCG * len(groups) + 1
    lines.append(f"let tk = {t_read * 1e-9:.6e}")
    lines.append("let vals = vector(%d)" % n_read)
    lines.append("let cms = vector(%d)" % n_read)
    lines.append("repeat %d" % n_read)
    lines.append("  let tm = tk + 0.2e-9")
    lines.append("  meas tran vm find vod at=$&tm")
    lines.append("  meas tran cm find voc at=$&tm")
    lines.append("  let vals[k] = vm")
    lines.append("  let cms[k] = cm")
    lines.append(f"  let tk = tk + {T * 1e-9:.6e}")
    lines.append("  let k = k + 1")
    lines.append("end")
    lines.append("echo $&vals > residue.dat")
    lines.append("echo $&cms > residue_cm.dat")
    lines.append(f"meas tran ivdd avg i(vdd) from={t_read * 1e-9:.6e}")
    lines.append("let p_uw = -1e6*ivdd*v(vdd)[length(v(vdd))-1]")
    lines.append("echo \"residue_power_uw = $&p_uw\"")
    lines.append(".endc")
    lines.append(".end")
    return lines


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    for name, groups, title, table, period in (
            ("residue", GROUPS, "g and h of each capacitor pair from the real phases", "residue_groups.txt", T_6),
            ("residue_model", MODEL_GROUPS, "the model bench's compact sequence (five groups)",
             "residue_model_groups.txt", T_6),
            ("residue_fast", GROUPS, "the residue sequence at 12 MHz (converter_fast)", "residue_groups.txt", T_12),
            ("residue_model_fast", MODEL_GROUPS, "the model bench's compact sequence at 12 MHz (sndr_fast_db)",
             "residue_model_groups.txt", T_12)):
        with open(os.path.join(here, name + ".sp"), "w") as f:
            f.write("\n".join(deck(groups, name, title, period)) + "\n")
        # the group table for the fit
        with open(os.path.join(here, table), "w") as f:
            f.write("# generated by benches/gen_residue.py: x injA injB inj3 inj4 inj5 of each group of six cycles\n")
            for g in with_fillers(groups):
                f.write("%g %d %d %d %d %d\n" % g)


if __name__ == "__main__":
    main()
