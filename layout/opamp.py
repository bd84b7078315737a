"""opamp layout: cell `opamp` of cells/opamp.sp, device for device.

Rows of devices (bottom to top): stage-1 sinks, cascodes and stage-2 sources (NMOS); the input pair (PMOS lvt,
body on tail); stage-1 tops and stage-2 loads (PMOS); NMOS switches and bias; PMOS switches and bias; then the
capacitors and nulling resistors. Devices in a row abut on their guard rings (the body tie; the rail is the
rings' bottom side). Each row's terminals rise on met2 to met3 tracks in the channel above it; met4 risers join a
net's tracks across channels and reach the capacitors' plates. Side b is side a's mirror image about the axis,
wiring included (risers in mirrored pairs or on the axis, a and b on one track), so that both halves carry the
same wiring capacitance: vcn1 and vcp float between refreshes, and any difference turns the differential output
into common mode. Those nets and tail run beside DC nets, never beside a clock. The stage-1 averager's
switches keep their clock escapes 1.25 um from the floating plates' strips: about 25 mV of stage-1 CM per fF.
The Miller capacitor and nulling resistor take their sizes from cells/opamp.sp; LVS holds the rest to it.
Shared edge with the mdac: the right edge; met3 pins outp, inn, inp, outn at y = 20, 24, 28, 32; other ports on
the left edge (vcmo ibias ck1 ck2 rst on met3, vdd vss on their met4 straps).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402

SCHEMATIC = os.path.join(parts.ROOT, "cells/opamp.sp")


def comp_sizes(path):
    """Nulling resistor (w, l) and Miller capacitor (w, l) as the schematic has them: the layout follows."""
    got = {}
    for line in open(path):
        f = line.split()
        if f and f[0] in ("xrza", "xcca"):
            got[f[0]] = {k: float(v) for k, v in (x.split("=") for x in f if "=" in x)}
    return got["xrza"]["w"], got["xrza"]["l"], got["xcca"]["w"], got["xcca"]["l"]


COMP = comp_sizes(SCHEMATIC)
PORTS = ["inp", "inn", "outp", "outn", "vcmo", "ibias", "ck1", "ck2", "rst", "vdd", "vss"]
EDGE_PINS = {"outp": 20.0, "inn": 24.0, "inp": 28.0, "outn": 32.0}   # abutment with the mdac (met3, 1 um tall)
LEFT_PINS = ["vcmo", "ibias", "ck1", "ck2", "rst"]
TRACK_W = 0.4       # met3 track
TRACK_PITCH = 0.8
VERT_W = 0.28       # met2 riser from a terminal
RISER_W = 0.4       # met4 riser
RISER_PITCH = 0.8
X0 = 4.0            # left end of the rows (supply straps and left pins to its left)
KEEP = 2.0          # free band along the shared edge


def dev(name, kind, w, l, nf, g, s, d, mirror=False, esc=0.45):
    """esc: the gate escape's distance from the outer strip (wider where that strip is a floating plate)."""
    return {"name": name, "kind": kind, "w": w, "l": l, "nf": nf, "g": g, "s": s, "d": d, "mirror": mirror,
            "esc": esc}


def dummy(kind, w, l, nf, body):
    return dev("dummy", kind, w, l, nf, body, body, body)


# ------------------------------------------------------------------ rows (left to right; dummies at the ends)
NF, NL, PF, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"

