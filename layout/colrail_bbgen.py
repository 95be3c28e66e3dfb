#!/usr/bin/env python3
"""Layout of colrail_bbgen, the body-bias generator: python3 layout/colrail_bbgen.py OUTDIR [--png FILE]"""
import os
import subprocess
import sys

import gdstk

# SKY130 layers
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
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
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

NPN_CELL = "sky130_fd_pr__rf_npn_05v5_W1p00L2p00"
NPN_LIBRARY = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"

top = gdstk.Cell("colrail_bbgen")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                            (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def hwire(layer, x0, x1, y, width):
    rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width):
    rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def cut_line(start, end, size, pitch):
    """Centres of cuts of the given size that fit between start and end."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap((start + end) / 2 - (count - 1) * pitch / 2)
    return [first + i * pitch for i in range(count)]


def label(layer, x, y, text):
    rect(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# vias with their landing pads

def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(x, y):
    rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# transistors

def sd_column(x, y0, y1):
    """Licon, li, mcon and met1 over a source or drain that spans y0..y1."""
    licons = cut_line(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    for y in licons:
        rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    # a lone contact gets longer li and met1 to meet the minimum areas
    extra = 0.1 if len(licons) == 1 else 0.08
    li0, li1 = licons[0] - 0.085 - extra, licons[-1] + 0.085 + extra
    rect(LI, x - 0.085, li0, x + 0.085, li1)
    mcons = cut_line(li0, li1, 0.17, 0.36)
    for y in mcons:
        rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(MET1, x - 0.15, min(mcons[0] - 0.15, y0), x + 0.15, max(mcons[-1] + 0.15, y1))


def gate_contact(spans, edge, side, pads):
    """Gate contacts beyond the diffusion edge: the gates run on to a poly bar that carries
    licons, li, and an mcon with a met1 pad at each x in pads; returns the pad row."""
    for g0, g1 in spans:
        rect(POLY, g0, edge, g1, edge + side * 0.55)
    x0 = min([spans[0][0]] + [x - 0.2 for x in pads])
    x1 = max([spans[-1][1]] + [x + 0.2 for x in pads])
    # the bar keeps 0.22 um off the diffusion, since it may pass over sources and drains
    rect(POLY, x0, edge + side * 0.22, x1, edge + side * 0.55)
    near, far = edge + side * 0.3, edge + side * 0.47
    licons = cut_line(x0 + 0.05, x1 - 0.05, 0.17, 0.34)
    for x in licons:
        rect(LICON, x - 0.085, near, x + 0.085, far)
    rect(NPC, licons[0] - 0.185, near - side * 0.1, licons[-1] + 0.185, far + side * 0.1)
    rect(LI, licons[0] - 0.165, near - side * 0.08, licons[-1] + 0.165, far + side * 0.08)
    middle = (near + far) / 2
    for x in pads:
        rect(MCON, x - 0.085, middle - 0.085, x + 0.085, middle + 0.085)
        rect(MET1, x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
    return middle


def mos(x0, y0, w, gates, kind, side=1, pads=None):
    """A diffusion of height w with gates of the given lengths side by side, all joined at
    one contact row; returns the source and drain centres and the gate pad row."""
    columns, spans = [x0 + 0.145], []
    x = x0 + 0.29
    for length in gates:
        spans.append((x, x + length))
        x += length
        columns.append(x + 0.145)
        x += 0.29
    rect(DIFF, x0, y0, x, y0 + w)
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + w + 0.125)
    for column in columns:
        sd_column(column, y0, y0 + w)
    for g0, g1 in spans:
        rect(POLY, g0, y0 - 0.13, g1, y0 + w + 0.13)
    if pads is None:
        pads = [(g0 + g1) / 2 for g0, g1 in spans]
    row = gate_contact(spans, y0 + w if side > 0 else y0, side, pads)
    return columns, row


def stack(x0, y0, count, w, length, pitch, kind, side, pads):
    """Diffusion strips under one long gate: count devices with a shared gate, side by side."""
    x1 = x0 + 0.58 + length
    for k in range(count):
        y = y0 + k * pitch
        rect(DIFF, x0, y, x1, y + w)
        sd_column(x0 + 0.145, y, y + w)
        sd_column(x1 - 0.145, y, y + w)
    ytop = y0 + (count - 1) * pitch + w
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, ytop + 0.125)
    rect(POLY, x0 + 0.29, y0 - 0.13, x1 - 0.29, ytop + 0.13)
    row = gate_contact([(x0 + 0.29, x1 - 0.29)], ytop if side > 0 else y0, side, pads)
    strips = [y0 + k * pitch + w / 2 for k in range(count)]
    return (x0 + 0.145, x1 - 0.145), strips, row


def tap_strip(x0, y0, x1, y1, kind):
    """Substrate (p) or n-well (n) tap with li and met1 over it."""
    rect(TAP, x0, y0, x1, y1)
    grow = 0.125
    rect(PSDM if kind == "p" else NSDM, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    if x1 - x0 < y1 - y0:
        for y in cut_line(y0 + 0.12, y1 - 0.12, 0.17, 0.51):
            rect(LICON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
            rect(MCON, xc - 0.085, y - 0.085, xc + 0.085, y + 0.085)
    else:
        for x in cut_line(x0 + 0.12, x1 - 0.12, 0.17, 0.51):
            rect(LICON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            rect(MCON, x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    rect(LI, x0, y0, x1, y1)
    rect(MET1, x0, y0, x1, y1)


# passives

RES_PITCH = 0.83
RES_HEAD = 2.08
RES_LENGTH = 45.0


def resistor(x, y0):
    """One res_high_po unit of 0.35 x 45 um; poly from y0, heads of 2.08 um at both ends."""
    y1 = y0 + RES_LENGTH + 2 * RES_HEAD
    rect(POLY, x - 0.175, y0, x + 0.175, y1)
    rect(POLYRES, x - 0.175, y0 + RES_HEAD, x + 0.175, y1 - RES_HEAD)
    rect(NPC, x - 0.27, y0 - 0.095, x + 0.27, y1 + 0.095)
    for base, step in ((y0, 1), (y1, -1)):
        rect(LICON, x - 0.095, base + step * 0.08, x + 0.095, base + step * 2.08)
        rect(LI, x - 0.175, base, x + 0.175, base + step * 2.16)
        for i in range(6):
            y = base + step * (0.185 + 0.36 * i)
            rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(MET1, x - 0.125, base + step * 0.03, x + 0.125, base + step * 2.135)
    return y1


def mim(x0, y0, width, length):
    """MIM plate: capm on met3 with the top plate on met4 through a via3 grid."""
    x1, y1 = x0 + width, y0 + length
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(MET4, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for x in cut_line(x0 + 0.5, x1 - 0.5, 0.2, 0.8):
        for y in cut_line(y0 + 0.5, y1 - 0.5, 0.2, 0.8):
            rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def build():
    # floorplan
    ring_x, ring_y = 76.0, 81.0
    npn_x, npn_y = 2.5, 2.5
    res_x, res_y = 2.5, 29.2
    mos_x = 36.5
    px = mos_x + 1.5
    channel = {name: 23.3 + 0.7 * i for i, name in enumerate(
        ["rbot", "collector", "rtop", "vin", "vbp", "sense", "vbn", "miller0"])}
    bus = {name: 8.3 + 0.7 * i for i, name in enumerate(
        ["vss", "rbot", "en_b", "vbn", "pgate", "collector", "vbp", "sense"])}

    # substrate guard ring
    for x0, y0, x1, y1 in ((0.125, 0.125, ring_x - 0.125, 0.535),
                           (0.125, ring_y - 0.535, ring_x - 0.125, ring_y - 0.125),
                           (0.125, 0.535, 0.535, ring_y - 0.535),
                           (ring_x - 0.535, 0.535, ring_x - 0.125, ring_y - 0.535)):
        tap_strip(x0, y0, x1, y1, "p")
    label(MET1, 0.33, ring_y / 2, "vss")

    # npn: 4 x 2, neighbours share their collector rings
    library = gdstk.read_rawcells(os.path.join(os.environ["PDK_ROOT"], NPN_LIBRARY))
    npn = library[NPN_CELL]
    pitch_x, pitch_y = 7.03, 8.03
    for i in range(4):
        for j in range(2):
            top.add(gdstk.Reference(npn, (npn_x + i * pitch_x, npn_y + j * pitch_y)))
    # Shared rings leave notches in the merged n-well where corners meet, so the ring
    # lines are drawn again whole.
    for i in range(5):
        rect(NWELL, npn_x + i * pitch_x + 0.41, npn_y + 0.41,
             npn_x + i * pitch_x + 1.18, npn_y + 2 * pitch_y + 1.18)
    for j in range(3):
        rect(NWELL, npn_x + 0.41, npn_y + j * pitch_y + 0.41,
             npn_x + 4 * pitch_x + 1.18, npn_y + j * pitch_y + 1.18)
    emitter_x = [npn_x + i * pitch_x + 4.31 for i in range(4)]
    rise = {"rbot": npn_x + pitch_x + 4.31, "rtop": npn_x + 2 * pitch_x + 1.9,
            "collector": npn_x + 3 * pitch_x + 0.795}
    for j in range(2):
        y = npn_y + j * pitch_y
        for x in emitter_x:
            via1(x, y + 4.81)
            via1(x, y + 2.805)
        hwire(MET2, emitter_x[0], emitter_x[-1], y + 4.81, 0.32)
        hwire(MET2, emitter_x[0] - 1.0, emitter_x[-1], y + 2.805, 0.32)
        via2(rise["rbot"], y + 4.81)
        via2(rise["rtop"], y + 2.805)
    via1(rise["collector"], npn_y + 2 * pitch_y + 0.795)
    via2(rise["collector"], npn_y + 2 * pitch_y + 0.795)
    vwire(MET3, rise["rbot"], npn_y + 4.81, channel["rbot"], 0.4)
    vwire(MET3, rise["rtop"], npn_y + 2.805, channel["rtop"], 0.4)
    vwire(MET3, rise["collector"], npn_y + 2 * pitch_y + 0.795, channel["collector"], 0.4)
    for net in rise:
        via2(rise[net], channel[net])

    # resistor array: dummy, Miller 4, core 22, VBP 15, dummy
    units = 43
    centres = [res_x + 0.635 + i * RES_PITCH for i in range(units)]
    for x in centres:
        res_top = resistor(x, res_y)
    rect(RPM, centres[0] - 0.635, res_y - 0.2, centres[-1] + 0.635, res_top + 0.2)
    rect(PSDM, centres[0] - 0.285, res_y - 0.11, centres[-1] + 0.285, res_top + 0.11)
    low, high = res_y + 1.08, res_top - 1.08

    def jumper(a, y):
        rect(MET1, centres[a] - 0.125, y - 1.0, centres[a + 1] + 0.125, y + 1.0)

    for a in range(1, 26):
        jumper(a, high if a % 2 else low)
    for a in range(27, 41):
        jumper(a, high if a % 2 else low)

    # taps of the strings down into the channel, top ones on met3 over the array
    taps = {"miller0": (centres[1], low), "rtop": ((centres[4] + centres[5]) / 2, low),
            "rbot": (centres[26], low), "vin": (centres[27], low)}
    for net, (x, y) in taps.items():
        vwire(MET1, x, y, channel[net], 0.3)
        via1(x, channel[net])
    for net, x in (("vbn", (centres[11] + centres[12]) / 2), ("vbp", centres[41])):
        vwire(MET1, x, high, res_top + 0.6, 0.3)
        via1(x, res_top + 0.6)
        via2(x, res_top + 0.6)
        vwire(MET3, x, res_top + 0.6, channel[net], 0.4)
        via2(x, channel[net])
    # dummies shorted to the ring
    for y in (low, high):
        hwire(MET1, 0.33, centres[0], y, 0.4)
        hwire(MET1, centres[-1], ring_x - 0.33, y, 0.4)

    # MIM capacitors: Miller (30 x 30) and sense (16 x 16)
    cap_x = 43.0
    mim(cap_x, 30.5, 30.0, 30.0)
    mim(cap_x, 62.5, 16.0, 16.0)
    # Miller bottom plate (miller0) and top plate (collector) down to the channel
    vwire(MET3, cap_x + 1.0, 30.3, channel["miller0"], 1.0)
    via2(cap_x + 1.0, channel["miller0"])
    vwire(MET4, cap_x + 28.5, 30.7, channel["collector"], 1.0)
    via3(cap_x + 28.5, channel["collector"])
    via2(cap_x + 28.5, channel["collector"])
    # sense bottom plate on a met3 tail, top plate (vin) on met4, both down the left side
    sense_x, vin_x = 40.9, 39.7
    rect(MET3, sense_x - 0.3, 62.3, cap_x, 63.3)
    vwire(MET3, sense_x, 62.8, channel["sense"], 0.6)
    via2(sense_x, channel["sense"])
    rect(MET4, vin_x - 0.3, 77.3, cap_x + 1.0, 78.3)
    vwire(MET4, vin_x, 77.8, channel["vin"], 0.6)
    via3(vin_x, channel["vin"])
    via2(vin_x, channel["vin"])

    # NMOS row: long transfer, sink and sense copies under one gate (collector)
    ny = 2.5
    (left, right), strips, row = stack(px, ny, 6, 0.5, 20.0, 0.8, "n", 1, [px + 10.0])
    vwire(MET1, left, 0.33, bus["vss"], 0.3)
    via1(left, bus["vss"])
    vwire(MET1, px + 10.0, row, bus["collector"], 0.3)
    via1(px + 10.0, bus["collector"])
    # drains, bottom to top: transfer (pgate), sinks (vbp), sense copies (sense)
    vwire(MET1, right, strips[3], bus["sense"], 0.3)
    via1(right, bus["sense"])
    vwire(MET1, right, strips[1], strips[2], 0.3)
    hwire(MET1, right, px + 21.2, strips[1], 0.3)
    vwire(MET1, px + 21.2, strips[1], bus["vbp"], 0.3)
    via1(px + 21.2, bus["vbp"])
    hwire(MET1, right, px + 21.9, strips[0], 0.3)
    vwire(MET1, px + 21.9, strips[0], bus["pgate"], 0.3)
    via1(px + 21.9, bus["pgate"])

    # enable foot (rbot, en_b, vss), VBN switch (vbn, enb_b, vss), injector (en_b, sense, collector)
    fx = px + 23.0
    (source, drain), row = mos(fx, ny, 1.0, [0.5], "n", pads=[fx + 0.145])
    vwire(MET1, source, 0.33, ny + 0.5, 0.3)
    vwire(MET1, drain, ny + 0.5, bus["rbot"], 0.3)
    via1(drain, bus["rbot"])
    vwire(MET1, fx + 0.145, row, bus["en_b"], 0.3)
    via1(fx + 0.145, bus["en_b"])
    vx = fx + 2.4
    (source, drain), row = mos(vx, ny, 0.42, [1.0], "n", pads=[vx + 0.145])
    vwire(MET1, source, 0.33, ny + 0.21, 0.3)
    vwire(MET1, drain, ny + 0.21, bus["vbn"], 0.3)
    via1(drain, bus["vbn"])
    label(MET1, vx + 0.145, row, "enb_b")
    ix = fx + 5.0
    (source, drain), row = mos(ix, ny, 0.42, [1.0], "n")
    vwire(MET1, source, ny + 0.21, bus["collector"], 0.3)
    via1(source, bus["collector"])
    vwire(MET1, ix + 0.79, row, bus["sense"], 0.3)
    via1(ix + 0.79, bus["sense"])
    vwire(MET1, drain, ny + 0.21, bus["en_b"], 0.3)
    via1(drain, bus["en_b"])

    # bus tracks between the NMOS and PMOS rows
    spans = {"vss": (left, px + 2.0), "rbot": (fx + 0.935, px + 32.1),
             "en_b": (px + 13.435, ix + 1.435), "vbn": (vx + 1.435, px + 31.3),
             "pgate": (px + 4.725, px + 21.9), "collector": (px + 10.0, px + 30.5),
             "vbp": (px + 21.2, px + 29.7), "sense": (px + 12.645, px + 28.9)}
    for net, (x0, x1) in spans.items():
        hwire(MET2, x0, x1, bus[net], 0.3)
    label(MET2, ix + 1.435, bus["en_b"], "en_b")
    for net in ("rbot", "vbn", "collector", "vbp", "sense"):
        x = spans[net][1]
        via2(x, bus[net])
        vwire(MET3, x, bus[net], channel[net], 0.4)
        via2(x, channel[net])

    # PMOS n-well at vin
    py = 14.5
    rect(NWELL, mos_x + 0.12, py - 0.9, px + 23.2, 22.9)
    tap_strip(mos_x + 0.3, py - 0.5, mos_x + 0.71, 22.5, "n")
    tap_strip(px + 22.3, py - 0.5, px + 22.71, 22.5, "n")
    vwire(MET1, mos_x + 0.505, 22.5, channel["vin"], 0.3)
    via1(mos_x + 0.505, channel["vin"])
    vwire(MET1, px + 22.505, 22.5, channel["vin"], 0.3)
    via1(px + 22.505, channel["vin"])

    # start-up pull-up: three long PMOS in series under one gate (vss)
    (left, right), strips, row = stack(px, py, 3, 0.5, 20.0, 0.8, "p", -1, [px + 2.0])
    vwire(MET1, px + 2.0, row, bus["vss"], 0.3)
    via1(px + 2.0, bus["vss"])
    hwire(MET1, mos_x + 0.505, left, strips[0], 0.3)
    vwire(MET1, left, strips[1], strips[2], 0.3)
    vwire(MET1, right, strips[0], strips[1], 0.3)
    hwire(MET1, right, px + 21.2, strips[2], 0.3)
    vwire(MET1, px + 21.2, strips[2], bus["sense"], 0.3)
    via1(px + 21.2, bus["sense"])

    # mirror row: r1 | in and q | r2, sources shared, gates joined (pgate)
    my = py + 3.0
    (d_r1, s_a, d_in), row = mos(px, my, 4.0, [2.0, 2.0], "p", pads=[px + 4.725])
    (d_q, s_b, d_r2), _ = mos(px + 6.0, my, 4.0, [2.0, 2.0], "p", pads=[])
    rect(POLY, px + 4.58, my + 4.22, px + 6.29, my + 4.55)
    vwire(MET1, d_in, row, bus["pgate"], 0.3)
    via1(d_in, bus["pgate"])
    for x, net in ((d_r1, "rtop"), (d_r2, "rtop"), (s_a, "vin"), (s_b, "vin"), (d_q, "collector")):
        vwire(MET1, x, my + 2.0, channel[net], 0.3)
        via1(x, channel[net])

    # preset (sense) and pgate switch (pgate) around one vin source, gates en_b
    sx = px + 12.5
    (d_sense, s_vin, d_pgate), row = mos(sx, my + 0.3, 0.42, [0.5, 0.5], "p", side=-1,
                                         pads=[sx + 0.935])
    vwire(MET1, s_vin, my + 0.51, channel["vin"], 0.3)
    via1(s_vin, channel["vin"])
    vwire(MET1, d_sense, my + 0.51, bus["sense"], 0.3)
    via1(d_sense, bus["sense"])
    vwire(MET1, d_pgate, my + 0.51, bus["pgate"], 0.3)
    via1(d_pgate, bus["pgate"])
    vwire(MET1, s_vin, row, bus["en_b"], 0.3)
    via1(s_vin, bus["en_b"])

    # channel tracks
    points = {"rbot": [taps["rbot"][0], rise["rbot"], spans["rbot"][1]],
              "collector": [rise["collector"], cap_x + 28.5, d_q, spans["collector"][1]],
              "rtop": [taps["rtop"][0], rise["rtop"], d_r1, d_r2],
              "vin": [taps["vin"][0], vin_x, mos_x + 0.505, px + 22.505, s_a, s_b, s_vin],
              "vbp": [centres[41], spans["vbp"][1]],
              "sense": [sense_x, spans["sense"][1]],
              "vbn": [(centres[11] + centres[12]) / 2, spans["vbn"][1]],
              "miller0": [taps["miller0"][0], cap_x + 1.0]}
    for net, xs in points.items():
        hwire(MET2, min(xs), max(xs), channel[net], 0.3)
    for net in ("vin", "vbn", "vbp", "rtop", "rbot", "collector"):
        label(MET2, points[net][0], channel[net], net)
    label(MET2, px + 10.0, bus["pgate"], "pgate")


def main():
    out = sys.argv[1]
    build()
    # The npn is copied byte for byte from the kit, so the database unit must be the kit's 1 nm.
    library = gdstk.Library("colrail_bbgen", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, "colrail_bbgen.gds")
    library.write_gds(path)
    if "--png" in sys.argv:
        picture(path, sys.argv[sys.argv.index("--png") + 1])


def picture(path, png):
    # the klayout module lives in $PYTHON_EXE, not in the interpreter that has gdstk
    script = (
        "import klayout.lay as lay\n"
        "view = lay.LayoutView()\n"
        f"view.load_layout({path!r})\n"
        "view.max_hier()\n"
        "view.zoom_fit()\n"
        f"view.save_image({png!r}, 560, 600)\n")
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", script], check=True)


if __name__ == "__main__":
    main()
