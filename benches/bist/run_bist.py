#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_bist.py  cocotb bench of rowsieve_bist in Icarus
# ------------------------------------------------------------------------

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]

SOURCES = [ROOT / "rtl" / "rowsieve_bist.sv", BENCH / "bist_top.sv"]
TOPLEVEL = "bist_top"
MODULE = "test_bist"
SEED = 1

PLAIN_TESTS = ["test_clean_memory", "test_start_dropped_mid_test",
               "test_start_dropped_after_fail", "test_pins_after_done"]
FAULT_TEST = "test_fault"


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------

def expected_tests(fault_names):
    return PLAIN_TESTS + [f"{FAULT_TEST}/fault={name}" for name in fault_names]


def read_results(path, expected):
    """failures, detected and tried from a cocotb results file.

    Every expected test must appear exactly once. A fault test that passes
    is a detected fault.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ResultsError(f"{path}: {error}") from error

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"{path}: test case without a name")
        if name in outcomes:
            raise ResultsError(f"{path}: {name} reported twice")
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcomes[name] = not failed

    missing = [name for name in expected if name not in outcomes]
    unknown = [name for name in outcomes if name not in expected]
    if missing or unknown:
        raise ResultsError(f"{path}: missing {missing}, unexpected {unknown}")

    failures = sum(1 for passed in outcomes.values() if not passed)
    fault_tests = [name for name in expected if name.startswith(FAULT_TEST + "/")]
    detected = sum(1 for name in fault_tests if outcomes[name])
    return failures, detected, len(fault_tests)


# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "bist_work" / "bist"


def simulate(folder):
    """Build and run the cocotb tests. Returns the results file."""
    sys.path[:0] = [str(ROOT), str(BENCH)]
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results = folder / "results.xml"
    if results.exists():
        results.unlink()

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build,
                 timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                test_dir=folder, results_xml=str(results), seed=SEED,
                log_file=folder / "sim.log")
    return results


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = simulate(folder)
    except (Exception, SystemExit) as error:
        print(f"bist bench did not run: {error!r} (logs in {folder})", file=sys.stderr)
        return 2

    from faults import FAULTS
    try:
        failures, detected, tried = read_results(results, expected_tests(FAULTS))
    except ResultsError as error:
        print(f"bist bench results unusable: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"detected = {detected}")
    print(f"tried = {tried}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
