# ------------------------------------------------------------------------
# corners.py  nominal corner sweep of the trial bitcell
# ------------------------------------------------------------------------

import csv
import sys

from rowsieve.sizing import runner, sizes
from rowsieve.sizing.netlists import ROOT

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 125)
VDD = 1.62
SWEEP_FILE = ROOT / "runs" / "corner_sweep" / "corner_sweep.csv"
COLUMNS = ("process", "temp", "snm_mv", "margin_mv", "read_ua")


def sweep(cell, work, workers=4):
    conditions = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]
    jobs = []
    for process, temp in conditions:
        for bench in ("butterfly", "write_margin", "read_current"):
            jobs.append(runner.Job(bench, [cell], 1, process, temp, VDD, tag=f"{bench}_{process}_{temp}"))
    results = runner.Runner(work, workers).run(jobs)
    rows = []
    for number, (process, temp) in enumerate(conditions):
        snm, write, read = results[3 * number: 3 * number + 3]
        rows.append({"process": process, "temp": temp, "snm_mv": snm["snm_mv"][0],
                     "margin_mv": write["margin_mv"][0], "read_ua": read["read_ua"][0]})
    return rows


def write_sweep(rows, path=SWEEP_FILE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.1f}" if isinstance(value, float) else value) for key, value in row.items()})


def read_sweep(path=SWEEP_FILE):
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if len(rows) != len(PROCESSES) * len(TEMPERATURES):
        raise RuntimeError(f"{path} holds {len(rows)} conditions, expected {len(PROCESSES) * len(TEMPERATURES)}")
    for row in rows:
        row["temp"] = int(row["temp"])
        for key in COLUMNS[2:]:
            row[key] = float(row[key])
    return rows


def worst(rows, figure):
    """Process and temperature of the lowest figure, ties broken in sweep order."""
    row = min(rows, key=lambda row: row[figure])
    return row["process"], row["temp"]


def main():
    cell = sizes.read_sizes()
    rows = sweep(cell, ROOT / "build" / "sizing" / "corner_sweep")
    write_sweep(rows)
    for figure in COLUMNS[2:]:
        print(f"worst {figure}: {worst(rows, figure)}")


if __name__ == "__main__":
    sys.exit(main())
