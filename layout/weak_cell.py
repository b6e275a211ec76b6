#!/usr/bin/env python3
# ------------------------------------------------------------------------
# weak_cell.py  the read deck with one bitcell 4 sigma weak
# ------------------------------------------------------------------------

import argparse
import csv
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rowsieve import kit  # noqa: E402
from rowsieve.sizing import netlists, reader, runner, sizes  # noqa: E402

SIGMAS = 4.0
SAMPLES = 30
SEED = 17
CORNER = {"process": "ss", "temp": -40, "vdd": 1.62}
SHIFTS = [0.005 * step for step in range(61)]
RECORD = ROOT / "runs" / "crossings" / "wirecap" / "read_current.csv"
NFET = "sky130_fd_pr__nfet_01v8"


class CellError(ValueError):
    pass


# ------------------------------------------------------------------------
# read current and its sigma
# ------------------------------------------------------------------------

def read_currents(folder, samples=SAMPLES, seed=SEED):
    """Nominal read current and samples of it under the kit's mismatch, uA."""
    cell = sizes.read_sizes()
    jobs = [runner.Job("read_current", [cell], 1, CORNER["process"], CORNER["temp"], CORNER["vdd"], tag="nominal"),
            runner.Job("read_current", [cell], samples, CORNER["process"], CORNER["temp"], CORNER["vdd"],
                       mismatch=True, seed=seed, tag="mismatch")]
    nominal, spread = runner.Runner(folder, workers=1).run(jobs)
    return nominal["read_ua"][0], spread["read_ua"]


def threshold(path):
    """ngspice's handle on the threshold shift of one kit nfet."""
    return f"@m.{path}.m{NFET}[delvto]"


def current_by_shift(folder, shifts=SHIFTS):
    """Read current of the nominal cell against the threshold shift of its
    access and pull-down devices, uA."""
    deck = Path(folder) / "shift.sp"
    sweep = " ".join(f"{shift:.4g}" for shift in shifts)
    cell = netlists.typed_cell("rowsieve_bitcell", {k: v for k, v in sizes.read_sizes().items()
                                                    if k in netlists.BITCELL_SIZES}, "weak_bitcell")
    devices = [threshold(f"x1.{device}") for device in ("xpgl", "xpgr", "xpdl", "xpdr")]
    lines = ["* read current of the bitcell with its read devices' thresholds shifted",
             kit.header(CORNER["process"], CORNER["vdd"], CORNER["temp"]), cell,
             f"vdd    vdd  0  {CORNER['vdd']}",
             f"vwl    wld  0  {CORNER['vdd']}",
             "rwl    wld  wl 1k",
             "vbl    vdd  bl 0",
             "rblb   blb  vdd 1k",
             "x1     bl blb wl vdd 0 weak_bitcell",
             f".nodeset v(x1.q)=0 v(x1.qb)={CORNER['vdd']}",
             ".control",
             "set num_threads=1"]
    lines += [f"let base{number} = {device}" for number, device in enumerate(devices)]
    lines += ["let index = 1", f"foreach value {sweep}"]
    lines += [f"  alter {device} = base{number} + $value" for number, device in enumerate(devices)]
    lines += ["  op", "  let current = 1e6*i(vbl)", "  echo \"read_ua[$&index] = $&current\"",
              "  let index = index + 1", "end", f"echo \"{reader.COMPLETION}\"", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "shift.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise reader.SimulatorOutputError(f"ngspice exited with {result.returncode}")
    return reader.read_figures(result.stdout, ("read_ua",), len(shifts))["read_ua"]


def shift_for(target, shifts, currents):
    """Gate shift that brings the read current down to target, by linear
    interpolation between the swept points."""
    if len(shifts) != len(currents) or len(shifts) < 2:
        raise CellError("one current for each shift, two at least")
    for (s0, i0), (s1, i1) in zip(zip(shifts, currents), zip(shifts[1:], currents[1:])):
        if i1 >= i0:
            raise CellError("read current does not fall with the shift")
        if i1 <= target <= i0:
            return s0 + (s1 - s0) * (i0 - target) / (i0 - i1)
    raise CellError(f"{target:.3g} uA lies outside the swept currents")


# ------------------------------------------------------------------------
# the weak cell in a copy of the read deck
# ------------------------------------------------------------------------

def read_devices(text, row, bit):
    """Names of the two access and two pull-down devices of one cell in an
    extraction, lower case as ngspice keeps them."""
    q, qb = f"xcol{bit}_x{row}_q", f"xcol{bit}_x{row}_qb"
    wordline = f"wl{row}_{bit}"
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] == NFET:
            drain, gate, source = words[1:4]
            channel = {drain, source}
            access = gate == wordline and bool(channel & {q, qb})
            pull_down = (gate, channel) in ((qb, {q, "vss"}), (q, {qb, "vss"}))
            if access or pull_down:
                found.append(words[0].lower())
    if len(found) != 4:
        raise CellError(f"found {len(found)} of the 4 read devices of row {row}, bit {bit}")
    return found


def weak_deck(text, devices, shift, instance="xm.xbank"):
    """The read deck with the devices' thresholds raised by shift before the
    first run, and its includes taken from build/wirecap."""
    if "\n.control\nrun\n" not in text:
        raise CellError("the deck has no control block that starts with run")
    lines = []
    for device in devices:
        handle = threshold(f"{instance}.{device}")
        lines += [f"let base = {handle}", f"alter {handle} = base + {shift:.6g}"]
    text = text.replace("\n.control\nrun\n", "\n.control\n" + "\n".join(lines) + "\nrun\n", 1)
    return text.replace(".include ../circuits/", ".include ../../circuits/")


def main():
    parser = argparse.ArgumentParser(description="one bitcell of the read deck made 4 sigma weak")
    parser.add_argument("--source", type=Path, default=ROOT / "build" / "wirecap" / "extracted" / "rowsieve_bank_high.spice")
    parser.add_argument("--deck", type=Path, default=ROOT / "benches" / "read.sp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wirecap" / "read_weak.sp")
    parser.add_argument("--row", type=int, required=True)
    parser.add_argument("--bit", type=int, required=True)
    parser.add_argument("--record", type=Path, default=RECORD)
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        nominal, samples = read_currents(folder)
        swept = current_by_shift(folder)
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    shift = shift_for(nominal - SIGMAS * sigma, SHIFTS, swept)

    devices = read_devices(args.source.read_text(), args.row, args.bit)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(weak_deck(args.deck.read_text(), devices, shift))

    with open(args.record, "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["figure", "value", "unit"])
        for name, value, unit in (
                ("samples", len(samples), ""), ("seed", SEED, ""),
                ("nominal_read", f"{nominal:.4g}", "uA"), ("mean_read", f"{mean:.4g}", "uA"),
                ("sigma_read", f"{sigma:.4g}", "uA"), ("sigma_share", f"{100 * sigma / nominal:.3g}", "%"),
                ("weak_read", f"{nominal - SIGMAS * sigma:.4g}", "uA"), ("threshold_shift", f"{1000 * shift:.4g}", "mV"),
                ("weak_row", args.row, ""), ("weak_bit", args.bit, "")):
            table.writerow([name, value, unit])
    print(f"read current {nominal:.4g} uA, sigma {sigma:.4g} uA ({100 * sigma / nominal:.3g}%) of {len(samples)} "
          f"samples; {SIGMAS:g} sigma weak at a threshold shift of {1000 * shift:.4g} mV on {', '.join(devices)}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
