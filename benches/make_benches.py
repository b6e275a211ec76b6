#!/usr/bin/env python3
# ------------------------------------------------------------------------
# make_benches.py  writes the macro's generated decks
# ------------------------------------------------------------------------

import re
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD = 20.0          # ns
FIRST_EDGE = 5.0       # ns
SETUP = 1.5            # ns before the edge
HOLD = 0.5             # ns after the edge
EDGE = 0.1             # ns
SAMPLE = 10.0          # ns after the edge, where q is read

# The long runs print at 1 ns, which lets the truncation error set the
# step in the quiet low phase. The read prints at 0.1 ns for its energy
# integral and tightens the truncation-error tolerance to 1, because at the
# default its split at tt read 30% high and its access 3% long.
LONG_STEP = "1n"
READ_STEP = "0.1n"
READ_TOLERANCE = ".options trtol=1"

# KLU gives the same figures as the sparse solver on the macro and takes
# about half its time (pattern at ff_cold 903 against 1,832 CPU s).
SOLVER = ".options klu"
HERE = Path(__file__).parent


def edge_time(cycle):
    return FIRST_EDGE + PERIOD * cycle


def checkerboard(address, inverse=False):
    return [(address + bit + inverse) % 2 for bit in range(BITS)]


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(points):
    body = " ".join(f"{time:g}n {level(value)}" for time, value in points)
    return f"pwl({body})"


class Access:
    """One cycle: address, write enable, data and which port carries them."""

    def __init__(self, address, write, data, test):
        self.address = address
        self.write = write
        self.data = data
        self.test = test

    def values(self):
        bits = {f"a{i}": (self.address >> i) & 1 for i in range(4)}
        bits["we"] = int(self.write)
        bits.update({f"d{i}": self.data[i] for i in range(BITS)})
        return bits


def windowed(cycles, name, test_port):
    """Waveform of one input pin.

    The selected port holds the cycle's value from SETUP before the edge to
    HOLD after it and its complement elsewhere. The other port always holds
    the complement of the selected one.
    """
    points = []
    for index, cycle in enumerate(cycles):
        value = cycle.values()[name]
        if cycle.test != test_port:
            value = 1 - value
        start = edge_time(index) - SETUP
        end = edge_time(index) + HOLD
        before = points[-1][1] if points else 1 - value
        points += [(start - EDGE, before), (start, value), (end, value), (end + EDGE, 1 - value)]
    return pwl([(0.0, points[0][1])] + points)


def clock(cycles):
    points = [(0.0, 0)]
    for index in range(cycles):
        rise = edge_time(index)
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
    return pwl(points)


def test_enable(cycles):
    points = [(0.0, int(cycles[0].test))]
    for index in range(1, len(cycles)):
        if cycles[index].test != cycles[index - 1].test:
            change = edge_time(index) - PERIOD / 2 + 2.0
            points += [(change, int(cycles[index - 1].test)), (change + EDGE, int(cycles[index].test))]
    return pwl(points)


def ruled(title):
    return ["", "* " + "-" * 72, f"* {title}", "* " + "-" * 72]


def sources(cycles, pins, tests, supplies=("vdd",)):
    """Supplies, the clock and ten, and each pin and its test twin through 1 kOhm."""
    lines = ruled("supplies")
    width = max(len("v" + net) for net in list(supplies) + ["load"]) + 2
    lines += [f"{'v' + net:<{width}s}{net:<{width}s}0  {{vdd}}" for net in supplies]
    lines.append(f"{'vload':<{width}s}{'vddl':<{width}s}0  {{vdd}}")
    lines += ruled("clock and inputs through 1 kOhm")
    lines += [f"vclk   clk_s  0  {clock(len(cycles))}", "rclk   clk_s  clk  1k"]
    lines += [f"vten   ten_s  0  {test_enable(cycles)}", "rten   ten_s  ten  1k"]
    for pin, test in zip(pins, tests):
        lines += [f"v{pin:<5s} {pin}_s 0 {windowed(cycles, pin, False)}", f"r{pin:<5s} {pin}_s {pin} 1k"]
        lines += [f"v{test:<5s} {test}_s 0 {windowed(cycles, pin, True)}", f"r{test:<5s} {test}_s {test} 1k"]
    return lines


