"""mdac layout: cell `mdac` of cells/mdac.sp, device for device.

Left to right: the top-plate switches beside the shared edge, the capacitor array, the switch channel.
Array: rows An Bn | Bp Ap mirrored about y = 26 (the axis of the edge pins), columns dummy C1 Cf1 slice Cf2 C2
dummy, the right half mirrored; a ring of dummy units (both plates on vss) around it. Each row's top plates
join on a met5 bar that runs to its switches; each bottom plate leaves on a met2 line under the array, straight
to its track. Magic's generator draws the 7/8 unit and the slice at 7.38 and 2.68 um (its 0.01 um grid).
Channel: NMOS row at the bottom, PMOS row at the top, one column per switch (N under P), met3 tracks between
them; a transmission gate's two ends are met2 straps from N to P, gates rise or fall on met2.
Shared edge (x = 0) with the opamp: met3 pins outp, sump, sumn, outn at y = 20, 24, 28, 32.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import pin, rect, via_stack, wire  # noqa: E402

AXIS = 26.0                                   # p below, n above
EDGE_PINS = {"outp": 20.0, "sump": 24.0, "sumn": 28.0, "outn": 32.0}
KEEP = 2.0                                    # free band along the shared edge
PITCH = 0.8                                   # track grid: y = AXIS + 0.4 + PITCH k (mirror of k is -k-1)
TRACK_W = 0.34                                # met3 track
STUB_W = 0.28                                 # met2 stub, met2 line under the array
NL, NF, PL = "nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt"
NSDM = (93, 44)                               # n implant (not among the parts' layers)


def ky(k):
    return AXIS + 0.4 + PITCH * k


def mirror_k(k):
    return -k - 1


# ------------------------------------------------------------------ array
XA = 14.0                                     # array's left edge
GAP = 1.2                                     # between units' met3 plates
U = 7.9                                       # unit capm side (125 fF)
U78, US = 7.375, 2.675                        # 7/8 unit, Cu/8 slice
UNIT_W, UNIT_H = 9.76, 8.3                    # a 7.9 unit's box (met3 plate with its bottom strip)
SLICE_W = 4.54
DUMMY_L = 5.0                                 # outer dummy rows: short units (the cell's bottom edge)
COLS = [("dl", UNIT_W), ("c1", UNIT_W), ("cf1", UNIT_W), ("s", SLICE_W), ("cf2", UNIT_W), ("c2", UNIT_W),
        ("dr", UNIT_W)]
FLIP = {"cf2", "c2", "dr"}                    # right half mirrored: C1 and C2 see the same neighbours
ROW_Y = {"Ap": AXIS - GAP / 2 - UNIT_H - GAP - UNIT_H, "Bp": AXIS - GAP / 2 - UNIT_H,
         "Bn": AXIS + GAP / 2, "An": AXIS + GAP / 2 + UNIT_H + GAP}
TOP_NET = {"Ap": "tap", "Bp": "tbp", "Bn": "tbn", "An": "tan"}
# bottom plate of each column, by pair (side suffix added)
BOTTOM = {"A": {"c1": "ba1", "cf1": "baf", "s": "bas", "cf2": "baf", "c2": "ba2"},
          "B": {"c1": "bb1", "cf1": "bbf", "s": None, "cf2": "bbf", "c2": "bb2"}}
# met2 lines under the array: track slot of each p-side net (n side mirrored)
LINE_K = {"ba1p": -22, "bafp": -21, "basp": -19, "ba2p": -16, "bb1p": -10, "bbfp": -9, "outp": -8,
          "dsp": -7, "bb2p": -5, "vcmi": -3, "sta": -2, "ampa": -1, "ampb": 0}
LINE_K.update({"ba1n": mirror_k(-22), "bafn": mirror_k(-21), "basn": mirror_k(-19), "ba2n": mirror_k(-16),
               "bb1n": mirror_k(-10), "bbfn": mirror_k(-9), "outn": mirror_k(-8), "dsn": mirror_k(-7),
               "bb2n": mirror_k(-5), "stb": 1})

# ------------------------------------------------------------------ top-plate switches (left block)
X_SUM, X_VCMI, X_STA, X_STB, X_AMPA, X_AMPB = 3.2, 4.0, 4.8, 5.6, 6.4, 7.2   # met3 verticals
X_VSS = 7.7                                   # met1 vertical (rings)
X_DEV = 8.2                                   # switches' left edge
X_TAP = X_DEV + 1.58 + 0.3                    # met2 vertical joining a row's two top-plate switches
X_M5 = 11.4                                   # met5 bar's via stack
X_OUT = 12.6                                  # outp/outn: met4 from the pin, down to met2 here
TOPSW = {  # row: (amp switch: top plate, gate, summing node), (sample switch: top plate, gate, vcmi)
    "Ap": (("tap", "ampa", "sump"), ("tap", "sta", "vcmi")),
    "Bp": (("tbp", "ampb", "sump"), ("tbp", "stb", "vcmi")),
    "Bn": (("tbn", "ampb", "sumn"), ("tbn", "stb", "vcmi")),
    "An": (("tan", "ampa", "sumn"), ("tan", "sta", "vcmi")),
}
VERT_X = {"sump": X_SUM, "sumn": X_SUM, "vcmi": X_VCMI, "sta": X_STA, "stb": X_STB, "ampa": X_AMPA,
          "ampb": X_AMPB}

# ------------------------------------------------------------------ switch channel
COL_PITCH = 2.4
N_Y = 0.7                                     # NMOS row's bottom (ring on the vss rail)
K_LOW = -27                                   # lowest track slot


def tg(name, a, b, g, gb):
    """Transmission gate of mdac_tg: NMOS lvt 2/0.15 (gate g) under PMOS lvt 4/0.35 (gate gb), ends a, b."""
    return {"name": name, "n": (NL, 2, 0.15, (a, g, b)), "p": (PL, 4, 0.35, (a, gb, b))}


def dac(name, bp, bn, j):
    """mdac_dac: refp by PMOS lvt 4/0.35, refn by NMOS 1/0.15, vcm by transmission gates."""
    return [
        {"name": name + ".xmp/xpp", "n": (NF, 1, 0.15, (bp, j + "m", "refn")), "p": (PL, 4, 0.35, (bp, j + "pb", "refp"))},
        {"name": name + ".xpn/xmn", "n": (NF, 1, 0.15, (bn, j + "p", "refn")), "p": (PL, 4, 0.35, (bn, j + "mb", "refp"))},
        tg(name + ".xzp", bp, "vcm", j + "z", j + "zb"),
        tg(name + ".xzn", bn, "vcm", j + "z", j + "zb"),
    ]


COLUMNS = (
    [tg("xsa1p", "ba1p", "vsp", "sba", "sbab"), tg("xsa2p", "ba2p", "vsp", "sba", "sbab"),
     tg("xsafp", "bafp", "vsp", "sba", "sbab"), tg("xslp", "basp", "vsp", "sla", "slab"),
     tg("xafp", "bafp", "outp", "ampa", "ampab"), tg("xsfp", "basp", "outp", "ampa", "ampab"),
     tg("xszp", "basp", "vcm", "slz", "slzb"), tg("xszn", "basn", "vcm", "slz", "slzb"),
     tg("xsfn", "basn", "outn", "ampa", "ampab"), tg("xafn", "bafn", "outn", "ampa", "ampab"),
     tg("xsln", "basn", "vsn", "sla", "slab"), tg("xsafn", "bafn", "vsn", "sba", "sbab"),
     tg("xsa2n", "ba2n", "vsn", "sba", "sbab"), tg("xsa1n", "ba1n", "vsn", "sba", "sbab")]
    + dac("xda1", "ba1p", "ba1n", "a1") + dac("xda2", "ba2p", "ba2n", "a2")
    + [tg("xsb1p", "bb1p", "outp", "sbb", "sbbb"), tg("xsb2p", "bb2p", "outp", "sbb", "sbbb"),
       tg("xsbfp", "bbfp", "outp", "sbb", "sbbb"), tg("xbfp", "bbfp", "outp", "ampb", "ampbb"),
       tg("xbzp", "bbfp", "vcm", "bz", "bzb"), tg("xbzn", "bbfn", "vcm", "bz", "bzb"),
       tg("xbfn", "bbfn", "outn", "ampb", "ampbb"), tg("xsbfn", "bbfn", "outn", "sbb", "sbbb"),
       tg("xsb2n", "bb2n", "outn", "sbb", "sbbb"), tg("xsb1n", "bb1n", "outn", "sbb", "sbbb")]
    + dac("xdb1", "bb1p", "bb1n", "b1") + dac("xdb2", "bb2p", "bb2n", "b2")
    + [tg("xbuso1", "vsp", "outp", "aout", "aoutb"), tg("xbuso2", "vsn", "outn", "aout", "aoutb"),
       tg("xbusz1", "vsp", "vcm", "az", "azb"), tg("xbusz2", "vsn", "vcm", "az", "azb"),
       tg("xcmo1", "cinp", "outp", "cmo", "cmob"), tg("xcmo2", "cinn", "outn", "cmo", "cmob"),
       tg("xcmi1", "cinp", "vinp", "cmi", "cmib"), tg("xcmi2", "cinn", "vinn", "cmi", "cmib"),
       tg("xcmz1", "cinp", "vcm", "cmz", "cmzb"), tg("xcmz2", "cinn", "vcm", "cmz", "cmzb")]
)
# ports with a pin at the right edge (on their tracks)
RIGHT_PINS = ["vsp", "vsn", "cinp", "cinn", "vinp", "vinn", "vcm", "vcmi", "refp", "refn",
              "ampa", "ampab", "sta", "sba", "sbab", "ampb", "ampbb", "stb", "sbb", "sbbb",
              "a1p", "a1pb", "a1m", "a1mb", "a1z", "a1zb", "a2p", "a2pb", "a2m", "a2mb", "a2z", "a2zb",
              "b1p", "b1pb", "b1m", "b1mb", "b1z", "b1zb", "b2p", "b2pb", "b2m", "b2mb", "b2z", "b2zb",
              "aout", "aoutb", "az", "azb", "cmo", "cmob", "cmi", "cmib", "cmz", "cmzb", "sla", "slab",
              "slz", "slzb", "bz", "bzb"]


def margin_x(m):
    """x of a bottom-plate cut: in the met3 margin beside the capm, on the strip's side."""
    return m.capm.right + 0.35 if m.bottom_m4.left > m.capm.right else m.capm.left - 0.35


