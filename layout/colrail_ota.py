#!/usr/bin/env python3
"""colrail_ota layout: python3 layout/colrail_ota.py OUTDIR, or --png GDS PNG with KLayout's Python."""
import os
import sys

# kit layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET3_TEXT = (70, 5)
MET3_PIN = (70, 16)

GRID = 0.005
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.8
BLOCK_GAP = 1.5

shapes = []


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shapes.append((layer, x0, y0, x1, y1))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside a box."""
    def places(a, b):
        count = max(1, int((b - a + space + 1e-9) // (size + space)))
        start = snap(a + (b - a - count * size - (count - 1) * space) / 2)
        return [start + i * (size + space) for i in range(count)]
    for x in places(x0, x1):
        for y in places(y0, y1):
            box(layer, x, y, x + size, y + size)


class Pin:
    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, snap(x), snap(y), up


# MOS island: one diffusion, gates left to right, a strip net between each pair
def island(x0, y0, w, l, strips, gates, pins):
    assert len(strips) == len(gates) + 1
    pitch = l + 0.28
    gx = [snap(x0 + 0.29 + k * pitch) for k in range(len(gates))]
    x1 = snap(gx[-1] + l + 0.29)
    box(DIFF, x0, y0, x1, y0 + w)

    # source and drain strips
    rows = max(1, int((w - 0.12 + 0.17 + 1e-9) // 0.34))
    span = rows * 0.34 - 0.17
    ys = snap(y0 + (w - span) / 2)
    mrows = max(1, int((span + 0.19 + 1e-9) // 0.36))
    mspan = mrows * 0.36 - 0.19
    mys = snap(ys + (span - mspan) / 2)
    centres = [gx[0] - 0.14] + [g + l + 0.14 for g in gx]
    for sx, net in zip(centres, strips):
        for i in range(rows):
            box(LICON, sx - 0.085, ys + i * 0.34, sx + 0.085, ys + i * 0.34 + 0.17)
        box(LI, sx - 0.085, ys - 0.08, sx + 0.085, ys + span + 0.08)
        for i in range(mrows):
            box(MCON, sx - 0.085, mys + i * 0.36, sx + 0.085, mys + i * 0.36 + 0.17)
        box(MET1, sx - 0.13, mys - 0.06, sx + 0.13, mys + mspan + 0.06)
        pins.append(Pin(net, sx, mys - 0.06, True))

    # gate contacts below the diffusion
    # A gate shorter than 0.27 um gets a wider head, every other one lower, so that
    # neighbouring heads keep the poly spacing at the 0.43 um finger pitch.
    for k, (g, net) in enumerate(zip(gx, gates)):
        cx = g + l / 2
        if l >= 0.27:
            top = y0 - 0.17
            box(POLY, g, y0 - 0.5, g + l, y0 + w + 0.13)
        else:
            top = y0 - (0.71 if k % 2 else 0.17)
            box(POLY, g, top, g + l, y0 + w + 0.13)
            box(POLY, cx - 0.135, top - 0.33, cx + 0.135, top)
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


def tap_ring(x0, y0, x1, y1, implant, net, pins, width=0.41):
    """Tap ring whose inner edge is the box given; pin at the top left corner."""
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
    if net is None:
        return a0, b0, a1, b1
    cx, cy = a0 + width / 2, y1 + width / 2
    box(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(MET1, cx - 0.13, cy - 0.145, cx + 0.13, cy + 0.145)
    pins.append(Pin(net, cx, cy - 0.145, True))
    return a0, b0, a1, b1


# a block of islands in one well; items are (w, l, strips, gates, gap)
def block(x0, y0, kind, items, pins, lvt=False):
    x = x0 + (0.8 if kind in ("sub", "nwell_vin") else 0.0)
    first = x
    wmax = 0.0
    for w, l, strips, gates, gap in items:
        x = island(x, y0, w, l, strips, gates, pins) + gap
        wmax = max(wmax, w)
    last = x - items[-1][4]
    device_implant = PSDM if kind in ("nwell_vin", "nwell_vbp") else NSDM
    box(device_implant, first - 0.125, y0 - 0.125, last + 0.125, y0 + wmax + 0.125)
    if lvt:
        box(LVTN, first - 0.1, y0 - 0.3, last + 0.1, y0 + wmax + 0.3)

    if kind in ("sub", "nwell_vin"):
        yt = y0 + wmax + 0.5
        if kind == "sub":
            tap_strip(x0, yt, last, PSDM, "vss", pins)
        else:
            tap_strip(x0, yt, last, NSDM, "vin", pins)
            box(NWELL, x0 - 0.3, y0 - 0.3, last + 0.3, yt + 0.71)
        return (x0, y0 - 1.2, last, yt + 0.41)

    inner = (first - 0.6, y0 - 1.3, last + 0.6, y0 + wmax + 0.6)
    if kind == "nwell_vbp":
        outer = tap_ring(*inner, NSDM, "vbp", pins)
        box(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
        return tuple(v + d for v, d in zip(outer, (-0.18, -0.18, 0.18, 0.18)))

    # deep n-well: p+ ring of the isolated p-well, then the n-well ring at VIN
    # The n-well ring reaches 1.03 um inside the deep n-well edge and 0.4 um outside it
    # (nwell.5a and nwell.6), and keeps 0.6 um off the p+ ring.
    p0, q0, p1, q1 = tap_ring(*inner, PSDM, "vbn", pins)
    tap_ring(p0 - 0.78, q0 - 0.78, p1 + 0.78, q1 + 0.78, NSDM, "vin", pins)
    box(DNWELL, p0 - 1.63, q0 - 1.63, p1 + 1.63, q1 + 1.63)
    for rx0, ry0, rx1, ry1 in ((p0 - 2.03, q0 - 2.03, p1 + 2.03, q0 - 0.6),
                               (p0 - 2.03, q1 + 0.6, p1 + 2.03, q1 + 2.03),
                               (p0 - 2.03, q0 - 0.6, p0 - 0.6, q1 + 0.6),
                               (p1 + 0.6, q0 - 0.6, p1 + 2.03, q1 + 0.6)):
        box(NWELL, rx0, ry0, rx1, ry1)
    return (p0 - 2.03, q0 - 2.03, p1 + 2.03, q1 + 2.03)


# res_high_po units of 0.35 x 45 um, lying along x
RES_LENGTH = 45.0
RES_HEAD = 2.08
RES_PITCH = 0.7


def resistor_strings(x0, y0, strings, pins):
    """strings are (first net, last net, units), each with a dummy unit at both ends.
    The lower string is reached from the channel below, the upper one from above."""
    total = RES_LENGTH + 2 * RES_HEAD
    count = sum(units + 2 for _, _, units in strings)
    for k in range(count):
        y = y0 + k * RES_PITCH
        box(POLY, x0, y, x0 + total, y + 0.35)
        box(POLYRES, x0 + RES_HEAD, y, x0 + RES_HEAD + RES_LENGTH, y + 0.35)
        box(LICON, x0 + 0.08, y + 0.08, x0 + RES_HEAD, y + 0.27)
        box(LI, x0, y, x0 + RES_HEAD + 0.08, y + 0.35)
        right = x0 + RES_HEAD + RES_LENGTH
        box(LICON, right, y + 0.08, right + 2.0, y + 0.27)
        box(LI, right - 0.08, y, right + RES_HEAD, y + 0.35)
    y1 = y0 + (count - 1) * RES_PITCH + 0.35
    box(RPM, x0 - 0.2, y0 - 0.46, x0 + total + 0.2, y1 + 0.46)
    box(PSDM, x0 - 0.11, y0 - 0.11, x0 + total + 0.11, y1 + 0.11)
    box(NPC, x0 - 0.095, y0 - 0.095, x0 + total + 0.095, y1 + 0.095)

    def contact(k, right, dx, up, net):
        hx = x0 + RES_HEAD + RES_LENGTH if right else x0
        y = y0 + k * RES_PITCH
        x = hx + dx
        box(MCON, x - 0.085, y + 0.09, x + 0.085, y + 0.26)
        box(MET1, x - 0.13, y + 0.03, x + 0.13, y + 0.32)
        pins.append(Pin(net, x, y + (0.03 if up else 0.32), up))

    # units in series through li at alternate ends
    def join(k, right):
        hx = x0 + RES_HEAD + RES_LENGTH - 0.08 if right else x0
        box(LI, hx, y0 + k * RES_PITCH, hx + 2.16, y0 + (k + 1) * RES_PITCH + 0.35)

    k = 0
    half = count / 2
    for bottom, top, units in strings:
        up = k >= half
        offsets = (0.3, 0.8, 1.3, 1.8)
        contact(k, False, offsets[1], up, "vss")
        contact(k, True, offsets[1], up, "vss")
        first, last = k + 1, k + units
        for unit in range(first, last):
            join(unit, (unit - first) % 2 == 0)
        contact(first, False, offsets[0], up, bottom)
        contact(last, units % 2 == 1, offsets[2], up, top)
        contact(last + 1, False, offsets[3], up, "vss")
        contact(last + 1, True, offsets[3], up, "vss")
        k = last + 2
    return (x0 - 0.2, y0 - 0.46, x0 + total + 0.2, y1 + 0.46)


def channel(tracks, edge, up, pins, trunks, track_y):
    """Horizontal met2 tracks, one per net, each reached by met1 stubs from its pins."""
    for i, net in enumerate(tracks):
        yc = edge + (0.25 + i * TRACK_PITCH) * (1 if up else -1)
        own = [p for p in pins if p.net == net and p.up == up]
        xs = [p.x for p in own]
        if net in trunks:
            xs.append(trunks[net])
        assert xs, net
        box(MET2, min(xs) - 0.2, yc - 0.15, max(xs) + 0.2, yc + 0.15)
        for p in own:
            if up:
                box(MET1, p.x - 0.13, p.y, p.x + 0.13, yc + 0.16)
            else:
                box(MET1, p.x - 0.13, yc - 0.16, p.x + 0.13, p.y)
            box(VIA1, p.x - 0.075, yc - 0.075, p.x + 0.075, yc + 0.075)
        if net in trunks:
            tx = trunks[net]
            box(VIA2, tx - 0.1, yc - 0.1, tx + 0.1, yc + 0.1)
            track_y.setdefault(net, []).append(yc)
    missing = {p.net for p in pins if p.up == up} - set(tracks)
    assert not missing, missing
    return edge + (len(tracks) * TRACK_PITCH + 0.1) * (1 if up else -1)


def mim(x0, y0, side, bottom_via_y, trunk_x, top_y):
    """capm on the met3 bottom plate, met4 top plate through via3, top plate to the trunk.
    Via2 must keep 0.1 um off capm, so the bottom plate drops to its tracks on a strip
    left of capm."""
    x1, y1 = x0 + side, y0 + side
    box(CAPM, x0, y0, x1, y1)
    box(MET3, x0 - 1.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    cuts(VIA3, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.2, 0.8)
    box(MET4, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for y in bottom_via_y:
        box(VIA2, x0 - 0.9, y - 0.1, x0 - 0.7, y + 0.1)
    box(MET4, trunk_x - 0.3, top_y - 0.6, x0 + 1.0, top_y + 0.6)
    box(VIA3, trunk_x - 0.1, top_y - 0.1, trunk_x + 0.1, top_y + 0.1)


# twelve two-finger units of P1..P4, the same order in both halves
MIRROR_UNITS = [1, 3, 2, 4, 4, 2, 3, 1, 1, 3, 2, 4]

# the column of met3 trunks at the left, one a net
TRUNK_NETS = [
    "vss", "vin", "vbn", "vbp", "vout", "ref", "fb", "ib", "ibst", "en_b", "enb_b", "sthold",
    "out", "n1", "n2", "n3", "s1", "s2", "xa", "xb", "ya", "nbias", "ba", "bb", "det", "y2",
    "hold", "n1m", "n2m", "tan", "tbn", "p1m", "p2m", "p3m", "p4m", "tam", "tbm",
]
PORTS = ["vin", "vss", "ref", "fb", "out", "vout", "ib", "ibst", "en_b", "enb_b", "vbn", "vbp",
         "sthold"]

# channel tracks, nearest the devices first
ROW_A_BELOW = ["vss", "fb", "ref", "n3", "nbias", "bb", "enb_b", "sthold", "hold", "ya", "xb",
               "y2", "det"]
ROW_A_ABOVE = ["vss", "ib", "n1", "n2", "s1", "s2", "n1m", "n2m", "tan", "tbn", "nbias", "bb",
               "ba", "ibst", "ya", "xb", "y2", "det", "hold"]
ROW_B_BELOW = ["n3", "vss", "ibst", "ba"]
ROW_B_ABOVE = ["vss", "vin", "vbn", "n1m", "n3", "n2m", "out", "tan", "xa", "tbn", "xb", "nbias",
               "bb"]
ROW_C_BELOW = ["n1", "n2", "ibst", "ba", "en_b", "xa", "s1", "s2", "det"]
ROW_C_ABOVE = ["vin", "p1m", "p2m", "p3m", "p4m", "tam", "tbm", "ibst", "nbias", "n3", "xa", "ya",
               "s1", "det", "s2", "y2", "hold"]
ROW_D_BELOW = ["n1", "n2"]
ROW_D_ABOVE = ["vbp", "p1m", "p2m", "p3m", "p4m", "n1", "n2", "out", "n3", "tam", "xa", "tbm",
               "xb"]


def row(y, below, above, margin, draw, trunks, track_y, extents):
    """A row of blocks between its two channels; margin is the blocks' reach below y0."""
    pins = []
    y0 = y + 1.1 + len(below) * TRACK_PITCH + margin
    blocks = draw(y0, pins)
    channel(below, min(b[1] for b in blocks) - 0.4, False, pins, trunks, track_y)
    extents += blocks
    return channel(above, max(b[3] for b in blocks) + 0.4, True, pins, trunks, track_y)


