#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rowsieve_data_io.py  one bit's data path at the column pitch
# ------------------------------------------------------------------------

import argparse
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
PICTURE = ROOT / "doc" / "data_io_layout.png"

BITS = 16


def load_column():
    spec = importlib.util.spec_from_file_location("rowsieve_column_layout", Path(__file__).with_name("rowsieve_column.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


column = load_column()
PITCH = column.PITCH
CUT = column.CUT
DIFF, POLY, LI, MCON, MET1, MET2 = column.DIFF, column.POLY, column.LI, column.MCON, column.MET1, column.MET2
NWELL, NSDM, PSDM = column.NWELL, column.NSDM, column.PSDM
LI_LABEL = (67, 5)

# ------------------------------------------------------------------------
# drawing rules (um)
# ------------------------------------------------------------------------
GATE      = 0.15
SPAN      = 0.20          # contact centre to gate edge
STEP      = 2 * SPAN + GATE
END       = CUT / 2 + 0.04
TAP_CLEAR = 0.34          # diffusion to tap row
PAD_CLEAR = 0.36          # diffusion edge to gate pad centre
LEVEL     = 0.64          # between two pad levels of one gap
WIRE      = 0.14          # local metal-2 trunks
MUX_SPAN  = 0.27          # mux contacts, clear of the pads on both sides

# Contacts sit 0.20 from the gates rather than the minimum 0.14, so that
# where a device meets a wider one on a shared contact the wider diffusion
# can stop 0.075 short of the narrower gate's end cap.

# ------------------------------------------------------------------------
# interface with the column above (um)
# ------------------------------------------------------------------------
TOP_PORTS = {"outn": column.TRUNKS["bl"], "wdb": column.WRITE_DATA["wdb"],
             "wd": column.WRITE_DATA["wd"], "outp": column.TRUNKS["blb"]}
TOP_WIDTH = {"outn": column.TRUNK_WIDTH, "outp": column.TRUNK_WIDTH,
             "wdb": column.DATA_WIDTH, "wd": column.DATA_WIDTH}

# The supply trunks run at the cell's sides, clear of the column's bitline
# shields, so the middle tracks stay free for the data path's own nets.
VSS_X = 0.18
VDD_X = PITCH - VSS_X
TRACK = {"wdb": 0.55, "din": 1.10, "q": 1.75, "din_b": 2.25, "mux": 2.85, "wd": 4.05}

# The latch nets are the slow part of a read, at 20 to 25 ps a femtofarad
# on set, data and data_b at ss_cold. So set, reset and data drop straight
# onto the next row on li, through gaps in the tap rows, and wd and wdb
# step out of the latch's columns below the inverters.
PAD_ROOM = 0.735          # tap row to a diffusion with a gate pad between
SET_PFET = 0.64           # set and reset inverters' pfets


def top_ports(bits=1):
    """x of outn, wdb, wd and outp where they leave the top edge of each data path."""
    return {f"{net}{bit}" if bits > 1 else net: bit * PITCH + x
            for bit in range(bits) for net, x in TOP_PORTS.items()}


def column_bottom_ports(sizes=None):
    """x of the column's outn, wdb, wd and outp labels at its bottom edge."""
    top, _, tops = column.draw_column(sizes or column.read_sizes())
    found = {}
    for label in top.labels:
        x, y = label.origin
        if (label.layer, label.texttype) == column.MET2_LABEL and abs(y - tops["bottom"] - 0.2) < 1e-6:
            found[label.text] = round(x, 3)
    missing = set(TOP_PORTS) - set(found)
    if missing:
        raise RuntimeError(f"the column has no {', '.join(sorted(missing))} at its bottom edge")
    return {net: found[net] for net in TOP_PORTS}


# ------------------------------------------------------------------------
# pieces
# ------------------------------------------------------------------------
def strip(shapes, edge, sign, nodes, widths):
    """Devices in a row from edge (the gap side) away by sign.

    nodes are (x, contacted) from left to right and widths the devices
    between them. Each gate gets a 0.13 end cap on both sides; returns the
    gates' left edges.
    """
    gates = []
    for (left, _), (right, _), width in zip(nodes, nodes[1:], widths):
        far = edge + sign * width
        shapes.add(DIFF, left - END, edge, right + END, far)
        gate = (left + right - GATE) / 2
        shapes.add(POLY, gate, edge - sign * 0.13, gate + GATE, far + sign * 0.13)
        gates.append(gate)
    for index, (x, contacted) in enumerate(nodes):
        if contacted:
            width = max(widths[i] for i in (index - 1, index) if 0 <= i < len(widths))
            low, high = sorted((edge, edge + sign * width))
            column.sd_column(shapes, x, low, high)
    return gates


def pad(shapes, gate, edge, y, x=None):
    """Gate poly from its strip's edge to a contact pad at (x, y)."""
    x = gate + GATE / 2 if x is None else x
    shapes.add(POLY, gate, edge, gate + GATE, y)
    shapes.add(POLY, min(gate, x - 0.135), y - 0.165, max(gate + GATE, x + 0.135), y + 0.165)
    column.poly_contact(shapes, x, y, along_x=False)
    return x


def li_bar(shapes, x, y0, y1):
    shapes.add(LI, x - CUT / 2, y0, x + CUT / 2, y1)


def li_run(shapes, x0, x1, y):
    shapes.add(LI, min(x0, x1) - CUT / 2, y - CUT / 2, max(x0, x1) + CUT / 2, y + CUT / 2)


def wire(shapes, x0, x1, y):
    """Metal 1 between two mcon or via centres, 0.06 past an mcon at either end."""
    shapes.add(MET1, min(x0, x1) - 0.145, y - 0.115, max(x0, x1) + 0.145, y + 0.115)


def mcon(shapes, x, y):
    column.cut(shapes, MCON, x, y)


def trunk(shapes, x, y0, y1, width=WIRE):
    shapes.add(MET2, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def rail(shapes, y_top, net, gaps=()):
    """Tap row with its rail across the whole pitch; returns the rail's centre.

    The row's li is broken at each x of gaps, where an li wire crosses it.
    """
    x0, x1 = 0.40, PITCH - 0.40
    y = y_top - column.TAP_HEIGHT / 2
    shapes.add(column.TAP, x0, y_top - column.TAP_HEIGHT, x1, y_top)
    edges = [x0 + 0.04]
    for x in sorted(gaps):
        edges += [x - CUT / 2 - 0.17, x + CUT / 2 + 0.17]
    edges.append(x1 - 0.04)
    for low, high in zip(edges[::2], edges[1::2]):
        shapes.add(LI, low, y - CUT / 2, high, y + CUT / 2)
        for x in column.cut_positions(low + 0.08, high - 0.08, CUT, column.CUT_SPACE):
            column.cut(shapes, column.LICON, x, y)
        for x in column.cut_positions(low + 0.16, high - 0.16, CUT, column.MCON_SPACE):
            mcon(shapes, x, y)
    shapes.add(MET1, 0, y - 0.135, PITCH, y + 0.135)
    column.via(shapes, VSS_X if net == "vss" else VDD_X, y)
    return y


def nodes(xs, open_nodes=()):
    return [(x, index not in open_nodes) for index, x in enumerate(xs)]



def bridge(shapes, gates, edge_a, edge_b):
    """Gate poly across the gap, for a gate common to both rows."""
    for gate in gates:
        shapes.add(POLY, gate, edge_a, gate + GATE, edge_b)


# ------------------------------------------------------------------------
# data path, drawn from y = 0 (the column's bottom edge) down
# ------------------------------------------------------------------------
def draw_shapes():
    """Shapes of one data path and its bottom y."""
    shapes = column.Shapes()
    rails = {"vss": [], "vdd": []}
    bands = [(0.0, PSDM)]    # implant from each y down to the next
    wells = []

    def tap_bottom(rail_y):
        return rail_y - 0.205

    # ------------------------------------------------------------------
    # output set and reset inverters, nfets above
    # ------------------------------------------------------------------
    # Each inverter's pad sits over its source, and its drain runs on down
    # through the tap row to its gate in the NOR latch.
    set_x, reset_x = 1.475, column.flip(1.475)
    rails["vss"].append(rail(shapes, -0.25, "vss"))
    y = tap_bottom(rails["vss"][-1])
    n_top = y - TAP_CLEAR
    n_edge = n_top - 0.84
    pad_y = n_edge - PAD_CLEAR
    p_edge = pad_y - PAD_CLEAR
    p_far = p_edge - SET_PFET
    jog_y = (p_edge + p_far) / 2
    bands += [((y + n_top) / 2, NSDM), ((n_edge + p_edge) / 2, PSDM)]
    well_top = (n_edge + p_edge) / 2
    for net, drain, sign in (("outn", set_x, 1), ("outp", reset_x, -1)):
        source = drain - sign * STEP
        pair = nodes(sorted([source, drain]))
        gate, = strip(shapes, n_edge, 1, pair, [0.84])
        strip(shapes, p_edge, -1, pair, [SET_PFET])
        bridge(shapes, [gate], p_edge, n_edge)
        pad(shapes, gate, n_edge, pad_y, source)
        mcon(shapes, source, pad_y)
        wire(shapes, source, TOP_PORTS[net], pad_y)
        column.via(shapes, TOP_PORTS[net], pad_y)
        trunk(shapes, TOP_PORTS[net], 0, -0.14, TOP_WIDTH[net])
        trunk(shapes, TOP_PORTS[net], -0.10, pad_y)
        li_bar(shapes, source, n_edge + 0.2, rails["vss"][-1])
        li_bar(shapes, source, p_far + 0.2, p_far - TAP_CLEAR - 0.205)
        li_bar(shapes, drain, p_far + 0.2, n_edge + 0.2)

    # wd and wdb leave the latch's columns here
    for net in ("wdb", "wd"):
        top, below = TOP_PORTS[net], TRACK[net]
        trunk(shapes, top, 0, -0.14, TOP_WIDTH[net])
        trunk(shapes, top, -0.10, jog_y)
        shapes.add(MET2, min(top, below) - WIRE / 2, jog_y - WIRE / 2, max(top, below) + WIRE / 2, jog_y + WIRE / 2)

    rails["vdd"].append(rail(shapes, p_far - TAP_CLEAR, "vdd", (set_x, reset_x)))
    bands.append(((p_far + p_far - TAP_CLEAR) / 2, NSDM))
    y = tap_bottom(rails["vdd"][-1])

    # ------------------------------------------------------------------
    # NOR latch, pfets above
    # ------------------------------------------------------------------
    # set and reset take their pads above the pfets. data_b crosses the gap
    # on li at level A and data at level C, and data goes on down to the
    # buffer through the next tap row.
    p_top = y - PAD_ROOM
    top_pad_y = p_top + PAD_CLEAR
    p_edge = p_top - 1.68
    level_a = p_edge - PAD_CLEAR
    level_c = level_a - LEVEL
    n_edge = level_c - PAD_CLEAR
    n_far = n_edge - 0.84
    bands += [((y + p_top) / 2, PSDM), ((p_edge + n_edge) / 2, NSDM)]
    wells.append((well_top, (p_edge + n_edge) / 2))
    xs = [1.20, 1.75, 2.30, 2.85, 3.40]
    gates = strip(shapes, p_edge, 1, nodes(xs, (1, 3)), [1.68] * 4)
    strip(shapes, n_edge, -1, nodes(xs), [0.84, 0.42, 0.42, 0.84])
    bridge(shapes, gates, n_edge, p_edge)
    set_gate, data_gate, data_b_gate, reset_gate = gates
    vss_y = n_far - TAP_CLEAR - 0.205
    li_bar(shapes, xs[2], p_top - 0.2, rails["vdd"][-1])
    for x in (xs[0], xs[2], xs[4]):
        li_bar(shapes, x, n_edge - 0.2, vss_y)

    for gate, x in ((set_gate, set_x), (reset_gate, reset_x)):
        shapes.add(POLY, gate, p_top, gate + GATE, top_pad_y)
        column.poly_contact(shapes, x, top_pad_y, along_x=False)
        li_bar(shapes, x, jog_y, top_pad_y)

    # data_b, both drains to its gate at level A
    li_bar(shapes, xs[0], p_edge + 0.2, level_a)
    li_bar(shapes, xs[1], n_edge - 0.2, level_a)
    data_b_pad = pad(shapes, data_b_gate, n_edge, level_a)
    li_run(shapes, xs[0], data_b_pad, level_a)
    shapes.text("data_b", LI_LABEL, (xs[0] + data_b_pad) / 2, level_a)

    # data, both drains to its gate at level C
    data_x = xs[3]
    li_bar(shapes, xs[4], p_edge + 0.2, level_c)
    li_bar(shapes, data_x, n_edge - 0.2, level_c)
    data_top = n_edge - 0.2
    data_pad = pad(shapes, data_gate, p_edge, level_c, xs[1] + 0.375)
    li_run(shapes, data_pad, xs[4], level_c)
    shapes.text("data", LI_LABEL, data_x, level_c)

    rails["vss"].append(rail(shapes, n_far - TAP_CLEAR, "vss", (data_x,)))
    bands.append(((n_far + n_far - TAP_CLEAR) / 2, PSDM))
    y = tap_bottom(rails["vss"][-1])

    # ------------------------------------------------------------------
    # dout buffer, nfets above
    # ------------------------------------------------------------------
    # The first stage's pad sits above the nfets, where data arrives. The
    # pfet finger that has no nfet beside it reaches the common qpre pad
    # through a poly bar in the gap, under the q strap.
    n_top = y - PAD_ROOM
    n_edge = n_top - 2.0
    level = n_edge - PAD_CLEAR
    p_edge = level - PAD_CLEAR
    p_far = p_edge - 2.0
    bands += [((y + n_top) / 2, NSDM), ((n_edge + p_edge) / 2, PSDM)]
    well_top = (n_edge + p_edge) / 2
    xs = [1.20, 1.75, 2.30, 2.85]
    q_x, qpre_x = xs[1], xs[3]
    strip(shapes, n_edge, 1, nodes(xs[1:]), [2.0, 0.84])
    finger, output_gate, first_gate = strip(shapes, p_edge, -1, nodes(xs), [2.0, 2.0, 1.68])
    bridge(shapes, [output_gate, first_gate], p_edge, n_edge)
    li_bar(shapes, xs[2], n_top - 0.2, rails["vss"][-1])
    vdd_y = p_far - TAP_CLEAR - 0.205
    for x in (xs[0], xs[2]):
        li_bar(shapes, x, p_far + 0.2, vdd_y)
    li_bar(shapes, q_x, p_far + 0.2, n_edge + 0.2)
    li_bar(shapes, qpre_x, p_edge - 0.2, n_edge + 0.2)

    first_pad = xs[2] + 0.34
    first_pad_y = n_top + PAD_CLEAR
    shapes.add(POLY, first_gate, n_edge, first_gate + GATE, first_pad_y)
    shapes.add(POLY, first_gate, first_pad_y - 0.165, first_pad + 0.135, first_pad_y + 0.165)
    column.poly_contact(shapes, first_pad, first_pad_y, along_x=False)
    li_bar(shapes, data_x, data_top, first_pad_y)
    shapes.add(LI, first_pad - CUT / 2, first_pad_y - 0.175, data_x + CUT / 2, first_pad_y + 0.175)

    qpre_pad = pad(shapes, output_gate, n_edge, level, q_x + 0.34)
    shapes.add(POLY, finger, p_edge, finger + GATE, level)
    shapes.add(POLY, finger, level - 0.075, qpre_pad, level + 0.075)
    li_run(shapes, qpre_pad, qpre_x, level)

    q_top = p_far + 0.6
    column.stack(shapes, q_x, q_top)

    rails["vdd"].append(rail(shapes, p_far - TAP_CLEAR, "vdd"))
    bands.append(((p_far + p_far - TAP_CLEAR) / 2, NSDM))
    y = tap_bottom(rails["vdd"][-1])

    # ------------------------------------------------------------------
    # write data NORs and the forward inverter, pfets above
    # ------------------------------------------------------------------
    # The wdb NOR and the forward inverter share one strip, so the two din
    # gates share one pad on a poly bar over their common source. The rdq
    # gates take their pads under the rdq spine. Each NOR's output leaves
    # its nfets one node from its pfets, so it steps across on metal 1.
    p_top = y - TAP_CLEAR
    p_edge = p_top - 1.68
    level = p_edge - PAD_CLEAR
    rdq_y = level - LEVEL
    n_edge = rdq_y - PAD_CLEAR
    n_far = n_edge - 0.42
    bands += [((y + p_top) / 2, PSDM), ((p_edge + n_edge) / 2, NSDM)]
    wells.append((well_top, (p_edge + n_edge) / 2))
    left = [TRACK["wdb"] + index * STEP for index in range(4)]
    right = [TRACK["wd"] - (2 - index) * STEP for index in range(3)]
    wdb_x, din_b_x, wd_x = left[0], left[3], right[2]
    rdq_gate, *din_gates = strip(shapes, p_edge, 1, nodes(left, (1,)), [1.68, 1.68, 0.84])
    strip(shapes, n_edge, -1, nodes(left), [0.42] * 3)
    rdq_b_gate, din_b_gate = strip(shapes, p_edge, 1, nodes(right, (1,)), [1.68, 1.68])
    strip(shapes, n_edge, -1, nodes(right), [0.42] * 2)
    bridge(shapes, [rdq_gate, *din_gates, rdq_b_gate, din_b_gate], n_edge, p_edge)
    vss_y = n_far - TAP_CLEAR - 0.205
    for x in (left[2], right[0]):
        li_bar(shapes, x, p_top - 0.2, rails["vdd"][-1])
    for x in (left[0], left[2], right[0], right[2]):
        li_bar(shapes, x, n_far + 0.2, vss_y)
    li_bar(shapes, din_b_x, n_far + 0.2, p_edge + 0.2)

    din_pad = left[2]
    shapes.add(POLY, din_gates[0], level - 0.165, din_gates[1] + GATE, level + 0.165)
    column.poly_contact(shapes, din_pad, level, along_x=False)
    li_run(shapes, TRACK["din"], din_pad, level)
    column.stack(shapes, TRACK["din"], level)
    din_y = level

    din_b_pad = pad(shapes, din_b_gate, n_edge, level)
    li_run(shapes, din_b_x, din_b_pad, level)
    column.stack(shapes, TRACK["din_b"], level)
    din_b_y = level

    for gate in (rdq_gate, rdq_b_gate):
        mcon(shapes, pad(shapes, gate, n_edge, rdq_y), rdq_y)
    shapes.add(MET1, 0, rdq_y - 0.115, PITCH, rdq_y + 0.115)
    shapes.text("rdq", column.MET1_LABEL, 0.3, rdq_y)

    write_y = (p_edge + p_top) / 2
    n_strip_y = (n_edge + n_far) / 2
    for x, drain in ((wdb_x, left[1]), (wd_x, right[1])):
        column.stack(shapes, x, write_y)
        trunk(shapes, x, n_strip_y, jog_y)
        mcon(shapes, drain, n_strip_y)
        wire(shapes, drain, x, n_strip_y)
        column.via(shapes, x, n_strip_y)

    rails["vss"].append(rail(shapes, n_far - TAP_CLEAR, "vss"))
    bands.append(((n_far + n_far - TAP_CLEAR) / 2, PSDM))
    y = tap_bottom(rails["vss"][-1])

    # ------------------------------------------------------------------
    # din latch, nfets above
    # ------------------------------------------------------------------
    # The rows are offset by two gates, so that the lt and lt_b gates are
    # common to both and take their pads under their spines. din_b has a
    # gate in each row, one on either side of the spines.
    n_top = y - TAP_CLEAR
    n_edge = n_top - 0.42
    n_level = n_edge - PAD_CLEAR
    lt_y = n_level - 0.45
    lt_b_y = lt_y - 0.40
    p_level = lt_b_y - 0.45
    p_edge = p_level - PAD_CLEAR
    p_far = p_edge - 0.42
    bands += [((y + n_top) / 2, NSDM), ((n_edge + p_edge) / 2, PSDM)]
    well_top = (n_edge + p_edge) / 2
    xs = [0.75 + index * STEP / 2 for index in range(9)]
    n_gates = strip(shapes, n_edge, 1, nodes(xs[0:7:2], (1,)), [0.42] * 3)
    p_gates = strip(shapes, p_edge, -1, nodes(xs[2:9:2], (2,)), [0.42] * 3)
    bridge(shapes, n_gates[1:], p_edge, n_edge)
    din_x, mux_p_x, mux_n_x = xs[4], xs[2], xs[6]
    li_bar(shapes, xs[0], n_top - 0.2, rails["vss"][-1])
    li_bar(shapes, xs[8], p_far + 0.2, p_far - TAP_CLEAR - 0.205)
    li_bar(shapes, din_x, p_edge - 0.2, n_edge + 0.2)

    for gate, spine, x in ((n_gates[1], lt_b_y, din_x - 0.34), (n_gates[2], lt_y, din_x + 0.34)):
        pad(shapes, gate, n_edge, spine, x)
        mcon(shapes, x, spine)
    for net, spine in (("lt", lt_y), ("lt_b", lt_b_y)):
        shapes.add(MET1, 0, spine - 0.115, PITCH, spine + 0.115)
        shapes.text(net, column.MET1_LABEL, 0.3, spine)

    n_din_b = pad(shapes, n_gates[0], n_edge, n_level)
    p_din_b = pad(shapes, p_gates[2], p_edge, p_level)
    for x, level in ((n_din_b, n_level), (p_din_b, p_level)):
        mcon(shapes, x, level)
        wire(shapes, x, TRACK["din_b"], level)
        column.via(shapes, TRACK["din_b"], level)
    trunk(shapes, TRACK["din_b"], din_b_y, p_level)

    n_strip_y = (n_edge + n_top) / 2
    p_strip_y = (p_edge + p_far) / 2
    mcon(shapes, din_x, n_strip_y)
    wire(shapes, TRACK["din"], din_x, n_strip_y)
    column.via(shapes, TRACK["din"], n_strip_y)
    trunk(shapes, TRACK["din"], din_y, n_strip_y)
    for x, level in ((mux_n_x, n_strip_y), (mux_p_x, p_strip_y)):
        mcon(shapes, x, level)
        wire(shapes, x, TRACK["mux"], level)
        column.via(shapes, TRACK["mux"], level)
    mux_top = n_strip_y

    rails["vdd"].append(rail(shapes, p_far - TAP_CLEAR, "vdd"))
    bands.append(((p_far + p_far - TAP_CLEAR) / 2, NSDM))
    y = tap_bottom(rails["vdd"][-1])

    # ------------------------------------------------------------------
    # pin and test select, pfets above
    # ------------------------------------------------------------------
    # Every gate has its own pad. The nfet's tsel gate cannot pass the
    # pfet's tsel_b gate above it, so it jogs right under the td strap.
    p_top = y - TAP_CLEAR
    p_edge = p_top - 0.42
    tsel_y = p_edge - PAD_CLEAR
    tsel_b_y = tsel_y - LEVEL
    jog_y = tsel_b_y - 0.45
    n_edge = jog_y - 0.20
    n_far = n_edge - 0.42
    bands += [((y + p_top) / 2, PSDM), ((p_edge + n_edge) / 2, NSDM)]
    wells.append((well_top, (p_edge + n_edge) / 2))
    d_x = TRACK["mux"] - 2 * MUX_SPAN - GATE
    td_x = TRACK["mux"] + 2 * MUX_SPAN + GATE
    xs = [d_x, TRACK["mux"], td_x]
    p_gates = strip(shapes, p_edge, 1, nodes(xs), [0.42, 0.42])
    n_gates = strip(shapes, n_edge, -1, nodes(xs), [0.42, 0.42])
    for x in xs:
        li_bar(shapes, x, n_edge - 0.2, p_edge + 0.2)
    pads = [(pad(shapes, p_gates[0], p_edge, tsel_y), tsel_y),
            (pad(shapes, n_gates[0], n_edge, tsel_b_y), tsel_b_y),
            (pad(shapes, p_gates[1], p_edge, tsel_b_y), tsel_b_y)]
    jog_x = td_x + 0.34
    shapes.add(POLY, n_gates[1], n_edge, n_gates[1] + GATE, jog_y + 0.075)
    shapes.add(POLY, n_gates[1], jog_y - 0.075, jog_x + 0.075, jog_y + 0.075)
    shapes.add(POLY, jog_x - 0.075, jog_y - 0.075, jog_x + 0.075, tsel_y)
    column.poly_contact(shapes, jog_x, tsel_y, along_x=False)
    pads.append((jog_x, tsel_y))
    for x, spine in pads:
        mcon(shapes, x, spine)
    for net, spine in (("tsel", tsel_y), ("tsel_b", tsel_b_y)):
        shapes.add(MET1, 0, spine - 0.115, PITCH, spine + 0.115)
        shapes.text(net, column.MET1_LABEL, 0.3, spine)

    mux_y = (p_edge + p_top) / 2
    column.stack(shapes, TRACK["mux"], mux_y)
    trunk(shapes, TRACK["mux"], mux_top, mux_y)
    pin_y = (n_edge + n_far) / 2
    for x in (d_x, td_x):
        column.stack(shapes, x, pin_y)

    rails["vss"].append(rail(shapes, n_far - TAP_CLEAR, "vss"))
    bands.append(((n_far + n_far - TAP_CLEAR) / 2, PSDM))
    bottom = tap_bottom(rails["vss"][-1]) - 0.20

    # ------------------------------------------------------------------
    # pins, supplies, implants and wells
    # ------------------------------------------------------------------
    for net, x in (("d", d_x), ("td", td_x), ("q", TRACK["q"])):
        trunk(shapes, x, q_top if net == "q" else pin_y, bottom)
        shapes.text(net, column.MET2_LABEL, x, bottom + 0.2)
    for net, x in TOP_PORTS.items():
        shapes.text(net, column.MET2_LABEL, x, -0.05)
    trunk(shapes, VSS_X, rails["vss"][0], rails["vss"][-1])
    trunk(shapes, VDD_X, rails["vdd"][0], rails["vdd"][-1])
    shapes.text("vss", column.MET1_LABEL, PITCH / 2, rails["vss"][0])
    shapes.text("vdd", column.MET1_LABEL, PITCH / 2, rails["vdd"][0])

    for (top, layer), (low, _) in zip(bands, bands[1:] + [(bottom, None)]):
        shapes.add(layer, 0, top, PITCH, low)
    for top, low in wells:
        shapes.add(NWELL, 0, top, PITCH, low)
    return shapes, bottom


# ------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------
def draw_data_io():
    import gdstk

    shapes, _ = draw_shapes()
    return column.fill(gdstk.Cell("rowsieve_data_io"), shapes)


def draw_data_path(data_io):
    """Sixteen data paths side by side at the column pitch, as the macro places them."""
    import gdstk

    row = gdstk.Cell("rowsieve_data_path")
    shapes = column.Shapes()
    for bit in range(BITS):
        row.add(gdstk.Reference(data_io, (bit * PITCH, 0)))
        for label in data_io.labels:
            x, y = label.origin
            layer = (label.layer, label.texttype)
            if label.text in ("d", "td", "q", *TOP_PORTS):
                shapes.text(f"{label.text}{bit}", layer, bit * PITCH + x, y)
            elif bit == 0 and label.text not in ("data", "data_b"):
                shapes.text(label.text, layer, x, y)
    column.fill(row, shapes)
    return row


# ------------------------------------------------------------------------
# picture
# ------------------------------------------------------------------------
def draw_picture(data_io, row, path=PICTURE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    flat = data_io.copy("rowsieve_data_io_flat").flatten()
    (_, bottom), _ = flat.bounding_box()
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 7.6), dpi=100, gridspec_kw={"width_ratios": [1, 2.1]})
    column.draw_view(axes[0], flat, bottom - 0.3, 0.3, "one data path")
    axes[0].set_ylabel("y (um)", fontsize=7)

    three = row.copy("rowsieve_data_path_flat").flatten()
    column.draw_view(axes[1], three, bottom - 0.3, 0.3, "bits 0 to 2 of the 16", labels=False)
    axes[1].set_xlim(-0.3, 3 * PITCH + 0.3)
    column.save_picture(figure, axes, path)


# ------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------
def main():
    import gdstk

    parser = argparse.ArgumentParser(description="Draw the rowsieve data path, one bit and sixteen.")
    parser.add_argument("--png", action="store_true", help=f"also write {PICTURE.relative_to(ROOT)}")
    args = parser.parse_args()

    data_io = draw_data_io()
    row = draw_data_path(data_io)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(data_io, row)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / "rowsieve_data_io.gds"
    library.write_gds(path)

    width, height = column.extent(data_io)
    row_width, row_height = column.extent(row)
    print(f"wrote {path.relative_to(ROOT)} (top cells rowsieve_data_io and rowsieve_data_path)")
    print(f"rowsieve_data_io   {width:.3f} x {height:.3f} um = {width * height:.1f} um2")
    print(f"rowsieve_data_path {row_width:.3f} x {row_height:.3f} um = {row_width * row_height:.1f} um2")
    if args.png:
        draw_picture(data_io, row)
        print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
