# ------------------------------------------------------------------------
# test_weak_cell.py  the weak bitcell of the wire capacitance record
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import weak_cell  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def extraction(rows=(7, 8), bits=(9, 10)):
    """A small bank extraction: every cell's six devices and one wire capacitor."""
    lines = [".subckt rowsieve_bank wl7 wl8 bl9 blb9 bl10 blb10 vdd vss"]
    number = 0
    for row in rows:
        for bit in bits:
            q, qb, wordline = f"xcol{bit}_x{row}_q", f"xcol{bit}_x{row}_qb", f"wl{row}_{bit}"
            for drain, gate, source, model, bulk in ((f"bl{bit}", wordline, q, NFET, "vss"),
                                                     (qb, wordline, f"blb{bit}", NFET, "vss"),
                                                     (q, qb, "vss", NFET, "vss"),
                                                     ("vss", q, qb, NFET, "vss"),
                                                     (q, qb, "vdd", PFET, "vdd"),
                                                     (qb, q, "vdd", PFET, "vdd")):
                lines.append(f"X{number} {drain} {gate} {source} {bulk} {model} w=0.48 l=0.15")
                number += 1
            lines.append(f"Cw{number} {wordline} vss 1e-15")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_the_four_read_devices_of_one_cell_are_found():
    devices = weak_cell.read_devices(extraction(), 8, 10)
    assert devices == ["x18", "x19", "x20", "x21"]
    assert weak_cell.read_devices(extraction(), 7, 9) == ["x0", "x1", "x2", "x3"]


def test_a_cell_that_is_not_in_the_extraction_fails():
    with pytest.raises(weak_cell.CellError, match="0 of the 4"):
        weak_cell.read_devices(extraction(), 3, 9)
    with pytest.raises(weak_cell.CellError):
        weak_cell.read_devices("", 7, 9)


def test_weak_deck_raises_each_threshold_before_the_run():
    deck = ".include ../circuits/rowsieve_bank.sp\nv1 a 0 1\n.control\nrun\nprint x\n.endc\n"
    text = weak_cell.weak_deck(deck, ["x18", "x21"], 0.19)
    lines = text.splitlines()
    assert lines[0] == ".include ../../circuits/rowsieve_bank.sp"
    first = lines.index("run")
    handle = f"@m.xm.xbank.x18.m{NFET}[delvto]"
    assert lines[first - 4:first - 2] == [f"let base = {handle}", f"alter {handle} = base + 0.19"]
    assert sum(line.startswith("alter") for line in lines) == 2
    assert lines.index(".control") < first - 4


def test_weak_deck_without_a_run_fails():
    with pytest.raises(weak_cell.CellError, match="control"):
        weak_cell.weak_deck("v1 a 0 1\n.end\n", ["x1"], 0.1)


def test_shift_is_interpolated_on_the_falling_current():
    shifts = [0.0, 0.1, 0.2, 0.3]
    currents = [100.0, 90.0, 80.0, 70.0]
    assert weak_cell.shift_for(85.0, shifts, currents) == pytest.approx(0.15)
    assert weak_cell.shift_for(72.0, shifts, currents) == pytest.approx(0.28)


def test_shift_outside_the_sweep_or_on_a_rising_current_fails():
    with pytest.raises(weak_cell.CellError, match="outside"):
        weak_cell.shift_for(60.0, [0.0, 0.1], [100.0, 90.0])
    with pytest.raises(weak_cell.CellError, match="does not fall"):
        weak_cell.shift_for(95.0, [0.0, 0.1, 0.2], [100.0, 104.0, 80.0])
    with pytest.raises(weak_cell.CellError):
        weak_cell.shift_for(95.0, [0.0], [100.0])
