# ------------------------------------------------------------------------
# test_offset_deck.py  offset ramp and its read-out, on a stand-in amplifier
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
VDD = 1.8


def stand_in(threshold):
    """A comparator that samples bl - blb against threshold within 0.2 ns of
    each rising se edge and holds its decision on q."""
    return [
        f"bcmp   cmp  0    v = v(bl)-v(blb) > {threshold} ? {VDD} : 0",
        "rdel   se   sed2 1k",
        "cdel   sed2 0    0.3p",
        f"bedge  edge 0    v = v(se) > {VDD / 2} && v(sed2) < {VDD / 2} ? {VDD} : 0",
        "ssamp  cmp  held edge 0 sample",
        f".model sample sw vt={VDD / 2} vh=0.01 ron=100 roff=1e12",
        "chold  held 0    10f",
        "bq     q    0    v = v(held)",
    ]


def offset_of(tmp_path, threshold):
    """The deck's printed offset with the column and data path replaced by
    the stand-in; None when the deck prints none."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    kept, continued = [], False
    for line in DECK.read_text().splitlines():
        if line.startswith(".include"):
            continue
        if line.startswith(("xcol", "xio")):
            continued = True
            continue
        if continued and line.startswith("+"):
            continue
        continued = False
        kept.append(line)
    kept[1:1] = [f".param vdd={VDD}"] + stand_in(threshold)
    path = tmp_path / "offset.sp"
    path.write_text("\n".join(kept) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    found = re.findall(r"^offset_mv = ([-+0-9.e]+)", result.stdout, re.M)
    return float(found[0]) if found else None


# first ramp value at an se edge past the threshold: fine steps of 1.998 mV
# within 60 mV, coarse steps of about 10 mV beyond
@pytest.mark.parametrize("threshold, expected", [(0.005, 6.244), (-0.020, -19.730),
                                                 (0.105, 110.140), (-0.145, -139.821)])
def test_offset_known_answer(tmp_path, threshold, expected):
    assert offset_of(tmp_path, threshold) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("threshold", [0.3, -0.3])
def test_offset_off_the_ramp_gives_no_figure(tmp_path, threshold):
    assert offset_of(tmp_path, threshold) is None
