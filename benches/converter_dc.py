#!/usr/bin/env python3
"""Command bench converter_dc: the whole converter on transistors at eight DC levels, one corner a run.

signoff runs it once per corner from the project's root, with the seven leaf blocks in `cell` (so
$SIGNOFF_NETLIST holds them; the deck includes cells/adc.sp, the analog top that joins them) and SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD set.
Steps, all in $SIGNOFF_DIR:
 1. residue: the configuration's bench "residue" (its deck, then its post script if it has one) at this
    corner, with this corner's header and netlist; reads g_a, h_a, g_b, h_b from what it prints.
 2. weights: a_A = h_B / (h_A g_B), a_B = h_A / (h_B g_A) (doc/logic.md, "Correction"); builds the d_cosim
    library of the logic with them as presets (make cosim, 30 fractional bits), calibration held.
 3. one transient of the analog top (cells/adc.sp) with the logic through d_cosim: vdd ramp 0 -> vdd in 1 us,
    reset released 45 ns after a clk rise (clear of both dclk edges), start high, test_en low, ideal refp 1.3 V
    and refn 0.5 V, 6 MHz clk, vinp/vinn = 0.9 V +- 0.4 x V through 200 ohm each; x steps through the eight
    LEVELS (-1 .. +1, chosen by DR18's rule, checked by dr18_margins), each level held for HOLD conversions and changed 20 ns after the clk rise that ends a
    conversion's cycle 0 (its sampling), so the next conversion samples the new level.
 4. figures: out_cm_mv (worst |output CM - 0.9 V| at the clk rises of the measured conversions; beyond 50 mV
    the run fails and max_err_lsb is not printed), max_err_lsb (worst distance of a code from the least-squares
    line through all (x, code) points), power_mw (average power delivered by vdd, refp and refn over the
    measured conversions), a_a, a_b (the weights built in), g_a, h_a, g_b, h_b, and each level's codes
    (code_m1000 .. code_p1000 for the first conversion of a level, code_m1000_2 .. for the second).
Exits non-zero when a simulation or a build fails or a check cannot be made. Messages go to stderr and
never contain '=' (signoff reads 'name = number' lines as figures).

--ideal (own tests only, never in signoff's configuration): weights from g = 2, h = 1, no residue run.
--config FILE: the signoff configuration that holds the residue bench (default signoff/lawfulresidue.toml).
"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_NS = 1000.0 / 6.0          # clk period, 6 MHz
CLK_DELAY_NS = 10.0          # first clk rise starts at 10 ns (1 ns edge: 50 % at 10.5 ns)
K_RESET = 7                  # reset falls 45 ns after clk rise K_RESET (1.22 us; vdd is up at 1 us)
K0 = K_RESET + 1             # the dclk after clk rise K0 starts cycle 0 of conversion 0
NCYC = 12
HOLD = 1                     # conversions a level (2 would add about 6 minutes a corner: see doc/converter_dc.md)
# Levels over the whole full scale, off the 1/8 grid (design review R8, DR18): each of the first four decisions at
# least 20 mV from a threshold for either PN value, and x1 = (31/32) x at least 1/64 from a multiple of 1/16.
LEVELS = [-1.0, -0.688, -0.43, -0.172, 0.172, 0.43, 0.688, 1.0]
NAMES = ["m1000", "m688", "m430", "m172", "p172", "p430", "p688", "p1000"]
X1_SCALE = 31.0 / 32.0       # pair A samples on 31/32 of its capacitance
THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)
DR18_MV, DR18_GRID = 20.0, 1.0 / 64.0
VREF = 0.8
WFRAC = 30                   # fractional bits of the presets
CM_FAIL_MV = 50.0


def die(msg):
    print("converter_dc: " + msg, file=sys.stderr)
    sys.exit(1)


def dr18_margins(x):
    """Ideal stage: (least distance in mV of decisions 1..4 from a threshold over both PN values, distance of x1 from
    the 1/16 grid)."""
    def tripped(v):
        return sum(v > th for th in THRESHOLDS)

    def injections(t):
        return [-1.0] if t == 0 else [1.0] if t == 4 else [(t - 2) / 2.0 - 0.5, (t - 2) / 2.0 + 0.5]

    near = min(abs(x - th) for th in THRESHOLDS)
    paths = [(X1_SCALE * x, tripped(x))]
    for _ in range(3):
        nxt = []
        for v, t in paths:
            for inj in injections(t):
                w = 2.0 * v - inj
                near = min(near, min(abs(w - th) for th in THRESHOLDS))
                nxt.append((w, tripped(w)))
        paths = nxt
    r = (X1_SCALE * x * 16.0) % 1.0
    return 1e3 * VREF * near, min(r, 1.0 - r) / 16.0


def t_rise(k):
    """50 % time (ns) of clk rise k."""
    return CLK_DELAY_NS + 0.5 + k * T_NS


def write_spiceinit(folder):
    # the same settings as signoff's own runs: one thread a run
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def run_ngspice(folder, deck_name, log_name):
    t0 = time.time()
    with open(os.path.join(folder, log_name), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, log_name)) as f:
        text = f.read()
    bad = [l for l in text.splitlines() if re.match(r"\s*(error|fatal)\b", l, re.I)
           or "simulation(s) aborted" in l or "Timestep too small" in l]
    if rc != 0 or bad:
        die("ngspice failed on %s (exit %d): %s; log %s" % (deck_name, rc, (bad or ["no error line"])[0].replace("=", ":"),
                                                             os.path.join(folder, log_name)))
    return text, time.time() - t0


def figures(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def strip_cells(lines, netlist_text):
    """Drops the deck's own includes of the project's cells (the corner's netlist holds them), as signoff does."""
    cells_dir = os.path.join(ROOT, "cells")
    out = []
    for l in lines:
        m = re.match(r"^\s*\.include\s+(\S+)", l, re.I)
        if m:
            path = m.group(1).strip("'\"").replace("$ROOT", ROOT)
            if os.path.abspath(path).startswith(cells_dir + os.sep):
                name = os.path.splitext(os.path.basename(path))[0]
                if re.search(r"^\.subckt\s+%s\s" % re.escape(name), netlist_text, re.M | re.I):
                    continue
        out.append(l.replace("$ROOT", ROOT))
    return out


def residue(args, env, netlist_text):
    with open(os.path.join(ROOT, args.config), "rb") as f:
        cfg = tomllib.load(f)
    benches = [b for b in cfg.get("bench", []) if b.get("name") == "residue"]
    if not benches or "deck" not in benches[0]:
        die("no deck bench 'residue' in %s: the weights need the residue simulation" % args.config)
    deck = os.path.join(ROOT, benches[0]["deck"])
    if not os.path.isfile(deck):
        die("%s is missing: the weights need the residue simulation" % benches[0]["deck"])
    folder = os.path.join(env["SIGNOFF_DIR"], "residue")
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(deck) as f:
        lines = f.read().splitlines()
    body = [lines[0], ".include " + env["SIGNOFF_HEADER"], ".include " + env["SIGNOFF_NETLIST"]]
    body += strip_cells(lines[1:], netlist_text)
    with open(os.path.join(folder, "residue.sp"), "w") as f:
        f.write("\n".join(body) + "\n")
    text, secs = run_ngspice(folder, "residue.sp", "residue.log")
    print("converter_dc: residue deck ran in %.0f s" % secs, file=sys.stderr)
    figs = figures(text)
    if "post" in benches[0]:
        penv = dict(os.environ, SIGNOFF_DIR=folder)
        p = subprocess.run(benches[0]["post"], shell=True, cwd=ROOT, env=penv, capture_output=True, text=True)
        with open(os.path.join(folder, "post.log"), "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0:
            die("the residue post script failed (exit %d); log %s" % (p.returncode, os.path.join(folder, "post.log")))
        figs.update(figures(p.stdout))
    miss = [k for k in ("g_a", "h_a", "g_b", "h_b") if k not in figs]
    if miss:
        die("the residue bench printed no %s" % ", ".join(miss))
    return {k: figs[k] for k in ("g_a", "h_a", "g_b", "h_b")}


def build_cosim(env, a_a, a_b):
    presets = []
    for a in (a_a, a_b):
        if not 0.25 < a < 0.99:
            die("weight %.6f out of the logic's range (the presets must lie below 0.99)" % a)
        presets.append(int(round(a * (1 << WFRAC))))
    folder = os.path.join(env["SIGNOFF_DIR"], "cosim")
    with open(os.path.join(env["SIGNOFF_DIR"], "cosim_build.log"), "w") as log:
        rc = subprocess.run(["make", "-s", "-C", ROOT, "cosim", "COSIM_DIR=" + folder,
                             "A_PRESET=%d" % presets[0], "B_PRESET=%d" % presets[1]],
                            stdout=log, stderr=subprocess.STDOUT).returncode
    so = os.path.join(folder, "lawfulresidue_cosim.so")
    if rc != 0 or not os.path.isfile(so):
        die("the cosim library build failed; log %s" % os.path.join(env["SIGNOFF_DIR"], "cosim_build.log"))
    return so, [p / float(1 << WFRAC) for p in presets]


def level_of_conversion(c):
    return 0 if c < 1 else (c - 1) // HOLD


def converter_deck(env, so, netlist_text):
    nconv = 1 + HOLD * len(LEVELS)          # conversion 0 (warm-up) and the measured ones
    k_end = K0 + NCYC * (nconv + 1)         # the code of the last conversion comes at cycle 0 two conversions on
    tstop = t_rise(k_end) + 120.0
    t_rel = t_rise(K_RESET) + 45.0

    def pwl_x(sign):
        pts = [(0.0, 0.9 + sign * 0.4 * LEVELS[0])]
        for c in range(1, nconv):
            j_old, j_new = level_of_conversion(c - 1), level_of_conversion(c)
            if j_new != j_old:
                t = t_rise(K0 + 1 + NCYC * (c - 1)) + 20.0   # 20 ns after the clk rise that ends cycle 0 of c - 1
                pts.append((t, pts[-1][1]))
                pts.append((t + 10.0, 0.9 + sign * 0.4 * LEVELS[j_new]))
        return " ".join("%.3fn %.6f" % p for p in pts)

    bits = " ".join("d_code%d" % i for i in range(9, -1, -1))
    L = []
    L.append("converter_dc: whole converter on transistors, eight DC levels (written by benches/converter_dc.py)")
    L.append(".include " + env["SIGNOFF_HEADER"])
    L.append(".include " + env["SIGNOFF_NETLIST"])
    if not re.search(r"^\.subckt\s+adc\s", netlist_text, re.M | re.I):
        L.append(".include " + os.path.join(ROOT, "cells", "adc.sp"))
    L.append("vvdd vdd 0 pwl(0 0 1u {vdd})")
    L.append("vrefp refp 0 1.3")
    L.append("vrefn refn 0 0.5")
    L.append("vclk clk 0 pulse(0 {vdd} %.3fn 1n 1n %.4fn %.4fn)" % (CLK_DELAY_NS, T_NS / 2 - 1.0, T_NS))
    L.append("vreset reset 0 pwl(0 {vdd} %.3fn {vdd} %.3fn 0)" % (t_rel - 0.5, t_rel + 0.5))
    L.append("vstart start 0 pwl(0 0 1u {vdd})")
    L.append("vtest test_en 0 0")
    L.append("vxp xp 0 pwl(%s)" % pwl_x(+1))
    L.append("vxn xn 0 pwl(%s)" % pwl_x(-1))
    L.append("rsp xp vinp 200")
    L.append("rsn xn vinn 200")
    L.append("* the logic through d_cosim: inputs at vdd/2, 0.1 ns; outputs 0.5 ns after dclk, 0.5 ns edges")
    L.append(".model lr_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)")
    L.append(".model lr_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.5n t_fall=0.5n)")
    L.append(".model lr_probe dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=0.5n t_fall=0.5n)")
    L.append(".model lr_logic d_cosim(simulation=\"%s\" delay=0.5n)" % so)
    L.append("ain [test_en start reset cmp3 cmp2 cmp1 cmp0 dclk] [d_test d_start d_reset d_c3 d_c2 d_c1 d_c0 d_dclk] lr_in")
    L.append("* d_cosim vectors, most significant bit first: din[7:0], dout[23:0] (sim/lawfulresidue_cosim.v)")
    L.append("alogic [d_test d_start d_reset d_c3 d_c2 d_c1 d_c0 d_dclk]")
    L.append("+ [d_tframe d_tdo d_valid %s" % bits)
    L.append("+  d_dacb3 d_dacb2 d_dacb1 d_dacb0 d_daca3 d_daca2 d_daca1 d_daca0 d_zero d_in_sample d_pair_b] lr_logic")
    L.append("aout [d_pair_b d_in_sample d_zero d_daca0 d_daca1 d_daca2 d_daca3 d_dacb0 d_dacb1 d_dacb2 d_dacb3]")
    L.append("+ [pair_b in_sample zero da0 da1 da2 da3 db0 db1 db2 db3] lr_out")
    L.append("aprobe [d_valid %s] [valid %s] lr_probe" % (bits, " ".join("code%d" % i for i in range(9, -1, -1))))
    L.append("bcode codev 0 v = " + " + ".join("%d*v(code%d)" % (1 << i, i) for i in range(10)))
    L.append("xadc vinp vinn refp refn clk reset pair_b in_sample zero da0 da1 da2 da3 db0 db1 db2 db3")
    L.append("+ cmp0 cmp1 cmp2 cmp3 dclk vdd 0 adc")
    L.append(".save v(valid) v(codev) v(xadc.outp) v(xadc.outn) i(vvdd) i(vrefp) i(vrefn)")
    L.append("* Step control as in the residue deck (0.5 ns ceiling, trtol 1 under XSPICE), so that its weights fit this")
    L.append("* transient; 1 ns with xtrtol 7 read the gain on an output sample 0.7 % high (failure notes).")
    L.append(".options klu")
    L.append(".control")
    L.append("tran 0.5n %.3fn" % tstop)
    L.append("rusage time totiter accept rejected")
    L.append("set wr_singlescale")
    L.append("set wr_vecnames")
    L.append("option numdgt=8")
    L.append("wrdata converter.dat v(valid) v(codev) v(xadc.outp) v(xadc.outn) i(vvdd) i(vrefp) i(vrefn)")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", nconv, tstop


def read_data(path):
    cols = None
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if cols is None:
                cols = parts
                continue
            rows.append([float(p) for p in parts])
    if cols is None or not rows:
        die("no data in %s" % path)
    return cols, list(map(list, zip(*rows)))


def interp(ts, ys, t):
    lo, hi = 0, len(ts) - 1
    if t <= ts[0] or t >= ts[hi]:
        die("sample time %.3f ns outside the simulated span" % (t * 1e9))
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    f = (t - ts[lo]) / (ts[hi] - ts[lo])
    return ys[lo] + f * (ys[hi] - ys[lo])


def average(ts, ys, t1, t2):
    acc = 0.0
    for i in range(1, len(ts)):
        a, b = max(ts[i - 1], t1), min(ts[i], t2)
        if b <= a:
            continue
        ya, yb = interp_seg(ts, ys, i, a), interp_seg(ts, ys, i, b)
        acc += 0.5 * (ya + yb) * (b - a)
    return acc / (t2 - t1)


def interp_seg(ts, ys, i, t):
    f = (t - ts[i - 1]) / (ts[i] - ts[i - 1])
    return ys[i - 1] + f * (ys[i] - ys[i - 1])


def line_fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ideal", action="store_true", help="own tests only: g = 2, h = 1, no residue run")
    ap.add_argument("--config", default="signoff/lawfulresidue.toml")
    args = ap.parse_args()
    env = {}
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            die("%s is not set: run through signoff (the converter_dc command bench)" % k)
        env[k] = os.environ[k]
    vdd = float(env["SIGNOFF_VDD"])
    for x in LEVELS:
        mv, grid = dr18_margins(x)
        if mv < DR18_MV or grid < DR18_GRID:
            die("level %.3f breaks the level rule: %.1f mV from a threshold, %.4f from the 1/16 grid" % (x, mv, grid))
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)

    # 1. residue
    if args.ideal:
        print("converter_dc: --ideal, weights from g 2 and h 1 (not a sign-off figure)", file=sys.stderr)
        gh = {"g_a": 2.0, "h_a": 1.0, "g_b": 2.0, "h_b": 1.0}
    else:
        gh = residue(args, env, netlist_text)
    # 2. weights and the cosim library
    a_a = gh["h_b"] / (gh["h_a"] * gh["g_b"])
    a_b = gh["h_a"] / (gh["h_b"] * gh["g_a"])
    so, (a_a_q, a_b_q) = build_cosim(env, a_a, a_b)
    # 3. whole-converter transient
    folder = env["SIGNOFF_DIR"]
    write_spiceinit(folder)
    deck, nconv, tstop = converter_deck(env, so, netlist_text)
    with open(os.path.join(folder, "converter.sp"), "w") as f:
        f.write(deck)
    _, secs = run_ngspice(folder, "converter.sp", "converter.log")
    print("converter_dc: transient ran in %.0f s" % secs, file=sys.stderr)
    cols, data = read_data(os.path.join(folder, "converter.dat"))
    need = ["time", "v(valid)", "v(codev)", "v(xadc.outp)", "v(xadc.outn)", "i(vvdd)", "i(vrefp)", "i(vrefn)"]
    idx = {}
    for n in need:
        hits = [i for i, c in enumerate(cols) if c.lower() in (n, n.replace("v(", "").rstrip(")"),
                                                                n.replace("i(", "").rstrip(")") + "#branch")]
        if not hits:
            die("column %s missing from converter.dat (has %s)" % (n, " ".join(cols)))
        idx[n] = hits[0]
    ts = data[idx["time"]]
    if ts[-1] < (tstop - 1.0) * 1e-9:
        die("the transient stopped at %.1f ns, before %.1f ns" % (ts[-1] * 1e9, tstop))

    # 4. figures: the output common mode at the clk rises of the measured conversions
    outp, outn = data[idx["v(xadc.outp)"]], data[idx["v(xadc.outn)"]]
    k_first, k_last = K0 + NCYC + 1, K0 + NCYC * nconv + 1
    cm_err = 0.0
    for k in range(k_first, k_last + 1):
        t = (t_rise(k) - 0.5) * 1e-9     # where the clk edge begins: the settled output that is sampled
        cm = 0.5 * (interp(ts, outp, t) + interp(ts, outn, t))
        cm_err = max(cm_err, abs(cm - 0.9))
    cm_mv = 1e3 * cm_err

    # codes at valid: rising edges of valid (0/1 V probe), code read half a cycle later
    valid, codev = data[idx["v(valid)"]], data[idx["v(codev)"]]
    edges = []
    for i in range(1, len(ts)):
        if valid[i - 1] < 0.5 <= valid[i]:
            edges.append(ts[i - 1] + (0.5 - valid[i - 1]) / (valid[i] - valid[i - 1]) * (ts[i] - ts[i - 1]))
    expect = list(range(2, nconv + 2))      # valid at cycle 0 of conversion c carries the code of conversion c - 2
    if len(edges) != len(expect):
        die("%d valid pulses, %d expected" % (len(edges), len(expect)))
    codes = {}
    for c, te in zip(expect, edges):
        t_dclk = t_rise(K0 + NCYC * c) * 1e-9
        if not (t_dclk + 1e-9 < te < t_dclk + 25e-9):
            die("valid rose at %.2f ns, not just after the dclk of conversion %d (clk rise at %.2f ns)"
                % (te * 1e9, c, t_dclk * 1e9))
        v = interp(ts, codev, te + T_NS / 2 * 1e-9)
        if abs(v - round(v)) > 0.05:
            die("code bits not settled at %.2f ns (%.3f)" % ((te + T_NS / 2 * 1e-9) * 1e9, v))
        codes[c - 2] = int(round(v))
    xs, ys = [], []
    per_level = [[] for _ in LEVELS]
    for c in range(1, nconv):
        j = level_of_conversion(c)
        per_level[j].append(codes[c])
        xs.append(LEVELS[j])
        ys.append(codes[c])

    # power over the measured conversions (cycle 0 of conversion 1 to cycle 0 of conversion nconv)
    t1, t2 = t_rise(K0 + NCYC) * 1e-9, t_rise(K0 + NCYC * nconv) * 1e-9
    p = -(vdd * average(ts, data[idx["i(vvdd)"]], t1, t2) + 1.3 * average(ts, data[idx["i(vrefp)"]], t1, t2)
          + 0.5 * average(ts, data[idx["i(vrefn)"]], t1, t2))

    for k in ("g_a", "h_a", "g_b", "h_b"):
        print("%s = %.6f" % (k, gh[k]))
    print("a_a = %.9f" % a_a_q)
    print("a_b = %.9f" % a_b_q)
    print("out_cm_mv = %.2f" % cm_mv)
    for name, cl in zip(NAMES, per_level):
        for n, code in enumerate(cl):
            print("code_%s%s = %d" % (name, "" if n == 0 else "_%d" % (n + 1), code))
    print("power_mw = %.4f" % (1e3 * p))
    if cm_mv > CM_FAIL_MV:
        die("output common mode off by %.1f mV (over %.0f mV): no max_err_lsb" % (cm_mv, CM_FAIL_MV))
    a, b = line_fit(xs, ys)
    err = max(abs(y - (a + b * x)) for x, y in zip(xs, ys))
    print("max_err_lsb = %.3f" % err)
    print("converter_dc: line fit code %.2f + %.2f x" % (a, b), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
