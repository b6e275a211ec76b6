# ------------------------------------------------------------------------
# test_sizing.py  yield optimizer equations, clustering and reader
# ------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from rowsieve.sizing import clustering, compare, equations, netlists, population, reader
from rowsieve.sizing.optimizer import Candidate, split

CASES = Path(__file__).parent / "cases" / "sizing"


def candidate(ident, sizes, area):
    made = Candidate(ident, 1, np.array(sizes, dtype=float))
    made.area = area
    return made


# ------------------------------------------------------------------------
# cluster count and sample count
# ------------------------------------------------------------------------
def test_cluster_count_decays_from_most_to_two():
    assert equations.cluster_count(0, 0, 300, 10, 2) == 10
    assert equations.cluster_count(300, 0, 300, 10, 2) == 2
    assert equations.cluster_count(150, 0, 300, 10, 2) == 4


def test_cluster_count_when_first_feasible_is_last_generation():
    assert equations.cluster_count(20, 20, 20, 6, 2) == 6


def test_cluster_count_before_any_feasible_candidate():
    assert equations.cluster_count(3, None, 20, 6, 2) == 0
    assert equations.cluster_count(3, 5, 20, 6, 2) == 0


def test_sample_count():
    assert equations.sample_count(0.99, 3, 0.04) == 56
    assert equations.sample_count(0.5, 3, 0.04) == 200
    assert equations.sample_count(0.9, 3, 0.04, cap=1000) == 507


# ------------------------------------------------------------------------
# representatives
# ------------------------------------------------------------------------
LOWER = np.zeros(2)
UPPER = np.ones(2)


