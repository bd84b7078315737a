#!/usr/bin/env python3
"""ngspice runs of the command benches: decks at the corner, jobs, logs, figures and wrdata vectors."""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROG = "bench"               # the bench's name in messages (each bench sets it)
_children = []


def die(msg):
    for p in _children:
        if p.poll() is None:
            p.kill()
    print("%s: %s" % (PROG, msg), file=sys.stderr)
    sys.exit(1)


def note(msg):
    print("%s: %s" % (PROG, msg), file=sys.stderr)


def signoff_env(keys=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")):
    env = {}
    for k in keys:
        if not os.environ.get(k):
            die("%s is not set: run through signoff (the %s command bench)" % (k, PROG))
        env[k] = os.environ[k]
    return env


def write_spiceinit(folder):
    # the same settings as signoff's own runs: one thread a run
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def start_ngspice(folder, deck_name, log_name):
    """Starts ngspice on a deck in folder; returns the job for finish_ngspice."""
    log = open(os.path.join(folder, log_name), "w")
    p = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    _children.append(p)
    return {"proc": p, "log": log, "folder": folder, "deck": deck_name, "log_name": log_name, "t0": time.time()}


class NgspiceFailed(Exception):
    pass


def finish_ngspice(job, fatal=True):
    """Waits for the job; returns (log text, wall seconds, CPU seconds). Any error line fails the bench (or, not
    fatal, raises NgspiceFailed)."""
    _, status, usage = os.wait4(job["proc"].pid, 0)
    rc = job["proc"].returncode = os.waitstatus_to_exitcode(status)
    secs = time.time() - job["t0"]
    cpu = usage.ru_utime + usage.ru_stime
    job["log"].close()
    path = os.path.join(job["folder"], job["log_name"])
    with open(path) as f:
        text = f.read()
    bad = [l for l in text.splitlines() if re.match(r"\s*(error|fatal)\b", l, re.I)
           or "simulation(s) aborted" in l or "Timestep too small" in l]
    if rc != 0 or bad:
        msg = "ngspice failed on %s (exit %d): %s; log %s" % (job["deck"], rc, (bad or ["no error line"])[0].replace("=", ":"),
                                                               path)
        if not fatal:
            raise NgspiceFailed(msg)
        die(msg)
    return text, secs, cpu


def run_ngspice(folder, deck_name, log_name):
    text, secs, _ = finish_ngspice(start_ngspice(folder, deck_name, log_name))
    return text, secs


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


def start_deck(env, netlist_text, name, deck_path):
    """Starts a deck of the project at this corner in $SIGNOFF_DIR/name (the corner's header and netlist instead of
    its own cell includes), one ngspice process, one thread; returns the job (finish_ngspice)."""
    path = os.path.join(ROOT, deck_path)
    if not os.path.isfile(path):
        die("%s is missing" % deck_path)
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    with open(path) as f:
        lines = f.read().splitlines()
    body = [lines[0], ".include " + env["SIGNOFF_HEADER"], ".include " + env["SIGNOFF_NETLIST"]]
    body += strip_cells(lines[1:], netlist_text)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write("\n".join(body) + "\n")
    job = start_ngspice(folder, name + ".sp", name + ".log")
    job["name"] = name
    return job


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


def columns(path, names, tstop):
    """The named vectors of a wrdata file (time first), checked to span the run."""
    cols, data = read_data(path)
    out = {}
    for n in ["time"] + names:
        alias = (n.lower(), n[2:-1].lower() if n[:2] in ("v(", "i(") else n.lower(),
                 n[2:-1].lower() + "#branch" if n.startswith("i(") else n.lower())
        hits = [i for i, c in enumerate(cols) if c.lower() in alias]
        if not hits:
            die("column %s missing from %s (has %s)" % (n, path, " ".join(cols)))
        out[n] = data[hits[0]]
    if out["time"][-1] < (tstop - 1.0) * 1e-9:
        die("the transient stopped at %.1f ns, before %.1f ns" % (out["time"][-1] * 1e9, tstop))
    return out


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


def interp_seg(ts, ys, i, t):
    f = (t - ts[i - 1]) / (ts[i] - ts[i - 1])
    return ys[i - 1] + f * (ys[i] - ys[i - 1])


def average(ts, ys, t1, t2):
    acc = 0.0
    for i in range(1, len(ts)):
        a, b = max(ts[i - 1], t1), min(ts[i], t2)
        if b <= a:
            continue
        ya, yb = interp_seg(ts, ys, i, a), interp_seg(ts, ys, i, b)
        acc += 0.5 * (ya + yb) * (b - a)
    return acc / (t2 - t1)


def crossings(ts, ys, level, t1, t2):
    """Rising crossings of level between t1 and t2 (s), interpolated."""
    out = []
    for i in range(1, len(ts)):
        if ts[i] <= t1 or ts[i - 1] >= t2:
            continue
        if ys[i - 1] < level <= ys[i]:
            out.append(ts[i - 1] + (level - ys[i - 1]) / (ys[i] - ys[i - 1]) * (ts[i] - ts[i - 1]))
    return out
