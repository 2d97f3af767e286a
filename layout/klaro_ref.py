#!/usr/bin/env python3
# ============================================================================
# klaro_ref.py  Layout of klaro_ref from the kit's device PCells
# ============================================================================
"""Draw klaro_ref from the kit's device PCells into build/gds/klaro_ref.gds.

Units are um. Nets that cross the block run on Metal4 trunks, reached from the
devices by Metal3 drops.
"""

import os
from pathlib import Path

import gdstk

from kit_cells import METAL, NWELL, POLY, ROOT, Canvas, Mos, make_pcells, write

OUT = ROOT / "build/gds/klaro_ref.gds"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# Kit devices: key -> (PCell, parameters as the kit takes them)
DEVICES = {
    # k_A row: each source is two fingers, drawn as two single-finger cells
    "bjt_source": ("pmos", {"w": "6u", "l": "2u", "ng": "1"}),
    "res_source": ("pmos", {"w": "6u", "l": "2u", "ng": "1"}),
    "diff_source": ("pmos", {"w": "8.425u", "l": "2u", "ng": "1"}),
    "dummy_a": ("pmos", {"w": "6u", "l": "2u", "ng": "1"}),
    "out_diode": ("pmos", {"w": "8u", "l": "2u", "ng": "1"}),
    "beta_load": ("pmos", {"w": "4u", "l": "2u", "ng": "1"}),
    "beta_mirror": ("pmos", {"w": "4u", "l": "2u", "ng": "1"}),
    "tail_source": ("pmos", {"w": "1u", "l": "2u", "ng": "1"}),
    "en_p": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "off_p": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "start_weak": ("pmos", {"w": "0.15u", "l": "30u", "ng": "1"}),
    # k_B column and the other NMOS
    "beta_diode": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),
    "beta_source": ("nmos", {"w": "4u", "l": "4u", "ng": "1"}),
    "diff_sink": ("nmos", {"w": "0.565u", "l": "4u", "ng": "1"}),
    "dummy_b": ("nmos", {"w": "1u", "l": "4u", "ng": "1"}),
    "diff_diode": ("nmos", {"w": "2.5u", "l": "4u", "ng": "1"}),
    "out_sink": ("nmos", {"w": "2.5u", "l": "4u", "ng": "1"}),
    "start_a_sens": ("nmos", {"w": "1u", "l": "1u", "ng": "1"}),
    "start_a": ("nmos", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "start_b_sens": ("nmos", {"w": "2u", "l": "1u", "ng": "1"}),
    "start_b": ("nmos", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "off_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    # resistor array and taps
    "res_a": ("rppd", {"w": "0.5u", "l": "70u"}),
    "res_b": ("rppd", {"w": "0.5u", "l": "60u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "41u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "29.4u"}),
    "ptap_res": ("ptap1", {"w": "1u", "l": "73.7u"}),
    "ptap_ring": ("ptap1", {"w": "1u", "l": "8.72u"}),
    "ptap_side": ("ptap1", {"w": "1u", "l": "7.72u"}),
}

# Metal4 trunks. vsa and vsb lie highest because the weak pull-ups' drains
# come down to them past the drops of vpb and vbn.
TRUNK = {net: 5.0 + 0.6 * k for k, net in enumerate(
    ("vbe", "vdiff", "vr", "gate", "vbn", "vpb", "vbp", "vtb", "en", "en_n", "vsb", "vsa"))}
PORTS = ("vbp", "gate", "vbe", "vr", "vtb", "en")

Y_TAP = 0.5        # bottom tap strips
Y_P = 2.15         # PMOS actives
Y_N = 2.2          # lower NMOS actives
X_A = 31.4         # first cell of the k_A row
X_KB = 5.0         # k_B column
X_R = 3.0          # left end of the resistor bodies
WELL_TOP = 12.8    # n-well, top edge

# Resistor rows, centre to centre from the top. R_B's neighbours stand off by
# 1.32 um because a 70 um segment's SalBlock must clear R_B's shorter heads.
R_PITCHES = (0.85, 0.85, 1.32, 1.32, 0.85, 0.85)


class Block(Canvas):
    """The canvas with the drops that the trunks collect."""

    def __init__(self, pcells):
        super().__init__("klaro_ref", pcells, DEVICES)
        self.drops = {}

    def drop(self, net, x, y, low=1):
        """A Metal3 drop to the net's trunk, from a pin on metal low at (x, y)."""
        if low < 3:
            self.via(x, y, low, 3)
        self.drops.setdefault(net, []).append((x, y))

    def trunks(self):
        spans = [(net, x, min(y, TRUNK[net]), max(y, TRUNK[net])) for net, pins in self.drops.items() for x, y in pins]
        for a in spans:
            for b in spans:
                if a[0] < b[0] and abs(a[1] - b[1]) < 0.55 and a[2] < b[3] + 0.5 and b[2] < a[3] + 0.5:
                    raise SystemExit(f"Metal3 drops of {a[0]} and {b[0]} meet near x = {a[1]}")
        for net, x, y0, y1 in spans:
            self.vertical(3, x, y0, y1, 0.29)
            self.via(x, TRUNK[net], 3, 4)
        for net, pins in self.drops.items():
            xs = [x for x, _ in pins]
            self.horizontal(4, min(xs), max(xs), TRUNK[net])
            if net in PORTS:
                self.label(net, 4, xs[0], TRUNK[net])

    def tie(self, mos, side):
        """A dummy: both stripes and the gate on one Metal1 bar."""
        xl, xr, yc = mos.bar([0], side)
        for k in (0, 1):
            mos.extend(k, yc)
        self.box(METAL[1], min(mos.stripe_x) - 0.08, yc - 0.15, max(mos.stripe_x) + 0.08, yc + 0.15)
        return yc

    def riser(self, mos, k, y):
        """Carry stripe k on Metal1 up to y and put a Metal3 pad there."""
        mos.extend(k, y + 0.15)
        self.via(mos.stripe_x[k], y, 1, 3)
        return mos.stripe_x[k], y


# ----------------------------------------------------------------------------
# PMOS
# ----------------------------------------------------------------------------
def draw_ka_row(block):
    """k_A group in one row, mirrored about its centre: dummy, b r d | d r b, dummy."""
    order = ["dummy_a", "bjt_source", "res_source", "diff_source"]
    cells = [Mos(block, key, X_A + 3.0 * i, Y_P) for i, key in enumerate(order)]
    cells += [Mos(block, key, X_A + 3.0 * (7 - i), Y_P, flip=True) for i, key in enumerate(order)]
    straps = {"vdd": Y_P + 0.25, "vbe": Y_P + 1.2, "vr": Y_P + 2.0, "vdiff": Y_P + 2.8}
    nets = {"bjt_source": "vbe", "res_source": "vr", "diff_source": "vdiff"}
    for mos, key in zip(cells, order + order):
        mos.stripe_via(0, straps["vdd"])
        if key == "dummy_a":
            mos.stripe_via(1, straps["vdd"])
            block.tie(mos, -1)
        else:
            mos.stripe_via(1, straps[nets[key]])
            mos.bar([0], -1)
    for net, x in (("vbe", 48.0), ("vr", 41.0), ("vdiff", None)):
        drains = [m.stripe_x[1] for m, key in zip(cells, order + order) if nets.get(key) == net]
        block.horizontal(2, min(drains), max(drains), straps[net], 0.3)
        x = x or sum(drains) / 2
        block.via(x, straps[net], 2, 3)
        block.drop(net, x, straps[net], 3)
    gate_y = Y_P - 0.33
    gates = [x for m in cells[1:4] + cells[5:] for x in m.gate_x[0]]
    block.horizontal(1, min(gates) + 0.15, max(gates) - 0.15, gate_y)
    block.drop("gate", X_A + 4.34, gate_y)
    return straps["vdd"]


def draw_p_others(block, vdd_y):
    """Output diode, beta mirror and load, tail source, enable switches, weak pull-ups."""
    x = X_A + 24.0
    out, load, mirror, tail = (Mos(block, key, x + 3.0 * i, Y_P) for i, key in
                               enumerate(("out_diode", "beta_load", "beta_mirror", "tail_source")))
    for mos in (out, load, mirror, tail):
        mos.stripe_via(0, vdd_y)
        mos.bar([0], -1)
    gate_y = Y_P - 0.33
    for diode in (out, load):   # drain down to its own gate bar
        block.box(METAL[1], diode.gate_x[0][1] - 0.1, Y_P - 0.48, diode.stripe_x[1] + 0.08, Y_P + 0.1)
    block.horizontal(1, load.gate_x[0][0] + 0.15, tail.gate_x[0][1] - 0.15, gate_y)
    block.drop("vbn", mirror.stripe_x[1], Y_P + 2.0)
    block.drop("vbp", out.stripe_x[1], Y_P + 4.0)
    block.drop("vpb", mirror.x0 + 0.8, gate_y)
    block.drop("vtb", *block.riser(tail, 1, Y_P + 1.6))

    # enable inverter's PMOS and the two off switches, gates on one line
    x = tail.x1 + 0.92
    switches = [(Mos(block, key, x + 1.5 * i, Y_P), net) for i, (key, net) in
                enumerate((("en_p", "en_n"), ("off_p", "vpb"), ("off_p", "vbp")))]
    for mos, net in switches:
        mos.stripe_via(0, vdd_y)
        mos.bar([0], -1)
        block.drop(net, *block.riser(mos, 1, Y_P + 1.6))
    block.horizontal(1, x - 0.15, switches[-1][0].finger_centre(0), gate_y)
    block.drop("en", x, gate_y)
    block.horizontal(2, X_A + 0.15, switches[-1][0].stripe_x[0], vdd_y, 0.24)
    block.label("vdd", 2, X_A + 12.0, vdd_y)

    # weak pull-ups above the row: sources on the left, drains on the right, gates on one column.
    # Their pSD overlaps, which needs the upper one's gate contact on its top side.
    x_gate = X_A + 3.6
    pads = []
    for x0, y0, side, net in ((X_A + 1.6, Y_P + 9.3, -1, "vsb"), (X_A + 0.6, Y_P + 10.02, +1, "vsa")):
        block.put("start_weak", x0, y0)
        source, drain = x0 + 0.15, x0 + 30.59
        for x in (source, drain):
            block.box(METAL[1], x - 0.15, y0 - 0.03, x + 0.15, y0 + 0.33)
        block.drop(net, drain, y0 + 0.15)
        block.via(source, y0 + 0.15, 1, 2)
        block.vertical(2, source, vdd_y, y0 + 0.15)
        y = y0 + 0.15 + side * 0.405
        block.box(POLY, x_gate - 0.15, y - 0.15, x_gate + 0.15, y + 0.15)
        block.box(POLY, x_gate - 0.15, min(y, y0), x_gate + 0.15, max(y, y0 + 0.3))
        block.contact(x_gate, y)
        block.box(METAL[1], x_gate - 0.15, y - 0.195, x_gate + 0.15, y + 0.195)
        block.via(x_gate, y, 1, 3)
        pads.append(y)
    block.vertical(3, x_gate, pads[0], pads[1], 0.29)
    block.drop("en_n", x_gate, pads[1], 3)

    # n-well and its tap
    right = switches[-1][0].x1 + 0.6
    block.tap("ntap", X_A - 0.4, Y_TAP, X_A + 40.6, Y_TAP + 1.0)
    block.box(NWELL, X_A - 0.7, 0.0, right, WELL_TOP)
    block.via(X_A + 0.15, Y_TAP + 0.5, 1, 2)
    block.vertical(2, X_A + 0.15, Y_TAP + 0.5, vdd_y, 0.3)


# ----------------------------------------------------------------------------
# NMOS and HBT
# ----------------------------------------------------------------------------
def draw_kb_column(block):
    """k_B group on one vertical axis: dummy, xdiff_sink, xbeta_diode, xbeta_source, dummy, with one gate."""
    x0 = X_KB
    bottom = Mos(block, "dummy_b", x0, Y_N)
    block.tie(bottom, -1)
    bottom.extend(0, Y_TAP + 0.9)
    source = Mos(block, "beta_source", x0, bottom.y1 + 0.84)
    diode = Mos(block, "beta_diode", x0, source.y1 + 0.3)
    sink = Mos(block, "diff_sink", x0, diode.y1 + 0.3)
    top = Mos(block, "dummy_b", x0, sink.y1 + 0.54)
    top_bar = block.tie(top, +1)
    gx = source.gate_x[0]
    block.box(POLY, gx[0], source.y0 - 0.18, gx[1], sink.y1 + 0.18)

    # gate bar under xbeta_source, tied to the diode's drain
    xl, xr, bar_y = source.bar([0], -1)
    block.box(METAL[1], x0 - 0.95, bar_y - 0.15, xl, bar_y + 0.15)
    block.drop("vbn", x0 - 0.8, bar_y)
    for mos, net, x in ((source, "vpb", x0 - 1.5), (diode, "vbn", x0 - 0.8), (sink, "vdiff", x0 - 2.2)):
        y = round((mos.y0 + mos.y1) / 2, 2)
        mos.stripe_via(0, y)
        block.horizontal(2, x, mos.stripe_x[0], y, 0.3)
        block.via(x, y, 2, 3)
        block.drop(net, x, y, 3)

    # sources of the diode and the sink and the top dummy join the upper strip
    right = top.stripe_x[1]
    block.box(METAL[1], right - 0.08, diode.y0, right + 0.08, top.y1)
    return source, top_bar, right


def draw_bjt(block, lib):
    """npn13G2 from the kit's cell, inside its own ring of substrate taps."""
    cell = next(c for c in lib.cells if c.name == "npn13G2")
    xb, yb = 15.0, Y_TAP + 1.0 + 3.34
    block.cell.add(gdstk.Reference(cell, (xb, yb)))
    top = yb - 3.34 + 7.72      # contacts of the side strips then keep clear of the corners
    block.tap("ptap_ring", xb - 4.36, top, xb + 4.36, top + 1.0)
    block.tap("ptap_side", xb - 4.36, yb - 3.34, xb - 3.36, top)
    block.tap("ptap_side", xb + 3.36, yb - 3.34, xb + 4.36, top)
    # collector and base on vbe, emitter to the ring
    block.box(METAL[1], xb + 0.8, yb - 1.26, xb + 1.1, yb + 1.25)
    block.box(METAL[1], xb + 0.8, yb + 1.01, xb + 2.35, yb + 1.25)
    block.drop("vbe", xb + 2.2, yb + 1.13)
    block.box(METAL[2], xb - 4.0, yb - 0.3, xb - 0.8, yb + 0.3)
    block.via(xb - 3.86, yb, 1, 2)


def draw_pair(block):
    """xdiff_diode and xout_sink about their common source."""
    diode = Mos(block, "diff_diode", 20.5, Y_N, flip=True)
    sink = Mos(block, "out_sink", 25.5, Y_N)
    for mos in (diode, sink):
        mos.extend(0, Y_TAP + 0.9)
        xl, xr, bar_y = mos.bar([0], +1)
    block.box(METAL[1], diode.gate_x[0][1], bar_y - 0.15, sink.gate_x[0][0], bar_y + 0.15)
    block.box(METAL[1], diode.stripe_x[1] - 0.08, Y_N, diode.gate_x[0][0], bar_y + 0.15)
    block.drop("vdiff", 22.8, bar_y)
    block.drop("vbp", sink.stripe_x[1], Y_N + 1.25)


def draw_upper_rows(block, y_tap):
    """Start-up devices and off switches, sources up to the resistor array's strip."""
    def hang(key, x0):
        mos = Mos(block, key, x0, y_tap - 0.7 - block.sizes[key][0])
        mos.extend(0, y_tap + 0.5)
        return mos

    pin_y = y_tap - 0.95
    for x0, loop, gate, node, out in ((20.5, "a", "vr", "vsa", "gate"), (24.5, "b", "vbn", "vsb", "vpb")):
        sense = hang(f"start_{loop}_sens", x0)
        pull = hang(f"start_{loop}", x0 + 2.0)
        xl, xr, yc = sense.bar([0], -1)
        block.drop(gate, sense.finger_centre(0), yc)
        xl, xr, yc = pull.bar([0], -1)
        block.box(METAL[1], sense.stripe_x[1] - 0.08, yc - 0.15, xl, yc + 0.15)
        block.drop(node, sense.stripe_x[1], pin_y)
        block.drop(out, pull.stripe_x[1], pin_y)

    offs = [hang("off_n", 10.9 + 1.25 * i) for i in range(6)]
    for mos, net in zip(offs, ("vbn", "vbe", "vtb", "vdiff", "vsa", "vsb")):
        xl, xr, yc = mos.bar([0], -1)
        block.drop(net, mos.stripe_x[1], pin_y)
    block.horizontal(1, 10.2, offs[-1].finger_centre(0), yc)
    block.drop("en_n", 10.2, yc)
    inv = hang("off_n", 10.9 + 1.25 * 6)
    xl, xr, yc = inv.bar([0], -1)
    block.box(METAL[1], xr, yc - 0.15, inv.x0 + 1.5, yc + 0.15)
    block.drop("en", inv.x0 + 1.35, yc)
    block.drop("en_n", inv.stripe_x[1], pin_y)


# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
def draw_resistors(block, source, y_tap):
    """Seven rppd segments: dummy, a1, a2, b, a3, a4, dummy (top to bottom)."""
    block.tap("ptap_res", 0.8, y_tap, 74.5, y_tap + 1.0)
    tap_y = y_tap + 0.5
    rows = ["dummy", "a1", "a2", "b", "a3", "a4", "dummy"]
    yc = [y_tap + 1.85]
    for pitch in reversed(R_PITCHES):
        yc.insert(0, yc[0] + pitch)
    length_a, length_b = (float(DEVICES[key][1]["l"][:-1]) for key in ("res_a", "res_b"))
    x_b = X_R + (length_a - length_b) / 2
    for row, y in zip(rows, yc):
        if row == "b":
            block.put("res_b", x_b, y + 0.25, rotation=3)
        else:
            block.put("res_a", X_R, y + 0.25, rotation=3)
    left, right = X_R - 0.28, X_R + length_a + 0.28

    def head(x, row_a, row_b):
        block.box(METAL[1], x - 0.15, min(yc[row_a], yc[row_b]) - 0.23, x + 0.15, max(yc[row_a], yc[row_b]) + 0.23)

    # R_A's inner nodes, labelled so that the extraction keeps their names
    for name, x, row_a, row_b in (("ra1", right, 1, 2), ("ra2", left, 2, 4), ("ra3", right, 4, 5)):
        head(x, row_a, row_b)
        block.label(name, 1, x, yc[row_a])
    block.box(METAL[1], left - 0.15, tap_y, left + 0.15, yc[5])          # a4 and the dummy to vss
    block.box(METAL[1], right - 0.15, tap_y, right + 0.15, yc[6])
    # top dummy. The left drop goes on to the lower strip, because two vss
    # strips joined only through the substrate fail LVS.
    for x_end, x_via, y_low in ((left, 1.3, Y_TAP + 0.5), (right, 74.2, tap_y)):
        block.box(METAL[1], min(x_end, x_via) - 0.15, yc[0] - 0.23, max(x_end, x_via) + 0.15, yc[0] + 0.23)
        block.via(x_via, yc[0], 1, 2)
        block.vertical(2, x_via, y_low, yc[0])
        block.via(x_via, tap_y, 1, 2)
    # R_B from vss to xbeta_source
    b_left, b_right = x_b - 0.28, x_b + length_b + 0.28
    block.via(b_right, yc[3], 1, 2)
    block.vertical(2, b_right, tap_y, yc[3])
    block.via(b_right, tap_y, 1, 2)
    y_nbs = round((source.y0 + source.y1) / 2, 2)
    block.via(b_left, yc[3], 1, 2)
    block.vertical(2, b_left, y_nbs, yc[3])
    block.horizontal(2, b_left, source.stripe_x[1], y_nbs)
    source.stripe_via(1, y_nbs)
    # R_A's top end
    block.box(METAL[1], 0.45, yc[1] - 0.23, left + 0.15, yc[1] + 0.23)
    block.drop("vr", 0.6, yc[1])


def main():
    block = Block(make_pcells(DEVICES, "klaro_ref"))
    vdd_y = draw_ka_row(block)
    draw_p_others(block, vdd_y)

    # lower substrate strip
    block.tap("ptap", 0.8, Y_TAP, 30.2, Y_TAP + 1.0)
    block.horizontal(2, 1.5, 30.0, Y_TAP + 0.5, 0.3)
    for x in (2.0, 25.3, 29.8):
        block.via(x, Y_TAP + 0.5, 1, 2)
    block.label("vss", 2, 12.0, Y_TAP + 0.5)

    source, top_bar, right = draw_kb_column(block)
    y_tap = max(top_bar + 0.75, WELL_TOP + 0.35)
    block.box(METAL[1], right - 0.3, top_bar, right + 0.08, y_tap + 0.5)
    draw_bjt(block, gdstk.read_gds(str(KIT_GDS)))
    draw_pair(block)
    draw_upper_rows(block, y_tap)
    draw_resistors(block, source, y_tap)
    block.trunks()
    write(block, OUT)


if __name__ == "__main__":
    main()
