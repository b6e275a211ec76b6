# ------------------------------------------------------------------------
# test_layout.py  drawn column, bank, decoder and data path helpers
# ------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load(ROOT / "layout" / "rowsieve_column.py", "rowsieve_column_layout")


# one sky130_fd_pr__res_generic_m1 w=0.28 l=4.6 in ngspice 45 on the kit's
# tt, hh and ll sections: 0.124, 0.143 and 0.105 Ohm a square over 0.241,
# 0.216 and 0.266 um of width, tc1 3.179e-3 and tc2 3.094e-7 about 27 C
@pytest.mark.parametrize("corner, temp, ohms", [("typical", 27, 2.366805), ("high", 125, 4.003180),
                                                ("low", -40, 1.431561), ("typical", 30, 2.389384),
                                                ("high", 27, 3.045370), ("low", 27, 1.815789)])
def test_strap_resistance_is_what_the_ladder_element_simulates(corner, temp, ohms):
    assert layout.wordline_ohms(corner, temp) == pytest.approx(ohms, rel=1e-5)


def test_strap_resistance_takes_the_narrowed_width():
    drawn = 0.124 * layout.PITCH / (layout.STRAP_TOP - layout.STRAP_BOTTOM)
    assert drawn == pytest.approx(2.037, abs=0.001)
    assert layout.wordline_ohms("typical", 27) / drawn == pytest.approx(0.28 / 0.241, rel=1e-4)


def test_strap_resistance_rises_with_temperature_and_corner():
    cold = layout.wordline_ohms("low", -40)
    hot = layout.wordline_ohms("high", 125)
    assert cold < layout.wordline_ohms("typical", 27) < hot
    assert layout.wordline_ohms("typical", -40) < layout.wordline_ohms("typical", 125)


def test_strap_resistance_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        layout.wordline_ohms()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        layout.wordline_ohms()


def test_strap_resistance_refuses_a_changed_card(monkeypatch, tmp_path):
    kit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name in ("parameters_res_nom.spice", "parameters_res_high.spice", "parameters_res_low.spice"):
        (folder / name).write_text((kit / name).read_text())
    card = (kit / "models_resistors.spice").read_text()
    (folder / "models_resistors.spice").write_text(card.replace('dw = {"-sw_m1_dw/2-m1_dw/2"}', "dw = 0"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="dw"):
        layout.wordline_ohms()
    (folder / "models_resistors.spice").write_text(card.replace("+ m1_dw = -0.039u", "+ m1_dw = -0.039x"))
    with pytest.raises(RuntimeError, match="unreadable"):
        layout.wordline_ohms()


def test_bank_ladder_is_the_drawn_resistor_pieces():
    bank = load(ROOT / "circuits" / "make_bank.py", "make_bank")
    drawn = load(ROOT / "layout" / "rowsieve_bank.py", "rowsieve_bank_layout")
    text = bank.bank()
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("rwl")}
    assert len(rows) == 16 * 16
    assert rows["rwl15_15"] == ["wl15_14", "wl15_15", "sky130_fd_pr__res_generic_m1", "w=0.28", "l=0.400"]
    assert rows["rwl0_0"] == ["wl0", "wl0_0", "sky130_fd_pr__res_generic_m1", "w=0.28", "l=0.400"]
    pieces = drawn.strap_pieces()
    assert pieces[0] == (0, 0.15, 0.55)
    assert pieces[5] == (5, 22.8, 23.2)
    assert all(x1 - x0 == pytest.approx(0.4) for _, x0, x1 in pieces)


def test_bank_strap_spans_follow_the_mirrored_rows():
    drawn = load(ROOT / "layout" / "rowsieve_bank.py", "rowsieve_bank_layout")
    assert drawn.strap_span(0) == pytest.approx((0.27, 0.55))
    assert drawn.strap_span(1) == pytest.approx((3.84 - 0.55, 3.84 - 0.27))
    assert drawn.strap_span(7) == pytest.approx((15.36 - 0.55, 15.36 - 0.27))


def test_sizes_are_read_from_the_param_lines(tmp_path):
    sizes = tmp_path / "sizes.sp"
    sizes.write_text("* sizes\n.param pd_w = 0.68   pd_l = 0.15\n.param sa_in_w=3.27 sa_in_l=0.25\n")
    assert layout.read_sizes(sizes) == {"pd_w": 0.68, "pd_l": 0.15, "sa_in_w": 3.27, "sa_in_l": 0.25}


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.read_sizes(tmp_path / "none.sp")


