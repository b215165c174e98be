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
        # vline rows end on the inner strap at the right, vdd rows on the outer one
        self.rail_end = XR + (2.4 if row.upper_rail == "vdd" else 1.2)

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

    def tie_up(self, net, x):
        """The net's track taken to the upper rail by a metal 1 strap at x."""
        ty = self.row.track_y(self.index[net])
        box(self.cell, MET1, x - 0.085, ty, x + 0.085, self.row.ytop + RAIL / 2)
        square(self.cell, VIA1, x, ty, 0.075)
        box(self.cell, MET1, x - 0.13, ty - 0.16, x + 0.13, ty + 0.16)
        box(self.cell, MET2, x - 0.16, ty - 0.13, x + 0.16, ty + 0.13)
        self.put(net, self.index[net], [x])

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
        box(self.cell, MET1, self.x1, self.row.ytop, self.rail_end, self.row.ytop + RAIL)


XL, XR = -6.0, 87.0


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
                    # 0.3 um: metal 3 spacing, also between a riser's end and its neighbour's
                    if near and a[1] < b[2] + 0.3 and b[1] < a[2] + 0.3:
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


def cap_strip(cell, x, y, fingers, pad, top):
    """Unit gate capacitors: poly fingers across two diffusion strips, so each finger is two
    0.42 um units; the gate bar's contact sits at pad, the strips' contacts run up to the
    rail at top in local interconnect."""
    centres = [x + 0.43 * (i - (fingers - 1) / 2) for i in range(fingers)]
    for yd in (y, y + STRIP_GAP):
        box(cell, DIFF, centres[0] - 0.435, yd, centres[-1] + 0.435, yd + 0.42)
    for c in centres:
        box(cell, POLY, c - 0.075, y - 0.33, c + 0.075, y + STRIP_GAP + 0.55)
    box(cell, POLY, min(centres[0] - 0.075, pad - 0.135), y - 0.33,
        max(centres[-1] + 0.075, pad + 0.135), y - 0.13)
    yc = y - 0.42
    box(cell, POLY, pad - 0.135, yc - 0.165, pad + 0.135, yc + 0.165)
    square(cell, LICON, pad, yc, 0.085)
    square(cell, NPC, pad, yc, 0.185)
    box(cell, LI, pad - 0.085, yc - 0.165, pad + 0.085, yc + 0.165)
    for cx in [c - 0.215 for c in centres] + [centres[-1] + 0.215]:
        for yd in (y, y + STRIP_GAP):
            square(cell, LICON, cx, yd + 0.21, 0.085)
        box(cell, LI, cx - 0.085, y + 0.045, cx + 0.085, top)
    return yc


# second capacitor strip: 0.42 um of diffusion and the 0.27 um diffusion spacing
STRIP_GAP = 0.69
# capacitor region: two strips, then the poly end cap and the spacing to the rail's tap
CAP_SPAN = STRIP_GAP + 0.42 + 0.77
# Lower cells' matching stubs: (half width, top above the switch diffusion, or None to end where
# the upper cell's first run does, 0.19 um under the middle rail). Fitted to the
# extracted tables at tt and ss (weights in mean counts, 1, 2, 4 and 8 wanted): bit 0 read 0.98
# to 1.00 against bit 1's 2.09 to 2.11, so its stub is short; unary cell 4, under the fine node's
# riser, read 7.73 against 7.9 to 8.2 for the others, so its stubs are as wide as the spacing to
# the upper cell's run allows.
STUB = {None: (0.5, None), "f0": (0.13, 1.3), "u4": (0.58, None)}
# Upper cells' first run widened to the right, to this edge from the switch pair's origin: with
# every switch gate on vdd the count into unary cell 4 (31 to 32) still read 0.70 to 0.74 of the
# mean at ss at coarse 0 against 0.83 to 1.13 for the other unary crossings (line and model
# benches, extracted), so its upper cells carry more wire too.
UPPER_RUN = {"u4": 1.80}


