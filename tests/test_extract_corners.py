# ------------------------------------------------------------------------
# test_extract_corners.py  corner extraction styles, names and capacitors
# ------------------------------------------------------------------------

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "corners"

spec = importlib.util.spec_from_file_location("extract_corners", ROOT / "layout" / "extract_corners.py")
corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners)


def netlist(name):
    return corners.parse((CASES / name).read_text())


def mapped(name):
    magic = netlist(name)
    return corners.pair_totals(magic["capacitors"], corners.name_map(magic, netlist("reference.spice")))


# ------------------------------------------------------------------------
# styles
# ------------------------------------------------------------------------

def test_each_corner_takes_the_style_of_its_res_and_cap():
    variants = corners.corner_variants((CASES / "limits.toml").read_text())
    assert variants == {"tt": "", "ss_cold": "hrhc", "ff_cold": "lrlc", "rc_split": "hrlc"}
    assert corners.style_name(variants["ss_cold"]) == "ngspice(hrhc)"
    assert corners.style_name(variants["tt"]) == "ngspice()"


def test_res_without_cap_has_no_style():
    text = '[[corner]]\nname = "half"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\n'
    with pytest.raises(corners.ExtractionError, match="half"):
        corners.corner_variants(text)


def test_style_names_come_from_the_tech_file():
    known = corners.tech_variants((CASES / "tech_extract.txt").read_text())
    assert {"", "hrhc", "lrlc", "hrlc", "lrhc"} <= known
    with pytest.raises(corners.ExtractionError):
        corners.tech_variants("extract\n style ext2sim\nend\n")


# ------------------------------------------------------------------------
# names and capacitors
# ------------------------------------------------------------------------

def test_magic_names_take_the_reference_names():
    magic = netlist("nominal.spice")
    names = corners.name_map(magic, netlist("reference.spice"))
    assert names["a_52_76#"] == "out"
    assert names["a_26_n30#"] == "x1_n"
    assert names["in"] == "in" and names["vss"] == "vss"


def test_nominal_sums_each_pair_and_matches_the_reference():
    pairs = mapped("nominal.spice")
    assert pairs[("in", "vss")] == pytest.approx(1.5e-15)
    assert pairs[("out", "vss")] == pytest.approx(2.0e-15)
    assert ("in", "x1_n") not in pairs
    corners.agree(pairs, corners.pair_totals(netlist("reference.spice")["capacitors"]))


def test_high_style_capacitors_reach_the_netlist():
    pairs = mapped("high.spice")
    assert pairs[("in", "vss")] == pytest.approx(1.8e-15)
    assert pairs[("in", "x1_n")] == pytest.approx(1e-17)
    assert sum(pairs.values()) == pytest.approx(9.21e-15)
    with pytest.raises(corners.ExtractionError, match="in to out"):
        corners.agree(pairs, corners.pair_totals(netlist("reference.spice")["capacitors"]))


def test_written_netlist_keeps_ports_devices_and_names():
    reference = netlist("reference.spice")
    text = corners.write_netlist(reference, mapped("high.spice"), "ngspice(hrhc)")
    written = corners.parse(text)
    assert text.startswith("* tiny, extracted by Magic with style ngspice(hrhc)")
    assert written["name"] == "tiny" and written["ports"] == ["in", "out", "vdd", "vss"]
    assert [device["line"] for device in written["devices"]] == \
        [device["line"] for device in reference["devices"]]
    assert all("ad=" in device["line"] and "ps=" in device["line"] for device in written["devices"])
    totals = corners.pair_totals(written["capacitors"])
    assert totals[("out", "vss")] == pytest.approx(2.6e-15)
    assert totals[("vdd", "vss")] == pytest.approx(3.9e-15)


def test_net_totals_add_both_ends():
    totals = corners.net_totals(mapped("nominal.spice"))
    assert totals["out"] == pytest.approx(2.6e-15)
    assert totals["vss"] == pytest.approx(6.5e-15)


def test_disagreement_either_way_fails():
    small, large = {("a", "b"): 1e-15}, {("a", "b"): 2e-15}
    for ours, theirs in ((small, large), (large, small)):
        with pytest.raises(corners.ExtractionError, match="a to b"):
            corners.agree(ours, theirs)
    with pytest.raises(corners.ExtractionError):
        corners.agree({}, small)


