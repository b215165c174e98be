#!/usr/bin/env python3
"""Layout of one yucquadspine segment (ip/segment.spice), written to build/layout/segment.gds."""

import os

import gdstk

NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# slot pitch: three strap columns for the lower device and three for the upper one, 0.425 um
# apart, which is a via1 pad (0.26) plus metal 1 spacing
SLOT = 2.55
LOWER_GATE, UPPER_GATE = 1.05, 1.475
ARM = 0.85          # gate to source or drain strap column
TRACK = 0.5         # metal 2 track pitch in the band
RAIL = 0.48


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def licon_rows(y0, w):
    count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = y0 + (w - span) / 2 + 0.085
    return [start + 0.34 * i for i in range(count)]


class Row:
    """Geometry of one row: nfets below, a band of metal 2 tracks, pfets above in the well."""

    def __init__(self, wn, wp, tracks):
        self.wn, self.wp, self.tracks = wn, wp, tracks
        self.yn = 1.25
        self.yband = self.yn + wn + 0.75
        self.yp = self.yband + TRACK * (tracks - 1) + 0.75 + wp
        self.ytop = self.yp + 0.77
        self.height = self.ytop + RAIL
        self.upper_rail = "vline"

    def track_y(self, index):
        assert 0 <= index < self.tracks, index
        return self.yband + TRACK * index


class Wiring:
    """Via positions per net and per track, collected while devices are drawn."""

    def __init__(self, row, tracks):
        self.row, self.index, self.vias = row, tracks, {}

    def strap(self, cell, x, y, net, lower):
        row = self.row
        if lower and net == "vss":
            box(cell, MET1, x - 0.085, RAIL / 2, x + 0.085, y)
            return
        if not lower and net == row.upper_rail:
            box(cell, MET1, x - 0.085, y, x + 0.085, row.ytop + RAIL / 2)
            return
        if net not in self.index:
            raise KeyError(f"no track for {net}")
        ty = row.track_y(self.index[net])
        box(cell, MET1, x - 0.085, y, x + 0.085, ty)
        square(cell, VIA1, x, ty, 0.075)
        box(cell, MET1, x - 0.13, ty - 0.16, x + 0.13, ty + 0.16)
        box(cell, MET2, x - 0.16, ty - 0.13, x + 0.16, ty + 0.13)
        self.vias.setdefault(net, []).append(x)


def contact_arm(cell, gx, offset, y0, w, col):
    """Source or drain contacts of a device and the local interconnect out to its strap column."""
    cx = gx + offset
    rows = licon_rows(y0, w)
    for y in rows:
        square(cell, LICON, cx, y, 0.085)
    box(cell, LI, cx - 0.085, rows[0] - 0.165, cx + 0.085, rows[-1] + 0.165)
    ym = y0 + w / 2
    box(cell, LI, min(col, cx) - 0.085, ym - 0.085, max(col, cx) + 0.085, ym + 0.085)
    square(cell, LI, col, ym, 0.165)
    square(cell, MCON, col, ym, 0.085)
    box(cell, MET1, col - 0.13, ym - 0.175, col + 0.13, ym + 0.175)
    return ym


def gate_contact(cell, gx, yc):
    box(cell, POLY, gx - 0.135, yc - 0.165, gx + 0.135, yc + 0.165)
    square(cell, LICON, gx, yc, 0.085)
    square(cell, NPC, gx, yc, 0.185)
    box(cell, LI, gx - 0.085, yc - 0.165, gx + 0.085, yc + 0.165)
    square(cell, MCON, gx, yc, 0.085)
    box(cell, MET1, gx - 0.13, yc - 0.175, gx + 0.13, yc + 0.175)


def mos(cell, wiring, x, device, lower):
    """One transistor in the slot at x: (w, source, gate, drain[, "lvt"])."""
    w, source, gate, drain = device[:4]
    length = 0.5 if "long" in device[4:] else 0.15
    row = wiring.row
    gx = x + (LOWER_GATE if lower else UPPER_GATE)
    # every diffusion sits against the band, so signal straps stay short
    y0 = row.yn + row.wn - w if lower else row.yp - row.wp
    half = length / 2 + 0.285
    box(cell, DIFF, gx - half, y0, gx + half, y0 + w)
    # gate contact on the band side: the gate strap never runs over the device
    yc = y0 + w + 0.42 if lower else y0 - 0.42
    box(cell, POLY, gx - length / 2, min(yc, y0 - 0.13), gx + length / 2, max(yc, y0 + w + 0.13))
    gate_contact(cell, gx, yc)
    if "lvt" in device[4:]:
        box(cell, LVTN, gx - half - 0.18, y0 - 0.18, gx + half + 0.18, y0 + w + 0.18)
    for side, net in ((-1, source), (1, drain)):
        col = gx + side * ARM
        ym = contact_arm(cell, gx, side * (length / 2 + 0.14), y0, w, col)
        wiring.strap(cell, col, ym, net, lower)
    wiring.strap(cell, gx, yc, gate, lower)


