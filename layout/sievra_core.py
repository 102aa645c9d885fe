#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

# device groups: finger width, length and fingers of one unit (sievra_tia, sievra_follower, sievra_feedback)
SIZES = {
    "pull_down": (20, 0.5, 20),      # XPD1 to XPD6, pfet_g5v0d10v5 in the well on OUT
    "pull_down_diode": (20, 0.5, 20),  # XDD1, XDD2
    "pull_up": (20, 0.9, 5),         # XPU1 to XPU6, nfet_05v0_nvt
    "pull_up_diode": (20, 0.9, 5),   # XDU1, XDU2
    "sleep_down": (4, 1, 1),         # XSD
    "sleep_mid": (4, 1, 1),          # XSM
    "sleep_up": (0.42, 20, 1),       # XSU
    "top_mirror": (10, 2, 5),        # XTD, XTO: fingers per side in each of two rows
    "bottom_mirror": (10, 2, 5),     # XBD, XBO
    "replica_source": (10, 4, 1),    # XRS
    "replica_n": (10, 0.5, 1),       # XRN
    "replica_p": (10, 0.5, 2),       # XRP
    "replica_diode": (3, 1, 1),      # XRB
    "common_gate_n": (10, 0.5, 2),   # XCGN
    "common_gate_p": (10, 0.5, 4),   # XCGP
    "cascode": (10, 1, 2),           # XCAS
    "switch_n": (10, 0.5, 2),        # XSPN, XSNN
    "switch_p": (10, 0.5, 4),        # XSPP, XSNP
}
PULL_UNITS = 6        # XPU and XPD units, with two diodes among each
R1_UNITS = 2
R2_UNITS = 21
RES_W = 2.85
RES_L = 40.5
CAP_SIDE = 11.0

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

SD = 0.29          # source/drain diffusion between gates
STRIP = 0.26       # metal1 on each source/drain
BAND_GAP = 0.5
GATE_BAND = 0.8
RING_GAP = 1.0
TAP = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)
        self.pieces = {}
        self.tracks = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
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
        # a met2 band that is carried to the net's track in the channel
        self.pieces.setdefault(net, []).append((x0, y0, x1, y1))


