# ------------------------------------------------------------------------
# bench.py  the model's command benches, access and failure
# ------------------------------------------------------------------------

import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from rowsieve.model import decks, equations, mismatch, netlist
from rowsieve.model.spice import Simulator, read_table

SENSE_FACTORS = (0.6, 1.0, 1.4)


@dataclass
class Corner:
    header: Path
    cells: Path
    folder: Path
    name: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not os.environ.get(key)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


@dataclass
class Record:
    """Figures for stdout, in order, and notes for the run folder only."""
    figures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def figure(self, name, value):
        self.figures.append((name, value))

    def note(self, text):
        self.notes.append(text)


# ------------------------------------------------------------------------
# block runs
# ------------------------------------------------------------------------

def bitlines(simulator, corner, column, wordline, window_start, window_end):
    """Mean cell current over the window and the charge table of each falling line."""
    values = simulator.run("cell", decks.cell(corner.header, corner.cells, corner.vdd, column, wordline,
                                              window_start, window_end), decks.CELL_NAMES)
    table = read_table(simulator.folder / decks.CELL_TABLE, decks.CELL_COLUMNS)
    window = window_end - window_start
    currents = {line: values[f"charge_{line}_c"] / abs(window) for line in ("blb", "bl")}
    return currents, {line: bitline_table(table, f"falling_{line}") for line in ("blb", "bl")}


def bitline_table(table, column):
    """Charge taken from the falling line against its drop, over the ramp."""
    first = next(i for i, time in enumerate(table["time"]) if time >= decks.RAMP_START)
    top = table["line"][first]
    drops, taken, total = [0.0], [0.0], 0.0
    for index in range(first + 1, len(table["time"])):
        step = table["time"][index] - table["time"][index - 1]
        total -= (table[column][index] + table[column][index - 1]) / 2 * step
        drop = top - table["line"][index]
        if drop > drops[-1] + 1e-4:
            drops.append(drop)
            taken.append(total)
    return equations.Bitline(drops, taken)


def periphery(simulator, corner, column):
    return simulator.run("periphery", decks.periphery(corner.header, corner.cells, corner.vdd, column),
                         decks.PERIPHERY)


def waves(simulator):
    table = read_table(simulator.folder / decks.WAVES, decks.WAVE_COLUMNS)
    start = decks.EDGE - 0.2e-9
    keep = [i for i, time in enumerate(table["time"]) if time >= start]
    return {name: [table[name][i] for i in keep] for name in decks.WAVE_COLUMNS}


def shifted_wordline(times, values, shift):
    """The wordline with its fall moved by shift: the lower of the rise held
    at its peak and the fall, moved, held at the peak before it."""
    peak = max(range(len(values)), key=values.__getitem__)
    top = values[peak]
    moved = [time + shift for time in times]

    def rise(time):
        return top if time >= times[peak] else equations.interpolate(time, times[:peak + 1], values[:peak + 1])

    def fall(time):
        return top if time <= moved[peak] else equations.interpolate(time, moved[peak:], values[peak:])

    grid = sorted(set(times[:peak + 1]) | set(moved[peak:]))
    return grid, [min(rise(time), fall(time)) for time in grid]


def sense(simulator, corner, column, window):
    recorded = waves(simulator)
    times = recorded["time"]
    shifts = [window * (factor - 1) for factor in SENSE_FACTORS]
    wordlines = [shifted_wordline(times, recorded["wordline"], shift) for shift in shifts]
    se_waves = [([time + shift for time in times], recorded["se"]) for shift in shifts]
    stop = times[-1] + max(shifts) + 1e-9
    text = decks.sense(corner.header, corner.cells, corner.vdd, column, (times, recorded["pch_b"]),
                       wordlines, se_waves, stop)
    values = simulator.run("sense", text, decks.sense_names(len(shifts)))
    count = range(1, len(shifts) + 1)
    return ([values[f"split_v{k}"] for k in count], [values[f"sense_s{k}"] for k in count],
            [values[f"output_s{k}"] for k in count])


