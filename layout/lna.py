#!/usr/bin/env python3
"""Draws the LNA core (cell lna of spice/lna.spice) on the kit's layers into build/gds/lna.gds."""

import os
import sys

import klayout.db as db

# LAYERS
# GDS numbers from the kit's KLayout layer map.
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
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

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """One cell of the layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, x, y, text):
        for purpose in (LABEL[layer], PIN[layer]):
            index = self.layout.layer(*purpose)
            self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.DBox(snap(x) - 0.07, snap(y) - 0.07, snap(x) + 0.07, snap(y) + 0.07))

    def place(self, other, x, y, mirror_x=False):
        trans = db.DCplxTrans(1, 180 if mirror_x else 0, mirror_x, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))


# CONTACTS AND VIAS
# Each draws a square cut centred on (x, y) with its enclosures, from the kit's rules
# (licon and mcon 0.17, via 0.15, via2 and via3 0.2).

def licon_diff(c, x, y):
    c.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcon(c, x, y):
    c.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    c.box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def via1(c, x, y):
    c.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    c.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    c.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(c, x, y):
    c.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    c.box(MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def via3(c, x, y):
    c.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.box(MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    c.box(MET4, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def stack(c, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(c, x, y)
    if top in (MET3, MET4):
        via2(c, x, y)
    if top == MET4:
        via3(c, x, y)


def wire(c, layer, points, width):
    """A path of straight segments, each a box; corners are squared by the half width."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        c.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# TRANSISTOR
# Fingers run along y with their gates along x. Source and drain strips carry a column of
# diffusion contacts, li1 and mcons, and a met1 strip that runs from `low` to `high` so
# that the strip can meet a net's track above or below the device. Gates join in a poly
# bar above (gate_side 'top') or below, contacted at the bar's ends on li1 and met1.

SD = 0.45          # source or drain strip between gates: licon 0.17 with 0.14 to each gate
END = 0.45         # diffusion beyond the outer gates
BAR_GAP = 0.35     # poly bar from the diffusion, so its licons stay 0.19 from it
BAR = 0.4


