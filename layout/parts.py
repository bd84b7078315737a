"""Layout parts of the lawfulresidue core on klayout.db: transistor, resistor, MIM unit, via stack, pin.

Units are um; the layout's dbu is 1 nm. Transistors, resistors and MIM units come from Magic's own device
generator (run in batch once per size, GDS cached under build/layout/devices/), flattened into one cell a size
(boundary at the origin, no boundary layer) and placed.
"""
import os
import subprocess

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES = os.path.join(ROOT, "build/layout/devices")

# GDS layer, datatype (sky130A.map)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut between METALS[i] and METALS[i+1]: name, size, pitch, enclosure below, enclosure above (largest rule, all sides)
CUTS = [("mcon", 0.17, 0.36, 0.0, 0.06), ("via1", 0.15, 0.32, 0.085, 0.085), ("via2", 0.20, 0.40, 0.085, 0.065),
        ("via3", 0.20, 0.40, 0.09, 0.065), ("via4", 0.80, 1.60, 0.19, 0.31)]
# the smaller enclosure of a cut by a metal, on the sides where the larger one is not needed
ENC_MIN = {("mcon", "m1"): 0.03, ("via1", "m1"): 0.055, ("via1", "m2"): 0.055, ("via2", "m2"): 0.04,
           ("via3", "m3"): 0.06}
MIN_PAD = {"li": 0.17, "m1": 0.29, "m2": 0.29, "m3": 0.5, "m4": 0.5, "m5": 1.6}  # side of a lone pad (width, area)
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def layer(ly, name):
    """Layer index of a named layer (LAYERS, or 'm3.label' / 'm3.pin')."""
    base, _, purpose = name.partition(".")
    ld = {"": LAYERS, "label": LABEL, "pin": PIN}[purpose][base]
    return ly.layer(*ld)


def rect(cell, name, x0, y0, x1, y1):
    """A rectangle on a named layer; returns its DBox."""
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def wire(cell, name, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire of the given width between two centre points; returns its DBox."""
    h = width / 2.0
    if abs(y1 - y0) < 1e-9:
        return rect(cell, name, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    if abs(x1 - x0) < 1e-9:
        return rect(cell, name, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)
    raise ValueError("wire: not straight")


def via_stack(cell, x, y, lo, hi, w=0.0, h=0.0, along=""):
    """Cuts and pads from metal lo up to metal hi ('li', 'm1' .. 'm5'), centred on (x, y).

    w, h: the area to fill with cuts (0: one cut). along: '' pads take the larger enclosure on every side and
    are at least MIN_PAD a side (a lone via); 'v' the smaller one left and right (on a vertical wire), 'h' the
    smaller one above and below (on a horizontal wire), with no minimum. Returns the pads' DBoxes by metal name.
    """
    i0, i1 = METALS.index(lo), METALS.index(hi)
    if i1 <= i0:
        raise ValueError("via_stack: %s is not below %s" % (lo, hi))
    x, y = snap(x), snap(y)
    pads = {}
    for i in range(i0, i1):
        name, size, pitch, enc_lo, enc_hi = CUTS[i]
        nx = max(1, int((w - size) / pitch + 1e-6) + 1) if w > size else 1
        ny = max(1, int((h - size) / pitch + 1e-6) + 1) if h > size else 1
        sx, sy = (nx - 1) * pitch + size, (ny - 1) * pitch + size
        for ix in range(nx):
            for iy in range(ny):
                cx = x - sx / 2 + size / 2 + ix * pitch
                cy = y - sy / 2 + size / 2 + iy * pitch
                rect(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        for metal, enc in ((METALS[i], enc_lo), (METALS[i + 1], enc_hi)):
            ex = ey = enc
            small = ENC_MIN.get((name, metal), enc)
            if along == "v":
                ex = small
            elif along == "h":
                ey = small
            lone = MIN_PAD[metal] if along == "" else 0.0
            px = max(sx + 2 * ex, lone, pads[metal].width() if metal in pads else 0)
            py = max(sy + 2 * ey, lone, pads[metal].height() if metal in pads else 0)
            pads[metal] = db.DBox(snap(x - px / 2), snap(y - py / 2), snap(x + px / 2), snap(y + py / 2))
    for metal, box in pads.items():
        cell.shapes(layer(cell.layout(), metal)).insert(box)
    return pads


def pin(cell, metal, box, net):
    """A port: metal rectangle, its pin shape and the net's label at its centre (in the cell given, the top)."""
    ly = cell.layout()
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layer(ly, metal)).insert(box)
    cell.shapes(layer(ly, metal + ".pin")).insert(box)
    cell.shapes(layer(ly, metal + ".label")).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    return box


# ------------------------------------------------------------------ Magic's device generator

