#!/usr/bin/env python3
"""Layout of colrail_pass, the self-cascode pass device: python3 layout/colrail_pass.py OUTDIR,
or --png GDS PNG with KLayout's Python."""
import os
import sys

from kit import (CAPM, CUT, DIFF, LABEL, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC,
                 NSDM, NWELL, NWELL_ENCLOSURE, NWELL_SPACE, PIN, POLY, POLYRES, PSDM, RPM, SHEET,
                 TAP, TAP_WIDTH, VIA1, VIA2, VIA3, snap)

shapes = []
labels = []


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes.append((layer, x0, y0, x1, y1))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box; returns their number."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))

    def places(a, b):
        count = max(1, int((b - a + space + 1e-9) // (size + space)))
        start = snap(a + (b - a - count * size - (count - 1) * space) / 2)
        return [start + i * (size + space) for i in range(count)]
    xs, ys = places(x0, x1), places(y0, y1)
    for x in xs:
        for y in ys:
            box(layer, x, y, x + size, y + size)
    return len(xs) * len(ys)


def label(layer, net, x0, y0, x1, y1):
    box(PIN[layer], x0, y0, x1, y1)
    labels.append((LABEL[layer], net, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))


def via1(x, y):
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(x, y):
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# source and drain contacts
def contacts(x, y0, w, low=None, high=None):
    """Licons, li and mcons over a source or drain of height w, met1 stretched to low and
    high if given; returns the licon and mcon counts."""
    rows = max(1, int((w - 0.12 + 0.17 + 1e-9) // 0.34))
    span = rows * 0.34 - 0.17
    ys = snap(y0 + (w - span) / 2)
    for i in range(rows):
        box(LICON, x - 0.085, ys + i * 0.34, x + 0.085, ys + i * 0.34 + 0.17)
    box(LI, x - 0.085, ys - 0.08, x + 0.085, ys + span + 0.08)
    mrows = max(1, int((span + 0.19 + 1e-9) // 0.36))
    mspan = mrows * 0.36 - 0.19
    mys = snap(ys + (span - mspan) / 2)
    for i in range(mrows):
        box(MCON, x - 0.085, mys + i * 0.36, x + 0.085, mys + i * 0.36 + 0.17)
    bottom, top = mys - 0.06, mys + mspan + 0.06
    box(MET1, x - 0.13, min(bottom, low if low is not None else bottom),
        x + 0.13, max(top, high if high is not None else top))
    return rows, mrows


class Pin:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, snap(x), snap(y), up


# small devices: gates left to right, contact heads below the diffusion
def island(x0, y0, w, l, strips, gates, pins):
    pitch = l + 0.28
    gx = [snap(x0 + 0.29 + k * pitch) for k in range(len(gates))]
    x1 = snap(gx[-1] + l + 0.29)
    box(DIFF, x0, y0, x1, y0 + w)
    centres = [gx[0] - 0.14] + [g + l + 0.14 for g in gx]
    for sx, net in zip(centres, strips):
        contacts(sx, y0, w)
        rows = max(1, int((w - 0.12 + 0.17 + 1e-9) // 0.34))
        span = rows * 0.34 - 0.17
        mrows = max(1, int((span + 0.19 + 1e-9) // 0.36))
        mys = snap(y0 + (w - span) / 2 + (span - mrows * 0.36 + 0.19) / 2)
        pins.append(Pin(net, sx, mys - 0.06, True))
    for g, net in zip(gx, gates):
        cx = g + l / 2
        top = y0 - 0.17
        box(POLY, g, y0 - 0.5, g + l, y0 + w + 0.13)
        box(LICON, cx - 0.085, top - 0.25, cx + 0.085, top - 0.08)
        box(MCON, cx - 0.085, top - 0.25, cx + 0.085, top - 0.08)
        box(LI, cx - 0.085, top - 0.33, cx + 0.085, top)
        box(MET1, cx - 0.13, top - 0.31, cx + 0.13, top - 0.02)
        pins.append(Pin(net, cx, top - 0.02, False))
    box(NPC, x0, y0 - 1.14, x1, y0 - 0.15)
    return x1


def tap_strip(x0, y, x1, implant, net, pins):
    box(TAP, x0, y, x1, y + 0.41)
    box(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    cuts(LICON, x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29, 0.17, 0.17)
    box(LI, x0, y + 0.12, x1, y + 0.29)
    box(MCON, x0 + 0.215, y + 0.12, x0 + 0.385, y + 0.29)
    box(MET1, x0 + 0.17, y + 0.06, x0 + 0.43, y + 0.35)
    pins.append(Pin(net, x0 + 0.3, y + 0.06, True))


def block(x0, y0, items, pins, well=None, lvt=False):
    """Islands in a row with a tap strip above; well is the n-well's net, or None for the
    substrate. items are (w, l, strips, gates)."""
    x = first = x0 + 0.8
    for w, l, strips, gates in items:
        x = island(x, y0, w, l, strips, gates, pins) + 0.6
    last = x - 0.6
    wmax = max(item[0] for item in items)
    box(PSDM if well else NSDM, first - 0.125, y0 - 0.125, last + 0.125, y0 + wmax + 0.125)
    if lvt:
        box(LVTN, first - 0.1, y0 - 0.3, last + 0.1, y0 + wmax + 0.3)
    yt = y0 + wmax + 0.5
    tap_strip(x0, yt, last, NSDM if well else PSDM, well or "vss", pins)
    if well:
        box(NWELL, x0 - 0.3, y0 - 0.3, last + 0.3, yt + 0.71)
    return yt + 0.41


def tap_ring(x0, y0, x1, y1, implant, gaps=None):
    """Tap ring with met1 all round, its inner edge the box given. The met1 is left out over
    the x ranges in gaps ("bottom", "top"), where wires cross on met1."""
    gaps = gaps or {}
    width = TAP_WIDTH
    a0, b0, a1, b1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = ((a0, b0, a1, y0), (a0, y1, a1, b1), (a0, y0, x0, y1), (x1, y0, a1, y1))
    for rx0, ry0, rx1, ry1 in sides:
        box(TAP, rx0, ry0, rx1, ry1)
        box(implant, rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
    box(LI, a0 + 0.12, b0 + 0.12, a1 - 0.12, y0 - 0.12)
    box(LI, a0 + 0.12, y1 + 0.12, a1 - 0.12, b1 - 0.12)
    box(LI, a0 + 0.12, b0 + 0.12, x0 - 0.12, b1 - 0.12)
    box(LI, x1 + 0.12, b0 + 0.12, a1 - 0.12, b1 - 0.12)
    margin = (width - 0.17) / 2
    cuts(LICON, a0 + margin + 0.3, b0 + margin, a1 - margin - 0.3, y0 - margin, 0.17, 0.17)
    cuts(LICON, a0 + margin + 0.3, y1 + margin, a1 - margin - 0.3, b1 - margin, 0.17, 0.17)
    cuts(LICON, a0 + margin, y0 + 0.3, x0 - margin, y1 - 0.3, 0.17, 0.17)
    cuts(LICON, x1 + margin, y0 + 0.3, a1 - margin, y1 - 0.3, 0.17, 0.17)
    for name, (rx0, ry0, rx1, ry1) in zip(("bottom", "top", "left", "right"), sides):
        spans = [(rx0, rx1)]
        for g0, g1 in gaps.get(name, ()):
            spans = [(s0, g0) for s0, s1 in spans if s0 < g0] + [(g1, s1) for s0, s1 in spans
                                                                 if s1 > g1]
        for s0, s1 in spans:
            box(MET1, s0, ry0, s1, ry1)
            cuts(MCON, s0 + 0.12, ry0 + 0.12, s1 - 0.12, ry1 - 0.12, 0.17, 0.19)
    return a0, b0, a1, b1


# pass array: 80 fingers, the centre islands, 80 fingers
L, W, FINGERS = 0.15, 5.0, 80
PITCH = L + 0.28
ISLAND = snap(0.58 + FINGERS * L + (FINGERS - 1) * 0.28)
CENTRE_GAP = 0.8

X_RING0 = 2.6                       # inner edge of both well rings
X_GATE_LEFT = 5.0
X_LEFT = 5.9
X_SENSE = snap(X_LEFT + ISLAND + CENTRE_GAP)
X_AUX = snap(X_SENSE + 0.73 + CENTRE_GAP)
X_RIGHT = snap(X_AUX + 0.73 + CENTRE_GAP)
X_END = snap(X_RIGHT + ISLAND)
X_GATE_RIGHT = snap(X_END + 0.94)
X_RING1 = snap(X_END + 1.64)
COLUMNS = [X_SENSE + 0.15, X_SENSE + 0.58, X_AUX + 0.15, X_AUX + 0.58]
GAP = (snap(COLUMNS[0] - 0.45), snap(COLUMNS[-1] + 0.45))

Y_VIN = 5.0
Y_VBP = 15.1

# met2 straps over each row, lower and upper half
LOWER = (0.2, 2.35)
UPPER = (2.65, 4.8)


def pass_row(y0, nets, column_tops):
    """One row of the array. nets: (lower strap net, upper strap net) for the pass fingers,
    the sense island's two strips, the small device's two strips. column_tops: met1 end of
    each strip that leaves the row upwards, by x. Returns contact counts of the pass fingers."""
    (low_net, high_net), sense, small = nets
    strips = []
    for x0 in (X_LEFT, X_RIGHT):
        box(DIFF, x0, y0, x0 + ISLAND, y0 + W)
        for k in range(FINGERS):
            g = x0 + 0.29 + k * PITCH
            box(POLY, g, y0 - 0.22, g + L, y0 + W + 0.22)
        for k in range(FINGERS + 1):
            strips.append((x0 + 0.15 + k * PITCH, low_net if k % 2 == 0 else high_net, W, True))
    for x0, pair, w in ((X_SENSE, sense, W), (X_AUX, small, 0.63)):
        box(DIFF, x0, y0, x0 + 0.73, y0 + w)
        box(POLY, x0 + 0.29, y0 - 0.22, x0 + 0.29 + L, y0 + W + 0.22)
        strips += [(x0 + 0.15, pair[0], w, False), (x0 + 0.58, pair[1], w, False)]
    box(PSDM, X_LEFT - 0.125, y0 - 0.125, X_END + 0.125, y0 + W + 0.125)

    counts = {net: {"strips": 0, "licon": 0, "mcon": 0, "via1": 0} for net in (low_net, high_net)}
    for x, net, w, finger in strips:
        top = column_tops.get(snap(x))
        bottom = y0 + 0.17 if w < W else None
        if net == low_net and w < W:
            top = y0 + LOWER[1] - 0.05
        rows, mrows = contacts(x, y0, w, bottom, top)
        if net not in counts:
            continue
        half = LOWER if net == low_net else UPPER
        vias = cuts(VIA1, x - 0.075, y0 + half[0] + 0.1, x + 0.075, y0 + half[1] - 0.1, 0.15, 0.17)
        if finger:
            for key, value in (("strips", 1), ("licon", rows), ("mcon", mrows), ("via1", vias)):
                counts[net][key] += value

    # straps and via2 onto the plates above
    for net, (lo, hi) in ((low_net, LOWER), (high_net, UPPER)):
        box(MET2, X_LEFT, y0 + lo, X_END, y0 + hi)
        counts[net]["via2"] = cuts(VIA2, X_LEFT + 0.1, y0 + lo + 0.15, X_END - 0.1,
                                   y0 + hi - 0.15, 0.2, 0.2)

    # gate bars above and below, on poly, li and met1, met1 open over the centre columns
    for edge, side in ((y0, -1), (y0 + W, 1)):
        near, far = edge + side * 0.22, edge + side * 0.55
        box(POLY, X_LEFT - 0.3, near, X_END + 0.3, far)
        box(LI, X_LEFT - 0.3, near, X_END + 0.3, far)
        cuts(LICON, X_LEFT - 0.25, edge + side * 0.3, X_END + 0.25, edge + side * 0.47, 0.17, 0.17)
        box(NPC, X_LEFT - 0.4, edge + side * 0.2, X_END + 0.4, edge + side * 0.57)
        outer = edge + side * 1.0
        for m0, m1 in ((X_GATE_LEFT - 0.3, GAP[0]), (GAP[1], X_GATE_RIGHT + 0.3)):
            box(MET1, m0, edge + side * 0.235, m1, outer)
            cuts(MCON, max(m0, X_LEFT - 0.3) + 0.1, edge + side * 0.3,
                 min(m1, X_END + 0.3) - 0.1, edge + side * 0.47, 0.17, 0.19)
        for x in (X_GATE_LEFT, X_GATE_RIGHT):
            via1(x, edge + side * 0.45)
            via1(x, edge + side * 0.8)
    return counts


def resistance_to_fingers(counts, plate_squares, width):
    """Ohm from a plate edge down to the diffusion of the strips given, all in parallel.
    The met1 path is a quarter of the finger along each strip, and the li path one square
    above each licon."""
    strips, licons, mcons = counts["strips"], counts["licon"], counts["mcon"]
    parts = {
        "met3 plate": SHEET["met3"] * plate_squares,
        "via2": CUT["via2"] / counts["via2"],
        "met2 strap": SHEET["met2"] * (LOWER[1] - LOWER[0]) / 2 / width,
        "via1": CUT["via1"] / counts["via1"],
        "met1 strip": SHEET["met1"] * (W / 4) / 0.26 / strips,
        "mcon": CUT["mcon"] / mcons,
        "li": SHEET["li"] / licons,
        "licon": CUT["licon_pdiff"] / licons,
    }
    return parts


def resistor(x0, y0, length):
    """res_high_po of w = 1, lying along y, heads as the OTA's units have them."""
    head = 2.08
    y1 = y0 + length + 2 * head
    box(POLY, x0, y0, x0 + 1.0, y1)
    box(POLYRES, x0, y0 + head, x0 + 1.0, y1 - head)
    box(RPM, x0 - 0.4, y0 - 0.2, x0 + 1.4, y1 + 0.2)
    box(PSDM, x0 - 0.11, y0 - 0.11, x0 + 1.11, y1 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, x0 + 1.095, y1 + 0.095)
    for base, step in ((y0, 1), (y1, -1)):
        box(LICON, x0 + 0.405, base + step * 0.08, x0 + 0.595, base + step * 2.08)
        box(LI, x0, base, x0 + 1.0, base + step * 2.16)
        cuts(MCON, x0 + 0.4, base + step * 0.1, x0 + 0.6, base + step * 2.06, 0.17, 0.19)
        box(MET1, x0 + 0.25, base + step * 0.03, x0 + 0.75, base + step * 2.13)
    return y1


def mim(x0, y0, width, length):
    """capm on the met3 bottom plate, met4 top plate through a via3 grid."""
    x1, y1 = x0 + width, y0 + length
    box(CAPM, x0, y0, x1, y1)
    box(MET3, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    box(MET4, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    cuts(VIA3, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.2, 0.8)


def channel(tracks, ys, pins, up, trunks, columns=(), reach=None):
    """Horizontal met2 tracks, reached by met1 stubs from the pins on one side; trunks are
    met1 verticals at the left that join a net's tracks on both sides of the devices.
    columns are met1 wires that end on a track, reach the x a track runs on to."""
    for net, yc in zip(tracks, ys):
        own = [p for p in pins if p.net == net and p.up == up]
        xs = [p.x for p in own] + [x for n, x in columns if n == net]
        if net in trunks:
            xs.append(trunks[net])
        ends = xs + [(reach or {}).get(net, xs[0])]
        box(MET2, min(ends) - 0.2, yc - 0.15, max(ends) + 0.2, yc + 0.15)
        for p in own:
            box(MET1, p.x - 0.13, min(p.y, yc - 0.16), p.x + 0.13, max(p.y, yc + 0.16))
        for x in xs:
            via1(x, yc)
    missing = {p.net for p in pins if p.up == up} - set(tracks)
    assert not missing, missing


def build():
    # rows: source half in the VIN well, drain half in the VBP well
    # Each half keeps its sense finger at the centre of its row, with 80 pass fingers either
    # side, and the VBP row's centre strips are mirrored so that smid and bmid run straight up.
    smid, bmid = snap(COLUMNS[1]), snap(COLUMNS[3])
    sdrain, bn = snap(COLUMNS[0]), snap(COLUMNS[2])
    track_low = {"sdrain": 22.55, "bn": 23.05, "hg": 23.55}
    source = pass_row(Y_VIN, (("vin", "mid"), ("vin", "smid"), ("vin", "bmid")),
                      {smid: Y_VBP + 0.3, bmid: Y_VBP + 0.3})
    drain = pass_row(Y_VBP, (("mid", "vout"), ("sdrain", "smid"), ("bn", "bmid")),
                     {sdrain: track_low["sdrain"] + 0.16, bn: track_low["bn"] + 0.16})

    # well tap rings
    # VIN ring: holds the source half's well at VIN under every finger, against latch-up.
    # VBP ring: feeds the forward-biased drain half's well current evenly from all sides.
    wells = {}
    for net, y0, gaps in (("vin", Y_VIN, {"top": [GAP]}),
                          ("vbp", Y_VBP, {"top": [GAP], "bottom": [GAP]})):
        outer = tap_ring(X_RING0, y0 - 1.3, X_RING1, y0 + W + 1.3, NSDM, gaps)
        e = NWELL_ENCLOSURE
        wells[net] = (outer[0] - e, outer[1] - e, outer[2] + e, outer[3] + e)
        box(NWELL, *wells[net])
    assert wells["vbp"][1] - wells["vin"][3] >= NWELL_SPACE

    # gate pull-up in the VIN well, left of the gate trunk
    x0, y0 = 3.1, Y_VIN + 1.0
    box(DIFF, x0, y0, x0 + 1.08, y0 + 2.0)
    box(PSDM, x0 - 0.125, y0 - 0.125, x0 + 1.205, y0 + 2.125)
    box(POLY, x0 + 0.29, y0 - 0.13, x0 + 0.79, y0 + 2.5)
    contacts(x0 + 0.15, y0, 2.0, low=Y_VIN - 1.5)
    contacts(x0 + 0.93, y0, 2.0)
    cx, head = x0 + 0.54, y0 + 2.0
    box(LICON, cx - 0.085, head + 0.25, cx + 0.085, head + 0.42)
    box(MCON, cx - 0.085, head + 0.25, cx + 0.085, head + 0.42)
    box(LI, cx - 0.085, head + 0.17, cx + 0.085, head + 0.5)
    box(NPC, x0, head + 0.15, x0 + 1.08, head + 0.6)
    box(MET1, cx - 0.13, head + 0.19, cx + 0.13, head + 0.9)
    via1(cx, head + 0.675)
    box(MET2, 0.4, head + 0.5, cx + 0.16, head + 0.85)
    label(MET2, "en_b", 0.6, head + 0.55, 1.4, head + 0.8)
    via1(x0 + 0.93, y0 + 1.0)
    box(MET2, x0 + 0.8, y0 + 0.83, X_GATE_LEFT + 0.3, y0 + 1.17)

    # gate trunks at both ends of the rows
    gate_top = 25.0
    box(MET2, X_GATE_LEFT - 0.3, Y_VIN - 1.0, X_GATE_LEFT + 0.3, gate_top)
    box(MET2, X_GATE_RIGHT - 0.3, Y_VIN - 1.0, X_GATE_RIGHT + 0.3, Y_VBP + W + 1.0)
    label(MET2, "gate", X_GATE_LEFT - 0.3, Y_VBP - 2.0, X_GATE_LEFT + 0.3, Y_VBP - 1.4)

    # plates: VIN under the source row, mid between the rows, VOUT over the drain row
    # Straps run across every finger and via2 lands all along them, so the current in the
    # plates flows straight across the rows. The pins span the plates' full width.
    plate_width = X_END - X_LEFT
    vin_bottom, vout_top = 2.5, 23.6
    # Plates wider than 3 um need 0.4 um between them, so they stop short of the strap edges.
    box(MET3, X_LEFT, vin_bottom, X_END, Y_VIN + LOWER[1] - 0.05)
    box(MET3, X_LEFT, Y_VIN + UPPER[0] + 0.05, X_END, Y_VBP + LOWER[1] - 0.05)
    box(MET3, X_LEFT, Y_VBP + UPPER[0] + 0.05, X_END, vout_top)
    label(MET3, "vin", X_LEFT, vin_bottom, X_END, vin_bottom + 0.5)
    label(MET3, "vout", X_LEFT, vout_top - 0.5, X_END, vout_top)
    # VIN ring to the VIN plate
    ring_y = Y_VIN - 1.3 - TAP_WIDTH / 2
    for k in range(int(plate_width // 4)):
        x = X_LEFT + 1.0 + 4 * k
        via1(x, ring_y)
        via2(x + 0.5, ring_y)
        box(MET2, x - 0.2, ring_y - 0.2, x + 0.75, ring_y + 0.2)

    # VIN pin to fingers, VIN pin to the sense finger, and the drop to the VOUT pin
    # Every plate carries the current across the rows, so its squares are its run over its
    # width. The sense finger has a source strip of its own and shares the rest with the array.
    # The licons on the diffusion are printed apart: the pfet model's rdsw (about 55 Ohm a
    # side for a 5 um finger) is fitted on measured devices and already holds most of them.
    vin_run = Y_VIN + sum(LOWER) / 2 - (vin_bottom + 0.25)
    mid_run = Y_VBP + sum(LOWER) / 2 - (Y_VIN + sum(UPPER) / 2)
    vout_run = vout_top - 0.25 - (Y_VBP + sum(UPPER) / 2)
    squares = {"vin": vin_run / plate_width, "mid": mid_run / plate_width,
               "vout": vout_run / plate_width}
    source_side = resistance_to_fingers(source["vin"], squares["vin"], plate_width)
    sides = {
        "VIN pin to source fingers": source_side,
        "source fingers to drain fingers (mid)": {
            key: value + resistance_to_fingers(drain["mid"], 0, plate_width)[key]
            for key, value in resistance_to_fingers(source["mid"], squares["mid"],
                                                    plate_width).items()},
        "drain fingers to VOUT pin": resistance_to_fingers(drain["vout"], squares["vout"],
                                                           plate_width),
    }
    one_strip = {"strips": 1, "licon": 14, "mcon": 13, "via1": 6, "via2": source["vin"]["via2"]}
    sense = resistance_to_fingers(one_strip, squares["vin"], plate_width)
    print("colrail_pass: VIN to VOUT path, from the kit's sheet and cut resistances")
    total, contacts_only = 0.0, 0.0
    for name, parts in sides.items():
        ohm = sum(parts.values())
        total += ohm
        contacts_only += parts["licon"]
        print(f"  {name}: {ohm * 1e3:.1f} mOhm "
              f"({', '.join(f'{k} {v * 1e3:.1f}' for k, v in parts.items())})")
    array = sum(source_side.values())
    print(f"  VIN pin to the source fingers: {array * 1e3:.1f} mOhm, "
          f"{array * 2 * FINGERS:.1f} Ohm for each finger")
    print(f"  VIN pin to the sense finger: {sum(sense.values()):.2f} Ohm")
    routing = (total - contacts_only) * 10
    print(f"  VIN pin to VOUT pin at 10 mA: {total * 10:.2f} mV, of which "
          f"{routing:.2f} mV in metal, vias, mcons and li and "
          f"{contacts_only * 10:.2f} mV in the licons on the diffusion")
    assert routing < 10.0, routing

    # sense hold above the drain row: xmhb in a well at sdrain, xmbn1 and xmbn2, xmha in a
    # well at vout
    pins = []
    y0 = 24.6
    tops = [
        block(34.2, y0, [(5.0, 0.5, ["sdrain", "isense", "sdrain", "isense", "sdrain"],
                          ["hg"] * 4)], pins, well="sdrain", lvt=True),
        block(39.4, y0, [(2.0, 1.0, ["bn", "vss", "hg"], ["bn", "bn"])], pins),
        block(44.6, y0, [(2.5, 0.5, ["vout", "hg"], ["hg"])], pins, well="vout", lvt=True),
    ]
    trunks = {"sdrain": 32.4, "bn": 32.9, "hg": 33.4}
    upper = ["sdrain", "isense", "hg", "bn", "vout", "vss"]
    upper_y = [snap(max(tops) + 0.65 + 0.5 * i) for i in range(len(upper))]
    channel(list(track_low), list(track_low.values()), pins, False, trunks,
            [("sdrain", sdrain), ("bn", bn)])
    vss_y, vout_y = upper_y[upper.index("vss")], upper_y[upper.index("vout")]
    x_vss = 96.3
    channel(upper, upper_y, pins, True, trunks, [("vss", x_vss + 0.205)], {"vout": 50.2})
    for net, x in trunks.items():
        box(MET1, x - 0.13, track_low[net] - 0.16, x + 0.13, upper_y[upper.index(net)] + 0.16)
    via2(50.2, vout_y)
    isense_y = upper_y[upper.index("isense")]
    label(MET2, "isense", 35.5, isense_y - 0.15, 36.5, isense_y + 0.15)

    # Miller network
    # xcr sits by the gate trunk, xrz beside it; the VOUT plate rises on the right to the
    # bottom plates of xcc1..xcc4, which share one met3 plate
    res_x, res_y = 2.6, 26.0
    res_top = resistor(res_x, res_y, 10.0)
    box(MET1, res_x + 0.25, 24.55, res_x + 0.75, res_y + 0.1)
    box(MET1, res_x + 0.25, 24.55, X_GATE_LEFT + 0.16, 24.95)
    via1(X_GATE_LEFT, 24.75)
    via2(X_GATE_LEFT, 23.9)
    via3(X_GATE_LEFT, 23.9)
    box(MET3, X_GATE_LEFT - 0.3, 23.6, X_GATE_LEFT + 0.3, 24.2)
    box(MET4, X_GATE_LEFT - 0.3, 23.6, 7.5, 24.2)
    box(MET4, 6.9, 23.6, 7.5, 26.5)
    mim(6.5, 26.0, 22.0, 22.0)
    rzc_y = res_top - 1.0
    via1(res_x + 0.5, rzc_y + 0.5)
    via2(res_x + 0.5, rzc_y - 0.2)
    box(MET2, res_x + 0.25, rzc_y - 0.45, res_x + 0.75, rzc_y + 0.75)
    box(MET3, res_x + 0.15, rzc_y - 0.5, 6.5, rzc_y + 0.5)
    via3(4.0, rzc_y)
    box(MET4, 3.7, rzc_y - 0.3, 4.3, 50.5)

    box(MET3, 49.0, Y_VBP + UPPER[0] + 0.05, X_END, 49.7)
    caps = [(3.0, 50.0, 45.0, 45.0), (49.0, 50.0, 45.0, 45.0), (3.0, 96.0, 45.0, 45.0),
            (49.0, 96.0, 45.0, 38.0)]
    for cap in caps:
        mim(*cap)
    box(MET3, 2.7, 49.7, 94.3, 141.3)
    box(MET4, 47.5, 70.0, 49.5, 75.0)
    box(MET4, 20.0, 94.5, 25.0, 96.5)
    box(MET4, 70.0, 94.5, 75.0, 96.5)

    # substrate guard ring at VSS
    # It collects the VBP well's vertical pnp current before it reaches neighbouring blocks.
    ring = tap_ring(1.0, 1.0, x_vss, 142.3, PSDM)
    label(MET1, "vss", ring[0], 60.0, ring[0] + 0.41, 61.0)
    x_vbp = X_RING0 - TAP_WIDTH
    label(MET1, "vbp", x_vbp, Y_VBP + 2.0, x_vbp + 0.41, Y_VBP + 3.0)

    # wells and cell
    for net, name in (("vin", "VIN"), ("vbp", "VBP")):
        a0, b0, a1, b1 = wells[net]
        print(f"  {name} well: {(a1 - a0) * (b1 - b0):.1f} um2, {2 * (a1 - a0 + b1 - b0):.1f} um")
    width = max(s[3] for s in shapes) - min(s[1] for s in shapes)
    height = max(s[4] for s in shapes) - min(s[2] for s in shapes)
    print(f"  cell: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def write_gds(path):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("colrail_pass")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for (layer, texttype), net, x, y in labels:
        cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=texttype))
    library.write_gds(path)


def write_png(gds, png):
    # run with the Python that has the klayout module
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 700)


if __name__ == "__main__":
    if sys.argv[1] == "--png":
        write_png(sys.argv[2], sys.argv[3])
        sys.exit(0)
    build()
    os.makedirs(sys.argv[1], exist_ok=True)
    write_gds(os.path.join(sys.argv[1], "colrail_pass.gds"))
