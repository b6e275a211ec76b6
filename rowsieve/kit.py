# ------------------------------------------------------------------------
# kit.py  SKY130 model sections written out for ngspice
# ------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def combined_path(*parts):
    """A file or folder of the kit's combined ngspice models, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", *parts)
    if not path.exists():
        raise RuntimeError(f"no {path} in the kit")
    return path


def library_path():
    return combined_path("sky130.lib.spice")


def section_lines(path, name):
    """The cards of one .lib section, with nested .lib calls written out.

    ngspice takes about 12 s for the kit's nested .lib call and well under
    a second for the same files as plain includes.
    """
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise RuntimeError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section_lines(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, mismatch=False):
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}")
    return list(section_lines(library_path(), process + ("_mm" if mismatch else "")))


def header(process, vdd, temp, mismatch=False, seed=1):
    lines = model_lines(process, mismatch)
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python -m rowsieve.kit PROCESS [mm]")
    print("\n".join(model_lines(sys.argv[1], len(sys.argv) == 3 and sys.argv[2] == "mm")))
