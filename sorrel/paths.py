# ======================================================================
# paths.py  project, kit and tool locations
# ======================================================================
import os
from pathlib import Path

from sorrel.errors import SorrelError

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["sosy_dfxmh_1", "sosy_sync2_1"]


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


def shown(path):
    """A path as messages give it, relative to the project where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_text(path, what="file"):
    """A text file whole, or one line that says why it cannot be read."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SorrelError(f"missing {what} {path}") from None
    except UnicodeDecodeError as error:
        raise SorrelError(f"{what} {path} is not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise SorrelError(f"cannot read {what} {path}: {error.strerror}") from None


def write_file(target, text):
    """Write a view whole or not at all, through a partial file beside it."""
    target = Path(target)
    partial = target.with_name(target.name + ".partial")
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text, encoding="utf-8")
        partial.replace(target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise SorrelError(f"cannot write {target}: {error.strerror}") from None
    return target


def check_cell(cell):
    if cell not in CELLS:
        raise SorrelError(f"unknown cell {cell} (cells: {', '.join(CELLS)})")
    return cell