class Mdac:
    def __init__(self, ly):
        self.ly = ly
        self.c = ly.create_cell("mdac")
        self.units = {}                       # (row, col) -> Mim
        self.lines = {}                       # net -> [x of via2s] (met2 lines under the array)

    # -------------------------------------------------------------- capacitor array
    def col_x(self):
        xs, x = {}, XA
        for name, w in COLS:
            xs[name] = x
            x += w + GAP
        self.x_array_right = x - GAP
        return xs

    def array(self):
        c, xs = self.c, self.col_x()
        for row, y0 in ROW_Y.items():
            pair = row[0]
            for col, x0 in xs.items():
                place = parts.mim_flipped if col in FLIP else parts.mim
                if col == "s":
                    m = place(c, US, US, at=(x0, y0 + (UNIT_H - 3.08) / 2))
                elif col == "cf2" and pair == "A":
                    m = place(c, U78, U78, at=(x0 + 0.26, y0 + 0.26))
                else:
                    m = place(c, U, U, at=(x0, y0))
                self.units[(row, col)] = m
        # outer dummy rows (short units)
        y_lo = ROW_Y["Ap"] - GAP - (DUMMY_L + 0.4)
        y_hi = ROW_Y["An"] + UNIT_H + GAP
        for row, y0 in (("Dp", y_lo), ("Dn", y_hi)):
            for col, x0 in xs.items():
                place = parts.mim_flipped if col in FLIP else parts.mim
                m = place(c, US if col == "s" else U, DUMMY_L, at=(x0, y0))
                self.units[(row, col)] = m
        self.y_array = (y_lo, y_hi + DUMMY_L + 0.4)

    def is_dummy(self, row, col):
        return row in ("Dp", "Dn") or col in ("dl", "dr") or (row[0] == "B" and col == "s")

    def bottom_net(self, row, col):
        if self.is_dummy(row, col):
            return None
        return BOTTOM[row[0]][col] + row[1]

    def array_wiring(self):
        c = self.c
        # bottom plates: via2 in the plate's margin onto the net's met2 line
        for (row, col), m in self.units.items():
            net = self.bottom_net(row, col)
            if net is None:
                continue
            x = margin_x(m)
            self.lines.setdefault(net, []).append(x)
            self.via2(x, ky(LINE_K[net]))
        # top plates: via4 on each unit's top met4, one met5 bar a row
        for row in ROW_Y:
            units = [m for (r, col), m in self.units.items() if r == row and not self.is_dummy(r, col)]
            yc = ROW_Y[row] + UNIT_H / 2
            for m in units:
                via_stack(c, m.capm.center().x, yc, "m4", "m5")
            x1 = max(m.bottom.right for m in units)     # over every unit's bottom strip alike
            rect(c, "m5", X_M5 - 0.8, yc - 0.8, x1, yc + 0.8)
        # dummies: top plate to its own bottom strip (shorted), plates joined into a ring on met3
        for (row, col), m in self.units.items():
            if not self.is_dummy(row, col):
                continue
            yc = m.top.center().y
            if m.bottom_m4.left > m.top.right:
                rect(c, "m4", m.top.right - 0.3, yc - 0.5, m.bottom_m4.left + 0.2, yc + 0.5)
            else:
                rect(c, "m4", m.bottom_m4.right - 0.2, yc - 0.5, m.top.left + 0.3, yc + 0.5)
        ring_rows = ["Dp", "Ap", "Bp", "Bn", "An", "Dn"]
        names = [n for n, _ in COLS]
        for row in ("Dp", "Dn"):
            for a, b in zip(names, names[1:]):
                ma, mb = self.units[(row, a)], self.units[(row, b)]
                y = ma.bottom.center().y
                rect(c, "m3", ma.bottom.right - 0.1, y - 0.6, mb.bottom.left + 0.1, y + 0.6)
        for col in ("dl", "dr"):
            for a, b in zip(ring_rows, ring_rows[1:]):
                ma, mb = self.units[(a, col)], self.units[(b, col)]
                x = ma.bottom.left + 2.0
                rect(c, "m3", x - 1.0, ma.bottom.top - 0.1, x + 1.0, mb.bottom.bottom + 0.1)
        # B rows' slice dummies: a met2 line to the right dummy column
        for row, net in (("Bp", "dsp"), ("Bn", "dsn")):
            y = ky(LINE_K[net])
            xa = margin_x(self.units[(row, "s")])
            xb = margin_x(self.units[(row, "dr")])
            self.via2(xa, y)
            self.via2(xb, y)
            wire(c, "m2", xa, y, xb, y, STUB_W)
        # ring to the vss rail
        m = self.units[("Dp", "dl")]
        x, y = margin_x(m) + 0.15, m.bottom.bottom + 1.0
        via_stack(c, x, y, "m1", "m3")
        rect(c, "m1", x - 0.2, self.y_rail[0], x + 0.2, y)

    def via2(self, x, y):
        """A met2-met3 cut on a horizontal met2 line (pads: met2 along the line, met3 all round)."""
        c = self.c
        rect(c, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(c, "m2", x - 0.185, y - STUB_W / 2, x + 0.185, y + STUB_W / 2)
        rect(c, "m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # -------------------------------------------------------------- top-plate switches
    def topswitches(self):
        c = self.c
        ends = {}                                # vertical net -> list of y
        for row, (amp, samp) in TOPSW.items():
            y0, p = ROW_Y[row], row[1] == "p"
            # p side: amp switch low, sample switch high, gates on top; n side mirrored about AXIS
            if p:
                ya, ys = y0 + 0.2, y0 + 4.4
                da = parts.transistor(c, NL, 2, 0.15, 1, at=(X_DEV, ya), gate="top", tie="bottom")
                ds = parts.transistor(c, NF, 1, 0.15, 1, at=(X_DEV, ys), gate="top", tie="bottom")
            else:
                ya = 2 * AXIS - (ROW_Y[row.replace("n", "p")] + 0.2) - 3.26
                ys = 2 * AXIS - (ROW_Y[row.replace("n", "p")] + 4.4) - 2.26
                da = parts.transistor(c, NL, 2, 0.15, 1, at=(X_DEV, ya), gate="bottom", tie="top")
                ds = parts.transistor(c, NF, 1, 0.15, 1, at=(X_DEV, ys), gate="bottom", tie="top")
            ytap = []
            for d, (_, gate, other) in ((da, amp), (ds, samp)):
                left, right = d.sd
                g = d.gates[0]
                # other end (summing node or vcmi): left strip, near the strip's far end from the gate
                yl = left.bottom + 0.3 if p else left.top - 0.3
                xl = left.center().x
                via_stack(c, xl, yl, "m1", "m2")
                self.hline2(xl, VERT_X[other], yl)
                ends.setdefault(other, []).append(yl)
                # gate: cut above (p) or below (n) the pad, clear of the strips
                yg = g.center().y + (0.05 if p else -0.05)
                via_stack(c, g.center().x, yg, "m1", "m2")
                self.hline2(g.center().x, VERT_X[gate], yg)
                ends.setdefault(gate, []).append(yg)
                # top plate: right strip, jog right to the met2 vertical
                yr = right.center().y
                rect(c, "m1", right.left, yr - 0.16, X_TAP + 0.16, yr + 0.16)
                via_stack(c, X_TAP, yr, "m1", "m2")
                ytap.append(yr)
                # ring (vss): out to the met1 vertical
                r = d.ring[0]
                rect(c, "m1", X_VSS - 0.2, r.bottom, r.left + 0.1, r.top)
            yc = y0 + UNIT_H / 2
            wire(c, "m2", X_TAP, min(ytap + [yc]), X_TAP, max(ytap + [yc]), STUB_W)
            wire(c, "m2", X_TAP, yc, X_M5, yc, STUB_W)
            via_stack(c, X_M5, yc, "m2", "m5")
        # arrivals from the channel (met2 lines under the array) onto the verticals
        for net in ("vcmi", "sta", "ampa", "ampb", "stb"):
            y = ky(LINE_K[net])
            self.lines.setdefault(net, []).append(VERT_X[net])
            self.via2(VERT_X[net], y)
            ends[net].append(y)
        # summing nodes: pins
        for net in ("sump", "sumn"):
            ends[net].append(EDGE_PINS[net])
            pin(c, "m3", db.DBox(0.0, EDGE_PINS[net] - 0.5, X_SUM + 0.17, EDGE_PINS[net] + 0.5), net)
        for net, ys in ends.items():
            wire(c, "m3", VERT_X[net], min(ys), VERT_X[net], max(ys), TRACK_W)
        # vss vertical (rings) down to the rail
        wire(c, "m1", X_VSS, self.y_rail[0] + 0.2, X_VSS, ROW_Y["An"] + UNIT_H, 0.4)
        # outputs: pin bar, met4 over the block, down to the met2 line under the array
        for net in ("outp", "outn"):
            y = EDGE_PINS[net]
            assert abs(y - ky(LINE_K[net])) < 1e-6
            pin(c, "m3", db.DBox(0.0, y - 0.5, 2.6, y + 0.5), net)
            via_stack(c, 2.35, y, "m3", "m4")
            wire(c, "m4", 2.35, y, X_OUT, y, 0.4)
            via_stack(c, X_OUT, y, "m2", "m4")
            self.lines.setdefault(net, []).append(X_OUT)

    def hline2(self, x0, x1, y):
        """met2 from a terminal's cut at x0 to a met3 vertical at x1 (cut there)."""
        wire(self.c, "m2", x0, y, x1, y, STUB_W)
        self.via2(x1, y)

    # -------------------------------------------------------------- channel
    def channel(self):
        c = self.c
        self.xc = self.x_array_right + 2.5            # tracks from the array start here
        x0 = self.xc + 1.5
        nets_n, nets_p, straps = set(), set(), set()
        for col in COLUMNS:
            a, g, b = col["n"][3]
            pa, pg, pb = col["p"][3]
            nets_n.add(g)
            nets_p.add(pg)
            for x, y in ((a, pa), (b, pb)):
                if x == y:
                    straps.add(x)
                else:
                    nets_n.add(x)
                    nets_p.add(y)
        assert not (nets_n & nets_p), nets_n & nets_p
        fixed = {net: k for net, k in LINE_K.items() if net not in ("dsp", "dsn")}
        free = (n for n in range(K_LOW, 200) if n not in fixed.values())
        self.k = dict(fixed)
        order = sorted(nets_n - set(fixed)) + sorted(straps - set(fixed)) + sorted(nets_p - set(fixed))
        for net in order:
            self.k[net] = next(free)
        top_n = max(self.k[n] for n in nets_n)
        assert top_n < min(self.k[n] for n in nets_p), "NMOS-only tracks must lie below PMOS-only ones"
        k_top = max(self.k.values())
        self.p_y = ky(k_top) + 0.9
        spans = {}                                     # net -> [x0, x1]
        for i, col in enumerate(COLUMNS):
            xcen = x0 + COL_PITCH / 2 + COL_PITCH * i
            kind, w, l, (a, g, b) = col["n"]
            dn = parts.transistor(c, kind, w, l, 1, at=(xcen - 0.79, N_Y), gate="top", tie="bottom")
            kind, w, l, (pa, pg, pb) = col["p"]
            dp = parts.transistor(c, kind, w, l, 1, at=(xcen - 0.89, self.p_y), gate="bottom", tie="top")
            ends_n, ends_p = self.jogs(dn, xcen, True), self.jogs(dp, xcen, False)
            for pos, nn, pn in ((0, a, pa), (1, g, pg), (2, b, pb)):
                x, yn = ends_n[pos]
                _, yp = ends_p[pos]
                if nn == pn:
                    wire(c, "m2", x, yn, x, yp, STUB_W)
                    self.cut(x, nn)
                    spans.setdefault(nn, []).append(x)
                else:
                    for net, ye in ((nn, yn), (pn, yp)):
                        yt = ky(self.k[net])
                        wire(c, "m2", x, ye, x, yt + (0.185 if ye < yt else -0.185), STUB_W)
                        self.cut(x, net)
                        spans.setdefault(net, []).append(x)
        self.x_last = x0 + COL_PITCH * len(COLUMNS)
        self.xr = self.x_last + 1.5                    # right edge
        # rails: vss along the bottom (under the NMOS rings), vdd over the PMOS rings
        rect(c, "m1", 2.2, self.y_rail[0], self.x_last, self.y_rail[1])
        pin(c, "m1", db.DBox(self.x_last - 1.0, self.y_rail[0], self.x_last, self.y_rail[1]), "vss")
        yv = self.p_y + 5.31
        rect(c, "m1", x0, yv - 0.2, self.x_last, yv + 0.2)
        pin(c, "m1", db.DBox(self.x_last - 1.0, yv - 0.2, self.x_last, yv + 0.2), "vdd")
        rect(c, "nwell", x0 + 0.2, self.p_y - 0.3, self.x_last - 0.2, self.p_y + 5.61)
        for i in range(len(COLUMNS) - 1):   # nsdm between the PMOS rings (no sliver)
            xa = x0 + COL_PITCH / 2 + COL_PITCH * i + 0.89
            c.shapes(self.ly.layer(*NSDM)).insert(db.DBox(xa, self.p_y - 0.21, xa + COL_PITCH - 1.78,
                                                          self.p_y + 5.52))
        # lines from the array (and the left block) enter at xc
        for net, xs in self.lines.items():
            y = ky(LINE_K[net])
            wire(c, "m2", min(xs), y, self.xc, y, STUB_W)
            self.via2(self.xc, y)
            spans.setdefault(net, []).append(self.xc)
        # tracks
        for net, xs in spans.items():
            y = ky(self.k[net])
            x1 = self.xr if net in RIGHT_PINS else max(xs) + 0.165
            rect(c, "m3", min(xs) - 0.165, y - TRACK_W / 2, x1, y + TRACK_W / 2)
            if net in RIGHT_PINS:
                pin(c, "m3", db.DBox(self.xr - 1.0, y - TRACK_W / 2, self.xr, y + TRACK_W / 2), net)
        missing = [n for n in RIGHT_PINS if n not in spans]
        assert not missing, missing

    def jogs(self, d, xcen, is_n):
        """Cuts to met2 of a device's three terminals at x = centre -0.75, centre, centre +0.75 (left strip,
        gate, right strip); returns [(x, y)] of each cut."""
        c = self.c
        left, right = d.sd
        g = d.gates[0]
        out = []
        for strip, x in ((left, xcen - 0.75), (right, xcen + 0.75)):
            y = strip.top - 0.16 if is_n else strip.bottom + 0.16
            rect(c, "m1", min(x - 0.16, strip.left), y - 0.16, max(x + 0.16, strip.right), y + 0.16)
            via_stack(c, x, y, "m1", "m2")
            out.append((x, y))
        yg = g.center().y + (0.05 if is_n else -0.05)
        via_stack(c, g.center().x, yg, "m1", "m2")
        out.insert(1, (g.center().x, yg))
        return out

    def cut(self, x, net):
        y = ky(self.k[net])
        rect(self.c, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(self.c, "m2", x - STUB_W / 2, y - 0.185, x + STUB_W / 2, y + 0.185)

    def build(self):
        self.y_rail = (0.25, N_Y + 0.115)
        self.array()
        self.array_wiring()
        self.topswitches()
        self.channel()
        h = max(self.p_y + 5.31 + 0.5, self.y_array[1] + 0.5)
        rect(self.c, "boundary", 0, 0, self.xr, h)
        return self.xr, h


def draw(ly=None):
    """Draw cell `mdac` into ly (a new layout if None); returns (layout, cell, width, height)."""
    if ly is None:
        ly = db.Layout()
        ly.dbu = 0.001
    m = Mdac(ly)
    w, h = m.build()
    return ly, m.c, w, h


if __name__ == "__main__":
    ly, cell, W, H = draw()
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(parts.ROOT, "build/layout/mdac.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    print("wrote %s (%.2f x %.2f um)" % (out, W, H))
