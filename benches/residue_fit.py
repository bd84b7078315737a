#!/usr/bin/env python3
"""Residue bench post script: g, h, c of each pair and step 1's line (doc/model.md, Parameters)."""
import os
import sys

VREF = 0.8


def lstsq(vs, ys, what):
    """Least squares: the coefficients b minimising sum (y - v . b)^2 over rows v of vs (normal equations,
    Gauss-Jordan). what names the fit in the error of a singular sequence."""
    n = len(vs[0])
    m = [[sum(v[i] * v[j] for v in vs) for j in range(n)] + [sum(v[i] * y for v, y in zip(vs, ys))] for i in range(n)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(m[r][col]))
        m[col], m[piv] = m[piv], m[col]
        if abs(m[col][col]) < 1e-12:
            raise ValueError("singular fit: the sequence does not determine %s" % what)
        for r in range(n):
            if r != col:
                f = m[r][col] / m[col][col]
                for k in range(n + 1):
                    m[r][k] -= f * m[col][k]
    b = [m[i][n] / m[i][i] for i in range(n)]
    rms = (sum((y - sum(bi * vi for bi, vi in zip(b, v))) ** 2 for v, y in zip(vs, ys)) / len(ys)) ** 0.5
    return b, rms


def lstsq3(rows):
    """Least squares for y = g x - h inj + c; rows of (x, inj, y). Returns (g, h, c, rms)."""
    (g, hp, c), rms = lstsq([(x, inj, 1.0) for x, inj, _ in rows], [y for _, _, y in rows], "g, h and c")
    return g, -hp, c, rms


def lstsq_step1(rows):
    """Least squares for y = a x + c + k s; rows of (x, s, y). Returns (a, c, k, rms)."""
    (a, c, k), rms = lstsq([(x, 1.0, s) for x, s, _ in rows], [y for _, _, y in rows],
                           "step 1 (inputs and spare-step outputs that vary apart)")
    return a, c, k, rms


def fit(vals, groups):
    """vals: differential output (V) at clk rises k = 0..4G of the sequence; groups: (x, injA, injB, inj3).

    Pair A from step 3 (samples the output y2), pair B from step 2 (samples y1); step 1 apart:
    y1 = s g_A x - h_A injA + c_1 + k_1 y_sp, with h_A from step 3; y_sp is the spare step's output at the clk
    rise that ends cycle 0, where the opamp starts step 1 (the other steps start from their own input, which
    their g holds).
    """
    if len(vals) < 4 * len(groups) + 1:
        raise ValueError("residue.dat holds %d samples, %d expected" % (len(vals), 4 * len(groups) + 1))
    ra, rb, r1 = [], [], []
    for gi, (x, ia, ib, i3) in enumerate(groups):
        ysp = vals[4 * gi + 1] / VREF
        y1 = vals[4 * gi + 2] / VREF
        y2 = vals[4 * gi + 3] / VREF
        y3 = vals[4 * gi + 4] / VREF
        r1.append((x, ia, ysp, y1))
        rb.append((y1, ib, y2))
        ra.append((y2, i3, y3))
    ga, ha, ca, rmsa = lstsq3(ra)
    gb, hb, cb, rmsb = lstsq3(rb)
    sg, c1, k1, rms1 = lstsq_step1([(x, ysp, y1 + ha * ia) for x, ia, ysp, y1 in r1])
    return dict(g_a=ga, h_a=ha, c_a=ca, g_b=gb, h_b=hb, c_b=cb, s_a1=sg / ga, c_a1=c1, k_a1=k1,
                gain_err_a_pct=100 * (ga / 2 - 1), gain_err_b_pct=100 * (gb / 2 - 1),
                fit_rms_mv=1e3 * VREF * max(rmsa, rmsb, rms1))


def read_floats(path):
    with open(path) as f:
        return [float(t) for t in f.read().split()]


def read_groups(path):
    out = []
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("#"):
                x, a, b, c = line.split()
                out.append((float(x), int(a), int(b), int(c)))
    return out


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    groups = read_groups(os.path.join(root, "benches", "residue_groups.txt"))
    vals = read_floats(os.path.join(run, "residue.dat"))
    cms = read_floats(os.path.join(run, "residue_cm.dat"))
    cm_err = max(abs(c - 0.9) for c in cms) * 1e3
    print("out_cm_mv = %.3f" % cm_err)
    if cm_err > 50:
        print("residue: output common mode off by %.1f mV: no gain figures" % cm_err)
        return 1
    r = fit(vals, groups)
    for k in ("g_a", "h_a", "c_a", "g_b", "h_b", "c_b", "s_a1", "c_a1", "k_a1"):
        print("%s = %.6f" % (k, r[k]))
    for k in ("gain_err_a_pct", "gain_err_b_pct", "fit_rms_mv"):
        print("%s = %.4f" % (k, r[k]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