def diff_contacts(lay, xc, y0, y1, metal_top):
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34) + 1)
    first = snap((y0 + y1) / 2 - (count - 1) * 0.34 / 2 - 0.085)
    for k in range(count):
        lay.rect("licon", xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
    ly0 = min(first - 0.08, (y0 + y1) / 2 - 0.2)
    ly1 = max(first + (count - 1) * 0.34 + 0.25, (y0 + y1) / 2 + 0.2)
    lay.rect("li", xc - 0.085, ly0, xc + 0.085, ly1)
    lay.cuts("mcon", xc - 0.085, max(ly0, y0 + 0.06), xc + 0.085, ly1, 0.17, 0.19)
    lay.rect("met1", xc - STRIP / 2, y0, xc + STRIP / 2, metal_top)


def unit_width(unit):
    _, _, _, length, nets, _ = unit
    fingers = len(nets) - 1
    return fingers * length + (fingers + 1) * SD


def draw_unit(lay, unit, x, y, height, bands):
    name, kind, wf, length, nets, gate = unit
    spec = KINDS[kind]
    fingers = len(nets) - 1
    width = unit_width(unit)
    lay.rect("diff", x, y, x + width, y + wf)
    if spec["hv"] and not spec["p"]:
        lay.rect("hvntm", x - 0.185, y - 0.185, x + width + 0.185, y + wf + 0.185)
    if spec["lvtn"]:
        lay.rect("lvtn", x + SD - 0.18, y - 0.18, x + width - SD + 0.18, y + wf + 0.18)

    # gates and the poly bar below them
    for k in range(fingers):
        gx = x + SD + k * (length + SD)
        lay.rect("poly", gx, y - 0.44, gx + length, y + wf + 0.25)
    lay.rect("poly", x + SD, y - 0.81, x + width - SD, y - 0.44)
    lay.rect("npc", x + SD, y - 0.81, x + width - SD, y - 0.44)
    first = x + SD + length / 2
    last = x + width - SD - length / 2
    for k in range(fingers):
        gc = x + SD + k * (length + SD) + length / 2
        lay.rect("licon", gc - 0.085, y - 0.71, gc + 0.085, y - 0.54)
        lay.rect("mcon", gc - 0.085, y - 0.71, gc + 0.085, y - 0.54)
    lay.rect("li", first - 0.165, y - 0.79, last + 0.165, y - 0.46)
    lay.rect("met1", first - 0.145, y - 0.79, last + 0.145, y - 0.46)

    # gate stub down to its band
    gy0, gy1 = bands[("gate", gate)]
    xm = x + width / 2
    lay.rect("met1", xm - 0.25, gy0, xm + 0.25, y - 0.46)
    lay.via1(xm - 0.25, gy0, xm + 0.25, gy1)

    # source/drain strips up to their bands
    for k, net in enumerate(nets):
        xc = x + SD / 2 + k * (length + SD)
        by0, by1 = bands[("sd", net)]
        diff_contacts(lay, xc, y, y + wf, y + max(wf, height))
        lay.via1(xc - STRIP / 2, by0, xc + STRIP / 2, by1)


def unit_gap(a, b):
    hv_n = [KINDS[u[1]]["hv"] and not KINDS[u[1]]["p"] for u in (a, b)]
    return 1.2 if any(hv_n) else 0.6


def draw_row(lay, units, x, y, ring_net=None):
    """Draw one row of units with its bands; returns the row's bounding box."""
    height = max(u[2] for u in units)
    sd_nets = []
    gate_nets = []
    for u in units:
        for net in u[4]:
            if net not in sd_nets:
                sd_nets.append(net)
        if u[5] not in gate_nets:
            gate_nets.append(u[5])
    if ring_net and ring_net not in sd_nets:
        sd_nets.append(ring_net)

    bands = {}
    count = len(sd_nets)
    height = max(height, count * 0.6 + (count - 1) * BAND_GAP)
    band = (height - (count - 1) * BAND_GAP) / count
    for k, net in enumerate(sd_nets):
        b0 = y + k * (band + BAND_GAP)
        bands[("sd", net)] = (b0, b0 + band)
    for k, net in enumerate(gate_nets):
        b1 = y - 1.3 - k * (GATE_BAND + BAND_GAP)
        bands[("gate", net)] = (b1 - GATE_BAND, b1)

    cursor = x
    for i, u in enumerate(units):
        if i:
            cursor += unit_gap(units[i - 1], u)
        draw_unit(lay, u, cursor, y, height, bands)
        cursor += unit_width(u)

    implant = "psdm" if KINDS[units[0][1]]["p"] else "nsdm"
    lay.rect(implant, x - 0.125, y - 0.125, cursor + 0.125, y + max(u[2] for u in units) + 0.125)

    for (_, net), (b0, b1) in bands.items():
        lay.rect("met2", x, b0, cursor, b1)
        lay.piece(net, x, b0, cursor, b1)
    bottom = min(b0 for b0, _ in bands.values())
    return (x, bottom, cursor, y + height + 0.25)


def draw_ring(lay, box, net, kind_p, hv, splits=()):
    """Tap ring around box, with a tap across at each split; an n-tap ring sits in its own n-well."""
    x0, y0, x1, y1 = box
    x0 -= RING_GAP + TAP
    y0 -= RING_GAP + TAP
    x1 += RING_GAP + TAP
    y1 += RING_GAP + TAP
    implant = "nsdm" if kind_p else "psdm"
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
             (x0, y0 + TAP, x0 + TAP, y1 - TAP), (x1 - TAP, y0 + TAP, x1, y1 - TAP)]
    across = [(x0 + TAP, ys - TAP / 2, x1 - TAP, ys + TAP / 2) for ys in splits]
    for k, (sx0, sy0, sx1, sy1) in enumerate(sides + across):
        lay.rect("tap", sx0, sy0, sx1, sy1)
        lay.rect("li", sx0 - 0.02, sy0 - 0.02, sx1 + 0.02, sy1 + 0.02)
        lay.rect("met1", sx0, sy0, sx1, sy1)
        # cuts stay clear of the corners, where the sides meet
        if k < 2:
            sx0, sx1 = sx0 + 0.3, sx1 - 0.3
        elif k < 4:
            sy0, sy1 = sy0 + 0.3, sy1 - 0.3
        else:
            sx0, sx1 = sx0 + 0.5, sx1 - 0.5
        lay.cuts("licon", sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06, 0.17, 0.17)
        lay.cuts("mcon", sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06, 0.17, 0.19)
    lay.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP + 0.125)
    lay.rect(implant, x0 - 0.125, y1 - TAP - 0.125, x1 + 0.125, y1 + 0.125)
    lay.rect(implant, x0 - 0.125, y0 + TAP + 0.125, x0 + TAP + 0.125, y1 - TAP - 0.125)
    lay.rect(implant, x1 - TAP - 0.125, y0 + TAP + 0.125, x1 + 0.125, y1 - TAP - 0.125)
    for ax0, ay0, ax1, ay1 in across:
        lay.rect(implant, ax0, ay0 - 0.125, ax1, ay1 + 0.125)
    outer = 0.33 if hv else 0.18
    if kind_p:
        lay.rect("nwell", x0 - outer, y0 - outer, x1 + outer, y1 + outer)
    if hv:
        lay.rect("hvi", x0 - outer, y0 - outer, x1 + outer, y1 + outer)

    # tie the ring to its band where the band crosses the left side
    for px0, py0, px1, py1 in lay.pieces.get(net, []):
        if py0 >= y0 and py1 <= y1:
            lay.via1(x0, py0, x0 + TAP, py1)
    return (x0 - outer, y0 - outer, x1 + outer, y1 + outer)


