#!/usr/bin/env python3
# ============================================================================
# klaro_core.py  Layout of klaro_core from the kit's device PCells
# ============================================================================
"""Draw klaro_core from the kit's device PCells into build/gds/klaro_core.gds.

Units are um, and x = 0 is the axis of symmetry.
"""

import math

import gdstk

from kit_cells import CUT, METAL, NWELL, POLY, ROOT, Canvas, Mos, make_pcells, write

OUT = ROOT / "build/gds/klaro_core.gds"

# Kit devices: key -> (PCell, parameters as the kit takes them)
DEVICES = {
    "tail": ("pmos", {"w": "90u", "l": "2u", "ng": "18"}),      # 16 fingers of 5 um and two dummies
    "pair": ("pmos", {"w": "60u", "l": "2u", "ng": "12"}),      # one row: 10 fingers and two dummies
    "unit": ("pmos", {"w": "0.5u", "l": "20u", "ng": "1"}),     # trim DAC unit finger
    "steer": ("pmos", {"w": "1u", "l": "0.5u", "ng": "1"}),
    "invp": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "invn": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "ringp": ("pmos", {"w": "40u", "l": "0.5u", "ng": "8"}),
    "ringn": ("nmos", {"w": "10u", "l": "1u", "ng": "2"}),
    "load": ("nmos", {"w": "4u", "l": "2u", "ng": "1"}),         # restorer input replica
    "cap": ("cmim", {"w": "10u", "l": "10u"}),
    "ntap_tail": ("ntap1", {"w": "1u", "l": "47u"}),
    "ntap_pair": ("ntap1", {"w": "1u", "l": "11u"}),
    "ntap_dac": ("ntap1", {"w": "1u", "l": "139u"}),
    "ntap_inv": ("ntap1", {"w": "1u", "l": "14u"}),
    "ntap_ring": ("ntap1", {"w": "1u", "l": "61.5u"}),
    "ptap_ring": ("ptap1", {"w": "1u", "l": "61.5u"}),
    "ptap_inv": ("ptap1", {"w": "1u", "l": "14u"}),
}


# ----------------------------------------------------------------------------
# Tail and input pair (centre)
# ----------------------------------------------------------------------------
X_RAIL, X_VDD, X_TAIL, X_GATE = 19.0, 23.0, 9.52, 14.9   # vertical trunks on Metal3, mirrored about x = 0


def draw_tail(canvas):
    y0 = 15.6
    t = Mos(canvas, "tail", -21.57, y0)
    for k in range(19):  # outer stripes and odd stripes are vdd; even inner ones the tail node
        t.stripe_via(k, y0 + (3.5 if k % 2 == 0 and 0 < k < 18 else 1.0))
    canvas.horizontal(2, -X_VDD, X_VDD, y0 + 1.0, 0.5)
    canvas.horizontal(2, t.stripe_x[2], t.stripe_x[16], y0 + 3.5, 0.5)
    t.dummy(0, 0, +1)
    t.dummy(17, 18, +1)
    xl, xr, yc = t.bar(range(1, 17), +1)
    canvas.horizontal(2, xl + 0.15, xr - 0.15, yc)
    for k in range(2, 17, 2):
        canvas.via(t.stripe_x[k], yc, 1, 2)
    canvas.via(0, yc, 2, 3)
    canvas.label("vbp", 2, 0, yc)
    canvas.label("vdd", 2, 0, y0 + 1.0)
    canvas.tap("ntap_tail", -23.5, y0 + 6.2, 23.5, y0 + 7.2)
    canvas.box(NWELL, -24.5, y0 - 0.5, 24.5, y0 + 7.7)
    for x in (-X_VDD, X_VDD):
        canvas.via(x, y0 + 6.7, 1, 3)
        canvas.via(x, y0 + 1.0, 2, 3)
        canvas.vertical(3, x, y0 + 6.7, DAC_TOP + 0.5)
    for x in (-X_TAIL, X_TAIL):
        canvas.via(x, y0 + 3.5, 2, 3)
    return yc