def draw_slots(cell, wiring, slots, x0=0.0):
    for i, (lower, upper) in enumerate(slots):
        x = x0 + SLOT * i
        if lower:
            mos(cell, wiring, x, lower, True)
        if upper:
            mos(cell, wiring, x, upper, False)


def draw_tracks(cell, wiring, nets, extra=None):
    """Metal 2 tracks for the given nets, from their first via to their last."""
    spans = []
    for net in nets:
        xs = list(wiring.vias.get(net, [])) + list((extra or {}).get(net, []))
        if not xs:
            continue
        ty = wiring.row.track_y(wiring.index[net])
        box(cell, MET2, min(xs) - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)
        spans.append((wiring.index[net], min(xs) - 0.16, max(xs) + 0.16, net))
    spans.sort()
    for a, b in zip(spans, spans[1:]):
        if a[0] == b[0] and b[1] - a[2] < 0.14:
            raise ValueError(f"tracks of {a[3]} and {b[3]} touch in {cell.name}")
    return spans


def rails(cell, row, x0, x1):
    """Rails with their substrate or well ties, implants and well along x0..x1."""
    box(cell, MET1, x0, 0, x1, RAIL)
    box(cell, MET1, x0, row.ytop, x1, row.ytop + RAIL)
    for yb, implant in ((0.0, PSDM), (row.ytop, NSDM)):
        box(cell, TAP, x0 + 0.1, yb + 0.035, x1 - 0.1, yb + 0.445)
        box(cell, implant, x0 - 0.025, yb - 0.09, x1 + 0.025, yb + 0.57)
        box(cell, LI, x0 + 0.1, yb + 0.075, x1 - 0.1, yb + 0.405)
        x = x0 + 0.4
        while x < x1 - 0.4:
            square(cell, LICON, x, yb + 0.24, 0.085)
            square(cell, MCON, x, yb + 0.24, 0.085)
            x += 0.51
    box(cell, NSDM, x0 - 0.025, row.yn - 0.125, x1 + 0.025, row.yn + row.wn + 0.125)
    box(cell, PSDM, x0 - 0.025, row.yp - row.wp - 0.125, x1 + 0.025, row.yp + 0.125)
    box(cell, NWELL, x0 - 0.3, row.yp - row.wp - 0.4, x1 + 0.3, row.height + 0.3)


