#!/usr/bin/env python3
"""Residue bench post script: g, h, c of each pair and step 1's line (doc/model.md, Parameters)."""
import os
import sys

import numpy as np

VREF = 0.8
NCG = 6          # cycles a group (benches/gen_residue.py)
FIT_KEYS = ("g_a", "h_a", "c_a", "g_b", "h_b", "c_b", "s_a1", "c_a1")
CM_FAIL_MV = 50.0      # output common mode off by more: the samples are not trusted
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def lstsq(vs, ys, what):
    """Least squares: the coefficients b minimising sum (y - v . b)^2 over rows v of vs, and the rms misfit. what
    names the fit in the error of a sequence that does not determine it."""
    a, y = np.array(vs, dtype=float), np.array(ys, dtype=float)
    b, _, rank, _ = np.linalg.lstsq(a, y, rcond=None)
    if rank < a.shape[1]:
        raise ValueError("singular fit: the sequence does not determine %s" % what)
    return list(b), float(np.sqrt(np.mean((y - a @ b) ** 2)))


def lstsq3(rows):
    """Least squares for y = g x - h inj + c; rows of (x, inj, y). Returns (g, h, c, rms)."""
    (g, hp, c), rms = lstsq([(x, inj, 1.0) for x, inj, _ in rows], [y for _, _, y in rows], "g, h and c")
    return g, -hp, c, rms


def fit(vals, groups):
    """vals: differential output (V) at clk rises k = 0..6G of the sequence; groups: (x, injA, injB, inj3, inj4,
    inj5).

    Pair A from step 3 (pair B samples the output), pair B from steps 2 and 4; step 1 apart:
    y1 = s g_A x - h_A injA + c_1, with h_A from step 3. y_sp, the spare step's output at the clk rise that ends
    cycle 0 (where the opamp starts step 1), is pair B amplifying zero: its spread over the groups and step 1's
    misfit (step1_memory_mv) show what step 1 keeps of the sequence before it.
    """
    n = NCG * len(groups) + 1
    if len(vals) < n:
        raise ValueError("residue.dat holds %d samples, %d expected" % (len(vals), n))
    ra, rb, r1, ysp = [], [], [], []
    for gi, (x, ia, ib, i3, i4, _) in enumerate(groups):
        y = [v / VREF for v in vals[NCG * gi + 1:NCG * gi + NCG + 1]]   # y_sp, y1 .. y5
        ysp.append(y[0])
        r1.append((x, y[1], ia))
        rb.append((y[1], ib, y[2]))
        ra.append((y[2], i3, y[3]))
        rb.append((y[3], i4, y[4]))
    ga, ha, ca, rmsa = lstsq3(ra)
    gb, hb, cb, rmsb = lstsq3(rb)
    (sg, c1), rms1 = lstsq([(x, 1.0) for x, _, _ in r1], [y1 + ha * ia for x, y1, ia in r1],
                           "step 1 (inputs that vary)")
    mean_sp = sum(ysp) / len(ysp)
    spread = (sum((v - mean_sp) ** 2 for v in ysp) / len(ysp)) ** 0.5
    return dict(g_a=ga, h_a=ha, c_a=ca, g_b=gb, h_b=hb, c_b=cb, s_a1=sg / ga, c_a1=c1,
                gain_err_a_pct=100 * (ga / 2 - 1), gain_err_b_pct=100 * (gb / 2 - 1),
                fit_rms_mv=1e3 * VREF * max(rmsa, rmsb, rms1), step1_memory_mv=1e3 * VREF * rms1,
                spare_mv=1e3 * VREF * mean_sp, spare_spread_mv=1e3 * VREF * spread)


def run_figures(folder, groups_path):
    """g, h, c of each pair, s_a1, c_a1 and step 1's memory from a residue deck's samples in folder (output CM
    checked first); raises ValueError."""
    groups = read_groups(os.path.join(ROOT, groups_path))
    vals = read_floats(os.path.join(folder, "residue.dat"))
    cms = read_floats(os.path.join(folder, "residue_cm.dat"))
    n = NCG * len(groups) + 1
    if len(cms) != n:
        raise ValueError("residue_cm.dat holds %d samples, %d expected" % (len(cms), n))
    cm_mv = max(abs(c - 0.9) for c in cms) * 1e3
    if cm_mv > CM_FAIL_MV:
        raise ValueError("residue output common mode off by %.1f mV (over %.0f mV): no residue figures"
                         % (cm_mv, CM_FAIL_MV))
    r = fit(vals, groups)
    r["residue_cm_mv"] = cm_mv
    return {k: float(v) for k, v in r.items()}


def read_floats(path):
    with open(path) as f:
        return [float(t) for t in f.read().split()]


def read_groups(path):
    out = []
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("#"):
                x, *inj = line.split()
                if len(inj) != NCG - 1:
                    raise ValueError("%s: %d injections in a group, %d expected" % (path, len(inj), NCG - 1))
                out.append((float(x), *(int(i) for i in inj)))
    return out


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    groups = read_groups(os.path.join(ROOT, "benches", "residue_groups.txt"))
    vals = read_floats(os.path.join(run, "residue.dat"))
    cms = read_floats(os.path.join(run, "residue_cm.dat"))
    cm_err = max(abs(c - 0.9) for c in cms) * 1e3
    print("out_cm_mv = %.3f" % cm_err)
    if cm_err > CM_FAIL_MV:
        print("residue: output common mode off by %.1f mV: no gain figures" % cm_err)
        return 1
    r = fit(vals, groups)
    for k in FIT_KEYS:
        print("%s = %.6f" % (k, r[k]))
    for k in ("gain_err_a_pct", "gain_err_b_pct", "fit_rms_mv", "step1_memory_mv", "spare_mv", "spare_spread_mv"):
        print("%s = %.4f" % (k, r[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
