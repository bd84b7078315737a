#!/usr/bin/env python3
"""Command bench model: block runs at the corner, then the model's SNDR and INL (doc/model.md)."""
import math
import os
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngspice_run as ng  # noqa: E402
import residue_fit  # noqa: E402
import stage_run  # noqa: E402

ng.PROG = "model"
VREF = 0.8
K_BOLTZ = 1.380649e-23
CONFIG = "signoff/lawfulresidue.toml"
RESIDUE_DECK = "benches/residue_model.sp"          # written by benches/gen_residue.py
RESIDUE_FAST_DECK = "benches/residue_model_fast.sp"   # the same at 12 MHz
RESIDUE_GROUPS = "benches/residue_model_groups.txt"
NCAL = 1 << 20               # calibrating conversions before the capture
NCAP = 8192                  # FFT length
BIN = 3277                   # 3277/8192 of fs: 200.01 kHz at 0.5 MS/s (design review DR6)
BIN_FAST = 1639              # 1639/8192 of fs: 200.07 kHz at 1 MS/s
NRAMP = 1 << 17              # ramp conversions: about 130 hits a code
# adverse cases (design review DR12, DR13; second review R12)
VOS_3SIGMA = 3 * 2e-3        # opamp input offset, three times the 2 mV sigma
PAIR_GAIN = (+0.02, -0.02)   # pair A +2 %, pair B -2 % of gain (g - h = 1 kept)
M_C12 = 0.0025               # C1/C2 mismatch: three sigma of the MIM model, 0.06 % a 7.9 um unit, over two units
TH_PATTERN_MV = (-18.0, +18.0, -18.0, +18.0)   # -3/8, -1/8, +1/8, +3/8: outer ones outward, inner ones inward
GAIN_MIN_DB = 60.0           # the opamp's output limit: the last swept level with at least this gain
SERVO_MV = 20.0              # a swept level counts when the servo reached it within this


def die(msg):
    ng.die(msg.replace("=", ":"))           # ends the ngspice runs still going


def note(msg):
    ng.note(msg.replace("=", ":"))


def deck_of(bench_name):
    with open(os.path.join(ROOT, CONFIG), "rb") as f:
        cfg = tomllib.load(f)
    hits = [b for b in cfg.get("bench", []) if b.get("name") == bench_name]
    if not hits or "deck" not in hits[0]:
        die("no deck bench %s in %s" % (bench_name, CONFIG))
    return hits[0]


def finish_deck(job, fatal=True):
    """(log text, CPU seconds) of a finished deck; any ngspice error fails the bench (not fatal: raises
    ng.NgspiceFailed)."""
    text, secs, cpu = ng.finish_ngspice(job, fatal)
    note("%s ran in %.0f s (%.0f s of CPU)" % (job["name"], secs, cpu))
    return text, cpu


def need(fig, names, what):
    miss = [n for n in names if n not in fig]
    if miss:
        die("%s printed no %s" % (what, ", ".join(miss)))


def gain_table(fig):
    """(y in VREF, eps = 1/(A beta)) of each swept level the servo reached with the gain above GAIN_MIN_DB, and
    the output limit y_sat (VREF): the smaller of the largest levels reached on either side."""
    pts = []
    k = 0
    while "gain_vod_%d" % k in fig:
        pts.append((fig["gain_vod_%d" % k], fig.get("gain_a_db_%d" % k)))
        k += 1
    if len(pts) < 5:
        die("model_loop printed %d gain points" % len(pts))
    targets = [-1.6 + 0.2 * i for i in range(len(pts))]
    good = [(v, a) for (v, a), t in zip(pts, targets)
            if a is not None and abs(v - t) * 1e3 < SERVO_MV and a >= GAIN_MIN_DB]
    if not any(abs(v) < 1e-3 for v, _ in good):
        die("no valid gain point at zero output")
    # contiguous around zero
    good.sort()
    i0 = min(range(len(good)), key=lambda i: abs(good[i][0]))
    lo = hi = i0
    while lo > 0 and abs(good[lo - 1][0] - good[lo][0] - (-0.2)) < 0.05:
        lo -= 1
    while hi < len(good) - 1 and abs(good[hi + 1][0] - good[hi][0] - 0.2) < 0.05:
        hi += 1
    good = good[lo:hi + 1]
    beta = fig["beta"]
    table = [(v / VREF, 1.0 / (10 ** (a / 20.0) * beta)) for v, a in good]
    y_sat = min(-good[0][0], good[-1][0]) / VREF
    return table, y_sat


