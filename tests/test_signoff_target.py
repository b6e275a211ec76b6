# ------------------------------------------------------------------------
# test_signoff_target.py  the Makefile's side-by-side sign-off target
# ------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests" / "cases" / "signoff" / "fake_signoff.sh"
MACRO = "signoff/rowsieve.toml"
COLUMN = "signoff/rowsieve_column.toml"


def run_target(tmp_path, fail="", jobs=None):
    if not shutil.which("make"):
        pytest.fail("make is not installed")
    marks = tmp_path / "marks.txt"
    command = ["make", "--no-print-directory", "-C", str(ROOT), "signoff", f"SIGNOFF={FAKE}",
               f"SIGNOFF_LOGS={tmp_path / 'logs'}", f"CONFIGS={MACRO} {COLUMN}"]
    if jobs is not None:
        command.append(f"JOBS={jobs}")
    environment = dict(os.environ, FAKE_MARKS=str(marks), FAKE_FAIL=fail)
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    return result, marks.read_text().split("\n")


def test_configurations_run_side_by_side_and_print_whole(tmp_path):
    result, marks = run_target(tmp_path, jobs=5)
    assert result.returncode == 0, result.stdout + result.stderr
    assert marks.index(f"start {COLUMN}") < marks.index(f"end {MACRO}")
    assert marks.index(f"start {MACRO}") < marks.index(f"end {COLUMN}")
    lines = [line for line in result.stdout.splitlines() if re.match(r"signoff/\S+ -j \d+ line \d", line)]
    assert lines == [f"{MACRO} -j 5 line {k}" for k in range(1, 5)] + [f"{COLUMN} -j 1 line {k}" for k in range(1, 5)]
    assert result.stdout.count("SIGNOFF PASS") == 2


@pytest.mark.parametrize("failing", [MACRO, COLUMN])
def test_one_failed_configuration_fails_the_target(tmp_path, failing):
    result, _ = run_target(tmp_path, fail=failing)
    assert result.returncode != 0
    assert f"{failing} failed" in result.stdout
    assert result.stdout.count("SIGNOFF PASS") == 1
    assert result.stdout.count("SIGNOFF FAIL") == 1


def test_macro_configuration_gets_the_cores_left(tmp_path):
    result, _ = run_target(tmp_path)
    found = dict(re.findall(r"^signoff run (\S+) -j (\d+)", result.stdout, re.M))
    cores = os.cpu_count()
    assert int(found[COLUMN]) == 1
    assert 1 <= int(found[MACRO]) <= max(1, cores - 1)


def test_missing_signoff_command_fails_the_target(tmp_path):
    command = ["make", "--no-print-directory", "-C", str(ROOT), "signoff", f"SIGNOFF={tmp_path / 'none'}",
               f"SIGNOFF_LOGS={tmp_path / 'logs'}", f"CONFIGS={MACRO} {COLUMN}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert f"{MACRO} failed" in result.stdout and f"{COLUMN} failed" in result.stdout
