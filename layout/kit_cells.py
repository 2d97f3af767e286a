#!/usr/bin/env python3
# ============================================================================
# kit_cells.py  Kit PCells and drawing helpers of the layout scripts
# ============================================================================
"""Shared by the block scripts in layout/. They run under $PYTHON_EXE, which
has KLayout's module, with gdstk installed there too (make setup). The PCells
are generated one at a time and handed over as GDS. Units are um.
"""

import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/layout_work"

# GDS layers of IHP SG13G2
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # cut n joins metal n to n + 1
LABEL = 25  # datatype of a net label on a metal


def sizes(devices):
    """{key: (w, l, ng)} in um of the transistor entries of a device table."""
    return {key: (float(p["w"][:-1]), float(p["l"][:-1]), int(p.get("ng", "1")))
            for key, (kind, p) in devices.items() if kind in ("nmos", "pmos")}


def make_pcells(devices, block):
    """Generate every kit cell of a device table, one at a time, and read them back as gdstk cells by key.

    Keys with the same parameters share one cell, named after the first of them.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(kit))
    sys.path += [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import klayout.db as kdb
    sys.modules.setdefault("pya", kdb)
    # The kit's library writes each preprocessed PCell module to the shared
    # temporary folder under a fixed name and deletes it after the import, so
    # two scripts that start together can delete each other's file. Each
    # script therefore imports it with a temporary folder of its own.
    private = tempfile.mkdtemp(prefix=f"{block}_pcells_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    names, holder = {}, layout.create_cell("holder")  # unplaced library cells are not written
    for key, (kind, params) in devices.items():
        cell = layout.create_cell(kind, "SG13_dev", params)
        holder.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        names.setdefault(cell.name, []).append(key)
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    WORK.mkdir(parents=True, exist_ok=True)
    layout.write(str(WORK / f"{block}_pcells.gds"), options)
    cells = {}
    for cell in gdstk.read_gds(str(WORK / f"{block}_pcells.gds")).cells:
        if cell.name in names:
            keys = names[cell.name]
            cell.name = "klaro_" + keys[0]
            cells.update(dict.fromkeys(keys, cell))
    return cells


def snap(v):
    return round(v / 0.005) * 0.005


class Canvas:
    """A gdstk cell with the few shapes this script draws."""

    def __init__(self, name, pcells, devices):
        self.cell, self.pcells, self.sizes = gdstk.Cell(name), pcells, sizes(devices)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def horizontal(self, m, x0, x1, y, w=0.3):
        """Horizontal wire on metal m; it reaches 0.15 beyond both end points."""
        self.box(METAL[m], min(x0, x1) - 0.15, y - w / 2, max(x0, x1) + 0.15, y + w / 2)

    def vertical(self, m, x, y0, y1, w=0.3):
        self.box(METAL[m], x - w / 2, min(y0, y1) - 0.15, x + w / 2, max(y0, y1) + 0.15)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lo, hi, end=0.29):
        """Vias from metal lo up to metal hi at (x, y); end pads 0.29, inner pads 0.38 for the area rule."""
        for n in range(lo, hi):
            self.square(CUT[n], x, y, 0.19)
        for m in range(lo, hi + 1):
            self.square(METAL[m], x, y, end if m in (lo, hi) else 0.38)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.16)

    def put(self, key, x, y, rotation=0):
        """Place a kit cell, turned by rotation quarter turns."""
        self.cell.add(gdstk.Reference(self.pcells[key], (snap(x), snap(y)), rotation=rotation * math.pi / 2))

    def label(self, text, m, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[m][0], texttype=LABEL))

    def tap(self, key, x0, y0, x1, y1):
        """A tap PCell whose 1 um wide active fills the box; long boxes are turned to lie flat."""
        if x1 - x0 > y1 - y0:
            self.put(key, x1, y0, rotation=1)
        else:
            self.put(key, x0, y0)


class Mos:
    """One placed transistor PCell: its contact stripes and gate fingers in place (turned by 180 degrees if flip)."""

    def __init__(self, canvas, key, x0, y0, flip=False):
        w, l, ng = canvas.sizes[key]
        self.canvas, self.finger_width = canvas, w / ng
        p, width = l + 0.38, ng * (l + 0.38) + 0.3
        stripes = [0.15 + k * p for k in range(ng + 1)]
        fingers = [(0.34 + k * p, 0.34 + k * p + l) for k in range(ng)]
        if flip:
            canvas.put(key, x0 + width, y0 + self.finger_width, rotation=2)
            self.stripe_x = [x0 + width - s for s in stripes]
            self.gate_x = [(x0 + width - b, x0 + width - a) for a, b in fingers]
        else:
            canvas.put(key, x0, y0)
            self.stripe_x = [x0 + s for s in stripes]
            self.gate_x = [(x0 + a, x0 + b) for a, b in fingers]
        self.x0, self.x1, self.y0, self.y1 = x0, x0 + width, y0, y0 + self.finger_width

    def finger_centre(self, f):
        return (self.gate_x[f][0] + self.gate_x[f][1]) / 2

    def bar_y(self, side):
        return (self.y1 + 0.18, self.y1 + 0.48) if side > 0 else (self.y0 - 0.48, self.y0 - 0.18)

    def bar(self, fingers, side):
        """Join gate fingers (0-based) with a contacted poly bar above (side > 0) or below the active."""
        ya, yb = self.bar_y(side)
        xl = min(min(self.gate_x[f][0], self.finger_centre(f) - 0.15) for f in fingers)
        xr = max(max(self.gate_x[f][1], self.finger_centre(f) + 0.15) for f in fingers)
        self.canvas.box(POLY, xl, ya, xr, yb)
        self.canvas.box(METAL[1], xl, ya, xr, yb)
        for f in fingers:
            self.canvas.contact(self.finger_centre(f), (ya + yb) / 2)
        return xl, xr, (ya + yb) / 2

    def stripe_via(self, k, y):
        """Via from stripe k up to a Metal2 strap at height y."""
        self.canvas.via(self.stripe_x[k], y, 1, 2)

    def extend(self, k, y):
        """Carry stripe k on Metal1 from the active to height y."""
        self.canvas.box(METAL[1], self.stripe_x[k] - 0.08, self.y0 if y < self.y0 else self.y1, self.stripe_x[k] + 0.08, y)

    def dummy(self, f, k, side):
        """Tie dummy finger f's gate to its outer stripe k."""
        xl, xr, yc = self.bar([f], side)
        self.extend(k, yc + 0.15 if side > 0 else yc - 0.15)
        self.canvas.box(METAL[1], min(self.stripe_x[k] - 0.08, xl), yc - 0.15, max(self.stripe_x[k] + 0.08, xr), yc + 0.15)




def write(canvas, out):
    """Write the canvas and every cell below it, and print the block's size."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(canvas.cell, *canvas.cell.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = canvas.cell.bounding_box()
    print(f"wrote {out.relative_to(ROOT)}: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