def draw_pair(canvas):
    """Rows of 12 fingers, the second turned by 180 degrees: A (xpair_p) and B (xpair_n) in common centroid."""
    nets = {0: "p", 1: "p", 3: "n", 5: "p", 7: "n", 9: "p", 11: "n", 12: "n"}  # other stripes are the tail node
    groups = {"vref": [[1], [4, 5], [8, 9]], "vin": [[2, 3], [6, 7], [10]]}   # fingers, 0-based
    rows = [  # (active y, flipped, gate side, {gate net: track y}, {strap net: y})
        (6.0, False, +1, {"vref": 12.05, "vin": 12.75}, {"p": 6.9, "n": 8.5, "t": 10.1}),
        (0.0, True, -1, {"vin": -1.05, "vref": -1.75}, {"n": 4.1, "p": 2.5, "t": 0.9}),
    ]
    for y0, flip, side, tracks, straps in rows:
        r = Mos(canvas, "pair", -14.43, y0, flip)
        for k in range(13):
            r.stripe_via(k, straps[nets.get(k, "t")])
        xs = {net: [r.stripe_x[k] for k in range(13) if nets.get(k, "t") == net] for net in "pn"}
        canvas.horizontal(2, -X_RAIL, max(xs["p"]), straps["p"], 0.5)
        canvas.horizontal(2, min(xs["n"]), X_RAIL, straps["n"], 0.5)
        canvas.horizontal(2, -15.93, 15.93, straps["t"], 0.5)
        for x in (-15.93, 15.93):
            canvas.via(x, straps["t"], 1, 2)
        for x in (-X_TAIL, X_TAIL):
            canvas.via(x, straps["t"], 2, 3)
        canvas.via(-X_RAIL, straps["p"], 2, 3)
        canvas.via(X_RAIL, straps["n"], 2, 3)
        r.dummy(0, 0, side)
        r.dummy(11, 12, side)
        for net, y in tracks.items():
            canvas.horizontal(2, -X_GATE - 0.15, X_GATE + 0.15, y)
            for fingers in groups[net]:
                xl, xr, yc = r.bar(fingers, side)
                x = sum(r.finger_centre(f) for f in fingers) / len(fingers)
                canvas.box(METAL[1], x - 0.145, yc, x + 0.145, y)
                canvas.via(x, y, 1, 2)
    canvas.tap("ntap_pair", -16.43, 0, -15.43, 11)
    canvas.tap("ntap_pair", 15.43, 0, 16.43, 11)
    canvas.box(NWELL, -17.0, -0.6, 17.0, 11.6)
    for x, ya, yb, net in ((-X_GATE, -1.75, 12.05, "vref"), (X_GATE, -1.05, 12.75, "vin")):
        canvas.via(x, ya, 2, 3)
        canvas.via(x, yb, 2, 3)
        canvas.vertical(3, x, ya, yb)
        canvas.label(net, 2, x, yb)
    for x in (-X_TAIL, X_TAIL):
        canvas.vertical(3, x, 0.9, 19.1)


# ----------------------------------------------------------------------------
# Rings: ring_p drawn in its own cell, ring_n is its mirror image
# ----------------------------------------------------------------------------
RING_X, RING_Y, STAGE = -91.0, -2.0, 12.5   # ring_p's origin and stage pitch
TRACK_A, TRACK_B = 8.05, 8.75                 # ring-local heights of the node chain and of p5's return