class FineRow:
    """The fine loads: 16 switch pairs on one diffusion strip at x0, each pair sharing its fine
    node contact, with two rows of unit capacitors above. The fine node is one metal 1 bus
    along the strip, so its wire stays near 40 um with nothing beside it."""

    PITCH = 2.45        # a 3-finger capacitor strip (1.73 um) and diffusion spacing
    YS = 3.2            # switch diffusion; the staggered gate contacts and two control tracks below

    def __init__(self, lib, controls, x0):
        self.cell = lib.new_cell("fine_load")
        self.index, self.segments, self.y = {"fine": None}, {}, 0.0
        ys = self.YS
        y1 = ys + 1.6
        yr1 = y1 + CAP_SPAN
        y2 = yr1 + 1.65
        yr2 = y2 + CAP_SPAN
        self.height = yr2 + RAIL
        self.ybus = ys + 0.21
        self.tracks = (1.2, 1.7)
        cell = self.cell
        count = len(controls) // 2
        for i in range(count):
            x = x0 + self.PITCH * i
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
            # lower capacitors: local interconnect straight up from the switch; bit 0 is one
            # finger (two units), every other cell three (six units)
            yc1 = cap_strip(cell, node, y1, 1 if controls[2 * i] == "f0" else 3, ca, yr1 + 0.24)
            box(cell, LI, ca - 0.085, ys + 0.045, ca + 0.085, yc1)
            # a metal 1 stub over the lower capacitors, beside the upper cell's first run: the
            # upper cell's wire was about 0.75 fF more, which made a bit 2 or unary count (one
            # lower and one upper cell) 0.72 to 0.84 of the mean step against 1.12 to 1.27 for
            # the count into bit 1 (extracted, tt and ss)
            run_top = yr1 - 0.19
            half, top = STUB.get(controls[2 * i], STUB[None])
            square(cell, LI, ca, ys + 0.9, 0.165)
            square(cell, MCON, ca, ys + 0.9, 0.085)
            box(cell, MET1, ca - half, ys + 0.725, ca + half, run_top if top is None else ys + top)
            # upper capacitors: metal 1, metal 2 over the middle rail, metal 1 again
            box(cell, LI, cb - 0.085, ys + 0.045, cb + 0.085, ys + 1.065)
            square(cell, LI, cb, ys + 0.9, 0.165)
            square(cell, MCON, cb, ys + 0.9, 0.085)
            box(cell, MET1, cb - 0.13, ys + 0.725, UPPER_RUN.get(controls[2 * i + 1], cb + 0.13 - x) + x, run_top)
            yc2 = cap_strip(cell, node, y2, 3, cb, yr2 + 0.24)
            square(cell, MCON, cb, yc2, 0.085)
            box(cell, LI, cb - 0.085, yc2 - 0.165, cb + 0.085, yc2 + 0.165)
            for yv in (yr1 - 0.35, yr1 + 0.83):
                square(cell, VIA1, cb, yv, 0.075)
            box(cell, MET2, cb - 0.13, yr1 - 0.51, cb + 0.13, yr1 + 0.99)
            box(cell, MET1, cb - 0.13, yr1 + 0.67, cb + 0.13, yc2 + 0.175)
        x1 = x0 + self.PITCH * (count - 1) + 1.15
        box(cell, MET1, x0 + 0.575 - 0.2, self.ybus - 0.115, x1 - 0.575 + 0.2, self.ybus + 0.115)
        box(cell, NSDM, x0 - 0.7, ys - 0.125, x1 + 0.7, ys + 0.545)
        box(cell, LVTN, x0 - 0.3, ys - 0.18, x1 + 0.3, ys + 0.6)
        for y in (y1, y2):
            box(cell, NSDM, x0 - 0.7, y - 0.125, x1 + 0.7, y + STRIP_GAP + 0.545)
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


def n(w, s, g, d, *flags):
    return (w, s, g, d) + flags


p = n

# mux elements: two slots each, four a group, the NAND2 and the output stage's first inverter
# (five slots) between the groups so that both group nodes run over four inputs only
MIDDLE = 5 * SLOT


def x_el(k):
    """Left edge of mux input k."""
    return 2 * SLOT * k + (MIDDLE if k >= 4 else 0.0)


def x_tap(k):
    """Riser of tap k, between the gates of its mux input's first slot."""
    return x_el(k) + 1.26


