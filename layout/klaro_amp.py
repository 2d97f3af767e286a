#!/usr/bin/env python3
# ============================================================================
# klaro_amp.py  Layout of klaro_amp from the kit's device PCells
# ============================================================================
"""Draw klaro_amp from the kit's device PCells into build/gds/klaro_amp.gds.

Units are um, with the capacitor's lower left corner at the origin. Every
device lies under the capacitor, whose bottom plate on Metal5 is vdd.
"""

from kit_cells import CUT, METAL, NWELL, ROOT, Canvas, Mos, make_pcells, write

OUT = ROOT / "build/gds/klaro_amp.gds"

# Kit devices: key -> (PCell, parameters as the kit takes them)
DEVICES = {
    "pair": ("nmos", {"w": "6u", "l": "4u", "ng": "6"}),         # dummy, be, r, r, be, dummy
    "tail": ("nmos", {"w": "16u", "l": "4u", "ng": "2"}),        # xamp_tail, xtail_diode
    "load": ("pmos", {"w": "2u", "l": "1u", "ng": "2"}),         # xamp_load_d, xamp_load
    "switch": ("pmos", {"w": "1u", "l": "0.13u", "ng": "2"}),    # xoff_mirror, xoff_amp
    "comp": ("cmim", {"w": "50u", "l": "50u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "28u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "7.5u"}),
}

# Device origins
PAIR_X, PAIR_Y = 2.7, 16.0
TAIL_X, TAIL_Y = PAIR_X + 8.76, 5.0      # drain stripe under the pair's left tail stripe
LOAD_X, LOAD_Y = PAIR_X + 14.3, 23.0
SWITCH_X, SWITCH_Y = LOAD_X + 5.0, 23.25

# Metal3 tracks (Metal4 for vdd) and the port ends on the left edge
VSS_Y, VTB_Y, VTAIL_Y = 3.0, 4.2, 14.5
PLUS_Y, OUTPUT_Y, VMIR_Y = 18.5, 19.5, 20.5
VDD_Y = 25.5
EDGE = -2.0
TAB_X = -1.6                      # top plate's TopVia1, clear of the bottom plate


def tie(mos, fingers, k, side):
    """Join gate fingers with a poly bar and tie it to stripe k on Metal1."""
    xl, xr, yc = mos.bar(fingers, side)
    mos.extend(k, yc + 0.15 if side > 0 else yc - 0.15)
    x = mos.stripe_x[k]
    mos.canvas.box(METAL[1], min(x - 0.08, xl), yc - 0.15, max(x + 0.08, xr), yc + 0.15)


def port(canvas, name, x, y):
    """Carry a Metal3 track from x to the left edge and label it."""
    canvas.horizontal(3, EDGE, x, y)
    canvas.label(name, 3, EDGE + 0.1, y)


# ----------------------------------------------------------------------------
# Tail pair
# ----------------------------------------------------------------------------
def draw_tail(canvas):
    t = Mos(canvas, "tail", TAIL_X, TAIL_Y)
    tie(t, [0, 1], 2, +1)
    t.extend(1, VSS_Y + 0.3)

    # vtail up to the pair
    t.stripe_via(0, TAIL_Y + 4.0)
    canvas.vertical(2, t.stripe_x[0], TAIL_Y + 4.0, PAIR_Y + 0.5)
    canvas.via(t.stripe_x[0], VTAIL_Y, 2, 3)

    # vtb down to its port
    t.stripe_via(2, TAIL_Y + 4.0)
    canvas.vertical(2, t.stripe_x[2], VTB_Y, TAIL_Y + 4.0)
    canvas.via(t.stripe_x[2], VTB_Y, 2, 3)
    port(canvas, "vtb", t.stripe_x[2], VTB_Y)

    # substrate
    canvas.tap("ptap", PAIR_X - 0.7, VSS_Y - 0.5, PAIR_X + 27.3, VSS_Y + 0.5)
    canvas.via(PAIR_X - 0.2, VSS_Y, 1, 3)
    port(canvas, "vss", PAIR_X - 0.2, VSS_Y)


