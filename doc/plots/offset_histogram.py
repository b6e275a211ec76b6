#!/usr/bin/env python3
# ------------------------------------------------------------------------
# offset_histogram.py  sense amplifier offset, extracted column
# ------------------------------------------------------------------------

import csv
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/plots/offset_tt"
OUTPUT = ROOT / "doc/offset_histogram.png"
SAMPLES = 40


def simulate():
    subprocess.run(["signoff", "sim", "signoff/rowsieve.toml", "offset", "--corner", "tt",
                    "--samples", str(SAMPLES), "-j", "1", "--out", str(RUN)], cwd=ROOT, check=True)


def offsets():
    """One figure for each sample, read from each run's log."""
    values = []
    for sample in range(1, SAMPLES + 1):
        log = RUN / f"spec/offset/tt_sample_{sample}/run.log"
        found = [line.split("=")[1] for line in log.read_text().splitlines()
                 if line.replace(" ", "").startswith("offset_mv=")]
        if len(found) != 1:
            raise SystemExit(f"{log}: expected one offset_mv line, found {len(found)}")
        values.append(float(found[0]))
    return np.array(values)


def plot(values):
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.hist(values, bins=12, color="tab:blue", edgecolor="black")
    axis.axvline(mean, color="black", linestyle="--", label=f"mean {mean:.2f} mV")
    for side in (-3, 3):
        axis.axvline(mean + side * sigma, color="tab:red", linestyle=":")
    axis.plot([], [], color="tab:red", linestyle=":", label=f"mean +- 3 sigma, sigma {sigma:.2f} mV")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"Sense amplifier offset, tt 1.80 V 27 C, {len(values)} samples\n"
                   "(extracted column, Monte Carlo)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    if "--plot-only" not in sys.argv:
        simulate()
    plot(offsets())
