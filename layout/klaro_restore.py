#!/usr/bin/env python3
# ============================================================================
# klaro_restore.py  Layout of the DCVS level restorer
# ============================================================================
"""Draw klaro_restore from the kit's device PCells into build/gds/klaro_restore.gds.

Units are um, and x = 0 is the axis between the two DCVS halves.
"""

import math

import gdstk

from kit_cells import METAL, NWELL, POLY, ROOT, Canvas, Mos, make_pcells, snap, write

OUT = ROOT / "build/gds/klaro_restore.gds"

# Kit devices: key -> (PCell, parameters as the kit takes them)
DEVICES = {
    "restore_input": ("nmos", {"w": "4u", "l": "2u", "ng": "1"}),
    "restore_load": ("pmos", {"w": "0.3u", "l": "2u", "ng": "1"}),
    "restore_drvp": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "restore_drvn": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "restore_ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "restore_ptap_side": ("ptap1", {"w": "1u", "l": "4u"}),
    "restore_ptap_top": ("ptap1", {"w": "1u", "l": "4.83u"}),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
GAP      = 0.35     # axis to the inner active edge of each half
X_INNER  = 0.5      # drain stripes of both halves
X_GATE   = 1.69     # gate centres of both halves
X_WELL   = 2.53     # well taps
X_SIDE   = 3.83     # substrate taps and the vss trunk
X_DRIVER = 0.9      # left edge of the driver's actives

Y_INPUT  = 0.0
Y_LOAD   = 4.65
Y_DRVP   = 5.9      # driver pSD 0.35 clear of the loads (pSD.b)
Y_TOP    = 7.55     # driver NMOS and the top substrate tap
Y_X      = 2.2      # cross-coupling tracks on Metal2
Y_XB     = 2.9
Y_VSS    = 0.6
Y_VDD    = 6.4


class Mirrored(Mos):
    """A transistor PCell reflected about a vertical line, its stripes and fingers listed as for a flipped Mos."""

    def __init__(self, canvas, key, x0, y0):
        super().__init__(canvas, key, x0, y0, flip=True)
        canvas.cell.remove(canvas.cell.references[-1])
        canvas.cell.add(gdstk.Reference(canvas.pcells[key], (snap(self.x1), snap(y0)),
                                        rotation=math.pi, x_reflection=True))


def gate_head(canvas, mos):
    """Poly bar over the gate with one contact at its centre, so that Metal1 stays clear of the stripes."""
    ya, yb = mos.bar_y(+1)
    xc, yc = mos.finger_centre(0), (ya + yb) / 2
    canvas.box(POLY, mos.gate_x[0][0], ya, mos.gate_x[0][1], yb)
    canvas.contact(xc, yc)
    canvas.box(METAL[1], xc - 0.15, ya, xc + 0.15, yb)


# ----------------------------------------------------------------------------
# DCVS halves, a on the left and b on the right
# ----------------------------------------------------------------------------
def draw_halves(canvas):
    x0 = -GAP - 2.68
    halves = {
        "a": (Mirrored(canvas, "restore_input", x0, Y_INPUT), Mirrored(canvas, "restore_load", x0, Y_LOAD)),
        "b": (Mos(canvas, "restore_input", GAP, Y_INPUT), Mos(canvas, "restore_load", GAP, Y_LOAD)),
    }
    for name, (pull_down, load) in halves.items():
        s = -1 if name == "a" else 1
        _, _, yc = pull_down.bar([0], -1)
        canvas.label(name, 1, s * X_GATE, yc)
        pull_down.extend(0, Y_LOAD)
        gate_head(canvas, load)

        # sources and taps
        canvas.tap("restore_ptap_side", s * X_SIDE - 0.5, Y_INPUT, s * X_SIDE + 0.5, Y_INPUT + 4.0)
        canvas.box(METAL[1], s * 3.5, Y_INPUT + 0.3, pull_down.stripe_x[1], Y_INPUT + 3.7)
        canvas.via(s * X_SIDE, Y_VSS, 1, 2)
        canvas.tap("restore_ntap", s * X_WELL - 0.5, Y_DRVP, s * X_WELL + 0.5, Y_DRVP + 1.0)
        load.extend(1, Y_DRVP + 0.4)
        canvas.via(s * X_WELL, Y_VDD, 1, 2)

    # cross-coupling
    # The two tracks are equally long, and both gate stubs start at the lower track, so that x and xb carry the same metal.
    top = halves["a"][1].bar_y(+1)[1] - 0.15
    for drain_x, gate_x, y in ((-X_INNER, X_GATE, Y_X), (X_INNER, -X_GATE, Y_XB)):
        canvas.via(drain_x, y, 1, 2)
        canvas.horizontal(2, drain_x, gate_x, y)
        canvas.via(gate_x, y, 1, 2)
        canvas.vertical(1, gate_x, min(Y_X, Y_XB), top)

    canvas.box(NWELL, -GAP - 2.99, Y_LOAD - 0.31, GAP + 2.99, Y_DRVP + 1.31)
    return halves["b"][1]


# ----------------------------------------------------------------------------
# Clock driver above the b half
# ----------------------------------------------------------------------------
def draw_driver(canvas, load):
    p = Mos(canvas, "restore_drvp", X_DRIVER, Y_DRVP)
    n = Mos(canvas, "restore_drvn", X_DRIVER, Y_TOP)

    # gate
    # The driver's poly runs down onto the gate bar of xloadb, which is node x, so x needs no wire of its own to reach it.
    gate_l, gate_r = p.gate_x[0]
    canvas.box(POLY, gate_l, load.bar_y(+1)[0] + 0.15, gate_r, p.y0 - 0.1)
    canvas.box(POLY, gate_l, p.y1 + 0.1, gate_r, n.y0 - 0.1)

    # output to the top edge
    canvas.box(METAL[1], p.stripe_x[1] - 0.08, p.y1 - 0.1, p.stripe_x[1] + 0.08, n.y0 + 0.1)
    n.extend(1, Y_TOP + 1.0)
    canvas.label("y", 1, n.stripe_x[1], Y_TOP + 0.9)

    # sources
    canvas.via(p.stripe_x[0], Y_VDD, 1, 2)
    canvas.tap("restore_ptap_top", -X_SIDE - 0.5, Y_TOP, 0.5, Y_TOP + 1.0)
    canvas.box(METAL[1], 0.25, n.y0 + 0.1, n.stripe_x[0] + 0.05, n.y0 + 0.4)


# ----------------------------------------------------------------------------
# Supply rails
# ----------------------------------------------------------------------------
def draw_rails(canvas):
    canvas.horizontal(2, -X_SIDE, X_SIDE, Y_VSS)
    canvas.vertical(2, -X_SIDE, Y_VSS, Y_TOP + 0.5)
    canvas.via(-X_SIDE, Y_TOP + 0.5, 1, 2)
    canvas.label("vss", 2, 0, Y_VSS)
    canvas.horizontal(2, -X_WELL, X_WELL, Y_VDD)
    canvas.label("vdd", 2, 0, Y_VDD)


def main():
    pcells = make_pcells(DEVICES, "klaro_restore")
    canvas = Canvas("klaro_restore", pcells, DEVICES)
    load_b = draw_halves(canvas)
    draw_driver(canvas, load_b)
    draw_rails(canvas)
    write(canvas, OUT)


if __name__ == "__main__":
    main()