class Mos:
    def __init__(self, c, x, y, w, l, fingers, kind, gates="top", strip_low=None, strip_high=None,
                 gate_ends=("left", "right"), dummies=()):
        self.c, self.x, self.y, self.w, self.l = c, x, y, w, l
        self.fingers = fingers
        self.pitch = l + SD
        self.width = 2 * END + fingers * l + (fingers - 1) * SD
        self.strips = []
        self.gate_pins = {}
        if isinstance(gates, str):
            gates = [gates] * fingers

        # DIFFUSION AND IMPLANT
        c.box(DIFF, x, y, x + self.width, y + w)
        implant = NSDM if kind == "n" else PSDM
        c.box(implant, x - 0.125, y - 0.125, x + self.width + 0.125, y + w + 0.125)

        # SOURCE AND DRAIN STRIPS
        low = y if strip_low is None else strip_low
        high = y + w if strip_high is None else strip_high
        centres = [x + END / 2 + 0.03] + [x + END + (i + 1) * l + i * SD + SD / 2 for i in range(fingers - 1)]
        centres.append(x + self.width - END / 2 - 0.03)
        count = max(1, int((w - 0.12 - 0.17) / 0.34) + 1)
        span = (count - 1) * 0.34
        for cx in centres:
            for k in range(count):
                cy = y + w / 2 - span / 2 + k * 0.34
                c.box(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            c.box(LI, cx - 0.085, y + w / 2 - span / 2 - 0.165, cx + 0.085, y + w / 2 + span / 2 + 0.165)
            mcount = max(1, int((span + 0.17 - 0.17) / 0.36) + 1)
            mspan = (mcount - 1) * 0.36
            for k in range(mcount):
                cy = y + w / 2 - mspan / 2 + k * 0.36
                c.box(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            c.box(MET1, cx - 0.145, min(low, y + w / 2 - mspan / 2 - 0.115), cx + 0.145,
                  max(high, y + w / 2 + mspan / 2 + 0.115))
            self.strips.append(cx)

        # GATES
        for i, side in enumerate(gates):
            gx = x + END + i * self.pitch
            if side == "top":
                c.box(POLY, gx, y - 0.13, gx + l, y + w + BAR_GAP + BAR)
            else:
                c.box(POLY, gx, y - BAR_GAP - BAR, gx + l, y + w + 0.13)

        # Dummy gates get a pad of their own under the finger instead of a bar.
        self.dummy_pins = []
        for i in dummies:
            gx = x + END + i * self.pitch + l / 2
            by = y - BAR_GAP - BAR
            c.box(POLY, gx - max(l, 0.5) / 2, by, gx + max(l, 0.5) / 2, by + BAR)
            cy = by + BAR / 2
            c.box(LICON, gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
            c.box(NPC, gx - 0.185, cy - 0.185, gx + 0.185, cy + 0.185)
            c.box(LI, gx - 0.165, cy - 0.085, gx + 0.165, cy + 0.085)
            mcon(c, gx, cy)
            self.dummy_pins.append((gx, cy))
        for side in set(s for i, s in enumerate(gates) if i not in dummies):
            index = [i for i, s in enumerate(gates) if s == side and i not in dummies]
            ends_here = gate_ends[side] if isinstance(gate_ends, dict) else gate_ends
            left = x + END + index[0] * self.pitch
            right = x + END + index[-1] * self.pitch + l
            by = y + w + BAR_GAP if side == "top" else y - BAR_GAP - BAR
            ends = []
            if "left" in ends_here:
                ends.append(left - 0.8)
            if "right" in ends_here:
                ends.append(right + 0.8)
            c.box(POLY, min([left] + ends) - 0.25, by, max([right] + ends) + 0.25, by + BAR)
            pins = []
            for ex in ends:
                cy = by + BAR / 2
                c.box(LICON, ex - 0.085, cy - 0.085, ex + 0.085, cy + 0.085)
                c.box(NPC, ex - 0.185, cy - 0.185, ex + 0.185, cy + 0.185)
                c.box(LI, ex - 0.165, cy - 0.085, ex + 0.165, cy + 0.085)
                mcon(c, ex, cy)
                pins.append((ex, cy))
            self.gate_pins[side] = pins


# TAPS
# A row of tap contacts: p+ in the substrate or a p-well, n+ in an n-well.

def tap(c, x0, y0, x1, y1, kind):
    c.box(TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    c.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.24 - 0.17) / 0.34) + 1)
    span = (count - 1) * 0.34
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for k in range(count):
        offset = -span / 2 + k * 0.34
        px, py = (cx + offset, cy) if horizontal else (cx, cy + offset)
        c.box(LICON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    mcount = max(1, int((span + 0.17 - 0.17) / 0.36) + 1)
    mspan = (mcount - 1) * 0.36
    if horizontal:
        c.box(LI, cx - span / 2 - 0.165, cy - 0.085, cx + span / 2 + 0.165, cy + 0.085)
        for k in range(mcount):
            px = cx - mspan / 2 + k * 0.36
            c.box(MCON, px - 0.085, cy - 0.085, px + 0.085, cy + 0.085)
        c.box(MET1, cx - mspan / 2 - 0.145, cy - 0.115, cx + mspan / 2 + 0.145, cy + 0.115)
    else:
        c.box(LI, cx - 0.085, cy - span / 2 - 0.165, cx + 0.085, cy + span / 2 + 0.165)
        for k in range(mcount):
            py = cy - mspan / 2 + k * 0.36
            c.box(MCON, cx - 0.085, py - 0.085, cx + 0.085, py + 0.085)
        c.box(MET1, cx - 0.115, cy - mspan / 2 - 0.145, cx + 0.115, cy + mspan / 2 + 0.145)


def ring(c, x0, y0, x1, y1, kind, width=0.5):
    """A closed tap ring whose inner edge is the given box."""
    tap(c, x0 - width, y0 - width, x1 + width, y0, kind)
    tap(c, x0 - width, y1, x1 + width, y1 + width, kind)
    tap(c, x0 - width, y0, x0, y1, kind)
    tap(c, x1, y0, x1 + width, y1, kind)


# MIM UNIT
# capm 10 x 10 um on its met3 bottom plate, with a via3 grid to the met4 top plate.
UNIT = 10.0
PLATE = 0.14 + 0.01


def mim(c, x, y, size=UNIT):
    c.box(CAPM, x, y, x + size, y + size)
    c.box(MET3, x - PLATE, y - PLATE, x + size + PLATE, y + size + PLATE)
    count = int((size - 1.0) / 0.8)
    span = (count - 1) * 0.8
    for i in range(count):
        for j in range(count):
            vx = x + size / 2 - span / 2 + i * 0.8
            vy = y + size / 2 - span / 2 + j * 0.8
            c.box(VIA3, vx - 0.1, vy - 0.1, vx + 0.1, vy + 0.1)
    c.box(MET4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)


# TRACKS
# Every net of a routing channel has a met2 track at a height chosen by hand. A pin drops
# straight onto its net's track on met1 and lands with a via; a riser joins two tracks of
# one net on met3. Nothing here searches for a path.

TRACK = 0.3


def drop(c, x, y, track_y):
    wire(c, MET1, [(x, y), (x, track_y)], 0.29)
    via1(c, x, track_y)


def tracks(c, pins, heights, reach=()):
    """pins: (net, x, y) points on met1; heights: net -> track y; reach: (net, x) extra track ends."""
    spans = {}
    for i, (net, x, y) in enumerate(pins):
        for other, ox, oy in pins[i + 1:]:
            low, high = sorted((y, heights[net]))
            olow, ohigh = sorted((oy, heights[other]))
            if other != net and abs(ox - x) < 0.45 and low < ohigh + 0.2 and olow < high + 0.2:
                raise ValueError(f"{net} at x={x:.3f} and {other} at x={ox:.3f} cross in a channel")
        drop(c, x, y, heights[net])
        spans.setdefault(net, []).append(x)
    for net, x in reach:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        if len(xs) > 1:
            wire(c, MET2, [(min(xs), heights[net]), (max(xs), heights[net])], TRACK)


def riser(c, x, y0, y1, width=0.4):
    """Joins two met2 tracks at x on met3."""
    via2(c, x, y0)
    via2(c, x, y1)
    wire(c, MET3, [(x, y0), (x, y1)], width)


def tap_li(c, x0, y0, x1, y1, kind):
    """A tap strip with contacts and li1 only, so met1 can cross it."""
    c.box(TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    c.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.24 - 0.17) / 0.34) + 1)
    span = (count - 1) * 0.34
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for k in range(count):
        offset = -span / 2 + k * 0.34
        px, py = (cx + offset, cy) if horizontal else (cx, cy + offset)
        c.box(LICON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    if horizontal:
        c.box(LI, cx - span / 2 - 0.165, cy - 0.085, cx + span / 2 + 0.165, cy + 0.085)
    else:
        c.box(LI, cx - 0.085, cy - span / 2 - 0.165, cx + 0.085, cy + span / 2 + 0.165)


class Row:
    """Devices of one row placed left to right; each strip and gate pad is a pin of a net."""

    def __init__(self, c, x, y, kind, gap=1.6):
        self.c, self.cursor, self.y, self.kind, self.gap = c, x, y, kind, gap
        self.up, self.down = [], []
        self.left = x

    def add(self, w, l, strips, gate, gate_side="bottom", directions=None, gates=None, dummies=(),
            gate_ends=("left",), shift=0.0):
        """strips: net of each strip; directions: 'up' or 'down' for each; gate: net of the bar."""
        x = self.cursor + 0.8 + shift
        fingers = len(strips) - 1
        m = Mos(self.c, x, self.y, w, l, fingers, self.kind, gates=gates or gate_side,
                gate_ends=gate_ends, dummies=dummies)
        top, bottom = self.y + w, self.y
        for net, sx, direction in zip(strips, m.strips, directions or ["down"] * len(strips)):
            (self.up if direction == "up" else self.down).append((net, sx, top if direction == "up" else bottom))
        for side, pins in m.gate_pins.items():
            name = gate[side] if isinstance(gate, dict) else gate
            for px, py in pins:
                (self.up if side == "top" else self.down).append((name, px, py))
        self.cursor = x + m.width + 0.8 + self.gap
        m.pins = (x, self.y)
        return m


# OTA CORE
# Three rows, the input pair nearest the capacitor array: the PMOS folding row in the
# VDD n-well at the bottom, the NMOS sinks, cascodes and bias above it, then the pair.
# Channel A between the PMOS and NMOS rows holds the folding nets, channel B under the
# pair holds TAIL and the drains of the pair.

def draw_ota(layout):
    c = Canvas(layout, "lna_ota")
    pins = {}

    # PMOS ROW
    # The folding sources xsp (A) and xsn (B) interleave as AABBBBAA, so that both sit on
    # one centroid, with the PB diode xpb and the NC feeder xpn at the ends of the same
    # diffusion, since every finger there has its gate on PB.
    prow = Row(c, 0, 0, "p")
    xcn = prow.add(2, 1, ["OUTN", "FN"], {"top": "PC"}, "top", ["up", "up"])
    xpc = prow.add(0.42, 8, ["PC", "VDD"], {"top": "PC"}, "top", ["up", "down"])
    fold = prow.add(2, 16, ["PB", "VDD", "FP", "VDD", "FN", "VDD", "FN", "VDD", "FP", "VDD", "NC"], "PB", "bottom",
                    ["up", "down", "up", "down", "up", "down", "up", "down", "up", "down", "up"])
    xcp = prow.add(2, 1, ["FP", "OUTP"], {"top": "PC"}, "top", ["up", "up"])
    width = prow.cursor
    prow.down = [p for p in prow.down if p[0] != "PB"]

    # The PB bar joins its diode strip beside it instead of a track.
    px, py = fold.gate_pins["bottom"][0]
    wire(c, MET1, [(px, py), (fold.strips[0], py), (fold.strips[0], 2.0)], 0.29)

    # VDD rail and n-well
    rail = -1.8
    tap(c, 0.3, rail - 0.225, width - 0.3, rail + 0.225, "n")
    for net, x, y in list(prow.down):
        if net == "VDD":
            wire(c, MET1, [(x, y), (x, rail)], 0.29)
    prow.down = [p for p in prow.down if p[0] != "VDD"]
    c.box(NWELL, 0, rail - 0.225 - 0.18, width, 2.0 + 0.18)
    pins["VDD"] = (width / 2, rail)

    # CHANNEL A
    a0 = 3.6
    order_a = ["FP", "FN", "PB", "NC", "PC", "OUTP", "OUTN", "SP", "SN", "CMC", "IBIAS"]
    height_a = {net: a0 + 0.6 * i for i, net in enumerate(order_a)}

    # NMOS ROW
    # The output sinks xop (A) and xon (B) as ABBA. The tail's six units share one diffusion
    # with the IBIAS diode xb0, so all seven fingers mirror the same reference.
    yn = a0 + 0.6 * len(order_a) + 1.2
    nrow = Row(c, 2.0, yn, "n")
    xkn = nrow.add(2, 1, ["SN", "OUTN"], "NC", "bottom", ["down", "down"])
    sink = nrow.add(2, 16, ["SP", "VSS", "SN", "VSS", "SP"], "CMC", "bottom", ["down", "up", "down", "up", "down"])
    xkp = nrow.add(2, 1, ["OUTP", "SP"], "NC", "bottom", ["down", "down"])
    xnn = nrow.add(0.42, 8, ["NC", "VSS"], "NC", "bottom", ["down", "up"])
    bias = nrow.add(2, 4, ["PC", "VSS", "PB"], "IBIAS", "bottom", ["down", "up", "down"])
    tail = nrow.add(2, 4, ["IBIAS", "VSS", "TAIL", "VSS", "TAIL", "VSS", "TAIL", "VSS"], "IBIAS", "bottom",
                    ["down", "up", "up", "up", "up", "up", "up", "up"])
    width = max(width, nrow.cursor)

    # substrate rail over the NMOS row, li1 only so that TAIL crosses it on met1
    vss_rail = yn + 2 + 0.9
    tap_li(c, 0.3, vss_rail - 0.225, width - 0.3, vss_rail + 0.225, "p")
    for net, x, y in list(nrow.up):
        if net == "VSS":
            wire(c, MET1, [(x, y), (x, vss_rail)], 0.29)
            mcon(c, x, vss_rail)
    nrow.up = [p for p in nrow.up if p[0] != "VSS"]

    tracks(c, prow.up + nrow.down, height_a, reach=[("CMC", 0.3), ("IBIAS", 0.3)])

    # CHANNEL B AND INPUT PAIR
    # xip (A) and xin (B) in ABBA, each unit two fingers around its drain, with a dummy
    # finger at each end, off, on TAIL. Gate A is joined above and leaves at the left for
    # GP; gate B is joined below and leaves at the right for GN.
    b0 = vss_rail + 0.9
    order_b = ["TAIL", "FN", "FP", "VSS"]
    height_b = {net: b0 + 0.6 * i for i, net in enumerate(order_b)}
    yp = b0 + 0.6 * len(order_b) + 2.2
    pair_width = 0.9 + 10 * 6 + 9 * SD
    xp = (width - pair_width) / 2
    gates = ["bottom", "top", "top", "bottom", "bottom", "bottom", "bottom", "top", "top", "bottom"]
    pair = Mos(c, xp, yp, 20, 6, 10, "n", gates=gates, dummies=(0, 9),
               gate_ends={"top": ("left",), "bottom": ("right",)})
    nets = ["TAIL", "TAIL", "FN", "TAIL", "FP", "TAIL", "FP", "TAIL", "FN", "TAIL", "TAIL"]
    pair_pins = [(net, x, yp) for net, x in zip(nets, pair.strips)]
    pair_pins += [("VSS", x, y) for x, y in pair.dummy_pins]
    tracks(c, nrow.up + pair_pins, height_b, reach=[("VSS", 0.3), ("VSS", width - 0.3)])
    for x in (0.8, width - 0.8):
        mcon(c, x, vss_rail)
        wire(c, MET1, [(x, vss_rail), (x, height_b["VSS"])], 0.29)
        via1(c, x, height_b["VSS"])
    pins["GP"] = pair.gate_pins["top"][0]
    pins["GN"] = pair.gate_pins["bottom"][0]

    # substrate ring around the pair, on li1, tied to VSS at both lower corners
    r0, r1 = xp - 1.2, xp + pair_width + 1.2
    s0, s1 = yp - 1.4, yp + 20 + 1.4
    for x0, y0, x1, y1 in [(r0 - 0.45, s0 - 0.45, r1 + 0.45, s0), (r0 - 0.45, s1, r1 + 0.45, s1 + 0.45),
                           (r0 - 0.45, s0, r0, s1), (r1, s0, r1 + 0.45, s1)]:
        tap_li(c, x0, y0, x1, y1, "p")
    for x in (r0 - 0.225, r1 + 0.225):
        mcon(c, x, s0 - 0.225)
        wire(c, MET1, [(x, s0 - 0.225), (x, height_b["VSS"])], 0.29)
        via1(c, x, height_b["VSS"])

    # FOLDING NODES DOWN TO CHANNEL A
    for net, x in [("FN", width - 3.0), ("FP", width - 4.0)]:
        riser(c, x, height_a[net], height_b[net])
        wire(c, MET2, [(x, height_a[net]), (max(p[1] for p in prow.up if p[0] == net), height_a[net])], TRACK)
        wire(c, MET2, [(x, height_b[net]), (max(p[1] for p in pair_pins if p[0] == net), height_b[net])], TRACK)

    pins.update({"VSS": (0.3, height_b["VSS"]), "OUTP": (width, height_a["OUTP"]), "OUTN": (0, height_a["OUTN"]),
                 "CMC": (0.3, height_a["CMC"]), "IBIAS": (0.3, height_a["IBIAS"])})
    wire(c, MET2, [(0, height_a["OUTN"]), (min(p[1] for p in prow.up + nrow.down if p[0] == "OUTN"), height_a["OUTN"])], TRACK)
    wire(c, MET2, [(width, height_a["OUTP"]), (max(p[1] for p in prow.up + nrow.down if p[0] == "OUTP"), height_a["OUTP"])], TRACK)
    c.width, c.height = width, s1 + 0.45
    return c, pins


# PSEUDO-RESISTOR UNIT
# The PMOS pair sits in its own n-well on its midpoint M, the gate follower in its own
# deep n-well with its p-well tap on its source G, and the sink and midpoint capacitor
# between them on the substrate. The deep n-well keeps 4.5 um from the pair's n-well.
# Units stack 11.78 um apart, the deep n-well spacing, and a chain runs from A at the top
# to B at the bottom. VTUNE, VSS and VDD run through the column on met3.

UNIT_PITCH = 11.78
RES_VTUNE_X, RES_VSS_X, RES_VDD_X = 3.3, 6.3, 15.0
RES_A_X, RES_B_X = 1.055, 2.595


def draw_pseudores(layout):
    c = Canvas(layout, "lna_pseudores")

    # PMOS PAIR
    pair = Mos(c, 0.8, 2.5, 1, 0.35, 2, "p", gates="top", gate_ends=("left",))
    tap_li(c, 0.8, 1.6, 2.85, 2.05, "n")
    mcon(c, pair.strips[1], 1.825)
    c.box(NWELL, 0.5, 1.35, 3.15, 3.68)

    # SINK AND MIDPOINT CAPACITOR
    sink = Mos(c, 4.0, 0.6, 0.84, 1, 1, "n", gates="bottom", gate_ends=("left",))
    cap = Mos(c, 4.0, 2.6, 2, 2, 1, "n", gates="top", gate_ends=("left",))
    tap(c, 4.15, -0.85, 6.9, -0.4, "p")
    c.box(MET1, 4.15, -0.85, 6.9, -0.4)

    # FOLLOWER IN ITS DEEP N-WELL
    hole = (8.83, 1.03, 14.33, 4.45)
    follower = Mos(c, 10.43, 2.43, 0.42, 2, 1, "n", gates="top", gate_ends=("left",))
    tap(c, 9.43, 2.43, 9.83, 2.85, "p")
    wire(c, MET1, [(9.63, 2.64), (follower.strips[0], 2.64)], 0.23)
    c.box(DNWELL, hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    for x0, y0, x1, y1 in [(hole[0] - 1.43, hole[1] - 1.43, hole[2] + 1.43, hole[1]),
                           (hole[0] - 1.43, hole[3], hole[2] + 1.43, hole[3] + 1.43),
                           (hole[0] - 1.43, hole[1], hole[0], hole[3]),
                           (hole[2], hole[1], hole[2] + 1.43, hole[3])]:
        c.box(NWELL, x0, y0, x1, y1)
    tap(c, hole[0] - 1.0, hole[1] - 1.0, hole[2] + 1.0, hole[1] - 0.6, "n")
    wire(c, MET1, [(follower.strips[1], 2.64), (follower.strips[1], hole[1] - 0.8)], 0.32)

    # GATE NET G
    gx, gy = pair.gate_pins["top"][0]
    wire(c, MET1, [(gx, gy), (gx, 2.1)], 0.32)
    wire(c, MET1, [(sink.strips[0], 1.44), (sink.strips[0], 2.1)], 0.32)
    wire(c, MET1, [(follower.strips[0], 2.64), (follower.strips[0], 2.1)], 0.32)
    for x in (gx, sink.strips[0], follower.strips[0]):
        via1(c, x, 2.1)
    wire(c, MET2, [(gx, 2.1), (follower.strips[0], 2.1)], TRACK)

    # MIDPOINT NET M
    cx, cy = cap.gate_pins["top"][0]
    fx, fy = follower.gate_pins["top"][0]
    wire(c, MET1, [(pair.strips[1], 1.825), (pair.strips[1], 4.8)], 0.32)
    wire(c, MET1, [(cx, cy), (cx, 4.8)], 0.32)
    wire(c, MET1, [(fx, fy), (fx, 4.8)], 0.32)
    for x in (pair.strips[1], cx, fx):
        via1(c, x, 4.8)
    wire(c, MET2, [(pair.strips[1], 4.8), (fx, 4.8)], TRACK)

    # VSS
    wire(c, MET1, [(sink.strips[1], 1.44), (sink.strips[1], -0.625)], 0.32)
    wire(c, MET1, [(cap.strips[1], 2.6), (cap.strips[1], -0.625)], 0.32)
    wire(c, MET1, [(cap.strips[0], 4.6), (cap.strips[0], 5.75), (cap.strips[1], 5.75), (cap.strips[1], 4.6)], 0.32)
    stack(c, RES_VSS_X, -0.625, MET3)

    # VTUNE
    vx, vy = sink.gate_pins["bottom"][0]
    wire(c, MET1, [(vx, vy), (vx, -0.3), (RES_VTUNE_X, -0.3)], 0.32)
    stack(c, RES_VTUNE_X, -0.3, MET3)

    # VDD
    stack(c, RES_VDD_X, hole[1] - 0.8, MET3)
    return c, pair


def draw_chain(layout, unit, count=4):
    """Units stacked downwards from A at the top; returns the cell and its pin points."""
    c = Canvas(layout, f"lna_chain")
    for k in range(count):
        c.place(unit, 0, -k * UNIT_PITCH)
    for k in range(count - 1):
        y = -k * UNIT_PITCH - UNIT_PITCH + 8.5
        wire(c, MET1, [(RES_B_X, -k * UNIT_PITCH + 2.5), (RES_B_X, y), (RES_A_X, y), (RES_A_X, y + 0.2)], 0.29)
        wire(c, MET1, [(RES_A_X, -(k + 1) * UNIT_PITCH + 3.5), (RES_A_X, y)], 0.29)
    bottom = -(count - 1) * UNIT_PITCH - 1.0
    for x in (RES_VTUNE_X, RES_VSS_X, RES_VDD_X):
        wire(c, MET3, [(x, bottom), (x, 6.5)], 0.4)
    pins = {"A": (RES_A_X, 3.5), "B": (RES_B_X, -(count - 1) * UNIT_PITCH + 2.5),
            "VTUNE": (RES_VTUNE_X, bottom), "VSS": (RES_VSS_X, bottom), "VDD": (RES_VDD_X, bottom)}
    return c, pins