# stage-1 sinks m3 (A B B A between dummies), cascodes m2, stage 2 m5 (five 10/2 fingers), CMFB replica mnr at the ends
ROW_N = [
    dev("mnra", NF, 10, 2, 1, "vcn1", "vss", "vrep"),
    dev("m5a", NF, 10, 2, 5, "ap", "vss", "outp"),
    dev("m2a", NF, 5, 0.5, 1, "vcasn", "fa", "ap"),
    dummy(NF, 10, 2, 1, "vss"),
    dev("m3a_1", NF, 10, 2, 1, "vcn1", "vss", "fa"),
    dev("m3b_1", NF, 10, 2, 1, "vcn1", "vss", "fb"),
    dev("m3b_2", NF, 10, 2, 1, "vcn1", "vss", "fb"),
    dev("m3a_2", NF, 10, 2, 1, "vcn1", "vss", "fa"),
    dummy(NF, 10, 2, 1, "vss"),
    dev("m2b", NF, 5, 0.5, 1, "vcasn", "fb", "an", mirror=True),
    dev("m5b", NF, 10, 2, 5, "an", "vss", "outn", mirror=True),
    dev("mnrb", NF, 10, 2, 1, "vcn1", "vss", "vrep", mirror=True),
]
# input pair: each 48/0.5 device as four 12 um fingers, A B B A B A A B between dummies (common centroid, and
# its mirror image with A and B exchanged)
_A = lambda i: dev("m1a_%d" % i, PL, 12, 0.5, 4, "inp", "tail", "fa")   # noqa: E731
_B = lambda i: dev("m1b_%d" % i, PL, 12, 0.5, 4, "inn", "tail", "fb")   # noqa: E731
ROW_PAIR = [dummy(PL, 12, 0.5, 2, "tail"), _A(1), _B(1), _B(2), _A(2), _B(3), _A(3), _A(4), _B(4),
            dummy(PL, 12, 0.5, 2, "tail")]
# tops m4 (A B B A A B between dummies), stage-2 loads m7 (ten 8/1 fingers), CMFB replica diodes mpr at the ends
_TA = lambda i: dev("m4a_%d" % i, PF, 8, 2, 1, "vbp", "vdd", "ap")   # noqa: E731
_TB = lambda i: dev("m4b_%d" % i, PF, 8, 2, 1, "vbp", "vdd", "an")   # noqa: E731
ROW_P = [
    dev("mpra", PF, 8, 1, 2, "vrep", "vdd", "vrep"),
    dev("m7a", PF, 8, 1, 10, "vcp", "vdd", "outp"),
    dummy(PF, 8, 2, 1, "vdd"),
    _TA(1), _TB(1), _TB(2), _TA(2), _TA(3), _TB(3),
    dummy(PF, 8, 2, 1, "vdd"),
    dev("m7b", PF, 8, 1, 10, "vcp", "vdd", "outn", mirror=True),
    dev("mprb", PF, 8, 1, 2, "vrep", "vdd", "vrep", mirror=True),
]
SW = 0.42
SIDE = {"ap": "an", "outp": "outn", "fa": "fb", "inp": "inn", "t1a": "t1b", "b1a": "b1b", "spa": "spb",
        "t2a": "t2b", "b2a": "b2b", "za": "zb"}
SIDE.update({v: k for k, v in list(SIDE.items())})


def side_b(specs):
    """Side b of a row: side a's devices in reverse order, mirrored, with the b nets."""
    out = []
    for sp in reversed(specs):
        if "gap" in sp:
            out.append(sp)
            continue
        d = dict(sp)
        d["name"] = sp["name"].replace("a", "b", 1) if sp["name"].startswith("xs") or sp["name"].startswith("xr") \
            else sp["name"]
        for k in ("g", "s", "d"):
            d[k] = SIDE.get(sp[k], sp[k])
        d["mirror"] = True
        out.append(d)
    return out