def stimulus(cycles, blocks=False):
    """Sources, 1 kOhm source resistors, the macro and its dout loads.

    With blocks the macro is the level of block_macro, each block on a
    supply of its own.
    """
    pins = ["a0", "a1", "a2", "a3", "we"] + [f"d{i}" for i in range(BITS)]
    tests = ["ta0", "ta1", "ta2", "ta3", "twe"] + [f"td{i}" for i in range(BITS)]
    supplies = [BLOCK_SUPPLY[block] for block in BLOCKS] if blocks else ["vdd"]
    lines = sources(cycles, pins, tests, supplies)
    lines += ruled("macro")
    lines += [
        "xm     clk ten a0 a1 a2 a3 we " + " ".join(f"d{i}" for i in range(BITS)),
        "+      ta0 ta1 ta2 ta3 twe " + " ".join(f"td{i}" for i in range(BITS)),
        "+      " + " ".join(f"q{i}" for i in range(BITS)) + " " + " ".join(supplies)
        + (" 0 rowsieve_macro_blocks" if blocks else " 0 rowsieve_macro_routed"),
    ]
    lines += ruled("dout loads, 20 fF of routing and a flop input stage")
    for bit in range(BITS):
        lines += [
            f"cq{bit:<4d} q{bit} 0 20f",
            f"xq{bit}n  qo{bit} q{bit} 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
            f"xq{bit}p  qo{bit} q{bit} vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        ]
    return lines


def header(title, macro_text=None, routes_text=None):
    """Title, the blocks' includes and the macro level with its routes."""
    includes, level = block_macro(macro_text if macro_text is not None else MACRO.read_text(),
                                  routes_text, per_block=False)
    return [title] + includes + ruled("macro level with its routes") + level


# ------------------------------------------------------------------------
# macro level with a supply a block
# ------------------------------------------------------------------------

# Instances of the macro level by block, in the order of the energy figures.
# The delay chain counts with the control that starts and ends it.
BLOCKS = ("control", "decoder", "bank", "data")
BLOCK_INSTANCES = {"control": r"xctl|xdly", "decoder": r"xdec", "bank": r"xbank", "data": r"xio\d+"}
BLOCK_SUPPLY = {block: f"vdd_{block}" for block in BLOCKS}


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def wrapped(words, width=100):
    """One netlist line, its first word in a column of 7, continued with +."""
    lines = [f"{words[0]:<6s}"]
    for word in words[1:]:
        if len(lines[-1]) + len(word) + 1 > width:
            lines.append("+     ")
        lines[-1] += " " + word
    return lines


def route_lines(text):
    """Capacitor lines of the route file, ground as vss."""
    lines = [line for line in joined_lines(text) if line.split() and line.split()[0].lower().startswith("c")]
    if not lines:
        raise ValueError("no route in the route file")
    for line in lines:
        words = line.split()
        if len(words) != 4 or words[2] != "vss":
            raise ValueError(f"not a route to vss: {line}")
    return lines


def block_macro(text, routes_text=None, per_block=True):
    """rowsieve_macro.sp's level with the route file's loads, and the blocks'
    include lines.

    With per_block the level is rowsieve_macro_blocks, whose vdd port is one
    supply a block. An instance of no known block, a block with no
    instance, or an instance off vdd fails, so that no block's current is
    left out of the figures. Without it the level is rowsieve_macro_routed,
    with the macro's own ports. A route on a net that no instance uses
    fails, so a renamed net cannot lose its load.
    """
    routes = route_lines(routes_text if routes_text is not None else ROUTES.read_text())
    lines = joined_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt rowsieve_macro ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or not ends or ends[-1] < heads[0]:
        raise ValueError("no rowsieve_macro subcircuit in the macro level")
    ports = lines[heads[0]].split()[2:]
    if "vdd" not in ports:
        raise ValueError("the macro level has no vdd port")
    name = "rowsieve_macro_blocks" if per_block else "rowsieve_macro_routed"
    if per_block:
        index = ports.index("vdd")
        ports[index:index + 1] = [BLOCK_SUPPLY[block] for block in BLOCKS]
    includes = [line.replace(".include ", ".include ../circuits/", 1) for line in lines[:heads[0]]
                if line.lower().startswith(".include ")]
    body = wrapped([".subckt", name] + ports)
    found = set()
    nets = set()
    for line in lines[heads[0] + 1:ends[-1]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x"):
            raise ValueError(f"the macro level holds an element that is not a block: {words[0]}")
        nets.update(words[1:-1])
        blocks = [block for block in BLOCKS if re.fullmatch(BLOCK_INSTANCES[block], words[0])]
        if not blocks:
            raise ValueError(f"{words[0]} belongs to no block")
        if "vdd" not in words[1:-1]:
            raise ValueError(f"{words[0]} is not on vdd")
        found.add(blocks[0])
        if per_block:
            words = [BLOCK_SUPPLY[blocks[0]] if word == "vdd" else word for word in words]
        body += wrapped(words)
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise ValueError("no instance of " + ", ".join(missing))
    body.append("* routes between the blocks, circuits/rowsieve_routes.sp")
    for line in routes:
        if line.split()[1] not in nets:
            raise ValueError(f"route on a net that no block uses: {line}")
        body += wrapped(line.split())
    return includes, body + [f".ends {name}"]


def generated():
    return ["", "* Generated by benches/make_benches.py; edit the script, not this deck."]


# ------------------------------------------------------------------------
# pattern
# ------------------------------------------------------------------------

def pattern_cycles():
    """Checkerboard through the pins, then its inverse through the test port.

    Reads present the complement of the stored word on the data inputs, so
    a read that writes is caught as well.
    """
    cycles = []
    for test, order in ((False, range(WORDS)), (True, reversed(range(WORDS)))):
        order = list(order)
        for address in order:
            cycles.append(Access(address, True, checkerboard(address, test), test))
        for address in order:
            stored = checkerboard(address, test)
            cycles.append(Access(address, False, [1 - bit for bit in stored], test))
    return cycles


def pattern():
    cycles = pattern_cycles()
    stop = edge_time(len(cycles)) + 5.0
    wordlines = [f"v(xm.wl{j})" for j in range(WORDS)]
    outputs = [f"v(q{b})" for b in range(BITS)]
    lines = header("* rowsieve_macro checkerboard and inverse at 50 MHz, pins then test port")
    lines += generated()
    lines += stimulus(cycles)
    lines += initial_lines(initial_cells(cycles, COMPLEMENT))
    lines += ruled("analysis")
    lines.append(SOLVER)
    lines += [".save v(vdd) " + " ".join(wordlines), ".save " + " ".join(outputs)]
    lines += [f".tran {LONG_STEP} {stop:g}n", "", ".control", "run", "",
              "* A word counts only if its row alone passed half supply in both its",
              "* write and its read cycle. Every measure has its own name, so one that",
              "* fails leaves its name undefined and the sum short of 512.",
              "meas tran vsup find v(vdd) at=2n",
              "let half = vsup/2",
              "let peak = 0",
              "let wordline_errors = 0",
              "let bits_correct = 0"]
    for index, cycle in enumerate(cycles):
        start = edge_time(index)
        lines += ["", f"* cycle {index}: {'write' if cycle.write else 'read'} {cycle.address}"]
        for j in range(WORDS):
            lines.append(f"meas tran w{index}_{j} max v(xm.wl{j}) from={start:g}n to={start + PERIOD:g}n")
        terms = [f"(w{index}_{cycle.address} gt half)"]
        terms += [f"(w{index}_{j} lt half)" for j in range(WORDS) if j != cycle.address]
        lines.append(f"let row{index} = " + " * ".join(terms))
        lines.append(f"let wordline_errors = wordline_errors + 1 - row{index}")
        for j in range(WORDS):
            if j != cycle.address:
                lines.append(f"let peak = (peak + w{index}_{j} + abs(peak - w{index}_{j}))/2")
        if cycle.write:
            continue
        written = index - WORDS
        stored = [1 - bit for bit in cycle.data]
        for bit in range(BITS):
            lines.append(f"meas tran q{index}_{bit} find v(q{bit}) at={start + SAMPLE:g}n")
        checks = [f"(q{index}_{bit} {'gt' if stored[bit] else 'lt'} {'0.9' if stored[bit] else '0.1'}*vsup)"
                  for bit in range(BITS)]
        lines.append(f"let good{index} = " + " + ".join(checks))
        lines.append(f"let bits_correct = bits_correct + row{written} * row{index} * good{index}")
    lines += ["", "let wl_unselected_peak_mv = peak*1000",
              "print bits_correct", "print wordline_errors", "print wl_unselected_peak_mv",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# initial state
# ------------------------------------------------------------------------

def cell_nodes(row, bit):
    """Storage nodes of one cell inside the drawn bank's extraction."""
    return f"xm.xbank.xcol{bit}_x{row}_q", f"xm.xbank.xcol{bit}_x{row}_qb"


def bitline_node(line, bit):
    """bl or blb of column bit, inside the drawn bank."""
    return f"xm.xbank.{line}{bit}"


def wordline_node(row, bit):
    """Row row's wordline at column bit's contact, inside the drawn bank."""
    return f"xm.xbank.wl{row}_{bit}"


def initial_cells(cycles, rest):
    """Every written cell starts opposite to the first word written into it,
    and every other row holds rest, so each write flips its cells."""
    state = {}
    for cycle in cycles:
        if cycle.write and cycle.address not in state:
            state[cycle.address] = [1 - bit for bit in cycle.data]
    return {row: state.get(row, rest) for row in range(WORDS)}


def initial_lines(cells, outputs=None):
    lines = ruled("initial state, opposite to the data that will be written")
    for row, bits in cells.items():
        values = []
        for bit, value in enumerate(bits):
            q, qb = cell_nodes(row, bit)
            values += [f"v({q})={level(value)}", f"v({qb})={level(1 - value)}"]
        lines.append(".ic " + " ".join(values[:16]))
        lines += ["+ " + " ".join(values[i:i + 16]) for i in range(16, len(values), 16)]
    if outputs is not None:
        values = []
        for bit, value in enumerate(outputs):
            values += [f"v(xm.xio{bit}.data)={level(value)}", f"v(xm.xio{bit}.data_b)={level(1 - value)}"]
        lines.append(".ic " + " ".join(values[:16]))
        lines += ["+ " + " ".join(values[i:i + 16]) for i in range(16, len(values), 16)]
    return lines


def extreme(names, result, largest):
    """Control lines that set result to the largest or smallest of names.

    Every step has a name of its own, so a measure that failed leaves every
    later step, and result, undefined, and the run gives no figure.
    """
    sign = "+" if largest else "-"
    lines = [f"let {result}_1 = {names[0]}"]
    for step, name in enumerate(names[1:], start=2):
        last = f"{result}_{step - 1}"
        lines.append(f"let {result}_{step} = ({last} + {name} {sign} abs({last} - {name}))/2")
    lines.append(f"let {result} = {result}_{len(names)}")
    return lines


# ------------------------------------------------------------------------
# read
# ------------------------------------------------------------------------

# Rows 15 and 0 end the array and 8 and 7 are the inner mirrored pair,
# which splits 13 to 15% less. Rows 15 and 8 hold WORD and rows 0 and 7
# its complement, and the reads alternate, so every bit of q moves in
# every read. Every read therefore reads WORD or its complement, and WORD
# carries both neighbour patterns: bits 0 to 7 alternate and bits 8 to 15
# are alike. Alike neighbours put a falling bitline beside the line that
# must stay high at every column edge, the worse case for the bank, so
# columns 9 to 14 meet it on both sides. Bit 15 is the column farthest from
# the decoder.
CRITICAL_BIT = BITS - 1
ALTERNATING = range(0, 8)
ALIKE = range(8, BITS)
WORD = [1 - bit % 2 for bit in ALTERNATING] + [1 for _ in ALIKE]
COMPLEMENT = [1 - bit for bit in WORD]
READ_ROWS = (15, 0, 8, 7)
KICK_MV = 20
DUMMY_ROW = "xm.xctl.rwl"


def stored_word(row):
    return WORD if row in (15, 8) else COMPLEMENT


def read_cycles():
    writes = [Access(row, True, stored_word(row), False) for row in READ_ROWS]
    reads = [Access(row, False, [1 - bit for bit in stored_word(row)], False) for row in READ_ROWS]
    return writes + reads


def flip_lines(cycles):
    """One crossing of every written cell at bit and row, in its write cycle."""
    lines = ["", "* every write flips its cells, which start opposite"]
    names = []
    for index, cycle in enumerate(cycles):
        if not cycle.write:
            continue
        for bit in range(BITS):
            q, _ = cell_nodes(cycle.address, bit)
            direction = "rise" if cycle.data[bit] else "fall"
            name = f"flip{index}_{bit}"
            lines.append(f"meas tran {name} when v({q})=$&half {direction}=1 td={edge_time(index):g}n")
            names.append(name)
    lines.append("let flips = " + " + ".join(f"0*{name}" for name in names))
    return lines


def access_lines(cycles):
    """Latest q change from the clock pin, every bit of every read.

    A read that leaves a bit of q where it was fails its measure.
    """
    lines = ["", "* access from the clock pin, every bit of every read"]
    names = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        stored = stored_word(cycle.address)
        for bit in range(BITS):
            direction = "rise" if stored[bit] else "fall"
            name = f"access{index}_{bit}"
            lines.append(f"meas tran {name} trig v(clk) val=$&half rise={index + 1} "
                         f"targ v(q{bit}) val=$&half {direction}=1 td={edge_time(index):g}n")
            names.append(name)
    lines += extreme(names, "latest_access", largest=True)
    lines.append("let access_ns = 1e9*latest_access + flips")
    return lines


def split_lines(cycles):
    """Worst signed bitline split at se, every column of every read.

    A stored 1 holds q high, so blb is the line that falls and the split is
    bl - blb; a stored 0 gives blb - bl. A read that senses the wrong way,
    from a read upset or crossed bitlines, comes out negative.
    """
    lines = ["", "* signed split of every column when se reaches half supply"]
    names = []
    reads = [cycle for cycle in cycles if not cycle.write]
    for number, cycle in enumerate(reads, start=1):
        stored = stored_word(cycle.address)
        for bit in range(BITS):
            lines.append(f"meas tran bl{number}_{bit} find v({bitline_node('bl', bit)}) when v(xm.se)=$&half rise={number}")
            lines.append(f"meas tran blb{number}_{bit} find v({bitline_node('blb', bit)}) when v(xm.se)=$&half rise={number}")
            sign = "" if stored[bit] else "-"
            lines.append(f"let split{number}_{bit} = {sign}(bl{number}_{bit} - blb{number}_{bit})")
            names.append(f"split{number}_{bit}")
    lines += extreme(names, "worst_split", largest=False)
    lines.append("let split_mv = 1000*worst_split")
    return lines


def kick_lines(cycles):
    """Wordline voltage of every column when its high bitline has fallen
    KICK_MV after se, as a percentage of the supply.

    The time defaults to the falling clock edge, where every wordline is
    low: a failed meas keeps the value set before it, so a high bitline
    that never falls KICK_MV leaves that default.
    """
    lines = ["", f"* wordline at the amplifier's kickback, {KICK_MV} mV down on the high bitline after se"]
    names = []
    reads = [(index, cycle) for index, cycle in enumerate(cycles) if not cycle.write]
    for number, (index, cycle) in enumerate(reads, start=1):
        stored = stored_word(cycle.address)
        fall = edge_time(index) + PERIOD / 2
        lines.append(f"meas tran se{number} when v(xm.se)=$&half rise={number}")
        for bit in range(BITS):
            high = f"v({bitline_node('bl' if stored[bit] else 'blb', bit)})"
            tag = f"{number}_{bit}"
            lines.append(f"meas tran high{tag} find {high} at=$&se{number}")
            lines.append(f"let mark{tag} = high{tag} - {KICK_MV / 1000:g}")
            lines.append(f"let kick{tag} = {fall:g}e-9")
            lines.append(f"meas tran kick{tag} when {high}=$&mark{tag} fall=1 td=$&se{number}")
            lines.append(f"meas tran line{tag} find v({wordline_node(cycle.address, bit)}) at=$&kick{tag}")
            names.append(f"line{tag}")
    lines += extreme(names, "kick_line", largest=True)
    lines.append("let wl_kick_pct = 100*kick_line/vsup")
    return lines


def far_end_lines(cycles):
    """Latest rise of the far end of a read row from wl_en, both at half supply."""
    lines = ["", "* far-end wordline rise at bit 15 from wl_en, in every read"]
    names = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        start = edge_time(index) - 2.0
        far = f"v({wordline_node(cycle.address, CRITICAL_BIT)})"
        lines.append(f"meas tran far{index} trig v(xm.wl_en) val=$&half rise=1 td={start:g}n "
                     f"targ {far} val=$&half rise=1 td={start:g}n")
        names.append(f"far{index}")
    lines += extreme(names, "latest_far", largest=True)
    lines.append("let wl_far_ns = 1e9*latest_far")
    return lines


def write_enable_lines(cycles):
    """wen at half supply after pch_b at 90% of the supply, every write."""
    lines = ["", "* write drivers on only after precharge is off", "let p90 = 0.9*vsup"]
    names = []
    for index, cycle in enumerate(cycles):
        if not cycle.write:
            continue
        start = edge_time(index) - 2.0
        lines.append(f"meas tran pch{index} when v(xm.pch_b)=$&p90 rise=1 td={start:g}n")
        lines.append(f"meas tran wen{index} when v(xm.wen)=$&half rise=1 td={start:g}n")
        lines.append(f"let gap{index} = wen{index} - pch{index}")
        names.append(f"gap{index}")
    lines += extreme(names, "least_gap", largest=False)
    lines.append("let wen_margin_ps = 1e12*least_gap")
    return lines


def energy_lines(cycles):
    """Supply energy of the costliest read cycle, edge to edge, in total and
    by block.

    The blocks' figures are those of the read that costs most in total, or
    the mean of the reads within a millionth of it, because the largest is
    found by arithmetic that can round its last digit.
    """
    lines = ["", "* supply energy of each read cycle by block, edge to edge"]
    reads = [index for index, cycle in enumerate(cycles) if not cycle.write]
    for index in reads:
        start, stop = edge_time(index), edge_time(index + 1)
        for block in BLOCKS:
            lines.append(f"meas tran charge_{block}{index} integ i(v{BLOCK_SUPPLY[block]}) from={start:g}n to={stop:g}n")
            lines.append(f"let energy_{block}{index} = -charge_{block}{index}*vsup")
        lines.append(f"let energy{index} = " + " + ".join(f"energy_{block}{index}" for block in BLOCKS))
    lines += extreme([f"energy{index}" for index in reads], "read_energy", largest=True)
    lines.append("let energy_pj = 1e12*read_energy")
    lines += ["", "* the blocks in the costliest read"]
    for index in reads:
        lines.append(f"let pick{index} = energy{index} ge read_energy - 1e-6*abs(read_energy)")
    picks = " + ".join(f"pick{index}" for index in reads)
    for block in BLOCKS:
        terms = " + ".join(f"pick{index}*energy_{block}{index}" for index in reads)
        lines.append(f"let energy_{block}_pj = 1e12*({terms})/({picks})")
    return lines


def sense_after_wordline_lines(cycles):
    """se after the far-end wordline, and the dummy row's fall after it.

    In every read, from the read row at bit 15 falling through 10% of the
    supply to se rising through half supply, the least over the reads. Both
    edges must fall in the read's own high phase, so a read whose se never
    rises leaves its measure undefined and the run gives no figure. The
    dummy row is compared with the same far end at half supply.
    """
    lines = ["", "* se after the far-end wordline, and the dummy row against it", "let p10 = 0.1*vsup"]
    gaps, lags = [], []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        start, stop = edge_time(index), edge_time(index) + PERIOD / 2
        far = f"v({wordline_node(cycle.address, CRITICAL_BIT)})"
        window = f"from={start:g}n to={stop:g}n"
        lines += [f"meas tran wloff{index} when {far}=$&p10 fall=1 {window}",
                  f"meas tran seon{index} when v(xm.se)=$&half rise=1 {window}",
                  f"let wlse{index} = seon{index} - wloff{index}",
                  f"meas tran wlhalf{index} when {far}=$&half fall=1 {window}",
                  f"meas tran dummy{index} when v({DUMMY_ROW})=$&half fall=1 {window}",
                  f"let lag{index} = dummy{index} - wlhalf{index}"]
        gaps.append(f"wlse{index}")
        lags.append(f"lag{index}")
    lines += extreme(gaps, "least_wlse", largest=False)
    lines.append("let wl_se_ps = 1e12*least_wlse")
    lines += extreme(lags, "least_lag", largest=False)
    lines.append("let dummy_lag_ps = 1e12*least_lag")
    return lines


def hold_lines(cycles):
    """Earliest q change after the edge that ends a read followed by a read."""
    lines = ["", "* earliest q change after the edge that ends each read"]
    names = []
    for index, cycle in enumerate(cycles[:-1]):
        following = cycles[index + 1]
        if cycle.write or following.write:
            continue
        now, after = stored_word(cycle.address), stored_word(following.address)
        edge = edge_time(index + 1)
        for bit in range(BITS):
            if now[bit] == after[bit]:
                continue
            falling = now[bit] == 1
            lines.append(f"let mark = {'0.9' if falling else '0.1'}*vsup")
            lines.append(f"meas tran move{index}_{bit} when v(q{bit})=$&mark {'fall' if falling else 'rise'}=1 td={edge:g}n")
            lines.append(f"let hold{index}_{bit} = move{index}_{bit} - {edge:g}e-9")
            names.append(f"hold{index}_{bit}")
    lines += extreme(names, "earliest_move", largest=False)
    lines.append("let dout_hold_ns = 1e9*earliest_move")
    return lines


READ_FIGURES = ("access_ns", "split_mv", "wl_kick_pct", "wl_far_ns", "wl_se_ps", "dummy_lag_ps",
                "wen_margin_ps", "energy_pj") + tuple(f"energy_{block}_pj" for block in BLOCKS) + ("dout_hold_ns",)


def read(macro_text=None, routes_text=None):
    macro_text = macro_text if macro_text is not None else MACRO.read_text()
    includes, level = block_macro(macro_text, routes_text)
    cycles = read_cycles()
    stop = edge_time(len(cycles)) + 2.0
    lines = ["* rowsieve_macro read access, split, kickback, far-end wordline, write enable and energy"]
    lines += includes
    lines += generated()
    lines += ruled("macro level, a supply a block")
    lines += level
    lines += stimulus(cycles, blocks=True)
    lines += initial_lines(initial_cells(cycles, COMPLEMENT), outputs=COMPLEMENT)
    lines += ruled("analysis")
    lines.append(SOLVER)
    wordlines = [f"v({wordline_node(row, bit)})" for row in READ_ROWS for bit in range(BITS)]
    cells = [f"v({cell_nodes(row, bit)[0]})" for row in READ_ROWS for bit in range(BITS)]
    bitlines = [f"v({bitline_node('bl', bit)}) v({bitline_node('blb', bit)})" for bit in range(BITS)]
    supplies = " ".join(f"i(v{BLOCK_SUPPLY[block]})" for block in BLOCKS)
    lines += [f".save v({BLOCK_SUPPLY['bank']}) v(clk) v(xm.se) v(xm.wl_en) v(xm.pch_b) v(xm.wen) v({DUMMY_ROW})",
              f".save {supplies}",
              ".save " + " ".join(f"v(q{bit})" for bit in range(BITS)),
              ".save " + " ".join(bitlines)]
    lines += [".save " + " ".join(wordlines[i:i + 16]) for i in range(0, len(wordlines), 16)]
    lines += [".save " + " ".join(cells[i:i + 16]) for i in range(0, len(cells), 16)]
    lines += [READ_TOLERANCE, f".tran {READ_STEP} {stop:g}n", "", ".control", "run", "",
              f"meas tran vsup find v({BLOCK_SUPPLY['bank']}) at=2n",
              "let half = vsup/2"]
    lines += flip_lines(cycles)
    lines += access_lines(cycles)
    lines += split_lines(cycles)
    lines += kick_lines(cycles)
    lines += far_end_lines(cycles)
    lines += sense_after_wordline_lines(cycles)
    lines += write_enable_lines(cycles)
    lines += energy_lines(cycles)
    lines += hold_lines(cycles)
    lines += [""] + [f"print {figure}" for figure in READ_FIGURES]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def read_waveform():
    """The read deck with its waveforms written out for the datasheet's plot."""
    text = read().replace(
        "* rowsieve_macro read access, split, kickback, far-end wordline, write enable and energy",
        "* rowsieve_macro read waveforms at bit 15 for the datasheet", 1)
    far = f"v({wordline_node(READ_ROWS[0], CRITICAL_BIT)})"
    saved = f"wrdata read_waveform.txt v(clk) {far} v({bitline_node('bl', CRITICAL_BIT)}) v({bitline_node('blb', CRITICAL_BIT)}) v(xm.se) v(q15)"
    return text.replace("\nrun\n", f"\nrun\n{saved}\n", 1)


# ------------------------------------------------------------------------
# read window, block-sized
# ------------------------------------------------------------------------

# The control, delay chain, decoder and the drawn column with its data
# path, without the other 15 columns. The column sits at bit 15, the far
# end of every wordline. Wire figures are the drawn column's and the drawn
# data path's extractions (signoff extract, nominal), in fF a column.
WINDOW_ROWS = (8, 7)
WINDOW_BIT = CRITICAL_BIT
LOAD_COLUMNS = BITS - 1
WORDLINE_WIRE = 1.76
SPINE_WIRE = {"se": 4.59, "pch_b": 1.66, "wen": 1.11}
DATA_SPINE_WIRE = {"ltw": 1.50, "ltw_b": 1.45, "tsel": 1.42, "tsel_b": 1.30, "rdq": 1.53}
RDQ_GATES = (0.42, 1.68)
SIZES = HERE.parent / "circuits" / "rowsieve_sizes.sp"
MACRO = HERE.parent / "circuits" / "rowsieve_macro.sp"
ROUTES = HERE.parent / "circuits" / "rowsieve_routes.sp"
BANK = HERE.parent / "circuits" / "rowsieve_bank.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def sizes(text):
    """Parameters of rowsieve_sizes.sp, in um."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        words = line[len(".param"):].replace("=", " = ").split()
        for index, word in enumerate(words):
            if word == "=":
                found[words[index - 1]] = float(words[index + 1])
    for name in ("sa_tail_w", "sa_tail_l"):
        if name not in found:
            raise ValueError(f"no {name} in the sizes file")
    return found


def macro_lines(text, pattern):
    """Lines of a netlist level whose first word matches pattern, with its
    vss as the bench's ground."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0]):
            words = ["0" if word == "vss" else word for word in words]
            lines.append(f"{words[0]:<10s}{words[1]:<9s}{words[2]:<9s}" + " ".join(words[3:]))
    if not lines:
        raise ValueError(f"no line {pattern} in the macro level")
    return lines


def gate_load(name, net, model, width, length):
    """One kit device whose gate stands for many, source and drain on its rail."""
    rail = "0" if model == NFET else "vdd"
    return (f"{name:<10s} {rail:<4s} {net:<7s}{rail:<4s} {rail:<4s} {model}  w={width:.4g} l={length:g} "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def window_cycles():
    """Each inner row written opposite to its start, then read back."""
    writes = [Access(row, True, stored_word(row), False) for row in WINDOW_ROWS]
    reads = [Access(row, False, [1 - bit for bit in stored_word(row)], False) for row in WINDOW_ROWS]
    return writes + reads


def window_cells(cycles):
    """Start of the drawn column: read rows opposite to their write, the rest as COMPLEMENT."""
    return {row: bits[WINDOW_BIT] for row, bits in initial_cells(cycles, COMPLEMENT).items()}


def window_stimulus(cycles):
    pins = ["a0", "a1", "a2", "a3", "we"]
    tests = ["ta0", "ta1", "ta2", "ta3", "twe"]
    data = f"d{WINDOW_BIT}"
    lines = sources(cycles, pins, tests)
    lines += [f"vd     d_s   0 {windowed(cycles, data, False)}", "rd     d_s   d  1k"]
    lines += [f"vtd    td_s  0 {windowed(cycles, data, True)}", "rtd    td_s  td 1k"]
    return lines


def window_blocks(size, routes_text, bank_text):
    wordlines = " ".join(f"wl{row}" for row in range(WORDS))
    column = " ".join(f"wl{row}_{WINDOW_BIT}" for row in range(WORDS))
    lines = ruled("control, delay chain, decoder, the drawn column and its data path")
    lines += [
        "xctl   clk ten a0 a1 a2 a3 we ta0 ta1 ta2 ta3 twe la0 la1 la2 la3",
        "+      tsel tsel_b ltw ltw_b pch_b wl_en wen se dly_in dly_out rdq vdd 0 rowsieve_control",
        "xdly   dly_in dly_out vdd 0 rowsieve_delay_chain",
        f"xdec   la0 la1 la2 la3 wl_en {wordlines} vdd 0 rowsieve_row_decoder",
        f"xcol   {column}",
        "+      bl blb pch_b wen se wd wdb outp outn vdd 0 rowsieve_column",
        "xio    d td tsel tsel_b ltw ltw_b outp outn wd wdb q rdq vdd 0 rowsieve_data_io",
    ]
    lines += ruled("dout load, 20 fF of routing and a flop input stage")
    lines += ["cq     q 0 20f",
              f"xqn    qo q 0    0    {NFET} w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
              f"xqp    qo q vddl vddl {PFET} w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26"]

    lines += ruled("wordline straps of every row, as in the bank")
    lines += macro_lines(bank_text, r"rwl\d+_\d+")

    lines += ruled(f"the other {LOAD_COLUMNS} columns on the read rows")
    lines += ["* Each column holds a cell of the kit's devices, its bitlines at the",
              f"* precharge level, and {WORDLINE_WIRE:g} fF of wordline wire, the drawn column's",
              "* extraction. Rows that are not read keep their straps and wire, while",
              "* their drivers hold them low, and their cells are left out."]
    for row in range(WORDS):
        for bit in range(LOAD_COLUMNS):
            if row in WINDOW_ROWS:
                lines.append(f"{f'xl{row}_{bit}':<10s}vdd vdd {f'wl{row}_{bit}':<8s} vdd 0 rowsieve_bitcell")
            lines.append(f"{f'cl{row}_{bit}':<10s}{f'wl{row}_{bit}':<8s} 0 {WORDLINE_WIRE:g}f")

    tail = size["sa_tail_w"], size["sa_tail_l"]
    lines += ruled(f"the other {LOAD_COLUMNS} columns on the spines")
    lines += [f"* One kit device a polarity stands for the {LOAD_COLUMNS} columns' gates on each",
              "* spine, and a capacitor for their wire, from the drawn column's extraction."]
    lines += [
        gate_load("xse_n", "se", NFET, LOAD_COLUMNS * tail[0], tail[1]),
        gate_load("xse_p", "se", PFET, LOAD_COLUMNS * 4 * 0.42, 0.15),
        gate_load("xpch_p", "pch_b", PFET, LOAD_COLUMNS * (2 * 0.64 + 0.42), 0.15),
        gate_load("xwen_n", "wen", NFET, LOAD_COLUMNS * 2 * 1.68, 0.15),
    ]
    for net, femtofarads in SPINE_WIRE.items():
        lines.append(f"{'cs_' + net:<10s}{net:<9s}0 {LOAD_COLUMNS * femtofarads:.4g}f")
    lines += ["* din latch and select gates of the other data paths"]
    for net in ("ltw", "ltw_b", "tsel", "tsel_b"):
        lines += [gate_load(f"x{net}_n", net, NFET, LOAD_COLUMNS * 0.42, 0.15),
                  gate_load(f"x{net}_p", net, PFET, LOAD_COLUMNS * 0.42, 0.15)]
    lines += [gate_load("xrdq_n", "rdq", NFET, LOAD_COLUMNS * 2 * RDQ_GATES[0], 0.15),
              gate_load("xrdq_p", "rdq", PFET, LOAD_COLUMNS * 2 * RDQ_GATES[1], 0.15)]
    for net, femtofarads in DATA_SPINE_WIRE.items():
        lines.append(f"{'cd_' + net:<11s}{net:<9s}0 {LOAD_COLUMNS * femtofarads:.4g}f")
    lines += ["* routes between the blocks, as the macro's decks take them"]
    for line in route_lines(routes_text):
        words = line.split()
        lines.append(f"{words[0]:<11s}{words[1]:<9s}0 {words[3]}")
    return lines


def window_initial(cycles):
    """The drawn column, the load cells of the read rows and the output latch."""
    lines = ruled("initial state, each read row opposite to its write")
    column = window_cells(cycles)
    values = []
    for row, value in column.items():
        values += [f"v(xcol.x{row}_q)={level(value)}", f"v(xcol.x{row}_qb)={level(1 - value)}"]
    loads = []
    for row in WINDOW_ROWS:
        for bit in range(LOAD_COLUMNS):
            value = stored_word(row)[bit]
            loads += [f"v(xl{row}_{bit}.q)={level(value)}", f"v(xl{row}_{bit}.qb)={level(1 - value)}"]
    first = stored_word(WINDOW_ROWS[0])[WINDOW_BIT]
    values += [f"v(xio.data)={level(1 - first)}", f"v(xio.data_b)={level(first)}"]
    for group in (values, loads):
        lines.append(".ic " + " ".join(group[:8]))
        lines += ["+ " + " ".join(group[i:i + 8]) for i in range(8, len(group), 8)]
    return lines


def window_split_lines(cycles):
    """Signed split at se in every read, and its worst.

    Each read must raise se in its own high phase, so a read with no se
    edge leaves its measure undefined and the run gives no figure.
    """
    lines = ["", "* signed split of the drawn column when se reaches half supply"]
    names = []
    for index, cycle in enumerate(cycles):
        if cycle.write:
            continue
        edge = edge_time(index)
        tag = f"{index}"
        sign = "" if stored_word(cycle.address)[WINDOW_BIT] else "-"
        lines += [
            f"meas tran se{tag} when v(se)=$&half rise=1 from={edge:g}n to={edge + PERIOD / 2:g}n",
            f"meas tran bl{tag} find v(bl) at=$&se{tag}",
            f"meas tran blb{tag} find v(blb) at=$&se{tag}",
            f"let split{tag} = {sign}(bl{tag} - blb{tag})",
        ]
        names.append(f"split{tag}")
    lines += extreme(names, "worst_split", largest=False)
    lines.append("let split_mv = 1000*worst_split")
    return lines


def window(size_text=None, routes_text=None, bank_text=None):
    size = sizes(size_text if size_text is not None else SIZES.read_text())
    routes_text = routes_text if routes_text is not None else ROUTES.read_text()
    bank_text = bank_text if bank_text is not None else BANK.read_text()
    cycles = window_cycles()
    stop = edge_time(len(cycles) - 1) + PERIOD / 2 + 1.0
    lines = ["* rowsieve read window, control, delay chain, decoder and the drawn column",
             ".include ../circuits/rowsieve_control.sp",
             ".include ../circuits/rowsieve_delay_chain.sp",
             ".include ../circuits/rowsieve_row_decoder.sp",
             ".include ../circuits/rowsieve_column.sp",
             ".include ../circuits/rowsieve_data_io.sp"]
    lines += generated()
    lines += window_stimulus(cycles)
    lines += window_blocks(size, routes_text, bank_text)
    lines += window_initial(cycles)
    lines += ruled("analysis")
    lines.append(SOLVER)
    rows = " ".join(f"v(wl{row}_{WINDOW_BIT})" for row in WINDOW_ROWS)
    lines += [f".save v(vdd) v(clk) v(se) v(bl) v(blb) {rows}",
              READ_TOLERANCE, f".tran {READ_STEP} {stop:g}n", "", ".control", "run", "",
              "meas tran vsup find v(vdd) at=2n",
              "let half = vsup/2"]
    lines += window_split_lines(cycles)
    lines += ["", "print split_mv", ".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------------

def leakage_cycles():
    return [Access(address, True, checkerboard(address), False) for address in range(WORDS)]


def leakage():
    cycles = leakage_cycles()
    settle = edge_time(len(cycles)) + 10.0
    stop = settle + 5.0
    lines = header("* rowsieve_macro standby supply current, clock stopped low after a checkerboard")
    lines += generated()
    lines += stimulus(cycles)
    lines += initial_lines(initial_cells(cycles, COMPLEMENT))
    lines += ruled("analysis")
    lines.append(SOLVER)
    lines += [".save i(vvdd)", f".tran {LONG_STEP} {stop:g}n", "", ".control", "run", "",
              f"meas tran standby avg i(vvdd) from={settle:g}n to={stop:g}n",
              "let standby_ua = -1e6*standby",
              "print standby_ua",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# bank: an inner column's split against its neighbours' data
# ------------------------------------------------------------------------

# Row 7 is read three times at one fixed window: holding all ones, then
# alternating data with the odd columns at 1, then all zeros. Every inner
# column keeps its stored bit between its alike read and the alternating
# one, so only its neighbours' data differ.
BANK_ROW = 7
BANK_WINDOW = 0.15     # ns, wordline open in a read, about 500 mV of split at ss_cold
BANK_SE_DELAY = 0.1    # ns from the wordline's fall to se
INNER = range(1, BITS - 1)
BANK_ONES = [1] * BITS
BANK_ALTERNATING = [bit % 2 for bit in range(BITS)]
BANK_ZEROS = [0] * BITS


def bank_cycles():
    """(write, data) for each cycle of row BANK_ROW, which starts at all ones."""
    return [(False, BANK_ONES), (True, BANK_ALTERNATING), (False, BANK_ALTERNATING),
            (True, BANK_ZEROS), (False, BANK_ZEROS)]


def bank_reads():
    """Read numbers (from 1) of each inner column's alike and alternating reads."""
    return {bit: (1 if BANK_ALTERNATING[bit] else 3, 2) for bit in INNER}


def bank_waves():
    """Waveforms of the bank's wordline, pch_b, wen, se, din latch and data pins."""
    wordline, precharge, enable, sense, latch = [(0.0, 0)], [(0.0, 0)], [(0.0, 0)], [(0.0, 0)], [(0.0, 1)]
    data = {bit: [(0.0, BANK_ONES[bit])] for bit in range(BITS)}

    def step(points, at, value):
        points += [(at, points[-1][1]), (at + EDGE, value)]

    for index, (write, word) in enumerate(bank_cycles()):
        edge = edge_time(index)
        step(latch, edge, 0)
        step(latch, edge + PERIOD / 2 + 0.3, 1)
        step(precharge, edge + 0.1, 1)
        step(precharge, edge + PERIOD / 2 + 0.3, 0)
        if write:
            step(wordline, edge + 0.5, 1)
            step(wordline, edge + PERIOD / 2 - 0.5, 0)
            step(enable, edge + 0.5, 1)
            step(enable, edge + PERIOD / 2 - 0.5, 0)
            for bit in range(BITS):
                step(data[bit], edge - SETUP, word[bit])
        else:
            step(wordline, edge + 0.3, 1)
            step(wordline, edge + 0.3 + BANK_WINDOW, 0)
            step(sense, edge + 0.3 + BANK_WINDOW + BANK_SE_DELAY, 1)
            step(sense, edge + PERIOD / 2, 0)
    return wordline, precharge, enable, sense, latch, data


def bank_split_lines():
    lines = ["", "* signed split of every inner column at se, read by read"]
    reads = [word for write, word in bank_cycles() if not write]
    for number, word in enumerate(reads, start=1):
        for bit in INNER:
            sign = "" if word[bit] else "-"
            lines.append(f"meas tran bl{number}_{bit} find v(xbank.bl{bit}) when v(se)=$&half rise={number}")
            lines.append(f"meas tran blb{number}_{bit} find v(xbank.blb{bit}) when v(se)=$&half rise={number}")
            lines.append(f"let split{number}_{bit} = {sign}(bl{number}_{bit} - blb{number}_{bit})")

    lines += ["", "* worse over better pattern, column by column; a wrong-way split is negative"]
    ratios, alike, alternating = [], [], []
    for bit, (same, other) in bank_reads().items():
        a, b = f"split{same}_{bit}", f"split{other}_{bit}"
        lines.append(f"let ratio{bit} = (({a} + {b} - abs({a} - {b}))/2)/abs(({a} + {b} + abs({a} - {b}))/2)")
        ratios.append(f"ratio{bit}")
        alike.append(a)
        alternating.append(b)
    lines += extreme(ratios, "worst_ratio", largest=False)
    lines += extreme(alike, "least_alike", largest=False)
    lines += extreme(alternating, "least_alternating", largest=False)
    lines += ["let coupling_ratio = worst_ratio", "let split_alike_mv = 1000*least_alike",
              "let split_alternating_mv = 1000*least_alternating"]
    return lines


def bank():
    cycles = bank_cycles()
    stop = edge_time(len(cycles)) + 1.0
    wordline, precharge, enable, sense, latch, data = bank_waves()
    inverse = lambda points: [(time, 1 - value) for time, value in points]
    lines = ["* rowsieve_bank inner column split with its neighbours alike and alternating",
             ".include ../circuits/rowsieve_bank.sp", ".include ../circuits/rowsieve_data_io.sp"]
    lines += generated()
    lines += ruled("supplies")
    lines += ["vvdd   vdd    0  {vdd}", "vload  vddl   0  {vdd}"]
    lines += ruled("wordline, spines and data through 1 kOhm")
    for name, points in ((f"wl{BANK_ROW}", wordline), ("pch_b", precharge), ("wen", enable), ("se", sense),
                         ("lt", latch), ("lt_b", inverse(latch))):
        lines += [f"v{name:<6s} {name}_s 0 {pwl(points)}", f"r{name:<6s} {name}_s {name} 1k"]
    for bit in range(BITS):
        lines += [f"vd{bit:<5d} d{bit}_s 0 {pwl(data[bit])}", f"rd{bit:<5d} d{bit}_s d{bit} 1k"]
    lines += ["vtsel  tsel   0  0", "vtselb tsel_b 0  {vdd}"]
    wordlines = " ".join(f"wl{row}" if row == BANK_ROW else "0" for row in range(WORDS))
    lines += ruled("bank, its data paths and their dout loads")
    lines += [f"xbank  {wordlines}",
              "+      pch_b wen se",
              "+      " + " ".join(f"wd{bit}" for bit in range(BITS)),
              "+      " + " ".join(f"wdb{bit}" for bit in range(BITS)),
              "+      " + " ".join(f"outp{bit}" for bit in range(BITS)),
              "+      " + " ".join(f"outn{bit}" for bit in range(BITS)),
              "+      vdd 0 rowsieve_bank"]
    for bit in range(BITS):
        lines += [
            f"xio{bit:<4d} d{bit} 0 tsel tsel_b lt lt_b outp{bit} outn{bit} wd{bit} wdb{bit} q{bit} 0 vdd 0 rowsieve_data_io",
            f"cq{bit:<4d} q{bit} 0 20f",
            f"xq{bit}n  qo{bit} q{bit} 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
            f"xq{bit}p  qo{bit} q{bit} vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
        ]
    cells = {row: (BANK_ONES if row == BANK_ROW else BANK_ZEROS) for row in range(WORDS)}
    lines += [line.replace("xm.xbank.", "xbank.") for line in initial_lines(cells)]
    lines += ruled("analysis")
    lines.append(SOLVER)
    lines += [".save v(vdd) v(se) " + " ".join(f"v(xbank.bl{bit}) v(xbank.blb{bit})" for bit in range(BITS)),
              READ_TOLERANCE, f".tran {READ_STEP} {stop:g}n", "", ".control", "run", "",
              "meas tran vsup find v(vdd) at=2n",
              "let half = vsup/2"]
    lines += bank_split_lines()
    lines += ["", "print coupling_ratio", "print split_alike_mv", "print split_alternating_mv",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# mixed-signal March C-
# ------------------------------------------------------------------------

def bist_cosim():
    q = " ".join(f"qd{i}" for i in range(BITS - 1, -1, -1))
    test_data = " ".join(f"tdd{i}" for i in range(BITS - 1, -1, -1))
    test_analog = " ".join(f"td{i}_s" for i in range(BITS - 1, -1, -1))
    test_resistors = "\n".join(f"rtd{i:<3} td{i}_s td{i} 1k" for i in range(BITS))
    pins = "\n".join([f"rpa{i}   0 a{i} 1k" for i in range(4)] + ["rpwe   0 we 1k"] +
                     [f"rpd{i:<3} 0 d{i} 1k" for i in range(BITS)])
    loads = "\n".join(f"cq{i:<3} q{i} 0 20f" for i in range(BITS))
    outputs = " ".join(f"q{i}" for i in range(BITS - 1, -1, -1))
    includes, level = block_macro(MACRO.read_text(), per_block=False)
    macro = "\n".join(includes + ruled("macro level with its routes") + level)
    return f"""* rowsieve_macro driven by the March C- sequencer through d_cosim
{macro}

* Generated by benches/make_benches.py; edit the script, not this deck.

* The sequencer runs in Icarus (build/bist_cosim/rowsieve_bist_cosim.vvp,
* made by `make bist_cosim`). Its outputs change 0.5 ns after the clock,
* the earliest that the flow's -0.5 ns output constraint allows, so the
* macro's 0.5 ns hold is met with no margin. XSPICE bridges default to 1 ns,
* so every delay here is set explicitly.
.param period=20n tstop=3500n

* ------------------------------------------------------------------------
* supplies and sources through 1 kOhm
* ------------------------------------------------------------------------
vvdd   vdd    0  {{vdd}}
vclk   clk_s  0  pulse(0 {{vdd}} 4.95n 100p 100p {{period/2-100p}} {{period}})
rclk   clk_s  clk  1k
vstart start  0  pwl(0 0 43.4n 0 43.5n {{vdd}})

* functional pins held low, unused while ten is high
{pins}

* ------------------------------------------------------------------------
* sequencer
* ------------------------------------------------------------------------
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/bist_cosim/rowsieve_bist_cosim.vvp"] delay=0.5n
.model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p)

aclk   [clk start {outputs}] [clkd startd {q}] to_logic
aseq   [clkd startd {q}] [tend ta3d ta2d ta1d ta0d twed {test_data} doned faild] seq_logic
aout   [tend ta3d ta2d ta1d ta0d twed {test_data} doned faild]
+      [ten_s ta3_s ta2_s ta1_s ta0_s twe_s {test_analog} done fail] to_analog

rten   ten_s ten 1k
rta0   ta0_s ta0 1k
rta1   ta1_s ta1 1k
rta2   ta2_s ta2 1k
rta3   ta3_s ta3 1k
rtwe   twe_s twe 1k
{test_resistors}

* ------------------------------------------------------------------------
* macro and its dout loads
* ------------------------------------------------------------------------
xm     clk ten a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+      ta0 ta1 ta2 ta3 twe td0 td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15
+      q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rowsieve_macro_routed
{loads}

* ------------------------------------------------------------------------
* analysis
* ------------------------------------------------------------------------
.save v(vdd) v(clk) v(ten) v(done) v(fail) v(q0) v(q15) v(twe)
.tran 1n {{tstop}}

.control
run
meas tran vsup find v(vdd) at=2n
let half = vsup/2
meas tran done_at when v(done)=$&half rise=1
meas tran ten_off when v(ten)=$&half fall=1 td=100n
meas tran done_v find v(done) at=3490n
meas tran fail_v find v(fail) at=3490n
let done_ns = 1e9*done_at
let ten_fall_ns = 1e9*ten_off
let done_level = done_v/vsup
let fail_level = fail_v/vsup
print done_ns
print ten_fall_ns
print done_level
print fail_level
.endc

.end
"""


if __name__ == "__main__":
    for name, text in (("pattern", pattern()), ("read", read()), ("read_waveform", read_waveform()),
                       ("window", window()), ("leakage", leakage()), ("bist_cosim", bist_cosim()),
                       ("bank", bank())):
        (HERE / f"{name}.sp").write_text(text)
