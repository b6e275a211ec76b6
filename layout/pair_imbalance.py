#!/usr/bin/env python3
# ------------------------------------------------------------------------
# pair_imbalance.py  wire capacitance of the column's matched pairs
# ------------------------------------------------------------------------

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTION = ROOT / "build" / "extracted" / "rowsieve_column.spice"


# label, first side, second side; a side is a net (its whole capacitance)
# or a pair of nets (the capacitance between them)
PAIRS = [
    ("bl, blb total",         "bl",                        "blb"),
    ("bl, blb to vdd",        ("bl", "vdd"),               ("blb", "vdd")),
    ("bl, blb to vss",        ("bl", "vss"),               ("blb", "vss")),
    ("bl, blb to tail",       ("bl", "xsense_tail"),       ("blb", "xsense_tail")),
    ("outp, outn total",      "outp",                      "outn"),
    ("outp, outn to vdd",     ("outp", "vdd"),             ("outn", "vdd")),
    ("outp, outn to vss",     ("outp", "vss"),             ("outn", "vss")),
    ("n1, n2 total",          "xsense_n1",                 "xsense_n2"),
    ("tail to n1, n2",        ("xsense_tail", "xsense_n1"), ("xsense_tail", "xsense_n2")),
]


def load_scaling():
    spec = importlib.util.spec_from_file_location("scale_extraction", Path(__file__).with_name("scale_extraction.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


scaling = load_scaling()
ExtractionError = scaling.ExtractionError


def read_capacitors(path):
    """Capacitance between every pair of nets, in farads, keyed by the sorted pair."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extraction at {path}")
    capacitors = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ExtractionError(f"line {number}: capacitor without a value: {line.strip()}")
        key = tuple(sorted(words[1:3]))
        capacitors[key] = capacitors.get(key, 0.0) + scaling.farads(words[3])
    if not capacitors:
        raise ExtractionError(f"no capacitors in {path}")
    return capacitors


def capacitance(capacitors, side):
    nets = {net for key in capacitors for net in key}
    names = [side] if isinstance(side, str) else list(side)
    for name in names:
        if name not in nets:
            raise ExtractionError(f"net {name} is missing from the extraction")
    if isinstance(side, str):
        return sum(farads for key, farads in capacitors.items() if side in key and key[0] != key[1])
    return capacitors.get(tuple(sorted(side)), 0.0)


def imbalance(first, second):
    """Difference and its share of the pair's mean, in percent; positive when first is larger."""
    difference = first - second
    mean = (first + second) / 2
    return difference, (100 * difference / mean if mean else 0.0)


def table(capacitors, pairs=PAIRS):
    rows = []
    for label, first_side, second_side in pairs:
        first = capacitance(capacitors, first_side)
        second = capacitance(capacitors, second_side)
        difference, percent = imbalance(first, second)
        rows.append((label, first, second, difference, percent))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire capacitance of the column's matched pairs.")
    parser.add_argument("extraction", nargs="?", default=str(EXTRACTION))
    args = parser.parse_args(argv)

    try:
        rows = table(read_capacitors(args.extraction))
    except ExtractionError as error:
        print(f"pair_imbalance: {error}", file=sys.stderr)
        return 1

    print(f"{'pair':<20s} {'first fF':>9s} {'second fF':>10s} {'diff fF':>8s} {'imbalance':>10s}")
    for label, first, second, difference, percent in rows:
        print(f"{label:<20s} {first * 1e15:9.3f} {second * 1e15:10.3f} {difference * 1e15:8.3f} {percent:9.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
