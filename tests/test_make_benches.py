# ------------------------------------------------------------------------
# test_make_benches.py  stimulus and pattern check of the macro decks
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_benches as benches  # noqa: E402

VDD = 1.8


def waveform(text):
    """Time and level pairs of a pwl() written by the generator, vdd = VDD."""
    body = re.fullmatch(r"pwl\((.*)\)", text)
    if not body:
        raise ValueError(f"not a pwl: {text[:40]}")
    words = body[1].split()
    if len(words) % 2:
        raise ValueError("odd pwl")
    points = []
    for time, value in zip(words[::2], words[1::2]):
        points.append((float(time.rstrip("n")), VDD if value == "{vdd}" else float(value)))
    return points


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return round(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0), 6)
    return points[-1][1]


# ------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------

def test_window_holds_value_and_flips_after_hold():
    cycles = [benches.Access(5, True, [1] * 16, False), benches.Access(10, False, [0] * 16, False)]
    a0 = waveform(benches.windowed(cycles, "a0", False))
    a1 = waveform(benches.windowed(cycles, "a1", False))
    edge = benches.edge_time(1)
    assert level_at(a1, edge - 1.6) == VDD
    assert level_at(a1, edge - 1.5) == VDD
    assert level_at(a1, edge + 0.6) == 0.0
    edge = benches.edge_time(1)
    assert level_at(a0, edge - 1.5) == 0.0
    assert level_at(a0, edge + 0.5) == 0.0
    assert level_at(a0, edge + 0.6) == VDD
    assert level_at(a0, edge - 1.6) == 0.0
    first = benches.edge_time(0)
    assert level_at(a0, first) == VDD
    assert level_at(a0, first + 1.0) == 0.0


def test_unselected_port_is_the_complement():
    cycles = [benches.Access(3, True, [1, 0] * 8, True), benches.Access(12, False, [0, 1] * 8, True)]
    for pin in ("a0", "a2", "we", "d0", "d1"):
        selected = waveform(benches.windowed(cycles, pin, True))
        other = waveform(benches.windowed(cycles, pin, False))
        for time in (1.0, 4.0, 5.0, 5.4, 12.0, 24.0, 25.0, 30.0):
            assert level_at(selected, time) + level_at(other, time) == pytest.approx(VDD)


def test_clock_edges_at_the_period():
    clock = waveform(benches.clock(3))
    for cycle in range(3):
        edge = benches.edge_time(cycle)
        assert level_at(clock, edge) == pytest.approx(VDD / 2)
        assert level_at(clock, edge + 5) == VDD
        assert level_at(clock, edge + 15) == 0.0


def test_checkerboard_rows_alternate_and_repeat_every_second_row():
    assert benches.checkerboard(0)[:4] == [0, 1, 0, 1]
    assert benches.checkerboard(1)[:4] == [1, 0, 1, 0]
    assert benches.checkerboard(3) == benches.checkerboard(11)
    assert benches.checkerboard(4, inverse=True) == [1 - bit for bit in benches.checkerboard(4)]


def test_pattern_sequence():
    cycles = benches.pattern_cycles()
    assert len(cycles) == 64
    for index, cycle in enumerate(cycles):
        phase, step = divmod(index, 32)
        assert cycle.test == bool(phase)
        assert cycle.write == (step < 16)
        if not cycle.write:
            write = cycles[index - 16]
            assert write.write and write.address == cycle.address
            assert cycle.data == [1 - bit for bit in write.data]
    assert sorted(cycle.address for cycle in cycles[:16]) == list(range(16))
    assert sorted(cycle.address for cycle in cycles[32:48]) == list(range(16))
    assert cycles[32].data == benches.checkerboard(cycles[32].address, inverse=True)


def test_test_enable_changes_in_the_low_phase_before_the_test_port_half():
    points = waveform(benches.test_enable(benches.pattern_cycles()))
    edge = benches.edge_time(32)
    assert level_at(points, benches.edge_time(31) + 10.5) == 0.0
    assert level_at(points, edge - 1.5) == VDD


# ------------------------------------------------------------------------
# pattern check, run by ngspice on ideal stand-in waveforms
# ------------------------------------------------------------------------