def draw_group(lay, rows, x, y, ring_net, kind_p, hv):
    """Stack rows inside one ring; returns the outer box."""
    boxes = []
    splits = []
    cursor = y
    for units in rows:
        if boxes:
            splits.append(cursor + RING_GAP + TAP / 2)
            cursor += 2 * RING_GAP + TAP
        gate_nets = {u[5] for u in units}
        depth = 1.3 + len(gate_nets) * (GATE_BAND + BAND_GAP)
        box = draw_row(lay, units, x, cursor + depth, ring_net)
        boxes.append(box)
        cursor = box[3]
    inner = (min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), max(b[3] for b in boxes))
    return draw_ring(lay, inner, ring_net, kind_p, hv, splits)


def draw_channel(lay, x_right, wide=()):
    """One met3 track per net, left of every group; bands reach it in met2."""
    nets = sorted(lay.pieces)
    x = x_right
    for net in reversed(nets):
        width = 3.0 if net in wide else 1.0
        x -= width + 0.6
        ys = [p[1] for p in lay.pieces[net]] + [p[3] for p in lay.pieces[net]]
        lay.rect("met3", x, min(ys), x + width, max(ys))
        for px0, py0, px1, py1 in lay.pieces[net]:
            lay.rect("met2", x, py0, px0, py1)
            lay.via2(x, py0, x + width, py1)
        lay.tracks[net] = (x, min(ys), x + width, max(ys))
    return x


def label(lay, net, box):
    x0, y0, x1, y1 = box
    lay.rect("met3_pin", x0, y0, x1, y1)
    layer, texttype = LAYERS["met3_pin"]
    lay.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=texttype))


RES_HEAD = 2.08
RES_GAP = 1.2


