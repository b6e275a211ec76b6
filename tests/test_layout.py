# ------------------------------------------------------------------------
# test_layout.py  wordline strap resistance and sizes of the drawn column
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout = load(ROOT / "layout" / "rowsieve_column.py", "rowsieve_column_layout")


def test_strap_resistance_at_the_sheet_reference_temperature():
    squares = layout.PITCH / (layout.STRAP_TOP - layout.STRAP_BOTTOM)
    assert squares == pytest.approx(16.43, abs=0.01)
    assert layout.wordline_ohms("typical", 30.0) == pytest.approx(0.125 * squares, rel=1e-6)


def test_strap_resistance_rises_with_temperature_and_corner():
    cold = layout.wordline_ohms("low", -40.0)
    hot = layout.wordline_ohms("high", 125.0)
    assert cold == pytest.approx(1.42, abs=0.01)
    assert hot == pytest.approx(2.98, abs=0.01)
    assert cold < layout.wordline_ohms("typical", 27.0) < hot


def test_macro_ladder_is_the_drawn_strap_on_the_kit_model():
    macro = load(ROOT / "circuits" / "make_macro.py", "make_macro")
    text = macro.macro()
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("rwl")}
    assert len(rows) == 16 * 16
    assert rows["rwl15_15"] == ["wl15_14", "wl15_15", "sky130_fd_pr__res_generic_m1", "w=0.28", "l=4.6"]
    assert rows["rwl0_0"] == ["wl0", "wl0_0", "sky130_fd_pr__res_generic_m1", "w=0.28", "l=2.3"]


def test_sizes_are_read_from_the_param_lines(tmp_path):
    sizes = tmp_path / "sizes.sp"
    sizes.write_text("* sizes\n.param pd_w = 0.68   pd_l = 0.15\n.param sa_in_w=3.27 sa_in_l=0.25\n")
    assert layout.read_sizes(sizes) == {"pd_w": 0.68, "pd_l": 0.15, "sa_in_w": 3.27, "sa_in_l": 0.25}


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.read_sizes(tmp_path / "none.sp")