def offset(simulator, corner, column, record):
    devices = column.sense_devices()
    sigmas = [mismatch.vth_sigma(device.model, device.width, device.length) for device in devices]
    values = simulator.run("offset", decks.offset(corner.header, corner.cells, corner.vdd, devices, sigmas),
                           decks.offset_names(devices))
    sensitivities = [equations.central_difference(values[f"{device.name}_plus_v"],
                                                  values[f"{device.name}_minus_v"], sigma)
                     for device, sigma in zip(devices, sigmas)]
    record.note("sense device     W (um)  L (um)  sigma (mV)  d(offset)/d(Vth)")
    for device, sigma, slope in zip(devices, sigmas, sensitivities):
        record.note(f"{device.name:<16s} {device.width:6.2f}  {device.length:6.2f}  {1e3 * sigma:10.2f}  {slope:16.4f}")
    return values["offset_v"], equations.rss(sensitivities, sigmas)


def noise(simulator, corner, bandwidth):
    return simulator.run("noise", decks.noise(corner.header, corner.cells, corner.vdd, bandwidth),
                         ("noise_v",))["noise_v"]


def read_path(simulator, corner, column, record, line="blb"):
    """Timing terms, split and sense terms of a read whose falling line is line."""
    timing = periphery(simulator, corner, column)
    window = equations.window(timing["wordline_end_s"], timing["wordline_s"])
    recorded = waves(simulator)
    start = timing["start_s"] + timing["wordline_s"]
    currents, tables = bitlines(simulator, corner, column, (recorded["time"], recorded["wordline"]),
                                start, start + window)
    splits = {name: tables[name].settled_split(currents[name], window) for name in tables}
    senses = sense(simulator, corner, column, window)
    split = splits[line]
    sense_s = equations.interpolate(split, senses[0], senses[1])
    output_s = equations.interpolate(split, senses[0], senses[2])
    record.note("sense run        split (mV)  t_sense (ns)  t_output (ns)")
    for values in zip(*senses):
        record.note(f"                 {1e3 * values[0]:10.1f}  {1e9 * values[1]:12.4f}  {1e9 * values[2]:13.4f}")
    return timing, currents, tables, window, splits, sense_s, output_s


# ------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------

def access(corner, record):
    column = netlist.Column(netlist.expanded(corner.cells))
    if not column.extracted:
        record.note("the column in cells.spice is its schematic, not the extraction")
    simulator = Simulator(corner.folder / "model")

    timing, currents, tables, window, splits, sense_s, output_s = read_path(simulator, corner, column, record)
    model_s = equations.access(timing["clock_s"], timing["chain_s"], timing["se_buffer_s"], sense_s, output_s)

    macro_file = simulator.folder / "rowsieve_macro.sp"
    macro_file.write_text(netlist.macro_text())
    transistor = simulator.run("macro", decks.macro(corner.header, corner.cells, macro_file, corner.vdd),
                               decks.MACRO_NAMES)

    offset_mean, offset_sigma = offset(simulator, corner, column, record)
    bandwidth = 1 / (2 * sense_s)
    noise_v = noise(simulator, corner, bandwidth)

    record.figure("access_error_pct", equations.error_percent(model_s, transistor["access_s"]))
    record.figure("access_model_ns", 1e9 * model_s)
    record.figure("access_transistor_ns", 1e9 * transistor["access_s"])
    for name in ("clock", "chain", "se_buffer"):
        record.figure(f"{name}_ns", 1e9 * timing[f"{name}_s"])
    record.figure("sense_ns", 1e9 * sense_s)
    record.figure("output_ns", 1e9 * output_s)
    record.figure("wordline_ns", 1e9 * timing["wordline_s"])
    record.figure("wordline_end_ns", 1e9 * timing["wordline_end_s"])
    record.figure("window_ns", 1e9 * window)
    record.figure("cell_current_ua", 1e6 * currents["blb"])
    record.figure("bitline_ff", 1e15 * tables["blb"].capacitance(splits["blb"]))
    record.figure("bitline_wire_ff", 1e15 * column.wire_capacitance("blb"))
    record.figure("split_mv", 1e3 * splits["blb"])
    record.figure("split_transistor_mv", 1e3 * transistor["split_v"])
    record.figure("offset_sigma_mv", 1e3 * offset_sigma)
    record.figure("offset_mean_mv", 1e3 * offset_mean)
    record.figure("noise_estimate_uv", 1e6 * noise_v)
    record.figure("noise_bandwidth_ghz", 1e-9 * bandwidth)

    record.note("transistor read, stage by stage (ns): " + ", ".join(
        f"{name} {1e9 * transistor[name + '_s']:.4f}"
        for name in ("clock", "chain", "se_buffer", "wordline", "sense", "output")))
    return simulator


