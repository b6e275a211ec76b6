# ------------------------------------------------------------------------
# compare.py  clustered front against full Monte Carlo on one population
# ------------------------------------------------------------------------

import argparse
import csv
import sys

import numpy as np
from pymoo.util.nds.non_dominated_sorting import NonDominatedSorting

from rowsieve.sizing import corners, equations, optimizer, runner
from rowsieve.sizing.confirm import PART
from rowsieve.sizing.netlists import ROOT, SIZES

RECORD = ROOT / "runs" / "sizing"


def front(points):
    """Non-dominated (area, yield) points, yield maximised, sorted by area."""
    points = np.asarray(points, dtype=float)
    if len(points) == 0:
        return points
    index = NonDominatedSorting().do(np.column_stack([points[:, 0], -points[:, 1]]), only_non_dominated_front=True)
    return points[index][np.argsort(points[index][:, 0])]


def average_distance(reference, obtained):
    """Average distance between two fronts' second-order fits over their common area range.

    The yield paper's equation (4): the integral of p1 - p2 over the range
    shared by both fronts, divided by its width. p1 fits the reference front.
    Each fit is converted to the plain power basis, because fits over
    different area ranges carry different domains and cannot be combined.
    """
    low = max(reference[:, 0].min(), obtained[:, 0].min())
    high = min(reference[:, 0].max(), obtained[:, 0].max())
    if not high > low:
        raise ValueError("the two fronts share no area range")
    degree = lambda points: min(2, len(points) - 1)
    p1 = np.polynomial.Polynomial.fit(reference[:, 0], reference[:, 1], degree(reference)).convert()
    p2 = np.polynomial.Polynomial.fit(obtained[:, 0], obtained[:, 1], degree(obtained)).convert()
    difference = (p1 - p2).integ()
    return float((difference(high) - difference(low)) / (high - low))


def read_population(generation):
    with open(RECORD / "candidates.csv") as stream:
        rows = [row for row in csv.DictReader(stream) if int(row["generation"]) == generation]
    if not rows:
        raise RuntimeError(f"no candidates of generation {generation} in {RECORD / 'candidates.csv'}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowsieve.sizing.compare")
    parser.add_argument("--generation", type=int, default=1)
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)

    rows = read_population(arguments.generation)
    feasible = [row for row in rows if float(row["miss"]) == 0.0]
    conditions = optimizer.worst_conditions(corners.read_sweep())
    simulator = runner.Runner(ROOT / "build" / "sizing" / "compare", arguments.workers)

    # full Monte Carlo on every feasible candidate, in decks of PART instances
    jobs, spans = [], []
    for row in feasible:
        cell = {name: float(row[name]) for name in SIZES}
        start = len(jobs)
        for bench, figure in (("butterfly", "snm_mv"), ("write_margin", "margin_mv"), ("offset", "offset_mv")):
            process, temp = conditions[figure] if figure != "offset_mv" else optimizer.OFFSET_CORNER
            for number, share in enumerate(optimizer.split(arguments.samples, -(-arguments.samples // PART[bench]))):
                jobs.append(runner.Job(bench, [cell], share, process, temp, optimizer.VDD, True, 501 + number,
                                       f"compare_{row['id']}_{bench}"))
        spans.append((start, len(jobs)))
    results = simulator.run(jobs)

    reference, obtained = [], []
    for row, (start, stop) in zip(feasible, spans):
        values = {figure: [v for result in results[start:stop] for v in result.get(figure, [])]
                  for figure in ("snm_mv", "margin_mv", "offset_mv")}
        stats = [equations.statistics(values[figure]) for figure in ("snm_mv", "margin_mv", "offset_mv")]
        stats = [(mean, max(sigma, optimizer.SIGMA_FLOOR_MV)) for mean, sigma in stats]
        area = float(row["area_um2"])
        reference.append((area, 100 * equations.sample_yield(*stats)))
        obtained.append((area, 100 * float(row["yield"])))

    distance = average_distance(front(reference), front(obtained))
    clustered_runs = sum(1 for row in feasible if row["monte_carlo"] == "own")
    clustered_samples = clustered_runs * optimizer.Settings().sample_count()
    full_samples = len(feasible) * arguments.samples
    lines = ["quantity,value",
             f"generation,{arguments.generation}",
             f"candidates,{len(rows)}",
             f"feasible,{len(feasible)}",
             f"average_distance_yield_pct,{distance:.4f}",
             f"clustered_monte_carlo_runs,{clustered_runs}",
             f"full_monte_carlo_runs,{len(feasible)}",
             f"runs_saved_pct,{100 * (1 - clustered_runs / max(len(feasible), 1)):.1f}",
             f"clustered_monte_carlo_samples,{clustered_samples}",
             f"full_monte_carlo_samples,{full_samples}",
             f"samples_saved_pct,{100 * (1 - clustered_samples / max(full_samples, 1)):.1f}",
             f"simulator_cpu_s,{simulator.cpu_s:.0f}"]
    (RECORD / "comparison.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
