# ------------------------------------------------------------------------
# netlists.py  sizing decks typed out from the bench templates
# ------------------------------------------------------------------------

import re
from pathlib import Path
from string import Template

from rowsieve import kit

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "sizing"
CIRCUITS = ROOT / "circuits"
LOAD = {"data_io": CIRCUITS / "rowsieve_data_io.sp"}

BITCELL_SIZES = ("pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l")
SENSE_SIZES = ("sa_in_w", "sa_in_l", "sa_tail_w", "sa_tail_l", "sa_latch_w", "sa_latch_l")
SIZES = BITCELL_SIZES + SENSE_SIZES

# ------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------
SWEEP_STEP = 0.005
WRITE_BOTTOM = -0.8

# The ramp spans +-100 mV in 4 mV steps, coarser than the sign-off deck's
# +-125 mV in 1 mV, to fit the run's time. Every sample past the 45 mV
# limit counts as a failure anyway, and the 4 mV step adds about 1.2 mV rms.
OFFSET_SPAN = 0.100
OFFSET_STEP = 0.004
OFFSET_PERIOD = 4e-9
OFFSET_COMMON = 0.15


def typed_cell(block, sizes, name):
    """A block's subcircuit renamed, with its size parameters written in."""
    text = (CIRCUITS / f"{block}.sp").read_text()
    body = re.search(rf"^\.subckt {block}\b.*?^\.ends.*?$", text, re.S | re.M)
    if not body:
        raise RuntimeError(f"circuits/{block}.sp has no subcircuit {block}")
    cell = body[0].replace(block, name)
    for size, value in sizes.items():
        cell = re.sub(rf"\b{size}\b", f"{value:.4g}", cell)
    if re.search(r"\{[^}]*[a-z_]{3,}[^}]*\}", cell.split("\n", 1)[1]):
        raise RuntimeError(f"{name} keeps an unset parameter")
    return cell


def expand(template_text, count, values, per_instance):
    """Title once, *@once blocks once, *@each blocks for indices 1 to count."""
    lines = template_text.splitlines()
    blocks = [("once", [lines[0]])]
    for line in lines[1:]:
        if line.strip() in ("*@once", "*@each"):
            blocks.append((line.strip()[2:], []))
        else:
            blocks[-1][1].append(line)

    out = []
    for kind, body in blocks:
        text = "\n".join(body)
        if kind == "once":
            out.append(Template(text).substitute(values, count=count))
        else:
            for index in range(1, count + 1):
                out.append(Template(text).substitute(values, count=count, index=index, **per_instance(index)))
    return "\n".join(out) + "\n"


def offset_settings(vdd, span=OFFSET_SPAN, step=OFFSET_STEP, period=OFFSET_PERIOD):
    cycles = round(2 * span / step)
    first = period / 4
    ramp_end = first + cycles * period
    common = vdd - OFFSET_COMMON
    rate = 2 * span / ramp_end
    return {
        "period": f"{period:.6g}",
        "first": f"{first:.6g}",
        "high": f"{period / 2 - 100e-12:.6g}",
        "ramp_end": f"{ramp_end:.6g}",
        "stop": f"{ramp_end + period:.6g}",
        "settled": f"{first + 2 * period:.6g}",
        "cycles": cycles,
        "p_start": f"{common - span / 2:.6g}",
        "p_end": f"{common + span / 2:.6g}",
        "n_start": f"{common + span / 2:.6g}",
        "n_end": f"{common - span / 2:.6g}",
        "d_start": f"{-span:.6g}",
        "d_rate": f"{rate:.6g}",
        "half": f"{vdd / 2:.6g}",
    }


def write_models(folder, process, vdd, temp, mismatch, seed):
    path = Path(folder) / f"models_{process}{'_mm' if mismatch else ''}_{temp}_{seed}.spice"
    path.write_text(kit.header(process, vdd, temp, mismatch=mismatch, seed=seed))
    return path


def deck(bench, folder, candidates, count, process, vdd, temp, mismatch, seed):
    """Write one deck of count instances.

    candidates holds one size dict (a Monte Carlo run of count samples) or
    count of them (the nominal run of a population, one instance each).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if len(candidates) not in (1, count):
        raise ValueError("one candidate, or one for each instance")

    cells = []
    for number, sizes in enumerate(candidates, start=1):
        cells.append(typed_cell("rowsieve_bitcell", {k: sizes[k] for k in BITCELL_SIZES}, f"sizing_bitcell_{number}"))
        cells.append(typed_cell("rowsieve_sense_amp", {k: sizes[k] for k in SENSE_SIZES}, f"sizing_sense_{number}"))
    cell_file = folder / f"{bench}_cells.sp"
    cell_file.write_text("\n\n".join(cells) + "\n")

    values = {
        "models": write_models(folder, process, vdd, temp, mismatch, seed),
        "cells": cell_file,
        "data_io": LOAD["data_io"],
        "vdd": f"{vdd:.6g}",
        "step": f"{SWEEP_STEP:.6g}",
        "bottom": f"{WRITE_BOTTOM:.6g}",
    }
    if bench == "offset":
        values.update(offset_settings(vdd))

    def per_instance(index):
        number = index if len(candidates) > 1 else 1
        return {"cell": f"sizing_bitcell_{number}", "sense": f"sizing_sense_{number}"}

    text = expand((TEMPLATES / f"{bench}.sp").read_text(), count, values, per_instance)
    path = folder / f"{bench}.sp"
    path.write_text(text)
    return path
