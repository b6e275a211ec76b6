#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rowsieve_column.py  critical column layout, array and periphery
# ------------------------------------------------------------------------

import argparse
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "circuits" / "rowsieve_sizes.sp"
GDS_DIR = ROOT / "build" / "gds"

WORDS = 16
PITCH = 4.6
HEIGHT = 1.92
CENTRE = PITCH / 2
GRID = 0.005

# ------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ------------------------------------------------------------------------
NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
NPC        = (95, 20)
NSDM       = (93, 44)
PSDM       = (94, 20)
LI         = (67, 20)
MCON       = (67, 44)
MET1       = (68, 20)
VIA1       = (68, 44)
MET2       = (69, 20)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

# ------------------------------------------------------------------------
# column interface (um)
# ------------------------------------------------------------------------
TRUNKS       = {"bl": 0.55, "vdd": 1.75, "vss": 2.30, "vdd_right": 2.85, "blb": 4.05}
WRITE_DATA   = {"wdb": 1.15, "wd": 3.45}
TRUNK_WIDTH  = 0.30
DATA_WIDTH   = 0.26
STRAP_BOTTOM = 0.27
STRAP_TOP    = 0.55
RAIL_HALF    = 0.13
WELL_EDGE    = 1.355
WORDLINE_END = 0.105

# vdd runs as two trunks mirrored about the centre line and vss on the centre
# line, so that bl and blb see the same capacitance to each rail.
VDD_TRUNKS = ("vdd", "vdd_right")

# Via 1 sits on the cell edge, so a trunk runs 0.16 past it (m2.5 wants 0.085
# beyond the via where the 0.30 trunk leaves only 0.075 at its sides).
TRUNK_OVERHANG = 0.16

# ------------------------------------------------------------------------
# drawing rules and fixed periphery sizes (um)
# ------------------------------------------------------------------------
CUT        = 0.17
CUT_SPACE  = 0.17
MCON_SPACE = 0.19
VIA        = 0.15
GATE_GAP   = 0.055
DIFF_END   = 0.06
SD         = CUT / 2 + GATE_GAP
TAP_HEIGHT = 0.41
STACK_GAP  = 0.28    # write driver, between its series gates

# precharge (rowsieve_precharge.sp), write driver (rowsieve_write_driver.sp)
# and the amplifier's resets (rowsieve_sense_amp.sp)
PRE_W,   PRE_L   = 0.64, 0.15
EQ_W,    EQ_L    = 0.42, 0.15
WD_W,    WD_L    = 1.68, 0.15
RESET_W, RESET_L = 0.42, 0.15

# ------------------------------------------------------------------------
# kit resistances by corner
# ------------------------------------------------------------------------
# Contact values from $PDK_ROOT/sky130A/libs.tech/ngspice/r+c/
# res_typical__cap_typical.spice, res_high__cap_high.spice and
# res_low__cap_low.spice (rcl1 for mcon, rcp1 for licon on poly). The strap
# itself is read from the kit's metal-1 card by wordline_ohms.
RESISTANCE = {
    "typical": {"mcon": 9.3,   "poly_licon": 145.28},
    "high":    {"mcon": 18.61, "poly_licon": 213.88},
    "low":     {"mcon": 3.91,  "poly_licon": 61.28},
}


def wordline_ohms(corner="typical", temp=27):
    """Series resistance of one column's metal-1 wordline strap, edge to edge,
    as the macro's ladder element (sky130_fd_pr__res_generic_m1) simulates it.

    The strap is one continuous metal-1 bar across the pitch, so no contact or
    via lies in series along the wordline. The licon and mcon that tie it to
    the poly in every cell are a branch to the gates (wordline_tap_ohms).
    """
    # kit card and corner parameters
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined", "continuous")
    section = {"typical": "nom", "high": "high", "low": "low"}[corner]
    card_text = (folder / "models_resistors.spice").read_text()
    corner_text = (folder / f"parameters_res_{section}.spice").read_text()

    def value(text, name):
        found = re.search(rf"^[.+]\s*(?:param\s+)?{name}\s*=\s*(.+?)\s*$", text, re.M)
        if not found:
            raise RuntimeError(f"no {name} in the kit's resistor parameters")
        return found[1]

    def number(word):
        found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u?)", word.strip(), re.I)
        if not found:
            raise RuntimeError(f"unreadable kit value {word!r}")
        return float(found[1]) * (1e-6 if found[2] else 1.0)

    def at_corner(word):
        # every section sets corner_factor = 1, and MC_PR_SWITCH is 0 outside
        # the kit's mc section, so the Gaussian term drops
        found = re.fullmatch(r"\{(.+?)\+corner_factor\*(.+?)\}(?:\s*\+\s*process_mc_factor.*)?", word)
        if not found:
            raise RuntimeError(f"unexpected corner expression {word!r}")
        return number(found[1]) + number(found[2])

    card = re.search(r"^\.model\s+sky130_fd_pr__res_generic_m1\s+r\s+(.*)$", card_text, re.M)
    if not card:
        raise RuntimeError("no sky130_fd_pr__res_generic_m1 card in the kit")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", card[1]))
    expected = {"tc1": "{tc1sky130_fd_pr__res_generic_m1}", "tc2": "{tc2sky130_fd_pr__res_generic_m1}",
                "rsh": "{sw_sky130_fd_pr__res_generic_m1_rs}", "dw": '{"-sw_m1_dw/2-m1_dw/2"}'}
    for key, text in expected.items():
        if fields.get(key, "").replace(" ", "") != text:
            raise RuntimeError(f"the kit's metal-1 card has {key} = {fields.get(key)!r}, expected {text}")
    sheet = at_corner(value(corner_text, "sw_sky130_fd_pr__res_generic_m1_rs"))
    narrowing = -at_corner(value(corner_text, "sw_m1_dw")) / 2 - number(value(card_text, "m1_dw")) / 2
    tc1 = number(value(card_text, "tc1sky130_fd_pr__res_generic_m1"))
    tc2 = number(value(card_text, "tc2sky130_fd_pr__res_generic_m1"))

    # The card's tref = 30 is not an ngspice resistor parameter and is
    # dropped, so the element takes the circuit's tnom of 27 C.
    delta = temp - 27.0
    width = STRAP_TOP - STRAP_BOTTOM - 2 * narrowing * 1e6
    return sheet * PITCH / width * (1 + tc1 * delta + tc2 * delta**2)


