# ------------------------------------------------------------------------
# confirm.py  200-sample confirmation of the chosen sizes
# ------------------------------------------------------------------------

import argparse
import csv
import sys

from rowsieve.sizing import corners, equations, runner, sizes
from rowsieve.sizing.netlists import ROOT
from rowsieve.sizing.optimizer import split

VDD = 1.62
LIMITS = {"snm_mv": (">=", equations.SNM_MIN_MV), "margin_mv": (">=", equations.WRITE_MIN_MV),
          "offset_mv": ("sigma <=", equations.OFFSET_SIGMA_MAX_MV)}
BENCHES = {"snm_mv": "butterfly", "margin_mv": "write_margin", "offset_mv": "offset"}

# Decks hold at most 50 cells or 14 sense amplifiers, each with its own
# fixed seed, because ngspice's expansion time grows with the square of the
# instance count.
PART = {"butterfly": 50, "write_margin": 50, "offset": 14}


def jobs_for(cell, figure, process, temp, count, seed):
    bench = BENCHES[figure]
    parts = split(count, -(-count // PART[bench]))
    return [runner.Job(bench, [cell], share, process, temp, VDD, True, seed + number, f"{bench}_{process}_{temp}")
            for number, share in enumerate(parts)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowsieve.sizing.confirm")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--seed", type=int, default=101)
    parser.add_argument("--figures", default="snm_mv,margin_mv,offset_mv")
    parser.add_argument("--out", default=str(ROOT / "runs" / "sizing" / "confirmation.csv"))
    arguments = parser.parse_args(argv)

    cell = sizes.read_sizes()
    figures = arguments.figures.split(",")
    plan, jobs = [], []
    for figure in figures:
        for process in corners.PROCESSES:
            for temp in corners.TEMPERATURES:
                batch = jobs_for(cell, figure, process, temp, arguments.samples, arguments.seed)
                plan.append((figure, process, temp, len(jobs), len(jobs) + len(batch)))
                jobs += batch
    simulator = runner.Runner(ROOT / "build" / "sizing" / "confirm", arguments.workers)
    results = simulator.run(jobs)

    rows = []
    for figure, process, temp, start, stop in plan:
        values = [value for result in results[start:stop] for value in result[figure]]
        mean, sigma = equations.statistics(values)
        kind, limit = LIMITS[figure]
        if figure == "offset_mv":
            verdict = sigma <= limit
        else:
            verdict = mean - equations.ACCEPT_SIGMAS * sigma >= limit
        rows.append({"figure": figure, "process": process, "temp": temp, "vdd": VDD, "samples": len(values),
                     "mean": f"{mean:.2f}", "sigma": f"{sigma:.2f}",
                     "mean_minus_3_sigma": f"{mean - 3 * sigma:.2f}",
                     "mean_minus_3_8_sigma": f"{mean - equations.ACCEPT_SIGMAS * sigma:.2f}",
                     "target": f"{kind} {limit:g}", "met": "yes" if verdict else "no"})
        print(" ".join(f"{key}={value}" for key, value in rows[-1].items()), flush=True)

    with open(arguments.out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{simulator.runs} simulator runs, {simulator.cpu_s:.0f} s of CPU")
    return 0 if all(row["met"] == "yes" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
