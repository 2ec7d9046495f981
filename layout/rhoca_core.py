import re
import sys
from pathlib import Path

import klayout.db as db

# device sizes, as in spice/rhoca_core.spice
PAIR_W = 256.0
PAIR_L = 0.15
PAIR_NF = 64
TAIL_W = 1170.0
TAIL_L = 0.6
TAIL_NF = 90
TAIL_CAP_W = 30.0
TAIL_CAP_L = 30.0
TAIL_CAPS = 2
FEED_CAP_W = 38.5
FEED_CAP_L = 39.0
FEED_RES_W = 0.5
FEED_RES_L = 3.4
VAR_W = 10.0
VAR_L = 0.5
VAR_NF = 2
UPPER_UNITS = 36
LOWER_UNITS = 36
UPPER_CAP = 13.2
LOWER_CAP = 17.3
VAR_RES_W = 0.5
VAR_RES_L = 8.0
# bank rows: bit 2 is drawn as two rows of two units, the late one on band2d from the bias block
BANK_ROWS = 4
ROW_UNITS = {0: 1, 1: 2, 2: 2, 3: 2}
ROW_BAND = {0: "band0", 1: "band1", 2: "band2", 3: "band2d"}
BANK_CAP = 5.3
SWITCH_W = 10.0
SWITCH_L = 0.15
SWITCH_NF = 2
PULL_UP_W = {0: 0.42, 1: 0.84, 2: 0.84, 3: 0.84}
PULL_UP_L = 0.3
PULL_DOWN_W = {0: 2.0, 1: 4.0, 2: 4.0, 3: 4.0}
PULL_DOWN_L = 0.15
FIXED_CAP = 3.1
RETURN_W = 38.0
RETURN_L = 44.4
RETURN_STACKS = 1
RETURN_RES_W = 2.85
RETURN_RES_L = 0.8
RETURN_RESISTORS = 2

# arrangement
PAIR_GROUP = "ABBA"
PAIR_DUMMIES = 2
CENTRE_SOURCE = 5.0
SPINE_X = 16.4
SPINE_WIDTH = 5.6

