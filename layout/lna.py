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
                 gate_ends=("left", "right")):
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
        for side in set(gates):
            index = [i for i, s in enumerate(gates) if s == side]
            left = x + END + index[0] * self.pitch
            right = x + END + index[-1] * self.pitch + l
            by = y + w + BAR_GAP if side == "top" else y - BAR_GAP - BAR
            ends = []
            if "left" in gate_ends:
                ends.append(left - 0.8)
            if "right" in gate_ends:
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
