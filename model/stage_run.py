"""lawfulresidue model: Verilator build, parameter file, runs and figures (SNDR, INL) of the real-number model."""
import fcntl
import hashlib
import math
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGE_KEYS = ("g_a", "h_a", "c_a", "g_b", "h_b", "c_b", "s_a1", "c_a1")   # the residue lines
MODEL = ["model/model_pkg.sv", "model/injection.sv", "model/residue.sv", "model/opamp_gain.sv",
         "model/thresholds.sv", "model/noise.sv", "model/stage.sv", "model/model_tb.sv"]
VREF = 0.8
WFRAC = 30
THRESHOLDS_MV = (-300.0, -100.0, 100.0, 300.0)     # the stage arithmetic's -3/8, -1/8, +1/8, +3/8 of VREF
TRIP_NAMES = ("trip_m3_mv", "trip_m1_mv", "trip_p1_mv", "trip_p3_mv")
OFF_NAMES = ("th_off_m3", "th_off_m1", "th_off_p1", "th_off_p3")


class ModelError(Exception):
    pass


def rtl_files():
    """The RTL as it stands, package first."""
    names = sorted(f for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    pkg = "lawfulresidue_pkg.sv"
    if pkg not in names:
        raise ModelError("rtl/%s is missing" % pkg)
    return ["rtl/" + pkg] + ["rtl/" + f for f in names if f != pkg]


def presets_of(gh):
    """Weights that reconstruct a stage with these g and h (doc/logic.md, Correction), 30 fractional bits."""
    a_a = gh["h_b"] / (gh["h_a"] * gh["g_b"])
    a_b = gh["h_a"] / (gh["h_b"] * gh["g_a"])
    return int(round(a_a * (1 << WFRAC))), int(round(a_b * (1 << WFRAC)))


def build(a_preset=1 << (WFRAC - 1), b_preset=1 << (WFRAC - 1), build_root=None):
    """Builds (once for each source set and preset pair) and returns the model's binary."""
    build_root = build_root or os.path.join(ROOT, "build", "model")
    files = rtl_files() + MODEL
    h = hashlib.sha256()
    for f in files:
        with open(os.path.join(ROOT, f), "rb") as fh:
            h.update(f.encode() + b"\0" + fh.read())
    h.update(("%d %d" % (a_preset, b_preset)).encode())
    key = h.hexdigest()[:16]
    os.makedirs(build_root, exist_ok=True)
    folder = os.path.join(build_root, key)
    binary = os.path.join(folder, "Vmodel_tb")
    with open(os.path.join(build_root, ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isfile(binary):
            os.makedirs(folder, exist_ok=True)
            cmd = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-O3", "-j", "1",
                   "--Mdir", folder, "-o", "Vmodel_tb", "--top-module", "model_tb", "-Wno-fatal",
                   "-GA_PRESET=%d" % a_preset, "-GB_PRESET=%d" % b_preset] + \
                  [os.path.join(ROOT, f) for f in files]
            p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
            with open(os.path.join(folder, "build.log"), "w") as f:
                f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
            if p.returncode != 0 or not os.path.isfile(binary):
                raise ModelError("the model's Verilator build failed; log %s" % os.path.join(folder, "build.log"))
    return binary


def write_params(path, p, comment=()):
    with open(path, "w") as f:
        for c in comment:
            f.write("# %s\n" % c)
        for k, v in p.items():
            f.write("%s = %.12g\n" % (k, v))


def base_params(fig, trips_mv=None):
    """Model figures from the block runs: g, h, c of each pair, s_a1, c_a1 (VREF units) and the comparators'
    offsets (simulated trip less the stage arithmetic's threshold; none given: ideal)."""
    p = {k: fig[k] for k in STAGE_KEYS}
    for name, ideal, off in zip(TRIP_NAMES, THRESHOLDS_MV, OFF_NAMES):
        p[off] = 0.0 if trips_mv is None else (trips_mv[name] - ideal) / 1e3 / VREF
    return p


def run(binary, params, folder, mode, extra=(), comment=()):
    """One model run; returns the output prefix."""
    os.makedirs(folder, exist_ok=True)
    ppath = os.path.join(folder, mode + ".params")
    write_params(ppath, params, comment)
    prefix = os.path.join(folder, mode)
    cmd = [binary, "+verilator+quiet", "+params=" + ppath, "+out=" + prefix, "+mode=" + mode] + list(extra)
    p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    with open(prefix + ".log", "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0 or not os.path.isfile(prefix + ".txt"):
        raise ModelError("the model run %s failed (exit %d); log %s" % (mode, p.returncode, prefix + ".log"))
    if mode == "sine" and not os.path.isfile(prefix + ".weights"):
        raise ModelError("the model run sine wrote no %s" % (prefix + ".weights"))
    return prefix


def read_ints(path):
    with open(path) as f:
        return [int(t) for t in f.read().split()]


def read_weights(path):
    """The weights' trajectory of a sine run: (conversion, a_a, a_b) a line, from the reset weights."""
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            t = line.split()
            if len(t) != 3:
                raise ModelError("%s line %d: not 'conversion a_a a_b'" % (path, n))
            rows.append((int(t[0]), float(t[1]), float(t[2])))
    if not rows or rows[0][0] != 0:
        raise ModelError("%s does not start at conversion 0 (the reset weights)" % path)
    return rows


def read_figures(path):
    out = {}
    with open(path) as f:
        for line in f:
            if "=" in line:
                k, v = line.split("=", 1)
                out[k.strip()] = float(v)
    return out


def sndr_db(codes, sig_bin):
    """Coherent sine, no window: signal bin against every other bin but DC."""
    n = len(codes)
    if n & (n - 1):
        raise ModelError("%d codes: the FFT needs a power of two" % n)
    x = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(x - x.mean())[1:n // 2]) ** 2
    sig = float(power[sig_bin - 1])
    rest = float(power.sum()) - sig
    if rest <= 0:
        raise ModelError("no noise or distortion in the spectrum: the codes are not a converter's")
    return 10.0 * math.log10(sig / rest)


def ramp_span(hist):
    """First and last code inside a ramp's histogram (see inl_dnl)."""
    used = [k for k, h in enumerate(hist) if h > 0]
    if len(used) < 3:
        raise ModelError("the ramp hit %d codes" % len(used))
    counts = sorted(hist[k] for k in used)
    full = [k for k in used if hist[k] >= counts[len(counts) // 2] / 2.0]
    if len(full) < 3:
        raise ModelError("the ramp filled %d codes" % len(full))
    return full[0] + 1, full[-1] - 1


def inl_dnl(hist, min_mean=64):
    """Code density of a ramp. Edges: the outermost codes holding at least half the median count may be partial
    (the ramp starts and ends inside them) and are left out, with any stray hits beyond them. DNL from each code's
    hits over the mean; INL at each transition, the running sum of DNL (end-point line). Returns (inl_lsb, dnl_lsb,
    mean hits, least hits, codes used)."""
    lo, hi = ramp_span(hist)
    inner = hist[lo:hi + 1]
    mean = sum(inner) / len(inner)
    if mean < min_mean:
        raise ModelError("%.1f hits a code on average: the ramp is too short (at least %d)" % (mean, min_mean))
    dnl = [h / mean - 1.0 for h in inner]
    inl, acc = [0.0], 0.0
    for d in dnl:
        acc += d
        inl.append(acc)
    return max(abs(v) for v in inl), max(abs(v) for v in dnl), mean, min(inner), len(inner)