def row_a(y0, pins):
    # input pair: A = xm1, B = xm2, a = xm1s, b = xm2s
    # A BB AA BB AA b | a BB AA BB AA B, side centroids 0.2 finger pitch apart
    left = ["n1", "ib", "n2", "ib", "n1", "ib", "n2", "ib", "n1", "ib", "s2"]
    right = ["s1", "ib", "n2", "ib", "n1", "ib", "n2", "ib", "n1", "ib", "n2"]
    gates = ["fb", "ref", "ref", "fb", "fb", "ref", "ref", "fb", "fb", "ref"]
    # Each dummy has a diffusion of its own, since a strip shared with the pair would be ib.
    dummy = (5, 0.5, ["vss", "vss"], ["vss"], 0.6)
    pair = block(X_ROWS, y0, "sub", [dummy, (5, 0.5, left, gates, 0.6),
                                     (5, 0.5, right, gates, 0.6), dummy], pins, lvt=True)

    others = block(pair[2] + BLOCK_GAP, y0, "sub", [
        (5, 2, ["n1m", "vss", "n2m"], ["n3", "n3"], 0.6),           # xmn1s xmn2s
        (0.5, 2, ["vss", "tan"], ["n3"], 0.6),                      # xmtan
        (1, 2, ["vss", "tbn"], ["n3"], 0.6),                        # xmtbn
        (4, 4, ["vss", "nbias"], ["nbias"], 0.6),                   # xmbn0
        (8, 4, ["vss", "n1", "vss"], ["bb", "bb"], 0.6),            # xmbr1
        (0.42, 0.15, ["vss", "nbias"], ["enb_b"], 0.6),             # xmbpd
        (0.42, 0.15, ["bb", "nbias", "bb"], ["sthold", "hold"], 0.6),  # xmsh2 xmsh
        (0.42, 0.15, ["ba", "ibst"], ["sthold"], 0.6),              # xmsh1
        (1, 1, ["vss", "ya"], ["ya"], 0.6),                         # xmtaz
        (2, 1, ["vss", "ib"], ["ya"], 0.6),                         # xmtat
        (1, 1, ["vss", "xb"], ["xb"], 0.6),                         # xmtbx
        (5, 1, ["vss", "ib"], ["xb"], 0.6),                         # xmtbt
        (1, 1, ["vss", "y2"], ["y2"], 0.6),                         # xmdy
        (1, 2, ["vss", "det"], ["y2"], 0.6),                        # xmdn
        (0.42, 1, ["vss", "hold"], ["det"], 0.6)], pins)            # xmdin
    return [pair, others]


