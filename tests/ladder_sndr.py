#!/usr/bin/env python3
"""ladder_sndr: the ladder's four trips into the model's SNDR on an ideal stage (doc/model.md, Planted fault)."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import stage_run  # noqa: E402  build, parameter file, runs, sndr_db, trip names

CONFIG = "signoff/lawfulresidue.toml"
LIMITS = "signoff/lawfulresidue.limits.toml"
SAYS = "ladder_sndr: sndr_db under the sndr limit"
NCAL = 1 << 20     # the model bench's sine: calibrating conversions from reset weights
NCAP = 8192        # FFT length
BIN = 3277         # 200.01 kHz at 0.5 MS/s
IDEAL = {"g_a": 2.0, "h_a": 1.0, "c_a": 0.0, "g_b": 2.0, "h_b": 1.0, "c_b": 0.0,
         "s_a1": 31.0 / 32.0, "c_a1": 0.0, "m_c12": 0.0, "sigma_in": 0.0, "sigma_step": 0.0}


def fail(msg):
    print("ladder_sndr: can't run: %s" % msg, flush=True)
    sys.exit(2)


def sndr_limit():
    with open(os.path.join(ROOT, LIMITS), "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "sndr"]
    if len(rows) != 1 or "min" not in rows[0]:
        fail("no sndr row with a min in %s" % LIMITS)
    return float(rows[0]["min"])


def trips_of(log_path):
    """trip_*_mv as the deck echoes them; every one of the four or none."""
    if not os.path.isfile(log_path):
        fail("no comp_thresholds log %s" % log_path)
    with open(log_path, errors="replace") as f:
        text = f.read()
    trips = {}
    for name in stage_run.TRIP_NAMES:
        hits = re.findall(r"^%s = (\S+)\s*$" % name, text, re.M)
        if len(hits) != 1:
            fail("comp_thresholds printed %d lines %s (one expected); log %s" % (len(hits), name, log_path))
        trips[name] = float(hits[0])
    return trips


def figures_printed(sim_log, corner):
    """The figures that signoff sim read from the run: its line 'comp_thresholds CORNER: name=value, ...'."""
    with open(sim_log, errors="replace") as f:
        lines = [ln for ln in f if ln.startswith("comp_thresholds %s: " % corner)]
    if len(lines) != 1:
        fail("signoff sim printed %d figure lines of comp_thresholds at %s; log %s" % (len(lines), corner, sim_log))
    out = {}
    for item in lines[0].split(": ", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        try:
            out[name] = float(value)
        except ValueError:
            pass
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="corner of the comp_thresholds run (default tt)")
    ap.add_argument("--out", default="build/ladder_sndr", help="run folder (default %(default)s); signoff sim empties its thresholds/")
    args = ap.parse_args()
    t_start = time.time()
    out = os.path.abspath(os.path.join(ROOT, args.out))
    os.makedirs(out, exist_ok=True)
    limit = sndr_limit()

    # 1. thresholds on transistors at the corner, the model's build beside them
    thr_out = os.path.join(out, "thresholds")
    sim_log = os.path.join(out, "thresholds.log")
    cmd = ["signoff", "sim", CONFIG, "comp_thresholds", "--corner", args.corner, "--out", thr_out, "-j", "1"]
    with open(sim_log, "w") as log:
        sim = subprocess.Popen(cmd, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    try:
        binary = stage_run.build(build_root=os.path.join(out, "model_build"))
    except stage_run.ModelError as e:
        sim.wait()
        fail(str(e))
    # exit 1: a row of the bench missed (the moved trips miss comp_thresholds), its figures still printed
    if sim.wait() not in (0, 1):
        fail("%s exited with %d; log %s" % (" ".join(cmd), sim.returncode, sim_log))
    trips = trips_of(os.path.join(thr_out, "spec", "comp_thresholds", args.corner, "run.log"))
    printed = figures_printed(sim_log, args.corner)
    for name in stage_run.TRIP_NAMES:
        if name not in printed or abs(printed[name] - trips[name]) > 1e-6:
            fail("signoff sim did not print %s = %g of the deck's log; log %s" % (name, trips[name], sim_log))

    # 2. the sine on the ideal stage with the simulated trips
    p = dict(IDEAL)
    for name, ideal, off in zip(stage_run.TRIP_NAMES, stage_run.THRESHOLDS_MV, stage_run.OFF_NAMES):
        p[off] = (trips[name] - ideal) / 1e3 / stage_run.VREF
    try:
        prefix = stage_run.run(binary, p, os.path.join(out, "model"), "sine",
                               ["+ncal=%d" % NCAL, "+ncap=%d" % NCAP, "+nramp=0", "+bin=%d" % BIN],
                               comment=["ladder_sndr, corner %s: ideal stage, simulated trips, no noise" % args.corner])
        codes = stage_run.read_ints(prefix + ".sine")
        if len(codes) != NCAP:
            fail("the model wrote %d codes, %d expected" % (len(codes), NCAP))
        sndr = stage_run.sndr_db(codes, BIN)
    except stage_run.ModelError as e:
        fail(str(e))

    # 3. figures and verdict
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("corner = %s" % args.corner)
    for name in stage_run.TRIP_NAMES:
        print("%s = %.3f" % (name, trips[name]))
    for off in stage_run.OFF_NAMES:
        print("%s = %.6f" % (off, p[off]))
    print("sndr_db = %.3f" % sndr)
    print("sndr_min_db = %g" % limit)
    print("wall_s = %.1f" % (time.time() - t_start))
    print("cpu_s = %.1f" % (child.ru_utime + child.ru_stime))
    if sndr < limit:
        print(SAYS, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