def two_groups():
    return [candidate(1, [0.10, 0.10], 5.0), candidate(2, [0.12, 0.11], 3.0), candidate(3, [0.11, 0.12], 4.0),
            candidate(4, [0.90, 0.90], 2.0), candidate(5, [0.88, 0.91], 7.0), candidate(6, [0.91, 0.89], 6.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_best_objective_member_in_both_orders(order):
    groups = clustering.representatives(two_groups()[::order], 2, LOWER, UPPER, seed=1)
    leaders = sorted(leader.ident for leader, _ in groups)
    assert leaders == [2, 4]
    for leader, members in groups:
        assert leader.area == min(member.area for member in members)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_areas_break_on_the_candidate_id(order):
    members = [candidate(8, [0.1, 0.1], 3.0), candidate(5, [0.2, 0.2], 3.0), candidate(9, [0.3, 0.3], 4.0)]
    assert clustering.best_objective(members[::order]).ident == 5


def test_fewer_distinct_candidates_than_clusters():
    feasible = two_groups()[:3]
    groups = clustering.representatives(feasible, 6, LOWER, UPPER, seed=1)
    assert len(groups) == 3
    assert sorted(len(members) for _, members in groups) == [1, 1, 1]


def test_duplicates_count_once_and_join_their_cluster():
    feasible = [candidate(1, [0.2, 0.2], 3.0), candidate(2, [0.2, 0.2], 3.0), candidate(3, [0.8, 0.8], 2.0)]
    groups = clustering.representatives(feasible, 6, LOWER, UPPER, seed=1)
    assert len(groups) == 2
    sizes = sorted(len(members) for _, members in groups)
    assert sizes == [1, 2]


def test_empty_feasible_set_gives_no_monte_carlo():
    assert clustering.representatives([], 6, LOWER, UPPER, seed=1) == []
    assert clustering.representatives(two_groups(), 0, LOWER, UPPER, seed=1) == []


# ------------------------------------------------------------------------
# yield on the 3 sigma footing
# ------------------------------------------------------------------------
def test_design_on_the_three_rows_scores_about_0995():
    value = equations.sample_yield((110.0, 10.0), (260.0, 20.0), (0.0, 15.0))
    expected = 0.998650 * 0.998650 * 0.997300
    assert value == pytest.approx(expected, abs=2e-5)
    assert 0.994 < value < 0.9952


def test_yield_terms_in_both_orders_of_the_figures():
    snm_weak = equations.log_tails((100.0, 10.0), (300.0, 20.0), (0.0, 10.0))
    write_weak = equations.log_tails((130.0, 10.0), (240.0, 20.0), (0.0, 10.0))
    assert snm_weak[0] == pytest.approx(math.log(0.977250), abs=1e-5)
    assert write_weak[1] == pytest.approx(math.log(0.977250), abs=1e-5)
    assert snm_weak[1] == pytest.approx(math.log(1 - 2.8665e-7), abs=1e-10)
    assert write_weak[0] == pytest.approx(math.log(1 - 2.8665e-7), abs=1e-10)
    assert sum(snm_weak) == pytest.approx(sum(write_weak))

    # the weaker of two unequal designs ranks lower whichever figure is weak
    weaker = equations.yield_score((95.0, 10.0), (300.0, 20.0), (0.0, 10.0))
    assert weaker < sum(write_weak)
    weaker = equations.yield_score((130.0, 10.0), (230.0, 20.0), (0.0, 10.0))
    assert weaker < sum(snm_weak)


def test_offset_term_is_two_sided_and_catches_a_doubled_sigma():
    plus = equations.log_tails((200, 10), (400, 10), (10.0, 15.0))[2]
    minus = equations.log_tails((200, 10), (400, 10), (-10.0, 15.0))[2]
    assert plus == pytest.approx(minus)
    narrow = math.exp(equations.log_tails((200, 10), (400, 10), (0.0, 15.0))[2])
    wide = math.exp(equations.log_tails((200, 10), (400, 10), (0.0, 30.0))[2])
    assert narrow == pytest.approx(0.99730, abs=1e-5)
    assert wide == pytest.approx(0.86639, abs=1e-5)


def test_designs_beyond_eight_sigma_still_rank():
    nine = equations.yield_score((170.0, 10.0), (500.0, 10.0), (0.0, 5.0))
    ten = equations.yield_score((180.0, 10.0), (500.0, 10.0), (0.0, 5.0))
    assert math.exp(nine) == math.exp(ten) == 1.0
    assert ten > nine


def test_constraint_miss_is_normalised():
    assert equations.constraint_miss(100, 250, 10, 20) == 0.0
    assert equations.constraint_miss(40, 250, 10, 20) == pytest.approx(0.5)
    assert equations.constraint_miss(100, 100, -90, 20) == pytest.approx(0.5 + 1.0)
    assert equations.constraint_miss(100, 250, 10, 7.5) == pytest.approx(0.5)


def test_pass_fraction_counts_every_limit():
    fraction = equations.pass_fraction([90, 70, 90, 90], [250, 250, 150, 250], [10, 10, 10, -50])
    assert fraction == pytest.approx(0.25)


def test_acceptance_at_mean_minus_3_8_sigma():
    assert equations.accepted((118.1, 10.0), (276.1, 20.0), (0.0, 12.0))
    assert not equations.accepted((117.9, 10.0), (276.1, 20.0), (0.0, 12.0))
    assert not equations.accepted((118.1, 10.0), (275.9, 20.0), (0.0, 12.0))
    assert not equations.accepted((118.1, 10.0), (276.1, 20.0), (0.0, 12.1))


# ------------------------------------------------------------------------
# strict reader
# ------------------------------------------------------------------------
def test_reader_takes_exactly_n_values():
    values = reader.read_file(CASES / "write_good.out", ("margin_mv",), 3)
    assert values["margin_mv"] == [412.5, 398.25, 405.0]


def test_non_flipping_write_sample_is_a_negative_margin():
    values = reader.read_file(CASES / "write_nonflip.out", ("margin_mv",), 3)
    assert values["margin_mv"][1] == -512.8


@pytest.mark.parametrize("case", ["write_garbled.out", "write_blank.out", "write_short.out",
                                  "write_incomplete.out", "write_empty.out", "no_such_file.out"])
def test_malformed_output_raises(case):
    with pytest.raises(reader.SimulatorOutputError):
        reader.read_file(CASES / case, ("margin_mv",), 3)


def test_aborted_transient_fails_despite_its_values():
    text = (CASES / "write_aborted.out").read_text()
    assert "sizing bench complete" in text and "margin_mv[3] = 405" in text
    with pytest.raises(reader.SimulatorOutputError, match="reported a failure"):
        reader.read_figures(text, ("margin_mv",), 3)


def test_error_line_before_valid_values_fails():
    with pytest.raises(reader.SimulatorOutputError, match="no such vector"):
        reader.read_file(CASES / "write_error_line.out", ("margin_mv",), 3)


@pytest.mark.parametrize("case", ["dc_aborted.out", "dc_iteration_limit.out"])
def test_aborted_dc_sweep_fails_despite_its_values(case):
    text = (CASES / case).read_text()
    assert "DC solution failed" in text and "margin_mv[3] = 405" in text
    with pytest.raises(reader.SimulatorOutputError, match="reported a failure"):
        reader.read_figures(text, ("margin_mv",), 3)


def test_dc_failure_lines_fail_without_the_abort_lines():
    text = (CASES / "dc_iteration_limit.out").read_text()
    kept = "\n".join(line for line in text.splitlines()
                     if "aborted" not in line and not line.lstrip().lower().startswith("error"))
    assert "Too many iterations" in kept
    with pytest.raises(reader.SimulatorOutputError, match="reported a failure"):
        reader.read_figures(kept, ("margin_mv",), 3)


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "Warning: singular matrix:  check node q",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "ERROR: no convergence",
                                  "doAnalyses: iteration limit reached", "iteration limit reached",
                                  "DC solution failed -", "Transient solution failed -",
                                  "doAnalyses: Too many iterations without convergence",
                                  "AC operating point failed -"])