# ------------------------------------------------------------------------
# data path
# ------------------------------------------------------------------------
data_io = load(ROOT / "layout" / "rowsieve_data_io.py", "rowsieve_data_io_layout")


def metal2_ends(cell, y, from_below):
    """(x centre, width) of every metal-2 shape that ends on the line y."""
    ends = []
    for polygon in cell.get_polygons(layer=69, datatype=20):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs((y1 if from_below else y0) - y) < 1e-6:
            ends.append((round((x0 + x1) / 2, 3), round(x1 - x0, 3)))
    return sorted(ends)


def test_data_path_ports_are_the_columns_bottom_ports():
    assert data_io.column_bottom_ports() == {"outn": 0.55, "wdb": 1.15, "wd": 3.45, "outp": 4.05}
    ports = data_io.top_ports(16)
    assert len(ports) == 64
    assert ports["outn0"] == pytest.approx(0.55)
    assert ports["outp15"] == pytest.approx(15 * 4.6 + 4.05)
    assert ports["wd7"] == pytest.approx(7 * 4.6 + 3.45)


def test_every_data_path_meets_its_own_column():
    column_cell, _, tops = layout.draw_column(layout.read_sizes())
    below = dict(metal2_ends(column_cell, tops["bottom"], from_below=False))
    row = data_io.draw_data_path(data_io.draw_data_io()).copy("flat").flatten()
    above = metal2_ends(row, 0.0, from_below=True)
    assert len(above) == 4 * 16
    for x, width in above:
        offset = round(x % 4.6, 3)
        assert below.get(offset) == width
    assert sorted(x for x, _ in above) == pytest.approx(sorted(data_io.top_ports(16).values()))


def test_column_without_its_port_labels_is_refused(monkeypatch):
    draw = layout.draw_column

    def unlabelled(sizes):
        top, cells, tops = draw(sizes)
        top.remove(*[label for label in top.labels if label.text == "outp"])
        return top, cells, tops

    monkeypatch.setattr(data_io.column, "draw_column", unlabelled)
    with pytest.raises(RuntimeError, match="outp"):
        data_io.column_bottom_ports()


def test_strip_puts_gates_between_contacts_and_notches_the_wider_diffusion():
    shapes = layout.Shapes()
    gates = data_io.strip(shapes, 0.0, -1, data_io.nodes([1.0, 1.55, 2.1], (1,)), [0.84, 0.42])
    assert gates == pytest.approx([1.2, 1.75])
    diffusion = sorted(tuple(round(value, 3) for value in rect[1:]) for rect in shapes.rects if rect[0] == layout.DIFF)
    assert diffusion == [(0.875, -0.84, 1.675, 0.0), (1.425, -0.42, 2.225, 0.0)]
    # the wider device stops 0.075 short of the narrower gate
    assert diffusion[0][2] == pytest.approx(gates[1] - 0.075)
    contacted = {round(rect[1] + 0.085, 3) for rect in shapes.rects if rect[0] == layout.LICON}
    assert contacted == {1.0, 2.1}


def test_tap_row_li_is_broken_for_each_crossing():
    shapes = layout.Shapes()
    data_io.rail(shapes, 0.0, "vdd", (1.475, 3.125))
    pieces = sorted((round(rect[1], 3), round(rect[3], 3)) for rect in shapes.rects if rect[0] == layout.LI)
    assert pieces == [(0.44, 1.22), (1.73, 2.87), (3.38, 4.16)]
    metal = [rect for rect in shapes.rects if rect[0] == layout.MET1 and rect[3] - rect[1] == pytest.approx(4.6)]
    assert len(metal) == 1


# ------------------------------------------------------------------------
# row decoder
# ------------------------------------------------------------------------
decoder = load(ROOT / "layout" / "rowsieve_row_decoder.py", "rowsieve_row_decoder_layout")


def test_decoder_wordlines_leave_at_the_bank_straps():
    bank = load(ROOT / "layout" / "rowsieve_bank.py", "rowsieve_bank_layout")
    for word in range(16):
        assert decoder.wordline_y(word) == pytest.approx(layout.strap_centre(word))
        assert decoder.wordline_y(word) == pytest.approx(sum(bank.strap_span(word)) / 2)
    assert decoder.wordline_y(7) == pytest.approx(15.36 - 0.41)
    assert decoder.wordline_y(8) == pytest.approx(15.36 + 0.41)


