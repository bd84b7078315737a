#!/usr/bin/env python3
"""lawfulresidue model: test mode from reset weights (doc/model.md, Runs)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_run  # noqa: E402

N_TEST = 1 << 16


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures")
    ap.add_argument("--conversions", type=int, default=N_TEST + 4)
    ap.add_argument("--workdir", default=os.path.join(stage_run.ROOT, "build", "model_testmode"))
    args = ap.parse_args()
    fig = dict(g_a=2.0, h_a=1.0, c_a=0.0, g_b=2.0, h_b=1.0, c_b=0.0, s_a1=31.0 / 32.0, c_a1=0.0, k_a1=0.0)
    if args.figures:
        fig.update(stage_run.read_figures(args.figures))
    p = stage_run.base_params(fig)
    for pair, dg in (("a", 0.02), ("b", -0.02)):
        d = dg * p["g_" + pair]
        p["g_" + pair] += d
        p["h_" + pair] += d
    try:
        binary = stage_run.build()
        prefix = stage_run.run(binary, p, args.workdir, "testmode", ["+ntest=%d" % args.conversions],
                               comment=["test mode from reset weights, pairs A +2 %, B -2 %"])
    except stage_run.ModelError as e:
        print("testmode: %s" % e, file=sys.stderr)
        return 1
    w = stage_run.read_figures(prefix + ".txt")
    ra = p["h_b"] / (p["h_a"] * p["g_b"])
    rb = p["h_a"] / (p["h_b"] * p["g_a"])
    print("conversions = %d" % args.conversions)
    print("a_a = %.6f" % w["a_a"])
    print("a_a_ideal = %.6f" % ra)
    print("a_a_err = %.6f" % (w["a_a"] - ra))
    print("a_b = %.6f" % w["a_b"])
    print("a_b_ideal = %.6f" % rb)
    print("a_b_err = %.6f" % (w["a_b"] - rb))
    return 0


if __name__ == "__main__":
    sys.exit(main())
