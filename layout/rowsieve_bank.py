#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rowsieve_bank.py  sixteen drawn columns side by side
# ------------------------------------------------------------------------

import argparse
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
PICTURE = ROOT / "doc" / "column_layout.png"

BITS = 16


def load_column():
    spec = importlib.util.spec_from_file_location("rowsieve_column_layout", Path(__file__).with_name("rowsieve_column.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


column = load_column()
PITCH = column.PITCH
CENTRE = column.CENTRE
WORDS = column.WORDS

MET1_RESISTOR = (68, 13)

# A short piece of strap at every column edge is marked as the kit's
# metal-1 resistor, so the extraction keeps one wordline node a column.
# Magic leaves a marked body's capacitance on a floating node of its own,
# so the pieces are kept short: marking whole straps would float about
# 0.85 fF a column, 40% of a row's load, while the strap's own 38 Ohm
# across the row against a 33 fF row moves the far end by about 1 ps.
RESISTOR_LENGTH = 0.4
PORT_CLEAR = 0.15

# Columns are stepped, every one drawn the same way up, with a vss shield
# on metal 2 along every column edge between bl of column k and blb of
# column k - 1, which otherwise face each other across 0.8 um (2.1 fF). At
# ss_cold the bank bench gave an inner column 351 mV with its neighbours
# alike against 437 mV alternating when unshielded, and 365 against 370 mV
# shielded, and the macro's worst read rose from 524 to 544 mV. Mirrored
# columns would face bl to bl and only move the worse case to alternating
# data.
SHIELD_WIDTH = 0.14


# ------------------------------------------------------------------------
# wordline resistors
# ------------------------------------------------------------------------
def strap_pieces():
    """(bit, x0, x1) of the marked piece before column bit: the first one
    next to the decoder end, then one across each column edge."""
    pieces = [(0, PORT_CLEAR, PORT_CLEAR + RESISTOR_LENGTH)]
    for bit in range(1, BITS):
        pieces.append((bit, bit * PITCH - RESISTOR_LENGTH / 2, bit * PITCH + RESISTOR_LENGTH / 2))
    return [(bit, column.snap(x0), column.snap(x1)) for bit, x0, x1 in pieces]


def strap_width():
    return round(column.STRAP_TOP - column.STRAP_BOTTOM, 3)


def strap_span(word):
    """y range of row word's strap, which mirrored rows draw upside down."""
    if word % 2:
        top = (word + 1) * column.HEIGHT
        return top - column.STRAP_TOP, top - column.STRAP_BOTTOM
    return word * column.HEIGHT + column.STRAP_BOTTOM, word * column.HEIGHT + column.STRAP_TOP


# ------------------------------------------------------------------------
# supply joins
# ------------------------------------------------------------------------
def rail_gaps(column_cell):
    """Metal-1 tap rails that stop short of the column's edges, as (y0, y1,
    left end, right end); abutted columns leave a gap between them."""
    rails = []
    layer, datatype = column.MET1
    for polygon in column_cell.get_polygons(layer=layer, datatype=datatype, depth=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if 0 < x0 < 0.5 and PITCH - 0.5 < x1 < PITCH and x1 - x0 > PITCH - 1.0:
            rails.append((round(y0, 3), round(y1, 3), round(x0, 3), round(x1, 3)))
    return sorted(set(rails))


# ------------------------------------------------------------------------
# bank
# ------------------------------------------------------------------------
def draw_bank(sizes):
    import gdstk

    column_cell, cells, tops = column.draw_column(sizes)
    bank = gdstk.Cell("rowsieve_bank")
    for bit in range(BITS):
        bank.add(gdstk.Reference(column_cell, (bit * PITCH, 0)))

    shapes = column.Shapes()

    # strap resistors and the wordline nodes between them
    for word in range(WORDS):
        y0, y1 = strap_span(word)
        for bit, x0, x1 in strap_pieces():
            shapes.add(MET1_RESISTOR, x0, y0, x1, y1)
        shapes.text(f"wl{word}", column.MET1_LABEL, PORT_CLEAR / 2, (y0 + y1) / 2)
        for bit in range(BITS):
            shapes.text(f"wl{word}_{bit}", column.MET1_LABEL, bit * PITCH + CENTRE, (y0 + y1) / 2)

    # vss shields on metal 2 along every column edge, tied at each pair's rail
    (_, bottom), (_, top) = column_cell.bounding_box()
    for edge in range(BITS + 1):
        x = edge * PITCH
        shapes.add(column.MET2, x - SHIELD_WIDTH / 2, bottom, x + SHIELD_WIDTH / 2, top)
        for pair in range(WORDS // 2):
            column.via(shapes, x, (2 * pair + 1) * column.HEIGHT)

    # tap rails joined across the column edges, so vdd and vss are one net
    for y0, y1, left, right in rail_gaps(column_cell):
        for bit in range(1, BITS):
            shapes.add(column.MET1, (bit - 1) * PITCH + right - 0.1, y0, bit * PITCH + left + 0.1, y1)

    # ports, and the bitlines that the benches probe
    pin_y = tops["bottom"] + 0.2
    for bit in range(BITS):
        offset = bit * PITCH
        for net, x in (("bl", column.TRUNKS["bl"]), ("blb", column.TRUNKS["blb"])):
            shapes.text(f"{net}{bit}", column.MET2_LABEL, offset + x, WORDS * column.HEIGHT / 2)
        for net, x in (("wdb", column.WRITE_DATA["wdb"]), ("wd", column.WRITE_DATA["wd"]),
                       ("outn", column.TRUNKS["bl"]), ("outp", column.TRUNKS["blb"])):
            shapes.text(f"{net}{bit}", column.MET2_LABEL, offset + x, pin_y)
    for net in ("vdd", "vss"):
        shapes.text(net, column.MET2_LABEL, column.TRUNKS[net], WORDS * column.HEIGHT / 2)
    for label in column_cell.labels:
        if label.text in ("pch_b", "wen", "se"):
            shapes.text(label.text, (label.layer, label.texttype), *label.origin)
    column.fill(bank, shapes)
    return bank, [bank] + cells, tops


# ------------------------------------------------------------------------
# picture
# ------------------------------------------------------------------------
def draw_picture(bank, tops, path=PICTURE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    flat = bank.copy("rowsieve_bank_flat").flatten()
    (_, bottom), (_, ceiling) = flat.bounding_box()
    figure, axes = plt.subplots(1, 4, figsize=(9.6, 6.4), dpi=100,
                                gridspec_kw={"width_ratios": [1, 2.1, 1, 1]})
    column.draw_view(axes[0], flat, bottom - 0.3, ceiling + 0.3, "whole column", labels=False)
    for name, y in tops.items():
        if name != "bottom":
            axes[0].annotate(name.replace("_", " "), (PITCH + 0.4, y - 0.8), fontsize=5,
                             annotation_clip=False)
    axes[0].annotate("array", (PITCH + 0.4, WORDS * column.HEIGHT / 2), fontsize=5, annotation_clip=False)

    column.draw_view(axes[1], flat, -0.3, 4 * column.HEIGHT + 0.3, "bank edge, columns 0 and 1, rows 0 to 3")
    layer, datatype = MET1_RESISTOR
    for polygon in flat.get_polygons(layer=layer, datatype=datatype):
        if polygon.points[:, 1].max() < 4 * column.HEIGHT + 0.3 and polygon.points[:, 0].max() < 2 * PITCH + 0.3:
            axes[1].add_patch(Polygon(polygon.points, closed=True, facecolor="#000000", alpha=0.8))
    axes[1].set_xlim(-0.5, 2 * PITCH + 0.5)

    column.draw_view(axes[2], flat, tops["write_driver"] - 0.3, 2 * column.HEIGHT + 0.3,
                     "cells 0 and 1, precharge")
    column.draw_view(axes[3], flat, tops["bottom"] - 0.3, tops["sense_amp"] + 0.3, "sense amplifier")
    axes[0].set_ylabel("y (um)", fontsize=7)
    column.save_picture(figure, axes, path, extra=[Patch(label="metal-1 resistor", facecolor="#000000", alpha=0.8)])


def main():
    import gdstk

    parser = argparse.ArgumentParser(description="Draw the rowsieve bank of 16 columns.")
    parser.add_argument("--png", action="store_true", help=f"also write {PICTURE.relative_to(ROOT)}")
    args = parser.parse_args()

    sizes = column.read_sizes()
    bank, cells, tops = draw_bank(sizes)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    path = GDS_DIR / "rowsieve_bank.gds"
    library.write_gds(path)

    width, height = column.extent(bank)
    print(f"wrote {path.relative_to(ROOT)} (top cell rowsieve_bank)")
    print(f"bounding box {width:.3f} x {height:.3f} um = {width * height:.1f} um2, "
          f"{width * height / (WORDS * BITS):.2f} um2 a bit")
    marked = [x1 - x0 for _, x0, x1 in strap_pieces()]
    print(f"strap resistors {strap_width():g} um wide and {marked[0]:.2f} um long at every column edge")
    if args.png:
        draw_picture(bank, tops)
        print(f"wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
