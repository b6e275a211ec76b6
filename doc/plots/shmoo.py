#!/usr/bin/env python3
# ------------------------------------------------------------------------
# shmoo.py  read shmoo over supply and temperature, tt process
# ------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/plots/shmoo"
OUTPUT = ROOT / "doc/shmoo.png"
SUPPLIES = (1.1, 1.2, 1.35, 1.5, 1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)

# the pattern on transistors at three points of the range
PATTERN_POINTS = ((1.62, 125), (1.80, 27), (1.98, -40))

# The model passes a point where the specification's read limits hold.
ACCESS_MAX_NS = 5.0
SPLIT_MIN_MV = 100.0
BIT_FAIL_MAX = 1e-6


def sweep(value_list):
    return ",".join(f"{value:g}" for value in value_list)


def simulate():
    subprocess.run(["signoff", "sim", "signoff/rowsieve.toml", "failure", "--corner", "tt",
                    "--at", f"vdd={sweep(SUPPLIES)}", "--at", f"temp={sweep(TEMPERATURES)}",
                    "-j", "2", "--out", str(RUN / "model")], cwd=ROOT, check=False)
    for vdd, temp in PATTERN_POINTS:
        subprocess.run(["signoff", "sim", "signoff/rowsieve.toml", "pattern", "--corner", "tt",
                        "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "-j", "1",
                        "--out", str(RUN / f"pattern_{vdd:g}_{temp:g}")], cwd=ROOT, check=False)


def figures(log):
    """name = value lines of one run's log, or None when the run left none."""
    if not log.exists():
        return None
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    return {name: float(value) for name, value in found.items()} or None


def model_point(vdd, temp):
    folder = RUN / "model/spec/failure" / f"tt_temp_{float(temp):.1f}_vdd_{vdd:g}"
    values = figures(folder / "command.log")
    if values is None or "bit_fail_probability" not in values:
        return "no run", None
    passed = (values["access_model_ns"] <= ACCESS_MAX_NS and values["split_worst_mv"] >= SPLIT_MIN_MV
              and values["bit_fail_probability"] <= BIT_FAIL_MAX)
    return ("pass" if passed else "fail"), values


def pattern_point(vdd, temp):
    runs = list((RUN / f"pattern_{vdd:g}_{temp:g}/spec/pattern").glob("*/run.log"))
    values = figures(runs[0]) if len(runs) == 1 else None
    if values is None or "bits_correct" not in values:
        return "no run"
    return "pass" if values["bits_correct"] == 512 else "fail"


def plot():
    colours = {"pass": "tab:green", "fail": "tab:red", "no run": "lightgrey"}
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for row, temp in enumerate(TEMPERATURES):
        for column, vdd in enumerate(SUPPLIES):
            verdict, values = model_point(vdd, temp)
            axis.add_patch(plt.Rectangle((column - 0.45, row - 0.4), 0.9, 0.8, color=colours[verdict], alpha=0.6))
            if values is not None:
                axis.text(column, row + 0.12, f"{values['access_model_ns']:.2f} ns", ha="center", fontsize=7)
                axis.text(column, row - 0.18, f"{values['split_worst_mv']:.0f} mV", ha="center", fontsize=7)
            if (vdd, temp) in PATTERN_POINTS:
                mark = pattern_point(vdd, temp)
                axis.plot(column + 0.33, row + 0.27, marker="s" if mark == "pass" else "x",
                          color="black" if mark != "no run" else "grey", markersize=6)
    axis.set_xticks(range(len(SUPPLIES)), [f"{vdd:g}" for vdd in SUPPLIES])
    axis.set_yticks(range(len(TEMPERATURES)), [f"{temp} C" for temp in TEMPERATURES])
    axis.set_xlim(-0.6, len(SUPPLIES) - 0.4)
    axis.set_ylim(-0.6, len(TEMPERATURES) - 0.4)
    axis.set_xlabel("supply (V)")
    axis.set_title("Read shmoo at tt: cells from the model (access and worst split, green meets the read limits,\n"
                   "grey gave no read), black squares the 512-bit pattern on transistors with the extracted column",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    if "--plot-only" not in sys.argv:
        simulate()
    plot()