def model_params(fig, table, y_sat):
    """The model's parameter set: the block figures with the adverse cases (doc/model.md)."""
    p = stage_run.base_params(fig, {k: fig[k] for k in stage_run.TRIP_NAMES})
    for pair, dg in zip(("a", "b"), PAIR_GAIN):
        d = dg * p["g_" + pair]
        p["g_" + pair] += d
        p["h_" + pair] += d
    sign = 1.0 if fig["c_a"] + fig["c_b"] >= 0 else -1.0
    p["c_a"] += sign * fig["g_a"] * VOS_3SIGMA / VREF
    p["c_b"] += sign * fig["g_b"] * VOS_3SIGMA / VREF
    p["c_a1"] += sign * fig["g_a"] * VOS_3SIGMA / VREF
    for off, d in zip(stage_run.OFF_NAMES, TH_PATTERN_MV):
        p[off] += d / 1e3 / VREF
    p["m_c12"] = M_C12
    for i, (y, e) in enumerate(table):
        p["gain_y_%d" % i] = y
        p["gain_eps_%d" % i] = e
    p["y_sat"] = y_sat
    p["sigma_in"] = fig["noise_in_uv"] * 1e-6 / VREF
    p["sigma_step"] = fig["noise_step_uv"] * 1e-6 / VREF
    p["seed"] = 20250611
    return p


FAST_KEYS = residue_fit.FIT_KEYS


def fast_sine(binary, p, env, corner, out):
    """The 1 MS/s sine (BIN_FAST) on the 12 MHz residue figures, from reset weights, no ramp; fills out['sndr'] and
    the final weights, or out['why']."""
    try:
        prefix = stage_run.run(binary, p, os.path.join(env["SIGNOFF_DIR"], "model_fast"), "sine",
                               ["+ncal=%d" % NCAL, "+ncap=%d" % NCAP, "+nramp=0", "+bin=%d" % BIN_FAST],
                               comment=["model bench, corner %s, 1 MS/s (12 MHz residue figures), adverse cases on"
                                        % corner])
        codes = stage_run.read_ints(prefix + ".sine")
        wts = stage_run.read_figures(prefix + ".txt")
        if len(codes) != NCAP:
            raise stage_run.ModelError("the 1 MS/s run wrote %d codes" % len(codes))
        out["sndr"] = stage_run.sndr_db(codes, BIN_FAST)
        out["a_a_final"], out["a_b_final"] = wts["a_a"], wts["a_b"]
    except stage_run.ModelError as e:
        out["why"] = str(e)