def wordline_tap_ohms(corner="typical"):
    """Strap to poly in one cell: one mcon and one licon on poly in series."""
    values = RESISTANCE[corner]
    return values["mcon"] + values["poly_licon"]


def extent(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def area_um2():
    """Bounding box of the whole column, array and periphery."""
    top, _, _ = draw_column(read_sizes())
    width, height = extent(top)
    return width * height


def read_sizes(path=SIZES):
    sizes = {}
    for line in Path(path).read_text().splitlines():
        if line.lstrip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line):
                sizes[name] = float(value)
    return sizes


# ------------------------------------------------------------------------
# shapes
# ------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def flip(x):
    return PITCH - x


def same(x):
    return x


class Shapes:
    """Rectangles and labels by layer, with the mirror about the column's centre line."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.rects.append((layer, x0, y0, x1, y1))

    def pair(self, layer, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        self.add(layer, flip(x1), y0, flip(x0), y1)

    def side(self, layer, fx, x0, y0, x1, y1):
        self.add(layer, fx(x0), y0, fx(x1), y1)

    def text(self, text, layer, x, y):
        self.labels.append((text, layer, snap(x), snap(y)))


def fill(cell, shapes):
    import gdstk

    for (layer, datatype), x0, y0, x1, y1 in shapes.rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for text, (layer, texttype), x, y in shapes.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))
    return cell


def cut_positions(low, high, size, space):
    pitch = size + space
    count = int((high - low - size) / pitch + 1e-6) + 1
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [first + i * pitch for i in range(count)]


def cut(shapes, layer, x, y, size=CUT):
    shapes.add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def sd_column(shapes, x, y_low, y_high):
    """Contacts a source or drain over the device width; returns the li span."""
    centres = cut_positions(y_low + DIFF_END, y_high - DIFF_END, CUT, CUT_SPACE)
    for y in centres:
        cut(shapes, LICON, x, y)
    bottom = centres[0] - CUT / 2 - 0.08
    top = centres[-1] + CUT / 2 + 0.08
    shapes.add(LI, x - CUT / 2, bottom, x + CUT / 2, top)
    return bottom, top


def poly_contact(shapes, x, y, along_x=True, li_low=0.09, li_high=0.09):
    """Poly pad with its licon, npc and li; the long overhangs run along x or y."""
    half = CUT / 2
    long, short = 0.08, 0.05
    if along_x:
        shapes.add(POLY, x - half - long, y - half - short, x + half + long, y + half + short)
        shapes.add(LI, x - half - li_low, y - half, x + half + li_high, y + half)
    else:
        shapes.add(POLY, x - half - short, y - half - long, x + half + short, y + half + long)
        shapes.add(LI, x - half, y - half - li_low, x + half, y + half + li_high)
    cut(shapes, LICON, x, y)
    shapes.add(NPC, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)


def via(shapes, x, y):
    """Via 1 with metal 1 and 2 covers, 0.085 past the cut along y and 0.055 along x."""
    cut(shapes, VIA1, x, y, VIA)
    half = VIA / 2
    for layer in (MET1, MET2):
        shapes.add(layer, x - half - 0.055, y - half - 0.085, x + half + 0.055, y + half + 0.085)


def stack(shapes, x, y):
    cut(shapes, MCON, x, y)
    via(shapes, x, y)


def trunk(shapes, x, y_top, y_bottom, width=TRUNK_WIDTH):
    shapes.add(MET2, x - width / 2, y_bottom, x + width / 2, y_top)


def net_of(key):
    return "vdd" if key in VDD_TRUNKS else key


def rail_keys(net):
    return [key for key in TRUNKS if net_of(key) == net]


def rail_vias(shapes, net, y):
    for key in rail_keys(net):
        via(shapes, TRUNKS[key], y)


def rail_trunks(shapes, net, y_top, y_bottom):
    for key in rail_keys(net):
        trunk(shapes, TRUNKS[key], y_top, y_bottom)


def tap_row(shapes, y_top, x0=0.40, x1=4.20):
    """Tap strip with li, mcon and a metal-1 rail; returns the rail's centre."""
    y_bottom = y_top - TAP_HEIGHT
    y = (y_top + y_bottom) / 2
    shapes.add(TAP, x0, y_bottom, x1, y_top)
    for x in cut_positions(x0 + 0.12, x1 - 0.12, CUT, CUT_SPACE):
        cut(shapes, LICON, x, y)
    shapes.add(LI, x0 + 0.04, y - CUT / 2, x1 - 0.04, y + CUT / 2)
    for x in cut_positions(x0 + 0.2, x1 - 0.2, CUT, MCON_SPACE):
        cut(shapes, MCON, x, y)
    shapes.add(MET1, x0 - 0.02, y - 0.135, x1 + 0.02, y + 0.135)
    return y


def implant_bands(shapes, y_top, bands):
    """Full-pitch implant from y_top down, one (bottom y, layer) band after another."""
    for bottom, layer in bands:
        shapes.add(layer, 0, y_top, PITCH, bottom)
        y_top = bottom


