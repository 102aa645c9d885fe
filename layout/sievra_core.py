#!/usr/bin/env python3
import argparse
from collections import namedtuple
from pathlib import Path

import gdstk

# finger width, length and fingers of one drawn unit (sievra_tia, sievra_follower, sievra_feedback)
DEVICES = {
    "pull_down": (20, 0.5, 20),        # XPD1 to XPD6, pfet_g5v0d10v5 in the well on OUT
    "pull_down_diode": (17, 0.5, 20),  # XDD1, XDD2
    "pull_up": (20, 0.9, 5),           # XPU1 to XPU6, nfet_05v0_nvt
    "pull_up_diode": (17, 0.9, 5),     # XDU1, XDU2
    "sleep_down": (4, 1, 1),           # XSD
    "sleep_mid": (4, 1, 1),            # XSM
    "sleep_up": (0.42, 20, 1),         # XSU
    "top_mirror": (7, 1.4, 5),         # XTD, XTO: fingers of each side in each of two rows
    "bottom_mirror": (7, 1.4, 5),      # XBD, XBO
    "replica_source": (10, 4, 1),      # XRS
    "replica_n": (10, 0.5, 1),         # XRN
    "replica_p": (10, 0.5, 2),         # XRP
    "replica_diode": (6, 1, 1),        # XRB
    "common_gate_n": (10, 0.5, 2),     # XCGN
    "common_gate_p": (10, 0.5, 4),     # XCGP
    "cascode": (10, 1, 2),             # XCAS
    "switch_n": (10, 0.5, 2),          # XSPN, XSNN
    "switch_p": (10, 0.5, 4),          # XSPP, XSNP
}
PULL_UNITS = 6           # XPU and XPD units of each follower half
DIODE_UNITS = 2          # XDU and XDD units, spread among the pulls
R1_UNITS = 2             # res_high_po units of R1 on each side
R2_UNITS = 21            # and of R2
RESISTOR = (2.85, 40.5)  # unit body width and length
LEAD_CAP = 10.0          # XCFP, XCFN side
NODE_CAP = 9.0          # XCXU, XCXD side
NODE_RES_UNITS = 8       # res_high_po units in series before each of them
RAIL_BAND = 3.0          # height of the follower's OUT, VSS and VDDH bands

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "lvtn": (125, 44), "hvntm": (125, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "met3_pin": (70, 16), "met3_text": (70, 5),
}

KINDS = {
    "nfet_01v8_lvt": dict(p=False, hv=False, lvtn=True),
    "pfet_01v8_lvt": dict(p=True, hv=False, lvtn=True),
    "nfet_g5v0d10v5": dict(p=False, hv=True, lvtn=False),
    "pfet_g5v0d10v5": dict(p=True, hv=True, lvtn=False),
    "nfet_05v0_nvt": dict(p=False, hv=True, lvtn=True),
}

RAILS = ("OUT", "VSS", "VDDH")

SD = 0.29          # source/drain diffusion between gates
STRIP = 0.26       # metal1 on each source/drain
TRUNK = 1.0        # metal1 that carries a unit's collected strips to their band
BAND = 1.0
BAND_GAP = 0.5
GATE_BAND = 0.8
SD_CLEAR = 1.3     # device top to its first band, room for the collector
COLLECT = 0.8      # device top to the top of a collector
GATE_CLEAR = 1.3   # device bottom to its first gate band
RING_GAP = 1.0
GUARD_GAP = 1.5    # between the rings of one group
LEVEL_GAP = 1.0    # ring to a band outside it
TAP = 0.29
GROUP_GAP = 3.0
HVI_ENCLOSURE = 0.18  # hvi beyond the diffusion and taps that it marks (hvdifftap.22)
TRACK_GAP = 0.6

Unit = namedtuple("Unit", "name kind width length nets gate tie")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.pieces = {}
        self.tracks = {}
        self.mirror = None  # twice the axis of a group drawn upside down
        self.turned = False  # x and y exchanged, for resistor strips across a row

    def y(self, value):
        return value if self.mirror is None else self.mirror - value

    def rect(self, layer, x0, y0, x1, y1):
        if self.turned:
            x0, y0, x1, y1 = y0, x0, y1, x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(self.y(y0)), snap(self.y(y1))))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0}, {y0}")
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        # centred array of square cuts inside the box
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
        cx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        cy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x = cx + i * pitch
                y = cy + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.17)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)

    def via3(self, x0, y0, x1, y1):
        self.cuts("via3", x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, 0.2, 0.2)

    def piece(self, net, x0, y0, x1, y1):
        # metal2 that the channel carries to the net's track
        y0, y1 = sorted((snap(self.y(y0)), snap(self.y(y1))))
        self.pieces.setdefault(net, []).append((snap(x0), y0, snap(x1), y1))

    def band(self, net, x0, y0, x1, y1):
        self.rect("met2", x0, y0, x1, y1)
        self.piece(net, x0, y0, x1, y1)


def place(lay, draw, y, flip=False):
    """Draw with its lowest edge at y, upside down if flip; returns the box and what draw returned."""
    scratch = Layout("scratch")
    box, _ = draw(scratch, 0.0)
    shift = y - box[1]
    if flip:
        lay.mirror = snap(2 * y + box[3] - box[1])
    box, found = draw(lay, shift)
    lay.mirror = None
    if flip:
        box = (box[0], y, box[2], y + box[3] - box[1])
    return box, found


# devices

def unit_width(unit):
    fingers = len(unit.nets) - 1
    return fingers * unit.length + (fingers + 1) * SD


def unit_gap(a, b):
    hv_n = [KINDS[u.kind]["hv"] and not KINDS[u.kind]["p"] for u in (a, b)]
    return 1.2 if any(hv_n) else 0.6