GAP = {"gap": 1.0}   # between a right-hand gate escape and a left-hand one (rings apart)
# NMOS switches (side a left, b right, mirrored), bias and clock inverters in the middle
NS_A = [      # order and source/drain sides: vcn1 and vcp strips stand beside a reset gate's riser, not a clock's
    dev("xs2a1n", NL, SW, 0.15, 1, "ck1", "vcmo", "t2a"),
    dev("xs2a3n", NL, SW, 0.15, 1, "ck2", "t2a", "spa"),
    dev("xs2a2n", NL, SW, 0.15, 1, "ck1", "vrep", "b2a"),
    dev("xr2an", NL, SW, 0.15, 1, "rst", "vcmo", "spa"),
    dev("xs2a4n", NL, SW, 0.15, 1, "ck2", "vcp", "b2a"),
    dev("xsoan", NL, 1, 0.15, 1, "rstb", "spa", "outp"),
    dev("xs1a0", NF, SW, 0.15, 1, "ck1", "b1a", "t1a", esc=1.25),
    GAP,
    dev("xs1a3", NF, SW, 0.15, 1, "ck2", "t1a", "ap"),
    dev("xr1a", NF, SW, 0.15, 1, "rst", "ap", "vcn1"),
    dev("xs1a4", NF, SW, 0.15, 1, "ck2", "vcn1", "b1a", esc=1.25),
]
NS_MID = [
    dev("xmnb", NF, 2, 2, 1, "ibias", "vss", "ibias"),
    dev("xmnt", NF, 2, 2, 2, "ibias", "vss", "vbp"),
    dev("xmnc", NF, 1, 6, 1, "vcasn", "vss", "vcasn"),
    dev("xick1n", NF, SW, 0.15, 1, "ck1", "vss", "ck1b"),
    dev("xick2n", NF, SW, 0.15, 1, "ck2", "vss", "ck2b"),
    dev("xirstn", NF, SW, 0.15, 1, "rst", "vss", "rstb"),
    dev("xr2cn", NL, SW, 0.15, 1, "rst", "vrep", "vcp"),
]
ROW_NS = NS_A + [GAP] + NS_MID + [GAP] + side_b(NS_A)
# PMOS switches, bias mirror (mpd diode, tail mpt, cascode bias mpc) and clock inverters
PS_A = [
    dev("xs2a1p", PL, SW, 0.35, 1, "ck1b", "vcmo", "t2a"),
    dev("xs2a3p", PL, SW, 0.35, 1, "ck2b", "t2a", "spa"),
    dev("xs2a2p", PL, SW, 0.35, 1, "ck1b", "vrep", "b2a"),
    dev("xr2ap", PL, SW, 0.35, 1, "rstb", "vcmo", "spa"),
    dev("xs2a4p", PL, SW, 0.35, 1, "ck2b", "vcp", "b2a"),
    dev("xsoap", PL, 1, 0.35, 1, "rst", "spa", "outp"),
]
PS_MID = [
    dev("xick1p", PF, 0.84, 0.15, 1, "ck1", "vdd", "ck1b"),
    dev("xick2p", PF, 0.84, 0.15, 1, "ck2", "vdd", "ck2b"),
    dev("xmpd", PF, 4, 1, 2, "vbp", "vdd", "vbp"),
    dev("xmpt", PF, 4, 1, 10, "vbp", "vdd", "tail"),
    dev("xmpc", PF, 4, 1, 1, "vbp", "vdd", "vcasn"),
    dev("xirstp", PF, 0.84, 0.15, 1, "rst", "vdd", "rstb"),
    dev("xr2cp", PL, SW, 0.35, 1, "rstb", "vrep", "vcp"),
]
ROW_PS = PS_A + [GAP] + PS_MID + [GAP] + side_b(PS_A)

# channel above each row: met3 tracks bottom to top; "x|y" shares one track (x left, y right). Nets that set a
# common mode (vcn1 with b1a, b1b; vcp with b2a, b2b; tail) lie between DC nets (bias, vcmo, a rail), never
# beside a clock; the signal nets' a and b halves see the same neighbours.
CH_N = ["outp", "outn", "ap|an", "fa", "fb", "vcasn", "vcn1", "vrep"]
CH_PAIR = ["fa", "fb", "inp", "inn"]
CH_P = ["vrep", "vbp", "ap", "an", "outp|outn", "vcp"]
CH_NS = ["ap|an", "t1a|t1b", "outp|outn", "spa|spb", "t2a|t2b", "ck1", "ck2", "rst", "rstb", "ck1b", "ck2b",
         "ibias", "b1a|b1b", "vbp", "vrep", "vcn1", "vcasn", "b2a|b2b", "vcmo", "vcp"]
CH_PS = ["outp|outn", "spa|spb", "t2a|t2b", "ck1", "ck2", "rst", "rstb", "ck1b", "ck2b", "vbp", "vrep", "b2a|b2b",
         "vcasn", "vcp", "vcmo", "tail"]


