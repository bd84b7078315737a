#!/usr/bin/env python3
"""Command bench overrange: the whole converter on transistors after an over-range input, one corner a run.

signoff runs it once per corner from the project's root, with the seven leaf blocks in `cell` (so $SIGNOFF_NETLIST
holds them) and SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set. The deck is converter_dc's (benches/converter_dc.py:
analog top, logic through d_cosim, vdd ramp and reset), with its own levels, one conversion a level:
  conversion 0 (warm-up) and 1: x = +1.15, conversion 2: -0.43, conversion 3: -1.15, conversion 4: +0.43.
Weights: g = 2, h = 1 (a_A = a_B = 1/2), no residue run, so that the bench takes minutes. The ideal code of an
in-range level is the architecture's, 512 + 496 x (code = 512 + 512 x1, pair A holding x1 = 31/32 x). With these
weights, the logic's correction replayed on the residue bench's g and h of the sign-off run of ce85a0b (a scratch
recursion, not a bench) puts the codes of +-0.43 within 1.5 LSB of it at the three corners.
Figures:
  code_over_p, code_over_m   codes of +1.15 (conversion 1) and -1.15 (conversion 3): they must clip
  code_after_p, code_after_m codes of -0.43 after +1.15 and of +0.43 after -1.15
  recover_err_lsb            worst |code - (512 + 496 x)| of those two
  recover_cm_mv              worst |output CM - 0.9 V| at the clk rises of conversions 2 and 4 (cycles 1 to 11)
Exits non-zero when a simulation or a build fails or a check cannot be made; messages go to stderr.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_dc as cd  # noqa: E402  (its deck, logic build and readers)

LEVELS = [1.15, -0.43, -1.15, 0.43]
OVER_P, AFTER_P, OVER_M, AFTER_M = 1, 2, 3, 4      # conversions (conversion 0 is the warm-up at LEVELS[0])
SCALE = 496.0


def die(msg):
    print("overrange: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(k):
            die("%s is not set: run through signoff (the overrange command bench)" % k)
        env[k] = os.environ[k]
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    so, _ = cd.build_cosim(env, 0.5, 0.5)
    cd.LEVELS, cd.HOLD = LEVELS, 1
    deck, nconv, tstop = cd.converter_deck(env, so, netlist_text)
    lines = deck.splitlines()
    lines[0] = "overrange: whole converter after +-1.15 VREF inputs (written by benches/overrange.py)"
    cd.write_spiceinit(folder)
    with open(os.path.join(folder, "overrange.sp"), "w") as f:
        f.write("\n".join(lines) + "\n")
    _, secs = cd.run_ngspice(folder, "overrange.sp", "overrange.log")
    print("overrange: transient ran in %.0f s" % secs, file=sys.stderr)

    cols, data = cd.read_data(os.path.join(folder, "converter.dat"))
    col = {}
    for n in ("time", "v(valid)", "v(codev)", "v(xadc.outp)", "v(xadc.outn)"):
        hits = [i for i, c in enumerate(cols) if c.lower() in (n, n[2:-1] if n.startswith("v(") else n)]
        if not hits:
            die("column %s missing from converter.dat (has %s)" % (n, " ".join(cols)))
        col[n] = data[hits[0]]
    ts = col["time"]
    if ts[-1] < (tstop - 1.0) * 1e-9:
        die("the transient stopped at %.1f ns, before %.1f ns" % (ts[-1] * 1e9, tstop))

    # codes: valid at cycle 0 of conversion c carries the code of conversion c - 2 (as converter_dc reads them)
    valid, codev = col["v(valid)"], col["v(codev)"]
    edges = [ts[i - 1] + (0.5 - valid[i - 1]) / (valid[i] - valid[i - 1]) * (ts[i] - ts[i - 1])
             for i in range(1, len(ts)) if valid[i - 1] < 0.5 <= valid[i]]
    expect = list(range(2, nconv + 2))
    if len(edges) != len(expect):
        die("%d valid pulses, %d expected" % (len(edges), len(expect)))
    codes = {}
    for c, te in zip(expect, edges):
        t_dclk = cd.t_rise(cd.K0 + cd.NCYC * c) * 1e-9
        if not (t_dclk + 1e-9 < te < t_dclk + 25e-9):
            die("valid rose at %.2f ns, not just after the dclk of conversion %d" % (te * 1e9, c))
        v = cd.interp(ts, codev, te + cd.T_NS / 2 * 1e-9)
        if abs(v - round(v)) > 0.05:
            die("code bits not settled at %.2f ns (%.3f)" % ((te + cd.T_NS / 2 * 1e-9) * 1e9, v))
        codes[c - 2] = int(round(v))

    # output common mode at the clk rises that end cycles 1 .. 11 of the conversions after the over-range inputs
    cm_err = 0.0
    for c in (AFTER_P, AFTER_M):
        for k in range(1, cd.NCYC):
            t = (cd.t_rise(cd.K0 + cd.NCYC * c + k + 1) - 0.5) * 1e-9
            cm = 0.5 * (cd.interp(ts, col["v(xadc.outp)"], t) + cd.interp(ts, col["v(xadc.outn)"], t))
            cm_err = max(cm_err, abs(cm - 0.9))

    errs = [abs(codes[c] - (512.0 + SCALE * LEVELS[c - 1])) for c in (AFTER_P, AFTER_M)]
    print("code_over_p = %d" % codes[OVER_P])
    print("code_after_p = %d" % codes[AFTER_P])
    print("code_over_m = %d" % codes[OVER_M])
    print("code_after_m = %d" % codes[AFTER_M])
    print("ideal_after_p = %.2f" % (512.0 + SCALE * LEVELS[AFTER_P - 1]))
    print("ideal_after_m = %.2f" % (512.0 + SCALE * LEVELS[AFTER_M - 1]))
    print("recover_cm_mv = %.2f" % (1e3 * cm_err))
    print("recover_err_lsb = %.2f" % max(errs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
