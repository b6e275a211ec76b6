#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rowsieve_row_decoder.py  row decoder layout at the array's row pitch
# ------------------------------------------------------------------------

import argparse
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
PICTURE = ROOT / "doc" / "row_decoder_layout.png"


def load_column():
    spec = importlib.util.spec_from_file_location("rowsieve_column_layout", Path(__file__).with_name("rowsieve_column.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


column = load_column()
Shapes, cut, via, sd_column, poly_contact, tap_row = (
    column.Shapes, column.cut, column.via, column.sd_column, column.poly_contact, column.tap_row)
NWELL, DIFF, TAP, POLY, LICON, NPC = column.NWELL, column.DIFF, column.TAP, column.POLY, column.LICON, column.NPC
NSDM, PSDM, LI, MCON, MET1, VIA1, MET2 = (
    column.NSDM, column.PSDM, column.LI, column.MCON, column.MET1, column.VIA1, column.MET2)
MET1_LABEL, MET2_LABEL = column.MET1_LABEL, column.MET2_LABEL
CUT = column.CUT

WORDS = column.WORDS
HEIGHT = column.HEIGHT
GATE_L = 0.15

# The decoder is drawn in the bank's coordinates: its right edge is the
# bank's left edge (x = 0) and its rows sit on the bank's rows, so the two
# are placed at the same origin.

# ------------------------------------------------------------------------
# driver row, even row upright (vdd edge at y = 0, vss edge at HEIGHT)
# ------------------------------------------------------------------------
STRAP = (column.STRAP_BOTTOM, column.STRAP_TOP)
RAIL_HALF = 0.13
TAP_STRIP = (-0.60, -0.19)
VSS_TRUNK = -0.41
VDD_TRUNK = -0.81
TRUNK_WIDTH = 0.26

# x of contacts (c) and gates (g), right to left, at the contacted pitch
INV_N = {"vss": (-1.015, -1.875), "wl": -1.445, "gates": (-1.23, -1.66), "edges": (-2.02, -0.87)}
INV_P = {"vdd": (-2.685, -3.545, -4.405), "wl": (-3.115, -3.975), "gates": (-2.90, -3.33, -3.76, -4.19),
         "edges": (-4.55, -2.54)}
NAND_P = {"vdd": (-5.355, -6.215), "pb": -5.57, "wl_b": (-5.785, -6.645), "pa": (-6.00, -6.43),
          "edges": (-6.79, -5.21)}
NAND_N = {"wl_b": -7.535, "pa": -7.75, "pb": -8.18, "vss": -8.395, "edges": (-8.54, -7.39)}
ROW_WELL = (-6.97, -2.36)
INV_PAD = -4.88
PA_PAD = (-7.115, 0.60)
PB_PAD = -8.84

# y spans of the diffusions (widths from rowsieve_row_decoder.sp)
NAND_N_Y = (0.40, 1.40)
NAND_P_Y = (0.40, 1.24)
INV_P_Y = (0.475, 1.475)
INV_N_Y = (0.40, 1.40)
PA_BAR = (0.105, 0.255)
PB_BAR = (HEIGHT - 0.075, HEIGHT + 0.075)
INV_BAR = (1.665, 1.815)
INV_PAD_Y = 1.68
WLB_ROUTE = (1.575, 1.745)
NTAP = (-3.63, -2.60)
PTAP = (-8.62, -8.17)
IMPLANT_Y = NAND_N_Y[0] - 0.125


def row_frame(word):
    """(base, sign) of row word: local y maps to base + sign * y, so odd rows
    are mirrored about their upper edge as the bank's are."""
    if word % 2:
        return (word + 1) * HEIGHT, -1
    return word * HEIGHT, 1


def wordline_y(word):
    base, sign = row_frame(word)
    return base + sign * (STRAP[0] + STRAP[1]) / 2


class Frame:
    """Shapes drawn in a row's local y, mapped to the top cell."""

    def __init__(self, shapes, base, sign):
        self.shapes, self.base, self.sign = shapes, base, sign

    def y(self, y):
        return self.base + self.sign * y

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.add(layer, x0, self.y(y0), x1, self.y(y1))

    def cut(self, layer, x, y, size=CUT):
        cut(self.shapes, layer, x, self.y(y), size)

    def local(self, y):
        return self.sign * (y - self.base)

    def contacts(self, x, y0, y1):
        """Contacts over a device's width; returns the li span in local y."""
        low, high = sorted((self.y(y0), self.y(y1)))
        ends = sd_column(self.shapes, x, low, high)
        return tuple(sorted(self.local(y) for y in ends))

    def pad(self, x, y, along_x):
        poly_contact(self.shapes, x, self.y(y), along_x=along_x)


def gate_poly(frame, x, y0, y1):
    frame.add(POLY, x - GATE_L / 2, y0, x + GATE_L / 2, y1)


def li_column(frame, x, y0, y1):
    frame.add(LI, x - CUT / 2, y0, x + CUT / 2, y1)


def draw_row(shapes, word):
    """One NAND2 and inverter driver; wl leaves at the strap's y."""
    frame = Frame(shapes, *row_frame(word))

    # diffusions
    for device, (y0, y1) in ((NAND_N, NAND_N_Y), (NAND_P, NAND_P_Y), (INV_P, INV_P_Y), (INV_N, INV_N_Y)):
        x0, x1 = device["edges"]
        frame.add(DIFF, x0, y0, x1, y1)

    # contacts; supplies run to the rails, wl and wl_b to their routes
    def column_of(x, span, reach=None):
        low, high = frame.contacts(x, *span)
        if reach is not None:
            li_column(frame, x, min(low, reach), max(high, reach))

    column_of(NAND_N["vss"], NAND_N_Y, HEIGHT + 0.085)
    column_of(NAND_N["vss"], NAND_N_Y, -0.165)
    column_of(NAND_N["wl_b"], NAND_N_Y, WLB_ROUTE[1])
    for x in NAND_P["vdd"]:
        column_of(x, NAND_P_Y, -0.085)
    for x in INV_P["vdd"]:
        column_of(x, INV_P_Y, -0.085)
    for x in NAND_P["wl_b"]:
        column_of(x, NAND_P_Y, WLB_ROUTE[1])
    for x in INV_P["wl"]:
        column_of(x, INV_P_Y, 0.325)
    for x in INV_N["vss"]:
        column_of(x, INV_N_Y, HEIGHT + 0.085)
    column_of(INV_N["wl"], INV_N_Y, 0.325)

    # pa: one bar under the three gates, contacted in the well gap
    gate_poly(frame, NAND_N["pa"], PA_BAR[0], NAND_N_Y[1] + 0.13)
    for gate in NAND_P["pa"]:
        gate_poly(frame, gate, PA_BAR[0], NAND_P_Y[1] + 0.13)
    frame.add(POLY, NAND_N["pa"] - GATE_L / 2, PA_BAR[0], max(NAND_P["pa"]) + GATE_L / 2, PA_BAR[1])
    pad_x, pad_y = PA_PAD
    frame.add(POLY, pad_x - 0.135, PA_BAR[0], pad_x + 0.135, pad_y)
    frame.pad(pad_x, pad_y, along_x=False)
    frame.cut(MCON, pad_x, pad_y)

    # pb: the pair shares one bar on the vss edge and one pad
    gate_poly(frame, NAND_N["pb"], NAND_N_Y[0] - 0.13, PB_BAR[1])
    gate_poly(frame, NAND_P["pb"], NAND_P_Y[0] - 0.13, PB_BAR[1])
    frame.add(POLY, PB_PAD, PB_BAR[0], NAND_P["pb"] + GATE_L / 2, PB_BAR[1])
    frame.pad(PB_PAD, HEIGHT, along_x=True)
    frame.cut(MCON, PB_PAD, HEIGHT)

    # wl_b: li over the tops to the inverter's bar, which is contacted in
    # the gap between the two p diffusions
    frame.add(LI, NAND_N["wl_b"] - CUT / 2, WLB_ROUTE[0], INV_PAD + 0.175, WLB_ROUTE[1])
    for gate in INV_P["gates"]:
        gate_poly(frame, gate, INV_P_Y[0] - 0.13, INV_BAR[1])
    for gate in INV_N["gates"]:
        gate_poly(frame, gate, INV_N_Y[0] - 0.13, INV_BAR[1])
    frame.add(POLY, INV_PAD - 0.165, INV_BAR[0], max(INV_N["gates"]) + GATE_L / 2, INV_BAR[1])
    frame.pad(INV_PAD, INV_PAD_Y, along_x=True)

    # The pads of a mirrored pair face each other 0.11 apart across the vss
    # edge, so their npc is drawn as one piece.
    frame.add(NPC, INV_PAD - 0.185, INV_PAD_Y - 0.185, INV_PAD + 0.185, HEIGHT)

    # n-tap under the vdd rail, shared with the mirrored neighbour
    frame.add(TAP, NTAP[0], -0.205, NTAP[1], 0.205)
    for x in column.cut_positions(NTAP[0] + 0.12, NTAP[1] - 0.12, CUT, column.CUT_SPACE):
        frame.cut(LICON, x, 0)
    frame.add(LI, NTAP[0] + 0.04, -0.085, NTAP[1] - 0.04, 0.085)

    # p-tap on the vdd edge under the NAND's vss contacts, so no n diffusion
    # is far from a tap
    frame.add(TAP, PTAP[0], -0.13, PTAP[1], 0.13)
    frame.cut(LICON, NAND_N["vss"], 0)

    # metal 1: rails, wordline, mcons
    frame.add(MET1, NAND_P["edges"][0], -RAIL_HALF, VDD_TRUNK + 0.13, RAIL_HALF)
    frame.add(MET1, NAND_N["edges"][0], HEIGHT - RAIL_HALF, 0, HEIGHT + RAIL_HALF)
    frame.add(MET1, min(INV_P["wl"]) - 0.145, STRAP[0], 0, STRAP[1])
    for x in NAND_P["vdd"] + INV_P["vdd"]:
        frame.cut(MCON, x, 0)
    for x in (NAND_N["vss"],) + INV_N["vss"]:
        frame.cut(MCON, x, HEIGHT)
    for x in INV_P["wl"] + (INV_N["wl"],):
        frame.cut(MCON, x, (STRAP[0] + STRAP[1]) / 2)

    # implants and well; the NAND's nsdm meets the p-tap's psdm at IMPLANT_Y,
    # which leaves 0.125 of nsdm below its n diffusion (nsd.5a) and 0.145 of
    # psdm above the tap
    frame.add(NSDM, PTAP[0] - 0.125, IMPLANT_Y, ROW_WELL[0], HEIGHT)
    frame.add(PSDM, PTAP[0] - 0.125, -IMPLANT_Y, ROW_WELL[0], IMPLANT_Y)
    frame.add(PSDM, ROW_WELL[0], 0.34, ROW_WELL[1], HEIGHT)
    frame.add(PSDM, ROW_WELL[0], -0.34, NTAP[0] - 0.125, 0.34)
    frame.add(NSDM, NTAP[0] - 0.125, -0.34, ROW_WELL[1], 0.34)
    frame.add(NSDM, ROW_WELL[1], -0.34, TAP_STRIP[0] - 0.125, HEIGHT)


# ------------------------------------------------------------------------
# predecoder gates, upright frame (vss rail at y = 0, vdd rail at h)
# ------------------------------------------------------------------------
# Gates are at a 0.48 pitch so that every pad fits in one row across the
# n/p gap. A NAND's n stack has contacts only at its ends.
PITCH_G = 0.48
WIDE_STEP = 0.035
POLY_DIFF = 0.075
GAP = 0.74
TAP_CLEAR = 0.475


class RowKind:
    def __init__(self, n_max, p_max):
        self.n_top = TAP_CLEAR + n_max
        self.gap_y = self.n_top + GAP / 2
        self.p_bottom = self.n_top + GAP
        self.height = self.p_bottom + p_max + TAP_CLEAR
        self.well_bottom = self.n_top + 0.34


# sizes from rowsieve_row_decoder.sp: (n, p) of the NAND and its inverter;
# the pa inverter is folded into two fingers, and the NAND3's pfet on wl_en
# is one wider device
PA_NAND, PA_INV = (1.26, 0.84), (1.68, 3.36)
PA_FINGERS = 2
PA_ENABLE_P = 1.68
PB_NAND, PB_INV = (0.84, 0.84), (0.42, 0.84)
ADDRESS_INV = (0.42, 0.84)
ROW_A = RowKind(1.26, 1.68)
ROW_B = RowKind(0.84, 0.84)


def draw_gate(frame, kind, x_left, inputs, size, fingers=1, first_p=None):
    """NAND of k inputs, or for k = 1 an inverter of equal fingers, with its
    left edge at x_left; first_p widens the pfet on the first input. Returns
    the pads' x, the output's metal-1 x and the device mid-heights."""
    wn, wp = size
    count = max(inputs, fingers)
    step = WIDE_STEP if first_p is not None else 0.0
    contacts = [x_left + 0.145 + PITCH_G * i + (step if i > 1 else 0.0) for i in range(count + 1)]
    gates = [x_left + 0.145 + PITCH_G * (i + 0.5) + (step if i > 0 else 0.0) for i in range(count)]
    x_right = contacts[-1] + 0.145
    n_span = (kind.n_top - wn / fingers, kind.n_top)
    p_span = (kind.p_bottom, kind.p_bottom + wp / fingers)
    frame.add(DIFF, x_left, n_span[0], x_right, n_span[1])
    frame.add(DIFF, x_left, p_span[0], x_right, p_span[1])

    # The wider first pfet stops a poly spacing short of the next gate, which
    # sits WIDE_STEP further on so that the source keeps a full column of
    # contacts. Magic refuses a diffusion edge that meets the gate's end.
    p_spans = [p_span] * len(contacts)
    p_tops = [p_span[1]] * len(gates)
    if first_p is not None:
        wide = (kind.p_bottom, kind.p_bottom + first_p)
        frame.add(DIFF, x_left, wide[0], gates[1] - GATE_L / 2 - POLY_DIFF, wide[1])
        p_spans[:2] = [wide, wide]
        p_tops[0] = wide[1]

    for x, top in zip(gates, p_tops):
        gate_poly(frame, x, n_span[0] - 0.13, top + 0.13)
        frame.pad(x, kind.gap_y, along_x=False)
        frame.cut(MCON, x, kind.gap_y)
    frame.add(NPC, gates[0] - 0.185, kind.gap_y - 0.185, gates[-1] + 0.185, kind.gap_y + 0.185)

    # n: output at the left end, vss at the right, or the two alternating
    # in a folded inverter
    n_outputs = [contacts[0]]
    if fingers == 1:
        frame.contacts(contacts[0], *n_span)
        low, _ = frame.contacts(contacts[-1], *n_span)
        li_column(frame, contacts[-1], 0, low)
    else:
        n_outputs = contacts[::2]
        for i, x in enumerate(contacts):
            low, _ = frame.contacts(x, *n_span)
            if i % 2:
                li_column(frame, x, 0, low)

    # p: output and vdd alternate
    outputs = []
    for i, (x, span) in enumerate(zip(contacts, p_spans)):
        _, high = frame.contacts(x, *span)
        if i % 2:
            li_column(frame, x, high, kind.height)
        else:
            outputs.append(x)

    # output on metal 1 at the left, tabs to the n and p contacts
    n_mid = sum(n_span) / 2
    p_mid = sum(p_span) / 2
    out_x = contacts[0] - 0.23
    frame.add(MET1, out_x - 0.115, n_mid - 0.145, n_outputs[-1] + 0.145, n_mid + 0.145)
    frame.add(MET1, out_x - 0.115, p_mid - 0.145, outputs[-1] + 0.145, p_mid + 0.145)
    frame.add(MET1, out_x - 0.115, n_mid - 0.145, out_x + 0.115, p_mid + 0.145)
    for x in n_outputs:
        frame.cut(MCON, x, n_mid)
    for x in outputs:
        frame.cut(MCON, x, p_mid)
    return {"pads": gates, "out": out_x, "right": x_right, "n_mid": n_mid, "p_mid": p_mid}


def draw_slice(frame, kind, x_left, inputs, nand, inverter, fingers=1, first_p=None):
    """NAND and its output inverter; the NAND's pads face the channel."""
    inv = draw_gate(frame, kind, x_left, 1, inverter, fingers)
    # a wide first pfet starts the NAND early, keeping its later pads in place
    x_nand = inv["right"] + 0.40 - (WIDE_STEP if first_p is not None else 0.0)
    gate = draw_gate(frame, kind, x_nand, inputs, nand, first_p=first_p)
    frame.add(MET1, inv["pads"][0] - 0.145, kind.gap_y - 0.13, gate["out"] + 0.115, kind.gap_y + 0.13)
    return {"pads": gate["pads"], "out": inv["out"], "n_mid": inv["n_mid"], "p_mid": inv["p_mid"],
            "right": gate["right"]}


def via_along_x(shapes, x, y):
    """Via 1 whose metal-1 cover runs along a track and metal-2 cover along a stub."""
    cut(shapes, VIA1, x, y, column.VIA)
    shapes.add(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    shapes.add(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def stub(shapes, x, y0, y1):
    shapes.add(MET2, x - 0.13, y0, x + 0.13, y1)


# ------------------------------------------------------------------------
# floorplan of the predecoders
# ------------------------------------------------------------------------
# Two rows face each channel: the upper one mirrored, the lower upright.
# Their pads alternate along x, so no stub from above meets one from below.
# Each row is (kind, right end, gates), and each gate is (output net, x
# offset, where a predecode output leaves the row: on metal 1 across the
# gap, or on metal 2 at that local y). Only the lower a0/a1 row reaches
# past 9.15, because the upper one lies within an n-well spacing of the
# bank's well.
ROW_X0 = -10.45
TOP_RAIL = -1.06
CHANNEL_A = ["wl_en", "a1_b", "a1", "a0_b", "a0"]
CHANNEL_B = ["a3_b", "a3", "a2_b", "a2"]
PREDECODE = {
    "pa0": ["wl_en", "a1_b", "a0_b"], "pa1": ["wl_en", "a1_b", "a0"],
    "pa2": ["wl_en", "a1", "a0_b"], "pa3": ["wl_en", "a1", "a0"],
    "pb0": ["a3_b", "a2_b"], "pb1": ["a3_b", "a2"], "pb2": ["a3", "a2_b"], "pb3": ["a3", "a2"],
}
ROWS = [
    ("A", 9.15, [("a0_b", 0.0, None), ("pa0", 1.46, 1.40), ("pa1", 5.34, 0.75)]),
    ("A", 9.77, [("pa2", -0.10, "gap"), ("pa3", 3.78, 0.75), ("a1_b", 8.82, None)]),
    ("B", 9.15, [("pb0", 0.0, "gap"), ("pb1", 2.90, 0.65), ("a2_b", 7.00, None)]),
    ("B", 9.15, [("a3_b", 0.0, None), ("pb2", 1.45, 1.15), ("pb3", 4.35, 0.65)]),
]
CHANNEL_HEIGHT = {5: 2.71, 4: 2.01}
TRACK_PITCH = 0.40
LINE_PITCH = 0.55
LINE_WIDTH = 0.14


def predecoder_frames():
    """(kind, base, sign) of each predecoder row and the channel rails, top down."""
    frames, rails = [], []
    y = TOP_RAIL
    for pair, tracks in ((0, len(CHANNEL_A)), (2, len(CHANNEL_B))):
        upper = ROW_A if ROWS[pair][0] == "A" else ROW_B
        lower = ROW_A if ROWS[pair + 1][0] == "A" else ROW_B
        frames.append((upper, y, -1))
        upper_vdd = y - upper.height
        lower_vdd = upper_vdd - CHANNEL_HEIGHT[tracks]
        base = lower_vdd - lower.height
        frames.append((lower, base, 1))
        rails.append((upper_vdd, lower_vdd))
        y = base
    return frames, rails


def track_ys(upper_vdd, names):
    """Track centres below the upper row's vdd rail; wl_en keeps clear of
    the static address tracks, which would otherwise load its edge."""
    y = upper_vdd - 0.135 - 0.14 - 0.13
    ys = {}
    for name in names:
        ys[name] = y
        y -= TRACK_PITCH + (0.30 if name == "wl_en" else 0)
    return ys


def output_order():
    """Predecode nets by the y where each output leaves, top first; the
    lines stand right to left in this order, so no output crosses a line
    that reaches below it."""
    frames, _ = predecoder_frames()
    leaving = []
    for (kind, base, sign), (_, _, gates) in zip(frames, ROWS):
        for net, _, where in gates:
            if where is None:
                continue
            local = kind.gap_y if where == "gap" else where
            leaving.append((base + sign * local, net))
    return [net for _, net in sorted(leaving, reverse=True)]


def line_x():
    order = output_order()
    right = ROW_X0 - 0.60
    return {net: right - LINE_PITCH * i for i, net in enumerate(order)}


# ------------------------------------------------------------------------
# decoder
# ------------------------------------------------------------------------
def draw_decoder():
    import gdstk

    shapes = Shapes()
    lines = line_x()
    line_bottom = {}
    line_top = {}

    # driver rows
    for word in range(WORDS):
        draw_row(shapes, word)
    top = WORDS * HEIGHT

    # p-tap strip along the bank edge, tied at every vss rail
    strip_low, strip_high = 0.20, top - 0.20
    shapes.add(TAP, TAP_STRIP[0], strip_low, TAP_STRIP[1], strip_high)
    centre = sum(TAP_STRIP) / 2
    for y in column.cut_positions(strip_low + 0.12, strip_high - 0.12, CUT, column.CUT_SPACE):
        cut(shapes, LICON, centre, y)
    shapes.add(LI, centre - CUT / 2, strip_low + 0.04, centre + CUT / 2, strip_high - 0.04)
    shapes.add(PSDM, TAP_STRIP[0] - 0.125, strip_low - 0.125, 0, strip_high + 0.125)
    shapes.add(NWELL, ROW_WELL[0], -0.385, ROW_WELL[1], top + 0.385)
    for pair in range(WORDS // 2):
        y = (2 * pair + 1) * HEIGHT
        cut(shapes, MCON, centre, y)
        via_along_x(shapes, VSS_TRUNK, y)
    for pair in range(WORDS // 2 + 1):
        via_along_x(shapes, VDD_TRUNK, 2 * pair * HEIGHT)

    # pa and pb wires from the pads to the predecode lines
    for word in range(WORDS):
        base, sign = row_frame(word)
        net = f"pa{word % 4}"
        y = base + sign * PA_PAD[1]
        shapes.add(MET1, lines[net] - 0.13, y - 0.13, PA_PAD[0] + 0.145, y + 0.13)
        via(shapes, lines[net], y)
        line_top[net] = max(line_top.get(net, y), y)
    for pair in range(WORDS // 2):
        net = f"pb{pair // 2}"
        y = (2 * pair + 1) * HEIGHT
        shapes.add(MET1, lines[net] - 0.13, y - RAIL_HALF, PB_PAD + 0.145, y + RAIL_HALF)
        via(shapes, lines[net], y)
        line_top[net] = max(line_top.get(net, y), y)

    # predecoder rows
    frames, rails = predecoder_frames()
    pads = []
    rail_right = {}
    for (kind, base, sign), (_, right, gates) in zip(frames, ROWS):
        frame = Frame(shapes, base, sign)
        for net, offset, where in gates:
            x = ROW_X0 + offset
            if net in PREDECODE:
                inputs = PREDECODE[net]
                if net.startswith("pa"):
                    slice_ = draw_slice(frame, kind, x, len(inputs), PA_NAND, PA_INV, PA_FINGERS, PA_ENABLE_P)
                else:
                    slice_ = draw_slice(frame, kind, x, len(inputs), PB_NAND, PB_INV)
                pads += [(pad, frame.y(kind.gap_y), name) for pad, name in zip(slice_["pads"], inputs)]
                out = slice_["out"]
                if where == "gap":
                    y = frame.y(kind.gap_y)
                    shapes.add(MET1, lines[net] - 0.13, y - 0.13, out, y + 0.13)
                    via(shapes, lines[net], y)
                    line_bottom[net] = y - 0.16
                else:
                    low, high = sorted((where, slice_["n_mid"]))
                    frame.add(MET1, out - 0.115, low - 0.16, out + 0.115, high)
                    y = frame.y(where)
                    via(shapes, out, y)
                    shapes.add(MET2, lines[net] - LINE_WIDTH / 2, y - 0.13, out, y + 0.13)
                    line_bottom[net] = y - 0.13
            else:
                gate = draw_gate(frame, kind, x, 1, ADDRESS_INV)
                pads.append((gate["pads"][0], frame.y(kind.gap_y), net[:-2]))
                pads.append((gate["out"], frame.y(gate["p_mid"]), net))

        # implants and well; a rail shared by two rows reaches the longer
        for local, trunk in ((0.0, VSS_TRUNK), (kind.height, VDD_TRUNK)):
            y = round(frame.y(local), 3)
            longest = max(right, rail_right.get(y, (right, trunk))[0])
            rail_right[y] = (longest, trunk)
        xl, xr = ROW_X0 - 0.45, ROW_X0 + right
        frame.add(PSDM, xl, -0.33, xr, 0.33)
        frame.add(NSDM, xl, 0.33, xr, kind.gap_y)
        frame.add(PSDM, xl, kind.gap_y, xr, kind.height - 0.33)
        frame.add(NSDM, xl, kind.height - 0.33, xr, kind.height + 0.33)
        frame.add(NWELL, xl, kind.well_bottom, xr, kind.height + 0.385)

    # rails with their taps
    for y, (right, trunk) in rail_right.items():
        x0, x1 = ROW_X0 - 0.25, ROW_X0 + right - 0.20
        tap_row(shapes, y + 0.205, x0, x1)
        shapes.add(MET1, x1, y - 0.135, trunk + 0.16, y + 0.135)
        via_along_x(shapes, trunk, y)

    # channels: tracks, stubs, wells joined across
    for (upper_vdd, lower_vdd), names, (_, right, _) in zip(rails, (CHANNEL_A, CHANNEL_B), ROWS[::2]):
        ys = track_ys(upper_vdd, names)
        shapes.add(NWELL, ROW_X0 - 0.45, lower_vdd, ROW_X0 + right, upper_vdd)
        spans = {}
        for x, y, name in pads:
            if name not in ys:
                continue
            track = ys[name]
            via(shapes, x, y)
            stub(shapes, x, min(y, track), max(y, track))
            via_along_x(shapes, x, track)
            low, high = spans.get(name, (x, x))
            spans[name] = (min(low, x), max(high, x))
        for name, (low, high) in spans.items():
            shapes.add(MET1, low - 0.16, ys[name] - 0.13, high + 0.16, ys[name] + 0.13)
            if name in ("wl_en", "a0", "a1", "a2", "a3"):
                shapes.text(name, MET1_LABEL, high, ys[name])

    # predecode lines and supply trunks
    for net, x in lines.items():
        shapes.add(MET2, x - LINE_WIDTH / 2, line_bottom[net], x + LINE_WIDTH / 2, line_top[net] + 0.16)
        shapes.text(net, MET2_LABEL, x, line_bottom[net] + 0.3)
    bottom = frames[-1][1] - 0.205
    for net, x in (("vdd", VDD_TRUNK), ("vss", VSS_TRUNK)):
        shapes.add(MET2, x - TRUNK_WIDTH / 2, bottom, x + TRUNK_WIDTH / 2, top + 0.16)
        shapes.text(net, MET2_LABEL, x, top / 2)

    # wordline ports at the bank edge
    for word in range(WORDS):
        shapes.text(f"wl{word}", MET1_LABEL, -0.10, wordline_y(word))

    cell = column.fill(gdstk.Cell("rowsieve_row_decoder"), shapes)
    return cell


# ------------------------------------------------------------------------
# picture
# ------------------------------------------------------------------------
def draw_picture(cell, path=PICTURE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (left, bottom), (right, ceiling) = cell.bounding_box()
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 6.4), dpi=100, gridspec_kw={"width_ratios": [1, 1.5, 1.6]})
    column.draw_view(axes[0], cell, bottom - 0.3, ceiling + 0.3, "whole decoder", labels=False)
    axes[0].set_xlim(left - 0.3, right + 0.3)
    column.draw_view(axes[1], cell, -0.3, 4 * HEIGHT + 0.3, "drivers of rows 0 to 3, bank edge at x = 0")
    axes[1].set_xlim(PB_PAD - 0.5, right + 0.3)
    frames, _ = predecoder_frames()
    column.draw_view(axes[2], cell, frames[1][1] - 0.5, TOP_RAIL + 0.5, "a0/a1 predecoder and its channel",
                     labels=False)
    axes[2].set_xlim(left - 0.3, right + 0.3)
    axes[0].set_ylabel("y (um)", fontsize=7)
    column.save_picture(figure, axes, path)


def main():
    import gdstk

    parser = argparse.ArgumentParser(description="Draw the rowsieve row decoder.")
    parser.add_argument("--png", action="store_true", help=f"also write {PICTURE.relative_to(ROOT)}")
    args = parser.parse_args()

    cell = draw_decoder()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / "rowsieve_row_decoder.gds"
    library.write_gds(path)

    width, height = column.extent(cell)
    print(f"wrote {path.relative_to(ROOT)} (top cell rowsieve_row_decoder)")
    print(f"bounding box {width:.3f} x {height:.3f} um = {width * height:.1f} um2")
    if args.png:
        draw_picture(cell)
        print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
