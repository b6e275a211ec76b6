# ------------------------------------------------------------------------
# test_scale_extraction.py  wire capacitance scaling of an extraction
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wirecap"

spec = importlib.util.spec_from_file_location("scale_extraction", ROOT / "layout" / "scale_extraction.py")
scaling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(scaling)


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and line[0] not in "*."}


# ------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------

def test_values_with_suffixes():
    assert scaling.farads("2e-15") == pytest.approx(2e-15)
    assert scaling.farads("0.5f") == pytest.approx(0.5e-15)
    assert scaling.farads("300a") == pytest.approx(0.3e-15)
    assert scaling.farads("1.5fF") == pytest.approx(1.5e-15)
    assert scaling.farads("1meg") == pytest.approx(1e6)


def test_wire_capacitors_scale_and_devices_stay():
    source = (CASES / "small.spice").read_text()
    text, count = scaling.scale(source, 1.37, "scaled")
    before, after = elements(source), elements(text)

    assert count == 3
    assert scaling.total(source) == pytest.approx(2.8e-15)
    assert scaling.total(text) == pytest.approx(1.37 * 2.8e-15)
    assert scaling.farads(after["Cw0"][2]) == pytest.approx(2.74e-15)
    assert scaling.farads(after["Cw1"][2]) == pytest.approx(0.685e-15)
    assert scaling.farads(after["C2"][2]) == pytest.approx(0.411e-15)
    assert after["Cw1"][:2] == ["b", "a"]

    for name in ("X0", "X1", "X2", "R0"):
        assert after[name] == before[name]


def test_low_corner_lowers_every_wire():
    source = (CASES / "small.spice").read_text()
    text, _ = scaling.scale(source, 0.79, "")
    assert scaling.total(text) == pytest.approx(0.79 * 2.8e-15)
    assert text.count("\n") == source.count("\n")


def test_corner_factors_bracket_nominal():
    assert scaling.FACTORS["low"] < 1.0 < scaling.FACTORS["high"]
    assert scaling.FACTORS["low"] >= 0.5


def test_command_writes_one_copy_per_corner(tmp_path):
    assert scaling.main(["--source", str(CASES / "small.spice"), "--out", str(tmp_path)]) == 0
    high = (tmp_path / "small_high.spice").read_text()
    low = (tmp_path / "small_low.spice").read_text()
    assert scaling.total(high) == pytest.approx(scaling.FACTORS["high"] * 2.8e-15)
    assert scaling.total(low) == pytest.approx(scaling.FACTORS["low"] * 2.8e-15)
    assert high.splitlines()[1].startswith("* wire capacitance scaled by")


# ------------------------------------------------------------------------
# bad inputs
# ------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled", "truncated", "no_wires"])
def test_bad_extraction_fails(case):
    with pytest.raises(scaling.ExtractionError):
        scaling.scale((CASES / f"{case}.spice").read_text(), 1.37, "")


def test_empty_extraction_fails():
    with pytest.raises(scaling.ExtractionError):
        scaling.scale("", 1.37, "")


def test_zero_factor_fails():
    with pytest.raises(scaling.ExtractionError):
        scaling.scale((CASES / "small.spice").read_text(), 0.0, "")


def test_missing_file_fails(tmp_path):
    assert scaling.main(["--source", str(tmp_path / "absent.spice"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


def test_garbled_file_writes_nothing(tmp_path):
    assert scaling.main(["--source", str(CASES / "garbled.spice"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.spice"))