# ------------------------------------------------------------------------
# bitcell
# ------------------------------------------------------------------------
def bitcell_shapes(sizes, alone=False):
    """One cell between y = 0 (bitline edge) and HEIGHT (supply edge).

    Contacts and taps on both edges are drawn whole and symmetric about the
    edge, so a mirrored neighbour draws the same shapes there. A cell drawn
    alone also gets implant around the far half of its taps, which in the
    array butts the neighbour's diffusion instead.
    """
    pd_w, pd_l = sizes["pd_w"], sizes["pd_l"]
    pg_w, pg_l = sizes["pg_w"], sizes["pg_l"]
    pu_w, pu_l = sizes["pu_w"], sizes["pu_l"]
    shapes = Shapes()
    contact = CUT
    half = contact / 2
    top = HEIGHT

    # x positions, left half
    bitline_x = TRUNKS["bl"]
    pd_inner = 0.94
    pd_outer = pd_inner - pd_w
    gate_contact = pd_inner + 0.19
    pu_left = gate_contact + contact + 0.235
    pu_right = pu_left + pu_w
    pu_x = (pu_left + pu_right) / 2
    source_x = (pd_outer + pd_inner) / 2

    # y positions
    wordline = 0.14
    diffusion_step = 0.38
    node_contact = 0.405
    gate = 0.63
    n_source = gate + pd_l + 0.055
    cross_contact = 0.745
    cross_bar = 1.085
    p_source = 1.425
    n_tap = 1.40
    p_tap = p_source + contact + 0.04
    vdd_via = p_source + half

    # diffusion and taps
    shapes.pair(DIFF, bitline_x - pg_w / 2, -half - 0.06, bitline_x + pg_w / 2, diffusion_step)
    shapes.pair(DIFF, pd_outer, diffusion_step, pd_inner, n_tap)
    shapes.pair(TAP, pd_outer, n_tap, pd_inner, 2 * top - n_tap)
    shapes.pair(DIFF, pu_left, node_contact - 0.04, pu_right, p_tap)
    shapes.pair(TAP, pu_left, p_tap, pu_right, 2 * top - p_tap)

    # implants and well
    extra = 0.125 if alone else 0.0
    shapes.pair(NSDM, 0, -half - 0.06 - 0.125, pd_inner + 0.125, n_tap)
    shapes.pair(PSDM, 0, n_tap, pd_inner + 0.125, 2 * top - n_tap + extra)
    shapes.pair(PSDM, pu_left - 0.125, node_contact - 0.04 - 0.125, pu_right + 0.125, p_tap)
    shapes.pair(NSDM, pu_left - 0.125, p_tap, pu_right + 0.125, 2 * top - p_tap + extra)

    # The n and p implants meet corner to corner between the pull-down's tap
    # and the pull-up, 0.345 apart, so psdm bridges the gap up to the edge,
    # where the mirrored cell's bridge continues it.
    shapes.pair(PSDM, pd_inner + 0.125, n_tap - 0.145, pu_left - 0.125, top)
    shapes.add(NWELL, WELL_EDGE, 0, flip(WELL_EDGE), 2 * top - p_tap + 0.18)

    # poly: wordline, inverter gates, contact pads
    # The wordline poly stops short of both edges, so abutted columns keep
    # their wordlines apart in poly and meet only through the metal-1 strap.
    shapes.add(POLY, WORDLINE_END, wordline, PITCH - WORDLINE_END, wordline + pg_l)
    shapes.add(POLY, CENTRE - half - 0.08, wordline, CENTRE + half + 0.08, 0.41)
    shapes.pair(POLY, pd_outer - 0.13, gate, gate_contact - 0.08, gate + pd_l)
    shapes.pair(POLY, gate_contact - 0.08, gate, pu_right + 0.13, gate + pu_l)
    shapes.pair(POLY, gate_contact - 0.08, gate, gate_contact + contact + 0.08, cross_contact + contact + 0.05)
    shapes.add(NPC, CENTRE - half - 0.1, 0, CENTRE + half + 0.1, 0.36 + 0.1)
    shapes.pair(NPC, gate_contact - 0.1, cross_contact - 0.1, gate_contact + contact + 0.1, cross_contact + contact + 0.1)

    # licon
    for x, y in [(bitline_x, -half), (bitline_x, node_contact), (pu_x, node_contact),
                 (source_x, n_source), (pu_x, p_source),
                 (source_x, top - half), (pu_x, top - half)]:
        shapes.pair(LICON, x - half, y, x + half, y + contact)
    shapes.pair(LICON, gate_contact, cross_contact, gate_contact + contact, cross_contact + contact)
    shapes.add(LICON, CENTRE - half, 0.19, CENTRE + half, 0.19 + contact)

    # li: bitline pads, storage nodes, cross-coupling, supplies
    shapes.pair(LI, bitline_x - half - 0.08, -half, bitline_x + half + 0.08, half)
    shapes.add(LI, CENTRE - half, 0.11, CENTRE + half, 0.495)
    shapes.pair(LI, bitline_x - half - 0.08, node_contact, pu_x + half + 0.08, node_contact + contact)
    shapes.add(LI, pu_x - half, node_contact, pu_x + half, cross_contact + contact)
    shapes.add(LI, PITCH - pu_x - half, node_contact, PITCH - pu_x + half, cross_bar + contact)
    shapes.add(LI, gate_contact, cross_contact, gate_contact + contact, cross_bar + contact)
    shapes.add(LI, gate_contact, cross_bar, PITCH - pu_x + half, cross_bar + contact)
    shapes.pair(LI, gate_contact - 0.08, cross_contact, gate_contact + contact + 0.08, cross_contact + contact)
    shapes.pair(LI, source_x - half - 0.08, n_source, source_x + half + 0.08, top + half)
    shapes.pair(LI, pu_x - half - 0.08, p_source, pu_x + half + 0.08, top + half)
    shapes.add(LI, pu_x - half, top - half, PITCH - pu_x + half, top + half)

    # mcon
    for x, y in [(bitline_x, -half), (source_x, top - half)]:
        shapes.pair(MCON, x - half, y, x + half, y + contact)
    shapes.add(MCON, CENTRE - half, 0.325, CENTRE + half, 0.325 + contact)
    shapes.add(MCON, pu_x - half, cross_contact, pu_x + half, cross_contact + contact)
    right_gate = PITCH - gate_contact - contact
    shapes.add(MCON, right_gate, cross_contact, right_gate + contact, cross_contact + contact)
    shapes.pair(MCON, pu_x - half, p_source, pu_x + half, p_source + contact)

    # metal 1: wordline strap, supply rail, bitline and vdd pads, jumper
    shapes.add(MET1, 0, STRAP_BOTTOM, PITCH, STRAP_TOP)
    shapes.add(MET1, 0, top - RAIL_HALF, PITCH, top + RAIL_HALF)
    shapes.pair(MET1, bitline_x - 0.165, -0.13, bitline_x + 0.165, 0.13)
    vdd_x = TRUNKS["vdd"]
    shapes.pair(MET1, vdd_x - 0.16, vdd_via - 0.13, vdd_x + 0.16, vdd_via + 0.13)
    shapes.add(MET1, pu_x - half - 0.06, cross_contact - 0.03, right_gate + contact + 0.06, cross_contact + contact + 0.03)

    # via 1 and trunk segments
    for name, y in [("bl", 0), ("blb", 0), ("vss", top), ("vdd", vdd_via), ("vdd_right", vdd_via)]:
        x = TRUNKS[name]
        shapes.add(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for x in TRUNKS.values():
        trunk(shapes, x, top + TRUNK_OVERHANG, -TRUNK_OVERHANG)
    return shapes


# ------------------------------------------------------------------------
# precharge and equalizer
# ------------------------------------------------------------------------
def add_precharge(shapes, t):
    """Draws rowsieve_precharge below t; returns the block's bottom y."""
    height = 2.78
    bl_x = TRUNKS["bl"]
    row_top = t - 0.70
    row_bottom = row_top - PRE_W
    bar_top = row_bottom - 0.13

    # Well and implants start 0.50 below the array, 0.355 clear of cell 0's
    # bitline diffusion and below its nsdm. The bridge joins the array's
    # nwell, which would otherwise have to stay 1.27 away.
    well_top = t - 0.50
    shapes.add(NWELL, 0, t - 2.58, PITCH, well_top)
    shapes.add(NWELL, WELL_EDGE, well_top, flip(WELL_EDGE), t)
    implant_bands(shapes, well_top, [(t - 1.865, PSDM), (t - height, NSDM)])

    # bitline precharge pair, bitline outside and vdd inside
    gate = bl_x + SD
    vdd_x = gate + PRE_L + SD
    for fx in (same, flip):
        shapes.side(DIFF, fx, bl_x - SD - 0.005, row_bottom, vdd_x + SD + 0.005, row_top)
        shapes.side(POLY, fx, gate, bar_top, gate + PRE_L, row_top + 0.13)
        sd_column(shapes, fx(bl_x), row_bottom, row_top)
        low, _ = sd_column(shapes, fx(vdd_x), row_bottom, row_top)
        shapes.side(LI, fx, vdd_x - CUT / 2, t - 2.28, vdd_x + CUT / 2, low)

    # equalizer, gate on the centre line
    eq_top = row_bottom + EQ_W
    eq_bl = CENTRE - EQ_L / 2 - SD
    shapes.add(DIFF, eq_bl - SD, row_bottom, flip(eq_bl) + SD, eq_top)
    shapes.add(POLY, CENTRE - EQ_L / 2, bar_top, CENTRE + EQ_L / 2, eq_top + 0.13)
    for fx in (same, flip):
        low, _ = sd_column(shapes, fx(eq_bl), row_bottom, eq_top)
        shapes.side(LI, fx, eq_bl - CUT / 2, low, eq_bl + CUT / 2, row_top)

    # bitline bridges to the equalizer on metal 1
    bridge = row_top - 0.115
    for fx in (same, flip):
        shapes.side(MET1, fx, bl_x - 0.16, bridge - 0.135, eq_bl + CUT / 2 + 0.06, bridge + 0.135)
        cut(shapes, MCON, fx(bl_x), bridge)
        cut(shapes, MCON, fx(eq_bl), bridge)
        via(shapes, fx(bl_x), bridge)

    # pch_b: one poly bar under the three gates, contacted on the centre line
    shapes.add(POLY, gate, bar_top - 0.15, flip(gate), bar_top)
    pad_y = t - 1.665
    poly_contact(shapes, CENTRE, pad_y, along_x=False)
    cut(shapes, MCON, CENTRE, pad_y)
    shapes.add(MET1, 0, pad_y - 0.115, PITCH, pad_y + 0.115)
    shapes.text("pch_b", MET1_LABEL, 0.2, pad_y)

    # n-tap and vdd rail
    rail = tap_row(shapes, t - 1.99)
    rail_vias(shapes, "vdd", rail)

    for net in ("bl", "blb", "vdd"):
        rail_trunks(shapes, net, t, t - height)
    return t - height


# ------------------------------------------------------------------------
# write driver
# ------------------------------------------------------------------------
def add_write_driver(shapes, t):
    """Draws rowsieve_write_driver below t; returns the block's bottom y."""
    bl_x = TRUNKS["bl"]
    row_top = t - 0.75
    row_bottom = row_top - WD_W
    data_y = row_bottom - 0.45
    tap_top = data_y - 0.385
    bottom = tap_top - TAP_HEIGHT - 0.20

    implant_bands(shapes, t, [(tap_top + 0.125, NSDM), (bottom, PSDM)])

    # data device on the bitline, enable device to vss
    data_gate = bl_x + SD
    enable_gate = data_gate + WD_L + STACK_GAP
    vss_x = enable_gate + WD_L + SD
    wen_y = t - 0.365
    for fx, bitline, data in ((same, "bl", "wdb"), (flip, "blb", "wd")):
        bitline_x, data_x = TRUNKS[bitline], WRITE_DATA[data]
        shapes.side(DIFF, fx, bl_x - SD - 0.005, row_bottom, vss_x + SD + 0.005, row_top)
        sd_column(shapes, bitline_x, row_bottom, row_top)
        low, _ = sd_column(shapes, fx(vss_x), row_bottom, row_top)
        shapes.side(LI, fx, vss_x - CUT / 2, tap_top - 0.12, vss_x + CUT / 2, low)
        stack(shapes, bitline_x, (row_top + row_bottom) / 2)

        shapes.side(POLY, fx, enable_gate, row_bottom - 0.13, enable_gate + WD_L, wen_y)
        poly_contact(shapes, fx(enable_gate + WD_L / 2), wen_y, along_x=False)
        cut(shapes, MCON, fx(enable_gate + WD_L / 2), wen_y)

        shapes.side(POLY, fx, data_gate, data_y, data_gate + WD_L, row_top + 0.13)
        poly_contact(shapes, fx(data_gate + WD_L / 2), data_y, along_x=False)
        cut(shapes, MCON, fx(data_gate + WD_L / 2), data_y)
        shapes.side(MET1, fx, data_gate + WD_L / 2 - 0.145, data_y - 0.155,
                    WRITE_DATA["wdb"] + 0.16, data_y + 0.155)
        via(shapes, data_x, data_y)
        trunk(shapes, data_x, data_y + 0.16, bottom, width=DATA_WIDTH)

    shapes.add(MET1, 0, wen_y - 0.115, PITCH, wen_y + 0.115)
    shapes.text("wen", MET1_LABEL, 0.2, wen_y)

    # p-tap and vss rail
    rail = tap_row(shapes, tap_top)
    rail_vias(shapes, "vss", rail)

    for net in ("bl", "blb", "vss"):
        rail_trunks(shapes, net, t, bottom)
    return bottom


# ------------------------------------------------------------------------
# StrongARM sense amplifier
# ------------------------------------------------------------------------
def sense_amp_frame(sizes):
    """Column positions shared by the amplifier's rows, left half."""
    in_l, latch_l = sizes["sa_in_l"], sizes["sa_latch_l"]
    outer = snap(min(2.00 - 2 * SD - latch_l, 2.10 - 2 * SD - in_l))
    reset = outer - 2 * SD - RESET_L - 0.03
    return {
        "outer":       outer,                       # n1, and vdd in the PMOS rows
        "inner":       outer + 2 * SD + latch_l,    # outn
        "tail":        outer + 2 * SD + in_l,       # input pair's shared source
        "reset":       reset,                       # n1 at the reset row
        "in_dummy":    outer - 2 * SD - in_l,       # outer diffusion of each dummy
        "latch_dummy": outer - 2 * SD - latch_l,
        "reset_dummy": reset - 2 * SD - RESET_L,
        "n1_route":    0.75,                        # n1 on metal 1, latch to reset
    }


def sd_row(shapes, y, x_low, x_high):
    """Contacts a source or drain across a device drawn with its gate along x."""
    centres = cut_positions(x_low + DIFF_END, x_high - DIFF_END, CUT, CUT_SPACE)
    for x in centres:
        cut(shapes, LICON, x, y)
    shapes.add(LI, centres[0] - CUT / 2 - 0.08, y - CUT / 2, centres[-1] + CUT / 2 + 0.08, y + CUT / 2)


def add_sense_amp(shapes, t, sizes):
    """Draws rowsieve_sense_amp below t; returns the block's bottom y."""
    in_w, in_l = sizes["sa_in_w"], sizes["sa_in_l"]
    tail_w, tail_l = sizes["sa_tail_w"], sizes["sa_tail_l"]
    latch_w, latch_l = sizes["sa_latch_w"], sizes["sa_latch_l"]
    frame = sense_amp_frame(sizes)
    outer, inner, tail_x, reset_x = frame["outer"], frame["inner"], frame["tail"], frame["reset"]
    route_x = frame["n1_route"]
    bl_x = TRUNKS["bl"]

    # rows, from the top
    tap_top = t - 0.25
    tail_top = t - 0.95
    source_y = tail_top - DIFF_END - CUT / 2
    tail_gate = source_y - SD - tail_l
    se_y = tail_gate + tail_l / 2
    drain_y = tail_gate - SD
    tail_bottom = drain_y - CUT / 2 - DIFF_END
    in_pad_y = tail_bottom - 0.30
    in_top = in_pad_y - 0.28
    in_bottom = in_top - in_w
    nl_top = in_bottom - 0.50
    nl_bottom = nl_top - latch_w
    pl_top = nl_bottom - 0.95
    pl_bottom = pl_top - latch_w
    reset_top = pl_bottom - 0.70
    reset_bottom = reset_top - RESET_W
    bar_top = reset_bottom - 0.13
    se_pad_y = reset_bottom - 0.325
    ntap_top = se_pad_y - 0.575
    well_top = pl_top + 0.30
    well_bottom = ntap_top - TAP_HEIGHT - 0.19
    bottom = well_bottom - 0.20

    shapes.add(NWELL, 0, well_bottom, PITCH, well_top)
    implant_bands(shapes, t, [(t - 0.785, PSDM), (well_top, NSDM),
                              (ntap_top + 0.125, PSDM), (bottom, NSDM)])

    # p-tap and vss rail, end of the vss trunk
    rail = tap_row(shapes, tap_top)
    rail_vias(shapes, "vss", rail)
    rail_trunks(shapes, "vss", t, rail - 0.16)

    # The tail is drawn with its gate along x, vss above and the tail node
    # below, so that its drain meets the input pair's shared source on the
    # centre line.
    tail_left = CENTRE - tail_w / 2
    shapes.add(DIFF, tail_left, tail_bottom, flip(tail_left), tail_top)
    pad_x = tail_left - 0.19 - CUT / 2
    shapes.add(POLY, pad_x, tail_gate, flip(pad_x), tail_gate + tail_l)
    sd_row(shapes, source_y, tail_left, flip(tail_left))
    sd_row(shapes, drain_y, tail_left, flip(tail_left))
    shapes.add(LI, CENTRE - CUT / 2, source_y, CENTRE + CUT / 2, rail)

    # se line, contacted at both ends of the tail gate
    shapes.add(MET1, 0, se_y - 0.115, PITCH, se_y + 0.115)
    for fx in (same, flip):
        poly_contact(shapes, fx(pad_x), se_y, along_x=False)
        cut(shapes, MCON, fx(pad_x), se_y)
    via(shapes, CENTRE, se_y)
    shapes.text("se", MET1_LABEL, 0.2, se_y)

    # input pair, one diffusion with the tail node shared on the centre line
    # and a dummy gate at each outer edge
    in_gate = outer + SD
    in_dummy = frame["in_dummy"]
    dummy_gate = outer - SD - in_l
    shapes.add(DIFF, in_dummy - SD, in_bottom, flip(in_dummy) + SD, in_top)
    for fx in (same, flip):
        shapes.side(POLY, fx, in_gate, in_bottom - 0.13, in_gate + in_l, in_pad_y)
        shapes.side(POLY, fx, dummy_gate, in_bottom - 0.13, dummy_gate + in_l, in_pad_y)
        sd_column(shapes, fx(in_dummy), in_bottom, in_top)
        sd_column(shapes, fx(outer), in_bottom, in_top)
        tail_low, tail_high = sd_column(shapes, fx(tail_x), in_bottom, in_top)
    shapes.add(LI, tail_x - CUT / 2, tail_low, flip(tail_x) + CUT / 2, tail_high)
    shapes.add(LI, CENTRE - CUT / 2, tail_high - 0.1, CENTRE + CUT / 2, drain_y)

    # gates to the bitline trunks on metal 1, dummies to vss on li
    for fx in (same, flip):
        in_pad_x = in_gate + in_l / 2
        dummy_pad_x = dummy_gate + in_l / 2
        poly_contact(shapes, fx(in_pad_x), in_pad_y, along_x=False)
        poly_contact(shapes, fx(dummy_pad_x), in_pad_y, along_x=False)
        shapes.side(NPC, fx, dummy_pad_x - CUT / 2 - 0.1, in_pad_y - CUT / 2 - 0.1,
                    in_pad_x + CUT / 2 + 0.1, in_pad_y + CUT / 2 + 0.1)
        cut(shapes, MCON, fx(in_pad_x), in_pad_y)
        shapes.side(MET1, fx, bl_x - 0.16, in_pad_y - 0.13, in_pad_x + CUT / 2 + 0.06, in_pad_y + 0.13)
        via(shapes, fx(bl_x), in_pad_y)
        trunk(shapes, fx(bl_x), t, in_pad_y - 0.16)
        shapes.side(LI, fx, in_dummy - CUT / 2, in_pad_y - CUT / 2 - 0.09, dummy_pad_x + CUT / 2, in_pad_y + CUT / 2 + 0.09)
        shapes.side(LI, fx, in_dummy - CUT / 2, in_top - 0.3, in_dummy + CUT / 2, rail)

    # cross-coupled pair, NMOS over PMOS, one gate poly for both
    latch_gate = outer + SD
    latch_dummy = frame["latch_dummy"]
    latch_dummy_gate = outer - SD - latch_l
    for fx in (same, flip):
        for top, bottom_y in ((nl_top, nl_bottom), (pl_top, pl_bottom)):
            shapes.side(DIFF, fx, latch_dummy - SD, bottom_y, inner + SD, top)
            for x in (latch_dummy, outer, inner):
                sd_column(shapes, fx(x), bottom_y, top)
        shapes.side(POLY, fx, latch_gate, pl_bottom - 0.13, latch_gate + latch_l, nl_top + 0.13)

    # NMOS latch dummies, on the input dummies' poly and vss
    jog_bottom = reset_top + 0.34
    jog_top = jog_bottom + 0.15
    for fx in (same, flip):
        shapes.side(POLY, fx, latch_dummy_gate, nl_bottom - 0.13, outer - SD, in_bottom)
        shapes.side(LI, fx, in_dummy - CUT / 2, nl_top - 0.2, latch_dummy + CUT / 2, in_bottom + 0.2)

    # PMOS latch dummies, every terminal on vdd, gate through the reset dummy
    tie_y = (pl_top + pl_bottom) / 2
    for fx in (same, flip):
        shapes.side(POLY, fx, latch_dummy_gate, jog_bottom, outer - SD, pl_top + 0.13)
        for x in (latch_dummy, outer):
            cut(shapes, MCON, fx(x), tie_y)
        shapes.side(MET1, fx, latch_dummy - 0.115, tie_y - 0.145, outer + 0.115, tie_y + 0.145)

    # The inner nodes reach the latch source on li and the resets on metal 1,
    # which passes outside the latch dummies.
    link_y = (in_bottom + nl_top) / 2
    land_y = reset_top + 0.35
    for fx in (same, flip):
        shapes.side(LI, fx, outer - CUT / 2, in_bottom + 0.3, outer + CUT / 2, nl_top - 0.3)
        cut(shapes, MCON, fx(outer), link_y)
        shapes.side(MET1, fx, route_x - 0.115, link_y - 0.145, outer + 0.115, link_y + 0.145)
        shapes.side(MET1, fx, route_x - 0.115, land_y - 0.145, route_x + 0.115, link_y + 0.145)
        cut(shapes, MCON, fx(route_x), land_y)
        shapes.side(LI, fx, route_x - CUT / 2, land_y - CUT / 2, reset_x + CUT / 2, land_y + CUT / 2)
        shapes.side(LI, fx, reset_x - CUT / 2, reset_bottom + 0.1, reset_x + CUT / 2, land_y)

    # outn and outp run down the inner columns to the resets
    for fx in (same, flip):
        shapes.side(LI, fx, inner - CUT / 2, reset_bottom + 0.05, inner + CUT / 2, nl_top)

    # Cross-over between the latch rows. The two wires are the same shape,
    # one turned up and one turned down, because exact mirror images would
    # have to meet on the centre line.
    gap_y = pl_top + 0.475
    shift = 0.22
    for fx, turn in ((same, 1), (flip, -1)):
        reach = (0.10, 0.08) if fx is same else (0.08, 0.10)
        poly_contact(shapes, fx(outer), gap_y, li_low=reach[0], li_high=reach[1])
        shapes.side(POLY, fx, outer, gap_y - 0.135, latch_gate + latch_l, gap_y + 0.135)
        cut(shapes, MCON, fx(outer), gap_y)
        wire_y = gap_y + turn * shift
        shapes.side(MET1, fx, outer - 0.115, min(gap_y, wire_y) - 0.145,
                    outer + 0.115, max(gap_y, wire_y) + 0.145)
        shapes.side(MET1, fx, outer - 0.115, wire_y - 0.145,
                    flip(inner) + 0.115, wire_y + 0.145)
        cut(shapes, MCON, fx(flip(inner)), wire_y)

    # resets, gates on one se poly bar, dummy gate to vdd below the row
    reset_gate = outer - SD - RESET_L
    reset_dummy = frame["reset_dummy"]
    reset_dummy_gate = reset_x - SD - RESET_L
    for fx in (same, flip):
        shapes.side(DIFF, fx, reset_dummy - SD - 0.005, reset_bottom, inner + SD + 0.005, reset_top)
        for x in (reset_dummy, reset_x, outer, inner):
            sd_column(shapes, fx(x), reset_bottom, reset_top)
        for gate in (reset_gate, latch_gate):
            shapes.side(POLY, fx, gate, bar_top, gate + RESET_L, reset_top + 0.13)
        shapes.side(LI, fx, outer - CUT / 2, ntap_top - 0.205, outer + CUT / 2, pl_bottom + 0.3)

        shapes.side(POLY, fx, reset_dummy_gate, se_pad_y, reset_dummy_gate + RESET_L, jog_top)
        shapes.side(POLY, fx, reset_dummy_gate, jog_bottom, outer - SD, jog_top)
        pad_x = reset_dummy_gate + RESET_L / 2
        poly_contact(shapes, fx(pad_x), se_pad_y, along_x=False)
        shapes.side(LI, fx, reset_dummy - CUT / 2, se_pad_y - CUT / 2 - 0.09, pad_x + CUT / 2, se_pad_y + CUT / 2 + 0.09)
        shapes.side(LI, fx, reset_dummy - CUT / 2, ntap_top - 0.205, reset_dummy + CUT / 2, reset_top - 0.1)
    shapes.add(POLY, reset_gate, bar_top - 0.15, flip(reset_gate), bar_top)
    poly_contact(shapes, CENTRE, se_pad_y)
    stack(shapes, CENTRE, se_pad_y)
    trunk(shapes, CENTRE, se_y + 0.16, se_pad_y - 0.16, width=DATA_WIDTH)

    # outputs leave on metal 2 under the bitline trunks
    out_y = (reset_top + reset_bottom) / 2
    for fx, net in ((same, "outn"), (flip, "outp")):
        cut(shapes, MCON, fx(inner), out_y)
        shapes.side(MET1, fx, bl_x - 0.16, out_y - 0.13, inner + CUT / 2 + 0.06, out_y + 0.13)
        via(shapes, fx(bl_x), out_y)
        trunk(shapes, fx(bl_x), out_y + 0.16, bottom)
        shapes.text(net, MET2_LABEL, fx(bl_x), bottom + 0.2)

    # n-tap and vdd rail
    rail = tap_row(shapes, ntap_top)
    rail_vias(shapes, "vdd", rail)
    rail_trunks(shapes, "vdd", t, bottom)
    return bottom


# ------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------
def strap_centre(word):
    middle = (STRAP_BOTTOM + STRAP_TOP) / 2
    if word % 2:
        return (word + 1) * HEIGHT - middle
    return word * HEIGHT + middle


def draw_bitcell(sizes):
    import gdstk

    shapes = bitcell_shapes(sizes, alone=True)
    shapes.text("wl", MET1_LABEL, CENTRE, strap_centre(0))
    for name, x in TRUNKS.items():
        shapes.text(net_of(name), MET2_LABEL, x, HEIGHT / 2)
    cell = fill(gdstk.Cell("rowsieve_bitcell"), shapes)
    return cell, [cell]


def draw_array(sizes, name="rowsieve_array"):
    import gdstk

    bitcell = fill(gdstk.Cell("rowsieve_bitcell"), bitcell_shapes(sizes))
    top = gdstk.Cell(name)

    # Odd cells are mirrored about their lower edge, so every pair shares
    # its bitline contacts at the pair's edges and its supply contacts inside.
    for word in range(WORDS):
        if word % 2:
            top.add(gdstk.Reference(bitcell, (0, (word + 1) * HEIGHT), x_reflection=True))
        else:
            top.add(gdstk.Reference(bitcell, (0, word * HEIGHT)))

    shapes = Shapes()
    for net, x in TRUNKS.items():
        trunk(shapes, x, WORDS * HEIGHT + TRUNK_OVERHANG, -TRUNK_OVERHANG)
        shapes.text(net_of(net), MET2_LABEL, x, WORDS * HEIGHT / 2)
    for word in range(WORDS):
        shapes.text(f"wl{word}", MET1_LABEL, CENTRE, strap_centre(word))
    fill(top, shapes)
    return top, [top, bitcell]


def draw_periphery(cell, sizes):
    """Precharge, write driver and sense amplifier from y = 0 down; returns the block tops."""
    shapes = Shapes()
    tops = {"precharge": 0.0}
    tops["write_driver"] = add_precharge(shapes, tops["precharge"])
    tops["sense_amp"] = add_write_driver(shapes, tops["write_driver"])
    tops["bottom"] = add_sense_amp(shapes, tops["sense_amp"], sizes)

    # trunks through the blocks that do not use them
    rail_trunks(shapes, "vss", tops["precharge"], tops["write_driver"])
    rail_trunks(shapes, "vdd", tops["write_driver"], tops["sense_amp"])
    for net, x in WRITE_DATA.items():
        trunk(shapes, x, tops["sense_amp"], tops["bottom"], width=DATA_WIDTH)
        shapes.text(net, MET2_LABEL, x, tops["bottom"] + 0.2)
    fill(cell, shapes)
    return tops


def draw_column(sizes):
    top, cells = draw_array(sizes, name="rowsieve_column")
    tops = draw_periphery(top, sizes)
    return top, cells, tops


# ------------------------------------------------------------------------
# picture
# ------------------------------------------------------------------------
PICTURE_LAYERS = [
    ("nwell",  NWELL, "#d9d2a0", None),
    ("diff",   DIFF,  "#4a9a4a", None),
    ("tap",    TAP,   "#2f6f8f", None),
    ("poly",   POLY,  "#c0392b", None),
    ("li",     LI,    "#8e44ad", None),
    ("met1",   MET1,  "#2e86c1", None),
    ("met2",   MET2,  "#e0a030", "//"),
    ("licon",  LICON, "#000000", None),
]


def draw_view(axes, flat, low, high, title, labels=True):
    from matplotlib.patches import Polygon

    for _, (layer, datatype), colour, hatch in PICTURE_LAYERS:
        style = {"facecolor": "none" if hatch else colour, "edgecolor": colour,
                 "hatch": hatch, "alpha": 0.45, "linewidth": 0.4}
        for polygon in flat.get_polygons(layer=layer, datatype=datatype):
            points = polygon.points
            if points[:, 1].max() > low and points[:, 1].min() < high:
                axes.add_patch(Polygon(points, closed=True, **style))
    if labels:
        for text in flat.labels:
            if low <= text.origin[1] <= high:
                axes.annotate(text.text, text.origin, fontsize=5, ha="center", va="center")
    axes.set_xlim(-0.3, PITCH + 0.3)
    axes.set_ylim(low, high)
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=7)
    axes.tick_params(labelsize=6)


