#!/usr/bin/env python3
# ------------------------------------------------------------------------
# read_waveform.py  read at tt on the extracted bank
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build/plots/read_waveform"
OUTPUT = ROOT / "doc/read_waveform.png"
LABELS = ("clk", "wordline 15 at bit 15", "bl15", "blb15", "se", "q15")


def simulate():
    subprocess.run(["signoff", "sim", "doc/plots/plots.toml", "read_waveform", "--corner", "tt",
                    "-j", "1", "--out", str(RUN)], cwd=ROOT, check=True)


def load():
    path = RUN / "spec/read_waveform/tt/read_waveform.txt"
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(LABELS):
        raise SystemExit(f"{path}: expected {2 * len(LABELS)} columns")
    time = table[:, 0] * 1e9
    return time, {label: table[:, 2 * index + 1] for index, label in enumerate(LABELS)}


def plot(time, traces):
    # the first two reads, row 15 then row 0
    window = (time > 83) & (time < 125)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    for label in ("clk", "wordline 15 at bit 15", "se"):
        axes[0].plot(time[window], traces[label][window], label=label)
    for label in ("bl15", "blb15"):
        axes[1].plot(time[window], traces[label][window], label=label)
    axes[2].plot(time[window], traces["q15"][window], label="q15")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    figure.suptitle("Read of bit 15, tt 1.80 V 27 C, extracted bank (transistors)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    if "--plot-only" not in sys.argv:
        simulate()
    plot(*load())
