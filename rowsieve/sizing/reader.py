# ------------------------------------------------------------------------
# reader.py  strict reader of the sizing benches' output
# ------------------------------------------------------------------------

import math
import re
from pathlib import Path

COMPLETION = "sizing bench complete"

VALUE_LINE = re.compile(r"^\s*([a-z_]+)\[(\d+)\]\s*=\s*(.*?)\s*$")

# An aborted transient or DC sweep still runs its control block, which
# prints every figure from the partial vectors and the completion line. So
# any of these lines voids the whole output before a value is read.
FAILURE_LINE = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix|no convergence"
                          r"|convergence failed|failed to converge|iteration limit reached"
                          r"|too many iterations|solution failed|operating point failed", re.IGNORECASE)


class SimulatorOutputError(RuntimeError):
    pass


def read_figures(text, figures, count):
    """Exactly count values of each figure, indexed 1 to count.

    Anything else raises: an ngspice error or abort line, a missing
    completion line, a value that is not a finite number, a repeated or
    missing index, or an empty output.
    """
    if not text.strip():
        raise SimulatorOutputError("empty simulator output")
    lines = text.splitlines()
    for line in lines:
        if FAILURE_LINE.search(line):
            raise SimulatorOutputError(f"simulator reported a failure: {line.strip()!r}")
    if not any(line.strip() == COMPLETION for line in lines):
        raise SimulatorOutputError("no completion line in the simulator output")

    values = {figure: {} for figure in figures}
    for line in lines:
        found = VALUE_LINE.match(line)
        if not found or found[1] not in values:
            continue
        figure, index, word = found[1], int(found[2]), found[3]
        try:
            number = float(word)
        except ValueError:
            raise SimulatorOutputError(f"garbled value {word!r} for {figure}[{index}]") from None
        if not math.isfinite(number):
            raise SimulatorOutputError(f"non-finite value {word!r} for {figure}[{index}]")
        if index in values[figure]:
            raise SimulatorOutputError(f"{figure}[{index}] printed twice")
        if not 1 <= index <= count:
            raise SimulatorOutputError(f"{figure}[{index}] outside 1 to {count}")
        values[figure][index] = number

    result = {}
    for figure, found in values.items():
        if len(found) != count:
            raise SimulatorOutputError(f"{len(found)} values of {figure}, expected {count}")
        result[figure] = [found[index] for index in range(1, count + 1)]
    return result


def read_file(path, figures, count):
    path = Path(path)
    if not path.exists():
        raise SimulatorOutputError(f"no simulator output at {path}")
    return read_figures(path.read_text(errors="replace"), figures, count)