def test_each_failure_line_fails(line):
    text = f"margin_mv[1] = 412.5\n{line}\nsizing bench complete\n"
    with pytest.raises(reader.SimulatorOutputError):
        reader.read_figures(text, ("margin_mv",), 1)


def test_reader_refuses_too_many_values():
    with pytest.raises(reader.SimulatorOutputError):
        reader.read_file(CASES / "write_good.out", ("margin_mv",), 2)


def test_reader_refuses_nan():
    text = "margin_mv[1] = nan\nsizing bench complete\n"
    with pytest.raises(reader.SimulatorOutputError):
        reader.read_figures(text, ("margin_mv",), 1)


# ------------------------------------------------------------------------
# netlists and area
# ------------------------------------------------------------------------
def test_template_repeats_each_block():
    template = "* title $count\n*@once\nv1 a 0 $vdd\n*@each\nr$index a b$index 1k\n*@once\n.end\n"
    text = netlists.expand(template, 3, {"vdd": "1.62"}, lambda index: {})
    assert text.splitlines() == ["* title 3", "v1 a 0 1.62", "r1 a b1 1k", "r2 a b2 1k", "r3 a b3 1k", ".end"]


def test_typed_cell_writes_in_every_size():
    sizes = {"pd_w": 0.84, "pd_l": 0.15, "pg_w": 0.42, "pg_l": 0.18, "pu_w": 0.42, "pu_l": 0.15}
    cell = netlists.typed_cell("rowsieve_bitcell", sizes, "sizing_bitcell_1")
    assert cell.startswith(".subckt sizing_bitcell_1 bl blb wl vdd vss")
    assert "pg_l" not in cell and "l={0.18}" in cell
    assert cell.count("sky130_fd_pr__") == 6


def test_area_of_sixteen_cells_and_one_amplifier():
    sizes = dict(pd_w=1.0, pd_l=0.15, pg_w=0.5, pg_l=0.2, pu_w=0.42, pu_l=0.15,
                 sa_in_w=2.0, sa_in_l=0.5, sa_tail_w=1.0, sa_tail_l=0.15, sa_latch_w=1.0, sa_latch_l=0.2)
    cell = 2 * (0.15 + 0.1 + 0.063)
    sense = 2 * 1.0 + 0.15 + 4 * 0.2 + 4 * 0.063
    assert population.area(sizes) == pytest.approx(16 * cell + sense)


def test_split_keeps_every_sample():
    assert split(56, 4) == [14, 14, 14, 14]
    assert split(6, 4) == [2, 2, 1, 1]
    assert split(3, 4) == [1, 1, 1]


# ------------------------------------------------------------------------
# front distance of the comparison
# ------------------------------------------------------------------------
def test_average_distance_between_fronts():
    reference = np.array([[10, 90.0], [20, 95.0], [30, 99.0]])
    obtained = np.array([[10, 88.0], [20, 93.0], [30, 97.0], [40, 98.0]])
    assert compare.average_distance(reference, obtained[:3]) == pytest.approx(2.0)
    assert compare.average_distance(obtained[:3], reference) == pytest.approx(-2.0)


def line(low, high, offset):
    areas = np.linspace(low, high, 5)
    return np.column_stack([areas, areas + offset])


def test_fronts_over_different_area_ranges():
    reference = line(0.0, 2.0, 0.0)
    obtained = line(0.5, 3.0, -1.0)
    assert compare.average_distance(reference, obtained) == pytest.approx(1.0)
    assert compare.average_distance(obtained, reference) == pytest.approx(-1.0)


def test_equal_quadratic_fronts_are_at_no_distance():
    areas = np.linspace(1.0, 4.0, 7)
    front = np.column_stack([areas, 90 + 3 * areas - 0.4 * areas ** 2])
    shifted = np.column_stack([areas[1:] + 0.5, 90 + 3 * (areas[1:] + 0.5) - 0.4 * (areas[1:] + 0.5) ** 2])
    assert compare.average_distance(front, shifted) == pytest.approx(0.0, abs=1e-9)


def test_fronts_that_share_no_area_fail():
    with pytest.raises(ValueError):
        compare.average_distance(line(0.0, 1.0, 0.0), line(2.0, 3.0, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_non_dominated_points(order):
    points = [[10, 90], [12, 89], [20, 95], [15, 96]][::order]
    assert compare.front(points).tolist() == [[10, 90], [15, 96]]