def stand_in(corrupt_row=None, corrupt_bit=None, drop_row=None):
    """An ideal rowsieve_macro replacement that drives wl and q as a good macro would."""
    cycles = benches.pattern_cycles()
    rows = {j: [(0.0, 0.0)] for j in range(16)}
    outputs = {b: [(0.0, 0.0)] for b in range(16)}
    for index, cycle in enumerate(cycles):
        edge = benches.edge_time(index)
        active = [cycle.address] + ([corrupt_row[1]] if corrupt_row and corrupt_row[0] == index else [])
        for j in active:
            rows[j] += [(edge + 0.3, 0.0), (edge + 0.4, VDD), (edge + 2.0, VDD), (edge + 2.1, 0.0)]
        if not cycle.write:
            for bit in range(16):
                stored = 1 - cycle.data[bit]
                if corrupt_bit == (index, bit):
                    stored = 1 - stored
                last = outputs[bit][-1][1]
                outputs[bit] += [(edge + 1.0, last), (edge + 1.1, stored * VDD)]
    lines = [".subckt rowsieve_macro clk ten a0 a1 a2 a3 we "
             + " ".join(f"d{i}" for i in range(16)) + " ta0 ta1 ta2 ta3 twe "
             + " ".join(f"td{i}" for i in range(16)) + " " + " ".join(f"q{i}" for i in range(16)) + " vdd vss"]
    for j, points in rows.items():
        if j == drop_row:
            continue
        lines.append(f"vwl{j} wl{j} vss pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")")
    for b, points in outputs.items():
        lines.append(f"vq{b} q{b} vss pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")")
    lines.append(".ends rowsieve_macro")
    return "\n".join(lines)


def run_pattern(tmp_path, **corruption):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = benches.pattern().split("\n")
    kept = [line for line in deck if not line.startswith((".include", "xq"))]
    kept.insert(1, f".param vdd={VDD}")
    kept.insert(2, stand_in(**corruption))
    path = tmp_path / "pattern.sp"
    path.write_text("\n".join(kept))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)", result.stdout, re.M))
    if "bits_correct" not in figures:
        raise RuntimeError("no bits_correct in ngspice output:\n" + result.stdout[-2000:])
    return {name: float(value) for name, value in figures.items()}


def test_pattern_counts_every_bit_of_a_good_run(tmp_path):
    figures = run_pattern(tmp_path)
    assert figures["bits_correct"] == 512
    assert figures["wordline_errors"] == 0
    assert figures["wl_unselected_peak_mv"] < 10


def test_second_row_in_a_write_cycle_voids_the_word(tmp_path):
    cycles = benches.pattern_cycles()
    write = 3
    other = (cycles[write].address + 8) % 16
    figures = run_pattern(tmp_path, corrupt_row=(write, other))
    assert figures["bits_correct"] == 512 - 16
    assert figures["wordline_errors"] == 1
    assert figures["wl_unselected_peak_mv"] == pytest.approx(1000 * VDD, rel=0.01)


def test_second_row_in_a_read_cycle_voids_the_word(tmp_path):
    figures = run_pattern(tmp_path, corrupt_row=(50, 7))
    assert figures["bits_correct"] == 512 - 16


def test_one_wrong_bit_costs_one_bit(tmp_path):
    figures = run_pattern(tmp_path, corrupt_bit=(20, 15))
    assert figures["bits_correct"] == 511


def test_missing_wordline_fails(tmp_path):
    try:
        figures = run_pattern(tmp_path, drop_row=5)
    except RuntimeError:
        return
    assert figures["bits_correct"] < 512


# ------------------------------------------------------------------------
# read check, run by ngspice on ideal stand-in waveforms
# ------------------------------------------------------------------------

SE_DELAY = 1.0     # ns from the edge
Q_DELAY = (1.2, 1.3, 1.25)
WL_EN_DELAY = 0.4
FAR_DELAY = {2: 0.35, 4: 0.55}