def failure(corner, record):
    column = netlist.Column(netlist.expanded(corner.cells))
    simulator = Simulator(corner.folder / "failure")

    timing, _, _, _, splits, sense_s, output_s = read_path(simulator, corner, column, record)
    model_s = equations.access(timing["clock_s"], timing["chain_s"], timing["se_buffer_s"], sense_s, output_s)
    offset_mean, offset_sigma = offset(simulator, corner, column, record)
    bandwidth = 1 / (2 * sense_s)
    noise_v = noise(simulator, corner, bandwidth)
    read_one, read_zero = equations.sense_tails(splits["blb"], splits["bl"], offset_mean, offset_sigma, noise_v)

    devices = netlist.bitcell_devices()
    sigmas = [mismatch.vth_sigma(device.model, device.width, device.length) for device in devices]
    case_list = decks.cases(devices, sigmas)
    lobes = simulator.run("snm", decks.snm(corner.header, corner.cells, corner.vdd, devices, sigmas),
                          decks.snm_names(len(case_list)))
    writes = {}
    for instance, device, shift in case_list:
        for side in ("q", "qb"):
            deck = decks.write(corner.header, corner.cells, corner.vdd, device, shift, side)
            value = simulator.run(f"write_{side}{instance}", deck, decks.WRITE_NAMES)
            writes[f"write_{side}_v{instance}"] = value["write_v"]
    tails = {}
    for name, values in (("snm_left", lobes), ("snm_right", lobes), ("write_q", writes), ("write_qb", writes)):
        key = {"snm_left": "lobe_left_v", "snm_right": "lobe_right_v"}.get(name, f"{name}_v")
        mean, sigma = figure_tail(values, key, sigmas, record, name)
        tails[name] = (mean, sigma, equations.tail(mean, sigma))

    total = sum(entry[2] for entry in tails.values()) + read_one + read_zero
    record.figure("bit_fail_probability", total)
    for name, (mean, sigma, probability) in tails.items():
        record.figure(f"{name}_mean_mv", 1e3 * mean)
        record.figure(f"{name}_sigma_mv", 1e3 * sigma)
        record.figure(f"{name}_probability", probability)
    record.figure("sense_probability", read_one + read_zero)
    record.figure("split_read_one_mv", 1e3 * splits["blb"])
    record.figure("split_read_zero_mv", 1e3 * splits["bl"])
    record.figure("split_worst_mv", 1e3 * equations.smallest(splits.values()))
    record.figure("access_model_ns", 1e9 * model_s)
    record.figure("offset_sigma_mv", 1e3 * offset_sigma)
    record.figure("offset_mean_mv", 1e3 * offset_mean)
    record.figure("noise_estimate_uv", 1e6 * noise_v)
    return simulator


def figure_tail(values, key, sigmas, record, name):
    """Nominal value and RSS sigma of one figure from the shifted cells."""
    mean = values[f"{key}1"]
    slopes = [equations.central_difference(values[f"{key}{2 + 2 * i}"], values[f"{key}{3 + 2 * i}"], sigma)
              for i, sigma in enumerate(sigmas)]
    record.note(f"{name}: nominal {1e3 * mean:.2f} mV, slopes " + ", ".join(f"{slope:.3f}" for slope in slopes))
    return mean, equations.rss(slopes, sigmas)


# ------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------

def main(which):
    started = time.process_time()
    corner = Corner.from_environment()
    record = Record()
    bench = {"access": access, "failure": failure}[which]
    simulator = bench(corner, record)

    cpu_s = time.process_time() - started + sum(simulator.cpu_s.values())
    lines = [f"{which} bench at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    lines += [f"{name} = {value:.6g}" for name, value in record.figures]
    lines += record.notes
    lines += [f"ngspice CPU {name}: {seconds:.1f} s" for name, seconds in simulator.cpu_s.items()]
    lines += [f"CPU in all: {cpu_s:.1f} s"]
    (simulator.folder / f"{which}.txt").write_text("\n".join(lines) + "\n")
    print(f"{which} CPU in all: {cpu_s:.1f} s", file=sys.stderr)

    for name, value in record.figures:
        print(f"{name} = {value:.6g}")