def row_b(y0, pins):
    drain_halves = block(X_ROWS + 2.0, y0, "dnw", [
        (5, 1, ["n1m", "n3"], ["n3"], 0.6),                         # xmn1d
        (5, 1, ["n2m", "out"], ["n3"], 0.6),                        # xmn2d
        (0.5, 1, ["tan", "xa"], ["n3"], 0.6),                       # xmtand
        (1, 1, ["tbn", "xb"], ["n3"], 0.6)], pins)                  # xmtbnd
    strings = resistor_strings(drain_halves[2] + 3.0, y0 - 1.0,
                               [("ibst", "ba", 12), ("nbias", "bb", 12)], pins)
    return [drain_halves, strings]


def row_c(y0, pins):
    drains = {1: "p1m", 2: "p2m", 3: "p3m", 4: "p4m"}
    strips, gates = ["vin"], []
    for unit in MIRROR_UNITS:
        strips += [drains[unit], "vin"]
        gates += ["n1" if unit in (1, 3) else "n2"] * 2
    return [block(X_ROWS, y0, "nwell_vin", [
        (10, 0.15, strips, gates, 0.6),                             # xmp1s..xmp4s
        (6, 0.15, ["vin", "tam", "vin"], ["n1", "n1"], 0.6),        # xmtas
        (6, 0.15, ["vin", "tbm"], ["n1"], 0.6),                     # xmtbs
        (8, 4, ["ibst", "vin", "nbias"], ["ibst", "ibst"], 0.6),    # xmb0 xmb2
        (8, 4, ["vin", "n3", "vin", "n3", "vin"], ["ba"] * 4, 0.6),  # xmbs1
        (0.42, 0.15, ["vin", "ibst"], ["en_b"], 0.6),               # xmbpu
        (2, 0.5, ["vin", "xa"], ["xa"], 0.6),                       # xmtax
        (5, 0.5, ["vin", "ya"], ["xa"], 0.6),                       # xmtay
        (1, 1, ["s1", "vin", "det"], ["s1", "s1"], 0.6),            # xmsd1 xmdp
        (1, 1, ["s2", "vin", "y2"], ["s2", "s2"], 0.6),             # xmsd2 xmdq
        (0.42, 1, ["vin", "hold"], ["det"], 0.6)], pins)]           # xmdip


