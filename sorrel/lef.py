# ======================================================================
# lef.py  size and signal pins of a cell's LEF
# ======================================================================
import math
import re
from pathlib import Path

from sorrel import paths
from sorrel.errors import SorrelError

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)


def size(path):
    """Width and height of a cell's LEF, um."""
    text = paths.read_text(path, "LEF")
    found = SIZE.search(text)
    if not found:
        raise SorrelError(f"{paths.shown(path)} has no SIZE line")
    try:
        width, height = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise SorrelError(f"{paths.shown(path)}: unreadable SIZE {found.group(1)} BY {found.group(2)}") from None
    if not (0 < width < math.inf and 0 < height < math.inf):
        raise SorrelError(f"{paths.shown(path)}: SIZE {found.group(1)} BY {found.group(2)} "
                          f"is not a finite positive size")
    return width, height


def signal_pins(path):
    """Pins other than supplies, each with its DIRECTION."""
    text = paths.read_text(path, "LEF")
    pins = []
    for name, body in PIN.findall(text):
        use = re.search(r"^\s*USE\s+(\S+)\s*;", body, re.MULTILINE)
        if use and use.group(1) in ("POWER", "GROUND"):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", body, re.MULTILINE)
        if not direction:
            raise SorrelError(f"{paths.shown(path)}: pin {name} has no DIRECTION")
        pins.append((name, direction.group(1)))
    if not pins:
        raise SorrelError(f"{paths.shown(path)} has no signal pin")
    return pins


def cell_path(cell, folder=None):
    return Path(folder or paths.ROOT / "lef") / f"{cell}.lef"