def _generate(kind, params):
    """GDS of one Magic-generated device (cached); returns its path."""
    key = kind + "_" + "_".join("%s%s" % (k, str(v).replace(".", "p")) for k, v in sorted(params.items()))
    path = os.path.join(DEVICES, key + ".gds")
    if os.path.exists(path):
        return key, path
    os.makedirs(DEVICES, exist_ok=True)
    sets = " ".join("dict set p %s %s;" % (k, v) for k, v in sorted(params.items()))
    tmp = "%s.%d.tmp" % (path, os.getpid())      # another process may be reading the cache
    tcl = ("box 0 0 0 0\nload %s\nset p [sky130::sky130_fd_pr__%s_defaults]\n%s\n"
           "magic::gencell sky130::sky130_fd_pr__%s x0 {*}$p\ngds write %s\nquit -noprompt\n"
           % (key, kind, sets, kind, tmp))
    script = os.path.join(DEVICES, "%s.%d.tcl" % (key, os.getpid()))
    with open(script, "w") as f:
        f.write(tcl)
    log = os.path.join(DEVICES, "%s.%d.log" % (key, os.getpid()))
    with open(log, "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=DEVICES,
                       stdout=f, stderr=subprocess.STDOUT, check=True, timeout=120)
    if not os.path.exists(tmp):
        raise RuntimeError("Magic wrote no %s (see %s)" % (tmp, log))
    os.replace(tmp, path)
    return key, path


def _device_cell(ly, kind, params):
    """The flattened device as a cell of ly (one per size); returns (cell, boundary width, boundary height)."""
    key, path = _generate(kind, params)
    entry = _CACHE.get(id(ly))
    if entry is None or entry[0] is not ly:
        entry = _CACHE[id(ly)] = (ly, {})      # the layout is held, so its id is not reused
    cache = entry[1]
    if key in cache:
        return cache[key]
    src = db.Layout()
    src.read(path)
    top = src.top_cell()
    top.flatten(True)
    bnd = db.Region(top.begin_shapes_rec(src.layer(*LAYERS["boundary"]))).bbox().to_dtype(src.dbu)
    cell = ly.create_cell(key)
    shift = db.DTrans(-bnd.left, -bnd.bottom)
    for li in src.layer_indexes():
        info = src.get_info(li)
        dst = ly.layer(info.layer, info.datatype)
        for s in top.shapes(li).each():
            if s.is_text() or (info.layer, info.datatype) == LAYERS["boundary"]:
                continue
            cell.shapes(dst).insert(s.dpolygon.transformed(shift) if not s.is_box() else s.dbox.transformed(shift))
    cache[key] = (cell, bnd.width(), bnd.height())
    return cache[key]


_CACHE = {}


class Device:
    """A placed transistor or resistor. Coordinates in the parent's um.

    box: boundary (the guard ring's centre line; devices abut on it and share the ring).
    sd: met1 source/drain strips, left to right (strip 0, 2, .. one side, 1, 3, .. the other).
    gates: met1 gate contact pads, left to right (one row, at the top or bottom as asked).
    ring: met1 bars on the guard ring (the sides asked for in tie).
    ends: (resistors) the two met1 end pads, bottom then top.
    """

    def __init__(self, cell, inst, key_cell, trans, box):
        self.cell, self.inst, self.box = cell, inst, box
        ly = cell.layout()
        m1 = db.Region(key_cell.begin_shapes_rec(ly.layer(*LAYERS["m1"]))).merged()
        diff = db.Region(key_cell.begin_shapes_rec(ly.layer(*LAYERS["diff"])))
        poly = db.Region(key_cell.begin_shapes_rec(ly.layer(*LAYERS["poly"])))
        tap = db.Region(key_cell.begin_shapes_rec(ly.layer(*LAYERS["tap"])))
        dbu = ly.dbu
        boxes = [p.bbox().to_dtype(dbu).transformed(trans) for p in m1.each()]
        dbox = diff.bbox().to_dtype(dbu).transformed(trans) if not diff.is_empty() else None
        ring_m1 = m1 & tap.sized(int(0.2 / dbu))
        ring_boxes = [p.bbox().to_dtype(dbu).transformed(trans) for p in ring_m1.each()]
        self.ring = ring_boxes
        rest = [b for b in boxes if not any(b.overlaps(r) or b == r for r in ring_boxes)]
        if dbox is not None:
            self.sd = sorted([b for b in rest if b.bottom >= dbox.bottom - 1e-6 and b.top <= dbox.top + 1e-6],
                             key=lambda b: b.left)
            self.gates = sorted([b for b in rest if b not in self.sd], key=lambda b: b.left)
            self.ends = []
        else:
            self.sd, self.gates = [], []
            self.ends = sorted(rest, key=lambda b: b.bottom)
        self.diff = dbox


def device_size(kind, **params):
    """Width and height (um) of a generated device's boundary: kind as in transistor() or 'cap_mim_m3_1' or
    'res_high_po_0p69', params as the generator takes them (w, l, nf, topc, botc, viagb, viagt)."""
    ly = db.Layout()
    ly.dbu = 0.001
    _, bw, bh = _device_cell(ly, kind, params)
    return bw, bh


