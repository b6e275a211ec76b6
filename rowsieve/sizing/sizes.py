# ------------------------------------------------------------------------
# sizes.py  read and write circuits/rowsieve_sizes.sp
# ------------------------------------------------------------------------

import re
from pathlib import Path

from rowsieve.sizing.netlists import CIRCUITS, SIZES

SIZES_FILE = CIRCUITS / "rowsieve_sizes.sp"


def read_sizes(path=SIZES_FILE):
    text = Path(path).read_text()
    found = dict(re.findall(r"\b([a-z_]+)\s*=\s*([0-9.eE+-]+)", text))
    missing = [name for name in SIZES if name not in found]
    if missing:
        raise RuntimeError(f"{path} lacks {', '.join(missing)}")
    return {name: float(found[name]) for name in SIZES}


def format_sizes(sizes, note_lines):
    lines = ["* rowsieve_sizes.sp  bitcell and sense amplifier sizes, in um"]
    lines += [f"* {line}" for line in note_lines]
    lines.append("")
    for width, length in zip(SIZES[::2], SIZES[1::2]):
        lines.append(f".param {width:<10} = {sizes[width]:<6.3g} {length:<10} = {sizes[length]:.3g}")
    return "\n".join(lines) + "\n"
