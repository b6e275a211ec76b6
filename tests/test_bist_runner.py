# ------------------------------------------------------------------------
# test_bist_runner.py  result readers of the bist and reset benches
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bist"
sys.path[:0] = [str(ROOT / "benches" / "bist"), str(ROOT / "benches" / "reset")]

import run_bist  # noqa: E402
import run_reset  # noqa: E402

FAULT_NAMES = ["stuck_at_0", "stuck_at_1", "decoder_alias"]


# ------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------

def test_results_known_answer():
    expected = run_bist.expected_tests(FAULT_NAMES)
    failures, detected, tried = run_bist.read_results(CASES / "results_good.xml", expected)

    # one failure, one error and one skipped test, two of them fault tests
    assert (failures, detected, tried) == (3, 1, 3)


def test_results_expected_names():
    expected = run_bist.expected_tests(FAULT_NAMES)
    assert expected[:4] == run_bist.PLAIN_TESTS
    assert expected[4:] == [f"test_fault/fault={name}" for name in FAULT_NAMES]


def test_results_unexpected_test():
    expected = run_bist.expected_tests(FAULT_NAMES[:2])
    with pytest.raises(run_bist.ResultsError, match="unexpected"):
        run_bist.read_results(CASES / "results_good.xml", expected)


@pytest.mark.parametrize("name", ["results_garbled.xml", "results_missing_test.xml",
                                  "results_duplicate.xml", "results_empty.xml",
                                  "results_absent.xml"])
def test_results_unusable(name):
    expected = run_bist.expected_tests(FAULT_NAMES)
    with pytest.raises(run_bist.ResultsError):
        run_bist.read_results(CASES / name, expected)


# ------------------------------------------------------------------------
# reset test output
# ------------------------------------------------------------------------

def test_reset_known_answer():
    text = (CASES / "reset_good.out").read_text()
    assert run_reset.read_unknown_outputs(text) == 12


@pytest.mark.parametrize("name", ["reset_garbled.out", "reset_twice.out", "reset_empty.out"])
def test_reset_unusable(name):
    with pytest.raises(run_reset.ResultsError):
        run_reset.read_unknown_outputs((CASES / name).read_text())
