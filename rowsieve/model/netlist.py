# ------------------------------------------------------------------------
# netlist.py  the column and macro as signoff hands them over
# ------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MACRO = ROOT / "circuits" / "rowsieve_macro.sp"
ROUTES = ROOT / "circuits" / "rowsieve_routes.sp"
BANK = ROOT / "circuits" / "rowsieve_bank.sp"
SIZES = ROOT / "circuits" / "rowsieve_sizes.sp"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# sense amplifier devices by gate and channel nets, in the column's own
# net names (the extraction prefixes inner nets with their instance)
SENSE_DEVICES = {
    "tail":    (NFET, "se",        {"xsense_tail", "vss"}),
    "in_bl":   (NFET, "bl",        {"xsense_n1", "xsense_tail"}),
    "in_blb":  (NFET, "blb",       {"xsense_n2", "xsense_tail"}),
    "latch_n1": (NFET, "outp",     {"outn", "xsense_n1"}),
    "latch_n2": (NFET, "outn",     {"outp", "xsense_n2"}),
    "latch_p1": (PFET, "outp",     {"outn", "vdd"}),
    "latch_p2": (PFET, "outn",     {"outp", "vdd"}),
    "reset_outn": (PFET, "se",     {"outn", "vdd"}),
    "reset_outp": (PFET, "se",     {"outp", "vdd"}),
    "reset_n1": (PFET, "se",       {"xsense_n1", "vdd"}),
    "reset_n2": (PFET, "se",       {"xsense_n2", "vdd"}),
}

# the same devices in the schematic column, under xsense
SCHEMATIC_SENSE = {
    "tail": "xtail", "in_bl": "xin1", "in_blb": "xin2", "latch_n1": "xln1", "latch_n2": "xln2",
    "latch_p1": "xlp1", "latch_p2": "xlp2", "reset_outn": "xrp1", "reset_outp": "xrp2",
    "reset_n1": "xrp3", "reset_n2": "xrp4",
}

BITCELL_DEVICES = {
    "pull_down_q": (NFET, "xpdl"), "pull_down_qb": (NFET, "xpdr"),
    "access_q": (NFET, "xpgl"), "access_qb": (NFET, "xpgr"),
    "pull_up_q": (PFET, "xpul"), "pull_up_qb": (PFET, "xpur"),
}


@dataclass
class Device:
    name: str
    model: str
    path: str
    width: float
    length: float

    def delvto(self, instance):
        """ngspice's handle on the threshold shift of this device under instance."""
        return f"@m.{instance}.{self.path}.m{self.model}[delvto]"


def joined(text):
    """Netlist lines with + continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def expanded(path, depth=0):
    """Text of a netlist file with each .include put in its place."""
    if depth > 8:
        raise RuntimeError(f"includes nested too deep at {path}")
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise RuntimeError(f"{path}: .include without a file")
            target = Path(words[1].strip().strip('"\''))
            lines.append(expanded(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def subckt(text, name):
    body, inside = [], False
    for line in joined(text):
        words = line.split()
        if words[:2] == [".subckt", name] or (words[:1] == [".SUBCKT"] and words[1:2] == [name]):
            inside = True
        if inside:
            body.append(line)
            if words[:1] and words[0].lower() == ".ends":
                return body
    raise RuntimeError(f"no subcircuit {name} in the netlist")


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", text)}


class Column:
    """The rowsieve_column subcircuit of a cells.spice."""

    def __init__(self, netlist_text):
        self.lines = subckt(netlist_text, "rowsieve_column")
        self.extracted = not any(line.split()[-1:] == ["rowsieve_sense_amp"] for line in self.lines)
        self.sizes = parameters(SIZES.read_text())

    def node(self, cell, net):
        """Full name of a bitcell's inner net, cell 0 nearest the periphery."""
        return f"x{cell}_{net}" if self.extracted else f"x{cell}.{net}"

    def wire_capacitance(self, net):
        """Sum in F of the extracted capacitors on one net, to any other."""
        total = 0.0
        for line in self.lines:
            words = line.split()
            if len(words) >= 4 and words[0][:1].upper() == "C" and net in words[1:3]:
                total += float(words[3])
        return total

    def sense_devices(self):
        if not self.extracted:
            return [Device(name, SENSE_DEVICES[name][0], f"xsense.{path}", *self._schematic_size(name))
                    for name, path in SCHEMATIC_SENSE.items()]
        found = {}
        for line in self.lines:
            words = line.split()
            if not words or words[0][:1].upper() != "X" or len(words) < 6:
                continue
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            for name, (kind, gate_net, channel) in SENSE_DEVICES.items():
                if model == kind and gate == gate_net and {drain, source} == channel:
                    if name in found:
                        raise RuntimeError(f"two devices match the sense amplifier's {name}")
                    size = parameters(" ".join(words[6:]))
                    found[name] = Device(name, kind, words[0].lower(), size["w"], size["l"])
        missing = sorted(set(SENSE_DEVICES) - set(found))
        if missing:
            raise RuntimeError(f"the extracted column has no sense amplifier {', '.join(missing)}")
        return [found[name] for name in SENSE_DEVICES]

    def _schematic_size(self, name):
        if name.startswith("reset"):
            return 0.42, 0.15
        part = {"tail": "sa_tail", "in_bl": "sa_in", "in_blb": "sa_in"}.get(name, "sa_latch")
        return self.sizes[f"{part}_w"], self.sizes[f"{part}_l"]


def bitcell_devices():
    sizes = parameters(SIZES.read_text())
    part = {"pull_down": "pd", "access": "pg", "pull_up": "pu"}
    devices = []
    for name, (kind, path) in BITCELL_DEVICES.items():
        prefix = part[name.rsplit("_", 1)[0]]
        devices.append(Device(name, kind, path, sizes[f"{prefix}_w"], sizes[f"{prefix}_l"]))
    return devices


# ------------------------------------------------------------------------
# macro level
# ------------------------------------------------------------------------

def macro_text():
    """rowsieve_macro.sp without its .include lines, so that every block
    comes from signoff's cells.spice, and with the routes between the
    blocks inside the level."""
    lines = [line for line in MACRO.read_text().splitlines() if not line.lower().startswith(".include")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends rowsieve_macro")]
    if len(ends) != 1:
        raise RuntimeError("no end of rowsieve_macro in the macro level")
    return "\n".join(lines[:ends[0]] + routes() + lines[ends[0]:]) + "\n"


def routes():
    """The route file's capacitor lines."""
    lines = [line for line in joined(ROUTES.read_text()) if line.split()[:1] and line.split()[0].startswith("cr_")]
    if not lines:
        raise RuntimeError("no route in the route file")
    return lines


def wordline_ladder(row):
    """The strap resistor lines of one row, as the bank draws them."""
    lines = [line for line in joined(BANK.read_text()) if re.match(rf"rwl{row}_\d+\s", line)]
    if not lines:
        raise RuntimeError(f"the bank has no wordline straps on row {row}")
    return lines


def spine_capacitance(net):
    """The route estimate on a net between the blocks, in farads."""
    for line in routes():
        words = line.split()
        if words[1] == net:
            return float(words[3].rstrip("f")) * 1e-15
    raise RuntimeError(f"no route on {net}")
