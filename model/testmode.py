#!/usr/bin/env python3
"""lawfulresidue model: test mode from reset weights, its frame read from tdo (doc/model.md, Runs)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_run  # noqa: E402

WAF = 32                  # the weight registers' fractional bits
FRAME_BITS = 200
SYNC = 0xB4E2

# the frame's fields (doc/logic.md, Test mode and port): name, first bit, last bit, the logic's register
FIELDS = (
    ("sync", 0, 15, None),
    ("a_a", 16, 47, "held_a_a"),
    ("a_b", 48, 79, "held_a_b"),
    ("upd_a", 80, 99, "held_upd_a"),
    ("upd_b", 100, 119, "held_upd_b"),
    ("hit_0", 120, 139, "held_hit_0"),
    ("hit_1", 140, 159, "held_hit_1"),
    ("hit_2", 160, 179, "held_hit_2"),
    ("hit_3", 180, 199, "held_hit_3"),
)
WEIGHTS = ("a_a", "a_b")


def read_frame(path):
    """The frame's bits, first out first; [] when the file is missing or empty."""
    if not os.path.isfile(path):
        return []
    with open(path) as f:
        text = "".join(f.read().split())
    if set(text) - {"0", "1"}:
        raise stage_run.ModelError("%s holds characters other than 0 and 1" % path)
    return [int(c) for c in text]


def decode(bits):
    return {name: int("".join(str(b) for b in bits[lo:hi + 1]), 2) for name, lo, hi, _ in FIELDS}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures")
    ap.add_argument("--conversions", type=int, default=0,
                    help="conversions at most (default: the window, its last pass and the frame)")
    ap.add_argument("--workdir", default=os.path.join(stage_run.ROOT, "build", "model_testmode"))
    args = ap.parse_args()
    fig = dict(g_a=2.0, h_a=1.0, c_a=0.0, g_b=2.0, h_b=1.0, c_b=0.0, s_a1=31.0 / 32.0, c_a1=0.0)
    if args.figures:
        fig.update(stage_run.read_figures(args.figures))
    p = stage_run.base_params(fig)
    for pair, dg in (("a", 0.02), ("b", -0.02)):
        d = dg * p["g_" + pair]
        p["g_" + pair] += d
        p["h_" + pair] += d
    extra = ["+ntest=%d" % args.conversions] if args.conversions > 0 else []
    try:
        binary = stage_run.build()
        prefix = stage_run.run(binary, p, args.workdir, "testmode", extra,
                               comment=["test mode from reset weights, pairs A +2 %, B -2 %"])
        bits = read_frame(prefix + ".frame")
    except stage_run.ModelError as e:
        print("testmode: %s" % e, file=sys.stderr)
        return 1
    end = stage_run.read_figures(prefix + ".txt")
    held = {k: int(v) for k, v in end.items() if v.is_integer()}
    ideal = dict(a_a=p["h_b"] / (p["h_a"] * p["g_b"]), a_b=p["h_a"] / (p["h_b"] * p["g_a"]))

    print("conversions = %d" % held["conversions"])
    print("frame_bits = %d" % len(bits))
    print("frame_end = %d" % held["frame_end"])
    if not bits:
        print("testmode: no frame on tdo (%s)" % (prefix + ".frame"), file=sys.stderr)
        return 1
    print("frame_dclk = %d" % held["frame_dclk"])
    fails = []
    if len(bits) != FRAME_BITS or not held["frame_end"]:
        fails.append("frame of %d bits, tframe %s; the table has %d" % (
            len(bits), "fell" if held["frame_end"] else "still high at the run's end", FRAME_BITS))
    if len(bits) < FRAME_BITS:
        for m in fails:
            print("testmode: %s" % m, file=sys.stderr)
        return 1

    field = decode(bits)
    print("sync = 0x%04X" % field["sync"])
    if field["sync"] != SYNC:
        fails.append("sync 0x%04X, not 0x%04X" % (field["sync"], SYNC))
    for name, _, _, reg in FIELDS[1:]:
        want = held[reg] >> (WAF - stage_run.WFRAC) if name in WEIGHTS else held[reg]
        if name in WEIGHTS:
            print("%s = %.10f" % (name, field[name] / float(1 << stage_run.WFRAC)))
            print("%s_raw = %d" % (name, field[name]))
            print("%s_held_raw = %d" % (name, want))
            print("%s_ideal = %.6f" % (name, ideal[name]))
            print("%s_err = %.6f" % (name, field[name] / float(1 << stage_run.WFRAC) - ideal[name]))
            print("%s_end = %.9f" % (name, end[name]))
        else:
            print("%s = %d" % (name, field[name]))
            print("%s_held = %d" % (name, want))
        if field[name] != want:
            fails.append("%s: frame %d, the logic held %d" % (name, field[name], want))
    print("mismatches = %d" % len(fails))
    for m in fails:
        print("testmode: %s" % m, file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
