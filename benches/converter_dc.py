#!/usr/bin/env python3
"""converter_dc: the whole converter on transistors at eight DC levels (steps, options: doc/converter_dc.md)."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_match  # noqa: E402  (the real-number model on converter_dc's sequence)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngspice_run as ng  # noqa: E402
import residue_fit  # noqa: E402
from ngspice_run import (average, columns, crossings, die, finish_ngspice, interp, note, signoff_env,  # noqa: E402
                         start_deck, start_ngspice, write_spiceinit)
T_NS = 1000.0 / 6.0          # clk period, 6 MHz
CLK_DELAY_NS = 10.0          # first clk rise starts at 10 ns (1 ns edge: 50 % at 10.5 ns)
K_RESET = 7                  # reset falls 45 ns after clk rise K_RESET (1.22 us; vdd is up at 1 us)
K0 = K_RESET + 1             # the dclk after clk rise K0 starts cycle 0 of conversion 0
K_RESET_POWERED = 3          # the restart piece: reset from an operating point at full supply, falls at 0.56 us
NCYC = 12
HOLD = 1                     # conversions a level
# Levels over the whole full scale, off the 1/8 grid (design review R8, DR18): each of the first four decisions at
# least 20 mV from a threshold for either PN value, and x1 = (31/32) x at least 1/64 from a multiple of 1/16.
LEVELS = [-1.0, -0.688, -0.43, -0.172, 0.172, 0.43, 0.688, 1.0]
NAMES = ["m1000", "m688", "m430", "m172", "p172", "p430", "p688", "p1000"]
X1_SCALE = 31.0 / 32.0       # pair A samples on 31/32 of its capacitance
THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)
DR18_MV, DR18_GRID = 20.0, 1.0 / 64.0
VREF = 0.8
WFRAC = 30                   # fractional bits of the presets
RESET_WEIGHT = 0.5           # the transient's presets (the logic's reset values)
CM_FAIL_MV = 50.0            # output common mode of the transient
DCLK_MAX_NS = 12.0           # dclk after clk (at most 10 ns at any corner) plus the edge
LEVEL_READ_NS = 20.0         # the logic's outputs are read this long after the dclk rise (or the valid rise)
FIT_KEYS = residue_fit.FIT_KEYS
RESIDUE_DECK = "benches/residue_model.sp"          # the compact residue deck (benches/gen_residue.py), as the model's
RESIDUE_GROUPS = "benches/residue_model_groups.txt"
PIECES = 2                   # the levels in pieces side by side, each from its own reset
# the restart piece beside them: reset from an operating point at full supply, the first conversion at mid-scale,
# then one level; only its codes that carry valid are read (valid_err_lsb)
RESTART_WARMUP, RESTART_LEVELS = 0.0, [0.43]
# the logic's driven levels, dout[10:0] and dout[24] of sim/lawfulresidue_cosim.v, as analog nodes of the deck
LEVEL_NODES = ["pair_b", "in_sample", "zero", "da0", "da1", "da2", "da3", "db0", "db1", "db2", "db3", "bzero"]
CMP_NODES = ["cmp0", "cmp1", "cmp2", "cmp3"]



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


def set_clock(mhz):
    """The clk period and the reset's clk rise for a 6 or 12 MHz run (reset still falls at 1.22 us)."""
    global T_NS, K_RESET, K0
    T_NS = 1000.0 / mhz
    K_RESET = round(7 * mhz / 6.0)
    K0 = K_RESET + 1


def t_rise(k):
    """50 % time (ns) of clk rise k."""
    return CLK_DELAY_NS + 0.5 + k * T_NS


# ---------------------------------------------------------------- decks at the corner (also used by the model bench)


def weights(fit):
    """a_A = h_B / (h_A g_B), a_B = h_A / (h_B g_A) (doc/logic.md, "Correction")."""
    return fit["h_b"] / (fit["h_a"] * fit["g_b"]), fit["h_a"] / (fit["h_b"] * fit["g_a"])


