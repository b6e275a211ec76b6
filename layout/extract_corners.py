#!/usr/bin/env python3
# ------------------------------------------------------------------------
# extract_corners.py  capacitance-only extraction of a cell at each corner
# ------------------------------------------------------------------------

import argparse
import csv
import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rowsieve.limits.toml"

LEVELS = {"high": "h", "low": "l"}

STYLES = re.compile(r"^\s*style\s+ngspice\s+variants\s+(.+)$", re.MULTILINE)

# The nominal style must give back the reference's capacitors within this
# share, or the names were not carried over device by device.
AGREEMENT = 0.002
SMALLEST = 1e-21

BODY = re.compile(r"([a-z0-9]+)_(\d+)_(\d+)#")
MAGIC_UNIT = 0.005

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error "no cell {cell} in the GDS" }}
load "{cell}"
select top cell
expand
extract style {style}
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o "{netlist}"
puts "extraction finished"
quit -noprompt
"""


def load_scaling():
    spec = importlib.util.spec_from_file_location("scale_extraction", Path(__file__).with_name("scale_extraction.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


scaling = load_scaling()
ExtractionError = scaling.ExtractionError
farads = scaling.farads


# ------------------------------------------------------------------------
# corners and styles
# ------------------------------------------------------------------------

def corner_variants(limits_text):
    corners = tomllib.loads(limits_text).get("corner", [])
    if not corners:
        raise ExtractionError("no [[corner]] in the limits file")

    variants = {}
    for corner in corners:
        name = corner["name"]
        res, cap = corner.get("res"), corner.get("cap")
        if res is None and cap is None:
            variants[name] = ""
            continue
        if res not in LEVELS or cap not in LEVELS:
            raise ExtractionError(f"corner {name}: no Magic style for res {res} and cap {cap}")
        variants[name] = f"{LEVELS[res]}r{LEVELS[cap]}c"
    return variants


def tech_variants(tech_text):
    match = STYLES.search(tech_text)
    if not match:
        raise ExtractionError("no ngspice extraction style in the tech file")
    return set(re.findall(r"\(([^)]*)\)", match.group(1)))


def style_name(variant):
    return f"ngspice({variant})"


# ------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------

def parse(text):
    lines = []
    for line in text.splitlines():
        # Magic marks substrate capacitors with an inline comment
        line = line.split("$", 1)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist = {"name": None, "ports": [], "devices": [], "capacitors": [], "ties": [], "ended": False}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()

        if head == ".subckt":
            if netlist["name"] is not None or len(fields) < 2:
                raise ExtractionError(f"line {number}: unexpected .subckt")
            netlist["name"], netlist["ports"] = fields[1], fields[2:]
        elif head == ".ends":
            if netlist["name"] is None:
                raise ExtractionError(f"line {number}: .ends before .subckt")
            netlist["ended"] = True
        elif netlist["name"] is None or netlist["ended"]:
            raise ExtractionError(f"line {number}: element outside the subcircuit")
        elif head.startswith("rfloat"):
            # signoff's tie of a net that touches no device, kept as it is
            netlist["ties"].append(line)
        elif head.startswith(("x", "r")):
            bare = [index for index, field in enumerate(fields) if "=" not in field]
            model = bare[-1]
            if model < 3 or bare != list(range(model + 1)):
                raise ExtractionError(f"line {number}: device without nodes, model and parameters")
            netlist["devices"].append({"nodes": fields[1:model], "model": fields[model],
                                       "params": fields[model + 1:], "line": line})
        elif head.startswith("c"):
            if len(fields) != 4:
                raise ExtractionError(f"line {number}: capacitor without exactly two nodes and a value")
            value = farads(fields[3])
            if value < 0:
                raise ExtractionError(f"line {number}: negative capacitance")
            netlist["capacitors"].append((fields[1], fields[2], value))
        else:
            raise ExtractionError(f"line {number}: element {fields[0]!r} is not a device or a capacitor")

    if netlist["name"] is None or not netlist["ended"]:
        raise ExtractionError("no complete .subckt")
    if not netlist["devices"]:
        raise ExtractionError("no devices")
    return netlist


# ------------------------------------------------------------------------
# net names
# ------------------------------------------------------------------------

# Magic numbers the devices of one flat geometry in the same order at every
# style and whatever the labels, so device n of signoff's LVS-named netlist
# and device n of this extraction are one device, and their nodes give the
# names. Any device that differs in model or size stops the run.
def name_map(magic, reference):
    if len(magic["devices"]) != len(reference["devices"]):
        raise ExtractionError(f"{len(magic['devices'])} devices against the reference's "
                              f"{len(reference['devices'])}")

    names, taken = {}, {}
    for index, (ours, theirs) in enumerate(zip(magic["devices"], reference["devices"])):
        if (ours["model"], ours["params"], len(ours["nodes"])) != \
                (theirs["model"], theirs["params"], len(theirs["nodes"])):
            raise ExtractionError(f"device {index} differs from the reference's")
        for node, reference_node in zip(ours["nodes"], theirs["nodes"]):
            if names.setdefault(node, reference_node) != reference_node or \
                    taken.setdefault(reference_node, node) != node:
                raise ExtractionError(f"device {index}: net {node} meets {reference_node} "
                                      f"and another net")

    # A resistor body that Magic extracts apart touches no device either.
    # Magic names it by layer and position, in units of 0.005 um, and
    # signoff's netlist names it net_X_Y_LAYER in um, so the position
    # carries the name over.
    floating = {node for first, second, _ in reference["capacitors"] for node in (first, second)}
    floating -= set(taken)
    for first, second, _ in magic["capacitors"]:
        for node in (first, second):
            if node in names:
                continue
            found = BODY.fullmatch(node)
            if not found:
                raise ExtractionError(f"net {node} touches no device")
            layer, x, y = found.groups()
            name = f"net_{position(x)}_{position(y)}_{layer}"
            if name not in floating or name in taken:
                raise ExtractionError(f"net {node} touches no device and the reference has no {name}")
            names[node], taken[name] = name, node
    return names


def position(units):
    text = f"{int(units) * MAGIC_UNIT:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "_")


def pair_totals(capacitors, names=None):
    totals = {}
    for first, second, value in capacitors:
        if names is not None:
            first, second = names[first], names[second]
        if first == second or value == 0:
            continue
        key = tuple(sorted((first, second)))
        totals[key] = totals.get(key, 0.0) + value
    return totals


def agree(ours, theirs):
    for key in sorted(set(ours) | set(theirs)):
        left, right = ours.get(key, 0.0), theirs.get(key, 0.0)
        if abs(left - right) > max(AGREEMENT * max(left, right), SMALLEST):
            raise ExtractionError(f"{key[0]} to {key[1]}: {left:.4g} F against the reference's "
                                  f"{right:.4g} F")


def net_totals(pairs):
    totals = {}
    for (first, second), value in pairs.items():
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    return totals


# ------------------------------------------------------------------------
# netlist writing
# ------------------------------------------------------------------------

def write_netlist(reference, pairs, style):
    lines = [f"* {reference['name']}, extracted by Magic with style {style}, capacitance only",
             f".subckt {reference['name']} {' '.join(reference['ports'])}"]
    lines += [device["line"] for device in reference["devices"]]
    lines += reference["ties"]
    lines += [f"Cw{index} {first} {second} {value:.6g}"
              for index, ((first, second), value) in enumerate(sorted(pairs.items()))]
    lines.append(f".ends {reference['name']}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------

def flatten(gds, cell, target):
    library = gdstk.read_gds(str(gds))
    found = [each for each in library.cells if each.name == cell]
    if not found:
        raise ExtractionError(f"no cell {cell} in {gds}")
    # Only the top cell's own labels name nets, as in signoff's extraction:
    # a label inside a placed subcell would give its name to every copy.
    own = [label.copy() for label in found[0].labels]
    flat = found[0].copy(cell, deep_copy=True).flatten()
    flat.remove(*flat.labels)
    flat.add(*own)
    output = gdstk.Library(unit=library.unit, precision=library.precision)
    output.add(flat)
    output.write_gds(str(target))


def run_magic(gds, cell, style, folder, magicrc):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, style=style, netlist=netlist.name))

    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "extract.log").write_text(log)

    # Magic keeps its last style on a name it does not know, so the log
    # must confirm the style asked for.
    if result.returncode != 0 or "extraction finished" not in log:
        raise ExtractionError(f"Magic stopped, see {folder / 'extract.log'}")
    if f'Extraction style is now "{style}"' not in log:
        raise ExtractionError(f"Magic did not take style {style}, see {folder / 'extract.log'}")
    if not netlist.exists():
        raise ExtractionError(f"Magic wrote no {netlist}")
    return netlist.read_text()


# ------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="One capacitance-only extraction of a cell a corner")
    parser.add_argument("cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--reference", type=Path,
                        help="signoff's nominal extraction (default build/extracted/CELL.spice)")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--corner", action="append", help="default: every corner of the limits file")
    parser.add_argument("--out", type=Path, default=ROOT / "build",
                        help="writes OUT/CORNER/CELL.sp")
    parser.add_argument("--work", type=Path, help="Magic's folders (default build/corners/CELL)")
    parser.add_argument("--table", type=Path, help="CSV of every net's total at each style")
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    reference_path = arguments.reference or ROOT / "build" / "extracted" / f"{cell}.spice"
    work = (arguments.work or ROOT / "build" / "corners" / cell).resolve()
    pdk = os.environ.get("PDK_ROOT")

    try:
        if not arguments.gds.is_file():
            raise ExtractionError(f"no GDS {arguments.gds}")
        if not pdk:
            raise ExtractionError("PDK_ROOT is not set")
        tech = Path(pdk) / "sky130A" / "libs.tech" / "magic"

        variants = corner_variants(arguments.limits.read_text())
        corners = arguments.corner or list(variants)
        unknown = [name for name in corners if name not in variants]
        if unknown:
            raise ExtractionError(f"corner {', '.join(unknown)} is not in {arguments.limits}")

        known = tech_variants((tech / "sky130A.tech").read_text())
        needed = sorted({""} | {variants[name] for name in corners})
        missing = [style_name(variant) for variant in needed if variant not in known]
        if missing:
            raise ExtractionError(f"the tech file has no style {', '.join(missing)}")

        reference = parse(reference_path.read_text())
        if reference["name"] != cell:
            raise ExtractionError(f"{reference_path} holds {reference['name']}, not {cell}")
        reference_pairs = pair_totals(reference["capacitors"])

        # extraction at each style
        work.mkdir(parents=True, exist_ok=True)
        flat = work / f"{cell}.flat.gds"
        flatten(arguments.gds, cell, flat)

        extracted = {}
        for variant in needed:
            style = style_name(variant)
            folder = work / (variant or "nominal")
            magic = parse(run_magic(flat, cell, style, folder, tech / "sky130A.magicrc"))
            try:
                extracted[variant] = pair_totals(magic["capacitors"], name_map(magic, reference))
            except ExtractionError as error:
                raise ExtractionError(f"style {style}: {error}") from None

        try:
            agree(extracted[""], reference_pairs)
        except ExtractionError as error:
            raise ExtractionError(f"nominal style against {reference_path}: {error}") from None

        # one netlist a corner
        for name in corners:
            variant = variants[name]
            target = arguments.out / name / f"{cell}.sp"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(write_netlist(reference, extracted[variant], style_name(variant)))
            total = sum(extracted[variant].values())
            shown = target.relative_to(Path.cwd()) if target.is_relative_to(Path.cwd()) else target
            print(f"{shown}: {style_name(variant)}, {len(extracted[variant])} capacitors, "
                  f"{total * 1e15:.2f} fF")

        if arguments.table:
            totals = {variant: net_totals(pairs) for variant, pairs in extracted.items()}
            nets = sorted(set().union(*totals.values()))
            arguments.table.parent.mkdir(parents=True, exist_ok=True)
            with arguments.table.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["net"] + [f"{style_name(variant)}_ff" for variant in needed])
                for net in nets:
                    writer.writerow([net] + [f"{totals[variant].get(net, 0.0) * 1e15:.4f}"
                                             for variant in needed])

    except (ExtractionError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"extract_corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
