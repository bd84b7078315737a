#!/usr/bin/env python3
"""lawfulresidue model: converter_dc's eight DC levels on the model (doc/model.md, Runs)."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_run  # noqa: E402

LEVELS = [-1.0, -0.688, -0.43, -0.172, 0.172, 0.43, 0.688, 1.0]   # converter_dc's


def model_match(fig, levels=LEVELS, a_preset=None, b_preset=None, trips_mv=None, workdir=None, build_root=None):
    if a_preset is None or b_preset is None:
        a_preset, b_preset = stage_run.presets_of(fig)
    binary = stage_run.build(int(a_preset), int(b_preset), build_root=build_root)
    workdir = workdir or os.path.join(stage_run.ROOT, "build", "model_match")
    os.makedirs(workdir, exist_ok=True)
    p = stage_run.base_params(fig, trips_mv)
    p["y_sat"] = 1.5
    lev_path = os.path.join(workdir, "levels.txt")
    with open(lev_path, "w") as f:
        for x in [levels[0]] + list(levels):          # conversion 0 (warm-up) samples the first level
            f.write("%.9f\n" % x)
    prefix = stage_run.run(binary, p, workdir, "levels", ["+levels=" + lev_path],
                           comment=["model_match: converter_dc's sequence, noise off, no adverse case"])
    codes = stage_run.read_ints(prefix + ".codes")          # conversion 0 carries no valid
    if len(codes) != len(levels):
        raise stage_run.ModelError("the model gave %d codes for %d levels" % (len(codes), len(levels)))
    return codes


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--figures", required=True, help="file of name = value lines with g_a .. c_a1 (and trip_*_mv)")
    ap.add_argument("--levels", help="comma-separated inputs in VREF (default: converter_dc's eight)")
    ap.add_argument("--a-preset", type=int)
    ap.add_argument("--b-preset", type=int)
    ap.add_argument("--workdir")
    args = ap.parse_args()
    fig = {}
    with open(args.figures) as f:
        for line in f:
            if "=" in line:
                k, v = line.split("=", 1)
                try:
                    fig[k.strip()] = float(v)
                except ValueError:
                    pass
    need = stage_run.STAGE_KEYS
    miss = [k for k in need if k not in fig]
    if miss:
        print("model_match: %s has no %s" % (args.figures, ", ".join(miss)), file=sys.stderr)
        return 1
    trips = None
    if all(k in fig for k in stage_run.TRIP_NAMES):
        trips = {k: fig[k] for k in stage_run.TRIP_NAMES}
    levels = [float(v) for v in args.levels.split(",")] if args.levels else LEVELS
    try:
        codes = model_match(fig, levels, args.a_preset, args.b_preset, trips, args.workdir)
    except stage_run.ModelError as e:
        print("model_match: %s" % e, file=sys.stderr)
        return 1
    for k, c in enumerate(codes):
        print("code_%d = %d" % (k, c))
    return 0


if __name__ == "__main__":
    sys.exit(main())