def presets(a_a, a_b):
    """The weights as the logic's parameters (30 fractional bits); fails outside the logic's range."""
    out = []
    for a in (a_a, a_b):
        if not 0.25 < a < 0.99:
            die("weight %.6f out of the logic's range (the presets must lie below 0.99)" % a)
        out.append(int(round(a * (1 << WFRAC))))
    return out


# ---------------------------------------------------------------- the logic: cosim library and replay

def build_cosim(env, a_a, a_b):
    p = presets(a_a, a_b)
    folder = os.path.join(env["SIGNOFF_DIR"], "cosim")
    shutil.rmtree(folder, ignore_errors=True)      # built afresh: make does not see a change of presets
    with open(os.path.join(env["SIGNOFF_DIR"], "cosim_build.log"), "w") as log:
        rc = subprocess.run(["make", "-s", "-C", ROOT, "cosim", "COSIM_DIR=" + folder,
                             "A_PRESET=%d" % p[0], "B_PRESET=%d" % p[1]],
                            stdout=log, stderr=subprocess.STDOUT).returncode
    so = os.path.join(folder, "lawfulresidue_cosim.so")
    if rc != 0 or not os.path.isfile(so):
        die("the cosim library build failed; log %s" % os.path.join(env["SIGNOFF_DIR"], "cosim_build.log"))
    return so, [x / float(1 << WFRAC) for x in p]