def label(cell, layer, x, y, net):
    box(cell, layer, x - 0.15, y - 0.13, x + 0.15, y + 0.13)
    cell.add(gdstk.Label(net, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Unit:
    """A group of slots drawn once and referenced: nets in `local` get their tracks here,
    the others are ports whose tracks the row draws."""

    def __init__(self, lib, name, row, slots, index, local, extra=None):
        self.cell = lib.new_cell(name)
        self.row, self.width = row, SLOT * len(slots)
        wiring = Wiring(row, index)
        draw_slots(self.cell, wiring, slots)
        draw_tracks(self.cell, wiring, local, extra)
        self.index = index
        self.ports = {net: xs + list((extra or {}).get(net, [])) for net, xs in wiring.vias.items()
                      if net not in local}


class RowCell:
    """One placed row: units and loose slots, the port tracks, rails and ties."""

    def __init__(self, lib, name, row, index, x1):
        self.cell = lib.new_cell(name)
        self.row, self.index, self.x1 = row, dict(index), x1
        self.segments = {}
        self.wiring = Wiring(row, self.index)
        self.y = 0.0

    def add_unit(self, unit, x, nets):
        self.cell.add(gdstk.Reference(unit.cell, (x, 0)))
        for formal, xs in unit.ports.items():
            self.put(nets.get(formal, formal), unit.index[formal], [x + v for v in xs])

    def add_slots(self, slots, x):
        draw_slots(self.cell, self.wiring, slots, x)

    def put(self, net, index, xs):
        self.segments.setdefault((index, net), []).extend(xs)

    def track_y(self, net, index=None):
        return self.y + self.row.track_y(self.index[net] if index is None else index)

    def finish(self):
        for net, xs in self.wiring.vias.items():
            self.put(net, self.index[net], xs)
        spans = []
        for (index, net), xs in self.segments.items():
            ty = self.row.track_y(index)
            box(self.cell, MET2, min(xs) - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)
            spans.append((index, min(xs) - 0.16, max(xs) + 0.16, net))
        spans.sort()
        for a, b in zip(spans, spans[1:]):
            if a[0] == b[0] and b[1] - a[2] < 0.14:
                raise ValueError(f"{self.cell.name}: tracks of {a[3]} and {b[3]} touch")
        rails(self.cell, self.row, XL, self.x1)
        # rails run out to the supply straps at both sides
        box(self.cell, MET1, XL - 1.2, 0, XL, RAIL)
        box(self.cell, MET1, self.x1, self.row.ytop, XR + 1.2, self.row.ytop + RAIL)


XL, XR = -6.0, 92.0


class Routes:
    """Metal 3 risers from row tracks and metal 4 lanes between them, with an overlap check."""

    def __init__(self, top):
        self.top, self.risers, self.lanes = top, [], []

    def riser(self, net, x, y0, y1, pads):
        lo, hi = min(y0, y1), max(y0, y1)
        # as wide as the via3 pad, and long enough for the metal 3 area rule
        hi = max(hi, lo + 0.7)
        box(self.top, MET3, x - 0.19, lo - 0.19, x + 0.19, hi + 0.19)
        for y, kind in pads:
            if kind == 2:
                square(self.top, VIA2, x, y, 0.1)
                box(self.top, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
                square(self.top, MET3, x, y, 0.165)
            else:
                square(self.top, VIA3, x, y, 0.1)
                square(self.top, MET3, x, y, 0.19)
                square(self.top, MET4, x, y, 0.165)
        self.risers.append((x, lo - 0.19, hi + 0.19, net.split('#')[0]))

    def jog(self, net, x, lane_a, lane_b):
        self.riser(net, x, lane_a, lane_b, [(lane_a, 3), (lane_b, 3)])

    def connect(self, net, points, lane=None, reach=()):
        """points: (row, x) landings on the net's track in that row; reach: lane ends for jogs."""
        ys = []
        for row, x in points:
            if isinstance(row, tuple):
                row, key = row
            else:
                key = net
            row.put(key, row.index[key], [x])
            ys.append((x, row.track_y(key)))
        xs = sorted({x for x, _ in ys})
        if lane is None:
            assert len(xs) == 1, net
            y = [y for _, y in ys]
            self.riser(net, xs[0], min(y), max(y), [(v, 2) for v in y])
            return
        for x in xs:
            y = [v for u, v in ys if u == x]
            self.riser(net, x, min(y + [lane]), max(y + [lane]), [(v, 2) for v in y] + [(lane, 3)])
        ends = sorted(xs + list(reach))
        if len(ends) > 1:
            box(self.top, MET4, ends[0] - 0.15, lane - 0.15, ends[-1] + 0.15, lane + 0.15)
            self.lanes.append((lane, ends[0] - 0.165, ends[-1] + 0.165, net))

    def check(self):
        bad = []
        for group, pitch in ((self.risers, 0.7), ):
            for i, a in enumerate(group):
                for b in group[i + 1:]:
                    near = abs(a[0] - b[0]) < pitch - 0.01 and (a[3] != b[3] or abs(a[0] - b[0]) > 0.01)
                    if near and a[1] < b[2] and b[1] < a[2]:
                        bad.append(f"risers {a[3]} and {b[3]} at x {a[0]:.2f}/{b[0]:.2f}")
        for i, a in enumerate(self.lanes):
            for b in self.lanes[i + 1:]:
                if a[3] != b[3] and abs(a[0] - b[0]) < 0.69 and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3:
                    bad.append(f"lanes {a[3]} and {b[3]} at y {a[0]:.2f}/{b[0]:.2f}")
        if bad:
            raise ValueError("\n".join(bad))


def tie(cell, y, x0, x1):
    """vss rail on a substrate tap."""
    box(cell, MET1, x0, y, x1, y + RAIL)
    box(cell, TAP, x0 + 0.1, y + 0.035, x1 - 0.1, y + 0.445)
    box(cell, PSDM, x0 - 0.025, y - 0.09, x1 + 0.025, y + 0.57)
    box(cell, LI, x0 + 0.1, y + 0.075, x1 - 0.1, y + 0.405)
    x = x0 + 0.4
    while x < x1 - 0.4:
        square(cell, LICON, x, y + 0.24, 0.085)
        square(cell, MCON, x, y + 0.24, 0.085)
        x += 0.51


def cap_strip(cell, x, y, fingers, pad):
    """Unit gate capacitors over the vss rail above; the gate bar's contact sits at pad."""
    centres = [x + 0.43 * (i - (fingers - 1) / 2) for i in range(fingers)]
    box(cell, DIFF, centres[0] - 0.435, y, centres[-1] + 0.435, y + 0.42)
    for c in centres:
        box(cell, POLY, c - 0.075, y - 0.33, c + 0.075, y + 0.55)
    box(cell, POLY, min(centres[0] - 0.075, pad - 0.135), y - 0.33,
        max(centres[-1] + 0.075, pad + 0.135), y - 0.13)
    yc = y - 0.42
    box(cell, POLY, pad - 0.135, yc - 0.165, pad + 0.135, yc + 0.165)
    square(cell, LICON, pad, yc, 0.085)
    square(cell, NPC, pad, yc, 0.185)
    box(cell, LI, pad - 0.085, yc - 0.165, pad + 0.085, yc + 0.165)
    for cx in [c - 0.215 for c in centres] + [centres[-1] + 0.215]:
        square(cell, LICON, cx, y + 0.21, 0.085)
        box(cell, LI, cx - 0.085, y + 0.045, cx + 0.085, y + 1.43)
    return yc


class FineRow:
    """The fine loads: 16 switch pairs on one diffusion strip, each pair sharing its fine
    node contact, with two rows of unit capacitors above. The fine node is one metal 1 bus
    along the strip, so its wire stays near 40 um with nothing beside it."""

    PITCH = 2.45        # a 4-unit capacitor strip (2.16 um) and diffusion spacing
    YS = 3.2            # switch diffusion; the staggered gate contacts and two control tracks below

    def __init__(self, lib, controls):
        self.cell = lib.new_cell("fine_load")
        self.index, self.segments, self.y = {"fine": None}, {}, 0.0
        ys = self.YS
        y1, yr1 = ys + 1.6, ys + 2.79
        y2 = yr1 + 1.65
        yr2 = y2 + 0.77 + 0.42
        self.height = yr2 + RAIL
        self.ybus = ys + 0.21
        self.tracks = (1.2, 1.7)
        cell = self.cell
        count = len(controls) // 2
        for i in range(count):
            x = self.PITCH * i
            ca, node, cb = x + 0.145, x + 0.575, x + 1.005
            box(cell, DIFF, x, ys, x + 1.15, ys + 0.42)
            for cx in (ca, node, cb):
                square(cell, LICON, cx, ys + 0.21, 0.085)
                box(cell, LI, cx - 0.085, ys + 0.045, cx + 0.085, ys + 0.375)
            square(cell, MCON, node, ys + 0.21, 0.085)
            # gate contacts staggered by 0.5 um: side by side they break poly spacing
            for gx, drop, ctl in ((x + 0.36, 0.42, controls[2 * i]), (x + 0.79, 0.92, controls[2 * i + 1])):
                yc = ys - drop
                box(cell, POLY, gx - 0.075, yc, gx + 0.075, ys + 0.55)
                gate_contact(cell, gx, yc)
                index = 1 if ctl == "f1" else 0
                ty = self.tracks[index]
                box(cell, MET1, gx - 0.085, ty, gx + 0.085, yc)
                square(cell, VIA1, gx, ty, 0.075)
                box(cell, MET1, gx - 0.13, ty - 0.16, gx + 0.13, ty + 0.16)
                box(cell, MET2, gx - 0.16, ty - 0.13, gx + 0.16, ty + 0.13)
                self.index[ctl] = index
                self.segments.setdefault((index, ctl), []).append(gx)
            box(cell, NPC, x + 0.175, ys - 1.105, x + 0.975, ys - 0.235)
            # lower capacitors: local interconnect straight up from the switch
            yc1 = cap_strip(cell, node, y1, 1 if controls[2 * i] == "f0" else 4, ca)
            box(cell, LI, ca - 0.085, ys + 0.045, ca + 0.085, yc1)
            # upper capacitors: metal 1, metal 2 over the middle rail, metal 1 again
            box(cell, LI, cb - 0.085, ys + 0.045, cb + 0.085, ys + 1.065)
            square(cell, LI, cb, ys + 0.9, 0.165)
            square(cell, MCON, cb, ys + 0.9, 0.085)
            box(cell, MET1, cb - 0.13, ys + 0.725, cb + 0.13, yr1 - 0.19)
            yc2 = cap_strip(cell, node, y2, 4, cb)
            square(cell, MCON, cb, yc2, 0.085)
            box(cell, LI, cb - 0.085, yc2 - 0.165, cb + 0.085, yc2 + 0.165)
            for yv in (yr1 - 0.35, yr1 + 0.83):
                square(cell, VIA1, cb, yv, 0.075)
            box(cell, MET2, cb - 0.13, yr1 - 0.51, cb + 0.13, yr1 + 0.99)
            box(cell, MET1, cb - 0.13, yr1 + 0.67, cb + 0.13, yc2 + 0.175)
        x1 = self.PITCH * (count - 1) + 1.15
        box(cell, MET1, 0.575 - 0.2, self.ybus - 0.115, x1 - 0.575 + 0.2, self.ybus + 0.115)
        box(cell, NSDM, -0.7, ys - 0.125, x1 + 0.7, ys + 0.545)
        box(cell, LVTN, -0.3, ys - 0.18, x1 + 0.3, ys + 0.6)
        for y in (y1, y2):
            box(cell, NSDM, -0.7, y - 0.125, x1 + 0.7, y + 0.545)
        self.x1 = x1 + 1.0
        for y in (0.0, yr1, yr2):
            tie(cell, y, XL, self.x1)
            box(cell, MET1, XL - 1.2, y, XL, y + RAIL)

    def put(self, net, index, xs):
        if net == "fine":
            for x in xs:
                square(self.cell, VIA1, x, self.ybus, 0.075)
                box(self.cell, MET1, x - 0.16, self.ybus - 0.13, x + 0.16, self.ybus + 0.13)
                box(self.cell, MET2, x - 0.16, self.ybus - 0.13, x + 0.16, self.ybus + 0.13)
            return
        self.segments.setdefault((index, net), []).extend(xs)

    def track_y(self, net, index=None):
        if net == "fine":
            return self.y + self.ybus
        return self.y + self.tracks[self.index[net] if index is None else index]

    def finish(self):
        for (index, net), xs in self.segments.items():
            ty = self.tracks[index]
            box(self.cell, MET2, min(xs) - 0.16, ty - 0.13, max(xs) + 0.16, ty + 0.13)


def n(w, s, g, d, *flags):
    return (w, s, g, d) + flags


p = n


def build():
    lib = gdstk.Library("yucquadspine")

    # delay chain: 1.6/3.2 um second inverter sets the n and p diffusion heights
    chain_row = Row(1.6, 3.2, 2)
    pair = Unit(lib, "delay_pair", chain_row, [
        (n(0.96, "vss", "in", "mid"), p(1.92, "vline", "in", "mid")),
        (n(1.6, "vss", "mid", "out"), p(3.2, "vline", "mid", "out")),
    ], {"in": 0, "out": 0, "mid": 1}, ["mid"])

    # tap select: 6 um output pfet sets the height; t, an/en, ap/enb and the three groups
    mux_row = Row(3.0, 6.0, 6)
    element = Unit(lib, "mux_element", mux_row, [
        (n(1.26, "vss", "t", "an"), p(2.52, "vline", "t", "ap")),
        (n(1.26, "an", "en", "grp"), p(2.52, "ap", "enb", "grp")),
    ], {"t": 0, "an": 1, "ap": 2, "en": 1, "enb": 2, "grp": 4}, ["an", "ap"],
        {"t": [1.26], "en": [3.95], "enb": [4.7]})

    # enable decode, one unit a tap: thb, enb = nand(th, next thb), en
    decode_row = Row(0.42, 0.42, 6)
    decode = Unit(lib, "decode_unit", decode_row, [
        (n(0.42, "vss", "th", "thb"), p(0.42, "vline", "th", "thb")),
        (n(0.42, "x", "th", "enb"), p(0.42, "vline", "th", "enb")),
        (n(0.42, "vss", "thbn", "x"), p(0.42, "vline", "thbn", "enb")),
        (n(0.42, "vss", "enb", "en"), p(0.42, "vline", "enb", "en")),
    ], {"th": 0, "thb": 1, "x": 2, "enb": 3, "thbn": 4, "en": 5}, ["x"])
    decode_index = {"th": 0, "thb": 1, "x": 2, "enb": 3, "thbn": 4, "en": 5}

    # code register bit; 0.5 um keepers
    reg_row = Row(0.84, 1.68, 8)
    # the clock phases and the reset run the length of every register row, so they lie
    # two tracks apart with short local nets between
    reg_index = {"ck": 0, "d": 1, "mbx": 1, "qf": 1, "rst_n": 2, "m": 3, "ckb": 4, "mb": 5,
                 "mf": 6, "q": 6, "sb": 7}
    bit = Unit(lib, "register_bit", reg_row, [
        (n(0.42, "d", "ckb", "m"), p(0.42, "d", "ck", "m")),
        (n(0.84, "mbx", "m", "mb"), p(0.84, "vline", "m", "mb")),
        (n(0.84, "vss", "rst_n", "mbx"), p(0.84, "vline", "rst_n", "mb")),
        (n(0.42, "vss", "mb", "mf", "long"), p(0.42, "vline", "mb", "mf", "long")),
        (n(0.42, "mf", "ck", "m"), p(0.42, "mf", "ckb", "m")),
        (n(0.42, "mb", "ck", "sb"), p(0.42, "mb", "ckb", "sb")),
        (n(0.84, "vss", "sb", "q"), p(1.68, "vline", "sb", "q")),
        (n(0.42, "vss", "q", "qf", "long"), p(0.42, "vline", "q", "qf", "long")),
        (n(0.42, "qf", "ckb", "sb"), p(0.42, "qf", "ck", "sb")),
        (None, p(0.84, "vline", "rst_n", "sb")),
    ], reg_index, ["mbx", "qf", "m", "mb", "mf", "sb"])

    # fine decode: 3.36/1.68 drivers set the heights
    fd_row = Row(2.52, 3.36, 7)
    fd_index = {"f3": 0, "f4": 1, "f5": 2, "u1": 6, "u2": 6, "u3": 6, "u4": 6, "u5": 6, "u6": 6, "u7": 6}
    for k in range(1, 8):
        fd_index[f"ub{k}"] = 3
    for net in ("ub1a", "ub1b", "ub2a", "ub3a", "ub5a", "ub6a", "ub7a"):
        fd_index[net] = 4
    for net in ("ub3b", "ub5b", "ub7b"):
        fd_index[net] = 5
    fd_slots = [
        (n(0.84, "vss", "f5", "ub1"), p(2.52, "vline", "f5", "ub1a")),
        (n(0.84, "vss", "f4", "ub1"), p(2.52, "ub1a", "f4", "ub1b")),
        (n(0.84, "vss", "f3", "ub1"), p(2.52, "ub1b", "f3", "ub1")),
        (n(1.68, "vss", "ub1", "u1"), p(3.36, "vline", "ub1", "u1")),
        (n(0.84, "vss", "f5", "ub2"), p(1.68, "vline", "f5", "ub2a")),
        (n(0.84, "vss", "f4", "ub2"), p(1.68, "ub2a", "f4", "ub2")),
        (n(1.68, "vss", "ub2", "u2"), p(3.36, "vline", "ub2", "u2")),
        (n(0.84, "vss", "f5", "ub3"), p(1.68, "vline", "f5", "ub3a")),
        (n(1.68, "ub3b", "f4", "ub3"), p(1.68, "ub3a", "f4", "ub3")),
        (n(1.68, "vss", "f3", "ub3b"), p(1.68, "ub3a", "f3", "ub3")),
        (n(1.68, "vss", "ub3", "u3"), p(3.36, "vline", "ub3", "u3")),
        (n(0.84, "vss", "f5", "ub4"), p(0.84, "vline", "f5", "ub4")),
        (n(1.68, "vss", "ub4", "u4"), p(3.36, "vline", "ub4", "u4")),
        (n(1.68, "ub5b", "f5", "ub5"), p(0.84, "vline", "f5", "ub5")),
        (n(1.68, "vss", "f4", "ub5b"), p(1.68, "ub5a", "f4", "ub5")),
        (n(1.68, "vss", "f3", "ub5b"), p(1.68, "vline", "f3", "ub5a")),
        (n(1.68, "vss", "ub5", "u5"), p(3.36, "vline", "ub5", "u5")),
        (n(1.68, "ub6a", "f4", "ub6"), p(0.84, "vline", "f4", "ub6")),
        (n(1.68, "vss", "f5", "ub6a"), p(0.84, "vline", "f5", "ub6")),
        (n(1.68, "vss", "ub6", "u6"), p(3.36, "vline", "ub6", "u6")),
        (n(2.52, "ub7a", "f3", "ub7"), p(0.84, "vline", "f3", "ub7")),
        (n(2.52, "ub7b", "f4", "ub7a"), p(0.84, "vline", "f4", "ub7")),
        (n(2.52, "vss", "f5", "ub7b"), p(0.84, "vline", "f5", "ub7")),
        (n(1.68, "vss", "ub7", "u7"), p(3.36, "vline", "ub7", "u7")),
    ]

    # rows, bottom to top
    rows = {}
    fd = rows["fd"] = RowCell(lib, "fine_decode", fd_row, fd_index, 62.0)
    fd.add_slots(fd_slots, 0.0)

    controls = ["f0", "f1", "f2", "f2"] + [f"u{k}" for k in range(1, 8) for _ in range(4)]
    rows["fine"] = FineRow(lib, controls)

    # pair k drives tap k; its out via sits under mux element k's t landing
    chain = rows["chain"] = RowCell(lib, "chain", chain_row, {}, 84.0)
    taps = ["in"] + [f"t{k}" for k in range(1, 12)] + ["dummy"]
    for k in range(12):
        chain.add_unit(pair, 21.26 + 5.1 * k, {"in": taps[k], "out": taps[k + 1]})
        chain.index[taps[k]] = 0
    chain.index["dummy"] = 0

    # tap select: output stage and NAND3 at the left so that grp0 and fine stay short
    # one empty track on each side of the fine node and of the group nodes
    mux_index = {"fine": 0, "th8": 1, "thb4": 1, "omid": 2, "bx1": 2, "bx0": 2, "gen1": 2, "out": 3,
                 "grp0": 4, "grp1": 4, "grp2": 4, "grp1#l": 4, "grp2#l": 5}
    mux = rows["mux"] = RowCell(lib, "mux", mux_row, mux_index, 84.0)
    mux.add_slots([
        (None, p(0.42, "vline", "th8", "grp2#l")),
        (None, p(0.42, "vline", "gen1", "grp1#l")),
        (n(3.0, "vss", "omid", "out"), p(6.0, "vline", "omid", "out")),
        (n(1.0, "vss", "fine", "omid"), p(2.0, "vline", "fine", "omid")),
        (n(2.0, "vss", "grp2#l", "bx1", "lvt"), p(3.0, "vline", "grp2#l", "fine")),
        (n(2.0, "bx1", "grp1#l", "bx0", "lvt"), p(3.0, "vline", "grp1#l", "fine")),
        (n(2.0, "bx0", "grp0", "fine", "lvt"), p(3.0, "vline", "grp0", "fine")),
        (None, p(0.42, "vline", "thb4", "grp0")),
    ], 0.0)
    enables = [("thb1", "th1")] + [(f"en{k}", f"enb{k}") for k in range(1, 11)] + [("th11", "thb11")]
    for k in range(12):
        en, enb = enables[k]
        grp = f"grp{k // 4}"
        mux.add_unit(element, 20.4 + 5.1 * k, {"t": taps[k], "en": en, "enb": enb, "grp": grp})
        mux.index.update({taps[k]: 0, en: 1, enb: 2})

    # decode units, odd taps in the lower row, even ones above; unit k's en lands on element k's riser
    low = rows["decode_low"] = RowCell(lib, "decode_low", decode_row, {}, 84.0)
    high = rows["decode_high"] = RowCell(lib, "decode_high", decode_row, {}, 84.0)
    for k in range(1, 11):
        row = low if k % 2 else high
        nets = {"th": f"th{k}", "thb": f"thb{k}", "thbn": f"thb{k + 1}", "en": f"en{k}", "enb": f"enb{k}"}
        row.add_unit(decode, 20.4 + 5.1 * k - 5.85, nets)
        for formal, net in nets.items():
            row.index[net] = decode_index[formal]
    low.index.update({"th11": 0, "thb11": 1})
    low.add_slots([(n(0.42, "vss", "th11", "thb11"), p(0.42, "vline", "th11", "thb11"))], 20.4 + 5.1 * 11 - 5.85)
    # group select for the hold of taps 4-7; its inputs arrive on their own track pieces
    high.index.update({"th4#g": 0, "genx": 2, "genb": 3, "thb8#g": 4, "gen1": 5})
    high.add_slots([
        (n(0.42, "genx", "th4#g", "genb"), p(0.42, "vline", "th4#g", "genb")),
        (n(0.42, "vss", "thb8#g", "genx"), p(0.42, "vline", "thb8#g", "genb")),
        (n(0.42, "vss", "genb", "gen1"), p(0.42, "vline", "genb", "gen1")),
    ], 12.0)

    # code register: the clock gate shares the lowest row
    gate_slots = [
        (n(0.42, "vss", "out", "clkb"), p(0.84, "vline", "out", "clkb")),
        (n(0.42, "gl", "clkb", "win"), p(0.42, "gl", "out", "win")),
        (n(0.42, "vss", "gl", "glb"), p(0.42, "vline", "gl", "glb")),
        (n(0.42, "vss", "glb", "gen"), p(0.42, "vline", "glb", "gen")),
        (n(0.42, "gl", "out", "gen"), p(0.42, "gl", "clkb", "gen")),
        # the 1.68 um nfets of the AND stack and the 2.52/5.04 um clock drivers are split into
        # parallel devices that fit the register row
        (n(0.84, "gx", "out", "gn"), p(1.68, "vline", "out", "gn")),
        (n(0.84, "gx", "out", "gn"), p(1.68, "vline", "gen", "gn")),
        (n(0.84, "vss", "gen", "gx"), None),
        (n(0.84, "vss", "gen", "gx"), None),
    ] + [(n(0.84, "vss", "gn", "gclk"), p(1.68, "vline", "gn", "gclk"))] * 3 \
      + [(n(0.84, "vss", "gclk", "gclkb"), p(1.68, "vline", "gclk", "gclkb"))] * 3
    gate_index = {"gclk": 0, "clkb": 1, "gn": 1, "rst_n": 2, "out": 3, "gclkb": 4, "win": 5, "glb": 5,
                  "gx": 5, "gl": 6, "gen": 7}
    # the fine code bits that drive the decode sit at the left, next to their risers
    order = [["th1", "th2"], ["f3", "f0", "f1"], ["f4", "f2", "th3"], ["f5", "th4", "th5"],
             ["th6", "th7", "th8"], ["th9", "th10", "th11"]]
    registers = []
    for r, names in enumerate(order):
        row = rows[f"register{r + 1}"] = RowCell(lib, f"register{r + 1}", reg_row, dict(reg_index), 90.0)
        row.index.update({"gclk": 0, "gclkb": 4})
        # the clock gate at the left of the lowest row, straight above the output stage
        start = 0.0
        if r == 0:
            row.index.update(gate_index)
            row.add_slots(gate_slots, 0.0)
            start = SLOT * len(gate_slots)
        for i, q in enumerate(names):
            if q is None:
                continue
            d = "d" + q
            x = start + 25.5 * i
            row.add_unit(bit, x, {"d": d, "q": q, "ck": "gclk", "ckb": "gclkb"})
            row.index.update({d: 1, q: 6})
            registers.append((row, q, x, r))
    return lib, rows, registers


def assemble():
    lib, rows, registers = build()
    top = lib.new_cell("segment")
    order = ["fd", "chain", "fine", "mux", "decode_low", "decode_high"] + \
            [f"register{r}" for r in range(1, 7)]
    y = 0.0
    for name in order:
        rows[name].y = y
        y += (rows[name].height if name == "fine" else rows[name].row.height) + 0.6
    height = y - 0.6
    routes = Routes(top)
    fd, fine = rows["fd"], rows["fine"]
    chain, mux, d1, d2 = rows["chain"], rows["mux"], rows["decode_low"], rows["decode_high"]
    taps = ["in"] + [f"t{k}" for k in range(1, 12)]

    # taps straight up into the mux, enables straight down from the decode
    for k in range(12):
        x = 20.4 + 5.1 * k
        routes.connect(taps[k], [(chain, x + 1.26), (mux, x + 1.26)])
        if 1 <= k <= 10:
            row = d1 if k % 2 else d2
            routes.connect(f"en{k}", [(mux, x + 3.95), (row, x + 3.95)])
            routes.connect(f"enb{k}", [(mux, x + 4.7), (row, x + 4.7)])
    routes.connect("thb1", [(mux, 24.35), (d1, 24.35)])
    # groups 1 and 2 reach the NAND3 over metal 4, away from grp0
    for grp, x, left, lane in (("grp1", 48.4, 14.9, 13.5), ("grp2", 68.8, 12.3, 14.2)):
        routes.connect(grp, [((mux, grp), x), ((mux, grp + "#l"), left)], mux.y + lane)
    routes.connect("thb11", [(mux, 81.2), (d1, 81.2)])

    # next-tap inverse between the two decode rows
    for k in range(1, 11):
        x = 20.4 + 5.1 * k - 5.85 + 6.8 if k < 10 else 74.6
        routes.connect(f"thb{k + 1}", [(d1 if k % 2 else d2, x), (d2 if k % 2 else d1, x)])

    # fine node: one riser from the NAND3 output through both fine rows
    routes.connect("fine", [(mux, 15.9), (fine, 15.9)])

    # register outputs over the lowest register row; q risers step 0.75 um a row
    reg = {q: (row, x + 18.6 + 0.75 * r) for row, q, x, r in registers}
    reg["th11"] = (reg["th11"][0], 73.35)
    lane = rows["register1"].y + 0.8
    extra = {"th1": [(mux, 25.1)], "th4": [((d2, "th4#g"), 14.0)], "th8": [(mux, 2.0)],
             "th11": [(mux, 80.45)]}
    for k in range(1, 12):
        q = f"th{k}"
        landing = (d1, 73.35) if k == 11 else (d1 if k % 2 else d2, 17.55 + 5.1 * k)
        routes.connect(q, [reg[q], landing] + extra.get(q, []), lane)
        lane += 0.7
    routes.connect("out", [(mux, 7.9), (rows["register1"], 7.9)])

    # hold gates and the group select, over the lower decode row
    lane = d1.y + 1.0
    routes.connect("gen1", [((d2, "gen1"), 18.5), (mux, 4.6)], lane)
    routes.connect("thb4", [(d2, 36.65), (mux, 19.9)], lane + 0.7)
    routes.connect("thb8", [(d2, 57.05), ((d2, "thb8#g"), 16.6)], d2.y + 5.5)

    # fine controls over the fine decode; fine code bits come down the right side
    lane = fd.y + 6.0
    ends = {"u1": 10.55, "u2": 16.7, "u3": 28.4, "u4": 33.5, "u5": 43.7, "u6": 51.35, "u7": 61.55}
    cells = {f"u{k}": (fine, 2.45 * (2 * k + 1) + 1.6) for k in range(1, 8)}
    for u in ends:
        routes.connect(u, [(fd, ends[u]), cells[u]], lane)
        lane += 0.7
    bottom = {"f0": (fine, -0.5), "f1": (fine, 1.6), "f2": (fine, 4.05),
              "f3": (fd, 0.55), "f4": (fd, 2.8), "f5": (fd, 5.3)}
    upper = rows["register2"].y + 0.8
    for i, f in enumerate(bottom):
        # 1.4 um apart: the six bits switch together at a code load
        x = -3.6 - 1.4 * i
        routes.connect(f, [bottom[f]], lane, reach=[x])
        routes.connect(f, [reg[f]], upper, reach=[x])
        routes.jog(f, x, lane, upper)
        lane += 0.7
        upper += 0.7

    # clock and reset of the register rows at the left
    regs = [rows[f"register{r}"] for r in range(1, 7)]
    for net, x in (("gclk", -1.0), ("rst_n", -1.8), ("gclkb", -2.6)):
        routes.connect(net, [(row, x) for row in regs])
    routes.check()

    for name in order:
        row = rows[name]
        row.finish()
        top.add(gdstk.Reference(row.cell, (0, row.y)))

    # supply straps joining the rails
    box(top, MET1, XL - 1.2, 0, XL - 0.6, height)
    box(top, MET1, XR + 0.6, 0, XR + 1.2, height)
    label(top, MET1, XL - 0.9, 0.24, "vss")
    label(top, MET1, XR + 0.9, rows["fd"].row.ytop + 0.24, "vline")

    # ports
    label(top, MET3, 21.66, chain.track_y("in"), "in")
    label(top, MET3, 7.9, mux.track_y("out"), "out")
    label(top, MET3, -1.8, regs[0].track_y("rst_n"), "rst_n")
    r1 = rows["register1"]
    label(top, MET2, 2.55 + 1.9 + 0.22, r1.track_y("win"), "win")
    for row, q, x, r in registers:
        label(top, MET2, x + 0.4, row.track_y("d" + q), "d" + q)
    return lib


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    lib = assemble()
    out = os.path.join(root, "build", "layout", "segment.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