def row_d(y0, pins):
    sources = {1: "p1m", 2: "p2m", 3: "p3m", 4: "p4m"}
    drains = {1: "n1", 2: "n2", 3: "out", 4: "n3"}
    items = []
    for unit in MIRROR_UNITS:
        gate = "n1" if unit in (1, 3) else "n2"
        items.append((10, 1, [sources[unit], drains[unit], sources[unit]], [gate, gate], 0.6))
    items.append((6, 1, ["tam", "xa", "tam"], ["n1", "n1"], 0.6))  # xmtad
    items.append((6, 1, ["tbm", "xb"], ["n1"], 0.6))                 # xmtbd
    return [block(X_ROWS + 0.5, y0, "nwell_vbp", items, pins)]


RING_INNER = 1.0
TRUNK_X0 = RING_INNER + 0.8
X_ROWS = snap(TRUNK_X0 + len(TRUNK_NETS) * TRUNK_PITCH + 1.5)


def build():
    trunks = {net: snap(TRUNK_X0 + i * TRUNK_PITCH) for i, net in enumerate(TRUNK_NETS)}
    track_y = {}
    extents = []

    # rows, bottom up
    y = RING_INNER + 0.5
    y = row(y, ROW_A_BELOW, ROW_A_ABOVE, 1.2, row_a, trunks, track_y, extents)
    y = row(y, ROW_B_BELOW, ROW_B_ABOVE, 3.8, row_b, trunks, track_y, extents)
    y = row(y, ROW_C_BELOW, ROW_C_ABOVE, 1.2, row_c, trunks, track_y, extents)
    y = row(y, ROW_D_BELOW, ROW_D_ABOVE, 1.9, row_d, trunks, track_y, extents)

    # coupling capacitors over the rows; each bottom plate drops onto its own net's tracks
    side = 44.0
    cap_x = snap(trunks[TRUNK_NETS[-1]] + 2.5)
    track_y["vout"] = []
    for cap_y, bottom in ((2.0, "ba"), (49.0, "bb")):
        drops = [v for v in track_y[bottom] if cap_y < v < cap_y + side]
        assert drops, bottom
        mim(cap_x, cap_y, side, drops, trunks["vout"], cap_y + side / 2)
        track_y["vout"].append(cap_y + side / 2)
        extents.append((cap_x - 1.3, cap_y - 0.3, cap_x + side + 0.3, cap_y + side + 0.3))

    # trunks and port labels
    for net, ys in track_y.items():
        tx = trunks[net]
        box(MET3, tx - 0.2, min(ys) - 0.3, tx + 0.2, max(ys) + 0.3)
    labels = []
    for net in PORTS:
        tx, ty = trunks[net], snap(sum(track_y[net][:2]) / len(track_y[net][:2]))
        box(MET3_PIN, tx - 0.2, ty - 0.2, tx + 0.2, ty + 0.2)
        labels.append((net, tx, ty))

    # substrate guard ring at VSS, reached by the vss trunk at the bottom
    right = max(e[2] for e in extents) + 1.0
    top = max(max(e[3] for e in extents), y) + 1.0
    ring = tap_ring(RING_INNER, RING_INNER, right, top, PSDM, None, [])
    for rx0, ry0, rx1, ry1 in ((ring[0], ring[1], ring[2], RING_INNER),
                               (ring[0], top, ring[2], ring[3]),
                               (ring[0], RING_INNER, RING_INNER, top),
                               (right, RING_INNER, ring[2], top)):
        cuts(MCON, rx0 + 0.12, ry0 + 0.12, rx1 - 0.12, ry1 - 0.12, 0.17, 0.19)
        box(MET1, rx0, ry0, rx1, ry1)
    tx, ry = trunks["vss"], ring[1] + 0.205
    box(VIA1, tx - 0.075, ry - 0.075, tx + 0.075, ry + 0.075)
    box(MET2, tx - 0.2, ry - 0.2, tx + 0.2, ry + 0.2)
    box(VIA2, tx - 0.1, ry - 0.1, tx + 0.1, ry + 0.1)
    box(MET3, tx - 0.2, ry - 0.2, tx + 0.2, min(track_y["vss"]))
    return labels


def write_gds(path, labels):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("colrail_ota")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for net, x, y in labels:
        cell.add(gdstk.Label(net, (x, y), layer=MET3_TEXT[0], texttype=MET3_TEXT[1]))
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
    labels = build()
    os.makedirs(sys.argv[1], exist_ok=True)
    write_gds(os.path.join(sys.argv[1], "colrail_ota.gds"), labels)
