import sys
from functools import partial
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "urpm": (79, 20), "rpoly": (66, 13),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# mos
STRIP = 0.5
ENDCAP = 0.13
BAR_GAP = 0.36
BAR = 0.33

# res_xhigh_po unit, 43.75 k at tt with its heads
UNIT_W = 1.41
UNIT_L = 29.735
HEAD = 2.08
UNIT_PITCH = 1.89

# reference side of the offset string, strips of w=0.35 lying along x, one to a row
STRING_W = 0.35
ROW_PITCH = 0.83


def nm(value):
    """Micrometres to database units on the 5 nm grid."""
    return 5 * round(value * 200)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*number) for key, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def label(self, layer, name, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.Text(name, db.Trans(nm(x), nm(y))))

    def hwire(self, layer, x1, x2, y, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """As many cuts as fit in the box, centred on it."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        left, bottom = nm(left) / 1000, nm(bottom) / 1000
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    # single contacts with their landing pads

    def mcon(self, x, y):
        self.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.245, y - 0.245, x + 0.245, y + 0.245)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.245, y - 0.245, x + 0.245, y + 0.245)
        self.box("met4", x - 0.245, y - 0.245, x + 0.245, y + 0.245)

    def stack(self, x, y, low, high):
        """Vias from metal level low up to metal level high, li being level 0."""
        steps = [self.mcon, self.via1, self.via2, self.via3]
        for level in range(low, high):
            steps[level](x, y)

    def write(self, path):
        self.layout.write(str(path))


def mos(drawing, x0, y0, w, l, gates, kind, lvt=False, strip=STRIP):
    """One diffusion row of fingers. gates holds (net, side) a finger, side being 'top' or 'bottom'
    for the poly bar that joins the fingers of one net. Returns the strip centres and the bars."""
    count = len(gates)
    pitch = strip + l
    x_end = x0 + count * pitch + strip
    drawing.box("diff", x0, y0, x_end, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)

    strips = [x0 + index * pitch + strip / 2 for index in range(count + 1)]
    span = max(w - 0.24, 0.17)
    licon_bottom = y0 + w / 2 - span / 2
    li_length = max(span + 0.16, 0.36)
    li_bottom = y0 + w / 2 - li_length / 2
    for x in strips:
        drawing.cuts("licon", x - 0.085, licon_bottom, x + 0.085, licon_bottom + span, 0.17, 0.34)
        drawing.box("li", x - 0.085, li_bottom, x + 0.085, li_bottom + li_length)
        drawing.cuts("mcon", x - 0.085, li_bottom, x + 0.085, li_bottom + li_length, 0.17, 0.36)
        drawing.box("met1", x - 0.115, li_bottom - 0.03, x + 0.115, li_bottom + li_length + 0.03)

    # gates and their bars
    groups = {}
    for index, (net, side) in enumerate(gates):
        groups.setdefault((net, side), []).append(index)
    bars = {}
    for (net, side), members in groups.items():
        if side == "top":
            bar_bottom = y0 + w + BAR_GAP
        else:
            bar_bottom = y0 - BAR_GAP - BAR
        left = x0 + strip + members[0] * pitch
        right = x0 + strip + members[-1] * pitch + l
        centre = (left + right) / 2
        half = max((right - left) / 2, 0.185)
        left, right = centre - half, centre + half
        drawing.box("poly", left, bar_bottom, right, bar_bottom + BAR)
        drawing.cuts("licon", left + 0.08, bar_bottom + 0.08, right - 0.08, bar_bottom + 0.25, 0.17, 0.34)
        drawing.box("npc", left - 0.02, bar_bottom - 0.02, right + 0.02, bar_bottom + BAR + 0.02)
        drawing.box("li", left, bar_bottom + 0.08, right, bar_bottom + 0.25)
        bars[(net, side)] = (left, right, bar_bottom + BAR / 2)
        for index in members:
            gx = x0 + strip + index * pitch
            if side == "top":
                drawing.box("poly", gx, y0 - ENDCAP, gx + l, bar_bottom + BAR)
            else:
                drawing.box("poly", gx, bar_bottom, gx + l, y0 + w + ENDCAP)
    if lvt:
        drawing.box("lvtn", x0 + strip - 0.18, y0 - 0.18, x_end - strip + 0.18, y0 + w + 0.18)
    return {"strips": strips, "bars": bars, "x_end": x_end, "bottom": y0, "top": y0 + w}


def tap(drawing, x1, y1, x2, y2, kind):
    """A tap strip; kind 'n' ties a well, 'p' the substrate."""
    drawing.box("tap", x1, y1, x2, y2)
    drawing.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    drawing.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.34)
    drawing.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


def unit(drawing, x, y0, length=UNIT_L):
    """One res_xhigh_po strip of w=1.41 with its two heads, without the array's urpm and psdm."""
    top = y0 + 2 * HEAD + length
    drawing.box("poly", x, y0, x + UNIT_W, top)
    drawing.box("rpoly", x, y0 + HEAD, x + UNIT_W, top - HEAD)
    drawing.box("npc", x - 0.095, y0 - 0.095, x + UNIT_W + 0.095, top + 0.095)
    for head_bottom, head_top, bar_bottom in ((y0, y0 + HEAD + 0.08, y0 + 0.08),
                                              (top - HEAD - 0.08, top, top - HEAD)):
        for offset in (0.255, UNIT_W - 0.445):
            drawing.box("licon", x + offset, bar_bottom, x + offset + 0.19, bar_bottom + 2.0)
        drawing.box("li", x, head_bottom, x + UNIT_W, head_top)
    return {"bottom": (x + UNIT_W / 2, y0 + HEAD / 2), "top": (x + UNIT_W / 2, top - HEAD / 2), "top_y": top}


def head_contacts(drawing, x_centre, y_centre):
    """mcons and met1 over one head."""
    drawing.cuts("mcon", x_centre - 0.6, y_centre - 0.9, x_centre + 0.6, y_centre + 0.9, 0.17, 0.36)
    drawing.box("met1", x_centre - 0.655, y_centre - 0.955, x_centre + 0.655, y_centre + 0.955)


def mim(drawing, x, y, width, length, via_side="left"):
    """cap_mim_m3_1 with its met3 bottom plate, which reaches 1.66 further on via_side for its via2
    column. Returns the column's x and the capm box."""
    drawing.box("capm", x, y, x + width, y + length)
    left, right = x - 0.2, x + width + 0.2
    if via_side == "left":
        left -= 1.66
        column = x - 1.3 - 0.1
    else:
        right += 1.66
        column = x + width + 1.3 + 0.1
    drawing.box("met3", left, y - 0.2, right, y + length + 0.2)
    drawing.box("met2", column - 0.285, y + 0.2, column + 0.285, y + length - 0.2)
    drawing.cuts("via2", column - 0.1, y + 0.5, column + 0.1, y + length - 0.5, 0.2, 0.4)
    return {"column": column, "capm": (x, y, x + width, y + length)}


def strap(drawing, x1, y1, x2, y2, capm):
    """A met4 strap onto a top plate, with via3 where it lies over capm."""
    drawing.box("met4", x1, y1, x2, y2)
    left, bottom, right, top = capm
    drawing.cuts("via3", max(x1 + 0.1, left + 0.4), max(y1 + 0.1, bottom + 0.4),
                 min(x2 - 0.1, right - 0.4), min(y2 - 0.1, top - 0.4), 0.2, 0.4)


def ring(drawing, x1, y1, x2, y2, kind, width=0.41):
    """A tap ring whose outer edge is the box given."""
    tap(drawing, x1, y1, x2, y1 + width, kind)
    tap(drawing, x1, y2 - width, x2, y2, kind)
    tap(drawing, x1, y1 + width, x1 + width, y2 - width, kind)
    tap(drawing, x2 - width, y1 + width, x2, y2 - width, kind)
    drawing.box("li", x1 + 0.04, y1 + 0.04, x1 + width - 0.04, y2 - 0.04)
    drawing.box("li", x2 - width + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


# floorplan, um
VSS_RAIL = (0.3, 1.1)
TRUNK_Y = 2.0
X_RAIL = 5.6
MIR_RAIL = 6.4
TAIL_RAIL = 19.3
AOUT_RAIL = 20.3
IN_Y = 22.34
X_UP_Y = 24.0

MIRROR_X, MIRROR_Y = 19.25, 2.3
STAGE_X, STAGE_Y = 6.0, 2.3
PAIR_X, PAIR_Y = 32.0, 10.0
SOURCE_X, SOURCE_Y, SOURCE_PITCH = 4.0, 21.5, 3.5
AOUT_WEST = 2.6
VDD_WEST = 0.8
VSS_EAST, VSS_LINK_Y = 96.5, 20.6

CC_BOX = (4.0, 27.0, 27.0)
CF_BOX = (56.6, 24.5, 22.2)
RZ_X, RZ_Y, RZ_L = 32.0, 27.0, 14.5

ARRAY_X, ARRAY_Y = 88.0, 21.3
STRIPS = 133
RANGE1_FIRST = 15
SLICE_X, SLICE_PITCH = 168.5, 6.5
HOLD_X = SLICE_X - SLICE_PITCH
TRACK_Y, TRACK_PITCH = 15.2, 0.7
SWITCH_N, SWITCH_P = 2.3, 7.3
SWITCH_VDD = (13.8, 14.6)
VDD_EAST = 166.5
DUMMY_VSS_X = 341.3

# range 2
BOOST_X = 49.5
XMB_X, RANGE_B_X, RANGE_TAP_X = BOOST_X + 13.9, BOOST_X + 18.5, BOOST_X + 20.3
WIDE_X, WIDE_PITCH = 208.0, 18.0
GATE_X, TEE_X = 298.6, 303.2
CAP_X, CAP_Y, CAP_SIDE, CAP_GAP = 223.0, 57.0, 30.0, 0.84
VREF_Y = PAIR_Y - BAR_GAP - BAR / 2
UP_Y = SWITCH_P + 6.15

# offset trim: the offset pair's wells, the lines up to the string and the string's own block
AUX_Y, AUX_OFFSET = 9.0, 32.55
ATAIL_Y, ATAIL_DROP_X = 14.0, 25.5
OREF_X, OTAP_X, VREF_X = 40.0, 42.0, 46.0
OREF_WEST_Y, OTAP_WEST_Y, OREF_EAST_Y, OTAP_EAST_Y = 17.525, 18.15, 8.475, 7.65
OREF_TURN_Y, OTAP_TURN_Y, VREF_TURN_Y = 57.0, 57.8, 58.6
VREF_PIN_Y, VREF_JOG_X = 8.3, 28.9
STRING_X, STRING_Y = 26.5, 76.5
CHAIN_Y = 63.03
BITS_X, BITS_Y = 26.5, 87.6
OLO_DROP_X = 216.0
RBOT_STRIPS, RBOT_L = 7, 165.015
CHAIN_X = 17.5
X_OREF, X_OTAP, X_INP, X_OLO, X_VSS = 22.3, 23.1, 23.9, 24.7, 25.5
INV_X, INV_PITCH, INV_P_Y, INV_N_Y = 1.8, 2.2, 56.6, 59.03
OFS_VDD_Y, OFS_VSS_Y = 55.75, 60.0

# met3 control tracks under the switches
VREF_TRACK, RANGE_TRACK, HOLD1_N_TRACK = 2.8, 3.6, 4.4
TRIM_TRACK, TRIM_TRACK_PITCH = 5.2, 1.6
NODE_TRACKS = {"Q5": 0, "Q4": 1, "Q3": 2, "Q2": 3, "Q1": 4, "Q0": 5, "OUT": 6}

# offset string bits from INP to OLO: name, l and strips in series
STRING_BITS = [("U5", 729.60, 32), ("U4", 364.80, 16), ("U3", 182.40, 8), ("U2", 91.20, 4), ("U1", 45.60, 2),
               ("U0", 22.80, 1), ("UH", 11.43, 1), ("LH", 11.43, 1), ("L0", 22.80, 1), ("L1", 45.60, 2),
               ("L2", 91.20, 4), ("L3", 182.40, 8), ("L4", 364.80, 16), ("L5", 729.60, 32)]

# reference side and XRBOT, a row each
STRING_ROWS = [("RP1", 148.06), ("RP2", 141.23)] + [("RBOT", RBOT_L)] * RBOT_STRIPS

# switch gates between the string's nodes, up the switch column from INP to OLO
CHAIN_GATES = ["OFS5", "OFS4", "OFS3", "OFS2", "OFS1", "OFS0", "OFSPHASE_N",
               "OFSPHASE", "OFS0_N", "OFS1_N", "OFS2_N", "OFS3_N", "OFS4_N", "OFS5_N"]
INVERTERS = ["OFSPHASE", "OFS0", "OFS1", "OFS2", "OFS3", "OFS4", "OFS5"]


def draw_mirror(drawing):
    """NMOS mirror, A B B A with a dummy at each end, XM3 diode-connected, gates on one bar below
    the row. The dummies sit between two MIR strips, so their gates go on MIR too and lvs drops
    them as shorted devices."""
    row = mos(drawing, MIRROR_X, MIRROR_Y, 3, 12, [("MIR", "bottom")] * 6, "n")
    strips = row["strips"]
    top = row["top"]
    left, right, bar_y = row["bars"][("MIR", "bottom")]
    ring_y = PAIR_Y - 1.81 - 0.99 + 0.205

    # gates and drains of XM3 up to MIR at strips 1 and 5, the dummies' outer strips joined to them
    for index in (1, 5):
        drawing.mcon(strips[index], bar_y)
        drawing.vwire("met1", strips[index], bar_y, MIR_RAIL, 0.23)
        drawing.via1(strips[index], MIR_RAIL)
    for west, east in ((0, 1), (5, 6)):
        drawing.hwire("met1", strips[west] - 0.115, strips[east] + 0.115, MIRROR_Y + 1.5, 0.3)

    # VSS strips to the rail and the ring, X to its rail
    for index in (2, 4):
        drawing.vwire("met1", strips[index], VSS_RAIL[0], ring_y, 0.23)
        drawing.mcon(strips[index], ring_y)
    drawing.vwire("met1", strips[3], top - 0.5, X_RAIL, 0.23)
    drawing.via1(strips[3], X_RAIL)


def draw_second_stage(drawing):
    """XM6, eight fingers of 3 um; sources to VSS, drains to AOUT, gate to X."""
    row = mos(drawing, STAGE_X, STAGE_Y, 3, 1, [("X", "top")] * 8, "n")
    strips = row["strips"]
    for x in strips[0::2]:
        drawing.vwire("met1", x, VSS_RAIL[0], STAGE_Y + 0.5, 0.23)
    strap_y = 7.0
    for x in strips[1::2]:
        drawing.vwire("met1", x, row["top"] - 0.5, strap_y + 0.15, 0.23)
    drawing.box("met1", AOUT_WEST - 0.16, strap_y - 0.15, strips[-2] + 0.115, strap_y + 0.15)
    drawing.via1(AOUT_WEST, strap_y)
    left, right, bar_y = row["bars"][("X", "top")]
    gate_x = STAGE_X + 0.5 + 0.5
    drawing.mcon(gate_x, bar_y)
    drawing.via1(gate_x, bar_y)
    drawing.box("met2", gate_x - 0.16, X_RAIL - 0.16, gate_x + 0.16, bar_y)


def draw_pair(drawing):
    """lvt input pair, A = XM1 (gate IN, drain MIR) and B = XM2 (gate VREF, drain X), in a TAIL well
    inside an n ring, with a VSS ring outside it. Returns IN's column."""
    pattern = "AABBBBAAAABBBBAA"
    gates = [("TAIL", "top")]
    gates += [("IN", "top") if device == "A" else ("VREF", "bottom") for device in pattern]
    gates += [("TAIL_END", "top")]
    row = mos(drawing, PAIR_X, PAIR_Y, 6, 2.25, gates, "p", lvt=True)
    strips = row["strips"]
    drains = {}
    for index in range(1, len(pattern), 2):
        drains[index + 1] = pattern[index]

    # rings
    n_ring = (PAIR_X - 1.91, PAIR_Y - 1.81, row["x_end"] + 1.41, PAIR_Y + 6 + 1.81)
    ring(drawing, *n_ring, "n")
    drawing.box("nwell", n_ring[0] - 0.18, n_ring[1] - 0.18, n_ring[2] + 0.18, n_ring[3] + 0.18)
    p_ring = (n_ring[0] - 0.89, n_ring[1] - 0.99, n_ring[2] + 0.89, n_ring[3] + 0.89)
    ring(drawing, *p_ring, "p")

    # dummies, gate and both sides on TAIL
    for index, end in ((0, 0), (17, 18)):
        left, right, bar_y = row["bars"][("TAIL" if index == 0 else "TAIL_END", "top")]
        x = strips[end]
        drawing.box("li", min(x - 0.085, left), bar_y - 0.085, max(x + 0.085, right), bar_y + 0.085)
        drawing.mcon(x, bar_y)

    # drains down to their rails, sources up to TAIL, tying the n ring on the way
    for index, x in enumerate(strips):
        if index in drains:
            rail = MIR_RAIL if drains[index] == "A" else X_RAIL
            drawing.vwire("met1", x, rail, PAIR_Y + 0.5, 0.23)
            drawing.via1(x, rail)
        else:
            drawing.vwire("met1", x, PAIR_Y + 5.5, TAIL_RAIL, 0.23)
            drawing.mcon(x, n_ring[3] - 0.205)
    drawing.hwire("met1", SOURCE_X, strips[-1] + 0.115, TAIL_RAIL, 0.6)

    # VREF from its pin, under the offset pair's west well and up across both rings
    left, right, vref_y = row["bars"][("VREF", "bottom")]
    west = PAIR_X - 0.8
    drawing.box("li", west - 0.085, vref_y - 0.085, left, vref_y + 0.085)
    drawing.mcon(west, vref_y)
    drawing.hwire("met1", 0.0, VREF_JOG_X + 0.115, VREF_PIN_Y, 0.29)
    drawing.vwire("met1", VREF_JOG_X, VREF_PIN_Y - 0.145, vref_y + 0.145, 0.23)
    drawing.hwire("met1", VREF_JOG_X - 0.115, west, vref_y, 0.29)
    drawing.label("met1", "VREF", 0.2, VREF_PIN_Y)

    # VREF up to the offset string from the middle of its bar
    drawing.stack(VREF_X, vref_y, 0, 3)

    # IN up from the last A finger
    left, right, in_y = row["bars"][("IN", "top")]
    in_x = PAIR_X + 0.5 + 16 * 2.75 + 1.125
    drawing.mcon(in_x, in_y)
    drawing.via1(in_x, in_y)
    drawing.vwire("met2", in_x, in_y, IN_Y, 0.32)
    return in_x


def draw_offset_pair(drawing):
    """XMA1 (gate OREF, drain MIR) and XMA2 (gate OTAP, drain X): one finger of each in an ATAIL well
    on either side of the input pair, the east well the mirror image of the west one, so that both
    devices share the input pair's centroid and each has a finger of either orientation. Gates
    are contacted on top in the west well and below in the east one. Returns the east X strip."""
    centre = PAIR_X + (18 * 2.75 + 0.5) / 2
    wells = {"west": (-1, ["X", "ATAIL", "MIR"], "top"), "east": (1, ["MIR", "ATAIL", "X"], "bottom")}
    points = {}
    for name, (direction, roles, side) in wells.items():
        x0 = centre + direction * AUX_OFFSET - 3.0
        nets = ["OTAP", "OREF"] if roles[0] == "X" else ["OREF", "OTAP"]
        row = mos(drawing, x0, AUX_Y, 8, 2.25, [(net, side) for net in nets], "p", lvt=True)
        n_ring = (x0 - 1.01, AUX_Y - 1.81, row["x_end"] + 1.01, AUX_Y + 8 + 1.81)
        ring(drawing, *n_ring, "n")
        drawing.box("nwell", n_ring[0] - 0.18, n_ring[1] - 0.18, n_ring[2] + 0.18, n_ring[3] + 0.18)
        for net in nets:
            left, right, bar_y = row["bars"][(net, side)]
            drawing.mcon((left + right) / 2, bar_y)
            drawing.via1((left + right) / 2, bar_y)
            points[(name, net)] = ((left + right) / 2, bar_y)

        # ATAIL to its line and the ring, drains down to the rails (on met2 in the west well, under
        # the VREF pin line)
        for x, role in zip(row["strips"], roles):
            if role == "ATAIL":
                drawing.vwire("met1", x, AUX_Y + 7.5, n_ring[3] - 0.205, 0.23)
                drawing.mcon(x, n_ring[3] - 0.205)
                drawing.via1(x, ATAIL_Y)
                points[(name, role)] = x
                continue
            rail = MIR_RAIL if role == "MIR" else X_RAIL
            if name == "west":
                drawing.via1(x, AUX_Y + 0.5)
                drawing.vwire("met2", x, rail - 0.16, AUX_Y + 0.5, 0.32)
            else:
                drawing.vwire("met1", x, rail, AUX_Y + 0.5, 0.23)
                drawing.via1(x, rail)
            points[(name, role)] = x

    # ATAIL between the wells
    drawing.hwire("met2", points[("west", "ATAIL")] - 0.16, points[("east", "ATAIL")] + 0.16, ATAIL_Y, 0.32)

    # gates to the lines from the string: west on met2 above the pair, east on met2 below it
    for net, line_x, west_y, east_y in (("OREF", OREF_X, OREF_WEST_Y, OREF_EAST_Y),
                                        ("OTAP", OTAP_X, OTAP_WEST_Y, OTAP_EAST_Y)):
        for name, y in (("west", west_y), ("east", east_y)):
            x, bar_y = points[(name, net)]
            drawing.vwire("met2", x, min(y, bar_y) - 0.16, max(y, bar_y) + 0.16, 0.32)
            drawing.hwire("met2", min(x, line_x) - 0.16, max(x, line_x) + 0.16, y, 0.32)
            drawing.via2(line_x, y)
        drawing.vwire("met3", line_x, east_y, west_y, 0.3)

    # rails, the drains of both pairs and the mirror
    drawing.hwire("met2", points[("west", "MIR")] - 0.16, points[("east", "MIR")] + 0.16, MIR_RAIL, 0.32)
    drawing.hwire("met2", STAGE_X + 0.84, points[("east", "X")] + 0.16, X_RAIL, 0.32)

    # X up from the east well towards Rz
    x = points[("east", "X")]
    drawing.via1(x, AUX_Y + 7.5)
    drawing.vwire("met2", x, AUX_Y + 7.5, X_UP_Y + 0.16, 0.32)
    return x


def draw_sources(drawing):
    """Tail (T), offset tail (A, B) and second-stage (L) units of 2/2 in a VDD well, each in a
    diffusion of its own with its source west. The offset tail is two A units in parallel from VDD
    to ATAILM in series with two B units from ATAILM to ATAIL. The offset tail's four units share
    the row's middle as centroid, and the tail's and the load's lie within a sixth of a pitch of it.
    Returns the row's east end and the east end of its PBIAS bars."""
    roles = "LLATBTLBTALL"
    tap_y = SOURCE_Y + 2 + 0.6
    vdd_y = tap_y + 0.205
    east = SOURCE_X + (len(roles) - 1) * SOURCE_PITCH + 3.0
    atailm_y, atail_y = SOURCE_Y + 0.6, SOURCE_Y + 1.4
    atailm, atail = [], []
    for index, role in enumerate(roles):
        row = mos(drawing, SOURCE_X + index * SOURCE_PITCH, SOURCE_Y, 2, 2, [("PBIAS", "bottom")], "p")
        source, drain = row["strips"]
        if role == "B":
            drawing.via1(source, atailm_y)
            atailm.append(source)
        else:
            drawing.vwire("met1", source, SOURCE_Y + 1.5, vdd_y, 0.23)
        if role == "T":
            drawing.vwire("met1", drain, TAIL_RAIL, SOURCE_Y + 0.5, 0.23)
        elif role == "L":
            drawing.vwire("met1", drain, AOUT_RAIL, SOURCE_Y + 0.5, 0.23)
            drawing.via1(drain, AOUT_RAIL)
        elif role == "A":
            drawing.via1(drain, atailm_y)
            atailm.append(drain)
        else:
            drawing.stack(drain, atail_y, 1, 3)
            atail.append(drain)

    # ATAILM on met2 along the row, ATAIL on met3 and down to its line
    drawing.hwire("met2", min(atailm) - 0.16, max(atailm) + 0.16, atailm_y, 0.32)
    drawing.hwire("met3", min(atail) - 0.15, max(atail) + 0.15, atail_y, 0.3)
    drawing.vwire("met3", ATAIL_DROP_X, ATAIL_Y, atail_y, 0.3)
    drawing.via2(ATAIL_DROP_X, ATAIL_Y)

    drawing.box("psdm", SOURCE_X - 0.125, SOURCE_Y - 0.125, east + 0.125, SOURCE_Y + 2.125)

    # PBIAS bars joined, and west to the pin
    bar_y = SOURCE_Y - BAR_GAP - BAR / 2
    bar_east = east - 0.5
    drawing.box("li", SOURCE_X + 0.5, bar_y - 0.085, bar_east, bar_y + 0.085)
    west = SOURCE_X - 0.7
    drawing.box("li", west - 0.085, bar_y - 0.085, SOURCE_X + 0.5, bar_y + 0.085)
    drawing.mcon(west, bar_y)
    drawing.hwire("met1", 0.0, west, bar_y, 0.29)
    drawing.label("met1", "PBIAS", 0.2, bar_y)

    # well, tap and VDD
    tap(drawing, SOURCE_X, tap_y, east, tap_y + 0.41, "n")
    drawing.cuts("mcon", SOURCE_X + 0.3, vdd_y - 0.085, east - 0.3, vdd_y + 0.085, 0.17, 0.36)
    drawing.hwire("met1", VDD_WEST - 0.16, east, vdd_y, 0.6)
    drawing.box("nwell", SOURCE_X - 0.5, SOURCE_Y - 0.5, east + 0.5, tap_y + 0.41 + 0.3)
    drawing.via1(VDD_WEST, vdd_y)
    drawing.label("met1", "VDD", SOURCE_X + 1.0, vdd_y)
    return east, bar_east


def draw_compensation(drawing, x_east):
    """Cc with Rz, whose X end is reached from the offset pair's east well above the source row."""
    x, y, side = CC_BOX
    cc = mim(drawing, x, y, side, side, "left")
    drawing.vwire("met2", AOUT_WEST, 7.0, y + side - 0.2, 0.32)
    drawing.label("met2", "AOUT", AOUT_WEST, y + 10)

    rz = unit(drawing, RZ_X, RZ_Y, RZ_L)
    top = rz["top_y"]
    drawing.box("urpm", RZ_X - 0.2, RZ_Y - 0.2, RZ_X + UNIT_W + 0.2, top + 0.2)
    drawing.box("psdm", RZ_X - 0.2, RZ_Y - 0.2, RZ_X + UNIT_W + 0.2, top + 0.2)
    for end in ("bottom", "top"):
        head_contacts(drawing, *rz[end])

    hx, hy = rz["bottom"]
    drawing.hwire("met2", hx - 0.16, x_east + 0.16, X_UP_Y, 0.32)
    drawing.vwire("met2", hx, X_UP_Y - 0.16, hy, 0.32)
    drawing.via1(hx, hy)

    # XZ, top head up to a strap across Cc
    hx, hy = rz["top"]
    drawing.stack(hx, hy, 1, 4)
    strap(drawing, x + 4.0, hy - 1.0, hx + 0.245, hy + 1.0, cc["capm"])


def draw_feedback_cap(drawing, in_x):
    """Cf, top plate down to IN, bottom plate (VOUT) by its via column east."""
    x, y, side = CF_BOX
    cf = mim(drawing, x, y, side, side, "right")
    drawing.stack(in_x, IN_Y, 2, 4)
    strap(drawing, in_x - 1.0, IN_Y - 0.245, in_x + 1.0, y + side - 2.0, cf["capm"])
    return cf["column"], y + side


def join_units(drawing, first, last, end):
    """li across the heads of array strips first to last at one end."""
    y = ARRAY_Y if end == "bottom" else ARRAY_Y + HEAD + UNIT_L - 0.08
    drawing.box("li", ARRAY_X + first * UNIT_PITCH, y, ARRAY_X + last * UNIT_PITCH + UNIT_W, y + HEAD + 0.08)


def draw_array(drawing):
    """Every trim segment of both ranges is made of units of one row, all upright: dummy, range 2's
    west part, 65 units of range 1, range 2's east part, dummy. Units join alternately at the top
    and bottom heads. Returns the tap of each range-1 node on the heads, the row's top and the units."""
    units = [unit(drawing, ARRAY_X + index * UNIT_PITCH, ARRAY_Y) for index in range(STRIPS)]
    top = units[0]["top_y"]
    right = ARRAY_X + (STRIPS - 1) * UNIT_PITCH + UNIT_W
    drawing.box("urpm", ARRAY_X - 0.2, ARRAY_Y - 0.2, right + 0.2, top + 0.2)
    drawing.box("psdm", ARRAY_X - 0.2, ARRAY_Y - 0.2, right + 0.2, top + 0.2)

    join = partial(join_units, drawing)

    # range 1: series chain u0..u62, then u63 and u64 in parallel from S0 to OUT
    first = RANGE1_FIRST
    for index in range(62):
        join(first + index, first + index + 1, "top" if index % 2 == 0 else "bottom")
    join(first + 62, first + 64, "top")
    join(first + 63, first + 64, "bottom")

    # dummies tied to VSS, the west one below the row to the east VSS line and above it to the
    # offset string's VSS line
    for index in (0, STRIPS - 1):
        for end in ("bottom", "top"):
            head_contacts(drawing, *units[index][end])
        drawing.vwire("met1", units[index]["bottom"][0], units[index]["bottom"][1], units[index]["top"][1], 0.5)
    hx, hy = units[0]["bottom"]
    drawing.vwire("met1", hx, VSS_LINK_Y - 0.145, hy, 0.5)
    drawing.hwire("met1", hx - 0.25, VSS_EAST + 0.145, VSS_LINK_Y, 0.29)
    drawing.vwire("met1", VSS_EAST, VSS_RAIL[0], VSS_LINK_Y + 0.145, 0.29)
    hx, hy = units[0]["top"]
    drawing.vwire("met1", hx, hy, OFS_VSS_Y, 0.5)
    hx, hy = units[-1]["bottom"]
    drawing.hwire("met1", hx, DUMMY_VSS_X + 0.145, hy, 0.29)
    drawing.vwire("met1", DUMMY_VSS_X, VSS_RAIL[0], hy + 0.145, 0.29)

    # node taps, by strip as if range 1 began at strip 1
    taps = {"S5": ("bottom", 32), "S4": ("bottom", 49), "S3": ("bottom", 56), "S2": ("bottom", 60),
            "S1": ("bottom", 62), "S0": ("top", 63), "OUT": ("bottom", 65)}
    points = {}
    for node, (end, index) in taps.items():
        hx, hy = units[index + first - 1][end]
        head_contacts(drawing, hx, hy)
        drawing.via1(hx, hy)
        points[node] = (hx, hy)
    return points, top, units


def draw_in(drawing, units, in_x):
    """IN from Cf's column east on met3, over range 2's west part, onto range 1's first unit."""
    hx, hy = units[RANGE1_FIRST]["bottom"]
    head_contacts(drawing, hx, hy)
    drawing.stack(hx, hy, 1, 3)
    drawing.hwire("met3", in_x - 0.245, hx + 0.245, IN_Y, 0.3)
    drawing.label("met3", "IN", hx, IN_Y)


def string_of(join, first, count, start):
    """Joins count units in series from strip first, the string entering at its start head."""
    side = start
    for index in range(first, first + count - 1):
        side = "top" if side == "bottom" else "bottom"
        join(index, index + 1, side)


def draw_range2_array(drawing, units):
    """Range 2 on both sides of range 1, so that a sheet gradient moves Z2 and Z1 alike: the base's
    5-unit string and the 8 || 1 segment on strips 1 to 14, the rest on 80 to 131. Parallel strings
    of a segment share head bars where they meet. Returns the node taps, IN's points and the
    caps' Q0 point, all on the heads."""

    join = partial(join_units, drawing)

    # west: 5 of the base from IN on top, then 8 || 1 from Q4 to Q3
    string_of(join, 1, 5, "top")
    string_of(join, 6, 8, "bottom")
    join(13, 14, "bottom")

    # east: 2 || 16 from Q5 to Q4, then the base's 13 up to IN
    string_of(join, 80, 2, "bottom")
    join(81, 82, "bottom")
    string_of(join, 82, 16, "bottom")
    join(97, 98, "bottom")
    string_of(join, 98, 13, "bottom")

    # 4 || 1 || 1 from Q3 to Q2, 2 || four singles from Q2 to Q1, nine singles from Q1 to Q0
    string_of(join, 111, 4, "bottom")
    join(114, 117, "bottom")
    join(115, 116, "top")
    string_of(join, 117, 2, "bottom")
    join(118, 131, "bottom")
    join(119, 122, "top")
    join(123, 131, "top")

    # node taps, (end, strip); a top tap reaches its track over its own unit
    taps = {"Q5": [("bottom", 5), ("bottom", 80), ("bottom", 97)],
            "Q4": [("bottom", 6), ("top", 14), ("bottom", 81)],
            "Q3": [("bottom", 13), ("bottom", 111), ("top", 115)],
            "Q2": [("bottom", 117), ("top", 120)],
            "Q1": [("bottom", 124)],
            "Q0": [("top", 127)]}
    points = {}
    for node, ends in taps.items():
        for end, index in ends:
            hx, hy = units[index][end]
            head_contacts(drawing, hx, hy)
            drawing.via1(hx, hy)
            points.setdefault(node, []).append((hx, hy))

    # IN up to met4 for the caps' strap, and the caps' Q0 on top
    in_points = []
    for index in (1, 110):
        hx, hy = units[index]["top"]
        head_contacts(drawing, hx, hy)
        drawing.stack(hx, hy, 1, 4)
        in_points.append((hx, hy))
    hx, hy = units[123]["top"]
    head_contacts(drawing, hx, hy)
    drawing.stack(hx, hy, 1, 3)
    return points, in_points, (hx, hy)


def draw_range2_caps(drawing, in_points, q0_point, in_x):
    """Three 30 um MIMs on one met3 plate (Q0) above range 2, top plates on IN by a met4 strap that
    runs on west to Cf's."""
    boxes = []
    for index in range(3):
        x = CAP_X + index * (CAP_SIDE + CAP_GAP)
        drawing.box("capm", x, CAP_Y, x + CAP_SIDE, CAP_Y + CAP_SIDE)
        boxes.append((x, CAP_Y, x + CAP_SIDE, CAP_Y + CAP_SIDE))
    east = boxes[-1][2]
    drawing.box("met3", CAP_X - 0.2, CAP_Y - 0.2, east + 0.2, CAP_Y + CAP_SIDE + 0.2)

    # Q0, a tab from the plate down to the head
    qx, qy = q0_point
    drawing.box("met3", east, CAP_Y - 0.2, qx + 0.245, CAP_Y + 1.0)
    drawing.box("met3", qx - 0.245, qy - 0.245, qx + 0.245, CAP_Y + 1.0)

    # IN strap across the plates, up from the array and west to Cf
    strap_y = CAP_Y + 1.6
    for capm in boxes:
        strap(drawing, capm[0] - 0.42, strap_y - 1.0, capm[2] + 0.42, strap_y + 1.0, capm)
    for ix, iy in in_points:
        drawing.box("met4", ix - 0.5, iy - 0.245, ix + 0.5, strap_y + 0.5)
    drawing.box("met4", in_x - 0.5, strap_y - 0.5, CAP_X, strap_y + 0.5)
    drawing.box("met4", in_x - 0.5, CF_BOX[1] + CF_BOX[2] - 2.5, in_x + 0.5, strap_y + 0.5)


def draw_slice(drawing, sx, control, left_node, right_node, half):
    """One segment short: inverter on control, then an nfet and pfet pair between the nodes.
    For a bit the nfet takes the inverted control; for the half step the pfet does."""
    ix = sx + 1.0
    tx = sx + 3.0
    n_inv = mos(drawing, ix + 0.2, SWITCH_N, 0.42, 0.15, [("C", "top")], "n")
    p_inv = mos(drawing, ix, SWITCH_P + 1.0, 0.84, 0.35, [("C", "bottom")], "p")
    n_tg = mos(drawing, tx - 0.1, SWITCH_N, 3, 0.15, [("G", "top")] * 2, "n", lvt=True, strip=0.7)
    p_tg = mos(drawing, tx, SWITCH_P, 6, 0.35, [("G", "bottom")] * 2, "p", lvt=True)
    drawing.box("nsdm", ix + 1.3, SWITCH_N - 0.125, tx, SWITCH_N + 0.545)

    # control on li west of the inverter
    c_x = sx + 0.6
    n_bar = n_inv["bars"][("C", "top")]
    p_bar = p_inv["bars"][("C", "bottom")]
    drawing.box("li", c_x - 0.085, n_bar[2] - 0.085, n_bar[1], n_bar[2] + 0.085)
    drawing.box("li", c_x - 0.085, p_bar[2] - 0.085, p_bar[1], p_bar[2] + 0.085)
    drawing.box("li", c_x - 0.085, n_bar[2] - 0.085, c_x + 0.085, p_bar[2] + 0.085)
    c_y = 4.5
    drawing.mcon(c_x, c_y)
    drawing.via1(c_x, c_y)
    drawing.vwire("met2", c_x, 0.0, c_y, 0.32)
    drawing.label("met2", control, c_x, 0.2)

    # inverter output column and rails
    cn_x = n_inv["strips"][1]
    drawing.vwire("met1", cn_x, SWITCH_N, SWITCH_P + 1.84, 0.23)
    drawing.vwire("met1", n_inv["strips"][0], VSS_RAIL[0], SWITCH_N + 0.3, 0.23)
    drawing.vwire("met1", p_inv["strips"][0], SWITCH_P + 1.5, SWITCH_VDD[1], 0.23)

    # gates
    n_gate = n_tg["bars"][("G", "top")]
    p_gate = p_tg["bars"][("G", "bottom")]
    if half:
        drawing.box("li", c_x - 0.085, n_gate[2] - 0.085, n_gate[0], n_gate[2] + 0.085)
        drawing.box("li", cn_x - 0.085, p_gate[2] - 0.085, p_gate[0], p_gate[2] + 0.085)
        drawing.mcon(cn_x, p_gate[2])
    else:
        drawing.box("li", cn_x - 0.085, n_gate[2] - 0.085, n_gate[0], n_gate[2] + 0.085)
        drawing.mcon(cn_x, n_gate[2])
        drawing.box("li", c_x - 0.085, p_gate[2] - 0.085, p_gate[0], p_gate[2] + 0.085)

    # node columns, the two outer strips on left_node and the middle one on right_node
    left_x, right_x, outer_x = p_tg["strips"]
    for x in (left_x, outer_x):
        drawing.vwire("met1", x, 1.55, SWITCH_P + 6, 0.23)
    drawing.box("met1", left_x - 0.115, 1.55, outer_x + 0.115, 1.85)
    drawing.vwire("met1", right_x, SWITCH_N, SWITCH_P + 6, 0.23)
    top = SWITCH_P + 6.15
    drawing.via1(left_x, top)
    drawing.via1(right_x, top)
    return {left_node: (left_x, top), right_node: (right_x, top)}


def draw_inverter(drawing, sx, control):
    """An inverter as in a slice, its input on a met2 pin line from the bottom edge. Returns the
    output column's point for a control track."""
    ix = sx + 1.0
    n_inv = mos(drawing, ix + 0.2, SWITCH_N, 0.42, 0.15, [("C", "top")], "n")
    p_inv = mos(drawing, ix, SWITCH_P + 1.0, 0.84, 0.35, [("C", "bottom")], "p")

    # input on li, then up to its pin line
    c_x = sx + 0.6
    n_bar = n_inv["bars"][("C", "top")]
    p_bar = p_inv["bars"][("C", "bottom")]
    drawing.box("li", c_x - 0.085, n_bar[2] - 0.085, n_bar[1], n_bar[2] + 0.085)
    drawing.box("li", c_x - 0.085, p_bar[2] - 0.085, p_bar[1], p_bar[2] + 0.085)
    drawing.box("li", c_x - 0.085, n_bar[2] - 0.085, c_x + 0.085, p_bar[2] + 0.085)
    c_y = 4.5
    drawing.mcon(c_x, c_y)
    drawing.via1(c_x, c_y)
    drawing.vwire("met2", c_x, 0.0, c_y, 0.32)
    drawing.label("met2", control, c_x, 0.2)

    # output column and rails
    out_x = n_inv["strips"][1]
    drawing.vwire("met1", out_x, SWITCH_N, SWITCH_P + 1.84, 0.23)
    drawing.vwire("met1", n_inv["strips"][0], VSS_RAIL[0], SWITCH_N + 0.3, 0.23)
    drawing.vwire("met1", p_inv["strips"][0], SWITCH_P + 1.5, SWITCH_VDD[1], 0.23)
    return out_x, 3.5


def draw_switches(drawing, taps, vout_x):
    controls = [("TRIM4", "S5", "S4"), ("TRIM3", "S4", "S3"), ("TRIM2", "S3", "S2"),
                ("TRIM1", "S2", "S1"), ("TRIM0", "S1", "S0"), ("SEARCH", "S0", "OUT")]
    order = ["S5", "S4", "S3", "S2", "S1", "S0", "OUT"]
    ends = {node: [taps[node]] for node in order}
    for index, (control, left_node, right_node) in enumerate(controls):
        points = draw_slice(drawing, SLICE_X + index * SLICE_PITCH, control, left_node, right_node,
                            control == "SEARCH")
        for node, point in points.items():
            ends[node].append(point)
    ends["OUT"].append((vout_x, None))

    # one met1 track a node, met2 down from the heads and up from the switches
    for number, node in enumerate(order):
        y = TRACK_Y + number * TRACK_PITCH
        xs = [x for x, _ in ends[node]]
        drawing.hwire("met1", min(xs) - 0.16, max(xs) + 0.16, y, 0.32)
        for x, end_y in ends[node]:
            if end_y is None:
                continue
            drawing.vwire("met2", x, y, end_y, 0.32)
            drawing.via1(x, y)
    last = SLICE_X + 5 * SLICE_PITCH + 5.5

    # HOLD1's inverter west of the slices, in their well
    hold = draw_inverter(drawing, HOLD_X, "HOLD1")

    # wells, taps and rails
    drawing.box("nwell", HOLD_X - 0.5, 5.75, last + 0.5, SWITCH_VDD[1] + 0.3)
    tap_y = (SWITCH_VDD[0] + SWITCH_VDD[1]) / 2
    tap(drawing, HOLD_X, tap_y - 0.205, last, tap_y + 0.205, "n")
    drawing.cuts("mcon", HOLD_X + 0.3, tap_y - 0.085, last - 0.3, tap_y + 0.085, 0.17, 0.36)
    drawing.box("met1", HOLD_X + 0.1, SWITCH_VDD[0], last, SWITCH_VDD[1])
    drawing.via1(VDD_EAST, tap_y)
    drawing.vwire("met2", VDD_EAST, TRUNK_Y, tap_y, 0.32)
    drawing.via2(VDD_EAST, TRUNK_Y)
    return hold


def draw_boost(drawing, row_east, bar_east):
    """Range-2 output units XML6 to XML10 east of the source row, XMB onto AOUT and the inverter of
    RANGE_ON giving RANGE_B, with the pfets in the source row's VDD well."""
    units = mos(drawing, BOOST_X, SOURCE_Y, 2, 2, [("PBIAS", "bottom")] * 5, "p")
    switch = mos(drawing, XMB_X, SOURCE_Y, 2, 0.35, [("RANGE_B", "bottom")] * 4, "p")
    p_inv = mos(drawing, RANGE_B_X, SOURCE_Y, 0.84, 0.35, [("RANGE_ON", "top")], "p")
    n_inv = mos(drawing, RANGE_B_X + 2.2, SOURCE_Y, 0.42, 0.15, [("RANGE_ON", "top")], "n")

    # well, tap and VDD, continuing the source row's
    tap_y = SOURCE_Y + 2 + 0.6
    vdd_y = tap_y + 0.205
    well_east = p_inv["x_end"] + 0.25
    drawing.box("nwell", BOOST_X - 4.0, SOURCE_Y - 0.5, well_east, tap_y + 0.41 + 0.3)
    seam = row_east
    tap(drawing, seam, tap_y, p_inv["strips"][1], tap_y + 0.41, "n")
    drawing.box("li", seam - 0.1, tap_y + 0.04, seam + 0.1, tap_y + 0.37)
    drawing.cuts("mcon", BOOST_X - 3.6, vdd_y - 0.085, p_inv["strips"][0], vdd_y + 0.085, 0.17, 0.36)
    drawing.hwire("met1", BOOST_X - 4.0, p_inv["strips"][0] + 0.3, vdd_y, 0.6)

    # PBIAS bar joined to the source row's
    left, right, bias_y = units["bars"][("PBIAS", "bottom")]
    drawing.box("li", bar_east, bias_y - 0.085, left, bias_y + 0.085)

    # sources up to VDD, BOOST on a met2 bar over both devices
    boost = units["strips"][1::2] + switch["strips"][0::2]
    for x in units["strips"][0::2] + p_inv["strips"][:1]:
        drawing.vwire("met1", x, SOURCE_Y + 0.5, vdd_y, 0.23)
    for x in boost:
        drawing.via1(x, SOURCE_Y + 1.0)
    drawing.hwire("met2", boost[0] - 0.16, boost[-1] + 0.16, SOURCE_Y + 1.0, 0.32)

    # XMB drains down to the AOUT rail, which starts at the pin line
    for x in switch["strips"][1::2]:
        drawing.vwire("met1", x, AOUT_RAIL, SOURCE_Y + 0.5, 0.23)
        drawing.via1(x, AOUT_RAIL)
    drawing.hwire("met2", AOUT_WEST - 0.16, switch["strips"][3] + 0.16, AOUT_RAIL, 0.32)

    # RANGE_B from the inverter drains to XMB's gate bar
    out_x = p_inv["strips"][1]
    left, right, gate_y = switch["bars"][("RANGE_B", "bottom")]
    drawing.box("li", right, gate_y - 0.085, out_x + 0.085, gate_y + 0.085)
    drawing.mcon(out_x, gate_y)
    drawing.vwire("met1", out_x, gate_y - 0.145, SOURCE_Y + 0.6, 0.23)
    drawing.hwire("met1", out_x - 0.115, n_inv["strips"][0] + 0.115, SOURCE_Y + 0.225, 0.25)

    # inverter gates joined on li, RANGE_ON from its met3 line
    p_left, p_right, p_y = p_inv["bars"][("RANGE_ON", "top")]
    n_left, n_right, n_y = n_inv["bars"][("RANGE_ON", "top")]
    drawing.box("li", p_left, p_y - 0.085, n_right, p_y + 0.085)
    drawing.box("li", n_left, n_y - 0.085, n_right, p_y + 0.085)
    drawing.mcon(RANGE_TAP_X, p_y)
    drawing.stack(RANGE_TAP_X, p_y, 1, 3)

    # nfet source to the pair's VSS ring below, on li under the TAIL rail
    vss_x = n_inv["strips"][1]
    drawing.box("li", vss_x - 0.085, PAIR_Y + 6 + 1.81 + 0.89 - 0.37, vss_x + 0.085, SOURCE_Y + 0.1)
    return RANGE_TAP_X, p_y


def draw_wide_slice(drawing, sx, left_up, right_up):
    """A range-2 segment short, nine times a range-1 one: 18 fingers of each, the nfet gated by the
    inverted bit and the pfet by the bit, both gates taken west to their contacts. Even strips are
    on the left node, joined below; odd ones on the right node, joined by met2 on top."""
    count = 18
    n_tg = mos(drawing, sx + 1.7, SWITCH_N, 3, 0.15, [("G", "top")] * count, "n", lvt=True, strip=0.7)
    p_tg = mos(drawing, sx + 1.8, SWITCH_P, 6, 0.35, [("G", "bottom")] * count, "p", lvt=True)
    strips = p_tg["strips"]

    # gates
    n_point = (sx + 0.4, n_tg["bars"][("G", "top")][2])
    p_point = (sx + 1.1, p_tg["bars"][("G", "bottom")][2])
    for (x, y), bar in ((n_point, n_tg["bars"][("G", "top")]), (p_point, p_tg["bars"][("G", "bottom")])):
        drawing.box("li", x - 0.085, y - 0.085, bar[0], y + 0.085)
        drawing.mcon(x, y)
        drawing.via1(x, y)

    # node columns
    for x in strips[0::2]:
        drawing.vwire("met1", x, 1.55, SWITCH_P + 6, 0.23)
    drawing.box("met1", strips[0] - 0.115, 1.55, strips[-1] + 0.115, 1.85)
    for x in strips[1::2]:
        drawing.vwire("met1", x, SWITCH_N, SWITCH_P + 6, 0.23)
        drawing.via1(x, UP_Y)
    drawing.hwire("met2", strips[1] - 0.16, strips[-2] + 0.16, UP_Y, 0.32)
    drawing.via1(strips[left_up], UP_Y)
    return n_point, p_point, (strips[left_up], UP_Y), (strips[right_up], UP_Y)


def landings(drawing, row):
    """met1 over each strip of a 1 um row, since the row's own stops 0.045 past its mcons."""
    for x in row["strips"]:
        drawing.box("met1", x - 0.115, row["bottom"] - 0.02, x + 0.115, row["top"] + 0.02)


def draw_range_gate(drawing, gx):
    """NAND of RANGE and HOLD1_N giving RANGE_OFF, and the inverter giving RANGE_ON, as one nfet
    row and one pfet row with their gates aligned."""
    n_row = mos(drawing, gx - 0.1, SWITCH_N, 1, 0.15, [("RANGE", "top"), ("HOLD1_N", "top"), ("RANGE_OFF", "top")],
                "n", strip=0.7)
    p_row = mos(drawing, gx, SWITCH_P, 1, 0.35, [("RANGE", "bottom"), ("HOLD1_N", "bottom"),
                                                 ("RANGE_OFF", "bottom"), ("RANGE_OFF", "bottom")], "p")
    landings(drawing, n_row)
    landings(drawing, p_row)
    strips = p_row["strips"]
    gates = [gx + 0.675 + index * 0.85 for index in range(3)]
    for x in gates:
        drawing.box("li", x - 0.085, n_row["bars"][("RANGE", "top")][2] - 0.085, x + 0.085,
                    p_row["bars"][("RANGE", "bottom")][2] + 0.085)

    # rails
    drawing.vwire("met1", strips[2], VSS_RAIL[0], SWITCH_N + 0.3, 0.23)
    for x in strips[0::2]:
        drawing.vwire("met1", x, SWITCH_P + 0.5, SWITCH_VDD[1], 0.23)

    # RANGE_OFF and RANGE_ON
    off_y = 5.3
    drawing.vwire("met1", strips[0], SWITCH_N + 0.5, off_y + 0.15, 0.23)
    drawing.vwire("met1", strips[1], off_y - 0.15, SWITCH_P + 0.5, 0.23)
    drawing.hwire("met1", strips[0] - 0.115, gates[2] + 0.145, off_y, 0.3)
    drawing.mcon(gates[2], off_y)
    drawing.vwire("met1", strips[3], SWITCH_N + 0.5, SWITCH_P + 0.5, 0.23)

    # inputs, RANGE from its pin below
    input_y = 4.4
    for x in gates[:2]:
        drawing.mcon(x, input_y)
        drawing.via1(x, input_y)
    drawing.vwire("met2", gates[0], 0.0, input_y, 0.32)
    drawing.label("met2", "RANGE", gates[0], 0.2)
    return {"RANGE": gates[0], "HOLD1_N": gates[1], "ON": strips[3], "OFF": p_row["bars"][("RANGE_OFF", "bottom")][1]}


def draw_tee(drawing, tx, gate, q0_up, out_up):
    """The RANGE switch: XMSN2 and XMSN1 as one 40-finger nfet row, XMSP2 and XMSP1 as one pfet
    row, RMID on the even strips joined below, Q0 and OUT on the odd strips of each half, and
    the shunt XMSH from RMID to VREF at the east end."""
    count = 40
    n_row = mos(drawing, tx - 0.1, SWITCH_N, 3, 0.15, [("ON", "top")] * count, "n", lvt=True, strip=0.7)
    p_row = mos(drawing, tx, SWITCH_P, 6, 0.35, [("OFF", "bottom")] * count, "p", lvt=True)
    strips = p_row["strips"]
    shunt_x = n_row["x_end"] + 0.7
    shunt = mos(drawing, shunt_x, SWITCH_N, 1, 0.15, [("OFF", "top")], "n", lvt=True, strip=0.7)
    landings(drawing, shunt)

    # gates: RANGE_ON from the gate's inverter, RANGE_OFF on to the shunt
    n_bar = n_row["bars"][("ON", "top")]
    p_bar = p_row["bars"][("OFF", "bottom")]
    s_bar = shunt["bars"][("OFF", "top")]
    s_x = (s_bar[0] + s_bar[1]) / 2
    drawing.box("li", gate["ON"] - 0.085, n_bar[2] - 0.085, n_bar[0], n_bar[2] + 0.085)
    drawing.mcon(gate["ON"], n_bar[2])
    drawing.box("li", gate["OFF"], p_bar[2] - 0.085, s_x + 0.085, p_bar[2] + 0.085)
    drawing.box("li", s_x - 0.085, s_bar[2] - 0.085, s_x + 0.085, p_bar[2] + 0.085)

    # RMID
    rmid = strips[0::2] + shunt["strips"][:1]
    for x in rmid:
        drawing.vwire("met1", x, 1.55, SWITCH_P + 6 if x in strips else SWITCH_N + 0.5, 0.23)
    drawing.box("met1", rmid[0] - 0.115, 1.55, rmid[-1] + 0.115, 1.85)

    # Q0 half and OUT half
    half = count // 2
    ups = {}
    for name, members, up in (("Q0", strips[1:half:2], q0_up), ("OUT", strips[half + 1::2], out_up)):
        for x in members:
            drawing.vwire("met1", x, SWITCH_N, SWITCH_P + 6, 0.23)
            drawing.via1(x, UP_Y)
        drawing.hwire("met2", members[0] - 0.16, members[-1] + 0.16, UP_Y, 0.32)
        ups[name] = (strips[up], UP_Y)

    # VREF onto the shunt's far strip
    vref_x = shunt["strips"][1]
    drawing.stack(vref_x, VREF_TRACK, 1, 3)
    return ups, vref_x, shunt["x_end"]


def control(drawing, y, ends):
    """A met3 control track at y. ends holds (x, from_y, layer), the layer that the end starts on:
    met1 gets a via1 at from_y and met2 a riser from from_y (none where from_y is None), both
    then a via2, and met3 joins as it is."""
    xs = [x for x, _, _ in ends]
    drawing.hwire("met3", min(xs) - 0.15, max(xs) + 0.15, y, 0.3)
    for x, from_y, layer in ends:
        if layer == "met3":
            continue
        if layer == "met1":
            drawing.via1(x, from_y)
        if from_y is not None:
            drawing.vwire("met2", x, from_y, y, 0.32)
        drawing.via2(x, y)


def draw_range2_switches(drawing, taps):
    """Range-2 segment shorts beside range 1's, then the RANGE gate, the tee and the shunt; node
    tracks on met3 at range 1's heights, since range 2's units lie on both sides of range 1's, and
    met3 control tracks below them."""
    ends = {node: list(points) for node, points in taps.items()}
    gates = []
    ups = [(0, 17), (0, 17), (18, 17), (0, 17), (0, 1)]
    order = ["Q5", "Q4", "Q3", "Q2", "Q1", "Q0"]
    for index, (left_up, right_up) in enumerate(ups):
        n_point, p_point, left, right = draw_wide_slice(drawing, WIDE_X + index * WIDE_PITCH, left_up, right_up)
        ends[order[index]].append(left)
        ends[order[index + 1]].append(right)
        gates.append((n_point, p_point))
    gate = draw_range_gate(drawing, GATE_X)
    tee_ups, vref_x, east = draw_tee(drawing, TEE_X, gate, 1, 21)
    ends["Q0"].append(tee_ups["Q0"])

    # node tracks
    for node, points in ends.items():
        y = TRACK_Y + NODE_TRACKS[node] * TRACK_PITCH
        xs = [x for x, _ in points]
        drawing.hwire("met3", min(xs) - 0.245, max(xs) + 0.245, y, 0.3)
        for x, end_y in points:
            drawing.vwire("met2", x, y, end_y, 0.32)
            drawing.via2(x, y)
    out_x = tee_ups["OUT"][0]
    out_y = TRACK_Y + NODE_TRACKS["OUT"] * TRACK_PITCH
    drawing.vwire("met2", out_x, UP_Y, out_y, 0.32)
    drawing.via1(out_x, out_y)

    # wells, taps and rails
    west = WIDE_X - 1.5
    drawing.box("nwell", west, 5.75, east + 0.5, SWITCH_VDD[1] + 0.3)
    tap_y = (SWITCH_VDD[0] + SWITCH_VDD[1]) / 2
    tap(drawing, west, tap_y - 0.205, east, tap_y + 0.205, "n")
    drawing.box("li", west - 0.1, tap_y - 0.165, west + 0.1, tap_y + 0.165)
    drawing.cuts("mcon", west + 0.8, tap_y - 0.085, east - 0.3, tap_y + 0.085, 0.17, 0.36)
    drawing.box("met1", west, SWITCH_VDD[0], east, SWITCH_VDD[1])
    return gates, gate, vref_x, out_x


def draw_controls(drawing, gates, gate, vref_x, range_point, hold):
    """TRIM and TRIM_N from range 1's slices to range 2's, HOLD1_N to the RANGE gate, RANGE_ON from
    the gate to the op-amp's boost and VREF from the pair to the shunt, all on met3."""
    for index in range(5):
        sx = SLICE_X + index * SLICE_PITCH
        (n_x, n_y), (p_x, p_y) = gates[index]
        control(drawing, TRIM_TRACK + index * TRIM_TRACK_PITCH, [(sx + 0.6, 4.5, "met2"), (p_x, p_y, "met2")])
        control(drawing, TRIM_TRACK + index * TRIM_TRACK_PITCH + 0.8, [(sx + 2.1, 3.5, "met1"), (n_x, n_y, "met2")])

    # HOLD1_N from its inverter
    control(drawing, HOLD1_N_TRACK, [(*hold, "met1"), (gate["HOLD1_N"], None, "met2")])

    # RANGE_ON from the gate's inverter to the boost's, down across the pair
    x, y = range_point
    drawing.vwire("met3", x, RANGE_TRACK, y, 0.3)
    drawing.via1(gate["ON"], RANGE_TRACK)
    control(drawing, RANGE_TRACK, [(x, None, "met3"), (gate["ON"], None, "met2")])

    # VREF from the pair's gate line, on the line that goes on up to the offset string
    drawing.vwire("met3", VREF_X, VREF_TRACK, VREF_Y, 0.3)
    control(drawing, VREF_TRACK, [(VREF_X, None, "met3"), (vref_x, None, "met3")])


def string_strip(drawing, x, y, length):
    """One res_xhigh_po strip of w=0.35 along x, centred on y, with a head at each end. Returns the
    centres of its heads."""
    right = x + 2 * HEAD + length
    bottom, top = y - STRING_W / 2, y + STRING_W / 2
    drawing.box("poly", x, bottom, right, top)
    drawing.box("rpoly", x + HEAD, bottom, right - HEAD, top)
    drawing.box("npc", x - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    for head, bar in ((x, x + 0.08), (right - HEAD - 0.08, right - HEAD)):
        drawing.box("licon", bar, y - 0.095, bar + 2.0, y + 0.095)
        drawing.box("li", head, bottom, head + HEAD + 0.08, top)
    return {"west": (x + HEAD / 2, y), "east": (right - HEAD / 2, y)}


def string_head(drawing, x, y):
    """mcons and met1 along one head of a string strip."""
    drawing.cuts("mcon", x - 0.95, y - 0.085, x + 0.95, y + 0.085, 0.17, 0.36)
    drawing.box("met1", x - 1.0, y - 0.145, x + 1.0, y + 0.145)


def draw_offset_string(drawing, node_ys):
    """The string's reference side as one stack of w=0.35 strips along x, a dummy at each end, XRP1
    and XRP2 one strip each and XRBOT seven in series. XRP1 and XRP2 each come back west on met1 in
    the gap above them, so their nodes lie on the west heads. Returns OREF's row and the top
    dummy's west head."""
    rows = [("dummy", RBOT_L)] + STRING_ROWS + [("dummy", RBOT_L)]
    heads = [string_strip(drawing, STRING_X, STRING_Y + index * ROW_PITCH, length)
             for index, (name, length) in enumerate(rows)]
    east = STRING_X + 2 * HEAD + RBOT_L
    bottom = STRING_Y - STRING_W / 2 - 0.2
    top = STRING_Y + (len(rows) - 1) * ROW_PITCH + STRING_W / 2 + 0.2
    drawing.box("urpm", STRING_X - 0.2, bottom, east + 0.2, top)
    drawing.box("psdm", STRING_X - 0.2, bottom, east + 0.2, top)
    last = len(rows) - 1
    rbot = range(len(STRING_ROWS) - RBOT_STRIPS + 1, last)

    # XRP1 from OLO up to OREF, XRP2 from OREF up to INP
    for index in range(1, rbot[0]):
        ex, y = heads[index]["east"]
        wx, _ = heads[index]["west"]
        string_head(drawing, ex, y)
        string_head(drawing, wx, y)
        gap = y + ROW_PITCH / 2
        drawing.box("met1", ex - 0.15, y, ex + 0.15, gap + 0.07)
        if index == rbot[0] - 1:
            drawing.hwire("met1", X_INP, ex + 0.15, gap, 0.14)
            drawing.via1(X_INP, gap)
        else:
            drawing.hwire("met1", wx - 0.15, ex + 0.15, gap, 0.14)
            drawing.box("met1", wx - 0.15, gap - 0.07, wx + 0.15, y + ROW_PITCH)

    # XRBOT, joined on li at alternate ends, from OLO on the west to the top dummy on the east
    for index in range(rbot[0], last):
        end = "east" if (index - rbot[0]) % 2 == 0 else "west"
        x = STRING_X if end == "west" else east - HEAD - 0.08
        y = heads[index]["west"][1]
        drawing.box("li", x, y - STRING_W / 2, x + HEAD + 0.08, y + ROW_PITCH + STRING_W / 2)

    # OREF and OLO west to their columns, OLO's down to the switch column and INP's up to its return
    oref_y = heads[rbot[0] - 1]["west"][1]
    for column, index in ((X_OREF, rbot[0] - 1), (X_OLO, 1), (X_OLO, rbot[0])):
        wx, y = heads[index]["west"]
        string_head(drawing, wx, y)
        drawing.hwire("met1", column - 0.16, wx, y, 0.23)
    for index in (1, rbot[0]):
        drawing.via1(X_OLO, heads[index]["west"][1])
    drawing.via1(X_OLO, node_ys[-1])
    drawing.vwire("met2", X_OLO, node_ys[-1], heads[rbot[0]]["west"][1], 0.32)
    drawing.vwire("met2", X_INP, node_ys[0], oref_y + ROW_PITCH / 2, 0.32)

    # dummies tied to VSS by a column at each end
    for end in ("west", "east"):
        for index in (0, last):
            string_head(drawing, *heads[index][end])
    for index in (0, last):
        wx, y = heads[index]["west"]
        drawing.hwire("met1", X_VSS - 0.16, wx, y, 0.23)
        for x in (X_VSS, heads[index]["east"][0]):
            drawing.via1(x, y)
    for x, y in ((X_VSS, heads[last]["west"][1]), heads[last]["east"]):
        drawing.via1(x, OFS_VSS_Y)
        drawing.vwire("met2", x, OFS_VSS_Y, y, 0.32)
    return oref_y, heads[last]["west"]


def split(length, count):
    """count strip lengths on the 5 nm grid that add up to length exactly."""
    total = round(length * 1000)
    base = total // count // 5 * 5
    extra = (total - base * count) // 5
    assert total % 5 == 0 and extra <= count, (length, count)
    return [(base + (5 if index < extra else 0)) / 1000 for index in range(count)]


def bit_join(drawing, first, second, end):
    """li across the heads of two neighbouring bit strips at one end."""
    boxes = []
    for strip in (first, second):
        x, bottom, top = strip["x"], strip["bottom"], strip["top"]
        if end == "bottom":
            boxes.append((bottom, bottom + HEAD + 0.08))
        else:
            boxes.append((top - HEAD - 0.08, top))
    assert abs(boxes[0][0] - boxes[1][0]) < 0.01, (first, second, end)
    low = min(low for low, _ in boxes)
    high = max(high for _, high in boxes)
    drawing.box("li", first["x"], low, second["x"] + UNIT_W, high)


def draw_offset_bits(drawing, node_ys, dummy_head):
    """The string's bits as one row of upright w=1.41 strips, a dummy at each end, each bit made of
    near-equal strips in series joined alternately at the bottom and top heads. Full strips stand
    on one line. The two half steps are short strips level with U0's top, so OTAP lies on their
    lower heads. Each node rises on met2 from its line out of the switch column; OLO comes west
    above the range-2 caps before it drops."""
    strips = []

    def place(length, bottom=BITS_Y):
        x = BITS_X + len(strips) * UNIT_PITCH
        unit(drawing, x, bottom, length)
        strips.append({"x": x, "bottom": bottom, "top": bottom + 2 * HEAD + length})
        return strips[-1]

    longest = max(max(split(length, count)) for _, length, count in STRING_BITS)
    place(longest)

    # chain from INP, each node on the head where one bit hands over to the next
    end = "bottom"
    nodes = [(1, end)]
    for name, length, count in STRING_BITS:
        for number, piece in enumerate(split(length, count)):
            previous = strips[-1]
            if not name.endswith("H"):
                strip = place(piece)
            elif end == "top":
                strip = place(piece, previous["top"] - 2 * HEAD - piece)
            else:
                strip = place(piece, previous["bottom"])
            if len(strips) > 2:
                bit_join(drawing, previous, strip, end)
            end = "top" if end == "bottom" else "bottom"
        nodes.append((len(strips) - 1, end))
    place(longest)
    right = strips[-1]["x"] + UNIT_W
    drawing.box("urpm", BITS_X - 0.2, BITS_Y - 0.2, right + 0.2, BITS_Y + 2 * HEAD + longest + 0.2)
    drawing.box("psdm", BITS_X - 0.2, BITS_Y - 0.2, right + 0.2, BITS_Y + 2 * HEAD + longest + 0.2)
    assert len(nodes) == len(node_ys)

    # node risers, OLO's by way of a met2 line over the row's foot
    last = len(nodes) - 1
    for (index, end), line_y in zip(nodes, node_ys):
        strip = strips[index]
        x = strip["x"] + UNIT_W / 2
        y = strip["bottom"] + HEAD / 2 if end == "bottom" else strip["top"] - HEAD / 2
        head_contacts(drawing, x, y)
        drawing.via1(x, y)
        if index == nodes[last][0]:
            drawing.hwire("met2", OLO_DROP_X - 0.16, x + 0.16, y, 0.32)
            x = OLO_DROP_X
        drawing.vwire("met2", x, line_y, y, 0.32)
        drawing.via1(x, line_y)
        drawing.hwire("met1", CHAIN_X, x, line_y, 0.23)

    # dummies tied to VSS, the west one down onto the reference side's top dummy, the east one
    # by a met3 line across the top heads
    heads = []
    for strip in (strips[0], strips[-1]):
        x = strip["x"] + UNIT_W / 2
        low, high = strip["bottom"] + HEAD / 2, strip["top"] - HEAD / 2
        for y in (low, high):
            head_contacts(drawing, x, y)
        drawing.vwire("met1", x, low, high, 0.5)
        drawing.stack(x, high, 1, 3)
        heads.append((x, high))
    drawing.vwire("met1", heads[0][0], dummy_head[1] - 0.145, strips[0]["bottom"] + HEAD / 2, 0.5)
    drawing.hwire("met3", heads[0][0] - 0.245, heads[1][0] + 0.245, heads[0][1], 0.3)


def draw_offset_inverter(drawing, px):
    """One code inverter, the pfet below the nfet, both gates joined on li west of them. Returns
    its input and output columns and their contact height."""
    p_row = mos(drawing, px, INV_P_Y, 0.84, 0.35, [("I", "top")], "p")
    n_row = mos(drawing, px + 0.2, INV_N_Y, 0.42, 0.15, [("I", "bottom")], "n")
    p_left, p_right, p_y = p_row["bars"][("I", "top")]
    n_left, n_right, n_y = n_row["bars"][("I", "bottom")]
    x_in = px - 0.3
    mid = (p_y + n_y) / 2
    drawing.box("li", x_in - 0.085, p_y - 0.085, p_left, p_y + 0.085)
    drawing.box("li", x_in - 0.085, n_y - 0.085, n_left, n_y + 0.085)
    drawing.box("li", x_in - 0.085, p_y - 0.085, x_in + 0.085, n_y + 0.085)
    drawing.box("npc", p_left - 0.02, p_y, n_right + 0.02, n_y)
    drawing.mcon(x_in, mid)
    drawing.via1(x_in, mid)

    out = n_row["strips"][1]
    drawing.vwire("met1", out, INV_P_Y + 0.5, INV_N_Y + 0.2, 0.23)
    drawing.via1(out, mid)
    drawing.vwire("met1", p_row["strips"][0], OFS_VDD_Y, INV_P_Y + 0.5, 0.23)
    drawing.vwire("met1", n_row["strips"][0], INV_N_Y + 0.2, OFS_VSS_Y, 0.23)
    return x_in, out, mid


def draw_offset_switches(drawing, node_ys):
    """The unit switches as one column of nfet_01v8_lvt w=4 l=0.15 west of the string, a strip on
    each node's row from INP up to OLO and the gates between them, contacted west. The seven code
    inverters lie below, and the pin lines (OFS5..OFS0, OFSPHASE) run from the west edge to their
    gates."""
    x1, x2 = CHAIN_X, CHAIN_X + 4
    drawing.box("diff", x1, node_ys[0] - 0.34, x2, node_ys[-1] + 0.34)
    drawing.box("nsdm", x1 - 0.125, node_ys[0] - 0.465, x2 + 0.125, node_ys[-1] + 0.465)
    for y in node_ys:
        drawing.cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085, 0.17, 0.34)
        drawing.box("li", x1 + 0.04, y - 0.085, x2 - 0.04, y + 0.085)
        drawing.cuts("mcon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085, 0.17, 0.36)
        drawing.hwire("met1", x1, x2, y, 0.23)
    gate_ys = {}
    for y, net in zip([(a + b) / 2 for a, b in zip(node_ys, node_ys[1:])], CHAIN_GATES):
        drawing.box("poly", x1 - 0.69, y - 0.075, x2 + ENDCAP, y + 0.075)
        drawing.box("poly", x1 - 0.69, y - 0.185, x1 - 0.36, y + 0.185)
        drawing.box("licon", x1 - 0.61, y - 0.085, x1 - 0.44, y + 0.085)
        drawing.box("npc", x1 - 0.71, y - 0.205, x1 - 0.34, y + 0.205)
        drawing.box("li", x1 - 0.61, y - 0.165, x1 - 0.44, y + 0.165)
        drawing.box("mcon", x1 - 0.61, y - 0.085, x1 - 0.44, y + 0.085)
        gate_ys[net] = y
    drawing.box("lvtn", x1 - 0.18, min(gate_ys.values()) - 0.255, x2 + 0.18, max(gate_ys.values()) + 0.255)

    # inverters, inputs up to the pin lines and outputs up to the gates they drive
    east = INV_X + len(INVERTERS) * INV_PITCH
    for index, net in enumerate(INVERTERS):
        x_in, x_out, mid = draw_offset_inverter(drawing, INV_X + index * INV_PITCH)
        for x, line in ((x_in, net), (x_out, net + "_N")):
            drawing.vwire("met2", x, mid, gate_ys[line], 0.32)
            drawing.via1(x, gate_ys[line])
        drawing.hwire("met1", 0.0, x1 - 0.38, gate_ys[net], 0.23)
        drawing.hwire("met1", x_out - 0.16, x1 - 0.38, gate_ys[net + "_N"], 0.23)
        drawing.label("met1", net, 0.2, gate_ys[net])

    # VDD below the inverters, VSS above them on a substrate tap that serves the column too
    tap(drawing, INV_X - 0.6, OFS_VDD_Y - 0.205, east, OFS_VDD_Y + 0.205, "n")
    drawing.cuts("mcon", INV_X - 0.3, OFS_VDD_Y - 0.085, east - 0.3, OFS_VDD_Y + 0.085, 0.17, 0.36)
    drawing.hwire("met1", VDD_WEST - 0.16, east, OFS_VDD_Y, 0.6)
    drawing.box("nwell", INV_X - 0.8, OFS_VDD_Y - 0.4, east + 0.2, INV_P_Y + 0.84 + 0.18)
    drawing.via1(VDD_WEST, OFS_VDD_Y)
    tap(drawing, INV_X - 0.6, OFS_VSS_Y - 0.205, x2 + 0.5, OFS_VSS_Y + 0.205, "p")
    drawing.cuts("mcon", INV_X - 0.3, OFS_VSS_Y - 0.085, x2 + 0.2, OFS_VSS_Y + 0.085, 0.17, 0.36)
    drawing.hwire("met1", INV_X - 0.6, STRING_X + 2 * HEAD + RBOT_L, OFS_VSS_Y, 0.6)


def draw_offset_lines(drawing, node_ys, oref_y):
    """OREF, OTAP and VREF up from the pair's side between Rz and Cf, then west on met3 under the
    string to their columns beside the switch column."""
    for line_x, start, turn_y, column, top_y in ((OREF_X, OREF_WEST_Y, OREF_TURN_Y, X_OREF, oref_y),
                                                 (OTAP_X, OTAP_WEST_Y, OTAP_TURN_Y, X_OTAP, node_ys[7]),
                                                 (VREF_X, VREF_Y, VREF_TURN_Y, X_INP, node_ys[0])):
        drawing.vwire("met3", line_x, start, turn_y + 0.15, 0.3)
        drawing.hwire("met3", column - 0.15, line_x + 0.15, turn_y, 0.3)
        drawing.vwire("met3", column, turn_y - 0.15, top_y, 0.3)
        drawing.stack(column, top_y, 1, 3)


def main(path):
    drawing = Drawing("tia_core")

    # VSS along the bottom, with a substrate tap under it
    east = DUMMY_VSS_X + 0.7
    tap(drawing, 0.3, 0.495, east - 0.3, 0.905, "p")
    drawing.cuts("mcon", 0.5, 0.615, east - 0.5, 0.785, 0.17, 0.36)
    drawing.box("met1", 0.0, VSS_RAIL[0], east, VSS_RAIL[1])
    drawing.label("met1", "VSS", 1.0, 0.7)

    draw_mirror(drawing)
    draw_second_stage(drawing)
    in_x = draw_pair(drawing)
    x_east = draw_offset_pair(drawing)
    row_east, bar_east = draw_sources(drawing)
    range_point = draw_boost(drawing, row_east, bar_east)
    draw_compensation(drawing, x_east)
    column, cf_top = draw_feedback_cap(drawing, in_x)
    taps, array_top, units = draw_array(drawing)
    draw_in(drawing, units, in_x)
    range2_taps, in_points, q0_point = draw_range2_array(drawing, units)
    draw_range2_caps(drawing, in_points, q0_point, in_x)
    gates, gate, vref_x, out_x = draw_range2_switches(drawing, range2_taps)
    hold = draw_switches(drawing, taps, out_x)
    draw_controls(drawing, gates, gate, vref_x, range_point, hold)
    node_ys = [CHAIN_Y + index * ROW_PITCH for index in range(len(CHAIN_GATES) + 1)]
    oref_y, dummy_head = draw_offset_string(drawing, node_ys)
    draw_offset_bits(drawing, node_ys, dummy_head)
    draw_offset_switches(drawing, node_ys)
    draw_offset_lines(drawing, node_ys, oref_y)

    # VDD, west line from the offset inverters down to a met3 trunk along the bottom
    drawing.vwire("met2", VDD_WEST, TRUNK_Y, OFS_VDD_Y, 0.32)
    drawing.via2(VDD_WEST, TRUNK_Y)
    drawing.hwire("met3", VDD_WEST - 0.245, VDD_EAST + 0.245, TRUNK_Y, 0.49)

    # VOUT from Cf's plate over range 1, down over its last unit onto the OUT tap
    vout_x, out_y = taps["OUT"]
    vout_y = array_top + 0.9
    drawing.vwire("met2", column, cf_top - 0.5, vout_y + 0.16, 0.32)
    drawing.hwire("met2", column - 0.16, vout_x + 0.16, vout_y, 0.32)
    drawing.vwire("met2", vout_x, out_y, vout_y, 0.32)
    drawing.label("met2", "VOUT", vout_x, vout_y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds")