def main():
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(k):
            die("%s is not set: run through signoff (the model command bench)" % k)
        env[k] = os.environ[k]
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    t_start = time.time()

    # 1. block runs side by side, and the model's build beside them
    thr_bench = deck_of("comp_thresholds")
    # three ngspice processes at a time: the compact residue deck (the longest) and its 12 MHz twin beside the
    # other two in turn
    res_run = ng.start_deck(env, netlist_text, "residue", RESIDUE_DECK)
    fast_run = ng.start_deck(env, netlist_text, "residue_fast", RESIDUE_FAST_DECK)
    fig = {}
    core_s = 0.0
    for name, deck in (("thresholds", thr_bench["deck"]), ("loop", "benches/model_loop.sp")):
        text, cpu = finish_deck(ng.start_deck(env, netlist_text, name, deck))
        core_s += cpu
        fig.update(ng.figures(text))
    t0 = time.time()
    try:
        binary = stage_run.build(build_root=os.path.join(env["SIGNOFF_DIR"], "model_build"))
    except stage_run.ModelError as e:
        die(str(e))
    build_s = time.time() - t0
    _, cpu = finish_deck(res_run)
    core_s += cpu
    try:
        fig.update(residue_fit.run_figures(res_run["folder"], RESIDUE_GROUPS))
    except ValueError as e:
        die("the residue run: %s" % e)
    fast, fast_why = None, ""
    try:
        _, cpu = finish_deck(fast_run, fatal=False)
        core_s += cpu
        fast = residue_fit.run_figures(fast_run["folder"], RESIDUE_GROUPS)
    except (ng.NgspiceFailed, ValueError) as e:
        fast_why = str(e)
    need(fig, residue_fit.FIT_KEYS, "the residue run")
    need(fig, stage_run.TRIP_NAMES, "the comp_thresholds deck")
    need(fig, ("beta", "noise_step_uv", "noise_in_uv", "res_chk_ohm", "res_noise_v2hz"), "model_loop")
    res_ratio = fig["res_noise_v2hz"] / (4 * K_BOLTZ * temp_k * fig["res_chk_ohm"])
    if not 0.7 < res_ratio < 1.4:
        die("a res_high_po unit makes %.3f of its thermal noise 4kTR in .noise: the noise figures are not trusted"
            % res_ratio)
    table, y_sat = gain_table(fig)

    # 2. the model's figures: block runs plus the adverse cases
    p = model_params(fig, table, y_sat)

    # 3. the model runs, side by side: calibration on the sine, capture, held weights, ramp; and the 1 MS/s sine
    note("weights from reset (0.5), learned by the correlator on the sine")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fast_job = None
    if fast is not None:
        p_fast = model_params(dict(fig, **{k: fast[k] for k in FAST_KEYS}), table, y_sat)
        fast_job = threading.Thread(target=fast_sine, args=(binary, p_fast, env, corner, fast), daemon=True)
        fast_job.start()
    t0 = time.time()
    try:
        prefix = stage_run.run(binary, p, os.path.join(env["SIGNOFF_DIR"], "model"), "sine",
                               ["+ncal=%d" % NCAL, "+ncap=%d" % NCAP, "+nramp=%d" % NRAMP, "+bin=%d" % BIN],
                               comment=["model bench, corner %s, adverse cases on" % corner])
        codes = stage_run.read_ints(prefix + ".sine")
        hist = stage_run.read_ints(prefix + ".hist")
        wts = stage_run.read_figures(prefix + ".txt")
        if len(codes) != NCAP or len(hist) != 1024:
            die("the model wrote %d codes and %d histogram bins" % (len(codes), len(hist)))
        sndr = stage_run.sndr_db(codes, BIN)
        inl, dnl, mean_hits, least, used = stage_run.inl_dnl(hist)
    except stage_run.ModelError as e:
        die(str(e))
    model_s = time.time() - t0

    for k in residue_fit.FIT_KEYS + ("gain_err_a_pct", "gain_err_b_pct"):
        print("%s = %.6f" % (k, fig[k]))
    print("residue_fit_rms_mv = %.4f" % fig["fit_rms_mv"])
    print("step1_memory_mv = %.4f" % fig["step1_memory_mv"])
    print("spare_spread_mv = %.4f" % fig["spare_spread_mv"])
    print("residue_cm_mv = %.3f" % fig["residue_cm_mv"])
    for k in stage_run.TRIP_NAMES:
        print("%s = %.3f" % (k, fig[k]))
    print("beta = %.4f" % fig["beta"])
    print("a0_db = %.2f" % (-20 * math.log10(dict(table)[min((y for y, _ in table), key=abs)] * fig["beta"])))
    print("y_sat_vref = %.4f" % y_sat)
    print("noise_in_uv = %.2f" % fig["noise_in_uv"])
    print("noise_step_uv = %.2f" % fig["noise_step_uv"])
    print("res_noise_ratio = %.4f" % res_ratio)
    print("a_a_final = %.9f" % wts["a_a"])
    print("a_b_final = %.9f" % wts["a_b"])
    print("a_a_ideal = %.9f" % (p["h_b"] / (p["h_a"] * p["g_b"])))
    print("a_b_ideal = %.9f" % (p["h_a"] / (p["h_b"] * p["g_a"])))
    print("sndr_db = %.3f" % sndr)
    print("inl_lsb = %.4f" % inl)
    print("dnl_lsb = %.4f" % dnl)
    print("ramp_hits_mean = %.1f" % mean_hits)
    print("ramp_hits_least = %d" % least)
    print("block_core_s = %.0f" % core_s)
    print("model_build_s = %.0f" % build_s)
    print("model_run_s = %.1f" % model_s)
    if fast_job is not None:
        fast_job.join()
        fast_why = fast.get("why", fast_why)
    if fast is not None and "sndr" in fast:
        for k in FAST_KEYS + ("step1_memory_mv",):
            print("%s_fast = %.6f" % (k, fast[k]))
        print("a_a_fast_final = %.9f" % fast["a_a_final"])
        print("a_b_fast_final = %.9f" % fast["a_b_final"])
        print("sndr_fast_db = %.3f" % fast["sndr"])
    else:
        note("no sndr_fast_db (the 1 MS/s stretch): %s" % fast_why)
    note("whole bench %.0f s" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
