#!/usr/bin/env python3
"""overrange: the whole converter on transistors after over-range inputs (levels, figures: doc/converter_dc.md)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_dc as cd  # noqa: E402  (its deck, logic build, recorder and replay)
import ngspice_run as ng  # noqa: E402

# two depths side by side, each from its own reset: over-range, in-range, over-range of the other sign, in-range
DEPTHS = {"115": 1.15, "150": 1.5}
AFTER = (-0.43, 0.43)
OVER_P, AFTER_P, OVER_M, AFTER_M = 1, 2, 3, 4      # conversions (conversion 0 is the warm-up at the first level)
SCALE = 496.0


def levels(depth):
    return [depth, AFTER[0], -depth, AFTER[1]]


def main():
    ng.PROG = "overrange"
    env = ng.signoff_env()
    vdd = float(env["SIGNOFF_VDD"])
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    so, _ = cd.build_cosim(env, cd.RESET_WEIGHT, cd.RESET_WEIGHT)
    cd.HOLD = 1
    runs = []
    for name, depth in DEPTHS.items():
        pdir = os.path.join(folder, "depth" + name)
        os.makedirs(pdir, exist_ok=True)
        deck, nconv, tstop = cd.converter_deck(env, so, netlist_text, levels(depth),
                                               "overrange: whole converter after +-%.2f VREF inputs (written by "
                                               "benches/overrange.py)" % depth, cm_last=False)
        ng.write_spiceinit(pdir)
        with open(os.path.join(pdir, "overrange.sp"), "w") as f:
            f.write(deck)
        runs.append((name, depth, pdir, nconv, tstop, ng.start_ngspice(pdir, "overrange.sp", "overrange.log")))

    p = cd.presets(cd.RESET_WEIGHT, cd.RESET_WEIGHT)
    over_p, over_m, errs, cms = [], [], [], []
    for name, depth, pdir, nconv, tstop, job in runs:
        _, secs, cpu = ng.finish_ngspice(job)
        ng.note("depth %s: transient ran in %.0f s (%.0f s of CPU)" % (name, secs, cpu))
        col = ng.columns(os.path.join(pdir, "converter.dat"), cd.TRAN_VECTORS, tstop)
        codes, _ = cd.replayed(pdir, col, nconv, vdd, p)
        # output common mode at the clk rises that end cycles 1 .. 11 of the conversions after the over-range inputs
        cms.append(max(cd.cm_error_mv(col, cd.K0 + cd.NCYC * c + 2, cd.K0 + cd.NCYC * c + cd.NCYC)
                       for c in (AFTER_P, AFTER_M)))
        lv = levels(depth)
        for c, tag in ((OVER_P, "over_p"), (AFTER_P, "after_p"), (OVER_M, "over_m"), (AFTER_M, "after_m")):
            print("code_%s_%s = %d" % (tag, name, codes[c]))
        for c in (AFTER_P, AFTER_M):
            err = abs(codes[c] - (512.0 + SCALE * lv[c - 1]))
            print("recover_err_%s_%s_lsb = %.2f" % ("p" if c == AFTER_P else "m", name, err))
            errs.append(err)
        over_p.append(codes[OVER_P])
        over_m.append(codes[OVER_M])
    print("ideal_after_p = %.2f" % (512.0 + SCALE * AFTER[0]))
    print("ideal_after_m = %.2f" % (512.0 + SCALE * AFTER[1]))
    print("code_over_p = %d" % min(over_p))
    print("code_over_m = %d" % max(over_m))
    print("recover_cm_mv = %.2f" % max(cms))
    print("recover_err_lsb = %.2f" % max(errs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
