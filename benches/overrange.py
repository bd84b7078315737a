#!/usr/bin/env python3
"""overrange: the whole converter on transistors after an over-range input (levels, figures: doc/converter_dc.md)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter_dc as cd  # noqa: E402  (its deck, logic build, recorder and replay)

LEVELS = [1.15, -0.43, -1.15, 0.43]
OVER_P, AFTER_P, OVER_M, AFTER_M = 1, 2, 3, 4      # conversions (conversion 0 is the warm-up at LEVELS[0])
SCALE = 496.0


def main():
    cd.PROG = "overrange"
    env = cd.signoff_env()
    vdd = float(env["SIGNOFF_VDD"])
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    so, _ = cd.build_cosim(env, cd.RESET_WEIGHT, cd.RESET_WEIGHT)
    cd.HOLD = 1
    deck, nconv, tstop = cd.converter_deck(env, so, netlist_text, LEVELS,
                                           "overrange: whole converter after +-1.15 VREF inputs (written by benches/overrange.py)",
                                           cm_last=False)
    cd.write_spiceinit(folder)
    with open(os.path.join(folder, "overrange.sp"), "w") as f:
        f.write(deck)
    _, secs, cpu = cd.finish_ngspice(cd.start_ngspice(folder, "overrange.sp", "overrange.log"))
    cd.note("transient ran in %.0f s (%.0f s of CPU)" % (secs, cpu))

    col = cd.columns(os.path.join(folder, "converter.dat"), cd.TRAN_VECTORS, tstop)
    p = cd.presets(cd.RESET_WEIGHT, cd.RESET_WEIGHT)
    codes, _ = cd.replayed(folder, col, nconv, vdd, p)

    # output common mode at the clk rises that end cycles 1 .. 11 of the conversions after the over-range inputs
    cm_mv = max(cd.cm_error_mv(col, cd.K0 + cd.NCYC * c + 2, cd.K0 + cd.NCYC * c + cd.NCYC) for c in (AFTER_P, AFTER_M))

    errs = [abs(codes[c] - (512.0 + SCALE * LEVELS[c - 1])) for c in (AFTER_P, AFTER_M)]
    print("code_over_p = %d" % codes[OVER_P])
    print("code_after_p = %d" % codes[AFTER_P])
    print("code_over_m = %d" % codes[OVER_M])
    print("code_after_m = %d" % codes[AFTER_M])
    print("ideal_after_p = %.2f" % (512.0 + SCALE * LEVELS[AFTER_P - 1]))
    print("ideal_after_m = %.2f" % (512.0 + SCALE * LEVELS[AFTER_M - 1]))
    print("recover_cm_mv = %.2f" % cm_mv)
    print("recover_err_lsb = %.2f" % max(errs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
