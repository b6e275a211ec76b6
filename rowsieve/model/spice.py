# ------------------------------------------------------------------------
# spice.py  ngspice runs of the model's decks and their strict reader
# ------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

COMPLETION = "model deck complete"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

VALUE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# An aborted transient or DC sweep still runs its control block and prints
# figures from the partial vectors, and a failed measure leaves its name
# undefined or stale. Any of these lines voids the output before a value is
# read. A failed gmin or source stepping is followed by the transient
# operating point, so those warnings alone are not failures.
FAILURE_LINE = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix|no convergence"
                          r"|convergence failed|failed to converge|failed!|is not available"
                          r"|no such vector|undefined|iteration limit reached|too many iterations"
                          r"|solution failed|operating point failed", re.IGNORECASE)
STEPPING = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


class SimulatorOutputError(RuntimeError):
    pass


def read_figures(text, names):
    """One finite value for each name, from the lines 'name = value'."""
    if not text.strip():
        raise SimulatorOutputError("empty simulator output")
    lines = text.splitlines()
    for line in lines:
        if FAILURE_LINE.search(line) and not STEPPING.search(line):
            raise SimulatorOutputError(f"simulator reported a failure: {line.strip()!r}")
    if not any(line.strip() == COMPLETION for line in lines):
        raise SimulatorOutputError("no completion line in the simulator output")

    values = {}
    for line in lines:
        found = VALUE_LINE.match(line)
        if not found or found[1] not in names:
            continue
        try:
            number = float(found[2])
        except ValueError:
            raise SimulatorOutputError(f"garbled value {found[2]!r} for {found[1]}") from None
        if not math.isfinite(number):
            raise SimulatorOutputError(f"non-finite value {found[2]!r} for {found[1]}")
        if found[1] in values:
            raise SimulatorOutputError(f"{found[1]} printed twice")
        values[found[1]] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulatorOutputError(f"no value for {', '.join(missing)}")
    return values


def read_table(path, columns):
    """Rows of a wrdata file written with one scale, as lists by column name."""
    path = Path(path)
    if not path.exists():
        raise SimulatorOutputError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulatorOutputError(f"{path.name} holds fewer than two rows")
    header, rows = lines[0], lines[1:]
    if len(header) != len(columns):
        raise SimulatorOutputError(f"{path.name} has columns {header}, expected {len(columns)}")
    table = {name: [] for name in columns}
    for row in rows:
        if len(row) != len(columns):
            raise SimulatorOutputError(f"{path.name} has a short row {row}")
        for name, word in zip(columns, row):
            try:
                number = float(word)
            except ValueError:
                raise SimulatorOutputError(f"garbled value {word!r} in {path.name}") from None
            if not math.isfinite(number):
                raise SimulatorOutputError(f"non-finite value {word!r} in {path.name}")
            table[name].append(number)
    return table


class Simulator:
    """Runs decks one at a time in one folder and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_s = {}

    def run(self, name, text, names):
        deck = self.folder / f"{name}.sp"
        output = self.folder / f"{name}.log"
        deck.write_text(text)
        with open(output, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise SimulatorOutputError(f"{name}: ngspice exited with {process.returncode}, see {output}")
        try:
            return read_figures(output.read_text(errors="replace"), names)
        except SimulatorOutputError as error:
            raise SimulatorOutputError(f"{name}: {error}, see {output}") from None