def test_decoder_rows_mirror_in_pairs_about_the_vss_edge():
    for pair in range(8):
        edge = (2 * pair + 1) * layout.HEIGHT
        assert decoder.row_frame(2 * pair) == pytest.approx((edge - layout.HEIGHT, 1))
        assert decoder.row_frame(2 * pair + 1) == pytest.approx((edge + layout.HEIGHT, -1))
        assert decoder.wordline_y(2 * pair) + decoder.wordline_y(2 * pair + 1) == pytest.approx(2 * edge)


def test_predecode_lines_stand_in_the_order_their_outputs_leave():
    order = decoder.output_order()
    assert sorted(order) == ["pa0", "pa1", "pa2", "pa3", "pb0", "pb1", "pb2", "pb3"]
    assert order[:4] == ["pa1", "pa0", "pa2", "pa3"]
    lines = decoder.line_x()
    xs = [lines[net] for net in order]
    assert xs == sorted(xs, reverse=True)
    assert xs[0] - xs[1] == pytest.approx(decoder.LINE_PITCH)


def test_wl_en_track_keeps_clear_of_the_address_tracks():
    ys = decoder.track_ys(0.0, decoder.CHANNEL_A)
    assert ys["wl_en"] == pytest.approx(-0.405)
    assert ys["wl_en"] - ys["a1_b"] == pytest.approx(0.70)
    assert ys["a1_b"] - ys["a1"] == pytest.approx(0.40)


def test_decoder_labels_every_port_in_its_top_cell():
    pytest.importorskip("gdstk")
    text = (ROOT / "circuits" / "rowsieve_row_decoder.sp").read_text()
    header = text[text.index(".subckt rowsieve_row_decoder"):].split("\n+")
    ports = " ".join(part.splitlines()[0] for part in header[:2]).split()[2:]
    assert len(ports) == 23
    cell = decoder.draw_decoder()
    labels = {label.text: label.origin for label in cell.labels}
    assert set(ports) <= set(labels)
    for word in range(16):
        x, y = labels[f"wl{word}"]
        assert (x, y) == pytest.approx((-0.10, layout.strap_centre(word)))


def test_decoder_fingers_are_the_schematic_devices():
    lines = (ROOT / "circuits" / "rowsieve_row_decoder.sp").read_text().splitlines()

    def widths(prefix):
        return [float(field[2:]) for line in lines if line.startswith(prefix)
                for field in line.split() if field.startswith("w=")]

    drivers = widths("xd7p")
    assert len(drivers) == len(decoder.INV_P["gates"]) == 4
    assert drivers == pytest.approx([decoder.INV_P_Y[1] - decoder.INV_P_Y[0]] * 4)
    pulldown = widths("xd7n")
    assert len(pulldown) == len(decoder.INV_N["gates"]) == 2
    assert pulldown == pytest.approx([decoder.INV_N_Y[1] - decoder.INV_N_Y[0]] * 2)
    nand = widths("xw7p1")
    assert len(nand) == len(decoder.NAND_P["pa"]) == 2
    assert nand == pytest.approx([decoder.NAND_P_Y[1] - decoder.NAND_P_Y[0]] * 2)
    nfets, pfets = widths("xpa2n"), widths("xpa2p")
    assert len(nfets) == len(pfets) == decoder.PA_FINGERS == 2
    assert (sum(nfets), sum(pfets)) == pytest.approx(decoder.PA_INV)
    assert len(set(nfets)) == len(set(pfets)) == 1
    assert widths("xa2p") == pytest.approx([decoder.PA_ENABLE_P, decoder.PA_NAND[1], decoder.PA_NAND[1]])


def test_decoder_wide_enable_pfet_stops_at_the_next_gate():
    shapes = layout.Shapes()
    kind = decoder.ROW_A
    gate = decoder.draw_gate(decoder.Frame(shapes, 0.0, 1), kind, 0.0, 3, decoder.PA_NAND,
                             first_p=decoder.PA_ENABLE_P)
    diffusion = [tuple(round(value, 3) for value in rect[1:]) for rect in shapes.rects if rect[0] == layout.DIFF]
    tall = [rect for rect in diffusion if rect[3] - rect[1] == pytest.approx(decoder.PA_ENABLE_P)]
    assert len(tall) == 1
    gates = gate["pads"]
    assert tall[0][2] == pytest.approx(gates[1] - decoder.GATE_L / 2 - 0.075)
    assert tall[0][2] - (gates[0] + decoder.GATE_L / 2) >= 0.25
    contacted = sorted({round(rect[1] + 0.085, 3) for rect in shapes.rects
                        if rect[0] == layout.LICON and rect[2] > kind.p_bottom + decoder.PA_NAND[1]})
    assert len(contacted) == 2 and contacted[1] + 0.085 + 0.04 <= tall[0][2] + 1e-9