def strip_centres(unit, x):
    return [x + SD / 2 + k * (unit.length + SD) for k in range(len(unit.nets))]


def diff_contacts(lay, xc, y0, y1):
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
    first = snap((y0 + y1) / 2 - (count - 1) * 0.34 / 2 - 0.085)
    for k in range(count):
        lay.rect("licon", xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
    ly0 = min(first - 0.08, (y0 + y1) / 2 - 0.2)
    ly1 = max(first + (count - 1) * 0.34 + 0.25, (y0 + y1) / 2 + 0.2)
    lay.rect("li", xc - 0.085, ly0, xc + 0.085, ly1)
    lay.cuts("mcon", xc - 0.085, max(ly0, y0 + 0.06), xc + 0.085, ly1, 0.17, 0.19)


def draw_device(lay, unit, x, y, metal):
    """Diffusion, gates and contacts; metal gives each strip's metal1 span and whether it meets the gate."""
    spec = KINDS[unit.kind]
    fingers = len(unit.nets) - 1
    width = unit_width(unit)
    wf = unit.width
    lay.rect("diff", x, y, x + width, y + wf)
    if spec["hv"] and not spec["p"]:
        lay.rect("hvntm", x - 0.185, y - 0.185, x + width + 0.185, y + wf + 0.185)
    if spec["lvtn"]:
        lay.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + wf + 0.18)

    # gates and the poly bar below them
    for k in range(fingers):
        gx = x + SD + k * (unit.length + SD)
        lay.rect("poly", gx, y - 0.44, gx + unit.length, y + wf + 0.25)
    lay.rect("poly", x + SD, y - 0.81, x + width - SD, y - 0.44)
    lay.rect("npc", x + SD, y - 0.81, x + width - SD, y - 0.44)
    first = x + SD + unit.length / 2
    last = x + width - SD - unit.length / 2
    for k in range(fingers):
        gc = first + k * (unit.length + SD)
        lay.rect("licon", gc - 0.085, y - 0.71, gc + 0.085, y - 0.54)
        lay.rect("mcon", gc - 0.085, y - 0.71, gc + 0.085, y - 0.54)
    lay.rect("li", first - 0.165, y - 0.79, last + 0.165, y - 0.46)

    # the gate's metal1 bar reaches every strip tied to the gate
    bar0, bar1 = first - 0.145, last + 0.145
    for xc, (m0, m1, tied) in zip(strip_centres(unit, x), metal):
        diff_contacts(lay, xc, y, y + wf)
        lay.rect("met1", xc - STRIP / 2, m0, xc + STRIP / 2, m1)
        if tied:
            bar0, bar1 = min(bar0, xc - STRIP / 2), max(bar1, xc + STRIP / 2)
    lay.rect("met1", bar0, y - 0.79, bar1, y - 0.46)


# rows: gate bands below the devices, source/drain bands above, each band
# only as far right as its last unit, so that it extends left to the channel
# without crossing any other net's metal