def draw_ring(pcells):
    canvas = Canvas("klaro_ring", pcells, DEVICES)
    for k in range(5):
        x = k * STAGE
        n = Mos(canvas, "ringn", x + 0.6, 2.0)
        p = Mos(canvas, "ringp", x + 0.6, 9.6)
        n.bar([0, 1], +1)
        p.bar(range(8), -1)
        canvas.box(METAL[1], x + 1.0, 7.18, x + 1.3, 9.42)                 # input: both gates
        canvas.via(x + 1.15, TRACK_B if k == 0 else TRACK_A, 1, 2)
        for j in (0, 2):
            n.extend(j, 0.9)
        for j in range(0, 9, 2):
            p.extend(j, 15.75)
        n.stripe_via(1, 4.5)
        for j in (1, 3, 5, 7):
            p.stripe_via(j, 11.0)
        canvas.horizontal(2, n.stripe_x[1], x + 9.5, 4.5, 0.5)
        canvas.horizontal(2, p.stripe_x[1], x + 9.5, 11.0, 0.5)
        # node k + 1: drains on Metal3, on to the next stage and up to the capacitor's top plate
        xn = x + 9.5
        track = TRACK_A if k < 4 else TRACK_B
        for y in (4.5, 11.0, track):
            canvas.via(xn, y, 2, 3)
        canvas.vertical(3, xn, 3.45, 11.0)
        if k < 4:
            canvas.horizontal(2, x + 6.0, x + STAGE + 1.15, TRACK_A)
        else:
            canvas.horizontal(2, 1.15, xn, TRACK_B)
        if k < 3:
            d = Mos(canvas, "load", x + 5.0, 3.0)
            xl, xr, yc = d.bar([0], +1)
            canvas.box(METAL[1], d.finger_centre(0) - 0.145, yc, d.finger_centre(0) + 0.145, TRACK_A)
            canvas.via(d.finger_centre(0), TRACK_A, 1, 2)
            d.extend(0, 0.9)
            d.extend(1, 0.9)
        # up to the top plate: a Metal5 island under the plate's edge, TopVia1, a TopMetal1 tab
        canvas.via(xn, 3.45, 3, 5)
        canvas.box(METAL[5], xn - 0.31, 3.2, xn + 0.31, 4.87)
        canvas.square(CUT[5], xn, 4.35, 0.42)
        canvas.box(METAL[6], xn - 0.82, 3.72, xn + 0.82, 6.0)
        canvas.put("cap", x + 1.25, 5.9)        # over the stage's own inverter
        if k < 4:  # bottom plates: one Metal5 sheet, down to the vss tap strip between stages
            xb = x + STAGE
            canvas.box(METAL[5], xb - 0.65, 5.3, xb + 0.65, 16.5)
            canvas.via(xb, 0.5, 1, 3)
            canvas.vertical(3, xb, 0.5, 12.0)
            canvas.via(xb, 12.0, 3, 5)
    canvas.tap("ptap_ring", 0.5, 0, 62.0, 1.0)
    canvas.tap("ntap_ring", 0.5, 15.6, 62.0, 16.6)
    canvas.box(NWELL, 0, 9.0, 62.5, 17.1)
    canvas.horizontal(2, -1.5, 62.5, 0.5, 0.5)                                     # vss
    canvas.horizontal(2, 0.5, -RING_X - X_RAIL, 16.1, 0.5)                         # rail
    for x in (1.0, 61.5):
        canvas.via(x, 0.5, 1, 2)
    for x in (1.0, 20.0, 40.0, 61.5):
        canvas.via(x, 16.1, 1, 2)
    return canvas.cell


def place_rings(canvas, ring):
    canvas.cell.add(gdstk.Reference(ring, (RING_X, RING_Y)))
    canvas.cell.add(gdstk.Reference(ring, (-RING_X, RING_Y), rotation=math.pi, x_reflection=True))
    for s, name in ((-1, "p"), (1, "n")):
        canvas.label(name + "4", 2, -s * (RING_X + 3 * STAGE + 11.0), RING_Y + TRACK_A)
        canvas.label(name + "5", 2, -s * (RING_X + 2 * STAGE + 4.0), RING_Y + TRACK_B)
        canvas.via(s * X_RAIL, RING_Y + 16.1, 2, 3)
        canvas.via(s * 92.5, RING_Y + 0.5, 2, 3)
        canvas.vertical(3, s * 92.5, RING_Y + 0.5, VSS_Y)
        canvas.via(s * 92.5, VSS_Y, 2, 3)
        canvas.vertical(3, s * X_RAIL, RING_Y + 16.1, SWITCH_Y + 0.5)


# ----------------------------------------------------------------------------
# Trim DAC: 4 x 8 unit array (columns 1 to 4, rows 1 to 8) inside a ring of dummy units
# ----------------------------------------------------------------------------
PITCH = 1.1                                  # unit rows; the units' pSD edges then meet
DAC_Y = -17.0                                # row 0
DAC_TOP = DAC_Y + 9 * PITCH + 1.5            # lower edge of the top tap strip
VBP_Y = DAC_Y + 4.5 * PITCH + 0.25           # the vbp contacts, between rows 4 and 5
COLS = [-68.94, -47.26, -21.18, 0.5, 26.58, 48.26]   # left ends of the unit columns


# Bits of the other cells, in pairs about the array's centre (i, j) and (3 - i, 7 - j); None is the array's dummy
ODD_CELLS = {(1, 0): 3, (2, 7): 3, (0, 1): 3, (3, 6): 3, (2, 1): 3, (1, 6): 3, (3, 2): 3, (0, 5): 3,
             (1, 2): 2, (2, 5): 2, (0, 3): 2, (3, 4): 2, (2, 3): 1, (1, 4): 1, (3, 0): 0, (0, 7): None}


def dac_bit(i, j):
    """Bit of array unit (column i, row j): bit 4 on the even checkerboard, the others in ODD_CELLS."""
    return 4 if (i + j) % 2 == 0 else ODD_CELLS[i, j]


