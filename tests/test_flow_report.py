# ------------------------------------------------------------------------
# test_flow_report.py  figures read from the flow's reports
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases" / "flow"

BASE = Path("sky130hd/rowsieve_bist/base")
ROUTE_LOG = Path("logs") / BASE / "5_2_route.log"
DRC_REPORT = Path("reports") / BASE / "5_route_drc.rpt"

ENDPOINT = re.compile(r"\((?:MET|VIOLATED)\)$")


def report(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)],
                          capture_output=True, text=True, timeout=60)


def copy_case(name, tmp_path):
    work = tmp_path / name
    shutil.copytree(CASES / name, work)
    return work


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new))


def reorder_endpoints(path, order):
    """Rewrites each section's endpoint rows in the given order."""
    lines = path.read_text().splitlines()
    rows = [index for index, line in enumerate(lines) if ENDPOINT.search(line)]
    groups, current = [], []
    for index in rows:
        if current and index != current[-1] + 1:
            groups.append(current)
            current = []
        current.append(index)
    groups.append(current)
    for group in groups:
        block = [lines[index] for index in group]
        for index, line in zip(group, order(block)):
            lines[index] = line
    path.write_text("\n".join(lines) + "\n")


def set_route_counts(work, counts, listed):
    log = work / ROUTE_LOG
    text = re.sub(r"\[INFO DRT-0199\].*\n", "", log.read_text())
    iterations = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    log.write_text(text.replace("[INFO DRT-0198]", iterations + "[INFO DRT-0198]"))
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1\n"
    (work / DRC_REPORT).write_text(entry * listed)


# ------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------

CORNERS = ("slow_hot", "slow_cold", "fast")

# setup is worst cold and hold hot in both cases
CLEAN = """\
violations = 0
slow_setup_slack_ns = 0.1480
slow_hold_slack_ns = 0.8065
fast_setup_slack_ns = 1.0856
fast_hold_slack_ns = 0.1700
slow_hot_setup_slack_ns = 0.2121
slow_hot_hold_slack_ns = 0.8065
slow_cold_setup_slack_ns = 0.1480
slow_cold_hold_slack_ns = 0.9213
"""

VIOLATIONS = """\
violations = 5
slow_setup_slack_ns = -0.4410
slow_hold_slack_ns = 0.0450
fast_setup_slack_ns = 2.5010
fast_hold_slack_ns = -0.0870
slow_hot_setup_slack_ns = -0.3120
slow_hot_hold_slack_ns = 0.0450
slow_cold_setup_slack_ns = -0.4410
slow_cold_hold_slack_ns = 0.0610
"""


def test_clean_run():
    result = report(CASES / "clean")
    assert result.returncode == 0, result.stderr
    assert result.stdout == CLEAN


def test_violations_and_negative_slack():
    # three routing violations and two antenna nets after the last repair
    result = report(CASES / "violations")
    assert result.returncode == 0, result.stderr
    assert result.stdout == VIOLATIONS


# ------------------------------------------------------------------------
# worst endpoint and last router iteration
# ------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [("clean", CLEAN), ("violations", VIOLATIONS)])
@pytest.mark.parametrize("order", [lambda rows: rows[::-1], lambda rows: rows[1:] + rows[:1]],
                         ids=["reversed", "rotated"])