# varactor array beside the coupling capacitors, lower group nearest the pair
VAR_COLUMNS = 18
VAR_PITCH_X = 2.4
VAR_PITCH_Y = 8.0
ARRAY_Y = 27.0
UPPER_ROWS = -(-UPPER_UNITS // VAR_COLUMNS)
LOWER_ROWS = -(-LOWER_UNITS // VAR_COLUMNS)
ARRAY_TOP = ARRAY_Y + (UPPER_ROWS + LOWER_ROWS) * VAR_PITCH_Y
BIAS_RES_Y = ARRAY_TOP + 7.0
TOP = BIAS_RES_Y + 14.0

# lower edges of the 0.8 um met2 lines along the top edge
LINES = {"vtune": TOP - 2.4, "vvar": TOP - 4.0, "vlow": TOP - 5.6}

# band bank beside the axis, largest bit nearest the pair, the fixed capacitors above it
BANK_Y = 11.5
SWITCH_X = 1.0
PULL_DOWN_X = 3.6
PULL_UP_X = 5.45
VVAR_X = 8.5
BAND_X = {3: 9.3, 2: 10.1, 1: 10.9, 0: 11.7}
PLATE_X = 12.75
FIXED_GAP = 4.0

# 2f0 return under the tail between the tail capacitors, the vwell strap up the outer edge
# with the varactors' vss strap under it on met1 and met2
TAIL_CAP_X = 35.5
RETURN_TOP = -28.6
STRAP_X = 88.5
STRAP_W = 4.0
RETURN_RES_X = 80.0

# half width of the vss strap on the axis
AXIS_STRAP = 2.0

PORTS = "dp dn vbias vtail vtune vvar band0 band1 band2 band2d vss vlow".split()

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "capm": (89, 44), "capm2": (97, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, spacing and the metal margin around a cut array
CUTS = {
    "licon": (0.17, 0.17, 0.0), "mcon": (0.17, 0.19, 0.06), "via1": (0.15, 0.17, 0.085),
    "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09), "via4": (0.8, 0.8, 0.31),
}
METALS = ["met1", "met2", "met3", "met4", "met5"]
SD = 0.33
GRID = 0.005

# bottom of the vss bar under the tail, and the tail's half width
BAR = -8.0 - TAIL_W / TAIL_NF - 2.6
TAIL_HALF = ((TAIL_NF + 1) * SD + TAIL_NF * TAIL_L) / 2


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.text_index = {key: self.layout.layer(*pair) for key, pair in TEXT.items()}
        self.mirror = 1

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((snap(self.mirror * x1), snap(self.mirror * x2)))
        ya, yb = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(xa, ya, xb, yb))

    def label(self, layer, x, y, name):
        self.cell.shapes(self.text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(self.mirror * x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, space=None):
        size, gap, _ = CUTS[layer]
        gap = space or gap
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 + gap + 1e-9) // (size + gap)))
        rows = max(1, int((y2 - y1 + gap + 1e-9) // (size + gap)))
        x0 = snap((x1 + x2 - columns * size - (columns - 1) * gap) / 2)
        y0 = snap((y1 + y2 - rows * size - (rows - 1) * gap) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + gap)
                y = y0 + j * (size + gap)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """metal from bottom to top over the box, with cut arrays between"""
        low, high = METALS.index(bottom), METALS.index(top)
        for metal in METALS[low:high + 1]:
            self.box(metal, x1, y1, x2, y2)
        for level in range(low, high):
            via = f"via{level + 1}"
            margin = CUTS[via][2]
            self.cuts(via, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def mos_row(d, x0, y0, width, length, regions, kind):
    """one diffusion, a finger between each two sd regions and a gate hat below each drain"""
    xs = []
    x = x0
    for index, sd in enumerate(regions):
        xs.append((x, x + sd))
        x += sd
        if index < len(regions) - 1:
            x += length
    right = x
    d.box("diff", x0, y0, right, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)

    # fingers, contacts on every sd region
    gate_x = [left_right[1] for left_right in xs[:-1]]
    for gx in gate_x:
        d.box("poly", gx, y0 - 0.13, gx + length, y0 + width + 0.13)
    rows = int((width - 0.12 + 0.17) // 0.34)
    span = rows * 0.17 + (rows - 1) * 0.17
    for left, rightx in xs:
        for column in contact_columns(left, rightx):
            d.cuts("licon", column - 0.085, y0 + (width - span) / 2, column + 0.085, y0 + (width + span) / 2)
            d.box("li", column - 0.085, y0 + (width - span) / 2 - 0.08, column + 0.085, y0 + (width + span) / 2 + 0.08)
            d.cuts("mcon", column - 0.085, y0 + 0.2, column + 0.085, y0 + width - 0.2)

    # gate hats below each drain, joining its two fingers
    pads = []
    for index in range(1, len(regions) - 1, 2):
        left = gate_x[index - 1]
        rightx = gate_x[index] + length
        centre = (left + rightx) / 2
        d.box("poly", left, y0 - 0.5, rightx, y0 - 0.13)
        d.box("licon", centre - 0.085, y0 - 0.42, centre + 0.085, y0 - 0.25)
        d.box("li", centre - 0.165, y0 - 0.44, centre + 0.165, y0 - 0.25)
        d.box("mcon", centre - 0.085, y0 - 0.43, centre + 0.085, y0 - 0.26)
        d.box("met1", centre - 0.145, y0 - 0.53, centre + 0.145, y0 - 0.16)
        pads.append(centre)
    d.box("npc", gate_x[0] - 0.2, y0 - 0.52, gate_x[-1] + length + 0.2, y0 - 0.15)
    return xs, pads


def contact_columns(left, right):
    if right - left < 0.6:
        return [(left + right) / 2]
    return [left + 0.165, right - 0.165]


def sd_strip(d, left, right, y1, y2):
    for column in contact_columns(left, right):
        d.box("met1", column - 0.115, y1, column + 0.115, y2)


def pull_strip(d, left, right, y0, width, bar):
    """strip over the whole contact column of a pull device, dropped into its bar"""
    sd_strip(d, left, right, y0 + 0.05, max(bar[1], y0 + width - 0.05))
    drop(d, (left + right) / 2, bar)


def mim(d, x, y, width, length):
    """cap_mim_m3_1 with its lower left capm corner at x, y"""
    d.box("capm", x, y, x + width, y + length)
    d.box("met3", x - 0.3, y - 0.3, x + width + 0.3, y + length + 0.3)
    d.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    d.cuts("via3", x + 0.35, y + 0.35, x + width - 0.35, y + length - 0.35, space=0.6)


def resistor(d, xc, yc, width, length):
    """res_high_po along y centred on xc, yc; returns the y of the two met1 heads"""
    head = 2.08
    half = length / 2
    d.box("poly", xc - width / 2, yc - half - head, xc + width / 2, yc + half + head)
    d.box("polyres", xc - width / 2, yc - half, xc + width / 2, yc + half)
    d.box("rpm", xc - width / 2 - 0.46, yc - half - head - 0.2, xc + width / 2 + 0.46, yc + half + head + 0.2)
    d.box("psdm", xc - width / 2 - 0.46, yc - half - head - 0.2, xc + width / 2 + 0.46, yc + half + head + 0.2)
    d.box("npc", xc - width / 2 - 0.095, yc - half - head - 0.095, xc + width / 2 + 0.095, yc + half + head + 0.095)
    slots = max(1, int((width - 0.16 + 0.17) // 0.36))
    columns = [xc + (index - (slots - 1) / 2) * 0.36 for index in range(slots)]
    for sign in (1, -1):
        inner, outer = yc + sign * half, yc + sign * (half + 2.0)
        for column in columns:
            d.box("licon", column - 0.095, inner, column + 0.095, outer)
            d.cuts("mcon", column - 0.085, min(inner, outer) + 0.01, column + 0.085, max(inner, outer) - 0.01, space=0.19)
        d.box("li", columns[0] - 0.175, yc + sign * (half - 0.08), columns[-1] + 0.175, yc + sign * (half + head))
        d.box("met1", columns[0] - 0.145, yc + sign * (half - 0.055), columns[-1] + 0.145, yc + sign * (half + head - 0.03))
    return yc + half + head / 2, yc - half - head / 2


def tap(d, x1, y1, x2, y2, implant="psdm"):
    d.box("tap", x1, y1, x2, y2)
    d.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.cuts("licon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    d.box("li", x1, y1, x2, y2)
    d.cuts("mcon", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def gate_tab(d, x1, x2, y0):
    """contact below a single finger, laid out as the gate hats"""
    centre = (x1 + x2) / 2
    half = max((x2 - x1) / 2, 0.185)
    d.box("poly", centre - half, y0 - 0.5, centre + half, y0 - 0.13)
    d.box("licon", centre - 0.085, y0 - 0.42, centre + 0.085, y0 - 0.25)
    d.box("li", centre - 0.165, y0 - 0.44, centre + 0.165, y0 - 0.25)
    d.box("mcon", centre - 0.085, y0 - 0.43, centre + 0.085, y0 - 0.26)
    d.box("met1", centre - 0.145, y0 - 0.53, centre + 0.145, y0 - 0.16)


def drop(d, centre, bar):
    """via1 from a source-drain strip into a met2 bar"""
    d.box("met1", centre - 0.145, bar[0], centre + 0.145, bar[1])
    d.cuts("via1", centre - 0.075, bar[0] + 0.05, centre + 0.075, bar[1] - 0.05)


def draw_pair(d):
    units = PAIR_NF // 2
    half = [PAIR_GROUP[i % len(PAIR_GROUP)] for i in range(units)]
    swap = {"A": "B", "B": "A"}
    owners = half + [swap[o] for o in reversed(half)]
    finger_w = PAIR_W / PAIR_NF
    regions = [SD] * (2 * len(owners) + 1)
    regions[len(owners)] = CENTRE_SOURCE
    width = sum(regions) + PAIR_L * 2 * len(owners)
    x0 = -width / 2
    xs, pads = mos_row(d, x0, 0.0, finger_w, PAIR_L, regions, "n")

    # sources down to the tail bar, drains up to their half-bus
    for k in range(0, len(regions), 2):
        sd_strip(d, xs[k][0], xs[k][1], -7.2, finger_w - 0.15)
    upper, lower = (8.6, 9.4), (6.5, 7.3)
    for j, owner in enumerate(owners):
        left, right = xs[2 * j + 1]
        centre = (left + right) / 2
        sd_strip(d, left, right, 0.15, finger_w + 0.7)
        d.box("met1", centre - 0.145, finger_w + 0.3, centre + 0.145, finger_w + 0.7)
        d.cuts("via1", centre - 0.075, finger_w + 0.425, centre + 0.075, finger_w + 0.575)
        side = -1 if centre < 0 else 1
        bus = upper if (owner == "A") == (side < 0) else lower
        d.box("met2", centre - 0.15, finger_w + 0.34, centre + 0.15, bus[1] - 0.05)
        d.cuts("via2", centre - 0.1, bus[0] + 0.3, centre + 0.1, bus[0] + 0.5)

    # gates down to their half-bus
    g_upper, g_lower = (-2.0, -1.2), (-4.1, -3.3)
    for j, owner in enumerate(owners):
        centre = pads[j]
        d.cuts("via1", centre - 0.075, -0.42, centre + 0.075, -0.27)
        side = -1 if centre < 0 else 1
        bus = g_upper if (owner == "A") == (side < 0) else g_lower
        d.box("met2", centre - 0.15, bus[0] + 0.05, centre + 0.15, -0.16)
        d.cuts("via2", centre - 0.1, bus[0] + 0.3, centre + 0.1, bus[0] + 0.5)

    left_end, right_end = x0 + 0.3, -x0 - 0.3

    # half-buses and the crossings on the axis: a on met3, b through met4
    for top, bottom in ((upper, lower), (g_upper, g_lower)):
        a_left, a_right, b_left, b_right = top, bottom, bottom, top
        d.box("met3", left_end, a_left[0], 0.4, a_left[1])
        d.box("met3", -0.4, min(a_left[0], a_right[0]), 0.4, max(a_left[1], a_right[1]))
        d.box("met3", -0.4, a_right[0], right_end, a_right[1])
        d.box("met3", left_end, b_left[0], -1.6, b_left[1])
        d.box("met3", 1.6, b_right[0], right_end, b_right[1])
        d.stack("met3", "met4", -2.4, b_left[0], -1.6, b_left[1])
        d.stack("met3", "met4", 1.6, b_right[0], 2.4, b_right[1])
        d.box("met4", -2.4, min(b_left[0], b_right[0]), -1.6, max(b_left[1], b_right[1]))
        d.box("met4", -2.4, b_right[0], 2.4, b_right[1])

    # tail bar over the wider of the pair and the tail
    span = max(-x0, TAIL_HALF)
    d.box("met1", -span, -7.2, span, -5.7)

    # dummies and substrate taps at both ends, tied to vss outside the tail
    edge = x0 - 0.27
    dummy_regions = [SD] * (PAIR_DUMMIES + 1)
    dx0 = edge - sum(dummy_regions) - PAIR_L * PAIR_DUMMIES
    outer = max(-dx0 + 0.64, span + 1.0)
    for side in (-1, 1):
        d.mirror = side
        dummy_xs, _ = mos_row(d, dx0, 0.0, finger_w, PAIR_L, dummy_regions, "n")
        for left, right in dummy_xs:
            sd_strip(d, left, right, -1.2, finger_w - 0.15)
        d.box("met1", dx0, -1.2, edge, -0.8)
        tap(d, dx0 - 0.27 - 0.4, 0.0, dx0 - 0.27, finger_w)
        d.box("psdm", dx0 - 0.795, -0.125, dx0 - 0.125, finger_w + 0.125)
        d.box("met1", dx0 - 0.64, 0.0, dx0 - 0.3, finger_w)
        d.box("met1", dx0 - 0.64, -1.2, dx0 + 0.1, 6.35)
        d.box("met1", -outer - 0.7, -1.2, dx0 + 0.3, -0.8)
        d.box("met1", -outer - 0.7, BAR + 0.2, -outer, -0.8)
        d.mirror = 1
    d.box("nsdm", dx0 - 0.125, -0.125, -dx0 + 0.125, finger_w + 0.125)

    # substrate tap row between the pair and its drain buses
    tap(d, dx0, finger_w + 0.95, -dx0, finger_w + 1.3)
    d.box("met1", dx0 - 0.64, finger_w + 0.95, -dx0 + 0.64, finger_w + 1.35)
    return outer


def draw_tail(d, outer):
    finger_w = TAIL_W / TAIL_NF
    regions = [SD] * (TAIL_NF + 1)
    width = sum(regions) + TAIL_L * TAIL_NF
    x0 = -width / 2
    y0 = -8.0 - finger_w
    xs, pads = mos_row(d, x0, y0, finger_w, TAIL_L, regions, "n")
    for k, (left, right) in enumerate(xs):
        if k % 2:
            sd_strip(d, left, right, y0 + 0.15, -7.2)
        else:
            sd_strip(d, left, right, BAR + 0.2, y0 + finger_w - 0.15)
    for centre in pads:
        d.cuts("via1", centre - 0.075, y0 - 0.42, centre + 0.075, y0 - 0.27)
    d.box("met2", pads[0] - 0.2, y0 - 0.53, pads[-1] + 0.2, y0 - 0.16)

    # vss bar over a substrate tap row
    bar = outer + 0.7
    tap(d, -bar, BAR + 0.4, bar, BAR + 1.0)
    d.box("met1", -bar, BAR, bar, BAR + 1.4)
    d.label("met1", 5.0, BAR + 0.7, "vss")
    return y0


def draw_side(d, side, outer):
    """the half of the core on one side of the axis; side -1 is the dp side"""
    d.mirror = side

    # tail capacitor beside the return, plate to the tail bar, bottom to the vss bar
    cap_top = BAR - 2.9
    d.stack("met1", "met4", TAIL_CAP_X, -7.2, TAIL_CAP_X + 4.0, -5.7)
    mim(d, TAIL_CAP_X, cap_top - TAIL_CAP_L, TAIL_CAP_W, TAIL_CAP_L)
    d.box("met4", TAIL_CAP_X, cap_top - 0.4, TAIL_CAP_X + 2.2, -5.7)
    d.stack("met1", "met3", TAIL_CAP_X + 4.5, BAR, TAIL_CAP_X + 7.5, BAR + 1.4)
    d.box("met3", TAIL_CAP_X + 4.5, cap_top, TAIL_CAP_X + 7.5, BAR + 1.4)

    # gate-feed capacitor beside the pair, bottom plate on the far half-bus
    feed_x = max(40.0, TAIL_HALF + 3.0)
    mim(d, feed_x, -15.5, FEED_CAP_W, FEED_CAP_L)
    d.box("met3", 30.0, -4.1, feed_x, -3.3)
    d.label("met3", 35.0, -3.7, "gp" if side > 0 else "gn")

    # gate-feed resistor below it, vbias along the bottom under the tail capacitor
    res_x = feed_x + 30.0
    vbias_y = RETURN_TOP - RETURN_W + 6.0
    top_head, bottom_head = resistor(d, res_x, -26.0, FEED_RES_W, FEED_RES_L)
    d.stack("met1", "met3", res_x - 0.6, top_head - 0.6, res_x + 0.6, top_head + 0.6)
    d.box("met3", res_x - 0.6, top_head, res_x + 0.6, -15.5)
    d.box("met1", res_x - 0.4, vbias_y, res_x + 0.4, bottom_head)
    d.box("met1", 0.0, vbias_y, res_x + 0.4, vbias_y + 0.8)

    # drain spine on met4 and met5 from the upper half-bus to the top edge
    s1, s2 = SPINE_X - SPINE_WIDTH / 2, SPINE_X + SPINE_WIDTH / 2
    # no via4 over the bank's capacitors, because Magic can't hold a via4 on a mim contact
    fixed_y = bank_rows()[0][1] + FIXED_GAP
    d.stack("met3", "met4", s1, 8.6, s2, 9.4)
    d.box("met4", s1, 8.6, s2, TOP)
    d.box("met5", s1, 9.4, s2, TOP)
    d.stack("met4", "met5", s1, fixed_y + FIXED_CAP + 3.0, s2, TOP)

    # spine to the gate-feed capacitor's top plate
    d.box("met4", s2 - 0.5, 14.5, feed_x + 1.0, 18.5)

    # fixed capacitor under the spine, bottom plate over to the far spine
    # the dp side's route runs above the two capacitors and the dn side's below, so the routes
    # never cross and each drain carries one top plate, one bottom plate and one route
    draw_fixed(d, fixed_y, above=side < 0)

    # varactor array, its two groups and their coupling capacitors
    couple_x = s2 + 1.8
    array_x = couple_x + LOWER_CAP + 5.3
    lower_rows = [ARRAY_Y + row * VAR_PITCH_Y for row in range(LOWER_ROWS)]
    upper_rows = [ARRAY_Y + (LOWER_ROWS + row) * VAR_PITCH_Y for row in range(UPPER_ROWS)]
    join_x = draw_varactors(d, array_x, lower_rows + upper_rows, LOWER_UNITS, UPPER_UNITS)
    spine = (array_x - 2.2, array_x - 1.4)
    lower_y = lower_rows[0] - 0.5
    upper_y = max(upper_rows[0] - 0.5, lower_y + LOWER_CAP + 2.0)
    for cap_y, size, rows, tie, name in ((lower_y, LOWER_CAP, lower_rows, lower_rows[0] - 0.8, "varl"),
                                         (upper_y, UPPER_CAP, upper_rows, upper_y + 0.5, "varu")):
        mim(d, couple_x, cap_y, size, size)
        d.box("met4", s2 - 0.5, cap_y + 2.0, couple_x + 1.0, cap_y + 6.0)
        d.box("met3", spine[0], rows[0] - 0.8, spine[1], rows[-1] + 0.1)
        d.box("met3", couple_x + size - 0.3, tie, spine[1], tie + 0.8)
        d.label("met3", sum(spine) / 2, rows[0] + 4.0, name + ("p" if side < 0 else "n"))

    # vwell from the well taps out to the strap on the outer edge, on met3 to met5
    # the plate's met3 keeps 1.2 um from the gate-feed capacitor's bottom plate
    plate_y = 25.2
    plate_top = ARRAY_Y + VAR_W / VAR_NF + 1.45
    for metal in ("met3", "met4", "met5"):
        d.box(metal, join_x, plate_y, STRAP_X + STRAP_W, plate_top)
    d.stack("met3", "met5", join_x + 1.3, plate_y, STRAP_X - 0.3, plate_top)
    d.label("met4", STRAP_X + STRAP_W / 2, 0.0, "vwell")

    # return resistor from vtune down to the top row of wells
    top_tap = upper_rows[-1] + VAR_W / VAR_NF + 0.85
    top_head, bottom_head = resistor(d, RETURN_RES_X, TOP - 8.0, RETURN_RES_W, RETURN_RES_L)
    d.box("met1", RETURN_RES_X - 0.4, top_tap, RETURN_RES_X + 0.4, bottom_head)
    bar_to(d, RETURN_RES_X, top_head, LINES["vtune"])

    # bias resistors above the array: vvar to the upper group over its capacitor, vlow to the
    # lower group down the gap between the capacitors and the array, on met1
    upper_x = couple_x + 3.0
    top_head, bottom_head = resistor(d, upper_x, BIAS_RES_Y, VAR_RES_W, VAR_RES_L)
    d.stack("met1", "met3", upper_x - 0.6, bottom_head - 0.6, upper_x + 0.6, bottom_head + 0.6)
    d.box("met3", upper_x - 0.6, upper_y + UPPER_CAP, upper_x + 0.6, bottom_head)
    bar_to(d, upper_x, top_head, LINES["vvar"])

    lower_x = spine[0] - 1.6
    top_head, bottom_head = resistor(d, lower_x, BIAS_RES_Y, VAR_RES_W, VAR_RES_L)
    tap_y = lower_y + LOWER_CAP - 4.0
    d.box("met1", lower_x - 0.4, tap_y, lower_x + 0.4, bottom_head)
    d.box("met3", couple_x + LOWER_CAP - 0.3, tap_y, lower_x + 0.4, tap_y + 1.2)
    d.stack("met1", "met3", couple_x + LOWER_CAP + 0.5, tap_y, lower_x + 0.4, tap_y + 1.2)
    bar_to(d, lower_x, top_head, LINES["vlow"])

    # vss strap under the vwell strap, fed from the tail capacitor's bottom plate
    feed_y = BAR - 2.9 - TAIL_CAP_L + 6.0
    cap_edge = TAIL_CAP_X + TAIL_CAP_W
    d.box("met3", cap_edge - 0.3, feed_y, cap_edge + 3.0, feed_y + 2.0)
    d.box("met2", cap_edge + 0.5, feed_y, STRAP_X + STRAP_W, feed_y + 2.0)
    d.cuts("via2", cap_edge + 0.6, feed_y + 0.1, cap_edge + 2.9, feed_y + 1.9)
    d.box("met1", STRAP_X, feed_y, STRAP_X + STRAP_W, ARRAY_TOP - 2.0)
    d.box("met2", STRAP_X, feed_y, STRAP_X + STRAP_W, ARRAY_TOP - 2.0)
    d.cuts("via1", STRAP_X + 0.1, feed_y + 0.1, STRAP_X + STRAP_W - 0.1, ARRAY_TOP - 2.1)

    draw_bank(d)
    draw_return(d)
    d.mirror = 1


def bar_to(d, x, head, bar):
    """met1 from a resistor head up to a met2 line along the top edge, and the line to the axis"""
    d.box("met1", x - 0.4, min(head, bar), x + 0.4, max(head, bar + 0.8))
    d.stack("met1", "met2", x - 0.4, bar, x + 0.4, bar + 0.8)
    d.box("met2", 0.0, bar, x + 0.4, bar + 0.8)


def draw_fixed(d, y, above):
    """3.8 um mim under this side's spine, its bottom plate taken on met2 to the far spine"""
    s1, s2 = SPINE_X - SPINE_WIDTH / 2, SPINE_X + SPINE_WIDTH / 2
    mim(d, PLATE_X + 1.0, y, FIXED_CAP, FIXED_CAP)
    d.box("met3", PLATE_X, y - 0.3, PLATE_X + 1.0 + FIXED_CAP + 0.3, y + FIXED_CAP + 0.3)
    middle = y + FIXED_CAP / 2
    d.cuts("via2", PLATE_X + 0.1, middle - 0.4, PLATE_X + 0.85, middle + 0.4)
    track = (y + FIXED_CAP + 1.5, y + FIXED_CAP + 2.3) if above else (y - 2.3, y - 1.5)
    d.box("met2", PLATE_X, min(middle - 0.5, track[0]), PLATE_X + 0.95, max(middle + 0.5, track[1]))
    d.box("met2", PLATE_X, track[0], -s2, track[1])
    d.stack("met2", "met4", -s2, track[0], -s1, track[1])


def bank_rows():
    """per row, from the pair up: the capacitor plate's capm span and the device row's base"""
    rows, y = {}, BANK_Y
    for bit in reversed(range(BANK_ROWS)):
        units = ROW_UNITS[bit]
        top = y + units * BANK_CAP + (units - 1) * 1.0
        rows[bit] = (y, top, (y + top) / 2 - 5.6)
        y = top + 2.0
    return rows


def row_bars(y0):
    top = y0 + SWITCH_W / SWITCH_NF
    supply, own, other = (top + 0.5, top + 0.9), (top + 1.4, top + 1.8), (top + 2.3, top + 2.7)
    return supply, own, other


def draw_bank(d):
    """the drawn side's half of every bit; its own node is on the own bar, the far node on the other bar"""
    rows = bank_rows()
    finger_w = SWITCH_W / SWITCH_NF
    for bit, (plate_bottom, plate_top, y0) in rows.items():
        units = ROW_UNITS[bit]
        supply, own, other = row_bars(y0)

        # capacitors under the drain spine, one plate for the bit
        for unit in range(units):
            mim(d, PLATE_X + 1.0, plate_bottom + unit * (BANK_CAP + 1.0), BANK_CAP, BANK_CAP)
        d.box("met3", PLATE_X, plate_bottom - 0.3, PLATE_X + 1.0 + BANK_CAP + 0.3, plate_top + 0.3)
        d.cuts("via2", PLATE_X + 0.1, own[0], PLATE_X + 0.85, own[1])

        # half switch, its fingers alternating between the far node and this side's node
        regions = [SD] * (units + 1)
        xs, pads = mos_row(d, SWITCH_X, y0, finger_w, SWITCH_L, regions, "n")
        if units == 1:
            gate_tab(d, xs[0][1], xs[1][0], y0)
        far_end = 0.0
        for index, (left, right) in enumerate(xs):
            centre = (left + right) / 2
            bar = other if index % 2 == 0 else own
            sd_strip(d, left, right, y0 + 0.15, bar[1])
            drop(d, centre, bar)
            if index % 2 == 0:
                far_end = centre + 0.16
        d.box("met2", SWITCH_X - 0.05, other[0], max(far_end, SWITCH_X + 0.75), other[1])

        # pull-down to vss and pull-up to vvar, on the same gate, each a single finger
        down_w, up_w = PULL_DOWN_W[bit], PULL_UP_W[bit]
        xs_down, _ = mos_row(d, PULL_DOWN_X, y0, down_w, PULL_DOWN_L, [SD, SD], "n")
        gate_tab(d, xs_down[0][1], xs_down[1][0], y0)
        d.box("nsdm", SWITCH_X - 0.125, y0 - 0.125, xs_down[1][1] + 0.125, y0 + down_w + 0.125)
        xs_up, _ = mos_row(d, PULL_UP_X, y0, up_w, PULL_UP_L, [SD, SD], "p")
        gate_tab(d, xs_up[0][1], xs_up[1][0], y0)
        tap_x = xs_up[1][1] + 0.29
        tap(d, tap_x, y0, tap_x + 0.42, y0 + 0.42, implant="nsdm")
        d.box("psdm", xs_up[1][1], y0 - 0.125, tap_x - 0.125, y0 + up_w + 0.125)
        for (left, right), width, bar in ((xs_down[0], down_w, own), (xs_down[1], down_w, supply),
                                          (xs_up[0], up_w, own), (xs_up[1], up_w, supply),
                                          ((tap_x, tap_x + 0.42), 0.42, supply)):
            pull_strip(d, left, right, y0, width, bar)

        # vss as a plate over the row rather than a bar, because the pull-downs sink a band change's discharge
        d.box("met2", -0.2, y0 + 0.6, xs_down[1][1] + 0.08, supply[1])
        d.box("met2", xs_up[1][0] - 0.06, supply[0], VVAR_X + 0.5, supply[1])
        d.cuts("via2", VVAR_X, supply[0], VVAR_X + 0.5, supply[1])

        # own node out to the plate
        d.box("met2", 0.2, own[0], PLATE_X + 0.95, own[1])

        # gates out to the band line
        band = BAND_X[bit]
        d.box("met1", 0.5, y0 - 0.53, band + 0.5, y0 - 0.16)
        d.stack("met1", "met3", band, y0 - 0.53, band + 0.5, y0 - 0.16)
        top = band_bar(bit)
        d.box("met3", band, y0 - 0.53, band + 0.5, top[1])
        d.stack("met2", "met3", band, top[0], band + 0.5, top[1])
        d.box("met2", 0.0, top[0], band + 0.5, top[1])

    # pull-up well, vvar line up to the vvar bar
    low, high = rows[BANK_ROWS - 1][2], rows[0][2]
    d.box("nwell", PULL_UP_X - 0.35, low - 0.3, PULL_UP_X + 2 * SD + PULL_UP_L + 0.29 + 0.42 + 0.18, high + 0.72)
    d.box("met3", VVAR_X, row_bars(low)[0][0], VVAR_X + 0.5, LINES["vvar"] + 0.8)
    d.cuts("via2", VVAR_X, LINES["vvar"], VVAR_X + 0.5, LINES["vvar"] + 0.8)


def band_bar(bit):
    return TOP - 7.2 - 1.6 * bit, TOP - 6.4 - 1.6 * bit


def draw_bank_axis(d):
    """where the two halves meet: the far nodes cross, vss comes up from the pair's tap row"""
    rows = bank_rows()
    for bit, (_, _, y0) in rows.items():
        supply, own, other = row_bars(y0)

        # bka over on met2, bkb under on met3
        d.box("met2", -0.6, other[0], SWITCH_X, other[1])
        d.box("met2", -0.6, own[0], -0.2, other[1])
        d.cuts("via2", -1.6, other[0], -1.2, other[1])
        d.box("met3", -1.6, other[0], 0.6, other[1])
        d.box("met3", 0.2, own[0], 0.6, other[1])
        d.cuts("via2", 0.2, own[0], 0.6, own[1])

        # vss plate onto the axis line and the strap
        d.cuts("via1", -0.35, y0 + 0.7, 0.35, supply[1] - 0.1)
        d.stack("met2", "met4", -AXIS_STRAP, y0 + 0.6, AXIS_STRAP, supply[1])
        tap(d, -0.2, y0, 0.2, y0 + SWITCH_W / SWITCH_NF)

    # vss up the axis on met1, strapped on met4 from above the pair's drain buses
    top = row_bars(rows[0][2])[0][1]
    base = PAIR_W / PAIR_NF + 0.95
    d.box("met1", -0.35, base, 0.35, top)
    below_bank = rows[BANK_ROWS - 1][2] - 1.1
    d.box("met1", -AXIS_STRAP, base, AXIS_STRAP, below_bank)
    d.stack("met1", "met4", -AXIS_STRAP, 10.0, AXIS_STRAP, below_bank)
    d.box("met4", -AXIS_STRAP, 10.0, AXIS_STRAP, top)


def draw_return(d):
    """the drawn side's half of the stack on the axis, vss on met3 and met5, vwell on the shared met4"""
    bottom = RETURN_TOP - RETURN_W
    half = RETURN_L / 2
    d.box("capm", 0.0, bottom, half, RETURN_TOP)
    d.box("capm2", 0.0, bottom, half, RETURN_TOP)
    d.box("met3", 0.0, bottom - 0.3, half + 0.3, BAR - 0.6)
    d.box("met4", 0.0, bottom - 0.3, half + 0.3, RETURN_TOP + 0.3)
    d.box("met5", 0.0, bottom - 0.3, half + 0.3, BAR - 0.6)
    d.cuts("via3", 0.35, bottom + 0.35, half - 0.35, RETURN_TOP - 0.35, space=0.6)
    d.cuts("via4", 0.5, bottom + 0.5, half - 0.5, RETURN_TOP - 0.5)

    # met5 down to met3 through an island above the stack, met3 up to the vss bar
    island = (RETURN_TOP + 1.5, BAR - 0.6)
    d.box("met4", 4.0, island[0], half - 2.0, island[1])
    d.cuts("via3", 4.09, island[0] + 0.09, half - 2.09, island[1] - 0.09, space=0.6)
    d.cuts("via4", 4.31, island[0] + 0.31, half - 2.31, island[1] - 0.31)
    d.box("met1", 4.0, BAR - 1.6, half - 2.0, BAR)
    d.stack("met1", "met3", 4.0, BAR - 1.6, half - 2.0, BAR - 0.6)

    # vwell along the bottom into the stack's side, and up the outer edge
    d.box("met4", half - 0.3, bottom - 0.3, STRAP_X + STRAP_W, bottom + 3.7)
    d.stack("met3", "met5", STRAP_X, bottom - 0.3, STRAP_X + STRAP_W, 25.2)


def draw_varactors(d, x0, rows, lower_units, upper_units):
    """rows of 10/0.5 units in one well, the lower group first; returns the x of the well join"""
    finger_w = VAR_W / VAR_NF
    regions = [SD] * (VAR_NF + 1)
    unit_width = sum(regions) + VAR_L * VAR_NF
    full_end = x0 + (VAR_COLUMNS - 1) * VAR_PITCH_X + unit_width
    join_x = full_end + 0.4
    counts = []
    for units in (lower_units, upper_units):
        while units > 0:
            counts.append(min(VAR_COLUMNS, units))
            units -= VAR_COLUMNS
    for y, count in zip(rows, counts):
        for column in range(count):
            x = x0 + column * VAR_PITCH_X
            xs, pads = mos_row(d, x, y, finger_w, VAR_L, regions, "p")
            for left, right in xs:
                sd_strip(d, left, right, y + 0.15, y + finger_w + 0.55)
            d.cuts("via1", pads[0] - 0.075, y - 0.42, pads[0] + 0.075, y - 0.27)
        right_end = x0 + (count - 1) * VAR_PITCH_X + unit_width
        d.box("psdm", x0 - 0.125, y - 0.125, right_end + 0.125, y + finger_w + 0.125)

        # gate bus on met2, sources and drains on a met1 bar out to the vss strap
        d.box("met2", x0 - 1.5, y - 0.53, right_end, y - 0.16)
        d.stack("met2", "met3", x0 - 2.2, y - 0.8, x0 - 1.4, y + 0.1)
        d.box("met1", x0, y + finger_w + 0.15, STRAP_X + STRAP_W, y + finger_w + 0.55)

        # well tap above the bar, on met1 into the join
        tap_y = y + finger_w + 0.95
        d.box("tap", x0, tap_y, full_end, tap_y + 0.4)
        d.box("nsdm", x0 - 0.125, tap_y - 0.125, full_end + 0.125, tap_y + 0.525)
        # 0.12 um of tap beyond the end contacts (licon.7), whatever the column count
        d.cuts("licon", x0 + 0.12, tap_y + 0.06, full_end - 0.12, tap_y + 0.34)
        d.box("li", x0, tap_y, full_end, tap_y + 0.4)
        d.cuts("mcon", x0 + 0.06, tap_y + 0.06, full_end - 0.06, tap_y + 0.34)
        d.box("met1", x0, tap_y - 0.1, join_x + 1.0, tap_y + 0.5)
        d.cuts("via1", join_x + 0.1, tap_y, join_x + 0.9, tap_y + 0.4)
        d.stack("met2", "met3", join_x, tap_y - 0.1, join_x + 1.0, tap_y + 0.5)
    d.box("nwell", x0 - 1.0, rows[0] - 1.0, full_end + 1.0, rows[-1] + VAR_PITCH_Y)

    # well join on met2 and met3 beside the last column
    first_tap, last_tap = rows[0] + finger_w + 0.85, rows[-1] + finger_w + 1.45
    d.box("met2", join_x, first_tap, join_x + 1.0, last_tap)
    d.box("met3", join_x, 25.2, join_x + 1.0, last_tap)
    return join_x


def check_schematic(path):
    """stop when a size, count or varactor net here differs from the schematic"""
    devices, models, nets, ports = {}, {}, {}, []
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if words and words[0] == ".subckt":
            ports = words[2:]
        if words and words[0].startswith("x") and "=" in line:
            devices[words[0]] = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
            models[words[0]] = next(w for w in words if w.startswith("sky130_"))
            nets[words[0]] = words[1:words.index(models[words[0]])]
    if ports != PORTS:
        sys.exit(f"ports {' '.join(ports)} in {path}, {' '.join(PORTS)} here")

    def size(name, model=None, **expected):
        if name not in devices:
            sys.exit(f"no {name} in {path}")
        if model and models[name] != "sky130_fd_pr__" + model:
            sys.exit(f"{name} is {models[name]} in {path}, {model} here")
        for key, value in expected.items():
            found = devices[name].get(key, 1.0 if key == "nf" else None)
            if found is None:
                sys.exit(f"{name} has no {key} in {path}")
            if abs(found - value) > 1e-6:
                sys.exit(f"{name} {key}={found:g} in {path}, {value:g} here")

    def count(prefix, number, **expected):
        found = [name for name in devices if re.fullmatch(prefix + r"\d+", name)]
        if len(found) != number:
            sys.exit(f"{len(found)} {prefix} devices in {path}, {number} here")
        for name in found:
            size(name, **expected)
        return found

    def wired(name, *expected):
        if nets[name] != list(expected):
            sys.exit(f"{name} on {' '.join(nets[name])} in {path}, {' '.join(expected)} here")

    for name in ("xm1", "xm2"):
        size(name, w=PAIR_W, l=PAIR_L, nf=PAIR_NF)
    size("xmt", w=TAIL_W, l=TAIL_L, nf=TAIL_NF)
    for name in ("xcgp", "xcgn"):
        size(name, w=FEED_CAP_W, l=FEED_CAP_L)
    for name in ("xrgp", "xrgn"):
        size(name, w=FEED_RES_W, l=FEED_RES_L)
    count("xct", TAIL_CAPS, w=TAIL_CAP_W, l=TAIL_CAP_L)

    # varactor groups, their coupling and bias
    for group, units, cap, bias in (("u", UPPER_UNITS, UPPER_CAP, "vvar"), ("l", LOWER_UNITS, LOWER_CAP, "vlow")):
        for half, drain in (("p", "dp"), ("n", "dn")):
            gate = f"var{group}{half}"
            for name in count(f"xv{group}{half}", units, model="pfet_01v8", w=VAR_W, l=VAR_L, nf=VAR_NF):
                wired(name, "vss", gate, "vss", "vwell")
            size(f"xcc{group}{half}", model="cap_mim_m3_1", w=cap, l=cap)
            wired(f"xcc{group}{half}", drain, gate)
            size(f"xrv{group}{half}", model="res_high_po", w=VAR_RES_W, l=VAR_RES_L)
            wired(f"xrv{group}{half}", bias, gate, "vss")

    # band bank
    bank = [name for name in devices if re.fullmatch(r"x(cb|sw|pu|pd)\d.*", name)]
    expected = 5 * BANK_ROWS + 2 * sum(ROW_UNITS.values())
    if len(bank) != expected:
        sys.exit(f"{len(bank)} band bank devices in {path}, {expected} here")
    for bit in range(BANK_ROWS):
        units = ROW_UNITS[bit]
        for half in ("p", "n"):
            count(f"xcb{bit}{half}", units, model="cap_mim_m3_1", w=BANK_CAP, l=BANK_CAP)
        size(f"xsw{bit}", model="nfet_01v8", w=SWITCH_W * units, l=SWITCH_L, nf=SWITCH_NF * units)
        for half in ("a", "b"):
            size(f"xpu{bit}{half}", model="pfet_01v8", w=PULL_UP_W[bit], l=PULL_UP_L, nf=1)
            size(f"xpd{bit}{half}", model="nfet_01v8", w=PULL_DOWN_W[bit], l=PULL_DOWN_L, nf=1)

    # fixed capacitors, one top plate on each drain
    for name, top, bottom in (("xcfp", "dp", "dn"), ("xcfn", "dn", "dp")):
        size(name, model="cap_mim_m3_1", w=FIXED_CAP, l=FIXED_CAP)
        wired(name, top, bottom)

    # 2f0 return, stacked
    count("xcr", RETURN_STACKS, model="cap_mim_m3_1", w=RETURN_W, l=RETURN_L)
    count("xcs", RETURN_STACKS, model="cap_mim_m3_2", w=RETURN_W, l=RETURN_L)
    count("xrr", RETURN_RESISTORS, model="res_high_po", w=RETURN_RES_W, l=RETURN_RES_L)


def main(path):
    check_schematic(Path(__file__).resolve().parent.parent / "spice" / "rhoca_core.spice")
    d = Drawing("rhoca_core")
    outer = draw_pair(d)
    draw_tail(d, outer)
    for side in (-1, 1):
        draw_side(d, side, outer)
    draw_bank_axis(d)

    # vtail and vbias out under the return
    bottom = RETURN_TOP - RETURN_W - 0.3
    vbias_y = RETURN_TOP - RETURN_W + 6.0
    d.box("met2", -0.5, bottom, 0.5, -21.16)
    d.box("met1", 1.0, bottom, 1.8, vbias_y + 0.8)

    # ports
    d.label("met5", -SPINE_X, TOP - 1.0, "dp")
    d.label("met5", SPINE_X, TOP - 1.0, "dn")
    d.label("met2", 0.0, bottom + 0.5, "vtail")
    d.label("met1", 20.0, vbias_y + 0.4, "vbias")
    for name, line in LINES.items():
        d.label("met2", 0.0, line + 0.4, name)
    for bit in range(BANK_ROWS):
        d.label("met2", 0.0, sum(band_bar(bit)) / 2, ROW_BAND[bit])

    # inner nets that the benches probe
    d.label("met1", 0.0, -6.45, "tail")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rhoca_core.gds")