def res_unit(lay, x, y, marked=True):
    top = y + 2 * RES_HEAD + RES_L
    lay.rect("poly", x, y, x + RES_W, top)
    lay.rect("npc", x - 0.095, y - 0.095, x + RES_W + 0.095, top + 0.095)
    if marked:
        lay.rect("polyres", x, y + RES_HEAD, x + RES_W, top - RES_HEAD)
    for y0, y1 in ((y + 0.08, y + RES_HEAD), (top - RES_HEAD, top - 0.08)):
        for offset in (0.265, 0.975, 1.685, 2.395):
            lay.rect("licon", x + offset, y0, x + offset + 0.19, y1)
    for y0, y1 in ((y, y + RES_HEAD + 0.08), (top - RES_HEAD - 0.08, top)):
        lay.rect("li", x, y0, x + RES_W, y1)
        lay.cuts("mcon", x + 0.08, y0 + 0.1, x + RES_W - 0.08, y1 - 0.1, 0.17, 0.19)
        lay.rect("met1", x + 0.02, y0 + 0.04, x + RES_W - 0.02, y1 - 0.04)
    return top


def res_array(lay, x, y, chains, dummies=True):
    """Interleave the chains (ABBA); each chain is a list of node names, one more than its units."""
    count = sum(len(c) - 1 for c in chains)
    order = []
    for k in range(count):
        order.append(0 if k % 4 in (0, 3) else 1)
    pitch = RES_W + RES_GAP
    x_first = x + (pitch if dummies else 0)
    # bands below and above carry the chain ends
    lanes = {0: (0.3, 0.9), 1: (1.2, 1.8)}
    below_count = sum(1 for c in chains for j, net in enumerate(c)
                      if net is not None and (j == 0 or (j - 1) % 2 == 1))
    res_y = y + below_count * 1.5 + 1.0
    top = res_y + 2 * RES_HEAD + RES_L
    units = [[k for k, c in enumerate(order) if c == side] for side in (0, 1)]
    for k in range(count):
        res_unit(lay, x_first + k * pitch, res_y)
    if dummies:
        res_unit(lay, x, res_y, marked=False)
        res_unit(lay, x_first + count * pitch, res_y, marked=False)
    width = (count + (2 if dummies else 0)) * pitch - RES_GAP
    lay.rect("rpm", x - 0.2, res_y - 0.2, x + width + 0.2, top + 0.2)

    def head(k, at_top, side):
        ux = x_first + k * pitch
        l0, l1 = lanes[side]
        hy = (top - RES_HEAD - 0.08) if at_top else res_y
        return ux, hy + l0, ux + RES_W, hy + l1

    def node_at(side, j):
        """Heads that meet at node j of a chain: (unit, at_top) pairs."""
        found = []
        if j > 0:
            found.append((units[side][j - 1], (j - 1) % 2 == 0))
        if j < len(units[side]):
            found.append((units[side][j], j % 2 == 1))
        return found

    taps = []
    for side, chain in enumerate(chains):
        for j, net in enumerate(chain):
            heads = [head(k, t, side) for k, t in node_at(side, j)]
            for hx0, hy0, hx1, hy1 in heads:
                lay.rect("met2", hx0, hy0, hx1, hy1)
                lay.via1(hx0 + 0.2, hy0, hx1 - 0.2, hy1)
            if len(heads) == 2:
                (ax0, ay0, _, ay1), (bx0, _, bx1, _) = heads
                lay.rect("met2", min(ax0, bx0), ay0, max(ax0, bx0) + RES_W, ay1)
            if net is not None:
                taps.append((net, heads[0]))
    # chain ends and taps reach their bands in metal3
    below = [t for t in taps if t[1][1] < res_y + RES_HEAD]
    above = [t for t in taps if t[1][1] >= res_y + RES_HEAD]
    for group, base, step in ((below, y, 1.5), (above, top + 2.0, 1.5)):
        for i, (net, (hx0, hy0, hx1, hy1)) in enumerate(group):
            b0 = base + i * step
            xm = (hx0 + hx1) / 2
            lay.via2(xm - 0.5, hy0, xm + 0.5, hy1)
            lay.rect("met3", xm - 0.5, min(hy0, b0), xm + 0.5, max(hy1, b0 + 1.0))
            lay.via2(xm - 0.5, b0, xm + 0.5, b0 + 1.0)
            lay.rect("met2", x, b0, xm + 0.5, b0 + 1.0)
            lay.piece(net, x, b0, xm + 0.5, b0 + 1.0)
    box = (x, y, x + width, top + 2.0 + len(above) * 1.5)
    lay.rect("psdm", box[0] - RING_GAP, box[1] - RING_GAP, box[2] + RING_GAP, box[3] + RING_GAP)
    return box