def draw_dac(canvas):
    yr = [DAC_Y + PITCH * r for r in range(10)]
    units = {(c, r): Mos(canvas, "unit", COLS[c], yr[r]) for c in range(6) for r in range(10)}
    top, bottom = DAC_TOP, DAC_Y - 1.0         # tap strips: bottom edge of the top one, top edge of the bottom one
    canvas.tap("ntap_dac", -69.5, top, 69.5, top + 1.0)
    canvas.tap("ntap_dac", -69.5, bottom - 1.0, 69.5, bottom)
    canvas.box(NWELL, -70.2, bottom - 1.5, 70.2, top + 1.5)
    m1_top, m1_bottom = top + 0.08, bottom - 0.08
    for x in (COLS[0] + 0.15, COLS[5] + 20.53):
        canvas.box(METAL[1], x - 0.08, m1_bottom, x + 0.08, m1_top)
    for c in (0, 2, 4):   # vdd bars over the facing source stripes
        canvas.box(METAL[1], COLS[c] + 20.45, m1_bottom, COLS[c + 1] + 0.23, m1_top)
    # gates: vbp sheets over columns 1 to 4; every dummy's own poly tied to vdd
    for c in range(6):
        u_lo, u_hi = units[c, 0], units[c, 9]
        px = (u_lo.gate_x[0][0], u_lo.gate_x[0][1])
        if c in (0, 5):
            canvas.box(POLY, px[0], u_lo.y0 - 0.18, px[1], u_hi.y1 + 0.18)
        else:
            hi = 7 if c == 1 else 8
            canvas.box(POLY, px[0], units[c, 1].y0 - 0.18, px[1], units[c, hi].y1 + 0.18)
            if c == 1:  # the array's own dummy shares the corner unit's poly
                canvas.box(POLY, px[0], units[c, 8].y0 - 0.18, px[1], u_hi.y1 + 0.18)
            xm, ym = (px[0] + px[1]) / 2, VBP_Y
            for dx in (-6, 0, 6):
                canvas.contact(xm + dx, ym)
            canvas.box(METAL[1], xm - 6.15, ym - 0.15, xm + 6.15, ym + 0.15)
            canvas.via(xm, ym, 1, 4)
            canvas.box(POLY, xm - 0.15, u_lo.y0 - 0.37, xm + 0.15, u_lo.y0 - 0.07)
            canvas.contact(xm, u_lo.y0 - 0.22)
            canvas.box(METAL[1], xm - 0.15, u_lo.y0 - 0.13, xm + 0.15, m1_bottom)
        xm = (px[0] + px[1]) / 2
        canvas.box(POLY, xm - 0.15, u_hi.y1 + 0.07, xm + 0.15, u_hi.y1 + 0.37)
        canvas.contact(xm, u_hi.y1 + 0.22)
        canvas.box(METAL[1], xm - 0.15, u_hi.y1 + 0.13, xm + 0.15, m1_top)
        for r in (0, 9):
            for k in (0, 1):
                units[c, r].extend(k, m1_bottom if r == 0 else m1_top)
    canvas.horizontal(4, COLS[1] + 10.34, COLS[4] + 10.34, VBP_Y)
    canvas.via(0, VBP_Y, 3, 4)
    # drains: Metal1 stubs to Metal2 tracks in the two channels, one set of tracks for each side
    tracks = {}
    for xa, left, right in ((COLS[2] - 5.4, 0, 1), (COLS[4] - 5.4, 2, 3)):
        for side, i in enumerate((left, right)):
            bits = sorted({dac_bit(i, j) for j in range(8)} - {None}, reverse=True)
            for j in range(8):
                bit = dac_bit(i, j)
                u = units[i + 1, j + 1]
                k = 1 if side == 0 else 0
                if bit is None:     # the array's dummy: its drain to the vdd stripe above
                    canvas.box(METAL[1], u.stripe_x[k] - 0.08, u.y0, u.stripe_x[k] + 0.08, units[i + 1, 9].y1)
                    continue
                xt = xa + 0.6 + 0.6 * (bits.index(bit) + 4 * side)
                y = u.y0 + 0.25
                canvas.box(METAL[1], min(u.stripe_x[k], xt), y - 0.1, max(u.stripe_x[k], xt), y + 0.1)
                canvas.via(xt, y, 1, 2)
                tracks.setdefault(bit, {}).setdefault(xt, []).append(y)
    for bit, columns in tracks.items():
        yj = join_y(bit)
        for xt, ys in columns.items():
            canvas.vertical(2, xt, max(ys), yj)
            canvas.via(xt, yj, 2, 4, end=0.3)
        xs = [*columns, steer_x(bit) - 0.44, 0.44 - steer_x(bit)]
        canvas.horizontal(4, min(xs), max(xs), yj)
    for x in (-X_VDD, X_VDD):
        canvas.via(x, top + 0.5, 1, 3)


