# ======================================================================
# paths.py  project, kit and tool locations
# ======================================================================
import os
from pathlib import Path

from sorrel.errors import SorrelError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["sosy_dfxmh_1"]


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "sky130A"
    if not kit.is_dir():
        raise SorrelError(f"no sky130A under PDK_ROOT ({root})")
    return kit


def kit_file(relative):
    path = pdk_root() / relative
    if not path.is_file():
        raise SorrelError(f"missing kit file {path}")
    return path


def check_cell(cell):
    if cell not in CELLS:
        raise SorrelError(f"unknown cell {cell} (cells: {', '.join(CELLS)})")
    return cell
