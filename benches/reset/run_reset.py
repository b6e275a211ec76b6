#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run_reset.py  Icarus reset test of rowsieve_bist
# ------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]

SOURCES = [BENCH / "reset_tb.sv", ROOT / "rtl" / "rowsieve_bist.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)\s*$")


class ResultsError(Exception):
    pass


def read_unknown_outputs(text):
    """The one unknown_outputs figure that the testbench prints."""
    values = []
    for line in text.splitlines():
        if line.startswith("unknown_outputs"):
            match = FIGURE.match(line)
            if not match:
                raise ResultsError(f"garbled line: {line!r}")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise ResultsError(f"{len(values)} unknown_outputs lines, expected 1")
    return values[0]


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "bist_work" / "reset"


def main():
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_tb.vvp"
    log = folder / "reset.log"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ResultsError(f"iverilog failed:\n{compiled.stderr}")

        run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ResultsError(f"vvp failed with code {run.returncode}:\n{run.stderr}")

        unknown = read_unknown_outputs(run.stdout)
    except (OSError, ResultsError) as error:
        print(f"reset test did not run: {error}", file=sys.stderr)
        return 2

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
