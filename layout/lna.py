#!/usr/bin/env python3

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

def cut(c, layer, half, x, y, *pads):
    c.box(layer, x - half, y - half, x + half, y + half)
    for pad, px, py in pads:
        c.box(pad, x - px, y - py, x + px, y + py)


def mcon(c, x, y):
    cut(c, MCON, 0.085, x, y, (LI, 0.085, 0.085), (MET1, 0.16, 0.145))


def via1(c, x, y):
    cut(c, VIA1, 0.075, x, y, (MET1, 0.16, 0.13), (MET2, 0.16, 0.13))


def via2(c, x, y):
    cut(c, VIA2, 0.1, x, y, (MET2, 0.185, 0.14), (MET3, 0.19, 0.19))


def via3(c, x, y):
    cut(c, VIA3, 0.1, x, y, (MET3, 0.19, 0.19), (MET4, 0.19, 0.19))


def stack(c, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(c, x, y)
    if top in (MET3, MET4):
        via2(c, x, y)
        c.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == MET4:
        via3(c, x, y)


def wire(c, layer, points, width):
    """A path of straight segments, each a box; corners are squared by the half width."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        c.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# TRANSISTOR
# Fingers run along y with their gates along x. Source and drain strips carry a column of
# diffusion contacts, li1 and mcons, and a met1 strip over the diffusion, from whose end
# a drop reaches a net's track above or below the device. Gates join in a poly bar above
# ('top') or below, contacted at the bar's ends on li1 and met1.

SD = 0.45          # source or drain strip between gates: licon 0.17 with 0.14 to each gate
END = 0.45         # diffusion beyond the outer gates
BAR_GAP = 0.35     # poly bar from the diffusion, so its licons stay 0.19 from it
BAR = 0.4


class Mos:
    def __init__(self, c, x, y, w, l, fingers, kind, gates="top", gate_ends=("left", "right"), dummies=()):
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
            c.box(MET1, cx - 0.145, min(y, y + w / 2 - mspan / 2 - 0.115), cx + 0.145,
                  max(y + w, y + w / 2 + mspan / 2 + 0.115))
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
    cx, cy, span, horizontal = tap_li(c, x0, y0, x1, y1, kind)
    mspan = int(span / 0.36) * 0.36
    cuts_along(c, MCON, cx, cy, mspan, 0.36, horizontal)
    along(c, MET1, cx, cy, mspan / 2 + 0.145, 0.115, horizontal)


def along(c, layer, cx, cy, half_length, half_width, horizontal):
    """A box centred on (cx, cy), long in x or in y."""
    hx, hy = (half_length, half_width) if horizontal else (half_width, half_length)
    c.box(layer, cx - hx, cy - hy, cx + hx, cy + hy)


def cuts_along(c, layer, cx, cy, span, pitch, horizontal):
    """0.17 um cuts at a pitch over a span centred on (cx, cy)."""
    for k in range(int(round(span / pitch)) + 1):
        offset = -span / 2 + k * pitch
        px, py = (cx + offset, cy) if horizontal else (cx, cy + offset)
        c.box(layer, px - 0.085, py - 0.085, px + 0.085, py + 0.085)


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
    span = (max(1, int((length - 0.24 - 0.17) / 0.34) + 1) - 1) * 0.34
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    cuts_along(c, LICON, cx, cy, span, 0.34, horizontal)
    along(c, LI, cx, cy, span / 2 + 0.165, 0.085, horizontal)
    return cx, cy, span, horizontal


class Row:
    """Devices of one row placed left to right; each strip and gate pad is a pin of a net."""

    def __init__(self, c, x, y, kind, gap=1.6):
        self.c, self.cursor, self.y, self.kind, self.gap = c, x, y, kind, gap
        self.up, self.down = [], []

    def add(self, w, l, strips, gate, gate_side, directions):
        """strips: net of each strip; directions: 'up' or 'down' for each; gate: net of the bar."""
        x = self.cursor + 0.8
        m = Mos(self.c, x, self.y, w, l, len(strips) - 1, self.kind, gates=gate_side, gate_ends=("left",))
        top, bottom = self.y + w, self.y
        for net, sx, direction in zip(strips, m.strips, directions):
            (self.up if direction == "up" else self.down).append((net, sx, top if direction == "up" else bottom))
        for side, pins in m.gate_pins.items():
            for px, py in pins:
                (self.up if side == "top" else self.down).append((gate, px, py))
        self.cursor = x + m.width + 0.8 + self.gap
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
    xcn = prow.add(2, 1, ["OUTN", "FN"], "PC", "top", ["up", "up"])
    xpc = prow.add(0.42, 8, ["PC", "VDD"], "PC", "top", ["up", "down"])
    fold = prow.add(2, 16, ["PB", "VDD", "FP", "VDD", "FN", "VDD", "FN", "VDD", "FP", "VDD", "NC"], "PB", "bottom",
                    ["up", "down", "up", "down", "up", "down", "up", "down", "up", "down", "up"])
    xcp = prow.add(2, 1, ["FP", "OUTP"], "PC", "top", ["up", "up"])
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
    c.width = width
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
CHAIN_STEP = 19.4                     # keeps the next pair's n-well 4.5 um from the deep n-well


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
    rail = isolated_well(c, *hole, tap_side="bottom")
    wire(c, MET1, [(follower.strips[1], 2.64), (follower.strips[1], rail)], 0.32)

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
    return c


def draw_chain(layout, unit):
    """Four units in two columns, 1 and 2 on top, 3 and 4 below; A of unit 1 at the top left,
    B of unit 4 at the bottom right."""
    c = Canvas(layout, "lna_chain")
    step = CHAIN_STEP
    for row in range(2):
        for column in range(2):
            c.place(unit, column * step, -row * UNIT_PITCH)

    # B1 to A2 and B3 to A4 under the units, B2 to A3 between the rows
    for y0 in (0.0, -UNIT_PITCH):
        wire(c, MET1, [(RES_B_X, y0 + 2.5), (RES_B_X, y0 - 1.5), (step + RES_A_X, y0 - 1.5),
                       (step + RES_A_X, y0 + 2.5)], 0.29)
    y = -UNIT_PITCH + 8.5
    wire(c, MET1, [(step + RES_B_X, 2.5), (step + RES_B_X, y), (RES_A_X, y), (RES_A_X, -UNIT_PITCH + 3.5)], 0.29)

    bottom = -UNIT_PITCH - 2.2
    for column in range(2):
        for x in (RES_VTUNE_X, RES_VSS_X, RES_VDD_X):
            wire(c, MET3, [(column * step + x, bottom), (column * step + x, 6.0)], 0.4)
    wire(c, MET1, [(step + RES_B_X, -UNIT_PITCH + 2.5), (step + RES_B_X, bottom)], 0.29)
    wire(c, MET1, [(RES_A_X, 3.5), (RES_A_X, 6.5)], 0.29)
    pins = {"A": (RES_A_X, 6.5), "B": (step + RES_B_X, bottom),
            "VTUNE": [(x + RES_VTUNE_X, bottom) for x in (0, step)],
            "VSS": [(x + RES_VSS_X, bottom) for x in (0, step)],
            "VDD": [(x + RES_VDD_X, bottom) for x in (0, step)]}
    return c, pins


# COMMON-MODE FEEDBACK
# The cell's top edge faces the OTA. VDD runs along the top and VSS along the bottom, and
# every signal pin ends on met3 at the top edge. Strips of one net are joined by met2
# tracks across the device, rows are joined by met3 lanes, each at its own x, and met1 is
# kept to the devices, the gate lines and the supplies.

LANE = 0.38        # met3 lane, as wide as a via2 landing
TRACK = 0.28       # met2 track, as tall as a via2 landing
LINE = 0.29        # met1 gate line, as tall as a gate pad


def isolated_well(c, x0, y0, x1, y1, tap_side="top"):
    """A p-well hole in a deep n-well, ringed by n-well with an n-tap along one side.

    Returns the height of the tap's met1, which is for VDD.
    """
    c.box(DNWELL, x0 - 1.03, y0 - 1.03, x1 + 1.03, y1 + 1.03)
    c.box(NWELL, x0 - 1.43, y0 - 1.43, x1 + 1.43, y0)
    c.box(NWELL, x0 - 1.43, y1, x1 + 1.43, y1 + 1.43)
    c.box(NWELL, x0 - 1.43, y0, x0, y1)
    c.box(NWELL, x1, y0, x1 + 1.43, y1)
    if tap_side == "top":
        tap(c, x0 - 1.0, y1 + 0.6, x1 + 1.0, y1 + 1.0, "n")
        return y1 + 0.8
    tap(c, x0 - 1.0, y0 - 1.0, x1 + 1.0, y0 - 0.6, "n")
    return y0 - 0.8


def draw_cmfb(layout):
    """Draws subckt cmfb as cell lna_cmfb; returns it and each port's (layer, x, y) to connect to."""
    c = Canvas(layout, "lna_cmfb")

    # HEIGHTS
    tail = 11.2                 # lowest tail row
    sense = 20.3                # sense units
    guard = 25.4                # substrate tap row under the PMOS band
    band = 27.7                 # PMOS diffusions
    top = band + 8.0
    right = 93.2

    # met3 lanes that do not start over a strip or a pad
    lanes = {"SPA": 4.9, "SPB": 5.9, "OUTP": 12.0, "Y": 25.0, "VDD": 27.5, "Z": 30.0, "BN": 31.4,
             "SN2": 32.2, "SNA": 33.0, "OUTN": 34.0, "VCM": 36.0, "SNB": 38.5, "CMC": 45.5, "SW": 55.8}

    def lane(x, y0, y1):
        wire(c, MET3, [(x, y0), (x, y1)], LANE)

    def track(y, x0, x1):
        wire(c, MET2, [(x0, y), (x1, y)], TRACK)

    def line(points, width=0.23):
        wire(c, MET1, points, width)

    def rise(x, y):
        stack(c, x, y, MET3)

    # SUPPLY RAILS
    # The VSS rail, the two side spines and the guard row close a ring, so every
    # substrate tap row reaches VSS on met1.
    c.box(MET1, 0, 0, right, 0.8)
    tap(c, 1.0, 0.2, right - 1.0, 0.6, "p")
    c.box(MET1, 0, 0, 0.6, band + 2.15)
    c.box(MET1, right - 0.6, 0, right, guard + 0.2)
    c.box(MET1, 0, guard - 0.2, right, guard + 0.2)
    tap(c, 1.0, guard - 0.2, right - 1.0, guard + 0.2, "p")
    c.box(MET1, 0, band + 7.1, right, top)

    # DEGENERATION CHAINS
    # The two deep n-wells sit along the bottom edge, more than 4.5 um from every other
    # n-well. Each chain is folded into two rows of two units, so both wells fit side by
    # side under the tails, 6.4 um apart. Both rows end on SP2 (SN2) at the right, where
    # the p-well tap joins them.
    chains = {}
    for name, x in (("p", 6.0), ("n", 34.4)):
        low = Mos(c, x, 4.5, 0.5, 8, 2, "n", gates="top", gate_ends=("left",))      # SxA Sx1 Sx2
        high = Mos(c, x, 6.4, 0.5, 8, 2, "n", gates="top", gate_ends=("left",))     # SxB Sx3 Sx2
        tap(c, x, 3.53, x + low.width, 3.93, "p")
        line([(low.strips[2], 3.73), (high.strips[2], 6.9)], 0.29)
        line([low.gate_pins["top"][0], high.gate_pins["top"][0]])
        ring = isolated_well(c, x - 1.6, 2.93, x + low.width + 1.0, 8.55)
        chains[name] = (low, high)

    # TAILS
    # Each tail is split into two halves of w=1, crossed over two rows: rows N, P, P, N from
    # the bottom with the halves of a pair swapped between its rows, so all four tails share
    # one centroid. The left net of a row takes the lower track and the right net the upper.
    tap(c, 1.0, 10.4, 45.0, 10.8, "p")
    c.box(MET1, 0, 10.485, 45.0, 10.715)
    rows = [("SNA", "SNB"), ("SPA", "SPB"), ("SPB", "SPA"), ("SNB", "SNA")]
    tails = []
    for k, nets in enumerate(rows):
        device = Mos(c, 7.0, tail + 2.1 * k, 1, 16, 2, "n", gates="top", gate_ends=("right",))
        for strip, net, level in zip((device.strips[0], device.strips[2]), nets, (0.22, 0.78)):
            via1(c, strip, device.y + level)
            via2(c, lanes[net], device.y + level)
            track(device.y + level, strip, lanes[net])
        tails.append(device)
    line([(tails[0].strips[1], 10.6), (tails[3].strips[1], tails[3].y + 1)], 0.29)

    # SENSE PAIRS
    # The two halves of a degenerated pair share no node, so they cannot share a diffusion.
    # Each half is cut into two units of two fingers, placed ABBA with its partner (xap,
    # xar, xar, xap, then xan, xas, xas, xan). The gates of xap and xan come out on top
    # and those of xar and xas, all on VCM, underneath.
    kinds = ["ap", "ar", "ar", "ap", "an", "as", "as", "an"]
    units = []
    for k, kind in enumerate(kinds):
        gates = "top" if kind in ("ap", "an") else "bottom"
        units.append(Mos(c, 6.0 + 4.8 * k, sense, 4, 1, 2, "n", gates=gates))
    drain_y, drain_z, source_a, source_b = sense + 3.2, sense + 2.4, sense + 1.6, sense + 0.8
    levels = {"ap": (drain_y, source_a), "an": (drain_y, source_a),
              "ar": (drain_z, source_b), "as": (drain_z, source_b)}
    for unit, kind in zip(units, kinds):
        drain, source = levels[kind]
        via1(c, unit.strips[1], drain)
        via1(c, unit.strips[0], source)
        via1(c, unit.strips[2], source)
    track(drain_y, units[0].strips[1], units[7].strips[1])
    track(drain_z, units[1].strips[1], units[6].strips[1])
    track(source_a, lanes["SPA"], units[3].strips[2])
    track(source_a, units[4].strips[0], units[7].strips[2])
    track(source_b, lanes["SPB"], units[2].strips[2])
    track(source_b, units[5].strips[0], lanes["SNB"])
    line([units[0].gate_pins["top"][1], units[3].gate_pins["top"][0]], LINE)        # OUTP
    line([units[4].gate_pins["top"][1], units[7].gate_pins["top"][0]], LINE)        # OUTN
    line([units[1].gate_pins["bottom"][0], units[6].gate_pins["bottom"][1]], LINE)  # VCM

    # FOLLOWERS
    # Each follower has its own n-well on BP or BN, at the top left, beside the VDD well
    # that holds xbp and xbn.
    followers = []
    for x in (1.6, 5.8):
        device = Mos(c, x, band, 4, 1, 1, "p", gates="top", gate_ends=("right",))   # Bx VSS
        tap(c, x, band - 1.05, x + device.width, band - 0.65, "n")
        c.box(NWELL, x - 0.4, band - 1.4, x + device.width + 0.4, band + 4.4)
        line([(device.strips[0], band - 0.85), (device.strips[0], band)], 0.29)
        via1(c, device.strips[1], band + 2.0)
        followers.append(device)
    track(band + 2.0, 0.3, followers[1].strips[1])
    via1(c, 0.3, band + 2.0)

    # VDD WELL
    # The loads are interdigitated ABBA in one diffusion with their VDD strips shared, and
    # xpc, which copies xly, sits next to them on the same Y gate line. The integrator's
    # xwy and xwz share a VDD strip, and so do xbp and xbn, nearest the followers.
    c.box(NWELL, 9.8, band - 1.4, 69.2, top)
    tap(c, 10.3, band + 7.35, 68.7, band + 7.75, "n")
    bias = Mos(c, 10.6, band, 1.5, 2, 2, "p", gates="bottom", gate_ends=("right",))   # BP VDD BN
    order = ["top", "bottom", "bottom", "top", "top", "bottom", "bottom", "top"]
    loads = Mos(c, 17.6, band, 6, 2, 8, "p", gates=order)      # Y VDD Z VDD Y VDD Z VDD Y
    copy = Mos(c, 39.2, band, 6, 2, 4, "p", gates="top")        # CMC VDD CMC VDD CMC
    integrator = Mos(c, 51.2, band, 3, 8, 2, "p", gates=["top", "bottom"])   # D VDD W
    for device, strips in ((bias, [1]), (loads, [1, 3, 5, 7]), (copy, [1, 3]), (integrator, [1])):
        for i in strips:
            c.box(MET1, device.strips[i] - 0.145, band + device.w, device.strips[i] + 0.145, band + 7.1)

    # Y gate line, tied to the outer Y strips of the loads
    y_line = band + 6.55
    pad_left, pad_right = loads.gate_pins["top"]
    line([(loads.strips[0], band + 6), (loads.strips[0], y_line), pad_left], LINE)
    line([(loads.strips[8], band + 6), (loads.strips[8], y_line), pad_right], LINE)
    line([pad_right, copy.gate_pins["top"][0]], LINE)
    corner = copy.gate_pins["top"][1]
    turn = integrator.gate_pins["top"][0]
    line([corner, (50.3, y_line), (50.3, turn[1]), turn], LINE)

    # Z gate line, tied to the Z track at the loads' left pad
    line([bias.gate_pins["bottom"][0], loads.gate_pins["bottom"][0]], LINE)
    line([loads.gate_pins["bottom"][1], integrator.gate_pins["bottom"][0]], LINE)
    zx, zy = loads.gate_pins["bottom"][0]
    via1(c, zx, zy)
    wire(c, MET2, [(zx, zy), (zx, band + 1.5)], TRACK)

    # drains in the VDD well
    for i in (0, 4, 8):
        via1(c, loads.strips[i], band + 4.5)
    for i in (2, 6):
        via1(c, loads.strips[i], band + 1.5)
    track(band + 4.5, loads.strips[0], loads.strips[8])
    track(band + 1.5, zx, loads.strips[6])
    for i in (0, 2, 4):
        via1(c, copy.strips[i], band + 1.7)
    track(band + 1.7, copy.strips[0], copy.strips[4])

    # BP and BN
    via1(c, bias.strips[0], band + 0.4)
    track(band + 0.4, followers[0].strips[0], bias.strips[0])
    bn_level = guard + 0.55
    line([(bias.strips[2], band), (bias.strips[2], bn_level)], 0.29)
    line([(followers[1].strips[0], band - 0.85), (followers[1].strips[0], bn_level)], 0.29)
    via1(c, bias.strips[2], bn_level)
    via1(c, followers[1].strips[0], bn_level)
    track(bn_level, followers[1].strips[0], lanes["BN"])

    # CMC PATH
    # The CMC path takes the right side, below xpc and the integrator pair that feed it.
    # The sink xnc and the switch xws are nearest CMC, the mirror xmd/xmw shares its VSS
    # strip column with xnc, and the resistor xdw1-6 fills three rows below them, its VDD
    # gate pads stacked on one met1 column at the left.
    sink = Mos(c, 56.53, 21.0, 2, 16, 1, "n", gates="bottom", gate_ends=("left",))   # CMC VSS
    switch = Mos(c, 75.0, 21.0, 2, 4, 2, "n", gates="bottom", gate_ends=("right",))  # CMC SW CMC
    mirror = Mos(c, 56.5, 17.4, 2, 16, 2, "n", gates="bottom", gate_ends=("left",))  # D VSS W
    resistor = [Mos(c, 56.5, y, 0.5, 16, 2, "n", gates="bottom", gate_ends=("left",))
                for y in (15.3, 13.2, 11.1)]      # SW DW1 DW2, DW4 DW3 DW2, DW4 DW5 VSS
    tap(c, 57.0, 9.4, right - 1.0, 9.8, "p")
    c.box(MET1, 57.0, 9.485, right, 9.715)

    # VSS
    line([(mirror.strips[1], mirror.y), (sink.strips[1], guard)], 0.29)
    line([(resistor[2].strips[2], 9.6), (resistor[2].strips[2], resistor[2].y + 0.5)], 0.29)

    # resistor links and gates
    line([(resistor[0].strips[2], resistor[0].y), (resistor[1].strips[2], resistor[1].y + 0.5)], 0.29)
    line([(resistor[1].strips[0], resistor[1].y), (resistor[2].strips[0], resistor[2].y + 0.5)], 0.29)
    line([resistor[0].gate_pins["bottom"][0], resistor[2].gate_pins["bottom"][0]])

    # diodes
    for device in (sink, mirror):
        px, py = device.gate_pins["bottom"][0]
        line([(device.strips[0], device.y), (device.strips[0], py), (px, py)], LINE)

    # CMC
    for x in (sink.strips[0], switch.strips[0], switch.strips[2]):
        via1(c, x, 22.3)
    track(22.3, lanes["CMC"], switch.strips[2])

    # SW
    via1(c, switch.strips[1], 21.5)
    track(21.5, lanes["SW"], switch.strips[1])
    via1(c, resistor[0].strips[0], 15.55)
    track(15.55, lanes["SW"], resistor[0].strips[0])

    # D and W
    via1(c, mirror.strips[0], 18.0)
    via1(c, mirror.strips[2], 18.4)
    gx, gy = switch.gate_pins["bottom"][0]
    via1(c, gx, gy)
    wire(c, MET2, [(gx, gy), (gx, 18.4)], TRACK)
    track(18.0, integrator.strips[0], mirror.strips[0])
    track(18.4, integrator.strips[2], mirror.strips[2])

    # INTEGRATOR CAPACITOR
    # xcw sits over the CMC path in the top right corner, where its VSS bottom plate
    # shields the devices below. The top plate reaches the W lane on met4.
    mim(c, 70.0, 11.6, 22.0)
    c.box(MET3, 91.9, guard - 0.5, 93.0, guard + 0.5)
    rise(92.6, guard)
    plate = band + 2.9
    c.box(MET4, 68.0, plate - 0.3, 70.4, plate + 0.3)
    via3(c, integrator.strips[2], plate)

    # LANES
    low_p, high_p = chains["p"]
    low_n, high_n = chains["n"]
    for net, row, y, level in (("SPA", low_p, 4.75, source_a), ("SPB", high_p, 6.65, source_b),
                               ("SNA", low_n, 4.75, source_a), ("SNB", high_n, 6.65, source_b)):
        via1(c, row.strips[0], y)
        via2(c, lanes[net], y)
        track(y, lanes[net], row.strips[0])
        via2(c, lanes[net], level)
        lane(lanes[net], y, level)

    # BP
    rise(followers[0].strips[0], band + 3.0)
    via2(c, followers[0].strips[0], band + 0.4)
    via2(c, followers[0].strips[0], 7.45)
    via1(c, *high_p.gate_pins["top"][0])
    track(7.45, followers[0].strips[0], high_p.gate_pins["top"][0][0])
    lane(followers[0].strips[0], 7.45, band + 3.0)

    # SP2
    sx, sy = followers[0].gate_pins["top"][0]
    rise(sx, sy)
    via2(c, sx, 6.0)
    via1(c, low_p.strips[2], 6.0)
    track(6.0, sx, low_p.strips[2])
    lane(sx, 6.0, sy)

    # BN
    x = lanes["BN"]
    via2(c, x, bn_level)
    via2(c, x, 7.45)
    via1(c, *high_n.gate_pins["top"][0])
    track(7.45, x, high_n.gate_pins["top"][0][0])
    lane(x, 7.45, bn_level)

    # SN2
    sx, sy = followers[1].gate_pins["top"][0]
    sn2_level = bn_level + 0.5
    rise(sx, sy)
    via2(c, sx, sn2_level)
    lane(sx, sn2_level, sy)
    x = lanes["SN2"]
    track(sn2_level, sx, x)
    via2(c, x, sn2_level)
    via2(c, x, 6.0)
    via1(c, low_n.strips[2], 6.0)
    track(6.0, x, low_n.strips[2])
    lane(x, 6.0, sn2_level)

    # Y and Z
    for net, high, low in (("Y", band + 4.5, drain_y), ("Z", band + 1.5, drain_z)):
        via2(c, lanes[net], high)
        via2(c, lanes[net], low)
        lane(lanes[net], low, high)

    # D, W and SW
    rise(integrator.strips[0], band + 1.5)
    via2(c, integrator.strips[0], 18.0)
    lane(integrator.strips[0], 18.0, band + 1.5)
    rise(integrator.strips[2], band + 1.5)
    via2(c, integrator.strips[2], 18.4)
    lane(integrator.strips[2], 18.4, plate)
    via2(c, lanes["SW"], 21.5)
    via2(c, lanes["SW"], 15.55)
    lane(lanes["SW"], 15.55, 21.5)

    # VDD to the deep n-well rings and the resistor gates
    gx, gy = resistor[0].gate_pins["bottom"][0]
    line([(3.4, ring), (gx, ring), (gx, gy)])
    rise(lanes["VDD"], ring)
    rise(lanes["VDD"], band + 7.55)
    lane(lanes["VDD"], ring, band + 7.55)

    # PINS
    pin = snap(top - 0.19)
    pins = {"VDD": (MET1, 2.0, snap(band + 7.55)), "VSS": (MET1, 2.0, 0.4)}
    for name, y in (("OUTP", sense + 4.55), ("OUTN", sense + 4.55), ("VCM", sense - 0.55)):
        rise(lanes[name], y)
        lane(lanes[name], y, pin)
        pins[name] = (MET3, lanes[name], pin)
    for device in tails:
        rise(*device.gate_pins["top"][0])
    ix, iy = tails[0].gate_pins["top"][0]
    lane(ix, iy, pin)
    pins["IBIAS"] = (MET3, snap(ix), pin)
    via2(c, lanes["CMC"], band + 1.7)
    via2(c, lanes["CMC"], 22.3)
    lane(lanes["CMC"], 22.3, pin)
    pins["CMC"] = (MET3, lanes["CMC"], pin)
    return c, pins


# CAPACITOR ARRAY
# Rows of 200 fF units. C1P and C1N take whole rows in the pattern below, which is
# mirrored about the array's middle, so both sit on one centroid in y and each spans every
# column. The top plates of a row form one met4 finger that reaches a spine: GP on the
# left, GN on the right, so the two input nets interleave as combs on met4 without crossing.
# The bottom plates join the same way on met3, INP under the GP spine and INN under GN,
# and leave at the top of the array.
# C2P and C2N are the outer units of the row nearest the OTA, next to their spines. Their
# bottom plates are reached from above by met2 that runs beneath C1's bottom plates, from
# the load capacitors at the far end, so no output passes under or beside an input net.
# The load capacitors have their top plate on VSS, which shields the output plate.
# A ring of dummy units, both plates on VSS, closes the array.

PITCH_X, PITCH_Y = 11.6, 11.8         # gaps of 1.6 and 1.8 keep each capm 1.34 um from other metal3
CHANNEL = 5.0                         # capm to capm across a spine
C1_ROWS = "NPPNNPPNNPPNNPPNNPPN"
COLUMNS = 10
LOAD_ROWS = 5


def draw_unit(layout):
    c = Canvas(layout, "lna_mim")
    mim(c, 0, 0)
    c.box(MET3, -0.15, -0.45, 10.15, 10.15)   # a wider bottom edge takes the via2s of C2
    return c


class Array:
    def __init__(self, top, unit, x0, y0):
        self.c, self.x0, self.y0 = top, x0, y0
        self.rows = 2 + len(C1_ROWS) + LOAD_ROWS + 1
        self.left = x0 - CHANNEL - UNIT                   # dummy column
        self.right = x0 + (COLUMNS - 1) * PITCH_X + UNIT + CHANNEL
        self.spine = {"P": (x0 - 3.4, x0 - 1.6),
                      "N": (self.col(COLUMNS - 1) + UNIT + 1.6, self.col(COLUMNS - 1) + UNIT + 3.4)}
        for r in range(self.rows):
            for x in [self.left, self.right] + [self.col(i) for i in range(COLUMNS)]:
                top.place(unit, x, self.row(r))

    def col(self, i):
        return self.x0 + i * PITCH_X

    def row(self, r):
        return self.y0 + r * PITCH_Y

    def plates(self, x0, x1, r0, r1, layer=MET3):
        """One met3 sheet under the units of columns x0..x1 and rows r0..r1 (edges in um)."""
        if layer == MET3:
            self.c.box(MET3, x0 - 0.15, self.row(r0) - 0.45, x1 + UNIT + 0.15, self.row(r1) + UNIT + 0.15)
        else:
            self.c.box(MET4, x0 + 0.2, self.row(r0) + 0.2, x1 + UNIT - 0.2, self.row(r1) + UNIT - 0.2)

    def short(self, x0, x1, r0, r1):
        """Dummies: via3s in the gaps join the met4 sheet to the met3 sheet."""
        if x1 > x0:
            for x in [x0 + UNIT + 0.8 + k * PITCH_X for k in range(int(round((x1 - x0) / PITCH_X)))]:
                for r in range(r0, r1 + 1):
                    for dy in (2.0, 5.0, 8.0):
                        via3(self.c, x, self.row(r) + dy)
        for r in range(r0, r1):
            for x in [x0 + 2.0, x0 + 5.0, x0 + 8.0]:
                via3(self.c, x, self.row(r) + UNIT + 0.9)

    def draw(self):
        c, last = self.c, self.rows - 1
        first_c1, last_c1 = 2, 1 + len(C1_ROWS)
        right_col = self.col(COLUMNS - 1)

        # DUMMY RING
        for x in (self.left, self.right):
            self.plates(x, x, 0, last)
            self.plates(x, x, 0, last, MET4)
            self.short(x, x, 0, last)
        self.plates(self.left, self.right, 0, 0)                    # bottom row, met3 across the spines
        for x0, x1 in ((self.left, self.left), (self.col(0), right_col), (self.right, self.right)):
            self.plates(x0, x1, 0, 0, MET4)
        self.short(self.col(0), right_col, 0, 0)
        self.plates(self.left, self.right, last, last, MET4)        # top row, met4 across the spines
        for x0, x1 in ((self.left, self.left), (self.col(0), right_col), (self.right, self.right)):
            self.plates(x0, x1, last, last)
        self.short(self.col(0), right_col, last, last)

        # C2 ROW
        # Dummies between C2P and C2N, their plates joined to the bottom row.
        self.plates(self.col(1), self.col(COLUMNS - 2), 1, 1)
        self.plates(self.col(1), self.col(COLUMNS - 2), 1, 1, MET4)
        self.short(self.col(1), self.col(COLUMNS - 2), 1, 1)
        c.box(MET3, self.col(1) - 0.15, self.row(0) + UNIT, self.col(COLUMNS - 2) + UNIT + 0.15, self.row(1))
        for side, x in (("P", self.col(0)), ("N", right_col)):
            s0, s1 = self.spine[side]
            y = self.row(1)
            c.box(MET4, min(s0, x + 0.2), y + 0.2, max(s1, x + UNIT - 0.2), y + UNIT - 0.2)

        # C1 ROWS AND SPINES
        for k, kind in enumerate(C1_ROWS):
            r = first_c1 + k
            s0, s1 = self.spine[kind]
            x0, x1 = (s0, right_col + UNIT) if kind == "P" else (self.col(0), s1)
            c.box(MET3, x0 - (0.0 if kind == "P" else 0.15), self.row(r) - 0.45,
                  x1 + (0.15 if kind == "P" else 0.0), self.row(r) + UNIT + 0.15)
            c.box(MET4, x0 + (0.0 if kind == "P" else 0.2), self.row(r) + 0.2,
                  x1 - (0.2 if kind == "P" else 0.0), self.row(r) + UNIT - 0.2)
        for side in ("P", "N"):
            s0, s1 = self.spine[side]
            c.box(MET3, s0, self.row(first_c1) - 0.45, s1, self.row(last) + UNIT + 2.0)
            c.box(MET4, s0, self.y0 - 3.0, s1, self.row(last_c1) + UNIT - 0.2)

        # LOAD CAPACITORS
        # CLN under the left half, CLP under the right, one VSS met4 sheet over both that
        # joins the top dummy row.
        r0, r1 = last_c1 + 1, last - 1
        half = COLUMNS // 2
        self.plates(self.col(0), self.col(half - 1), r0, r1)
        self.plates(self.col(half), right_col, r0, r1)
        c.box(MET4, self.col(0) + 0.2, self.row(r0) + 0.2, right_col + UNIT - 0.2, self.row(last) + 0.2)
        self.load_row = r0

    def bottom_plate_taps(self, x, r):
        """via2s along the wide bottom edge of a unit's plate, for met2 beneath."""
        for dx in (-1.0, 0.0, 1.0):
            via2(self.c, x + dx, self.row(r) - 0.25)


# LNA CORE
# The OTA sits under the array with its input pair nearest it. The P-side feedback network
# (GP, OUTN) is on the left and the N side (GN, OUTP) mirrors it on the right: each chain of
# pseudo-resistors and each SETTLE switch fills the space beside the input pair, under its
# input net's run to the spine. Each output rises outside the array to its load capacitors
# at the far end and returns beneath C1 to its C2 unit. The CMFB sits under the OTA.

ROUTE_Y = 45.0                        # input nets from the OTA to the spines, on met4
VTUNE_Y = 17.6                        # across the OTA between channel B and the pair
SETTLE_Y = 43.0                       # over the pair, far from VTUNE, whose LFP node a SETTLE edge would kick
LOWER = {"OUTN": -3.0, "OUTP": -3.6, "IBIAS": -4.2, "CMC": -4.8}


def draw_switch(c, x, y, ends):
    return Mos(c, x, y, 1.5, 0.5, 1, "n", gates="bottom", gate_ends=ends)


def draw_lna(layout):
    top = Canvas(layout, "lna")
    ota, pins = draw_ota(layout)
    top.place(ota, 0, 0)
    width = ota.width
    vss_track = pins["VSS"][1]

    # PSEUDO-RESISTOR CHAINS
    unit = draw_pseudores(layout)
    chain, chain_pins = draw_chain(layout, unit)
    cy = 33.0
    sides = {"P": (4.0, False), "N": (width - 4.0, True)}

    def at(side, point):
        x, y = point
        ox, mirror = sides[side]
        return (ox - x if mirror else ox + x, cy + y)

    for side, (ox, mirror) in sides.items():
        top.place(chain, ox, cy, mirror_x=mirror)

    # SETTLE SWITCHES
    sw_p = draw_switch(top, 1.0, 40.5, ("left",))
    sw_n = draw_switch(top, width - 2.4, 40.5, ("right",))

    # CAPACITOR ARRAY
    x0 = 38.025
    mim_unit = draw_unit(layout)
    array = Array(top, mim_unit, x0, ROUTE_Y + 3.0)
    array.draw()
    load_y = array.row(array.load_row) - 0.25

    # INPUT NETS ON MET4
    # Each drops to its devices through a via stack at the device.
    for side, pad, switch_x in (("P", pins["GP"], sw_p.strips[0]), ("N", pins["GN"], sw_n.strips[1])):
        ax, ay = at(side, chain_pins["A"])
        stack(top, ax, ay, MET4)
        wire(top, MET4, [(ax, ay), (ax, ROUTE_Y)], 0.6)
        wire(top, MET1, [(switch_x, 42.0), (switch_x, 44.0)], 0.29)
        stack(top, switch_x, 44.0, MET4)
        wire(top, MET4, [(switch_x, 44.0), (switch_x, ROUTE_Y)], 0.6)
        stack(top, pad[0], pad[1], MET4)
        wire(top, MET4, [pad, (pad[0], ROUTE_Y)], 0.6)
        xs = [ax, switch_x, pad[0]]
        wire(top, MET4, [(min(xs), ROUTE_Y), (max(xs), ROUTE_Y)], 0.6)

    # OUTPUTS
    risers = {"OUTN": -1.5, "OUTP": width + 1.5}
    columns = {"OUTN": array.col(0) + 5.0, "OUTP": array.col(COLUMNS - 1) + 5.0}
    for net, side, switch_x in (("OUTN", "P", sw_p.strips[1]), ("OUTP", "N", sw_n.strips[0])):
        rx = risers[net]
        wire(top, MET3, [(rx, LOWER[net]), (rx, load_y)], 0.6)
        # from the OTA
        track = pins[net]
        wire(top, MET2, [(track[0], track[1]), (rx, track[1])], TRACK)
        via2(top, rx, track[1])
        # from the chain
        bx, by = at(side, chain_pins["B"])
        via1(top, bx, by)
        wire(top, MET2, [(bx, by), (rx, by)], TRACK)
        via2(top, rx, by)
        # from the switch
        wire(top, MET1, [(switch_x, 40.5), (switch_x, 39.0)], 0.29)
        via1(top, switch_x, 39.0)
        wire(top, MET2, [(switch_x, 39.0), (rx, 39.0)], TRACK)
        via2(top, rx, 39.0)
        # to the load capacitors and back beneath C1 to C2
        cx = columns[net]
        via2(top, rx, load_y)
        wire(top, MET2, [(rx, load_y), (cx, load_y), (cx, array.row(1) - 0.25)], 0.6)
        array.bottom_plate_taps(cx, array.load_row)
        array.bottom_plate_taps(cx, 1)

    # VTUNE, SETTLE AND THE CHAINS' SUPPLIES
    ends = []
    for side in ("P", "N"):
        for key, y in (("VTUNE", VTUNE_Y), ("VSS", vss_track), ("VDD", -1.8)):
            for point in chain_pins[key]:
                x, y0 = at(side, point)
                wire(top, MET3, [(x, y0), (x, y)], 0.4)
                if key == "VDD":
                    stack(top, x, y, MET3)
                else:
                    via2(top, x, y)
                if key == "VTUNE":
                    ends.append(x)
    wire(top, MET2, [(min(ends), VTUNE_Y), (max(ends), VTUNE_Y)], TRACK)
    for switch in (sw_p, sw_n):
        gx, gy = switch.gate_pins["bottom"][0]
        wire(top, MET1, [(gx, gy), (gx, SETTLE_Y)], 0.32)
        via1(top, gx, SETTLE_Y)
    settle = [s.gate_pins["bottom"][0][0] for s in (sw_p, sw_n)]
    wire(top, MET2, [(settle[0], SETTLE_Y), (settle[1], SETTLE_Y)], TRACK)

    # The dummy ring reaches VSS through the chains' VSS lines.
    for side in ("P", "N"):
        for point in chain_pins["VSS"]:
            x, y0 = at(side, point)
            if array.left - 0.15 < x < array.left + UNIT or array.right < x < array.right + UNIT:
                wire(top, MET3, [(x, y0), (x, array.row(0))], 0.4)

    # CMFB
    cmfb, cmfb_pins = draw_cmfb(layout)
    box = cmfb.cell.dbbox()
    ox, oy = 10.0, -9.0 - box.top
    top.place(cmfb, ox, oy)

    def cmfb_pin(name):
        layer, x, y = cmfb_pins[name]
        return layer, ox + x, oy + y

    for net in ("OUTN", "OUTP", "IBIAS", "CMC"):
        _, x, y = cmfb_pin(net)
        wire(top, MET3, [(x, y), (x, LOWER[net])], 0.38)
        via2(top, x, LOWER[net])
    wire(top, MET2, [(risers["OUTN"], LOWER["OUTN"]), (cmfb_pin("OUTN")[1], LOWER["OUTN"])], TRACK)
    via2(top, risers["OUTN"], LOWER["OUTN"])
    wire(top, MET2, [(cmfb_pin("OUTP")[1], LOWER["OUTP"]), (risers["OUTP"], LOWER["OUTP"])], TRACK)
    via2(top, risers["OUTP"], LOWER["OUTP"])
    for net, rx in (("CMC", -3.5), ("IBIAS", -4.5)):
        wire(top, MET2, [(rx, LOWER[net]), (cmfb_pin(net)[1], LOWER[net])], TRACK)
        riser(top, rx, LOWER[net], pins[net][1])
        wire(top, MET2, [(rx, pins[net][1]), pins[net]], TRACK)
    _, vx, vy = cmfb_pin("VCM")
    wire(top, MET3, [(vx, vy), (vx, -6.2)], 0.38)

    # supplies of the CMFB
    _, sx, sy = cmfb_pin("VDD")
    # clear of the folding row's VDD strips, which meet the same rail
    for x in (24.0, 51.0, 84.0):
        wire(top, MET1, [(x, sy), (x, -1.8)], 0.6)
    _, gx, gy = cmfb_pin("VSS")
    wire(top, MET1, [(1.5, gy), (ox + 2.0, gy)], 0.6)
    stack(top, 1.5, gy, MET3)
    wire(top, MET3, [(1.5, gy), (1.5, vss_track)], 0.6)
    via2(top, 1.5, vss_track)

    # PORTS
    top.label(MET1, width / 2, -1.8, "VDD")
    top.label(MET2, 0.6, vss_track, "VSS")
    top.label(MET3, risers["OUTN"], 0.0, "OUTN")
    top.label(MET3, risers["OUTP"], 0.0, "OUTP")
    top.label(MET3, -4.5, 0.0, "IBIAS")
    top.label(MET3, vx, -6.3, "VCM")
    top.label(MET2, min(ends), VTUNE_Y, "VTUNE")
    top.label(MET2, settle[0], SETTLE_Y, "SETTLE")
    exit_y = array.row(array.rows - 1) + UNIT + 1.5
    top.label(MET3, sum(array.spine["P"]) / 2, exit_y, "INP")
    top.label(MET3, sum(array.spine["N"]) / 2, exit_y, "INN")
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_lna(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