XM = x_el(3) + 2 * SLOT        # left edge of the middle slots
# pair k takes tap k-1 at its second slot; pair 4 sits over the middle, between taps 3 and 4
X_PAIR = {k: x_el(k - 1) - SLOT for k in range(1, 9)}
X_PAIR[4] = 19.125
# enable risers of the pairs, between the tap riser and the mux input's enable risers
X_PEN = {k: x_el(k - 1) + 2.6 for k in range(2, 9)}
X_PEN[4] = x_el(3) + 2.6
X_PEN[8] = X_PAIR[8] + 8.65
# the middle's risers: fine node down to the fine loads, output up from the chain row down to
# the register's clock gate, the holds' gates, and the output stage's middle node
X_THB4, X_OUT, X_FINE, X_MID, X_TH4 = XM + 0.45, XM + 3.1, XM + 5.9, XM + 7.2, XM + 10.9
# the fine strip's bus centred under the fine riser
# enable buffer of pair k: its decode row and left edge, in the gaps between the selects
# and where its th input's riser lands, clear of the register's output risers
BUFFERS = {2: ("decode_high", -0.75, 0.4), 3: ("decode_high", 14.55, 17.0), 4: ("decode_low", 22.2, 22.6),
           5: ("decode_low", 27.3, 28.56), 6: ("decode_low", 45.15, 47.1), 7: ("decode_high", 47.7, 48.9),
           8: ("decode_low", 50.25, 51.51)}
X_FINE0 = round(X_FINE - 0.575 - 7.5 * FineRow.PITCH - 0.64, 3)


# a register bit: eleven slots
BIT = 11 * SLOT


