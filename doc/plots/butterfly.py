#!/usr/bin/env python3
# ------------------------------------------------------------------------
# butterfly.py  read butterfly with its mismatch spread
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "build/plots/butterfly_curves.sp"
RUN = ROOT / "build/plots/butterfly"
OUTPUT = ROOT / "doc/butterfly.png"
CORNER = "sf_hot"
SAMPLES = 30


def write_deck():
    """benches/butterfly.sp with both half-cell curves written out."""
    text = (ROOT / "benches/butterfly.sp").read_text()
    first = "dc vx 0 $top 0.005\n"
    second = "dc vx $top 0 -0.005\n"
    if text.count(first) != 1 or text.count(second) != 1:
        raise SystemExit("benches/butterfly.sp: sweep lines not found")
    text = text.replace(first, first + "wrdata curve_a.txt v(xcell.qb)\n")
    text = text.replace(second, second + "wrdata curve_b.txt v(xcell.q)\n")
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(text)


def simulate():
    for samples, folder in ((0, "nominal"), (SAMPLES, "mismatch")):
        subprocess.run(["signoff", "sim", "doc/plots/plots.toml", "butterfly_curves", "--corner", CORNER,
                        "--samples", str(samples), "-j", "1", "--out", str(RUN / folder)],
                       cwd=ROOT, check=True)


def curves(folder):
    found = sorted((RUN / folder / "spec/butterfly_curves").glob("*/curve_a.txt"))
    if not found:
        raise SystemExit(f"no curves under {RUN / folder}")
    for path in found:
        forced_q = np.loadtxt(path)
        forced_qb = np.loadtxt(path.with_name("curve_b.txt"))
        yield forced_q[:, 0], forced_q[:, 1], forced_qb[:, 1], forced_qb[:, 0]


def plot():
    figure, axis = plt.subplots(figsize=(5, 5))
    count = 0
    for q, qb, q_read, qb_forced in curves("mismatch"):
        axis.plot(q, qb, color="tab:blue", alpha=0.25, linewidth=0.8)
        axis.plot(q_read, qb_forced, color="tab:orange", alpha=0.25, linewidth=0.8)
        count += 1
    for q, qb, q_read, qb_forced in curves("nominal"):
        axis.plot(q, qb, color="black", linewidth=1.5, label="nominal")
        axis.plot(q_read, qb_forced, color="black", linewidth=1.5)
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(f"Read butterfly, sf 1.62 V 125 C, {count} mismatch samples\n(bitcell schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    if "--plot-only" not in sys.argv:
        write_deck()
        simulate()
    plot()
