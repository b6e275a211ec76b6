# ------------------------------------------------------------------------
# record.py  committed record of a sizing run
# ------------------------------------------------------------------------

import csv
import math
from pathlib import Path

from rowsieve.sizing import equations
from rowsieve.sizing.netlists import SIZES

FIGURES = ("snm_mv", "margin_mv", "offset_mv")


def candidate_row(candidate):
    row = {"id": candidate.ident, "generation": candidate.generation}
    row.update({name: f"{value:.2f}" for name, value in zip(SIZES, candidate.sizes)})
    row["area_um2"] = f"{candidate.area:.3f}"
    for name in ("snm_mv", "margin_mv", "offset_mv", "read_ua"):
        row[f"nominal_{name}"] = f"{candidate.nominal.get(name, math.nan):.1f}"
    row["miss"] = f"{candidate.miss:.4f}"
    row["cluster"] = candidate.cluster
    row["monte_carlo"] = "own" if candidate.statistics else ("inherited" if candidate.feasible else "none")
    for name in FIGURES:
        mean, sigma = candidate.statistics.get(name, (math.nan, math.nan))
        row[f"{name}_mean"] = f"{mean:.2f}"
        row[f"{name}_sigma"] = f"{sigma:.2f}"
    row["log_yield"] = f"{candidate.score:.6g}"
    row["yield"] = f"{candidate.yield_value:.6g}"
    row["pass_fraction"] = f"{candidate.pass_fraction:.3f}"
    return row


def write_csv(path, rows):
    rows = list(rows)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]) if rows else ["empty"])
        writer.writeheader()
        writer.writerows(rows)


def plot_front(path, everyone, front, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def loss(candidate):
        return max(-math.expm1(candidate.score), 1e-300)

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    evaluated = [c for c in everyone if c.feasible and not math.isnan(c.score)]
    axes.scatter([c.area for c in evaluated], [loss(c) for c in evaluated], s=8, c="0.7", label="feasible candidates")
    ordered = sorted(front, key=lambda c: c.area)
    axes.plot([c.area for c in ordered], [loss(c) for c in ordered], "o-", ms=4, label="final front")
    if chosen is not None:
        axes.scatter([chosen.area], [loss(chosen)], s=70, facecolors="none", edgecolors="r", label="chosen")
    axes.set_yscale("log")
    axes.set_xlabel("active area, 16 bitcells and sense amplifier (um2)")
    axes.set_ylabel("1 - yield per sample")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_record(folder, settings, conditions, everyone, history, front, chosen, extra_runs, simulator, first_feasible):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "generations.csv", history)
    write_csv(folder / "candidates.csv", [candidate_row(c) for c in everyone])
    write_csv(folder / "front.csv", [candidate_row(c) for c in sorted(front, key=lambda c: (c.area, c.ident))])
    plot_front(folder / "front.png", everyone, front, chosen)

    runs = sum(row["monte_carlo_runs"] for row in history)
    samples = sum(row["monte_carlo_samples"] for row in history)
    count = settings.sample_count()
    lines = [
        "quantity,value",
        f"generations,{settings.generations}",
        f"population,{settings.size}",
        f"samples_per_run,{count}",
        f"first_feasible_generation,{first_feasible}",
        f"candidates_evaluated,{len(everyone)}",
        f"monte_carlo_runs,{runs}",
        f"monte_carlo_samples,{samples}",
        f"runs_on_every_candidate,{len(everyone)}",
        f"samples_on_every_candidate,{len(everyone) * count}",
        f"runs_saved_pct,{100 * (1 - runs / len(everyone)):.1f}",
        f"samples_saved_pct,{100 * (1 - samples / (len(everyone) * count)):.1f}",
        f"final_check_runs,{extra_runs}",
        f"simulator_runs,{simulator.runs}",
        f"simulator_cpu_s,{simulator.cpu_s:.0f}",
    ]
    for figure, (process, temp) in conditions.items():
        lines.append(f"corner_{figure},{process} {temp} C 1.62 V")
    (folder / "summary.csv").write_text("\n".join(lines) + "\n")

    if chosen is not None:
        rows = []
        for name in FIGURES:
            mean, sigma = chosen.statistics[name]
            row = {"figure": name, "mean": f"{mean:.2f}", "sigma": f"{sigma:.2f}",
                   "mean_minus_3_8_sigma": f"{mean - equations.ACCEPT_SIGMAS * sigma:.2f}",
                   "target": {"snm_mv": ">= 80", "margin_mv": ">= 200", "offset_mv": "sigma <= 12"}[name]}
            rows.append(row)
        write_csv(folder / "chosen_figures.csv", rows)
        write_csv(folder / "chosen.csv", [candidate_row(chosen)])