def mos_params(w, l, nf=1, gate="top", tie="bottom"):
    """Generator parameters of transistor() (for device_size)."""
    return {"w": w, "l": l, "nf": nf, "topc": int(gate == "top"), "botc": int(gate == "bottom"),
            "viagb": 100 if tie in ("bottom", "both") else 0, "viagt": 100 if tie in ("top", "both") else 0}


def transistor(cell, kind, w, l, nf=1, at=(0.0, 0.0), gate="top", tie="bottom", mirror=False, gen=None):
    """A MOSFET from Magic's generator with its guard ring (the body tie), placed with its boundary's lower
    left corner at `at`.

    kind: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt. w, l: per finger (um); nf fingers.
    gate: 'top' or 'bottom', the side of the gate contacts (one per finger, met1). tie: 'bottom', 'top',
    'both' or 'none', the ring sides that get met1. mirror: flip about the vertical axis. gen: more generator
    parameters (glc 0: no contacts on the ring's left side, where it lies on a neighbour's ring).
    Returns a Device (sd strips, gate pads, ring met1).
    """
    params = mos_params(w, l, nf, gate, tie)
    params.update(gen or {})
    return _place(cell, kind, params, at, mirror)


def resistor(cell, w, l, at=(0.0, 0.0), tie="bottom"):
    """A res_high_po resistor (w 0.69 uses the 0p69 device) with its guard ring; body vertical, ends as met1
    pads (Device.ends: bottom, top)."""
    kind = {0.35: "res_high_po_0p35", 0.69: "res_high_po_0p69", 1.41: "res_high_po_1p41",
            2.85: "res_high_po_2p85", 5.73: "res_high_po_5p73"}[w]
    params = {"w": w, "l": l, "viagb": 100 if tie in ("bottom", "both") else 0,
              "viagt": 100 if tie in ("top", "both") else 0}
    return _place(cell, kind, params, at, False)


def _place(cell, kind, params, at, mirror):
    ly = cell.layout()
    kc, bw, bh = _device_cell(ly, kind, params)
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(at[0] + bw, at[1]))
    else:
        trans = db.DTrans(db.DVector(at[0], at[1]))
    inst = cell.insert(db.DCellInstArray(kc.cell_index(), trans))
    box = db.DBox(at[0], at[1], at[0] + bw, at[1] + bh)
    return Device(cell, inst, kc, trans, box)


class Mim:
    """A placed cap_mim_m3_1. box: its whole extent; bottom: the met3 plate (DBox); top: met4 over the capm (the top plate, via3 to it);
    bottom_m4: met4 strip joined to the bottom plate by via3 (right of the capm); capm: the capm (DBox)."""

    def __init__(self, inst, box, bottom, top, bottom_m4, capm):
        self.inst, self.box = inst, box
        self.bottom, self.top, self.bottom_m4, self.capm = bottom, top, bottom_m4, capm


def _place_mim(cell, kc, trans):
    """Places the generated MIM cell kc with trans; returns its Mim (plates, strip, capm boxes)."""
    ly = cell.layout()
    inst = cell.insert(db.DCellInstArray(kc.cell_index(), trans))

    def boxes(name):
        reg = db.Region(kc.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()
        return [p.bbox().to_dtype(ly.dbu).transformed(trans) for p in reg.each()]

    capm = boxes("capm")[0]
    m4 = boxes("m4")
    top = [b for b in m4 if b.overlaps(capm)][0]
    strip = [b for b in m4 if not b.overlaps(capm)][0]
    bottom = boxes("m3")[0]
    return Mim(inst, bottom + top + strip + capm, bottom, top, strip, capm)


def mim(cell, w, l, at=(0.0, 0.0), mirror=False):
    """A cap_mim_m3_1 unit of w x l um (the capm's width and length) from Magic's generator, its whole extent's
    lower left corner at `at`. Top plate on met4 over the capm; bottom plate on met3 (also up on a met4 strip at
    the right, or at the left with mirror). Keep 1.2 um between units (Magic's spacing). Returns a Mim."""
    ly = cell.layout()
    kc, bw, bh = _device_cell(ly, "cap_mim_m3_1", {"w": w, "l": l})
    ext = kc.dbbox()
    if mirror:
        trans = db.DTrans(db.DTrans.M90, db.DVector(at[0] + ext.right, at[1] - ext.bottom))
    else:
        trans = db.DTrans(db.DVector(at[0] - ext.left, at[1] - ext.bottom))
    return _place_mim(cell, kc, trans)


def mim_flipped(cell, w, l, at=(0.0, 0.0)):
    """mim() flipped about the vertical axis: the bottom plate's met4 strip on the left of the capm (for rows
    mirrored about their centre). Placed with its whole extent's lower left corner (strip included) at `at`, so
    that it fills the same box as mim() at `at`. Returns a Mim."""
    ly = cell.layout()
    kc, bw, bh = _device_cell(ly, "cap_mim_m3_1", {"w": w, "l": l})
    trans = db.DTrans(db.DTrans.M90, db.DVector(at[0] + kc.dbbox().right, at[1]))   # the strip lies past bw
    return _place_mim(cell, kc, trans)