class Row:
    def __init__(self, units, x, outer=(), rail_band=BAND, hug=False):
        self.units = units
        self.xs = []
        cursor = x
        for i, unit in enumerate(units):
            if i:
                cursor += unit_gap(units[i - 1], unit)
            self.xs.append(cursor)
            cursor += unit_width(unit)
        self.x0, self.x1 = x, cursor
        self.wf = max(u.width for u in units)
        self.kind = units[0].kind

        # risers up to the source/drain bands, stubs down to the gate bands; a
        # strip of a net that has a gate band here goes down to it where it
        # clears its own unit's gate contact
        self.up = []
        self.down = []
        self.collectors = []
        self.falling = set()
        gates = {u.gate for u in units if not u.tie}
        for unit, ux in zip(units, self.xs):
            centres = strip_centres(unit, ux)
            xm = ux + unit_width(unit) / 2
            keep = [(ux + SD + unit.length / 2 - 0.145 - 0.14, ux + unit_width(unit) - SD - unit.length / 2 + 0.145 + 0.14),
                    (xm - 0.25 - 0.14, xm + 0.25 + 0.14)]
            rising = []
            for xc, net in zip(centres, unit.nets):
                if not unit.tie and net == unit.gate:
                    continue
                clear = all(xc + STRIP / 2 < k0 or xc - STRIP / 2 > k1 for k0, k1 in keep)
                if not unit.tie and net in gates and clear:
                    self.down.append((net, xc - STRIP / 2, xc + STRIP / 2))
                    self.falling.add(xc)
                else:
                    rising.append((xc, net))
            if len({net for _, net in rising}) == 1 and len(rising) > 1:
                half = min(TRUNK, unit_width(unit)) / 2
                self.up.append((rising[0][1], xm - half, xm + half))
                self.collectors.append((rising[0][0] - STRIP / 2, rising[-1][0] + STRIP / 2))
            else:
                self.up += [(net, xc - STRIP / 2, xc + STRIP / 2) for xc, net in rising]
            if not unit.tie:
                self.down.append((unit.gate, xm - 0.25, xm + 0.25))

        def levels(risers, height, beyond):
            reach = {}
            for net, _, hi in risers:
                reach[net] = max(reach.get(net, hi), hi)
            order = sorted(reach, key=lambda n: (n not in RAILS, reach[n], n))
            return ([(n, height(n), reach[n]) for n in order if not beyond(n)],
                    [(n, height(n), reach[n]) for n in order if beyond(n)])

        # a group that hugs its row keeps every source/drain band beyond its rings
        self.sd_inner, self.sd_outer = levels(self.up, lambda n: rail_band if n in RAILS else BAND,
                                              lambda n: hug or n in outer)
        self.gate_inner, self.gate_outer = levels(self.down, lambda n: GATE_BAND, lambda n: n in outer)

    @staticmethod
    def depth(levels):
        return sum(h for _, h, _ in levels) + BAND_GAP * max(0, len(levels) - 1)

    def below(self):
        return GATE_CLEAR + self.depth(self.gate_inner)

    def above(self):
        if not self.sd_inner:
            return self.wf + COLLECT + 0.5
        return self.wf + SD_CLEAR + self.depth(self.sd_inner)

    def draw(self, lay, y, sd_outer_at=None, gate_outer_at=None):
        """Devices with their diffusion from y; outer bands start at the given heights. Returns band boxes."""
        bands = {}

        def stack(levels, start, upward):
            cursor = start
            for net, height, reach in levels:
                b0, b1 = (cursor, cursor + height) if upward else (cursor - height, cursor)
                bands[(upward, net)] = (b0, b1, reach)
                cursor = (b1 + BAND_GAP) if upward else (b0 - BAND_GAP)

        stack(self.sd_inner, y + self.wf + SD_CLEAR, True)
        stack(self.gate_inner, y - GATE_CLEAR, False)
        if self.sd_outer:
            stack(self.sd_outer, sd_outer_at, True)
        if self.gate_outer:
            stack(self.gate_outer, gate_outer_at, False)

        collect0 = y + self.wf + COLLECT - 0.5
        collect1 = y + self.wf + COLLECT
        for unit, ux in zip(self.units, self.xs):
            metal = []
            for xc, net in zip(strip_centres(unit, ux), unit.nets):
                low = y - 0.79 if net == unit.gate else y
                if xc in self.falling:
                    low, high = bands[(False, net)][0], y + unit.width
                elif not unit.tie and net == unit.gate:
                    high = y + unit.width
                elif any(c0 <= xc <= c1 for c0, c1 in self.collectors):
                    high = collect1
                else:
                    high = bands[(True, net)][1]
                metal.append((low, high, net == unit.gate))
            draw_device(lay, unit, ux, y, metal)
        for c0, c1 in self.collectors:
            lay.rect("met1", c0, collect0, c1, collect1)

        for net, lo, hi in self.up:
            b0, b1, _ = bands[(True, net)]
            if hi - lo > STRIP + 0.01:
                lay.rect("met1", lo, collect0, hi, b1)
            lay.via1(lo, b0, hi, b1)
        for net, lo, hi in self.down:
            b0, b1, _ = bands[(False, net)]
            if hi - lo > STRIP + 0.01:
                lay.rect("met1", lo, b0, hi, y - 0.46)
            lay.via1(lo, b0, hi, b1)

        implant = "psdm" if KINDS[self.kind]["p"] else "nsdm"
        lay.rect(implant, self.x0 - 0.125, y - 0.125, self.x1 + 0.125, y + self.wf + 0.125)
        for (_, net), (b0, b1, reach) in bands.items():
            lay.band(net, self.x0, b0, reach + 0.1, b1)
        return bands

    def crossings(self, upward):
        """x-ranges of the metal1 that crosses the rings to the bands beyond them."""
        risers, levels = (self.up, self.sd_outer) if upward else (self.down, self.gate_outer)
        beyond = {net for net, _, _ in levels}
        return [(lo, hi) for net, lo, hi in risers if net in beyond]


# rings: "ntap" is an n+ tap in a well that fills the ring, "ptap" a p+ tap on
# the substrate, "nwell" an n+ tap in a well of its own around the ring

def well_margin(hv):
    return 0.33 if hv else 0.18