def test_worst_endpoint_in_any_order(tmp_path, case, expected, order):
    work = copy_case(case, tmp_path)
    for corner in CORNERS:
        reorder_endpoints(work / f"timing_{corner}.rpt", order)
    result = report(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout == expected


@pytest.mark.parametrize("case", ["clean", "violations"])
def test_slow_rows_take_the_worse_corner_either_way(tmp_path, case):
    # the two slow reports trade their paths, so each worst moves corner
    work = copy_case(case, tmp_path)
    hot, cold = work / "timing_slow_hot.rpt", work / "timing_slow_cold.rpt"
    hot_text, cold_text = hot.read_text(), cold.read_text()
    hot_head, hot_paths = hot_text.split("[check_setup]", 1)
    cold_head, cold_paths = cold_text.split("[check_setup]", 1)
    hot.write_text(hot_head + "[check_setup]" + cold_paths)
    cold.write_text(cold_head + "[check_setup]" + hot_paths)

    expected = {"clean": CLEAN, "violations": VIOLATIONS}[case]
    figures = dict(line.split(" = ") for line in expected.splitlines())
    swapped = dict(figures)
    for check in ("setup", "hold"):
        swapped[f"slow_hot_{check}_slack_ns"] = figures[f"slow_cold_{check}_slack_ns"]
        swapped[f"slow_cold_{check}_slack_ns"] = figures[f"slow_hot_{check}_slack_ns"]

    result = report(work)
    assert result.returncode == 0, result.stderr
    assert dict(line.split(" = ") for line in result.stdout.splitlines()) == swapped
    assert swapped["slow_setup_slack_ns"] == figures["slow_setup_slack_ns"]
    assert swapped["slow_hold_slack_ns"] == figures["slow_hold_slack_ns"]


@pytest.mark.parametrize("counts, final", [((9, 4, 2), 2), ((2, 4, 9), 9)])
def test_last_router_iteration_counts(tmp_path, counts, final):
    work = copy_case("clean", tmp_path)
    set_route_counts(work, counts, final)
    result = report(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == f"violations = {final}"


# ------------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------------

def remove(path):
    path.unlink()


FAULTS = {
    "no_status":        (lambda work: remove(work / "flow_status"), "flow_status is missing"),
    "flow_failed":      (lambda work: (work / "flow_status").write_text("2\n"), "the flow failed"),
    "empty_status":     (lambda work: (work / "flow_status").write_text(""), "the flow failed"),
    "no_route_log":     (lambda work: remove(work / ROUTE_LOG), "5_2_route.log is missing"),
    "no_drc_report":    (lambda work: remove(work / DRC_REPORT), "5_route_drc.rpt is missing"),
    "no_fast_timing":   (lambda work: remove(work / "timing_fast.rpt"), "timing_fast.rpt is missing"),
    "no_hot_timing":    (lambda work: remove(work / "timing_slow_hot.rpt"), "timing_slow_hot.rpt is missing"),
    "no_cold_timing":   (lambda work: remove(work / "timing_slow_cold.rpt"), "timing_slow_cold.rpt is missing"),
    "cold_cut_short":   (lambda work: edit(work / "timing_slow_cold.rpt", "[end]", ""), "cut short"),
    "cold_garbled":     (lambda work: edit(work / "timing_slow_cold.rpt", "0.9213 (MET)", "0.92l3 (MET)"),
                         "unreadable endpoint"),
    "cold_empty":       (lambda work: (work / "timing_slow_cold.rpt").write_text(""), "cut short"),
    "cold_no_setup":    (lambda work: edit(work / "timing_slow_cold.rpt", "[setup]", "[setpu]"), "no [setup]"),
    "cold_hot_library": (lambda work: edit(work / "timing_slow_cold.rpt", "ss_n40C_1v60", "ss_100C_1v60"),
                         "not sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "hot_cold_library": (lambda work: edit(work / "timing_slow_hot.rpt", "ss_100C_1v60", "ss_n40C_1v60"),
                         "not sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "slow_copied":      (lambda work: (work / "timing_slow_cold.rpt").write_text((work / "timing_slow_hot.rpt").read_text()),
                         "written for corner 'slow_hot'"),
    "routing_unfinished": (lambda work: edit(work / ROUTE_LOG, "[INFO DRT-0198] Complete detail routing.", ""),
                           "did not complete"),
    "no_router_count":  (lambda work: edit(work / ROUTE_LOG, "Number of violations", "Violations", 4),
                         "no violation count"),
    "no_antenna_check": (lambda work: edit(work / ROUTE_LOG, "[INFO ANT-0002]", "[INFO ANT-0099]", 2),
                         "no antenna check"),
    "drc_report_differs": (lambda work: set_route_counts(work, (5, 0), 1), "lists 1 violations"),
    "no_hold_section":  (lambda work: edit(work / "timing_slow_hot.rpt", "[hold]", "hold"), "no [hold]"),
    "no_check_setup":   (lambda work: edit(work / "timing_fast.rpt", "[check_setup]\n", ""), "no [check_setup]"),
    "cut_short":        (lambda work: edit(work / "timing_slow_hot.rpt", "[end]", ""), "cut short"),
    "garbled_slack":    (lambda work: edit(work / "timing_fast.rpt", "0.1700 (MET)", "0.17O0 (MET)"),
                         "unreadable endpoint"),
    "garbled_worst":    (lambda work: edit(work / "timing_slow_hot.rpt", "worst slack max 0.2121", "worst slack max 0.2l21"),
                         "is not a number"),
    "worst_disagrees":  (lambda work: edit(work / "timing_slow_hot.rpt", "worst slack min 0.8065", "worst slack min 0.7065"),
                         "differs from the stated"),
    "no_paths":         (lambda work: (work / "timing_fast.rpt").write_text(
                            "corner = fast\nliberty = /x/sky130_fd_sc_hd__ff_n40C_1v95.lib\nunconstrained_endpoints = 0\n"
                            "[check_setup]\n"
                            "[setup]\nworst slack max INF\nNo paths found.\n"
                            "[hold]\nworst slack min INF\nNo paths found.\n[end]\n"),
                         "holds no max_delay/setup paths"),
    "infinite_slack":   (lambda work: edit(work / "timing_slow_hot.rpt", "worst slack max 0.2121", "worst slack max inf"),
                         "is no timed slack"),
    "unconstrained":    (lambda work: edit(work / "timing_slow_hot.rpt", "[check_setup]\n",
                                           "[check_setup]\nWarning: There are 2 unconstrained endpoints.\n"
                                           "  bist_done\n  bist_fail\n"),
                         "unconstrained endpoints"),
    "no_count":         (lambda work: edit(work / "timing_fast.rpt", "unconstrained_endpoints = 0\n", ""),
                         "no count of unconstrained endpoints"),
    "counted":          (lambda work: edit(work / "timing_slow_hot.rpt", "unconstrained_endpoints = 0", "unconstrained_endpoints = 2"),
                         "2 unconstrained endpoints"),
    "no_input_delay":   (lambda work: edit(work / "timing_fast.rpt", "[check_setup]\n",
                                           "[check_setup]\nWarning: There is 1 input port missing set_input_delay.\n"
                                           "  bist_start\n"),
                         "constraint problems"),
    "swapped_corners":  (lambda work: (work / "timing_slow_hot.rpt").write_text((work / "timing_fast.rpt").read_text()),
                         "written for corner 'fast'"),
    "wrong_liberty":    (lambda work: edit(work / "timing_slow_hot.rpt", "ss_100C_1v60", "tt_025C_1v80"),
                         "not sky130_fd_sc_hd__ss_100C_1v60.lib"),
    "swapped_checks":   (lambda work: edit(work / "timing_fast.rpt", "max_delay/setup group", "min_delay/hold group"),
                         "holds no max_delay/setup paths"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails_without_figures(tmp_path, fault):
    damage, reason = FAULTS[fault]
    work = copy_case("clean", tmp_path)
    damage(work)
    result = report(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_missing_folder_fails(tmp_path):
    result = report(tmp_path / "nothing")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is missing" in result.stderr