class Layout:
    def __init__(self, ax):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("opamp")
        self.ax = ax           # axis of symmetry: side a left, side b right
        self.escapes = {}      # channel -> list of (x, y0, net)
        self.tracks = {}       # (channel, net) -> [y, x0, x1]
        self.rails = {}        # net -> list of (y, x0, x1): met1 ring rails of the rows
        self.risers = []       # (net, x, y0, y1)
        self.right = 0.0

    # -------------------------------------------------------------- rows
    @staticmethod
    def row_width(specs):
        return sum(sp["gap"] if "gap" in sp else
                   parts.device_size(sp["kind"], **parts.mos_params(sp["w"], sp["l"], sp["nf"]))[0] for sp in specs)

    def row(self, specs, x, y, body, channel):
        """Place devices left to right from (x, y), boundaries abutting (rings shared) except across a gap;
        returns (top, placed). Terminals rise to `channel`; strips and dummy gates on the body net join the ring."""
        placed, segments = [], []
        fresh, last_escape = True, None
        for sp in specs:
            if "gap" in sp:
                x += sp["gap"]
                fresh, last_escape = True, None
                continue
            # a ring side that lies on the left neighbour's ring has no contacts of its own
            gen = {} if fresh else ({"grc": 0} if sp["mirror"] else {"glc": 0})
            d = parts.transistor(self.top, sp["kind"], sp["w"], sp["l"], sp["nf"], at=(x, y), gate="top",
                                 tie="none", mirror=sp["mirror"], gen=gen)
            escape = None if sp["g"] == body else ("left" if sp["mirror"] else "right")
            assert not (last_escape == "right" and escape == "left"), ("gate escapes meet", sp["name"])
            if fresh and placed and sp["kind"].startswith("pfet") and placed[-1][0]["kind"].startswith("pfet"):
                # the wells on both sides of a gap are one net: one well across it
                prev = placed[-1][1].box
                parts.rect(self.top, "nwell", prev.right, y - 0.265, d.box.left,
                           y + min(prev.height(), d.box.height()) + 0.265)
            if fresh:
                segments.append([d.box.left, d.box.right])
            segments[-1][1] = d.box.right
            placed.append((sp, d))
            x = d.box.right
            fresh, last_escape = False, escape
        top = max(d.box.top for _, d in placed)
        # rail: met1 on the rings' bottom side, one even row of contacts over each run of abutting rings
        x0, x1 = placed[0][1].box.left, placed[-1][1].box.right
        parts.rect(self.top, "m1", x0 - 0.085, y - 0.115, x1 + 0.085, y + 0.115)
        for s0, s1 in segments:
            n = int((s1 - s0 - 0.4 - 0.17) / 0.36) + 1
            xc = (s0 + s1) / 2 - (n - 1) * 0.36 / 2
            for k in range(n):
                parts.rect(self.top, "mcon", xc + k * 0.36 - 0.085, y - 0.085, xc + k * 0.36 + 0.085, y + 0.085)
        self.rails.setdefault(body, []).append((y, x0, x1))
        esc = self.escapes.setdefault(channel, [])
        for sp, d in placed:
            for j, strip in enumerate(d.sd):
                k = sp["nf"] - j if sp["mirror"] else j        # the strip's index before mirroring
                net = sp["s"] if k % 2 == 0 else sp["d"]
                if net == body:
                    parts.rect(self.top, "m1", strip.left, y - 0.115, strip.right, strip.bottom + 0.2)
                else:
                    yv = max(strip.top - 0.2, strip.center().y)
                    parts.via_stack(self.top, strip.center().x, yv, "m1", "m2", along="v")
                    esc.append((strip.center().x, yv, net))
            g0, g1 = d.gates[0], d.gates[-1]
            gy = g0.center().y
            if sp["g"] == body:
                s0 = d.sd[0]
                parts.rect(self.top, "m1", s0.left, g0.bottom, g1.right, g0.top)
                parts.rect(self.top, "m1", s0.left, s0.top - 0.1, s0.right, g0.top)
            else:
                if sp["mirror"]:
                    xe = d.sd[0].center().x - sp["esc"]
                    parts.rect(self.top, "m1", xe, g0.bottom, g1.right, g0.top)
                else:
                    xe = d.sd[-1].center().x + sp["esc"]
                    parts.rect(self.top, "m1", g0.left, g0.bottom, xe, g0.top)
                parts.via_stack(self.top, xe, gy, "m1", "m2", along="v")
                esc.append((xe, gy, sp["g"]))
        self.right = max(self.right, x)
        return top, placed

    def channel(self, name, y0, nets):
        """Tracks of a channel from y0 up; returns the top of its last track."""
        entries = []
        for entry in nets:
            if any((name, n) in SPLIT for n in entry.split("|")):
                entries += entry.split("|")
            else:
                entries.append(entry)
        for i, entry in enumerate(entries):
            y = y0 + TRACK_W / 2 + i * TRACK_PITCH
            for net in entry.split("|"):
                self.tracks[(name, net)] = [y, None, None]
        return y0 + TRACK_W + (len(entries) - 1) * TRACK_PITCH

    def extend(self, ch, net, x):
        t = self.tracks[(ch, net)]
        t[1] = x if t[1] is None else min(t[1], x)
        t[2] = x if t[2] is None else max(t[2], x)
        return t[0]

    def draw_escapes(self):
        for ch, lst in self.escapes.items():
            for x, y0, net in lst:
                y = self.extend(ch, net, x)
                parts.wire(self.top, "m2", x, y0, x, y, VERT_W)
                parts.via_stack(self.top, x, y, "m2", "m3", along="v")

    # -------------------------------------------------------------- risers (met4) and tracks (met3)
    def riser(self, net, x, chans, y0=None, y1=None):
        """A met4 riser of net at x joining its tracks in chans (via3 on each), from y0 to y1 at least."""
        ys = [self.extend(ch, net, x) for ch in chans]
        for y in ys:
            parts.via_stack(self.top, x, y, "m3", "m4", along="h")
        ys += [v for v in (y0, y1) if v is not None]
        parts.wire(self.top, "m4", x, min(ys), x, max(ys), RISER_W)
        self.risers.append((net, x, min(ys), max(ys)))

    def is_free(self, x, y0, y1, clear=RISER_PITCH):
        return all(abs(x - rx) >= clear - 1e-6 or ry1 < y0 - 0.6 or ry0 > y1 + 0.6
                   for _, rx, ry0, ry1 in self.risers)

    def free_x(self, pref, y0, y1, lo, hi, mirrored=False, clear=RISER_PITCH):
        """A riser x near pref (outward first), at least `clear` from every riser that overlaps y0..y1; with
        mirrored, its mirror image about the axis is free too and x stays left of the axis."""
        for k in range(0, 800):
            for x in (pref - k * 0.05, pref + k * 0.05):
                x = parts.snap(x)
                if not lo <= x <= hi:
                    continue
                if mirrored:
                    xm = parts.snap(2 * self.ax - x)
                    if x > self.ax - RISER_PITCH / 2 or not self.is_free(xm, y0, y1, clear):
                        continue
                if self.is_free(x, y0, y1, clear):
                    return x
        raise RuntimeError("no room for a riser near %.2f" % pref)

    def span_y(self, net, chans, extra=()):
        ys = [self.tracks[(ch, net)][0] for ch in chans] + [v for v in extra if v is not None]
        return min(ys), max(ys)

    def pair_riser(self, net, chans, lo, hi, pref, y0=None, y1=None, clear=RISER_PITCH):
        """Risers of net (side a, left of the axis) and of its side-b twin at the mirror image."""
        ya, yb = self.span_y(net, chans, (y0, y1))
        x = self.free_x(pref, ya, yb, lo, hi, mirrored=True, clear=clear)
        self.riser(net, x, chans, y0, y1)
        self.riser(SIDE[net], parts.snap(2 * self.ax - x), chans, y0, y1)
        return x

    def common_riser(self, net, chans, lo, hi, pref, y0=None, y1=None, clear=RISER_PITCH):
        """Two risers of a net that both sides share, mirror images about the axis."""
        ya, yb = self.span_y(net, chans, (y0, y1))
        x = self.free_x(pref, ya, yb, lo, hi, mirrored=True, clear=clear)
        self.riser(net, x, chans, y0, y1)
        self.riser(net, parts.snap(2 * self.ax - x), chans, y0, y1)
        return x

    def draw_tracks(self):
        by_y = {}
        for (ch, net), (y, x0, x1) in self.tracks.items():
            if x0 is not None:
                by_y.setdefault((ch, y), []).append((x0, x1, net))
        for (ch, y), segs in by_y.items():
            segs.sort()
            for a, b in zip(segs, segs[1:]):
                if a[1] + 0.25 + 0.3 + 0.25 > b[0]:
                    raise SplitTrack((ch, a[2]), (ch, b[2]))
        for (ch, net), (y, x0, x1) in self.tracks.items():
            if x0 is not None:
                parts.rect(self.top, "m3", x0 - 0.25, y - TRACK_W / 2, x1 + 0.25, y + TRACK_W / 2)