def draw_ring(lay, box, net, kind, hv, splits=(), gaps=((), ())):
    """Tap ring around box, with a tap across at each split; gaps are x-ranges where metal1 crosses the bottom and top."""
    x0, y0, x1, y1 = box
    implant = "psdm" if kind == "ptap" else "nsdm"
    bottom = (x0, y0, x1, y0 + TAP)
    top = (x0, y1 - TAP, x1, y1)
    sides = [(x0, y0 + TAP, x0 + TAP, y1 - TAP), (x1 - TAP, y0 + TAP, x1, y1 - TAP)]
    across = [(x0 + TAP, ys - TAP / 2, x1 - TAP, ys + TAP / 2) for ys in splits]
    for k, (sx0, sy0, sx1, sy1) in enumerate([bottom, top] + sides + across):
        lay.rect("tap", sx0, sy0, sx1, sy1)
        lay.rect("li", sx0 - 0.02, sy0 - 0.02, sx1 + 0.02, sy1 + 0.02)
        # cuts stay clear of the corners, where the sides meet
        if k < 2:
            cx0, cx1, cy0, cy1 = sx0 + 0.3, sx1 - 0.3, sy0, sy1
        elif k < 4:
            cx0, cx1, cy0, cy1 = sx0, sx1, sy0 + 0.3, sy1 - 0.3
        else:
            cx0, cx1, cy0, cy1 = sx0 + 0.5, sx1 - 0.5, sy0, sy1
        lay.cuts("licon", cx0 + 0.06, cy0 + 0.06, cx1 - 0.06, cy1 - 0.06, 0.17, 0.17)
        # metal1 in segments between the wires that cross the side
        segments = [(sx0, sx1)]
        if k < 2:
            for g0, g1 in sorted(gaps[k]):
                last0, last1 = segments.pop()
                segments += [(last0, g0 - 0.14), (g1 + 0.14, last1)]
        for m0, m1 in segments:
            if k < 2 and m1 - m0 < 0.5:
                continue
            lay.rect("met1", m0, sy0, m1, sy1)
            c0, c1 = max(m0, cx0), min(m1, cx1)
            if c1 - c0 > 0.3:
                lay.cuts("mcon", c0 + 0.06, cy0 + 0.06, c1 - 0.06, cy1 - 0.06, 0.17, 0.19)
    lay.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP + 0.125)
    lay.rect(implant, x0 - 0.125, y1 - TAP - 0.125, x1 + 0.125, y1 + 0.125)
    lay.rect(implant, x0 - 0.125, y0 + TAP + 0.125, x0 + TAP + 0.125, y1 - TAP - 0.125)
    lay.rect(implant, x1 - TAP - 0.125, y0 + TAP + 0.125, x1 + 0.125, y1 - TAP - 0.125)
    for ax0, ay0, ax1, ay1 in across:
        lay.rect(implant, ax0, ay0 - 0.125, ax1, ay1 + 0.125)

    outer = well_margin(hv)
    if kind == "ntap":
        lay.rect("nwell", x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    elif kind == "nwell":
        lay.rect("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + TAP + outer)
        lay.rect("nwell", x0 - outer, y1 - TAP - outer, x1 + outer, y1 + outer)
        lay.rect("nwell", x0 - outer, y0 + TAP + outer, x0 + TAP + outer, y1 - TAP - outer)
        lay.rect("nwell", x1 - TAP - outer, y0 + TAP + outer, x1 + outer, y1 - TAP - outer)

    # tie the ring to a band of its net where the band crosses the left side
    tied = False
    for px0, py0, px1, py1 in lay.pieces.get(net, []):
        ly0, ly1 = sorted((lay.y(py0), lay.y(py1)))
        if ly0 >= y0 + TAP and ly1 <= y1 - TAP and px0 > x0:
            lay.via1(x0, ly0, x0 + TAP, ly1)
            tied = True
    return tied


def ring_margin(kind, hv):
    """How far a ring's well, implant or hvi reaches beyond its tap."""
    reach = well_margin(hv) if kind in ("ntap", "nwell") else 0.125
    return max(reach, HVI_ENCLOSURE) if hv else reach


def draw_group(lay, rows, x, y, rings, outer=(), rail_band=BAND, hug=False):
    """Rows stacked inside rings (innermost first); single-row groups may keep outer nets beyond the rings."""
    hv = any(KINDS[u.kind]["hv"] for units in rows for u in units)
    plans = [Row(units, x, outer, rail_band, hug) for units in rows]
    if (outer or hug) and len(plans) > 1:
        raise ValueError("outer bands need a group of one row")
    first, last = plans[0], plans[-1]

    margin = ring_margin(rings[-1][1], hv)
    ring_depth = RING_GAP + TAP + (len(rings) - 1) * (GUARD_GAP + TAP)
    reach = ring_depth + margin + (LEVEL_GAP + Row.depth(first.gate_outer) if first.gate_outer else 0)

    # rows from the bottom, a tap across between them
    cursor = y + reach
    splits = []
    found = {}
    spans = []
    for k, plan in enumerate(plans):
        if k:
            splits.append(cursor + RING_GAP + TAP / 2)
            cursor += 2 * RING_GAP + TAP
        yd = cursor + plan.below()
        top = yd + plan.above()
        spans.append((cursor, top, yd))
        cursor = top

    inner = (x, spans[0][0], max(p.x1 for p in plans), cursor)
    boxes = []
    box = inner
    for k, (net, kind) in enumerate(rings):
        gap = RING_GAP if k == 0 else GUARD_GAP
        box = (box[0] - gap - TAP, box[1] - gap - TAP, box[2] + gap + TAP, box[3] + gap + TAP)
        boxes.append(box)
    edge = (boxes[-1][0] - margin, boxes[-1][1] - margin, boxes[-1][2] + margin, boxes[-1][3] + margin)

    for k, (plan, (_, _, yd)) in enumerate(zip(plans, spans)):
        for (upward, net), band in plan.draw(lay, yd, edge[3] + LEVEL_GAP, edge[1] - LEVEL_GAP).items():
            found[(k, upward, net)] = band

    gaps = (first.crossings(False), last.crossings(True))
    for k, ((net, kind), ring) in enumerate(zip(rings, boxes)):
        tied = draw_ring(lay, ring, net, kind, hv, splits if k == 0 else (), gaps)
        if not tied:
            # a short band of the ring's net beside the first row's devices
            yd = spans[0][2] + 0.5 + 1.5 * k
            lay.band(net, ring[0] - 0.2, yd, ring[0] + TAP + 0.2, yd + 1.0)
            lay.via1(ring[0], yd, ring[0] + TAP, yd + 1.0)
    if hv:
        lay.rect("hvi", *edge)

    top = max(edge[3], max(b1 for b0, b1, _ in found.values()))
    bottom = min(edge[1], min(b0 for b0, b1, _ in found.values()))
    box = (edge[0], bottom, max(edge[2], max(r for _, _, r in found.values())), top)
    return box, found


# follower and mirrors

def unit(name, kind, size, source, drain, gate):
    width, length, fingers = DEVICES[size]
    nets = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return Unit(name, kind, width, length, nets, gate, False)


def dummy(kind, size, net):
    width, length, _ = DEVICES[size]
    return Unit("dummy", kind, width, length, [net, net], net, True)


def spread(count, slots):
    """Slots for count units among slots, symmetric about the middle."""
    chosen = set()
    for i in range(count // 2):
        k = int((i + 0.5) * slots / count)
        chosen |= {k, slots - 1 - k}
    if count % 2:
        if slots % 2 == 0:
            raise ValueError(f"{count} units cannot share a centroid in {slots} slots")
        chosen.add(slots // 2)
    if len(chosen) != count:
        raise ValueError(f"cannot spread {count} units in {slots} slots")
    return sorted(chosen)


def follower_row(prefix, diode_prefix, kind, size, diode_size, source, drain, diode_source, gate):
    """Pull units with the diodes spread among them on one centroid, a dummy at each end."""
    slots = PULL_UNITS + DIODE_UNITS
    diodes = spread(DIODE_UNITS, slots)
    units = [dummy(kind, size, source)]
    pulls = diode_count = 0
    for k in range(slots):
        if k in diodes:
            diode_count += 1
            units.append(unit(f"{diode_prefix}{diode_count}", kind, diode_size, diode_source, gate, gate))
        else:
            pulls += 1
            units.append(unit(f"{prefix}{pulls}", kind, size, source, drain, gate))
    units.append(dummy(kind, size, source))
    return units


def mirror_rows(kind, size, rail, diode, output):
    """Two rows of half-width fingers, ABBA in each and swapped between them, with dummies."""
    width, length, fingers = DEVICES[size]
    rows = []
    for first, second in ((diode, output), (output, diode)):
        nets = []
        for k in range(fingers):
            nets += [first if k % 2 == 0 else second, rail]
        nets.append(first if fingers % 2 == 0 else second)
        mirror = Unit("mirror", kind, width, length, nets, diode, False)
        rows.append([dummy(kind, size, rail), mirror, dummy(kind, size, rail)])
    return rows


# feedback network

RES_HEAD = 2.08      # contact end of a res_high_po unit
RES_GAP = 1.2
RES_CONTACT = 0.19   # width of a contact slot
RES_PITCH = 0.71     # of the slots across the unit
LANE = 0.4          # metal2 lane over the heads, room for a via2
LANE_GAP = 0.2
SHIELDED = ("VIP", "VIN")


def res_unit(lay, x, y, reach=(0.0, 0.0), marked=True):
    """One unit from y; its head metal reaches out beyond the poly by reach (bottom, top) for the lanes."""
    width, length = RESISTOR
    top = y + 2 * RES_HEAD + length
    lay.rect("poly", x, y, x + width, top)
    lay.rect("npc", x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
    if marked:
        lay.rect("polyres", x, y + RES_HEAD, x + width, top - RES_HEAD)
    slots = max(1, int((width - 2 * 0.265 - RES_CONTACT) / RES_PITCH + 1e-9) + 1)
    first = x + (width - (slots - 1) * RES_PITCH - RES_CONTACT) / 2
    for y0, y1 in ((y + 0.08, y + RES_HEAD), (top - RES_HEAD, top - 0.08)):
        for k in range(slots):
            lay.rect("licon", first + k * RES_PITCH, y0, first + k * RES_PITCH + RES_CONTACT, y1)
    for (y0, y1), out in zip(((y, y + RES_HEAD + 0.08), (top - RES_HEAD - 0.08, top)), ((-reach[0], 0), (0, reach[1]))):
        lay.rect("li", x, y0, x + width, y1)
        lay.cuts("mcon", x + 0.08, y0 + 0.1, x + width - 0.08, y1 - 0.1, 0.17, 0.19)
        lay.rect("met1", x + 0.02, y0 + 0.04 + out[0], x + width - 0.02, y1 - 0.04 + out[1])
    return top


def abba(count, start=0):
    return [start if k % 4 in (0, 3) else 1 - start for k in range(count)]


def array_order():
    """Slots of the array: R1 of both sides ABBA at the centre, R2 ABBA on either side, swapped between them.

    Each slot is (side, stage), side 0 for the P chain and stage 1 or 2. The odd R2
    unit goes where each side's R2 centroid falls nearest its R1 centroid.
    """
    middle = [(side, 1) for side in abba(2 * R1_UNITS)]
    best = None
    for start in (0, 1):
        for at in range(R2_UNITS + 1):
            run = abba(R2_UNITS - R2_UNITS % 2, start)
            right = run[:at] + [start] * (R2_UNITS % 2) + run[at:]
            slots = [(1 - s, 2) for s in reversed(right)] + middle + [(s, 2) for s in right]
            if sum(1 for s in slots if s == (0, 2)) != R2_UNITS:
                continue
            centroid = {}
            for key in set(slots):
                where = [k for k, s in enumerate(slots) if s == key]
                centroid[key] = sum(where) / len(where)
            error = sum(abs(centroid[(side, 2)] - centroid[(side, 1)]) for side in (0, 1))
            if best is None or error < best[0] - 1e-9:
                best = (error, slots)
    return best[1]


def chain_paths(slots):
    """Unit slots of each chain in series order: R1 from left to right, then R2 outwards and back."""
    centre = (len(slots) - 1) / 2
    paths = []
    for side in (0, 1):
        first = [k for k, s in enumerate(slots) if s == (side, 1)]
        second = [k for k, s in enumerate(slots) if s == (side, 2)]
        if side == 1:
            first = first[::-1]
        end = first[-1]
        away = 1 if end > centre else -1
        near = sorted((k for k in second if (k - centre) * away > 0), key=lambda k: abs(k - centre))
        far = sorted((k for k in second if (k - centre) * away < 0), key=lambda k: -abs(k - centre))
        paths.append(first + near + far)
    return paths


def lanes(intervals):
    """Greedy lanes for (x0, x1, key) intervals; returns key -> lane and the lane count."""
    ends = []
    found = {}
    for x0, x1, key in sorted(intervals):
        for k, end in enumerate(ends):
            if end < x0 - 0.3:
                ends[k] = x1
                found[key] = k
                break
        else:
            found[key] = len(ends)
            ends.append(x1)
    return found, len(ends)


def res_array(lay, x, y, chains):
    """Both chains in one array with a dummy at each end; chains name the nodes of each side, one more than its units."""
    width, length = RESISTOR
    slots = array_order()
    paths = chain_paths(slots)
    pitch = width + RES_GAP
    x_first = x + pitch
    count = len(slots)

    # each node is a set of heads, at the bottom (0) or top (1) of its units
    nodes = []
    for side, (path, names) in enumerate(zip(paths, chains)):
        for j, name in enumerate(names):
            heads = []
            if j > 0:
                heads.append((path[j - 1], (j - 1) % 2 == 0))
            if j < len(path):
                heads.append((path[j], j % 2 == 1))
            nodes.append((side, j, name, heads))
    lane_of = {}
    lane_count = {}
    for at_top in (False, True):
        spans = []
        for side, j, _, heads in nodes:
            if heads[0][1] != at_top:
                continue
            xs = [x_first + k * pitch for k, _ in heads]
            spans.append((min(xs), max(xs) + width, (side, j)))
        found, used = lanes(spans)
        lane_of.update(found)
        lane_count[at_top] = used
    # lanes over each head, the head metal reaching out as far as they need
    reach = [max(0.0, 0.3 + n * LANE + (n - 1) * LANE_GAP - RES_HEAD) for n in (lane_count[False], lane_count[True])]

    # bands of the taps, nearest first for the leftmost tap so that no band
    # passes under another riser; VIP and VIN get VSS on both sides
    taps = [(name, heads[0]) for _, _, name, heads in nodes if name is not None]
    stacks = []
    for at_top in (False, True):
        levels = []
        for net, head in sorted((t for t in taps if t[1][1] == at_top), key=lambda t: t[1][0]):
            if net in SHIELDED and (not levels or levels[-1][0] is not None):
                levels.append((None, None))
            levels.append((net, head))
            if net in SHIELDED:
                levels.append((None, None))
        stacks.append(levels)
    below, above = stacks
    step = 1.5
    res_y = y + len(below) * step + 1.0 + reach[0]
    top = res_y + 2 * RES_HEAD + length
    for k in range(count):
        res_unit(lay, x_first + k * pitch, res_y, reach)
    res_unit(lay, x, res_y, reach, marked=False)
    res_unit(lay, x_first + count * pitch, res_y, reach, marked=False)
    array_width = (count + 2) * pitch - RES_GAP
    lay.rect("rpm", x - 0.2, res_y - 0.2, x + array_width + 0.2, top + 0.2)

    def lane(key, at_top):
        base = (top + reach[1]) if at_top else (res_y - reach[0])
        if at_top:
            l1 = base - 0.15 - lane_of[key] * (LANE + LANE_GAP)
            return l1 - LANE, l1
        l0 = base + 0.15 + lane_of[key] * (LANE + LANE_GAP)
        return l0, l0 + LANE

    for side, j, name, heads in nodes:
        at_top = heads[0][1]
        l0, l1 = lane((side, j), at_top)
        xs = [x_first + k * pitch for k, _ in heads]
        lay.rect("met2", min(xs), l0, max(xs) + width, l1)
        for hx in xs:
            lay.via1(hx + 0.2, l0, hx + width - 0.2, l1)

    # taps reach their bands in metal3; a shield reaches as far as the next riser allows
    tap_lane = {(name, heads[0]): (side, j) for side, j, name, heads in nodes if name is not None}
    for group, sign in ((below, -1), (above, 1)):
        risers = [x_first + head[0] * pitch + width / 2 for net, head in group if net is not None]
        for i, (net, head) in enumerate(group):
            if sign < 0:
                b1 = res_y - reach[0] - 1.0 - i * step
                b0 = b1 - 1.0
            else:
                b0 = top + reach[1] + 1.0 + i * step
                b1 = b0 + 1.0
            if net is None:
                farther = [x_first + h[0] * pitch + width / 2 for n, h in group[i + 1:] if n is not None]
                end = min(farther) - 0.8 if farther else max(risers) + 0.5
                lay.band("VSS", x, b0, end, b1)
                continue
            k, at_top = head
            l0, l1 = lane(tap_lane[(net, head)], at_top)
            xm = x_first + k * pitch + width / 2
            lay.via2(xm - 0.5, l0, xm + 0.5, l1)
            lay.rect("met3", xm - 0.5, min(l0, b0), xm + 0.5, max(l1, b1))
            lay.via2(xm - 0.5, b0, xm + 0.5, b1)
            lay.band(net, x, b0, xm + 0.5, b1)
    box = (x, y, x + array_width, top + reach[1] + 1.0 + len(above) * step)
    lay.rect("psdm", box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP)
    return box


# node-X networks: each capacitor beside its resistor chain, the chain's strips
# across the row in a ring of their own, its first unit next to the node's band

MIM_OVER = 0.2     # metal3 around the top plate
FEED = 2.0         # width of a top plate's metal4 feed


def node_network(lay, x, y):
    """XCXD and its chain from y up, XDN's band on top; drawn upside down for XCXU."""
    width, length = RESISTOR
    span = length + 2 * RES_HEAD
    pitch = width + RES_GAP
    strips = NODE_RES_UNITS + 2
    plate = NODE_CAP + 2 * MIM_OVER

    ring = [x + 3.0 + plate + 1.0, y + 0.125]
    ax = ring[0] + TAP + RING_GAP
    ay = ring[1] + TAP + RING_GAP
    ring += [ax + span + RING_GAP + TAP, ay + strips * pitch - RES_GAP + RING_GAP + TAP]
    band0 = ring[3] + 0.125 + 0.5

    # strips across, a dummy at each end, the first unit at the top
    lay.turned = True
    for k in range(strips):
        res_unit(lay, ay + k * pitch, ax, marked=0 < k < strips - 1)
    lay.turned = False
    lay.rect("rpm", ax - 0.2, ay - 0.2, ax + span + 0.2, ay + strips * pitch - RES_GAP + 0.2)
    lay.rect("psdm", ring[0] + TAP, ring[1] + TAP, ring[2] - TAP, ring[3] - TAP)

    def strip(unit):
        return ay + (strips - 1 - unit) * pitch

    def head(unit, far):
        # x-range of a unit's head metal, odd units starting on the left
        left = (unit % 2 == 1) != far
        return (ax + 0.04, ax + RES_HEAD + 0.04) if left else (ax + span - RES_HEAD - 0.04, ax + span - 0.04)

    # units in series, each joined to the next on their shared side
    for unit in range(1, NODE_RES_UNITS):
        h0, h1 = head(unit, True)
        lay.rect("met1", h0, strip(unit + 1) + 0.02, h1, strip(unit) + width - 0.02)

    # the node on the first unit's near head
    h0, h1 = head(1, False)
    top = strip(1)
    lay.via1(h0 + 0.3, top + 0.3, h1 - 0.3, top + width - 0.3)
    lay.rect("met2", h0 + 0.3, top + 0.3, h1 - 0.3, band0 + GATE_BAND)

    # capacitor beside the chain, its top plate fed in metal4 to the last unit's far head
    cx = x + 3.0 + MIM_OVER
    cy = ay
    lay.rect("met3", x, cy - MIM_OVER, cx + NODE_CAP + MIM_OVER, cy + NODE_CAP + MIM_OVER)
    lay.rect("capm", cx, cy, cx + NODE_CAP, cy + NODE_CAP)
    lay.cuts("via3", cx + 0.4, cy + 0.4, cx + NODE_CAP - 0.4, cy + NODE_CAP - 0.4, 0.2, 0.2)
    lay.rect("met4", cx + 0.195, cy + 0.195, cx + NODE_CAP - 0.195, cy + NODE_CAP - 0.195)
    h0, h1 = head(NODE_RES_UNITS, True)
    last = strip(NODE_RES_UNITS)
    f0, f1 = last + width / 2 - FEED / 2, last + width / 2 + FEED / 2
    if not cy + 0.5 < f0 < f1 < cy + NODE_CAP - 0.5:
        raise ValueError("the last resistor unit lies beyond its capacitor's plate")
    lay.via1(h0 + 0.1, f0, h1 - 0.1, f1)
    lay.rect("met2", h0 + 0.1, f0, h1 - 0.1, f1)
    lay.via2(h0 + 0.1, f0, h1 - 0.1, f1)
    lay.rect("met3", h0 + 0.1, f0, h1 - 0.1, f1)
    lay.via3(h0 + 0.1, f0, h1 - 0.1, f1)
    lay.rect("met4", cx + NODE_CAP - 0.5, f0, h1 - 0.1, f1)

    # bottom plate and ring on one VSS band, clear of the feed
    tie = cy + NODE_CAP - 2.0
    lay.via2(x, tie - 0.5, x + 2.0, tie + 0.5)
    lay.band("VSS", ring[0] + 0.05, tie - 0.5, ring[0] + TAP + 0.2, tie + 0.5)
    if not draw_ring(lay, tuple(ring), "VSS", "ptap", False):
        raise ValueError("the node-X ring found no VSS band")
    return (x, y, ring[2] + 0.125, band0), None


# lead capacitors, each over its own two tracks at the top of the channel,
# mirror images about the line between the VIP and VIN tracks

def lead_cap(lay, top_net, bottom_net, y, toward):
    side = LEAD_CAP
    bx0, _, bx1, _ = lay.tracks[bottom_net]
    tx0, _, tx1, _ = lay.tracks[top_net]
    plate = side + 2 * MIM_OVER
    if toward > 0:
        px1 = bx1 - 0.6
        px0 = px1 - plate
    else:
        px0 = bx0 + 0.6
        px1 = px0 + plate
    cy = y + 1.0
    lay.rect("met3", px0, y, px1, y + plate + 1.0)
    cx = px0 + MIM_OVER
    lay.rect("capm", cx, cy, cx + side, cy + side)
    lay.cuts("via3", cx + 0.4, cy + 0.4, cx + side - 0.4, cy + side - 0.4, 0.2, 0.2)
    lay.rect("met4", cx + 0.195, cy + 0.195, cx + side - 0.195, cy + side - 0.195)

    # top plate across to the end of its own track
    fy0, fy1 = cy + side / 2 - FEED / 2, cy + side / 2 + FEED / 2
    if toward > 0:
        lay.rect("met4", cx + side - 0.5, fy0, tx1, fy1)
    else:
        lay.rect("met4", tx0, fy0, cx + 0.5, fy1)
    lay.rect("met3", tx0, y, tx1, fy1)
    lay.via3(tx0, fy0, tx1, fy1)
    return (min(px0, tx0), y, max(px1, tx1), y + plate + 1.0)


# channel

TRACK_CLASSES = [
    ("INP", "INN"),
    ("VREF", "VIP", "VIN", "OUT"),
    ("VSS", "VDDH"),
    ("VBP", "VCASN", "BIAS_EN_H", "BIAS_ENB_H", "AREP", "VGP", "VGN", "A", "CN", "TD", "BD"),
    ("XMID", "XUP", "XDN"),
]
WIDE = ("OUT", "VSS", "VDDH", "VREF")


def track_order(nets):
    """Tracks from left to right by net class; nets of no class go with the feedback network."""
    rank = {}
    for k, group in enumerate(TRACK_CLASSES):
        for i, net in enumerate(group):
            rank[net] = (k, i)
    return sorted(nets, key=lambda n: (*rank.get(n, (0, len(rank))), n))


def draw_channel(lay, x_right, reach=None):
    """One metal3 track per net left of every group; bands reach it in metal2."""
    x = x_right
    for net in reversed(track_order(lay.pieces)):
        width = 3.0 if net in WIDE else 1.0
        x -= width + TRACK_GAP
        ys = [p[1] for p in lay.pieces[net]] + [p[3] for p in lay.pieces[net]]
        y1 = max(ys) if reach is None or net not in reach else reach[net]
        lay.rect("met3", x, min(ys), x + width, y1)
        for px0, py0, px1, py1 in lay.pieces[net]:
            lay.rect("met2", x, py0, px0 + 0.1, py1)
            lay.via2(x, py0, x + width, py1)
        lay.tracks[net] = (x, min(ys), x + width, y1)
    return x


def label(lay, net, box):
    x0, y0, x1, y1 = box
    lay.rect("met3_pin", x0, y0, x1, y1)
    layer, texttype = LAYERS["met3_pin"]
    lay.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))


PORTS = ["VDDH", "VSS", "A", "VBP", "VCASN", "INP", "INN", "VIP", "VIN", "OUT", "VREF", "XMID",
         "BIAS_EN_H", "BIAS_ENB_H"]
N5 = "nfet_g5v0d10v5"
P5 = "pfet_g5v0d10v5"
NVT = "nfet_05v0_nvt"
NLVT = "nfet_01v8_lvt"
PLVT = "pfet_01v8_lvt"


def build_core(path):
    lay = Layout("sievra_core")
    x = 0.0
    y = 0.0

    def group(rows, rings, flip=False, outer=(), rail_band=BAND, hug=False):
        nonlocal y
        box, _ = place(lay, lambda target, at: draw_group(target, rows, x, at, rings, outer, rail_band, hug), y, flip)
        y = box[3] + GROUP_GAP

    # bottom mirror, then the follower between the node-X networks: the pull-down
    # in its own well on OUT with its gates facing XCXD's chain, the pull-up upside
    # down with its gates facing XCXU's, and XMID between the two halves
    group(mirror_rows(N5, "bottom_mirror", "VSS", "BD", "XDN"), [("VSS", "ptap")])

    def network(flip):
        nonlocal y
        box, _ = place(lay, lambda target, at: node_network(target, x + 1.0, at), y, flip)
        y = box[3]

    node = ("XUP", "XDN", "XMID")
    network(False)
    pull_down = [unit("XSD", P5, "sleep_down", "OUT", "XDN", "BIAS_EN_H"),
                 unit("XSM", P5, "sleep_mid", "OUT", "XMID", "BIAS_EN_H")]
    pull_down += follower_row("XPD", "XDD", P5, "pull_down", "pull_down_diode", "OUT", "VSS", "XMID", "XDN")
    group([pull_down], [("OUT", "ntap"), ("VSS", "ptap")], False, node, RAIL_BAND, True)
    pull_up = [unit("XSU", N5, "sleep_up", "VSS", "XUP", "BIAS_ENB_H")]
    pull_up += follower_row("XPU", "XDU", NVT, "pull_up", "pull_up_diode", "OUT", "VDDH", "XMID", "XUP")
    group([pull_up], [("VSS", "ptap"), ("VDDH", "nwell")], True, node, RAIL_BAND, True)
    y -= GROUP_GAP
    network(True)
    y += GROUP_GAP

    # top mirror and the replica source
    top = mirror_rows(P5, "top_mirror", "VDDH", "TD", "XUP")
    top.append([unit("XRS", P5, "replica_source", "VDDH", "VGN", "VBP")])
    group(top, [("VDDH", "ntap")])

    # cascode, then the thin-oxide common-gate pair and replica, each pfet in its own well
    group([[unit("XCAS", N5, "cascode", "CN", "TD", "VCASN")]], [("VSS", "ptap")])
    group([[unit("XRN", NLVT, "replica_n", "AREP", "VGN", "VGN"),
            unit("XRB", NLVT, "replica_diode", "VSS", "VGP", "VGP"),
            unit("XCGN", NLVT, "common_gate_n", "A", "CN", "VGN")]], [("VSS", "ptap")])
    group([[unit("XCGP", PLVT, "common_gate_p", "A", "BD", "VGP")]], [("A", "ntap")])
    group([[unit("XRP", PLVT, "replica_p", "AREP", "VGP", "VGP")]], [("AREP", "ntap")])

    # sleep switches at the ends of R2
    ends = [f"2{side}_{R2_UNITS}" for side in "PN"]
    group([[unit("XSPN", N5, "switch_n", "VREF", ends[0], "BIAS_EN_H"),
            unit("XSNN", N5, "switch_n", "OUT", ends[1], "BIAS_EN_H")]], [("VSS", "ptap")])
    group([[unit("XSPP", P5, "switch_p", "VREF", ends[0], "BIAS_ENB_H"),
            unit("XSNP", P5, "switch_p", "OUT", ends[1], "BIAS_ENB_H")]], [("VDDH", "ntap")])

    # feedback network
    chains = []
    for side, end in zip("PN", ends):
        chains.append(["IN" + side] + [None] * (R1_UNITS - 1) + ["VI" + side] + [None] * (R2_UNITS - 1) + [end])
    y += RING_GAP + TAP + 0.5
    array = res_array(lay, x, y + 1.5, chains)
    lay.band("VSS", x, y, x + 5.0, y + 1.0)
    draw_ring(lay, (array[0] - RING_GAP - TAP, y - RING_GAP - TAP, array[2] + RING_GAP + TAP, array[3] + RING_GAP + TAP),
              "VSS", "ptap", False)
    y = array[3] + RING_GAP + TAP + GROUP_GAP

    # channel, then the lead capacitors on the tops of their tracks
    lead = ("VREF", "VIP", "VIN", "OUT")
    reach = {net: y + 1.0 for net in lead}
    channel = -GROUP_GAP - 1.0
    draw_channel(lay, channel, reach)
    lead_cap(lay, "VIP", "VREF", y, 1)
    lead_cap(lay, "VIN", "OUT", y, -1)
    for net in PORTS:
        label(lay, net, lay.tracks[net])

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lay.lib.write_gds(path)
    return lay


def main():
    parser = argparse.ArgumentParser(description="draw sievra_core")
    parser.add_argument("--out", default="build/gds/sievra_core.gds")
    args = parser.parse_args()
    build_core(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
