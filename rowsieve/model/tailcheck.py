# ------------------------------------------------------------------------
# tailcheck.py  read SNM tail of the model against counted failures
# ------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import time

from rowsieve import kit
from rowsieve.model import decks, equations, mismatch, netlist
from rowsieve.model.spice import Simulator
from rowsieve.sizing import netlists, runner, sizes
from rowsieve.sizing.confirm import PART
from rowsieve.sizing.optimizer import split

ROOT = netlist.ROOT


def model_tails(folder, process, vdd, temp):
    """Nominal, sigma and tail of each SNM lobe from the model's shifted cells."""
    simulator = Simulator(folder)
    header = simulator.folder / "header.spice"
    header.write_text(kit.header(process, vdd, temp))
    cells = simulator.folder / "cells.spice"
    bitcell = {name: value for name, value in sizes.read_sizes().items() if name in netlists.BITCELL_SIZES}
    cells.write_text(netlists.typed_cell("rowsieve_bitcell", bitcell, "rowsieve_bitcell") + "\n")

    devices = netlist.bitcell_devices()
    sigmas = [mismatch.vth_sigma(device.model, device.width, device.length) for device in devices]
    count = len(decks.cases(devices, sigmas))
    values = simulator.run("snm", decks.snm(header, cells, vdd, devices, sigmas), decks.snm_names(count))
    lobes = {}
    for side in ("left", "right"):
        key = f"lobe_{side}_v"
        slopes = [equations.central_difference(values[f"{key}{2 + 2 * i}"], values[f"{key}{3 + 2 * i}"], sigma)
                  for i, sigma in enumerate(sigmas)]
        mean, sigma = values[f"{key}1"], equations.rss(slopes, sigmas)
        lobes[side] = (mean, sigma, equations.tail(mean, sigma))
    return lobes, sum(simulator.cpu_s.values())


def counted(folder, process, vdd, temp, samples, seed, workers):
    cell = sizes.read_sizes()
    parts = split(samples, -(-samples // PART["butterfly"]))
    jobs = [runner.Job("butterfly", [cell], share, process, temp, vdd, True, seed + number, f"tail_{number}")
            for number, share in enumerate(parts)]
    simulator = runner.Runner(folder, workers)
    values = [value for result in simulator.run(jobs) for value in result["snm_mv"]]
    if len(values) != samples:
        raise RuntimeError(f"{len(values)} samples came back, expected {samples}")
    return values, simulator.cpu_s


def agreement(model, failures, samples, sigmas=2.0):
    """Counted fraction, its standard error at the model's probability, and
    whether the two lie within sigmas of that error."""
    fraction = failures / samples
    error = math.sqrt(model * (1 - model) / samples)
    return fraction, error, abs(fraction - model) <= sigmas * error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowsieve.model tailcheck")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--samples", type=int, default=400)
    parser.add_argument("--seed", type=int, default=301)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "runs" / "failure" / "tail_check.csv"))
    arguments = parser.parse_args(argv)

    started = time.time()
    work = ROOT / "build" / "model_work" / "tailcheck"
    lobes, model_cpu = model_tails(work / "model", arguments.process, arguments.vdd, arguments.temp)
    model = lobes["left"][2] + lobes["right"][2]
    values, count_cpu = counted(work / "samples", arguments.process, arguments.vdd, arguments.temp,
                                arguments.samples, arguments.seed, arguments.workers)
    failures = sum(value < 0 for value in values)
    fraction, error, agrees = agreement(model, failures, arguments.samples)

    row = {
        "figure": "read SNM below 0 V, either lobe",
        "process": arguments.process, "vdd_v": arguments.vdd, "temp_c": arguments.temp,
        "samples": arguments.samples, "seeds": f"{arguments.seed} up, {PART['butterfly']} a deck",
        "failures": failures, "counted_probability": f"{fraction:.4f}",
        "model_probability": f"{model:.4f}", "standard_error": f"{error:.4f}",
        "within_2_standard_errors": "yes" if agrees else "no",
        "left_lobe_mean_mv": f"{1e3 * lobes['left'][0]:.2f}", "left_lobe_sigma_mv": f"{1e3 * lobes['left'][1]:.2f}",
        "right_lobe_mean_mv": f"{1e3 * lobes['right'][0]:.2f}", "right_lobe_sigma_mv": f"{1e3 * lobes['right'][1]:.2f}",
        "sample_snm_mean_mv": f"{sum(values) / len(values):.2f}",
        "cpu_s": f"{model_cpu + count_cpu:.0f}", "wall_s": f"{time.time() - started:.0f}",
        "command": "python3 -m rowsieve.model tailcheck " + " ".join(argv if argv is not None else sys.argv[1:]),
    }
    with open(arguments.out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(row))
        writer.writeheader()
        writer.writerow(row)
    print(" ".join(f"{key}={value}" for key, value in row.items()))
    return 0 if agrees else 1


if __name__ == "__main__":
    sys.exit(main())