class SplitTrack(Exception):
    pass


class ShiftAxis(Exception):
    pass


SPLIT = set()      # (channel, net): nets that take a track of their own (their spans met on a shared one)
ROWS = [ROW_N, ROW_PAIR, ROW_P, ROW_NS, ROW_PS]
CAP_GAP = 1.2      # between capacitors, and beside the resistors
CLEAR = 2.0        # from a riser that passes a capacitor row to the nearest capacitor


def build(shift=0.0):
    width = max(Layout.row_width(r) for r in ROWS)
    L = Layout(X0 + width / 2 + shift)
    c, ax = L.top, L.ax
    xs = lambda r: ax - L.row_width(r) / 2   # noqa: E731

    # rows and channels, bottom to top
    top, _ = L.row(ROW_N, xs(ROW_N), 0.3, "vss", "ch_n")
    y_end = L.channel("ch_n", top + 0.6, CH_N)
    y_pair = 18.8
    assert y_end + 0.3 + 0.25 <= y_pair, (y_end, y_pair)
    top, placed = L.row(ROW_PAIR, xs(ROW_PAIR), y_pair, "tail", "ch_pair")
    pair_right = placed[-1][1].box.right
    assert top + 0.265 < EDGE_PINS["outn"] + 0.5
    y_end = L.channel("ch_pair", EDGE_PINS["outn"] + 0.5 + 0.3, CH_PAIR)
    top, _ = L.row(ROW_P, xs(ROW_P), y_end + 1.6, "vdd", "ch_p")
    y_end = L.channel("ch_p", top + 0.6, CH_P)
    top, _ = L.row(ROW_NS, xs(ROW_NS), y_end + 0.9, "vss", "ch_ns")
    y_end = L.channel("ch_ns", top + 0.6, CH_NS)
    top, _ = L.row(ROW_PS, xs(ROW_PS), y_end + 1.6, "vdd", "ch_ps")
    y_end = L.channel("ch_ps", top + 0.6, CH_PS)
    L.draw_escapes()

    # Miller band on top: rza cca | ccb rzb, mirror images about the axis
    rz_w, rz_l, cc_w, cc_l = COMP
    y_small = y_end + 1.5
    y_big = y_small + 7.47 + 1.5
    cc_ext = parts.device_size("cap_mim_m3_1", w=cc_w, l=cc_l)[0] + 1.46
    rw = parts.device_size("res_high_po_0p69", w=rz_w, l=rz_l, viagb=100, viagt=0)[0]
    cca = parts.mim(c, cc_w, cc_l, at=(ax - CAP_GAP - cc_ext, y_big))
    ccb = parts.mim(c, cc_w, cc_l, at=(ax + CAP_GAP, y_big), mirror=True)
    rza = parts.resistor(c, rz_w, rz_l, at=(cca.box.left - CAP_GAP - rw, y_big))
    rzb = parts.resistor(c, rz_w, rz_l, at=(ccb.box.right + CAP_GAP, y_big))
    L.right = max(L.right, rzb.box.right)
    # za, zb: resistor top end to the Miller capacitor's top plate (met4), entering from the resistor's side
    for r, cap, inner in ((rza, cca, cca.top.left + 1.0), (rzb, ccb, ccb.top.right - 1.0)):
        e = r.ends[1]
        yz = min(e.center().y, cap.top.top - 0.3)
        parts.via_stack(c, e.center().x, e.center().y, "m1", "m4", along="")
        if yz < e.center().y:
            parts.wire(c, "m4", e.center().x, yz, e.center().x, e.center().y, 0.6)
        parts.wire(c, "m4", e.center().x, yz, inner, yz, 0.6)
    # resistor rings (body vss) joined along their bottom to the vss strap
    parts.rect(c, "m1", 0.4, rza.ring[0].bottom, rzb.ring[0].right, rza.ring[0].top)
    L.rails.setdefault("vss", []).append((rza.ring[0].center().y, 0.4, rzb.ring[0].right))
    # risers from the Miller band: ap, an (resistor bottom ends), outp, outn (the capacitors' bottom strips)
    big = [("ap", rza.ends[0].center().x, rza.ends[0].center().y, True),
           ("outp", cca.bottom_m4.center().x, cca.bottom_m4.bottom + 0.5, False),
           ("outn", ccb.bottom_m4.center().x, ccb.bottom_m4.bottom + 0.5, False),
           ("an", rzb.ends[0].center().x, rzb.ends[0].center().y, True)]

    # CMFB capacitors below it: side a from the axis outward, side b its mirror image; the Miller band's risers
    # pass at least CLEAR from them
    half = [("cs1a", 3.5, "t1a", "b1a"), ("cc1a", 5, "ap", "vcn1"), ("cs2a", 5, "t2a", "b2a"),
            ("cc2a", 7.07, "spa", "vcp")]
    passing = [x for _, x, _, _ in big if x < ax]
    caps = []
    xr = ax - CAP_GAP / 2
    for name, w_, top_net, bot_net in half:
        wd = parts.device_size("cap_mim_m3_1", w=w_, l=w_)[0] + 1.46
        near = lambda rx: xr - wd - CLEAR - RISER_W / 2 < rx < xr + CLEAR + RISER_W / 2 - 1e-6   # noqa: E731
        while any(near(rx) for rx in passing):
            xr = min(rx for rx in passing if near(rx)) - CLEAR - RISER_W / 2
        ca = parts.mim(c, w_, w_, at=(xr - wd, y_small))
        cb = parts.mim(c, w_, w_, at=(2 * ax - xr, y_small), mirror=True)
        caps += [(ca, top_net, bot_net), (cb, SIDE.get(top_net, top_net), SIDE.get(bot_net, bot_net))]
        L.right = max(L.right, cb.box.right)
        xr = xr - wd - CAP_GAP
    left = min([cap.box.left for cap, _, _ in caps] + [rza.box.left])
    if left < X0:
        raise ShiftAxis(X0 - left)
    return L, dict(rza=rza, rzb=rzb, cca=cca, ccb=ccb, caps=caps, big=big, y_big=y_big, y_pair=y_pair,
                   pair_right=pair_right)


