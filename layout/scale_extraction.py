#!/usr/bin/env python3
# ------------------------------------------------------------------------
# scale_extraction.py  wire capacitance of an extraction at a corner
# ------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "wirecap" / "extracted" / "rowsieve_column.spice"
TARGET = ROOT / "build" / "wirecap" / "extracted"

# Envelope of the change in every net above 1 fF of the column when Magic
# extracts it with the kit's ngspice(hrhc) and ngspice(lrlc) styles in
# place of ngspice(). One factor is used because the flat netlist lumps
# every layer of a net pair into one capacitor.
FACTORS = {"high": 1.37, "low": 0.79}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$",
                    re.IGNORECASE)


class ExtractionError(ValueError):
    pass


# ------------------------------------------------------------------------
# value parsing
# ------------------------------------------------------------------------

def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"unreadable capacitance {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


# ------------------------------------------------------------------------
# scaling
# ------------------------------------------------------------------------

def scale(text, factor, note):
    if factor <= 0:
        raise ExtractionError(f"factor {factor} is not positive")

    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("no .subckt in the extraction")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractionError("no .ends in the extraction")

    output = []
    scaled = 0
    for number, line in enumerate(lines, start=1):
        fields = line.split()

        # Only bare capacitor elements are wiring. Kit capacitors are
        # subcircuit instances (X) and keep their own corner models.
        if fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ExtractionError(f"line {number}: capacitor without exactly two nodes and a value")
            value = farads(fields[3])
            if value < 0:
                raise ExtractionError(f"line {number}: negative capacitance")
            output.append(f"{fields[0]} {fields[1]} {fields[2]} {value * factor:.6g}")
            scaled += 1
            continue

        output.append(line)
        if number == 1 and note:
            output.append(f"* {note}")

    if scaled == 0:
        raise ExtractionError("no wire capacitors in the extraction")
    return "\n".join(output) + "\n", scaled


def total(text):
    return sum(farads(line.split()[3]) for line in text.splitlines()
               if line[:1] in "Cc" and len(line.split()) == 4)


# ------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Scale the wire capacitance of a Magic extraction")
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--out", type=Path, default=TARGET)
    parser.add_argument("--corner", choices=sorted(FACTORS), action="append")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.source.read_text()
    except OSError as error:
        print(f"scale_extraction: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for corner in arguments.corner or sorted(FACTORS):
        factor = FACTORS[corner]
        note = f"wire capacitance scaled by {factor} for cap {corner}"
        try:
            scaled_text, count = scale(text, factor, note)
        except ExtractionError as error:
            print(f"scale_extraction: {arguments.source}: {error}", file=sys.stderr)
            return 1
        target = arguments.out / f"{arguments.source.stem}_{corner}.spice"
        target.write_text(scaled_text)
        print(f"{target}: {count} capacitors, {total(text) * 1e15:.2f} fF to "
              f"{total(scaled_text) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