def build():
    lib = gdstk.Library("yucquadspine")

    # delay pair: NAND2 of in and en, then the inverter. The 4.8 um enable nfet is two 2.4 um
    # fingers, which set the row's n height; the pfet height is the output stage's 4 um fingers.
    chain_row = Row(2.4, 4.0, 5)
    pair_index = {"in": 0, "x": 1, "en": 2, "mid": 3, "out": 4}
    # The NAND2's output (mid) and the inverter's gates sit in neighbouring slots, with the
    # enable fingers at the ends: with the inverter beyond both fingers, mid ran 9 um and took
    # 3.6 fF, which lengthened the coarse step by a quarter at ss.
    pair = Unit(lib, "delay_pair", chain_row, [
        (n(2.4, "vss", "en", "x"), p(0.42, "vline", "en", "mid")),
        (n(0.96, "x", "in", "mid"), p(1.92, "vline", "in", "mid")),
        (n(1.7, "vss", "mid", "out"), p(3.9, "vline", "mid", "out")),
        (n(2.4, "vss", "en", "x"), None),
    ], pair_index, ["x", "mid"])

    # mux input: 5 um tap pfet sets the row's p height
    mux_row = Row(2.0, 5.0, 7)
    element = Unit(lib, "mux_element", mux_row, [
        (n(2.0, "vss", "t", "an", "lvt"), p(5.0, "vline", "t", "ap")),
        (n(2.0, "an", "en", "grp", "lvt"), p(2.52, "ap", "enb", "grp")),
    ], {"t": 0, "an": 1, "ap": 2, "en": 1, "enb": 2, "grp": 4}, ["an", "ap"],
        {"t": [1.26], "en": [3.95], "enb": [4.7]})

    # one-hot select of tap k: thb, enb = nand(th, next thb), en
    decode_row = Row(0.84, 1.68, 8)
    decode_index = {"th": 0, "thb": 1, "x": 2, "enb": 3, "thbn": 4, "en": 5}
    decode = Unit(lib, "decode_unit", decode_row, [
        (n(0.84, "vss", "th", "thb"), p(1.68, "vline", "th", "thb")),
        (n(0.84, "x", "th", "enb"), p(0.84, "vline", "th", "enb")),
        (n(0.84, "vss", "thbn", "x"), p(0.84, "vline", "thbn", "enb")),
        (n(0.84, "vss", "enb", "en"), p(1.68, "vline", "enb", "en")),
    ], decode_index, ["x"])
    # a pair's enable buffer: a minimum inverter on th, then 2x for the enable gates
    buffer_index = {"th": 6, "penb": 2, "pen": 7}
    buffer = Unit(lib, "enable_buffer", decode_row, [
        (n(0.42, "vss", "th", "penb"), p(0.84, "vline", "th", "penb")),
        (n(0.84, "vss", "penb", "pen"), p(1.68, "vline", "penb", "pen")),
    ], buffer_index, ["penb"])

    # code register bit; 0.5 um keepers
    reg_row = Row(0.84, 1.68, 8)
    # the register rows' upper rail is vdd, strapped apart from vline at the right: a load window
    # then draws nothing from the line's filtered supply
    reg_row.upper_rail = "vdd"
    # the clock phases and the reset run the length of every register row, so they lie
    # two tracks apart with short local nets between
    reg_index = {"ck": 0, "d": 1, "mbx": 1, "qf": 1, "rst_n": 2, "m": 3, "ckb": 4, "mb": 5,
                 "mf": 6, "q": 6, "sb": 7}
    bit = Unit(lib, "register_bit", reg_row, [
        (n(0.42, "d", "ckb", "m"), p(0.42, "d", "ck", "m")),
        (n(0.84, "mbx", "m", "mb"), p(0.84, "vdd", "m", "mb")),
        (n(0.84, "vss", "rst_n", "mbx"), p(0.84, "vdd", "rst_n", "mb")),
        (n(0.42, "vss", "mb", "mf", "long"), p(0.42, "vdd", "mb", "mf", "long")),
        (n(0.42, "mf", "ck", "m"), p(0.42, "mf", "ckb", "m")),
        (n(0.84, "mb", "ck", "sb"), p(0.84, "mb", "ckb", "sb")),
        (n(0.84, "vss", "sb", "q", "lvt"), p(1.68, "vdd", "sb", "q")),
        (n(0.42, "vss", "q", "qf", "long"), p(0.42, "vdd", "q", "qf", "long")),
        (n(0.42, "qf", "ckb", "sb"), p(0.42, "qf", "ck", "sb")),
        # the output inverter's other fingers, one under the reset pfet
        (n(0.84, "vss", "sb", "q", "lvt"), p(0.84, "vdd", "rst_n", "sb")),
        (n(0.84, "vss", "sb", "q", "lvt"), p(1.68, "vdd", "sb", "q")),
    ], reg_index, ["mbx", "qf", "m", "mb", "mf", "sb"])

    # fine decode: 3.36/1.68 drivers set the heights. Its upper rail is vdd, as the register's,
    # so that the unary cells' switch gates reach the level of the binary ones (ip/fine_load.spice)
    fd_row = Row(2.52, 3.36, 7)
    fd_row.upper_rail = "vdd"
    # f3, f4 and f5 run the whole row; the short local nets lie between them, since side by
    # side the three took 12 to 15 fF from each other and switch together
    fd_index = {"f3": 0, "f4": 2, "f5": 4, "u1": 6, "u2": 6, "u3": 6, "u4": 6, "u5": 6, "u6": 6, "u7": 6}
    for k in range(1, 8):
        fd_index[f"ub{k}"] = 1
    for net in ("ub1a", "ub1b", "ub2a", "ub3a", "ub5a", "ub6a", "ub7a"):
        fd_index[net] = 3
    for net in ("ub3b", "ub5b", "ub7b"):
        fd_index[net] = 5
    fd_slots = [
        (n(0.84, "vss", "f5", "ub1"), p(2.52, "vdd", "f5", "ub1a")),
        (n(0.84, "vss", "f4", "ub1"), p(2.52, "ub1a", "f4", "ub1b")),
        (n(0.84, "vss", "f3", "ub1"), p(2.52, "ub1b", "f3", "ub1")),
        (n(1.68, "vss", "ub1", "u1"), p(3.36, "vdd", "ub1", "u1")),
        (n(0.84, "vss", "f5", "ub2"), p(1.68, "vdd", "f5", "ub2a")),
        (n(0.84, "vss", "f4", "ub2"), p(1.68, "ub2a", "f4", "ub2")),
        (n(1.68, "vss", "ub2", "u2"), p(3.36, "vdd", "ub2", "u2")),
        (n(0.84, "vss", "f5", "ub3"), p(1.68, "vdd", "f5", "ub3a")),
        (n(1.68, "ub3b", "f4", "ub3"), p(1.68, "ub3a", "f4", "ub3")),
        (n(1.68, "vss", "f3", "ub3b"), p(1.68, "ub3a", "f3", "ub3")),
        (n(1.68, "vss", "ub3", "u3"), p(3.36, "vdd", "ub3", "u3")),
        (n(0.84, "vss", "f5", "ub4"), p(0.84, "vdd", "f5", "ub4")),
        (n(1.68, "vss", "ub4", "u4"), p(3.36, "vdd", "ub4", "u4")),
        (n(1.68, "ub5b", "f5", "ub5"), p(0.84, "vdd", "f5", "ub5")),
        (n(1.68, "vss", "f4", "ub5b"), p(1.68, "ub5a", "f4", "ub5")),
        (n(1.68, "vss", "f3", "ub5b"), p(1.68, "vdd", "f3", "ub5a")),
        (n(1.68, "vss", "ub5", "u5"), p(3.36, "vdd", "ub5", "u5")),
        (n(1.68, "ub6a", "f4", "ub6"), p(0.84, "vdd", "f4", "ub6")),
        (n(1.68, "vss", "f5", "ub6a"), p(0.84, "vdd", "f5", "ub6")),
        (n(1.68, "vss", "ub6", "u6"), p(3.36, "vdd", "ub6", "u6")),
        (n(2.52, "ub7a", "f3", "ub7"), p(0.84, "vdd", "f3", "ub7")),
        (n(2.52, "ub7b", "f4", "ub7a"), p(0.84, "vdd", "f4", "ub7")),
        (n(2.52, "vss", "f5", "ub7b"), p(0.84, "vdd", "f5", "ub7")),
        (n(1.68, "vss", "ub7", "u7"), p(3.36, "vdd", "ub7", "u7")),
    ]

    rows = {}
    # fine decode straight under the fine loads, so that u1..u7 stay short
    fd = rows["fd"] = RowCell(lib, "fine_decode", fd_row, fd_index, X_FINE0 + 62.0)
    fd.add_slots(fd_slots, X_FINE0)

    controls = ["f0", "f1", "f2", "f2"] + [f"u{k}" for k in range(1, 8) for _ in range(4)]
    rows["fine"] = FineRow(lib, controls, X_FINE0)

    # tap select; one empty track on each side of the group nodes and below the fine node
    taps = ["in"] + [f"t{k}" for k in range(1, 8)]
    mux_index = {"bxa": 0, "bxb": 1, "thb4": 2, "th4": 2, "omid": 3, "grp0": 4, "grp1": 4, "fine": 6}
    mux = rows["mux"] = RowCell(lib, "mux", mux_row, mux_index, x_el(7) + 2 * SLOT + 1.0)
    mux.add_slots([
        # NAND2; its pull-down is two half-width stacks in opposite order (bxa, bxb)
        (n(1.5, "bxa", "grp0", "fine", "lvt"), p(3.5, "vline", "grp0", "fine")),
        (n(1.5, "vss", "grp0", "bxb", "lvt"), p(1.68, "vline", "thb4", "grp0")),
        # output stage, first inverter: its input is the fine node
        (n(1.5, "vss", "fine", "omid"), p(3.0, "vline", "fine", "omid")),
        (n(1.5, "bxb", "grp1", "fine", "lvt"), p(3.5, "vline", "grp1", "fine")),
        (n(1.5, "vss", "grp1", "bxa", "lvt"), p(1.68, "vline", "th4", "grp1")),
    ], XM)
    enables = [("thb1", "th1")] + [(f"en{k}", f"enb{k}") for k in range(1, 7)] + [("th7", "thb7")]
    for k in range(8):
        en, enb = enables[k]
        mux.add_unit(element, x_el(k), {"t": taps[k], "en": en, "enb": enb, "grp": f"grp{k // 4}"})
        mux.index.update({taps[k]: 0, en: 1, enb: 2})

    # delay chain in two rows, odd pairs next to the mux; each tap's riser rises from its mux
    # input through both rows
    chain_a = rows["chain_a"] = RowCell(lib, "chain_a", chain_row, {"omid": 3, "out": 4}, X_PAIR[8] + 4 * SLOT + 1.0)
    chain_b = rows["chain_b"] = RowCell(lib, "chain_b", chain_row, {}, X_PAIR[8] + 4 * SLOT + 1.0)
    outs = taps[1:] + ["dummy"]
    for k in range(1, 9):
        row = chain_a if k % 2 else chain_b
        en = "vline" if k == 1 else f"pen{k}"
        row.add_unit(pair, X_PAIR[k], {"in": taps[k - 1], "out": outs[k - 1], "en": en})
        row.index.update({taps[k - 1]: 0, outs[k - 1]: 4, en: 2})
    # pair 1 runs always: its enable track goes up to the rail beside its second finger
    chain_a.tie_up("vline", X_PAIR[1] + 3 * SLOT + UPPER_GATE)
    # output stage, second inverter, over the first: 8/4 um as two 4/2 um fingers
    chain_a.add_slots([(n(2.0, "vss", "omid", "out"), p(4.0, "vline", "omid", "out"))] * 2, XM + 2 * SLOT)

    # one-hot selects: odd taps in the lower row, even ones above, each under its mux input;
    # the pairs' enable buffers and thb7 fill the gaps
    low = rows["decode_low"] = RowCell(lib, "decode_low", decode_row, {}, 62.0)
    high = rows["decode_high"] = RowCell(lib, "decode_high", decode_row, {}, 62.0)
    for k in range(1, 7):
        row = low if k % 2 else high
        nets = {"th": f"th{k}", "thb": f"thb{k}", "thbn": f"thb{k + 1}", "en": f"en{k}", "enb": f"enb{k}"}
        row.add_unit(decode, x_el(k) - 5.85, nets)
        for formal, net in nets.items():
            row.index[net] = decode_index[formal]
    low.index.update({"th7": 0, "thb7": 1})
    low.add_slots([(n(0.84, "vss", "th7", "thb7"), p(1.68, "vline", "th7", "thb7"))], x_el(7) - 5.85)
    for k, (name, x, _) in BUFFERS.items():
        row = rows[name]
        row.add_unit(buffer, x, {"th": f"th{k - 1}#b", "pen": f"pen{k}"})
        row.index.update({f"th{k - 1}#b": 6, f"pen{k}": 7})

    # code register: the clock gate in a row of its own above the bits, tall enough for its
    # 3.36 um NAND and the 13.44/6.72 um clock drivers as 3.36/1.68 um fingers
    gate_row = Row(1.68, 3.36, 8)
    gate_row.upper_rail = "vdd"
    gate_slots = [
        (n(0.42, "vss", "out", "clkb"), p(0.84, "vdd", "out", "clkb")),
        (n(0.42, "gl", "clkb", "win"), p(0.42, "gl", "out", "win")),
        (n(0.42, "vss", "gl", "glb"), p(0.42, "vdd", "gl", "glb")),
        (n(0.42, "vss", "glb", "gen"), p(0.42, "vdd", "glb", "gen")),
        (n(0.42, "gl", "out", "gen"), p(0.42, "gl", "clkb", "gen")),
        (n(1.68, "gx", "out", "gn"), p(3.36, "vdd", "out", "gn")),
        (n(1.68, "gx", "out", "gn"), p(3.36, "vdd", "gen", "gn")),
        (n(1.68, "vss", "gen", "gx"), None),
        (n(1.68, "vss", "gen", "gx"), None),
    ] + [(n(1.68, "vss", "gn", "gclk"), p(3.36, "vdd", "gn", "gclk"))] * 4 \
      + [(n(1.68, "vss", "gn", "gnb"), p(3.36, "vdd", "gn", "gnb"))] \
      + [(n(1.68, "vss", "gnb", "gclkb"), p(3.36, "vdd", "gnb", "gclkb"))] * 4
    # gn and gnb run at the top of the band, away from the clock phases that they drive the
    # other way: beside them (gn on 1, gnb on 3) they took 5.2 and 4.2 fF from gclk and gclkb
    gate_index = {"gclk": 0, "clkb": 1, "rst_n": 2, "out": 3, "gclkb": 4, "win": 5,
                  "glb": 5, "gx": 5, "gl": 6, "gn": 6, "gen": 7, "gnb": 7}
    gate = rows["register1"] = RowCell(lib, "clock_gate", gate_row, gate_index, SLOT * len(gate_slots) + 0.5)
    gate.add_slots(gate_slots, 0.0)
    # bit rows below it, f3, f4, f5 and f0 at their left ends, next to the risers that take the
    # fine code up
    order = [["f3", "th1", "th2"], ["f4", "th3", "th5"], ["f5", "th6", "th7"], ["f0", "f1", "f2"], [None, "th4"]]
    registers = []
    for r, names in enumerate(order, start=1):
        row = rows[f"register{r + 1}"] = RowCell(lib, f"register{r + 1}", reg_row, dict(reg_index),
                                                 BIT * len(names) + 0.5)
        row.index.update({"gclk": 0, "gclkb": 4})
        for i, q in enumerate(names):
            if q is None:
                continue
            d = "d" + q
            x = BIT * i
            row.add_unit(bit, x, {"d": d, "q": q, "ck": "gclk", "ckb": "gclkb"})
            row.index.update({d: 1, q: 6})
            registers.append((row, q, x, r))
    return lib, rows, registers