def finish(L, g):
    c, ax = L.top, L.ax
    W = L.right + KEEP + 1.0
    lo, hi = X0, L.right
    # Miller band's risers: down to every track of the net
    chans = {"ap": ["ch_n", "ch_p", "ch_ns"], "an": ["ch_n", "ch_p", "ch_ns"],
             "outp": ["ch_n", "ch_p", "ch_ns", "ch_ps"], "outn": ["ch_n", "ch_p", "ch_ns", "ch_ps"]}
    for net, x, y, via in g["big"]:
        if via:
            parts.via_stack(c, x, y, "m1", "m4")
        L.riser(net, x, chans[net], y1=y)
    # CMFB capacitors: top plate and bottom strip down to their tracks in the switch channels
    for cap, top_net, bot_net in g["caps"]:
        for net, x, y in ((top_net, cap.top.center().x, cap.top.bottom + 0.5),
                          (bot_net, cap.bottom_m4.center().x, cap.bottom_m4.bottom + 0.5)):
            L.riser(net, x, [ch for ch in ("ch_ns", "ch_ps") if (ch, net) in L.tracks], y1=y)
    # edge pins: short risers right of the input pair, so that the met3 bars cross none of its wiring; the
    # outputs come from the channels below (outp) and above (outn) the pair, the inputs from the pair's own
    x = max([g["pair_right"] + 1.0] + [r[1] + 2.5 for r in L.risers if r[0] in EDGE_PINS])
    for net, ch, dx in (("inn", "ch_pair", 0.0), ("inp", "ch_pair", 0.8), ("outp", "ch_n", 2.4),
                        ("outn", "ch_p", 2.4)):
        y = EDGE_PINS[net]
        ty = L.tracks[(ch, net)][0]
        rx = L.free_x(x + dx, min(y, ty), max(y, ty), lo, W - KEEP - 1.0)
        L.riser(net, rx, [ch], y0=y)
        parts.via_stack(c, rx, y, "m3", "m4", along="h")
        parts.pin(c, "m3", db.DBox(rx - 0.25, y - 0.5, W, y + 0.5), net)
    # tail on the axis: from the bias channel down to the pair's ring rail
    ry = L.rails["tail"][0][0]
    x = L.free_x(ax, min(ry, L.tracks[("ch_ps", "tail")][0]), L.tracks[("ch_ps", "tail")][0], lo, hi)
    L.riser("tail", x, ["ch_ps"], y0=ry)
    parts.via_stack(c, x, ry, "m1", "m4")
    # nets that set a common mode, near the axis; then the fold nodes; then the quiet nets
    L.common_riser("vcn1", ["ch_n", "ch_ns"], lo, hi, ax - 4.0, clear=2 * RISER_PITCH)
    L.common_riser("vcp", ["ch_p", "ch_ns", "ch_ps"], lo, hi, ax - 4.0, clear=2 * RISER_PITCH)
    L.pair_riser("fa", ["ch_n", "ch_pair"], lo, hi, ax - 6.0)
    for net, chans_ in (("vcasn", ["ch_n", "ch_ns", "ch_ps"]), ("vbp", ["ch_p", "ch_ns", "ch_ps"]),
                        ("vrep", ["ch_n", "ch_p", "ch_ns", "ch_ps"]),
                        ("vcmo", ["ch_ns", "ch_ps"])):
        L.common_riser(net, chans_, lo, hi, ax - 8.0)
    for net in ("ck1", "ck2", "rst", "rstb", "ck1b", "ck2b"):      # clocks: 1.6 um from any other riser
        L.common_riser(net, ["ch_ns", "ch_ps"], lo, hi, ax - 12.0, clear=2 * RISER_PITCH)
    # supplies: straps at the left edge, rails joined to them
    top_y = max(g["rza"].box.top, g["cca"].box.top)
    for net, xs_ in (("vss", 0.8), ("vdd", 2.0)):
        parts.rect(c, "m4", xs_ - 0.4, 0.0, xs_ + 0.4, top_y)
        for (ry, rx0, rx1) in L.rails[net]:
            parts.rect(c, "m1", xs_ - 0.3, ry - 0.115, rx0 + 0.2, ry + 0.115)
            parts.via_stack(c, xs_, ry, "m1", "m4", w=0.4)
        parts.pin(c, "m4", db.DBox(xs_ - 0.4, 0.3, xs_ + 0.4, 1.3), net)
    # left pins on the switch channel's tracks
    for net in LEFT_PINS:
        t = L.tracks[("ch_ns", net)]
        t[1] = 0.25
        parts.pin(c, "m3", db.DBox(0.0, t[0] - TRACK_W / 2, 1.0, t[0] + TRACK_W / 2), net)
    L.draw_tracks()
    labels = {t.text_string for li in L.ly.layer_indexes() for t in c.shapes(li).each() if t.is_text()}
    assert labels == set(PORTS), ("ports labelled", sorted(labels))
    H = top_y + 1.0
    parts.rect(c, "boundary", 0, 0, W, H)
    return W, H


def draw():
    """Draw cell `opamp`; returns (Layout, width, height)."""
    shift = 0.0
    for _ in range(30):
        try:
            L, g = build(shift)
            W, H = finish(L, g)
            return L, W, H
        except SplitTrack as e:
            SPLIT.update(e.args)
        except ShiftAxis as e:
            shift += e.args[0]
    raise RuntimeError("no layout found")


if __name__ == "__main__":
    # opamp.py [OUT.gds [SCHEMATIC.sp]]
    if len(sys.argv) > 2:
        COMP = comp_sizes(sys.argv[2])
    L, W, H = draw()
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(parts.ROOT, "build/layout/opamp.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    L.ly.write(out)
    print("wrote %s (%.2f x %.2f um)" % (out, W, H))
