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
    lines = [".subckt rowsieve_macro_routed clk ten a0 a1 a2 a3 we "
             + " ".join(f"d{i}" for i in range(16)) + " ta0 ta1 ta2 ta3 twe "
             + " ".join(f"td{i}" for i in range(16)) + " " + " ".join(f"q{i}" for i in range(16)) + " vdd vss"]
    for j, points in rows.items():
        if j == drop_row:
            continue
        lines.append(f"vwl{j} wl{j} vss pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")")
    for b, points in outputs.items():
        lines.append(f"vq{b} q{b} vss pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")")
    lines.append(".ends rowsieve_macro_routed")
    return "\n".join(lines)


def without_level(deck):
    """The deck's lines without its macro level, which a stand-in replaces."""
    start = deck.index(next(line for line in deck if line.startswith(".subckt rowsieve_macro_routed")))
    stop = deck.index(".ends rowsieve_macro_routed")
    return deck[:start] + deck[stop + 1:]


def simulate(tmp_path, name, lines, required):
    """Runs a stand-in deck in ngspice and returns its printed figures;
    a figure in required that is not printed fails the run."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)", result.stdout, re.M))
    for figure in required:
        if figure not in figures:
            raise RuntimeError(f"no {figure} in ngspice output:\n" + result.stdout[-2000:])
    return {figure: float(value) for figure, value in figures.items()}


def run_pattern(tmp_path, **corruption):
    deck = without_level(benches.pattern().split("\n"))
    kept = [line for line in deck if not line.startswith((".include", "xq", ".ic", "+ v("))]
    kept.insert(1, f".param vdd={VDD}")
    kept.insert(2, stand_in(**corruption))
    return simulate(tmp_path, "pattern", kept, ("bits_correct",))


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
# read sequence and initial state
# ------------------------------------------------------------------------

def test_read_sequence_writes_then_reads_the_end_rows_and_the_inner_pair():
    cycles = benches.read_cycles()
    assert [(cycle.address, cycle.write) for cycle in cycles] == [
        (15, True), (0, True), (8, True), (7, True), (15, False), (0, False), (8, False), (7, False)]
    reads = [benches.stored_word(cycle.address) for cycle in cycles if not cycle.write]
    for first, second in zip(reads, reads[1:]):
        assert all(a != b for a, b in zip(first, second))


def test_read_word_holds_both_neighbour_patterns():
    word = benches.WORD
    assert [word[bit] for bit in range(8)] == [1, 0, 1, 0, 1, 0, 1, 0]
    assert [word[bit] for bit in range(8, 16)] == [1] * 8
    assert benches.COMPLEMENT == [1 - bit for bit in word]
    inner_alike = [bit for bit in range(1, 15) if word[bit - 1] == word[bit] == word[bit + 1]]
    inner_alternating = [bit for bit in range(1, 15) if word[bit - 1] != word[bit] != word[bit + 1]]
    assert inner_alike == list(range(9, 15))
    assert inner_alternating == list(range(1, 8))


def test_every_written_cell_starts_opposite_to_its_first_write():
    cycles = benches.read_cycles()
    cells = benches.initial_cells(cycles, benches.COMPLEMENT)
    for cycle in cycles:
        if cycle.write:
            assert cells[cycle.address] == [1 - bit for bit in cycle.data]
    assert cells[3] == benches.COMPLEMENT
    pattern = benches.pattern_cycles()
    cells = benches.initial_cells(pattern, benches.COMPLEMENT)
    assert cells[6] == benches.checkerboard(6, inverse=True)


def test_initial_state_names_both_nodes_of_every_cell_and_the_output_latch():
    cells = {row: [row % 2] * 16 for row in range(16)}
    text = "\n".join(benches.initial_lines(cells, outputs=[1] * 16))
    assert "v(xm.xbank.xcol15_x3_q)={vdd} v(xm.xbank.xcol15_x3_qb)=0" in text
    assert "v(xm.xbank.xcol0_x4_q)=0 v(xm.xbank.xcol0_x4_qb)={vdd}" in text
    assert "v(xm.xio9.data)={vdd} v(xm.xio9.data_b)=0" in text
    assert text.count("_qb)=") == 256


# ------------------------------------------------------------------------
# read check, run by ngspice on ideal stand-in waveforms
# ------------------------------------------------------------------------

SE_AT = 1.5        # ns after the edge
WL_EN_AT = 0.4
PCH_AT = 0.2       # pch_b ramps over 0.1 ns from here, 90% at +0.09
KICK_AFTER = 0.05  # high bitline starts to fall this long after se


# stand-in supply resistors of the blocks, each drawing a known current
BLOCK_LOADS = {"control": 10e3, "decoder": 20e3, "bank": 5e3, "data": 40e3}
DUMMY_AFTER = 0.02  # dummy row's fall after the read rows, ns


def read_stand_in(drops=None, q_delays=None, far=None, wl_off=1.0, wen_at=0.4, kick=0.3,
                  stuck_q=None, unflipped=None, wrong_line=None, se_at=None, no_se=None, extra=None):
    """An ideal macro level for the read deck, as block stand-ins and a
    level that places them.

    drops maps (read number, bit) to the low bitline's fall in volts (0.3 V
    elsewhere), q_delays maps (read number, bit) to q's change after the edge
    (1.8 ns elsewhere), far maps a read number to the far end's rise after
    wl_en (0.35 ns elsewhere), se_at a read number to se's rise after the
    edge (SE_AT elsewhere). wl_off is when every read row falls, wen_at
    when wen ramps in a write, kick the high bitline's fall after se.
    stuck_q leaves one bit of q in place in one read, unflipped starts one
    written cell already holding its data, wrong_line lets the high bitline
    fall in one read and bit, no_se leaves se low in one read, and extra
    adds 1 mA for 1 ns to one block's supply in one read, as (block, read).
    Returns the stand-in blocks and the macro level's text.
    """
    drops, q_delays, far, se_at = drops or {}, q_delays or {}, far or {}, se_at or {}
    cycles = benches.read_cycles()
    cells = benches.initial_cells(cycles, benches.COMPLEMENT)
    body = lambda points: "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"
    step = lambda points, at, value: points + [(at - 0.05, points[-1][1]), (at + 0.05, value)]

    wl_en, pch, wen, se, dummy = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    rows = {(row, bit): [(0.0, 0.0)] for row in benches.READ_ROWS for bit in range(16)}
    q = {bit: [(0.0, benches.COMPLEMENT[bit] * VDD)] for bit in range(16)}
    bl = {bit: [(0.0, VDD)] for bit in range(16)}
    blb = {bit: [(0.0, VDD)] for bit in range(16)}
    state = {(row, bit): [(0.0, cells[row][bit] * VDD)] for row in benches.READ_ROWS for bit in range(16)}
    pulses = {block: [] for block in BLOCK_LOADS}
    number = 0
    for index, cycle in enumerate(cycles):
        edge = benches.edge_time(index)
        wl_en = step(step(wl_en, edge + WL_EN_AT, VDD), edge + 9.0, 0.0)
        pch = step(step(pch, edge + PCH_AT + 0.05, VDD), edge + 10.5, 0.0)
        if cycle.write:
            wen = step(step(wen, edge + wen_at + 0.05, VDD), edge + 9.5, 0.0)
            for bit in range(16):
                if unflipped != (cycle.address, bit):
                    state[(cycle.address, bit)] = step(state[(cycle.address, bit)], edge + 1.0,
                                                       cycle.data[bit] * VDD)
                rows[(cycle.address, bit)] = step(step(rows[(cycle.address, bit)], edge + 0.6, VDD), edge + 9.0, 0.0)
            continue
        number += 1
        fire = edge + se_at.get(number, SE_AT)
        if no_se != number:
            se = step(step(se, fire, VDD), edge + 9.0, 0.0)
        dummy = step(step(dummy, edge + 0.6, VDD), edge + wl_off + DUMMY_AFTER, 0.0)
        if extra and extra[1] == number:
            pulses[extra[0]] += [(edge + 2.0, 0.0), (edge + 2.01, 1e-3), (edge + 2.99, 1e-3), (edge + 3.0, 0.0)]
        stored = benches.stored_word(cycle.address)
        for bit in range(16):
            rise = edge + WL_EN_AT + far.get(number, 0.35) if bit == 15 else edge + 0.6
            rows[(cycle.address, bit)] = step(step(rows[(cycle.address, bit)], rise, VDD), edge + wl_off, 0.0)
            low, high = (blb, bl) if stored[bit] else (bl, blb)
            if wrong_line == (number, bit):
                low, high = high, low
            drop = drops.get((number, bit), 0.3)
            low[bit] += [(edge + 0.5, VDD), (edge + 1.0, VDD - drop), (edge + 11.0, VDD - drop), (edge + 11.5, VDD)]
            high[bit] += [(fire + KICK_AFTER, VDD), (fire + KICK_AFTER + 0.2, VDD - kick),
                          (edge + 11.0, VDD - kick), (edge + 11.5, VDD)]
            if stuck_q != (number, bit):
                q[bit] = step(q[bit], edge + q_delays.get((number, bit), 1.8), stored[bit] * VDD)

    def supply(block):
        lines = [f"rsupply vdd vss {BLOCK_LOADS[block]:g}"]
        if pulses[block]:
            lines.append(f"iextra vdd vss pwl(0 0 " + " ".join(f"{t:.4f}n {v:g}" for t, v in pulses[block]) + ")")
        return lines

    blocks = [".subckt stand_bank vdd vss"] + supply("bank")
    for bit in range(16):
        for row in benches.READ_ROWS:
            blocks.append(f"v{row}_{bit} xcol{bit}_x{row}_q vss {body(state[(row, bit)])}")
            blocks.append(f"vwl{row}_{bit} wl{row}_{bit} vss {body(rows[(row, bit)])}")
        blocks += [f"vbl{bit} bl{bit} vss {body(bl[bit])}", f"vblb{bit} blb{bit} vss {body(blb[bit])}"]
    blocks.append(".ends stand_bank")
    blocks += [".subckt stand_control se wl_en pch_b wen vdd vss"] + supply("control")
    blocks += [f"vse se vss {body(se)}", f"vwlen wl_en vss {body(wl_en)}", f"vpch pch_b vss {body(pch)}",
               f"vwen wen vss {body(wen)}", f"vrwl rwl vss {body(dummy)}", ".ends stand_control"]
    blocks += [".subckt stand_decoder vdd vss"] + supply("decoder") + [".ends stand_decoder"]
    outputs = " ".join(f"q{bit}" for bit in range(16))
    blocks += [f".subckt stand_data {outputs} vdd vss"] + supply("data")
    blocks += [f"vq{bit} q{bit} vss {body(q[bit])}" for bit in range(16)] + [".ends stand_data"]

    ports = ("clk ten a0 a1 a2 a3 we " + " ".join(f"d{i}" for i in range(16)) + " ta0 ta1 ta2 ta3 twe "
             + " ".join(f"td{i}" for i in range(16)) + " " + outputs + " vdd vss")
    level = [".include stand_in.sp", f".subckt rowsieve_macro {ports}",
             "xctl   se wl_en pch_b wen vdd vss stand_control",
             "xdec   vdd vss stand_decoder",
             "xbank  vdd vss stand_bank",
             f"xio0   {outputs} vdd vss stand_data",
             ".ends rowsieve_macro"]
    return "\n".join(blocks), "\n".join(level)


READ_FIGURES = benches.READ_FIGURES


def run_read(tmp_path, required=READ_FIGURES, **stand_in):
    blocks, level = read_stand_in(**stand_in)
    (tmp_path / "stand_in.sp").write_text(blocks)
    deck = benches.read(level, "cr_se  se  vss  1f").split("\n")
    assert ".include ../circuits/stand_in.sp" in deck
    kept = [line for line in deck if not line.startswith(("xq", ".ic", "+ v("))]
    kept = [line.replace("../circuits/", "") for line in kept]
    kept.insert(1, f".param vdd={VDD}")
    return simulate(tmp_path, "read", kept, required)


def block_energy(block):
    return VDD ** 2 / BLOCK_LOADS[block] * 20e-9 * 1e12


def test_read_figures_of_a_good_run(tmp_path):
    figures = run_read(tmp_path, drops={(3, 7): 0.2}, q_delays={(2, 4): 2.1}, far={4: 0.5})
    assert figures["split_mv"] == pytest.approx(200, abs=2)
    assert figures["access_ns"] == pytest.approx(2.1, abs=0.01)
    assert figures["wl_far_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["wl_kick_pct"] == pytest.approx(0, abs=1)
    assert figures["wen_margin_ps"] == pytest.approx(160, abs=5)
    assert figures["energy_pj"] == pytest.approx(sum(block_energy(block) for block in BLOCK_LOADS), rel=0.01)
    for block in BLOCK_LOADS:
        assert figures[f"energy_{block}_pj"] == pytest.approx(block_energy(block), rel=0.01)
    assert figures["dout_hold_ns"] == pytest.approx(1.76, abs=0.02)
    assert figures["wl_se_ps"] == pytest.approx(460, abs=5)
    assert figures["dummy_lag_ps"] == pytest.approx(1000 * DUMMY_AFTER, abs=2)


def test_worst_split_and_access_in_either_order(tmp_path):
    figures = run_read(tmp_path, drops={(1, 15): 0.25, (4, 0): 0.12}, q_delays={(1, 0): 2.4, (4, 9): 2.2})
    assert figures["split_mv"] == pytest.approx(120, abs=2)
    assert figures["access_ns"] == pytest.approx(2.4, abs=0.01)
    figures = run_read(tmp_path, drops={(1, 15): 0.12, (4, 0): 0.25}, q_delays={(1, 0): 2.2, (4, 9): 2.4})
    assert figures["split_mv"] == pytest.approx(120, abs=2)
    assert figures["access_ns"] == pytest.approx(2.4, abs=0.01)


def test_split_is_negative_when_the_high_line_falls(tmp_path):
    figures = run_read(tmp_path, wrong_line=(2, 8))
    assert figures["split_mv"] == pytest.approx(-300, abs=2)


def test_kickback_into_an_open_row_is_seen(tmp_path):
    figures = run_read(tmp_path, wl_off=3.0)
    assert figures["wl_kick_pct"] == pytest.approx(100, abs=1)


def test_open_row_without_kickback_is_judged_at_the_falling_edge(tmp_path):
    figures = run_read(tmp_path, wl_off=3.0, kick=0.01)
    assert figures["wl_kick_pct"] == pytest.approx(0, abs=1)


def test_write_enable_before_precharge_off_is_negative(tmp_path):
    figures = run_read(tmp_path, wen_at=0.15)
    assert figures["wen_margin_ps"] == pytest.approx(-90, abs=5)


def test_far_end_rise_is_the_latest_in_either_order(tmp_path):
    assert run_read(tmp_path, far={1: 0.62, 3: 0.31})["wl_far_ns"] == pytest.approx(0.62, abs=0.01)
    assert run_read(tmp_path, far={1: 0.31, 3: 0.62})["wl_far_ns"] == pytest.approx(0.62, abs=0.01)


def test_blocks_are_taken_from_the_costliest_read(tmp_path):
    figures = run_read(tmp_path, extra=("decoder", 3))
    pulse = 1e-3 * 1e-9 * VDD * 1e12
    assert figures["energy_decoder_pj"] == pytest.approx(block_energy("decoder") + pulse, rel=0.02)
    assert figures["energy_bank_pj"] == pytest.approx(block_energy("bank"), rel=0.01)
    assert figures["energy_pj"] == pytest.approx(sum(block_energy(block) for block in BLOCK_LOADS) + pulse, rel=0.01)


def test_sense_after_wordline_is_the_least_in_either_order(tmp_path):
    assert run_read(tmp_path, se_at={1: 1.2, 4: 1.4})["wl_se_ps"] == pytest.approx(160, abs=5)
    assert run_read(tmp_path, se_at={1: 1.4, 4: 1.2})["wl_se_ps"] == pytest.approx(160, abs=5)


def test_sense_before_the_wordline_falls_is_negative(tmp_path):
    figures = run_read(tmp_path, se_at={2: 0.9})
    assert figures["wl_se_ps"] == pytest.approx(-140, abs=5)


def test_read_without_se_gives_no_sense_figure(tmp_path):
    with pytest.raises(RuntimeError, match="wl_se_ps"):
        run_read(tmp_path, required=("wl_se_ps",), no_se=3)


BLOCK_LEVEL = [".include rowsieve_control.sp", ".subckt rowsieve_macro a q vdd vss",
               "xctl a b vdd vss rowsieve_control", "xdly b c vdd vss rowsieve_delay_chain",
               "xdec c", "+      w vdd vss rowsieve_row_decoder", "xbank w vdd vss rowsieve_bank",
               "xio0 q w vdd vss rowsieve_data_io", "xio1 q w vdd vss rowsieve_data_io",
               ".ends rowsieve_macro"]


def test_block_level_keeps_every_block_on_its_own_supply():
    includes, level = benches.block_macro("\n".join(BLOCK_LEVEL), "* route\ncr_b   b   vss  1f")
    assert includes == [".include ../circuits/rowsieve_control.sp"]
    words = [line.split() for line in level]
    assert words[0] == [".subckt", "rowsieve_macro_blocks", "a", "q", "vdd_control", "vdd_decoder",
                        "vdd_bank", "vdd_data", "vss"]
    assert words[1][-3] == words[2][-3] == "vdd_control"
    assert words[3] == ["xdec", "c", "w", "vdd_decoder", "vss", "rowsieve_row_decoder"]
    assert [line[-3] for line in words[4:7]] == ["vdd_bank", "vdd_data", "vdd_data"]
    assert words[8] == ["cr_b", "b", "vss", "1f"]
    assert words[9] == [".ends", "rowsieve_macro_blocks"]
    assert not any("vdd" in line for line in words[1:-1] for line in [line[:-3] + line[-2:]])


def test_routed_level_keeps_the_macro_ports():
    _, level = benches.block_macro("\n".join(BLOCK_LEVEL), "cr_w w vss 2.5f\ncr_c c vss 1f", per_block=False)
    words = [line.split() for line in level]
    assert words[0] == [".subckt", "rowsieve_macro_routed", "a", "q", "vdd", "vss"]
    assert words[3] == ["xdec", "c", "w", "vdd", "vss", "rowsieve_row_decoder"]
    assert words[-3:] == [["cr_w", "w", "vss", "2.5f"], ["cr_c", "c", "vss", "1f"], [".ends", "rowsieve_macro_routed"]]


def test_routes_must_land_on_the_level_and_the_level_hold_only_blocks():
    text = "\n".join(BLOCK_LEVEL)
    with pytest.raises(ValueError, match="no block uses"):
        benches.block_macro(text, "cr_lt lt vss 1f")
    with pytest.raises(ValueError, match="not a route"):
        benches.block_macro(text, "cr_b b 0 1f")
    with pytest.raises(ValueError, match="no route"):
        benches.block_macro(text, "* nothing")
    with pytest.raises(ValueError, match="not a block"):
        benches.block_macro(text.replace(".ends", "cw_b b vss 1f\n.ends"), "cr_b b vss 1f")


def test_macro_decks_take_every_route():
    routes = benches.route_lines(benches.ROUTES.read_text())
    assert len(routes) == 14
    for deck in (benches.pattern(), benches.read(), benches.leakage(), benches.bist_cosim()):
        for line in routes:
            assert line.split() in [row.split() for row in deck.splitlines()]


def test_block_level_refuses_a_stray_or_missing_block():
    head, tail = ".subckt rowsieve_macro a vdd vss", ".ends rowsieve_macro"
    blocks = ["xctl a vdd vss c", "xdec a vdd vss d", "xbank a vdd vss b", "xio0 a vdd vss i"]
    with pytest.raises(ValueError, match="xfoo"):
        benches.block_macro("\n".join([head] + blocks + ["xfoo a vdd vss f", tail]))
    with pytest.raises(ValueError, match="decoder"):
        benches.block_macro("\n".join([head] + blocks[:1] + blocks[2:] + [tail]))
    with pytest.raises(ValueError, match="not on vdd"):
        benches.block_macro("\n".join([head] + blocks + ["xio1 a vddx vss i", tail]))
    with pytest.raises(ValueError, match="no rowsieve_macro"):
        benches.block_macro("\n".join(blocks))


def test_read_with_no_output_edge_fails(tmp_path):
    with pytest.raises(RuntimeError, match="access_ns"):
        run_read(tmp_path, stuck_q=(3, 11))


def test_write_that_flips_nothing_fails(tmp_path):
    with pytest.raises(RuntimeError, match="access_ns"):
        run_read(tmp_path, unflipped=(8, 5))


# ------------------------------------------------------------------------
# bank: split with the neighbours alike and alternating
# ------------------------------------------------------------------------

def test_bank_reads_keep_each_inner_column_on_its_bit():
    reads = [word for write, word in benches.bank_cycles() if not write]
    assert reads[0] == [1] * 16 and reads[2] == [0] * 16
    for bit, (alike, alternating) in benches.bank_reads().items():
        assert reads[alike - 1][bit] == reads[alternating - 1][bit]
        neighbours = reads[alternating - 1][bit - 1], reads[alternating - 1][bit + 1]
        assert neighbours == (1 - reads[alternating - 1][bit],) * 2
    assert sorted(benches.bank_reads()) == list(range(1, 15))


def bank_stand_in(splits=None, wrong_line=None):
    """An ideal rowsieve_bank for the bank deck: in each read the low bitline
    of every column falls by splits[(read, bit)] volts (0.4 V elsewhere)
    before se, and wrong_line lets the other line fall instead."""
    splits = splits or {}
    reads = [word for write, word in benches.bank_cycles() if not write]
    starts = [benches.edge_time(index) for index, (write, _) in enumerate(benches.bank_cycles()) if not write]
    body = lambda points: "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"
    ports = " ".join(f"wl{row}" for row in range(16)) + " pch_b wen se " + " ".join(
        f"{name}{bit}" for name in ("wd", "wdb", "outp", "outn") for bit in range(16)) + " vdd vss"
    text = [f".subckt rowsieve_bank {ports}"]
    for bit in range(16):
        bl, blb = [(0.0, VDD)], [(0.0, VDD)]
        for number, (start, word) in enumerate(zip(starts, reads), start=1):
            low, high = (blb, bl) if word[bit] else (bl, blb)
            if wrong_line == (number, bit):
                low, high = high, low
            drop = splits.get((number, bit), 0.4)
            low += [(start + 0.3, VDD), (start + 0.4, VDD - drop), (start + 9.0, VDD - drop), (start + 9.5, VDD)]
            high += [(start + 0.3, VDD), (start + 9.5, VDD)]
        text += [f"vbl{bit} bl{bit} vss {body(bl)}", f"vblb{bit} blb{bit} vss {body(blb)}"]
    text += [".ends rowsieve_bank",
             ".subckt rowsieve_data_io d td tsel tsel_b lt lt_b outp outn wd wdb q rdq vdd vss", "rq q vss 1k",
             ".ends rowsieve_data_io"]
    return "\n".join(text)


def run_bank(tmp_path, reads_with_se=3, **stand_in):
    deck = benches.bank().split("\n")
    kept = [line for line in deck if not line.startswith((".include", "xq", ".ic", "+ v("))]
    if reads_with_se < 3:
        # se stops after the given number of reads
        end = benches.edge_time(2 * reads_with_se) - 1.0
        kept = [line.replace("vse", "vsefull", 1) if line.startswith("vse ") else line for line in kept]
        kept.append(f"vcut se_s se_cut pwl(0 0 {end:g}n 0 {end + 0.1:g}n 10)")
        kept = [line.replace("rse     se_s se 1k", "rse     se_cut se 1k") for line in kept]
    kept.insert(1, f".param vdd={VDD}")
    kept.insert(2, bank_stand_in(**stand_in))
    return simulate(tmp_path, "bank", kept, ("coupling_ratio", "split_alike_mv", "split_alternating_mv"))


def test_bank_ratio_of_a_known_pair(tmp_path):
    figures = run_bank(tmp_path, splits={(1, 9): 0.2})
    assert figures["coupling_ratio"] == pytest.approx(0.5, abs=0.01)
    assert figures["split_alike_mv"] == pytest.approx(200, abs=2)
    assert figures["split_alternating_mv"] == pytest.approx(400, abs=2)


def test_bank_ratio_takes_the_worse_pattern_in_either_order(tmp_path):
    figures = run_bank(tmp_path, splits={(2, 9): 0.1, (3, 4): 0.3})
    assert figures["coupling_ratio"] == pytest.approx(0.25, abs=0.01)
    assert figures["split_alternating_mv"] == pytest.approx(100, abs=2)
    figures = run_bank(tmp_path, splits={(2, 4): 0.3, (1, 9): 0.1})
    assert figures["coupling_ratio"] == pytest.approx(0.25, abs=0.01)
    assert figures["split_alike_mv"] == pytest.approx(100, abs=2)


def test_bank_edge_columns_are_not_judged(tmp_path):
    figures = run_bank(tmp_path, splits={(1, 15): 0.05, (2, 0): 0.05})
    assert figures["coupling_ratio"] == pytest.approx(1.0, abs=0.01)


def test_bank_wrong_way_split_gives_a_negative_ratio(tmp_path):
    figures = run_bank(tmp_path, wrong_line=(2, 6))
    assert figures["coupling_ratio"] == pytest.approx(-1.0, abs=0.01)


def test_bank_read_without_se_fails(tmp_path):
    with pytest.raises(RuntimeError, match="coupling_ratio"):
        run_bank(tmp_path, reads_with_se=2)


# ------------------------------------------------------------------------
# read window bench
# ------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "benches"


def test_window_sequence_writes_the_inner_pair_then_reads_it_back():
    cycles = benches.window_cycles()
    assert [(cycle.address, cycle.write) for cycle in cycles] == [(8, True), (7, True), (8, False), (7, False)]
    stored = [benches.stored_word(cycle.address)[15] for cycle in cycles if not cycle.write]
    assert stored == [1, 0]
    for cycle in cycles[2:]:
        assert cycle.data == [1 - bit for bit in benches.stored_word(cycle.address)]


def test_window_column_starts_opposite_to_what_it_reads():
    cells = benches.window_cells(benches.window_cycles())
    assert cells[8] == 0 and cells[7] == 1
    assert cells[3] == benches.COMPLEMENT[15] == 0
    assert len(cells) == 16


def test_sizes_are_read_from_the_sizes_file():
    size = benches.sizes((CASES / "sizes_good.sp").read_text())
    assert size["sa_tail_w"] == 2.0
    assert size["sa_tail_l"] == 0.2
    assert size["sa_in_w"] == 3.0


def test_sizes_without_a_tail_or_with_a_garbled_value_fail():
    with pytest.raises(ValueError, match="sa_tail_w"):
        benches.sizes((CASES / "sizes_no_tail.sp").read_text())
    with pytest.raises(ValueError):
        benches.sizes((CASES / "sizes_garbled.sp").read_text())
    with pytest.raises(ValueError):
        benches.sizes("")


def test_macro_lines_are_copied_with_the_bench_ground():
    text = (CASES / "macro_short.sp").read_text()
    straps = benches.macro_lines(text, r"rwl\d+_\d+")
    assert [line.split()[:3] for line in straps] == [["rwl3_0", "wl3", "wl3_0"], ["rwl3_1", "wl3_0", "wl3_1"]]
    with pytest.raises(ValueError, match="no line"):
        benches.macro_lines(text, r"rwl\d+_\d+x")


def test_gate_load_carries_its_junctions_on_its_rail():
    words = benches.gate_load("xse_n", "se", benches.NFET, 18.6, 0.18).split()
    assert words[:6] == ["xse_n", "0", "se", "0", "0", benches.NFET]
    values = dict(word.split("=") for word in words[6:])
    assert float(values["w"]) == pytest.approx(18.6)
    assert float(values["ad"]) == pytest.approx(0.29 * 18.6, rel=1e-3)
    assert float(values["pd"]) == pytest.approx(2 * 18.6 + 0.58, rel=1e-3)
    assert benches.gate_load("xpch_p", "pch_b", benches.PFET, 25.5, 0.15).split()[1] == "vdd"


def window_deck():
    return benches.window((CASES / "sizes_good.sp").read_text(), "cr_se  se  vss  1.5f")


def test_window_loads_the_read_rows_with_the_other_columns():
    deck = window_deck()
    for row in (8, 7):
        cells = re.findall(rf"^xl{row}_(\d+)\s+vdd vdd wl{row}_(\d+)\s+vdd 0 rowsieve_bitcell$", deck, re.M)
        assert sorted(int(bit) for bit, _ in cells) == list(range(15))
        assert all(bit == node for bit, node in cells)
    assert not re.search(r"^xl3_", deck, re.M)
    assert len(re.findall(r"^cl\d+_\d+\s+wl\d+_\d+\s+0 1\.76f$", deck, re.M)) == 16 * 15
    assert re.search(r"^xcol\s+wl0_15 wl1_15 .* wl15_15$", deck, re.M)
    assert len(re.findall(r"^rwl\d+_\d+\s", deck, re.M)) == 16 * 16


def test_window_spine_loads_scale_with_the_sizes():
    deck = window_deck()
    tail = re.search(r"^xse_n\s.*w=([0-9.]+) l=([0-9.]+)", deck, re.M)
    assert float(tail[1]) == pytest.approx(15 * 2.0)
    assert float(tail[2]) == pytest.approx(0.2)
    assert re.search(r"^cs_se\s+se\s+0 68\.85f$", deck, re.M)
    assert re.search(r"^cr_se\s+se\s+0\s+1\.5f$", deck, re.M)
    assert re.search(r"^cd_ltw\s+ltw\s+0 22\.5f$", deck, re.M)


def test_window_initial_state_of_the_column_and_the_load_cells():
    deck = window_deck().replace("\n+ ", " ")
    assert "v(xcol.x8_q)=0 v(xcol.x8_qb)={vdd}" in deck
    assert "v(xcol.x7_q)={vdd} v(xcol.x7_qb)=0" in deck
    assert "v(xl8_0.q)={vdd} v(xl8_0.qb)=0" in deck
    assert "v(xl7_0.q)=0 v(xl7_0.qb)={vdd}" in deck
    assert "v(xio.data)=0 v(xio.data_b)={vdd}" in deck


# ------------------------------------------------------------------------
# window check, run by ngspice on ideal stand-in waveforms
# ------------------------------------------------------------------------

def window_stand_in(drops=None, wrong_line=None, missing_se=None, se_in_write=False):
    """Ideal se, bl and blb for the window deck.

    drops maps a read's cycle to the low line's fall (0.3 V elsewhere),
    wrong_line lets the high line fall in that cycle instead, missing_se
    leaves se low in that cycle, and se_in_write fires se in the first write.
    """
    drops = drops or {}
    body = lambda points: "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"
    se, bl, blb = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VDD)]
    for index, cycle in enumerate(benches.window_cycles()):
        edge = benches.edge_time(index)
        if cycle.write:
            if se_in_write and index == 0:
                se += [(edge + 1.45, 0.0), (edge + 1.55, VDD), (edge + 8.95, VDD), (edge + 9.05, 0.0)]
            continue
        if missing_se != index:
            se += [(edge + 1.45, 0.0), (edge + 1.55, VDD), (edge + 8.95, VDD), (edge + 9.05, 0.0)]
        low = blb if benches.stored_word(cycle.address)[15] else bl
        if wrong_line == index:
            low = bl if low is blb else blb
        drop = drops.get(index, 0.3)
        low += [(edge + 0.5, VDD), (edge + 1.0, VDD - drop), (edge + 11.0, VDD - drop), (edge + 11.5, VDD)]
    return [f"vse se 0 {body(se)}", f"vbl bl 0 {body(bl)}", f"vblb blb 0 {body(blb)}"]


def run_window(tmp_path, **stand_in):
    deck = window_deck().split("\n")
    start = next(i for i, line in enumerate(deck) if line.startswith("* control, delay chain")) - 1
    end = next(i for i, line in enumerate(deck) if line == "* analysis") - 1
    kept = [line for line in deck[:start] if not line.startswith(".include")] + window_stand_in(**stand_in)
    kept += deck[end:]
    kept.insert(1, f".param vdd={VDD}")
    return simulate(tmp_path, "window", kept, ("split_mv",))


def test_window_split_of_a_good_run(tmp_path):
    assert run_window(tmp_path)["split_mv"] == pytest.approx(300, abs=2)


def test_window_split_is_the_worst_read_in_either_order(tmp_path):
    assert run_window(tmp_path, drops={2: 0.25, 3: 0.12})["split_mv"] == pytest.approx(120, abs=2)
    assert run_window(tmp_path, drops={2: 0.12, 3: 0.25})["split_mv"] == pytest.approx(120, abs=2)


def test_window_split_is_negative_when_the_high_line_falls(tmp_path):
    assert run_window(tmp_path, wrong_line=3)["split_mv"] == pytest.approx(-300, abs=2)
    assert run_window(tmp_path, wrong_line=2, drops={2: 0.2})["split_mv"] == pytest.approx(-200, abs=2)


def test_window_read_with_no_se_edge_fails(tmp_path):
    with pytest.raises(RuntimeError, match="split_mv"):
        run_window(tmp_path, missing_se=3)


def test_window_se_edge_in_a_write_does_not_stand_for_a_read(tmp_path):
    with pytest.raises(RuntimeError, match="split_mv"):
        run_window(tmp_path, missing_se=2, se_in_write=True)