def join_y(bit):
    return DAC_Y - 3.0 - 0.6 * bit


# ----------------------------------------------------------------------------
# Steering switches, complement inverters, trim ports
# ----------------------------------------------------------------------------
SWITCH_Y = -25.5
VSS_Y = -34.5


def steer_x(bit):
    return 3.0 + 2.5 * bit


def draw_switches(canvas):
    for s, rail in ((-1, "p"), (1, "n")):
        canvas.horizontal(2, s * X_RAIL, s * (steer_x(0) + 0.44), SWITCH_Y + 0.5, 0.4)
        canvas.via(s * X_RAIL, SWITCH_Y + 0.5, 2, 3)
    for bit in range(5):
        a = steer_x(bit)
        level = -26.7 - 0.6 * bit
        for s in (-1, 1):
            m = Mos(canvas, "steer", s * a - 0.59, SWITCH_Y)
            out, inner = (0, 1) if s < 0 else (1, 0)            # rail stripe outside, dac stripe inside
            m.stripe_via(out, SWITCH_Y + 0.5)
            m.extend(inner, join_y(bit))
            canvas.via(m.stripe_x[inner], join_y(bit), 1, 4, end=0.3)
            m.bar([0], -1)
            xg = s * (a + 0.45)
            canvas.box(METAL[1], min(xg - 0.15, s * a - 0.25), SWITCH_Y - 0.48, max(xg + 0.15, s * a + 0.25), SWITCH_Y - 0.18)
            canvas.via(xg, SWITCH_Y - 0.33, 1, 3)
        # trim k: port on the bottom edge, gate of steer_n k, input of inverter k (left, under steer_p k)
        canvas.vertical(3, a + 0.45, SWITCH_Y - 0.33, VSS_Y - 1.0)
        canvas.via(a + 0.45, level, 2, 3)
        canvas.horizontal(2, -a + 0.6, a + 0.45, level)
        canvas.label(f"trim{bit}", 3, a + 0.45, VSS_Y - 0.9)
        xi = -a - 0.6
        p = Mos(canvas, "invp", xi, -31.6)
        n = Mos(canvas, "invn", xi, -33.6)
        p.bar([0], -1)
        n.bar([0], +1)
        canvas.box(METAL[1], xi + 0.255, -32.82, xi + 0.555, -32.08)
        canvas.box(METAL[1], xi + 0.255, -32.6, xi + 1.35, -32.3)
        canvas.via(xi + 1.2, -32.45, 1, 3)
        canvas.vertical(3, xi + 1.2, -32.45, level)
        canvas.via(xi + 1.2, level, 2, 3)
        p.extend(1, -29.7)
        n.extend(1, -34.5)
        for y in (-31.45, -33.45):                                   # drains, with pads for the area rule
            canvas.box(METAL[1], xi - 0.2, y - 0.145, xi + 0.255, y + 0.145)
            canvas.via(xi + 0.15, y, 1, 2)
        canvas.box(METAL[2], xi, -33.6, xi + 0.3, -31.3)
        canvas.via(xi + 0.15, -32.45, 2, 3)
        canvas.vertical(3, xi + 0.15, -32.45, SWITCH_Y - 0.33)               # trimb k to steer_p k
    canvas.tap("ntap_inv", -16.0, -30.6, -2.0, -29.6)
    canvas.tap("ptap_inv", -16.0, -35.0, -2.0, -34.0)
    canvas.via(-15.5, -30.1, 1, 3)
    canvas.vertical(3, -15.5, -30.1, DAC_Y - 1.5)
    canvas.via(-15.5, DAC_Y - 1.5, 1, 3)
    canvas.box(NWELL, -16.5, DAC_Y - 2.5, 16.5, SWITCH_Y - 0.7)
    canvas.box(NWELL, -16.5, DAC_Y - 2.5, -1.4, -32.2)
    canvas.horizontal(2, -92.5, 92.5, VSS_Y, 0.5)
    for x in (-15.0, -9.0, -3.0):
        canvas.via(x, VSS_Y, 1, 2)
    canvas.label("vss", 2, 0, VSS_Y)


def main():
    pcells = make_pcells(DEVICES, "klaro_core")
    canvas = Canvas("klaro_core", pcells, DEVICES)
    vbp = draw_tail(canvas)
    canvas.vertical(3, 0, vbp, VBP_Y)                                   # vbp from the tail's gates to the DAC's
    draw_pair(canvas)
    place_rings(canvas, draw_ring(pcells))
    draw_dac(canvas)
    draw_switches(canvas)
    write(canvas, OUT)


if __name__ == "__main__":
    main()
