"""Core layout of lawfulresidue: cells `opamp` and `mdac`, and the two abutting (`make layout`).

Writes build/layout/opamp.gds, build/layout/mdac.gds and build/layout/core.gds (cell `core`: opamp with its lower
left corner at the origin, mdac to its right, their shared edge at the opamp's right edge, both bottoms at y = 0).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opamp  # noqa: E402
import parts  # noqa: E402

OUT = os.path.join(parts.ROOT, "build/layout")


def draw_opamp():
    L, w, h = opamp.draw()
    path = os.path.join(OUT, "opamp.gds")
    L.ly.write(path)
    print("opamp: %s, %.2f x %.2f um" % (path, w, h))
    return path, w


def draw_mdac():
    import mdac
    ly, _, w, h = mdac.draw()
    path = os.path.join(OUT, "mdac.gds")
    ly.write(path)
    print("mdac: %s, %.2f x %.2f um" % (path, w, h))
    return path, w


def abut(cells):
    """cells: [(name, gds, x)]; writes core.gds with each cell's top placed at (x, 0)."""
    ly = db.Layout()
    ly.dbu = 0.001
    core = ly.create_cell("core")
    for name, gds, x in cells:
        src = db.Layout()
        src.read(gds)
        cell = ly.create_cell(name)
        cell.copy_tree(src.top_cell())
        core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    path = os.path.join(OUT, "core.gds")
    ly.write(path)
    print("core: %s" % path)


def main():
    os.makedirs(OUT, exist_ok=True)
    op_gds, op_w = draw_opamp()
    md_gds, _ = draw_mdac()
    abut([("opamp", op_gds, 0.0), ("mdac", md_gds, op_w)])


if __name__ == "__main__":
    main()