# ----------------------------------------------------------------------------
# Input pair: one row of 1 um fingers, xamp_in_r inside, xamp_in_be outside
# ----------------------------------------------------------------------------
def draw_pair(canvas):
    p = Mos(canvas, "pair", PAIR_X, PAIR_Y)
    y = PAIR_Y + 0.5
    for k in range(7):
        p.stripe_via(k, y)

    # dummies on the outer output stripes
    p.dummy(0, 0, +1)
    p.dummy(5, 6, +1)
    canvas.horizontal(2, p.stripe_x[0], p.stripe_x[1], y)
    canvas.horizontal(2, p.stripe_x[5], p.stripe_x[6], y)

    # sources down to the tail
    canvas.vertical(2, p.stripe_x[4], VTAIL_Y, y)
    canvas.via(p.stripe_x[4], VTAIL_Y, 2, 3)
    canvas.horizontal(3, p.stripe_x[2], p.stripe_x[4], VTAIL_Y)

    # minus gates below the row
    for f in (1, 4):
        _, _, yc = p.bar([f], -1)
        canvas.via(p.finger_centre(f), yc, 1, 3)
    port(canvas, "minus", p.finger_centre(4), yc)

    # plus gates above the row
    _, _, yc = p.bar([2, 3], +1)
    x = p.finger_centre(2)
    canvas.via(x, yc, 1, 2)
    canvas.vertical(2, x, yc, PLUS_Y)
    canvas.via(x, PLUS_Y, 2, 3)
    port(canvas, "plus", x, PLUS_Y)

    # drains up
    for k in (1, 5):
        canvas.vertical(2, p.stripe_x[k], y, OUTPUT_Y)
        canvas.via(p.stripe_x[k], OUTPUT_Y, 2, 3)
    canvas.vertical(2, p.stripe_x[3], y, VMIR_Y)
    canvas.via(p.stripe_x[3], VMIR_Y, 2, 3)
    return p.stripe_x[5], p.stripe_x[3]


# ----------------------------------------------------------------------------
# Mirror load and en switches, in one well
# ----------------------------------------------------------------------------
def draw_load(canvas, vmir_x):
    load = Mos(canvas, "load", LOAD_X, LOAD_Y)
    switch = Mos(canvas, "switch", SWITCH_X, SWITCH_Y)
    tie(load, [0, 1], 0, -1)

    # stripes 0, 1 and 2 of both are vmir, vdd and output
    for m, width in ((load, 0.3), (switch, 0.2)):     # the switch's stripes are 0.51 apart
        for k, track in ((0, VMIR_Y), (2, OUTPUT_Y)):
            m.stripe_via(k, LOAD_Y + 0.5)
            canvas.vertical(2, m.stripe_x[k], track, LOAD_Y + 0.5, width)
            canvas.via(m.stripe_x[k], track, 2, 3)
        m.extend(1, VDD_Y - 0.2)
    canvas.horizontal(3, vmir_x, switch.stripe_x[0], VMIR_Y)

    # en
    xl, _, yc = switch.bar([0, 1], -1)
    canvas.box(METAL[1], SWITCH_X - 0.75, yc - 0.15, xl, yc + 0.15)
    canvas.via(SWITCH_X - 0.55, yc, 1, 3)
    port(canvas, "en", SWITCH_X - 0.55, yc)

    # well, tap and the bottom plate
    canvas.tap("ntap", LOAD_X - 0.5, VDD_Y - 0.5, LOAD_X + 7.0, VDD_Y + 0.5)
    canvas.box(NWELL, LOAD_X - 0.8, LOAD_Y - 1.0, LOAD_X + 7.4, VDD_Y + 0.9)
    canvas.via(LOAD_X, VDD_Y, 1, 4)
    canvas.horizontal(4, -0.3, LOAD_X, VDD_Y)
    canvas.via(-0.3, VDD_Y, 4, 5)
    canvas.label("vdd", 4, 0.5, VDD_Y)


# ----------------------------------------------------------------------------
# Compensation capacitor over the devices
# ----------------------------------------------------------------------------
def draw_comp(canvas, output_x):
    canvas.put("comp", 0, 0)
    canvas.horizontal(3, TAB_X, output_x, OUTPUT_Y)

    # The top plate leaves on a TopMetal1 tab at the left edge, which stays
    # in place whatever the capacitor's width.
    canvas.via(TAB_X, OUTPUT_Y, 3, 5)
    canvas.box(METAL[5], TAB_X - 0.31, OUTPUT_Y - 0.5, TAB_X + 0.31, OUTPUT_Y + 0.5)
    canvas.square(CUT[5], TAB_X, OUTPUT_Y, 0.42)
    canvas.box(METAL[6], TAB_X - 0.82, OUTPUT_Y - 0.82, 1.0, OUTPUT_Y + 0.82)
    canvas.label("output", 3, TAB_X + 0.6, OUTPUT_Y)


def main():
    pcells = make_pcells(DEVICES, "klaro_amp")
    canvas = Canvas("klaro_amp", pcells, DEVICES)
    draw_tail(canvas)
    output_x, vmir_x = draw_pair(canvas)
    draw_load(canvas, vmir_x)
    draw_comp(canvas, output_x)
    write(canvas, OUT)


if __name__ == "__main__":
    main()