def mim(lay, x, y, top_net, bottom_net, top_band, bottom_band):
    """cap_mim_m3_1 with its bottom plate reached on the right, its top plate on the left."""
    side = CAP_SIDE
    lay.rect("capm", x, y, x + side, y + side)
    lay.rect("met3", x - 0.2, y - 0.2, x + side + 2.2, y + side + 0.2)
    lay.cuts("via3", x + 0.4, y + 0.4, x + side - 0.4, y + side - 0.4, 0.2, 0.2)
    lay.rect("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)

    # top plate out to a metal3 island on the left
    i0, i1 = top_band
    lay.rect("met4", x - 3.0, y + i0, x + 0.5, y + i1)
    lay.rect("met3", x - 3.0, y + i0, x - 1.5, y + i1)
    lay.via3(x - 3.0, y + i0, x - 1.5, y + i1)
    lay.via2(x - 3.0, y + i0, x - 1.5, y + i1)
    lay.rect("met2", x - 3.0, y + i0, x - 1.5, y + i1)
    lay.piece(top_net, x - 3.0, y + i0, x - 1.5, y + i1)

    # bottom plate on the right
    b0, b1 = bottom_band
    lay.via2(x + side + 0.6, y + b0, x + side + 2.2, y + b1)
    lay.rect("met2", x + side + 0.6, y + b0, x + side + 2.2, y + b1)
    lay.piece(bottom_net, x + side + 0.6, y + b0, x + side + 2.2, y + b1)
    return (x - 3.0, y - 0.2, x + side + 2.2, y + side + 0.2)


PORTS = ["VDDH", "VSS", "A", "VBP", "VCASN", "INP", "INN", "VIP", "VIN", "OUT", "VREF", "XMID",
         "BIAS_EN_H", "BIAS_ENB_H"]
N5 = "nfet_g5v0d10v5"
P5 = "pfet_g5v0d10v5"
NVT = "nfet_05v0_nvt"
NLVT = "nfet_01v8_lvt"
PLVT = "pfet_01v8_lvt"
GROUP_GAP = 3.0


def alternate(first, second, fingers):
    return [first if k % 2 == 0 else second for k in range(fingers + 1)]


def unit(name, kind, size, source, drain, gate):
    width, length, fingers = SIZES[size]
    return (name, kind, width, length, alternate(source, drain, fingers), gate)


def mirror_rows(kind, size, rail, diode, output):
    """Two rows of half-width fingers, ABBA in each and swapped between them, with dummies."""
    width, length, fingers = SIZES[size]
    rows = []
    for first, second in ((diode, output), (output, diode)):
        nets = []
        for k in range(fingers):
            nets += [first if k % 2 == 0 else second, rail]
        nets.append(first if fingers % 2 == 0 else second)
        dummy = ("dummy", kind, width, length, [rail, rail], rail)
        rows.append([dummy, ("mirror", kind, width, length, nets, diode), dummy])
    return rows


def interleave(prefix, diode_prefix, kind, size, diode_size, source, drain, diode_source, diode_drain, gate):
    # two diodes at the thirds: units 1 2 D 3 4 D 5 6 share one centroid
    units = []
    pull = iter(range(1, PULL_UNITS + 1))
    diodes = iter((1, 2))
    slots = PULL_UNITS + 2
    for k in range(slots):
        if k in (slots // 4, slots - 1 - slots // 4):
            units.append(unit(f"{diode_prefix}{next(diodes)}", kind, diode_size, diode_source, diode_drain, gate))
        else:
            units.append(unit(f"{prefix}{next(pull)}", kind, size, source, drain, gate))
    return units


def build_core(path):
    lay = Layout("sievra_core")
    x = 0.0
    y = 0.0
    boxes = []

    def group(rows, ring, p_type, hv):
        nonlocal y
        box = draw_group(lay, rows, x, y + RING_GAP + TAP + 0.5, ring, p_type, hv)
        if box[1] < y - 1e-6:
            raise RuntimeError("group drawn below its origin")
        boxes.append(box)
        y = box[3] + GROUP_GAP

    # follower: pull-down with its diodes in the well on OUT, then the native pull-up
    pull_down = interleave("XPD", "XDD", P5, "pull_down", "pull_down_diode", "OUT", "VSS", "XMID", "XDN", "XDN")
    pull_down += [unit("XSD", P5, "sleep_down", "OUT", "XDN", "BIAS_EN_H"),
                  unit("XSM", P5, "sleep_mid", "OUT", "XMID", "BIAS_EN_H")]
    group([pull_down], "OUT", True, True)
    pull_up = interleave("XPU", "XDU", NVT, "pull_up", "pull_up_diode", "OUT", "VDDH", "XMID", "XUP", "XUP")
    pull_up.append(unit("XSU", N5, "sleep_up", "VSS", "XUP", "BIAS_ENB_H"))
    group([pull_up], "VSS", False, True)

    # transimpedance stage: 5 V mirrors, cascode, feedback switches
    top = mirror_rows(P5, "top_mirror", "VDDH", "TD", "XUP")
    top.append([unit("XRS", P5, "replica_source", "VDDH", "VGN", "VBP"),
                unit("XSPP", P5, "switch_p", "VREF", "2P_21", "BIAS_ENB_H"),
                unit("XSNP", P5, "switch_p", "OUT", "2N_21", "BIAS_ENB_H")])
    group(top, "VDDH", True, True)
    bottom = mirror_rows(N5, "bottom_mirror", "VSS", "BD", "XDN")
    bottom.append([unit("XCAS", N5, "cascode", "CN", "TD", "VCASN"),
                   unit("XSPN", N5, "switch_n", "VREF", "2P_21", "BIAS_EN_H"),
                   unit("XSNN", N5, "switch_n", "OUT", "2N_21", "BIAS_EN_H")])
    group(bottom, "VSS", False, True)

    # thin-oxide common-gate pair and replica, each pfet in its own well
    group([[unit("XRN", NLVT, "replica_n", "AREP", "VGN", "VGN"),
            unit("XRB", NLVT, "replica_diode", "VSS", "VGP", "VGP"),
            unit("XCGN", NLVT, "common_gate_n", "A", "CN", "VGN")]], "VSS", False, False)
    group([[unit("XCGP", PLVT, "common_gate_p", "A", "BD", "VGP")]], "A", True, False)
    group([[unit("XRP", PLVT, "replica_p", "AREP", "VGP", "VGP")]], "AREP", True, False)

    # feedback network: both chains in one array, lead capacitors side by side
    chains = []
    for side in ("P", "N"):
        nodes = ["IN" + side] + [None] * (R1_UNITS - 1) + ["VI" + side] + [None] * (R2_UNITS - 1) + [f"2{side}_{R2_UNITS}"]
        chains.append(nodes)
    y += RING_GAP + TAP + 0.5
    array = res_array(lay, x, y + 1.5, chains)
    lay.piece("VSS", x, y, x + 5.0, y + 1.0)
    lay.rect("met2", x, y, x + 5.0, y + 1.0)
    ring = draw_ring(lay, (array[0], y, array[2], array[3]), "VSS", False, False)
    if ring[1] < boxes[-1][3] + GROUP_GAP - 1e-6:
        raise RuntimeError("resistor ring overlaps the group below")
    y = ring[3] + GROUP_GAP
    left = mim(lay, x + 3.0, y + 0.2, "VIP", "VREF", (0.5, 1.5), (9.5, 10.5))
    mim(lay, left[2] + 6.0, y + 0.2, "VIN", "OUT", (3.0, 4.0), (6.5, 7.5))

    channel = min(b[0] for b in boxes + [ring]) - GROUP_GAP
    draw_channel(lay, channel, wide=("OUT", "VSS", "VDDH"))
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