def assemble():
    lib, rows, registers = build()
    top = lib.new_cell("segment")
    regs = [rows[f"register{r}"] for r in range(1, 7)]
    order = [f"register{r}" for r in range(6, 0, -1)] + \
            ["decode_low", "decode_high", "fd", "fine", "mux", "chain_a", "chain_b"]
    y = 0.0
    for name in order:
        rows[name].y = y
        y += (rows[name].height if name == "fine" else rows[name].row.height) + 0.6
    height = y - 0.6
    routes = Routes(top)
    fd, fine, mux = rows["fd"], rows["fine"], rows["mux"]
    chain_a, chain_b = rows["chain_a"], rows["chain_b"]
    low, high = rows["decode_low"], rows["decode_high"]
    taps = ["in"] + [f"t{k}" for k in range(1, 8)]

    # taps: from the mux input up through the driving pair's row and the next pair's
    for k in range(8):
        points = [(mux, x_tap(k))]
        if k >= 1:
            points.append((chain_a if k % 2 else chain_b, x_tap(k)))
        points.append((chain_b if k % 2 else chain_a, x_tap(k)))
        routes.connect(taps[k], points)
    # pair enables, from their buffers straight up through the mux
    for k in range(2, 9):
        row = chain_a if k % 2 else chain_b
        routes.connect(f"pen{k}", [(rows[BUFFERS[k][0]], X_PEN[k]), (row, X_PEN[k])])

    # one-hot selects straight up to their mux inputs
    for k in range(1, 7):
        row = low if k % 2 else high
        routes.connect(f"en{k}", [(mux, x_el(k) + 3.95), (row, x_el(k) + 3.95)])
        routes.connect(f"enb{k}", [(mux, x_el(k) + 4.7), (row, x_el(k) + 4.7)])
    routes.connect("thb1", [(mux, x_el(0) + 3.95), (low, x_el(0) + 3.95)])
    routes.connect("thb7", [(mux, x_el(7) + 4.7), (low, x_el(7) + 4.7)])
    routes.connect("thb4", [(mux, X_THB4), (high, X_THB4)])
    # next tap's inverse between the two decode rows
    for k in range(1, 7):
        x = x_el(k) - 5.85 + 6.8
        routes.connect(f"thb{k + 1}", [(low if k % 2 else high, x), (high if k % 2 else low, x)])

    # fine node down into the middle of the fine bus; output stage's middle node up
    routes.connect("fine", [(mux, X_FINE), (fine, X_FINE)])
    routes.connect("omid", [(mux, X_MID), (chain_a, X_MID)])
    # output: from the second inverter down to the clock gate
    routes.connect("out", [(chain_a, X_OUT), (regs[0], X_OUT)])

    # register outputs: q risers step 0.75 um a row, metal 4 lanes over the top register row
    reg = {q: (row, x + 18.6 + 0.75 * r) for row, q, x, r in registers}
    lane = regs[0].y + 0.8
    extra = {"th1": [(mux, x_el(0) + 4.7)], "th4": [(mux, X_TH4)], "th7": [(mux, x_el(7) + 3.95)]}
    for k in range(1, 8):
        q = f"th{k}"
        points = [reg[q]]
        if k <= 6:
            points.append((low if k % 2 else high, x_el(k) - 5.85 + 2.4))
        else:
            points.append((low, x_el(7) - 5.85 + 0.6))
        name, _, x = BUFFERS[k + 1]
        points.append(((rows[name], f"{q}#b"), x))
        routes.connect(q, points + extra.get(q, []), lane)
        lane += 0.7

    # fine controls over the fine decode; fine code bits come up the left side. Every riser
    # here stands in a gap between the enable risers that pass up to the mux and the chain.
    lane = fd.y + 0.8
    ends = {"u1": 15.9, "u2": 24.6, "u3": 34.3, "u4": 39.7, "u5": 49.6, "u6": 57.2, "u7": 67.4}
    cells = {"u1": 12.0, "u2": 16.9, "u3": 22.6, "u4": 28.1, "u5": 33.0, "u6": 38.9, "u7": 43.9}
    for u in ends:
        routes.connect(u, [(fd, ends[u]), (fine, cells[u])], lane)
        lane += 0.7
    bottom = {"f0": (fine, 6.3), "f1": (fine, 5.5), "f2": (fine, 10.6),
              "f3": (fd, 1.15), "f4": (fd, 1.85), "f5": (fd, 2.55)}
    upper = regs[1].y + 0.8
    for i, f in enumerate(bottom):
        # 1.4 um apart: the six bits switch together at a code load
        x = -3.6 - 1.4 * i
        routes.connect(f, [bottom[f]], lane, reach=[x])
        routes.connect(f, [reg[f]], upper, reach=[x])
        routes.jog(f, x, lane, upper)
        lane += 0.7
        # 1 um apart over the register, where the lanes of f1 and f2 run 50 to 75 um
        upper += 1.0

    # clock and reset of the register rows at the left
    for net, x in (("gclk", -1.0), ("gclkb", -2.6)):
        routes.connect(net, [(row, x) for row in regs])
    routes.connect("rst_n", [(row, -1.8) for row in regs[1:]])
    routes.check()

    for name in order:
        row = rows[name]
        row.finish()
        top.add(gdstk.Reference(row.cell, (0, row.y)))

    # supply straps joining the rails: vss at the left. At the right, vdd on an outer strap from
    # the register rows up to the fine decode, and vline on an inner one over the decode rows and
    # again above the fine decode, whose vdd rail passes between; a metal 2 bridge over that rail
    # joins the two vline pieces.
    box(top, MET1, XL - 1.2, 0, XL - 0.6, height)
    fd_top = fd.y + fd.row.height
    box(top, MET1, XR + 1.8, 0, XR + 2.4, fd_top)
    vline_low = high.y + high.row.height
    box(top, MET1, XR + 0.6, low.y, XR + 1.2, vline_low)
    box(top, MET1, XR + 0.6, fd_top + 0.6, XR + 1.2, height)
    xb = XR + 0.9
    for yv in (vline_low - 0.25, fd_top + 0.85):
        square(top, VIA1, xb, yv, 0.075)
    box(top, MET2, xb - 0.15, vline_low - 0.41, xb + 0.15, fd_top + 1.01)
    label(top, MET1, XL - 0.9, 0.24, "vss")
    label(top, MET1, XR + 2.1, regs[-1].row.ytop + 0.24, "vdd")
    label(top, MET1, XR + 0.9, low.y + low.row.ytop + 0.24, "vline")

    # ports
    label(top, MET3, x_tap(0), chain_a.track_y("in"), "in")
    label(top, MET3, X_OUT, chain_a.track_y("out"), "out")
    label(top, MET3, -1.8, regs[1].track_y("rst_n"), "rst_n")
    label(top, MET2, 2.55 + 1.9 + 0.22, regs[0].track_y("win"), "win")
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
