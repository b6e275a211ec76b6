# ------------------------------------------------------------------------
# test_pair_imbalance.py  matched-pair capacitance of the column extraction
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pair_imbalance"

spec = importlib.util.spec_from_file_location("pair_imbalance", ROOT / "layout" / "pair_imbalance.py")
pairs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pairs)


def rows(path):
    return {label: values for label, *values in pairs.table(pairs.read_capacitors(path))}


# label: first fF, second fF, difference fF, imbalance %
EXPECTED = {
    "bl, blb total":     (4.7, 4.6, 0.1, 2.1505),
    "bl, blb to vdd":    (2.0, 1.0, 1.0, 66.667),
    "bl, blb to vss":    (2.0, 3.0, -1.0, -40.0),
    "bl, blb to tail":   (0.2, 0.1, 0.1, 66.667),
    "outp, outn total":  (1.7, 1.9, -0.2, -11.111),
    "outp, outn to vdd": (1.0, 1.0, 0.0, 0.0),
    "outp, outn to vss": (0.4, 0.6, -0.2, -40.0),
    "n1, n2 total":      (1.25, 1.3, -0.05, -3.9216),
    "tail to n1, n2":    (0.25, 0.2, 0.05, 22.222),
}


def test_hand_written_column_gives_known_table():
    table = rows(CASES / "good.spice")
    assert list(table) == list(EXPECTED)
    for label, (first, second, difference, percent) in EXPECTED.items():
        got = table[label]
        assert got[0] * 1e15 == pytest.approx(first, abs=1e-9), label
        assert got[1] * 1e15 == pytest.approx(second, abs=1e-9), label
        assert got[2] * 1e15 == pytest.approx(difference, abs=1e-9), label
        assert got[3] == pytest.approx(percent, abs=1e-3), label


def test_swapped_sides_flip_the_sign(tmp_path):
    text = (CASES / "good.spice").read_text()
    swapped = text.replace(" blb ", " TEMP ").replace(" bl ", " blb ").replace(" TEMP ", " bl ")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    table = rows(path)
    assert table["bl, blb to vdd"][:3] == pytest.approx((1e-15, 2e-15, -1e-15))
    assert table["bl, blb to vdd"][3] == pytest.approx(-66.667, abs=1e-3)
    assert table["bl, blb to vss"][3] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("first, second, difference, percent", [(2.0, 1.0, 1.0, 66.667), (1.0, 2.0, -1.0, -66.667),
                                                                 (3.0, 3.0, 0.0, 0.0), (0.0, 0.0, 0.0, 0.0)])
def test_imbalance_is_signed_by_the_first_side(first, second, difference, percent):
    got = pairs.imbalance(first, second)
    assert got[0] == pytest.approx(difference)
    assert got[1] == pytest.approx(percent, abs=1e-3)


@pytest.mark.parametrize("word, farads", [("2e-15", 2e-15), ("2f", 2e-15), ("1.5p", 1.5e-12), ("250a", 2.5e-16),
                                          ("0.5fF", 5e-16), ("1.2E-16", 1.2e-16)])
def test_values_take_spice_suffixes(word, farads):
    assert pairs.scaling.farads(word) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("case, message", [("missing_net.spice", "net xsense_tail is missing"),
                                           ("garbled.spice", "unreadable capacitance"),
                                           ("no_value.spice", "without a value")])
def test_bad_extraction_fails(case, message):
    with pytest.raises(pairs.ExtractionError, match=message):
        pairs.table(pairs.read_capacitors(CASES / case))


def test_missing_file_fails(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "none.spice")]) == 1
    assert "no extraction" in capsys.readouterr().err


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* empty\n.subckt rowsieve_column bl blb\n.ends\n")
    with pytest.raises(pairs.ExtractionError, match="no capacitors"):
        pairs.read_capacitors(path)


def test_main_prints_every_pair(capsys):
    assert pairs.main([str(CASES / "good.spice")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 + len(EXPECTED)
    assert out[2].split()[-4:] == ["2.000", "1.000", "1.000", "66.7%"]