def replay(folder, decisions, preset_ab, extra):
    """Replays decisions (one 4-bit cmp[3:0] a dclk rise from the first after reset) through the logic built twice
    (sim/replay_tb.sv): with preset_ab (30-bit integers) and with the reset presets. Runs extra rises after the
    last decision (comparators low). Returns [(dout with preset_ab, dout with the reset presets)] a rise."""
    rdir = os.path.join(folder, "replay")
    shutil.rmtree(rdir, ignore_errors=True)        # built afresh: make does not see a change of presets
    with open(os.path.join(folder, "replay_build.log"), "w") as log:
        rc = subprocess.run(["make", "-s", "-C", ROOT, "replay", "REPLAY_DIR=" + rdir,
                             "A_PRESET=%d" % preset_ab[0], "B_PRESET=%d" % preset_ab[1]],
                            stdout=log, stderr=subprocess.STDOUT).returncode
    exe = os.path.join(rdir, "Vreplay_tb")
    if rc != 0 or not os.path.isfile(exe):
        die("the replay build failed; log %s" % os.path.join(folder, "replay_build.log"))
    dfile = os.path.join(folder, "decisions.txt")
    with open(dfile, "w") as f:
        f.write("".join("%x\n" % d for d in decisions))
    p = subprocess.run([exe, "+decisions=" + dfile, "+extra=%d" % extra, "+verilator+quiet"], cwd=folder,
                       capture_output=True, text=True)
    with open(os.path.join(folder, "replay.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        die("the replay failed (exit %d); log %s" % (p.returncode, os.path.join(folder, "replay.log")))
    out = []
    for line in p.stdout.splitlines():
        m = re.match(r"^edge (\d+) ([0-9a-f]{7}) ([0-9a-f]{7})$", line)
        if m:
            if int(m.group(1)) != len(out):
                die("replay edge %s out of order" % m.group(1))
            out.append((int(m.group(2), 16), int(m.group(3), 16)))
    if len(out) != len(decisions) + extra:
        die("the replay printed %d rises, %d expected; log %s" % (len(out), len(decisions) + extra,
                                                                 os.path.join(folder, "replay.log")))
    return out


def replay_codes(douts, nconv, which):
    """Codes of the conversions that carry valid, by conversion; valid must rise exactly at cycle 0 of conversion
    c + 2 for each conversion c = 1 .. nconv-1 and nowhere else (none for conversion 0, the first after reset)."""
    codes = {}
    for e, pair in enumerate(douts):
        d = pair[which]
        valid = (d >> 21) & 1
        c = e // NCYC - 2
        expect = e % NCYC == 0 and 1 <= c < nconv
        if valid != expect:
            die("replay: valid %d at dclk rise %d (cycle %d of conversion %d), %d expected" % (valid, e, e % NCYC,
                                                                                              e // NCYC, expect))
        if valid:
            codes[c] = (d >> 11) & 0x3FF
    if len(codes) != nconv - 1:
        die("replay: %d codes, %d expected" % (len(codes), nconv - 1))
    return codes


# ---------------------------------------------------------------- the transient

def converter_deck(env, so, netlist_text, levels=None, title=None, cm_last=True, warmup=None, powered=False):
    """The whole converter at levels (one conversion a level after the warm-up conversion 0, at warmup or else the
    first level). Starts from a vdd ramp, or with powered from an operating point at full supply with reset falling
    after clk rise K_RESET_POWERED. Ends once the driven levels after the dclk that registers the last level's
    twelfth decision are read, or with cm_last at the next clk rise (the output of the last spare step, read by the
    output CM check)."""
    levels = LEVELS if levels is None else levels
    warmup = levels[0] if warmup is None else warmup
    nconv = 1 + HOLD * len(levels)          # conversion 0 (warm-up) and the measured ones
    k0 = (K_RESET_POWERED if powered else K_RESET) + 1
    k_last = k0 + NCYC * nconv
    tstop = t_rise(k_last + 1) + 5.0 if cm_last else t_rise(k_last) + DCLK_MAX_NS + LEVEL_READ_NS + 5.0
    t_rel = t_rise(k0 - 1) + 45.0

    def x_of(c):
        return warmup if c < 1 else levels[level_of_conversion(c)]

    def pwl_x(sign):
        pts = [(0.0, 0.9 + sign * 0.4 * x_of(0))]
        for c in range(1, nconv):
            if x_of(c) != x_of(c - 1):
                t = t_rise(k0 + 1 + NCYC * (c - 1)) + 20.0   # 20 ns after the clk rise that ends cycle 0 of c - 1
                pts.append((t, pts[-1][1]))
                pts.append((t + 10.0, 0.9 + sign * 0.4 * x_of(c)))
        return " ".join("%.3fn %.6f" % p for p in pts)

    bits = " ".join("d_code%d" % i for i in range(9, -1, -1))
    L = []
    L.append(title or "converter_dc: whole converter on transistors, eight DC levels (written by benches/converter_dc.py)")
    L.append(".include " + env["SIGNOFF_HEADER"])
    L.append(".include " + env["SIGNOFF_NETLIST"])
    if not re.search(r"^\.subckt\s+adc\s", netlist_text, re.M | re.I):
        L.append(".include " + os.path.join(ROOT, "cells", "adc.sp"))
    L.append("vvdd vdd 0 {vdd}" if powered else "vvdd vdd 0 pwl(0 0 1u {vdd})")
    L.append("vrefp refp 0 1.3")
    L.append("vrefn refn 0 0.5")
    L.append("vclk clk 0 pulse(0 {vdd} %.3fn 1n 1n %.4fn %.4fn)" % (CLK_DELAY_NS, T_NS / 2 - 1.0, T_NS))
    L.append("vreset reset 0 pwl(0 {vdd} %.3fn {vdd} %.3fn 0)" % (t_rel - 0.5, t_rel + 0.5))
    L.append("vstart start 0 {vdd}" if powered else "vstart start 0 pwl(0 0 1u {vdd})")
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
    L.append("* d_cosim vectors, most significant bit first: din[7:0], dout[24:0] (sim/lawfulresidue_cosim.v)")
    L.append("alogic [d_test d_start d_reset d_c3 d_c2 d_c1 d_c0 d_dclk]")
    L.append("+ [d_bzero d_tframe d_tdo d_valid %s" % bits)
    L.append("+  d_dacb3 d_dacb2 d_dacb1 d_dacb0 d_daca3 d_daca2 d_daca1 d_daca0 d_zero d_in_sample d_pair_b] lr_logic")
    L.append("aout [d_pair_b d_in_sample d_zero d_daca0 d_daca1 d_daca2 d_daca3 d_dacb0 d_dacb1 d_dacb2 d_dacb3 d_bzero]")
    L.append("+ [pair_b in_sample zero da0 da1 da2 da3 db0 db1 db2 db3 bzero] lr_out")
    L.append("aprobe [d_valid %s] [valid %s] lr_probe" % (bits, " ".join("code%d" % i for i in range(9, -1, -1))))
    L.append("bcode codev 0 v = " + " + ".join("%d*v(code%d)" % (1 << i, i) for i in range(10)))
    L.append("xadc vinp vinn refp refn clk reset pair_b in_sample zero bzero da0 da1 da2 da3 db0 db1 db2 db3")
    L.append("+ cmp0 cmp1 cmp2 cmp3 dclk vdd 0 adc")
    rec = " ".join("v(%s)" % n for n in ["dclk"] + CMP_NODES + LEVEL_NODES)
    vecs = "v(valid) v(codev) v(xadc.outp) v(xadc.outn) i(vvdd) i(vrefp) i(vrefn) " + rec
    L.append(".save " + vecs)
    L.append("* Step control as in the residue deck (0.5 ns ceiling, trtol 1 under XSPICE), so that its weights fit this")
    L.append("* transient; 1 ns with xtrtol 7 read the gain on an output sample 0.7 % high (failure notes).")
    L.append(".options klu")
    L.append(".control")
    L.append("tran 0.5n %.3fn" % tstop)
    L.append("rusage time totiter accept rejected")
    L.append("set wr_singlescale")
    L.append("set wr_vecnames")
    L.append("option numdgt=8")
    L.append("wrdata converter.dat " + vecs)
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", nconv, tstop


def level_of_conversion(c):
    return 0 if c < 1 else (c - 1) // HOLD


def line_fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return my - b * mx, b


def logic_level(ts, ys, t, vdd, what, band):
    """A digital level read on an analog node at t as the adc_bridge reads it (above vdd/2: 1); fails within band x vdd
    of vdd/2, where the reading could differ from the logic's."""
    v = interp(ts, ys, t)
    if abs(v - 0.5 * vdd) < band * vdd:
        die("%s at %.3f V, %.0f %% of vdd from vdd/2 at %.2f ns: no clear level" % (what, v, 100 * band, t * 1e9))
    return 1 if v > 0.5 * vdd else 0


def record(col, nconv, vdd, k0):
    """Reads at every dclk rise from the first after reset (after clk rise k0) to the one that registers the last
    twelfth decision the comparator levels that the logic registers, and LEVEL_READ_NS later the levels that it drove
    (driven())."""
    ts = col["time"]
    k_last = k0 + NCYC * nconv
    t_rel = (t_rise(k0 - 1) + 45.0) * 1e-9
    edges = crossings(ts, col["v(dclk)"], 0.5 * vdd, t_rel, (t_rise(k_last) + DCLK_MAX_NS + 1.0) * 1e-9)
    if len(edges) != NCYC * nconv + 1:
        die("%d dclk rises after reset, %d expected" % (len(edges), NCYC * nconv + 1))
    decisions, driven = [], []
    for e, te in enumerate(edges):
        tk = t_rise(k0 + e) * 1e-9
        if not (tk < te < tk + DCLK_MAX_NS * 1e-9):
            die("dclk rise %d at %.2f ns, not within %.0f ns after clk rise %d (%.2f ns)" % (e, te * 1e9, DCLK_MAX_NS,
                                                                                          k0 + e, tk * 1e9))
        d = 0
        for i, n in enumerate(CMP_NODES):
            d |= logic_level(ts, col["v(%s)" % n], te, vdd, n, 0.1) << i
        decisions.append(d)
        w = 0
        for i, n in enumerate(LEVEL_NODES):
            w |= logic_level(ts, col["v(%s)" % n], te + LEVEL_READ_NS * 1e-9, vdd, n, 0.4) << i
        driven.append(w)
    return decisions, driven


def transient_codes(col, nconv, k0):
    """The transient's own codes (its presets 0.5): valid at cycle 0 of conversion c + 2 carries conversion c (none
    for conversion 0); read LEVEL_READ_NS after valid rises, for the conversions whose valid the run reaches."""
    ts = col["time"]
    edges = crossings(ts, col["v(valid)"], 0.5, ts[0], ts[-1])
    n = nconv - 2                            # conversions 1 .. nconv - 2: the last valid at cycle 0 of conversion nconv
    if len(edges) != n:
        die("%d valid pulses in the transient, %d expected" % (len(edges), n))
    codes = {}
    for c, te in zip(range(1, n + 1), edges):
        t_dclk = t_rise(k0 + NCYC * (c + 2)) * 1e-9
        if not (t_dclk + 1e-9 < te < t_dclk + 25e-9):
            die("valid rose at %.2f ns, not just after the dclk of conversion %d (clk rise at %.2f ns)"
                % (te * 1e9, c + 2, t_dclk * 1e9))
        tr = te + LEVEL_READ_NS * 1e-9
        v = interp(ts, col["v(codev)"], tr)
        if abs(v - round(v)) > 0.05:
            die("code bits not settled at %.2f ns (%.3f)" % (tr * 1e9, v))
        codes[c] = int(round(v))
    return codes


def driven_levels(d):
    """The switch levels of a dout word in LEVEL_NODES' order: dout[10:0], then bzero (dout[24])."""
    return (d & 0x7FF) | (((d >> 24) & 1) << 11)


def replayed(folder, col, nconv, vdd, preset_ab, k0=None):
    """Records the transient's decisions (cycle 0 of conversion 0 after clk rise k0, K0 unless given), replays them
    with preset_ab, checks the replay's driven levels against the transient's and the replay on the reset presets
    against the transient's own codes; returns the codes."""
    k0 = K0 if k0 is None else k0
    decisions, driven = record(col, nconv, vdd, k0)
    douts = replay(folder, decisions, preset_ab, extra=2 * NCYC - 1)
    for e, (w, (dw, dr)) in enumerate(zip(driven, douts)):
        for which, d in (("the run's weights", dw), ("the reset presets", dr)):
            if driven_levels(d) != w:
                die("replay with %s drove %03x at dclk rise %d (cycle %d of conversion %d); the transient %03x"
                    % (which, driven_levels(d), e, e % NCYC, e // NCYC, w))
    codes = replay_codes(douts, nconv, 0)
    own = transient_codes(col, nconv, k0)
    again = replay_codes(douts, nconv, 1)
    for c, code in own.items():
        if again[c] != code:
            die("the replay on the reset presets gives %d for conversion %d, the transient %d" % (again[c], c, code))
    note("replay: %d decisions, driven levels equal at every dclk rise; reset-preset codes equal the transient's %d"
         % (len(decisions), len(own)))
    return codes, decisions


def cm_error_mv(col, k_first, k_last):
    """Worst |output CM - 0.9 V| at the start of clk rises k_first .. k_last (the settled output that is sampled)."""
    ts, err = col["time"], 0.0
    for k in range(k_first, k_last + 1):
        t = (t_rise(k) - 0.5) * 1e-9
        cm = 0.5 * (interp(ts, col["v(xadc.outp)"], t) + interp(ts, col["v(xadc.outn)"], t))
        err = max(err, abs(cm - 0.9))
    return 1e3 * err


def model_codes(fit, p_ab, folder, levels, name):
    """The model on the same levels, fit, presets and LFSR seed: noise off, ideal thresholds (the levels keep
    every early decision 20 mV or more from one)."""
    try:
        mcodes = model_match.model_match({k: fit[k] for k in FIT_KEYS}, levels, a_preset=p_ab[0], b_preset=p_ab[1],
                                         workdir=os.path.join(folder, name, "model_match"),
                                         build_root=os.path.join(folder, "model_build"))
    except model_match.stage_run.ModelError as e:
        die("the model run failed: %s" % e)
    if len(mcodes) != len(levels):
        die("the model gave %d codes for %d levels" % (len(mcodes), len(levels)))
    return mcodes


TRAN_VECTORS = (["v(valid)", "v(codev)", "v(xadc.outp)", "v(xadc.outn)", "i(vvdd)", "i(vrefp)", "i(vrefn)", "v(dclk)"]
                + ["v(%s)" % n for n in CMP_NODES + LEVEL_NODES])


def pieces():
    """The levels in PIECES runs side by side: (name, levels) of each."""
    n = len(LEVELS) // PIECES
    return [("piece%d" % (i + 1), LEVELS[n * i:n * (i + 1)]) for i in range(PIECES)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ideal", action="store_true", help="own tests only: g = 2, h = 1, no residue run")
    ap.add_argument("--clock-mhz", type=int, choices=(6, 12), default=6, help="12: converter_fast, 1 MS/s")
    ap.add_argument("--residue-deck", default=RESIDUE_DECK, help="the residue deck for the weights")
    ap.add_argument("--residue-groups", default=RESIDUE_GROUPS, help="its group table")
    args = ap.parse_args()
    set_clock(args.clock_mhz)
    ng.PROG = "converter_dc"
    env = signoff_env()
    vdd = float(env["SIGNOFF_VDD"])
    for x in LEVELS:
        mv, grid = dr18_margins(x)
        if mv < DR18_MV or grid < DR18_GRID:
            die("level %.3f breaks the level rule: %.1f mV from a threshold, %.4f from the 1/16 grid" % (x, mv, grid))
    if len(LEVELS) % PIECES:
        die("%d levels do not split into %d pieces" % (len(LEVELS), PIECES))
    with open(env["SIGNOFF_NETLIST"]) as f:
        netlist_text = f.read()
    folder = env["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)

    # the residue deck and the transient's pieces side by side, one ngspice each
    res_job = None if args.ideal else start_deck(env, netlist_text, "residue", args.residue_deck)
    so, _ = build_cosim(env, RESET_WEIGHT, RESET_WEIGHT)
    runs = []
    for name, levels in pieces():
        pdir = os.path.join(folder, name)
        os.makedirs(pdir, exist_ok=True)
        write_spiceinit(pdir)
        deck, nconv, tstop = converter_deck(env, so, netlist_text, levels)
        with open(os.path.join(pdir, "converter.sp"), "w") as f:
            f.write(deck)
        runs.append(dict(name=name, levels=levels, folder=pdir, nconv=nconv, tstop=tstop,
                         job=start_ngspice(pdir, "converter.sp", "converter.log")))
    rdir = os.path.join(folder, "restart")
    os.makedirs(rdir, exist_ok=True)
    write_spiceinit(rdir)
    deck, nconv, tstop = converter_deck(env, so, netlist_text, RESTART_LEVELS, "converter_dc: restart piece, reset "
                                        "from an operating point at full supply (written by benches/converter_dc.py)",
                                        cm_last=False, warmup=RESTART_WARMUP, powered=True)
    with open(os.path.join(rdir, "converter.sp"), "w") as f:
        f.write(deck)
    restart = dict(name="restart", levels=RESTART_LEVELS, folder=rdir, nconv=nconv, tstop=tstop,
                   job=start_ngspice(rdir, "converter.sp", "converter.log"))
    if args.ideal:
        note("--ideal, weights from g 2 and h 1 (not a sign-off figure)")
        fit = {"g_a": 2.0, "h_a": 1.0, "c_a": 0.0, "g_b": 2.0, "h_b": 1.0, "c_b": 0.0, "s_a1": X1_SCALE, "c_a1": 0.0,
               "step1_memory_mv": 0.0}
    else:
        _, secs, cpu = finish_ngspice(res_job)
        note("residue deck ran in %.0f s (%.0f s of CPU)" % (secs, cpu))
        try:
            fit = residue_fit.run_figures(res_job["folder"], args.residue_groups)
        except ValueError as e:
            die("the residue run: %s" % e)
    for r in runs + [restart]:
        _, secs, cpu = finish_ngspice(r["job"])
        note("%s of the transient ran in %.0f s (%.0f s of CPU)" % (r["name"], secs, cpu))

    # the codes: each piece's decisions replayed with the residue run's weights
    a_a, a_b = weights(fit)
    p_ab = presets(a_a, a_b)
    xs, ys, per_level, all_codes, all_decisions, all_valid = [], [], [], [], [], []
    cm_mv, p_sum, t_sum = 0.0, 0.0, 0.0
    for r in runs:
        nconv = r["nconv"]
        col = columns(os.path.join(r["folder"], "converter.dat"), TRAN_VECTORS, r["tstop"])
        codes, decisions = replayed(r["folder"], col, nconv, vdd, p_ab)
        all_valid.append(codes)
        all_codes.append([codes[c] for c in range(1, nconv)])
        all_decisions.append(decisions)
        # the output common mode at the clk rises of the measured conversions
        cm_mv = max(cm_mv, cm_error_mv(col, K0 + NCYC + 1, K0 + NCYC * nconv + 1))
        for j, x in enumerate(r["levels"]):
            cl = [codes[c] for c in range(1, nconv) if level_of_conversion(c) == j]
            per_level.append(cl)
            xs += [x] * len(cl)
            ys += cl
        # power over the measured conversions (cycle 0 of conversion 1 to cycle 0 of conversion nconv)
        ts = col["time"]
        t1, t2 = t_rise(K0 + NCYC) * 1e-9, t_rise(K0 + NCYC * nconv) * 1e-9
        p_sum -= (t2 - t1) * (vdd * average(ts, col["i(vvdd)"], t1, t2) + 1.3 * average(ts, col["i(vrefp)"], t1, t2)
                              + 0.5 * average(ts, col["i(vrefn)"], t1, t2))
        t_sum += t2 - t1
    p = p_sum / t_sum
    col = columns(os.path.join(restart["folder"], "converter.dat"), TRAN_VECTORS, restart["tstop"])
    restart_codes, _ = replayed(restart["folder"], col, restart["nconv"], vdd, p_ab, K_RESET_POWERED + 1)

    # hand-on for the model: levels, codes, the fit, the presets and the decisions of each piece
    with open(os.path.join(folder, "converter_dc.json"), "w") as f:
        json.dump({"levels": LEVELS, "names": NAMES, "hold": HOLD, "pieces": [r["levels"] for r in runs],
                   "codes": all_codes, "fit": {k: fit[k] for k in FIT_KEYS},
                   "a_preset": p_ab[0], "b_preset": p_ab[1], "decisions": all_decisions}, f, indent=1)

    for k in FIT_KEYS:
        print("%s = %.6f" % (k, fit[k]))
    print("step1_memory_mv = %.4f" % fit["step1_memory_mv"])
    print("a_a = %.9f" % (p_ab[0] / float(1 << WFRAC)))
    print("a_b = %.9f" % (p_ab[1] / float(1 << WFRAC)))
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
    note("line fit code %.2f + %.2f x" % (a, b))
    # every code that carries valid, whichever conversions the logic flags, against that line
    valid_err = 0.0
    for r, codes in zip(runs + [restart], all_valid + [restart_codes]):
        warmup = RESTART_WARMUP if r is restart else r["levels"][0]
        e = max(abs(code - (a + b * (warmup if c == 0 else r["levels"][level_of_conversion(c)])))
                for c, code in codes.items())
        print("valid_err_%s_lsb = %.3f" % (r["name"], e))
        valid_err = max(valid_err, e)
    print("valid_err_lsb = %.3f" % valid_err)

    mcodes = []
    for r in runs:
        mcodes += model_codes(fit, p_ab, folder, r["levels"], r["name"])
    for name, m in zip(NAMES, mcodes):
        print("model_code_%s = %d" % (name, m))
    print("model_diff_lsb = %d" % max(abs(m - cl[0]) for m, cl in zip(mcodes, per_level)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
