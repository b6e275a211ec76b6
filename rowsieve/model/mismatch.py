# ------------------------------------------------------------------------
# mismatch.py  threshold mismatch sigma from the kit's own expressions
# ------------------------------------------------------------------------

import math
import re
from pathlib import Path

from rowsieve import kit

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def kit_folder():
    return kit.combined_path("continuous")


def matching_constants(text):
    """The sw_mm_* parameters of models_global.spice, by name."""
    found = dict(re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*;", text, re.M))
    if not found:
        raise RuntimeError("no matching constants in the kit's global parameters")
    return {name: float(value) for name, value in found.items()}


def device_body(text, device):
    found = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends", text, re.S | re.M)
    if not found:
        raise RuntimeError(f"the kit has no subcircuit {device}")
    return found[0]


def expressions(body):
    """Every name = {expression} of the device's active lines, by name."""
    active = "\n".join(line for line in body.splitlines() if not line.lstrip().startswith("*"))
    return dict(re.findall(r"\b(\w+)\s*=\s*\{([^}]*)\}", active))


def mismatch_terms(body):
    """Names whose expression draws a mismatch sample. Only the threshold
    may draw one, so the sigma below is the device's whole mismatch."""
    return sorted(name for name, text in expressions(body).items() if "MC_MM_SWITCH" in text)


class KitParameters(dict):
    """Namespace for the kit's expressions: corner shifts are zero, every
    matching constant is the kit's, and anything else is an error."""

    def __init__(self, constants, **values):
        super().__init__(constants, **values)

    def __missing__(self, name):
        if name.startswith("sw_vth0_") or name.endswith("_mc"):
            return 0.0
        raise KeyError(f"the kit's expression needs {name}, which the model does not set")


def evaluate(text, names):
    return eval(text, {"__builtins__": {}}, names)


def delvto(expression_set, constants, width, length, draw):
    names = KitParameters(constants, w=width, l=length, mult=1.0, mismatch_factor=1.0,
                          MC_MM_SWITCH=1.0, sqrt=math.sqrt, max=max, min=min,
                          AGAUSS=lambda mean, spread, count: mean + spread / count * draw)
    if "swx_vth" in expression_set:
        names["swx_vth"] = evaluate(expression_set["swx_vth"], names)
    return evaluate(expression_set["delvto"], names)


def vth_sigma(device, width, length, folder=None):
    """Threshold sigma in V of one device of the given drawn size in um."""
    folder = Path(folder) if folder else kit_folder()
    constants = matching_constants((folder / "models_global.spice").read_text())
    body = device_body((folder / "models_fet.spice").read_text(), device)
    terms = mismatch_terms(body)
    if not set(terms) <= {"swx_vth", "delvto"}:
        raise RuntimeError(f"{device} draws mismatch in {terms}, beyond the threshold")
    expression_set = expressions(body)
    return delvto(expression_set, constants, width, length, 1.0) - delvto(expression_set, constants, width, length, 0.0)
