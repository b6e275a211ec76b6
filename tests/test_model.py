# ------------------------------------------------------------------------
# test_model.py  model equations, kit sigma, netlists and output reader
# ------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from rowsieve.model import bench, decks, equations, mismatch, netlist, spice

CASES = Path(__file__).parent / "cases" / "model"
PERIPHERY = decks.PERIPHERY


# ------------------------------------------------------------------------
# read path
# ------------------------------------------------------------------------

def test_split_known_answer():
    assert equations.split(60e-6, 0.1e-9, 20e-15) == pytest.approx(0.300)


def test_window_runs_from_the_wordline_rise_to_its_fall():
    assert equations.window(0.7e-9, 0.3e-9) == pytest.approx(0.4e-9)
    assert equations.window(0.3e-9, 0.7e-9) == pytest.approx(-0.4e-9)


def test_access_sum_leaves_the_wordline_out():
    assert equations.access(0.1, 0.2, 0.3, 0.4, 0.5) == pytest.approx(1.5)


def test_error_is_a_magnitude_in_percent():
    assert equations.error_percent(1.1, 1.0) == pytest.approx(10.0)
    assert equations.error_percent(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        equations.error_percent(1.0, 0.0)


def test_settled_split_on_a_constant_capacitance():
    swings = [0.0, 0.1, 0.2, 0.4, 0.8]
    line = equations.Bitline(swings, [20e-15 * s for s in swings])
    assert line.capacitance(0.3) == pytest.approx(20e-15)
    assert line.settled_split(60e-6, 0.1e-9) == pytest.approx(0.300, abs=1e-4)


def test_settled_split_takes_the_capacitance_over_its_own_swing():
    swings = [0.0, 0.1, 0.2, 0.3, 0.4]
    charges = [0.0, 1e-15, 2.5e-15, 4.5e-15, 7e-15]
    line = equations.Bitline(swings, charges)
    value = line.settled_split(30e-6, 0.1e-9)
    assert value == pytest.approx(30e-6 * 0.1e-9 / line.capacitance(value), abs=1e-4)


def test_bitline_table_must_start_at_zero_and_rise():
    with pytest.raises(ValueError):
        equations.Bitline([0.1, 0.2, 0.3], [1, 2, 3])
    with pytest.raises(ValueError):
        equations.Bitline([0.0, 0.2, 0.1], [1, 2, 3])


def test_interpolate_inside_outside_and_unsorted():
    assert equations.interpolate(0.25, [0.1, 0.3, 0.5], [1.0, 2.0, 4.0]) == pytest.approx(1.75)
    assert equations.interpolate(0.25, [0.5, 0.1, 0.3], [4.0, 1.0, 2.0]) == pytest.approx(1.75)
    assert equations.interpolate(0.6, [0.1, 0.3, 0.5], [1.0, 2.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        equations.interpolate(0.2, [0.1, 0.1], [1.0, 2.0])


def test_smallest_in_both_orders():
    assert equations.smallest([0.36, 0.30]) == 0.30
    assert equations.smallest([0.30, 0.36]) == 0.30
    with pytest.raises(ValueError):
        equations.smallest([])


# ------------------------------------------------------------------------
# tails
# ------------------------------------------------------------------------

def test_gaussian_tail_known_values():
    assert equations.tail(0.0, 1.0) == pytest.approx(0.5)
    assert equations.tail(3.0, 1.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert equations.tail(-3.0, 1.0) == pytest.approx(1 - 1.3499e-3, rel=1e-6)
    assert equations.tail(0.03, 0.02) == pytest.approx(0.066807, rel=1e-4)
    with pytest.raises(ValueError):
        equations.tail(1.0, 0.0)


def test_rss_of_sensitivities():
    assert equations.rss([1.0, -0.5], [3e-3, 8e-3]) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        equations.rss([1.0], [1.0, 2.0])


def test_central_difference_sign():
    assert equations.central_difference(0.012, -0.008, 0.01) == pytest.approx(1.0)
    assert equations.central_difference(-0.008, 0.012, 0.01) == pytest.approx(-1.0)


def test_sense_tails_follow_the_offset_sign():
    one, zero = equations.sense_tails(0.03, 0.03, 0.01, 0.01, 0.0)
    assert one == pytest.approx(0.022750, rel=1e-4)
    assert zero == pytest.approx(3.1671e-5, rel=1e-3)
    one, zero = equations.sense_tails(0.03, 0.03, -0.01, 0.01, 0.0)
    assert one == pytest.approx(3.1671e-5, rel=1e-3)
    assert zero == pytest.approx(0.022750, rel=1e-4)


def test_noise_adds_to_offset_in_quadrature():
    one, _ = equations.sense_tails(0.05, 0.05, 0.0, 0.03, 0.04)
    assert one == pytest.approx(equations.tail(0.05, 0.05))


# ------------------------------------------------------------------------
# kit mismatch
# ------------------------------------------------------------------------

def test_input_pair_sigma_from_the_kit():
    # 3.356 mV um / sqrt(3.27 x 0.25) with the kit's length, width and area factors
    expected = 3.356e-3 / math.sqrt(3.27 * 0.25) * (0.008 * 8 / 0.25 + 0.992) \
        * (0.035 * 7 / 3.27 + 0.965) * (0.001 * 56 / (3.27 * 0.25) + 0.999)
    assert mismatch.vth_sigma("sky130_fd_pr__nfet_01v8", 3.27, 0.25) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(5.142e-3, rel=1e-3)


def test_pfet_sigma_has_no_size_factors():
    assert mismatch.vth_sigma("sky130_fd_pr__pfet_01v8", 0.42, 0.15) == pytest.approx(
        5.856e-3 / math.sqrt(0.42 * 0.15), rel=1e-3)


def test_a_second_mismatch_term_is_found():
    body = (CASES / "kit_extra_mismatch.spice").read_text()
    assert mismatch.mismatch_terms(body) == ["swx_u0", "swx_vth"]


def test_unknown_kit_name_is_an_error():
    names = mismatch.KitParameters({})
    assert names["sw_vth0_anything"] == 0.0
    with pytest.raises(KeyError):
        names["nokit_parameter"]


# ------------------------------------------------------------------------
# netlists
# ------------------------------------------------------------------------

def test_extracted_column_devices_and_wire():
    column = netlist.Column((CASES / "column_extracted.spice").read_text())
    assert column.extracted
    assert column.node(15, "q") == "x15_q"
    assert column.wire_capacitance("blb") == pytest.approx(5.15e-15)
    assert column.wire_capacitance("bl") == pytest.approx(4.65e-15)
    devices = {device.name: device for device in column.sense_devices()}
    assert devices["in_bl"].path == "x7" and devices["in_blb"].path == "x3"
    assert devices["latch_n1"].path == "x8" and devices["latch_n2"].path == "x11"
    assert devices["tail"].width == 1.24 and devices["tail"].length == 0.18
    assert devices["in_bl"].delvto("xcol") == "@m.xcol.x7.msky130_fd_pr__nfet_01v8[delvto]"


def test_missing_sense_device_fails():
    text = (CASES / "column_extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X10 "))
    with pytest.raises(RuntimeError, match="tail"):
        netlist.Column(text).sense_devices()


def test_column_behind_an_include_is_read(tmp_path):
    column = netlist.Column(netlist.expanded(CASES / "cells_included.spice"))
    assert column.extracted
    assert column.wire_capacitance("blb") == pytest.approx(5.15e-15)
    assert {device.name for device in column.sense_devices()} == set(netlist.SENSE_DEVICES)

    missing = tmp_path / "cells.spice"
    missing.write_text('.include "absent.sp"\n')
    with pytest.raises(OSError):
        netlist.expanded(missing)


def test_macro_text_drops_its_includes():
    text = netlist.macro_text()
    assert ".include" not in text.lower()
    assert ".subckt rowsieve_macro" in text
    assert len(netlist.wordline_ladder(15)) == 16


# ------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------

def test_offset_deck_moves_each_device_both_ways():
    column = netlist.Column((CASES / "column_extracted.spice").read_text())
    devices = column.sense_devices()
    text = decks.offset("h.spice", "c.spice", 1.8, devices, [0.01] * len(devices))
    handle = devices[0].delvto("xcol")
    assert f"alter {handle} = base + 0.01" in text
    assert f"alter {handle} = base + -0.01" in text
    assert text.count("while step <") == 1 + 2 * len(devices)


@pytest.mark.parametrize("side, pins, high", [("q", "bd bh", "q"), ("qb", "bh bd", "qb")])
def test_write_deck_sweeps_one_cell(side, pins, high):
    device = netlist.bitcell_devices()[2]
    text = decks.write("h.spice", "c.spice", 1.62, device, 0.02, side)
    assert text.count("rowsieve_bitcell") == 1
    assert f"xc     {pins} wl vdd 0 rowsieve_bitcell" in text
    assert f".nodeset v(xc.{high})=1.62" in text
    assert f"alter {device.delvto('xc')} = base + 0.02" in text
    assert "dc vbl 1.62 -0.8 -0.005" in text
    assert "alter" not in decks.write("h.spice", "c.spice", 1.62, None, 0.0, side)


def test_pin_wave_opens_each_window_with_setup_and_hold():
    wave = decks.pin_wave(1.8, 0.0, 0.5, 1.8)
    numbers = [float(word) for word in wave[4:-1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert levels[times.index(3.5e-9)] == 1.8 and levels[times.index(23.5e-9)] == 0.0
    assert levels[times.index(5.6e-9)] == 0.5


def test_shifted_wordline_moves_only_the_fall():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    grid, moved = bench.shifted_wordline(times, values, 0.5)
    assert equations.interpolate(0.5, grid, moved) == pytest.approx(0.5)
    assert equations.interpolate(2.25, grid, moved) == pytest.approx(1.0)
    assert equations.interpolate(3.0, grid, moved) == pytest.approx(0.5)
    times = [0.25 * i for i in range(13)]
    values = [min(time, 1.0, 3.0 - time) for time in times]
    grid, moved = bench.shifted_wordline(times, values, -1.5)
    assert max(moved) == pytest.approx(0.75)


# ------------------------------------------------------------------------
# simulator output
# ------------------------------------------------------------------------

def read(name):
    return spice.read_figures((CASES / name).read_text(), PERIPHERY)


def test_good_output_is_read():
    values = read("periphery_good.log")
    assert values["chain_s"] == pytest.approx(1.124475e-10)
    assert values["start_s"] == pytest.approx(5.167646e-9)


def test_stepping_warning_alone_is_not_a_failure():
    assert read("periphery_stepping.log")["clock_s"] == pytest.approx(1.644450e-10)


@pytest.mark.parametrize("name", ["empty.log", "periphery_garbled.log", "periphery_no_completion.log",
                                  "periphery_missing.log", "periphery_failed_measure.log",
                                  "periphery_aborted.log"])
def test_bad_output_fails(name):
    with pytest.raises(spice.SimulatorOutputError):
        read(name)


def test_aborted_dc_sweep_fails_despite_its_values():
    text = (CASES / "periphery_dc_aborted.log").read_text()
    assert "DC solution failed" in text and "model deck complete" in text
    with pytest.raises(spice.SimulatorOutputError, match="reported a failure"):
        spice.read_figures(text, PERIPHERY)


@pytest.mark.parametrize("line", ["iteration limit reached", "DC solution failed -",
                                  "doAnalyses: Too many iterations without convergence"])
def test_dc_failure_line_before_valid_values_fails(line):
    good = (CASES / "periphery_good.log").read_text()
    assert spice.read_figures(good, PERIPHERY)
    with pytest.raises(spice.SimulatorOutputError, match="reported a failure"):
        spice.read_figures(f"{line}\n{good}", PERIPHERY)


def test_short_table_row_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(sw) i(vfa) i(vfb)\n 0 1.8 0 0\n 1e-12 1.8 0\n")
    with pytest.raises(spice.SimulatorOutputError):
        spice.read_table(path, decks.CELL_COLUMNS)


# ------------------------------------------------------------------------
# tail check
# ------------------------------------------------------------------------

def test_counted_tail_agreement_both_sides():
    from rowsieve.model.tailcheck import agreement
    fraction, error, agrees = agreement(0.04, 90, 2000)
    assert fraction == pytest.approx(0.045)
    assert error == pytest.approx(math.sqrt(0.04 * 0.96 / 2000))
    assert agrees
    assert not agreement(0.04, 120, 2000)[2]
    assert not agreement(0.04, 40, 2000)[2]
