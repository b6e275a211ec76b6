#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_bist.py  cocotb bench of rowsieve_bist in Icarus
# ------------------------------------------------------------------------

import argparse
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
    """Pass or fail of every expected test, from a cocotb results file."""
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
    return outcomes


def read_detections(path, fault_names):
    """detected or missed for every fault, one line each from the fault tests."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error

    detections = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("detected", "missed"):
            raise ResultsError(f"{path}: garbled line {line!r}")
        name, outcome = fields
        if name in detections:
            raise ResultsError(f"{path}: {name} recorded twice")
        detections[name] = outcome == "detected"

    missing = [name for name in fault_names if name not in detections]
    unknown = [name for name in detections if name not in fault_names]
    if missing or unknown:
        raise ResultsError(f"{path}: missing {missing}, unexpected {unknown}")
    return detections


# ------------------------------------------------------------------------
# coverage
# ------------------------------------------------------------------------

def coverage(faults, classes, outcomes, detections, backgrounds=5):
    """Rows of (class, injected, detected, guaranteed, missed names).

    A fault test passes exactly when its fault was detected or theory does
    not guarantee it with this many backgrounds, so any other combination
    means a broken bench.
    """
    from faults import promised

    guaranteed = {name: promised(injected, backgrounds) for name, injected in faults.items()}
    for name, injected in faults.items():
        passed = outcomes[f"{FAULT_TEST}/fault={name}"]
        if passed != (detections[name] or not guaranteed[name]):
            raise ResultsError(f"{name}: test {'passed' if passed else 'failed'} "
                               f"but fault {'detected' if detections[name] else 'missed'}")

    unknown = {injected.kind for injected in faults.values()} - set(classes)
    if unknown:
        raise ResultsError(f"faults of no listed class: {sorted(unknown)}")

    rows = []
    for kind in classes:
        names = [name for name, injected in faults.items() if injected.kind == kind]
        if not names:
            raise ResultsError(f"no fault injected of class {kind!r}")
        rows.append((kind, len(names),
                     sum(detections[name] for name in names),
                     sum(guaranteed[name] for name in names),
                     [name for name in names if not detections[name]]))
    return rows


def coverage_table(rows):
    header = ("Class", "Injected", "Detected", "Guaranteed", "Missed")
    width = max(len(header[0]), *(len(row[0]) for row in rows))
    lines = [f"{header[0]:<{width}}  {header[1]:>8}  {header[2]:>8}  {header[3]:>10}  {header[4]}"]
    for kind, injected, detected, guaranteed, missed in rows:
        lines.append(f"{kind:<{width}}  {injected:>8}  {detected:>8}  {guaranteed:>10}  "
                     + (", ".join(missed) if missed else "none"))
    return "\n".join(lines)


# ------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------

def work_folder(backgrounds):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "bist_work" / f"bist_{backgrounds}"


def simulate(folder, backgrounds):
    """Build and run the cocotb tests. Returns the results file."""
    sys.path[:0] = [str(ROOT), str(BENCH)]
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results = folder / "results.xml"
    detections = folder / "detections.txt"
    for old in (results, detections):
        if old.exists():
            old.unlink()

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build,
                 parameters={"BACKGROUNDS": backgrounds},
                 timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                test_dir=folder, results_xml=str(results), seed=SEED,
                extra_env={"ROWSIEVE_DETECTIONS": str(detections)},
                log_file=folder / "sim.log")
    return results, detections


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of rowsieve_bist")
    parser.add_argument("--backgrounds", type=int, choices=(1, 5), default=5)
    args = parser.parse_args()

    folder = work_folder(args.backgrounds)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results, detections = simulate(folder, args.backgrounds)
    except (Exception, SystemExit) as error:
        print(f"bist bench did not run: {error!r} (logs in {folder})", file=sys.stderr)
        return 2

    from faults import CLASSES, FAULTS
    try:
        outcomes = read_results(results, expected_tests(FAULTS))
        detected = read_detections(detections, list(FAULTS))
        rows = coverage(FAULTS, CLASSES, outcomes, detected, args.backgrounds)
    except ResultsError as error:
        print(f"bist bench results unusable: {error}", file=sys.stderr)
        return 2

    print(coverage_table(rows))
    print(f"failures = {sum(1 for passed in outcomes.values() if not passed)}")
    print(f"detected = {sum(detected.values())}")
    print(f"tried = {len(FAULTS)}")
    from faults import promised
    print(f"backgrounds = {args.backgrounds}")
    print(f"listed_misses = {sum(1 for name in FAULTS if not detected[name] and not promised(FAULTS[name], args.backgrounds))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