def read_stand_in(falls, far_delay=FAR_DELAY):
    """An ideal rowsieve_macro that fires se and lets one bitline of bit 15 fall.

    falls lists, per read, the bitline that falls ("bl" or "blb") and by how
    many volts. q15 follows the stored bit Q_DELAY after each read's edge.
    """
    cycles = benches.read_cycles()
    reads = [index for index, cycle in enumerate(cycles) if not cycle.write]
    se = [(0.0, 0.0)]
    lines = {"bl": [(0.0, VDD)], "blb": [(0.0, VDD)]}
    q15 = [(0.0, 0.0)]
    wl_en = [(0.0, 0.0)]
    far = [(0.0, 0.0)]
    for index in range(len(cycles)):
        rise = benches.edge_time(index) + WL_EN_DELAY
        wl_en += [(rise - 0.05, 0.0), (rise + 0.05, VDD), (rise + 9.0, VDD), (rise + 9.1, 0.0)]
        if index in far_delay:
            arrive = rise + far_delay[index]
            far += [(arrive - 0.05, 0.0), (arrive + 0.05, VDD), (arrive + 8.0, VDD), (arrive + 8.1, 0.0)]
    for number, index in enumerate(reads):
        edge = benches.edge_time(index)
        fire = edge + SE_DELAY
        se += [(fire - 0.05, 0.0), (fire + 0.05, VDD), (edge + 9.0, VDD), (edge + 9.1, 0.0)]
        line, drop = falls[number]
        lines[line] += [(edge + 0.2, VDD), (fire, VDD - drop), (edge + 9.0, VDD - drop), (edge + 9.5, VDD)]
        other = "blb" if line == "bl" else "bl"
        lines[other] += [(edge + 9.5, VDD)]
        stored = 1 - cycles[index].data[benches.CRITICAL_BIT]
        q15 += [(edge + Q_DELAY[number] - 0.05, q15[-1][1]), (edge + Q_DELAY[number] + 0.05, stored * VDD)]
    body = lambda points: "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"
    ports = ("clk ten a0 a1 a2 a3 we " + " ".join(f"d{i}" for i in range(16)) + " ta0 ta1 ta2 ta3 twe "
             + " ".join(f"td{i}" for i in range(16)) + " " + " ".join(f"q{i}" for i in range(16)) + " vdd vss")
    text = [f".subckt rowsieve_macro {ports}", f"vse se vss {body(se)}",
            f"vbl bl15 vss {body(lines['bl'])}", f"vblb blb15 vss {body(lines['blb'])}",
            f"vwlen wl_en vss {body(wl_en)}", f"vfar wl15_15 vss {body(far)}", f"vq15 q15 vss {body(q15)}"]
    text += [f"rq{bit} q{bit} vss 1k" for bit in range(15)]
    text.append(".ends rowsieve_macro")
    return "\n".join(text)


def run_read(tmp_path, falls, far_delay=FAR_DELAY):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = benches.read().split("\n")
    kept = [line for line in deck if not line.startswith((".include", "xq"))]
    kept.insert(1, f".param vdd={VDD}")
    kept.insert(2, read_stand_in(falls, far_delay))
    path = tmp_path / "read.sp"
    path.write_text("\n".join(kept))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)", result.stdout, re.M))
    for name in ("split_mv", "access_ns", "wl_far_ns"):
        if name not in figures:
            raise RuntimeError(f"no {name} in ngspice output:\n" + result.stdout[-2000:])
    return {name: float(value) for name, value in figures.items()}


def test_read_split_is_the_worst_signed_split(tmp_path):
    figures = run_read(tmp_path, [("blb", 0.20), ("bl", 0.15), ("blb", 0.25)])
    assert figures["split_mv"] == pytest.approx(150, abs=2)
    assert figures["access_ns"] == pytest.approx(max(Q_DELAY[1:]), abs=0.02)
    assert figures["wl_far_ns"] == pytest.approx(max(FAR_DELAY.values()), abs=0.01)


def test_far_end_rise_is_the_latest_in_either_order(tmp_path):
    figures = run_read(tmp_path, [("blb", 0.20), ("bl", 0.15), ("blb", 0.25)], far_delay={2: 0.62, 4: 0.31})
    assert figures["wl_far_ns"] == pytest.approx(0.62, abs=0.01)


def test_read_split_is_negative_when_the_wrong_line_falls(tmp_path):
    figures = run_read(tmp_path, [("blb", 0.20), ("blb", 0.15), ("blb", 0.25)])
    assert figures["split_mv"] == pytest.approx(-150, abs=2)


def test_read_split_is_negative_with_crossed_bitlines(tmp_path):
    figures = run_read(tmp_path, [("bl", 0.20), ("blb", 0.15), ("bl", 0.25)])
    assert figures["split_mv"] == pytest.approx(-250, abs=2)