def save_picture(figure, axes, path, extra=()):
    """x labels, the layer legend below the views, then the PNG."""
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    for axis in axes:
        axis.set_xlabel("x (um)", fontsize=7)
    handles = [Patch(label=name, facecolor="none" if hatch else colour, edgecolor=colour, hatch=hatch, alpha=0.45)
               for name, _, colour, hatch in PICTURE_LAYERS]
    handles += list(extra)
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=6, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------
def main():
    import gdstk

    parser = argparse.ArgumentParser(description="Draw the rowsieve critical column.")
    parser.add_argument("--cell", default="rowsieve_column",
                        choices=["rowsieve_column", "rowsieve_bitcell", "array"])
    args = parser.parse_args()

    sizes = read_sizes()
    tops = None
    if args.cell == "rowsieve_bitcell":
        top, cells = draw_bitcell(sizes)
    elif args.cell == "array":
        top, cells = draw_array(sizes)
    else:
        top, cells, tops = draw_column(sizes)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / f"{top.name}.gds"
    library.write_gds(path)

    width, height = extent(top)
    print(f"wrote {path.relative_to(ROOT)} (top cell {top.name})")
    print(f"bounding box {width:.3f} x {height:.3f} um = {width * height:.1f} um2")
    if tops:
        print(f"array from y = 0 to {WORDS * HEIGHT:.2f} um, cell height {HEIGHT:.2f} um")
        for name in ("precharge", "write_driver", "sense_amp"):
            print(f"{name.replace('_', ' '):<13s} top at y = {tops[name]:8.3f} um")
        print(f"{'bottom':<13s}        y = {tops['bottom']:8.3f} um")
    for corner, temp in [("typical", 27), ("high", 125), ("low", -40)]:
        print(f"wordline strap {corner:<7s} {temp:>4d} C: {wordline_ohms(corner, temp):.2f} Ohm a column "
              f"on the kit's res_generic_m1, tap to poly {wordline_tap_ohms(corner):.0f} Ohm a cell")


if __name__ == "__main__":
    main()