# ------------------------------------------------------------------------
# garbled or missing input
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.spice", "unreadable.spice", "stray_line.spice"])
def test_garbled_magic_output_fails(name):
    with pytest.raises(corners.ExtractionError):
        netlist(name)


@pytest.mark.parametrize("name", ["swapped_nets.spice", "other_size.spice", "missing_device.spice",
                                  "unconnected_net.spice"])
def test_netlist_unlike_the_reference_fails(name):
    with pytest.raises(corners.ExtractionError):
        corners.name_map(netlist(name), netlist("reference.spice"))


def test_magic_that_ignores_the_style_fails(tmp_path, monkeypatch):
    def fake_run(command, cwd, **options):
        (Path(cwd) / "tiny.spice").write_text((CASES / "nominal.spice").read_text())
        log = 'Extraction style is now "ngspice()"\nextraction finished\n'
        return subprocess.CompletedProcess(command, 0, log, "")

    monkeypatch.setattr(corners.subprocess, "run", fake_run)
    text = corners.run_magic(tmp_path / "tiny.gds", "tiny", "ngspice()", tmp_path / "a", tmp_path / "rc")
    assert text.startswith("* NGSPICE")
    with pytest.raises(corners.ExtractionError, match="hrhc"):
        corners.run_magic(tmp_path / "tiny.gds", "tiny", "ngspice(hrhc)", tmp_path / "b", tmp_path / "rc")


def test_magic_that_stops_early_fails(tmp_path, monkeypatch):
    def fake_run(command, cwd, **options):
        return subprocess.CompletedProcess(command, 0, 'Extraction style is now "ngspice()"\n', "")

    monkeypatch.setattr(corners.subprocess, "run", fake_run)
    with pytest.raises(corners.ExtractionError, match="stopped"):
        corners.run_magic(tmp_path / "tiny.gds", "tiny", "ngspice()", tmp_path, tmp_path / "rc")


def test_missing_gds_fails(tmp_path, capsys):
    status = corners.main(["tiny", str(tmp_path / "absent.gds"), "--out", str(tmp_path)])
    assert status == 1
    assert "no GDS" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_corner_fails(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "tiny.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status = corners.main(["tiny", str(gds), "--limits", str(CASES / "limits.toml"),
                           "--corner", "ss_hot", "--out", str(tmp_path / "out")])
    assert status == 1
    assert "ss_hot" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------
# strap resistors and their bodies
# ------------------------------------------------------------------------

def test_resistor_body_takes_the_reference_name_by_position():
    magic = corners.parse((CASES / "strap_magic.spice").read_text())
    reference = corners.parse((CASES / "strap_reference.spice").read_text())
    names = corners.name_map(magic, reference)
    assert names["m1_30_54#"] == "net_0_15_0_27_m1"
    assert names["a_10_20#"] == "a" and names["a_30_40#"] == "b"
    pairs = corners.pair_totals(magic["capacitors"], names)
    assert pairs[("net_0_15_0_27_m1", "vss")] == pytest.approx(4e-17)
    assert pairs[("a", "vss")] == pytest.approx(2.5e-16)


def test_resistor_body_at_another_place_fails():
    magic = corners.parse((CASES / "strap_magic_moved.spice").read_text())
    reference = corners.parse((CASES / "strap_reference.spice").read_text())
    with pytest.raises(corners.ExtractionError, match="m1_30_56#"):
        corners.name_map(magic, reference)


def test_signoff_ties_are_kept_in_the_written_netlist():
    reference = corners.parse((CASES / "strap_reference.spice").read_text())
    text = corners.write_netlist(reference, {("a", "vss"): 2.5e-16}, "ngspice(hrhc)")
    assert "Rfloat0 net_0_15_0_27_m1 0 1e15" in text
    assert "R0 a b sky130_fd_pr__res_generic_m1 w=0.28 l=0.4" in text


def test_position_is_in_um_with_underscores():
    assert corners.position("30") == "0_15"
    assert corners.position("3600") == "18"
    assert corners.position("13370") == "66_85"
