# ======================================================================
# netlist.py  LVS netlist of a cell schematic through xschem
# ======================================================================
import os
import re
import shutil
import tempfile
from pathlib import Path

from sorrel import paths, tools
from sorrel.errors import SorrelError, clip

RCFILE = "libs.tech/xschem/xschemrc"
TIMEOUT = 300  # s

# The kit's xschemrc opens a TCP port for bespice, which the second of
# several parallel runs cannot get, so it is switched off.
SETTINGS = "; ".join([
    "set undo_type memory",
    "set lvs_netlist 1",
    "set top_is_subckt 1",
    "set spiceprefix 1",
    "set bespice_listen_port {}",
])

# xschem exits 0 even when it skips records or misses a symbol
TROUBLE = re.compile(r"^(error\b|.*symbol not found|skip record|.*missing fields)", re.IGNORECASE)

# comments that name the checkout
DROPPED = re.compile(r"^\*\*\s*(sch|sym)_path:|^\*\s*expanding\s+symbol:", re.IGNORECASE)


# ----------------------------------------------------------------------
# xschem run
# ----------------------------------------------------------------------

def register(subparsers):
    parser = subparsers.add_parser("netlist", help="write a cell's LVS netlist (CDL) from its schematic")
    parser.add_argument("cell")
    parser.add_argument("--out", metavar="DIR", type=Path, help="output folder (default cdl/)")
    parser.set_defaults(func=run)


def sources(cell):
    folder = paths.ROOT / "cells" / cell
    schematic, symbol = folder / f"{cell}.sch", folder / f"{cell}.sym"
    for path in (schematic, symbol):
        if not path.is_file():
            raise SorrelError(f"missing {path.relative_to(paths.ROOT)}")
    return schematic


def user_folder():
    try:
        folder = Path.home() / ".xschem"
        folder.mkdir(parents=True, exist_ok=True)
    except (OSError, RuntimeError) as error:
        raise SorrelError(f"cannot make the xschem folder ~/.xschem: {error}") from None


def first_line(text):
    """The first fault xschem printed, else its last line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    trouble = [line for line in lines if TROUBLE.match(line)]
    if trouble:
        return clip(trouble[0])
    return clip(lines[-1]) if lines else "no output"


def xschem(schematic, folder):
    """Run xschem in batch and return the raw netlist text."""
    shown = schematic.relative_to(paths.ROOT)
    program = shutil.which("xschem")
    if program is None:
        raise SorrelError("xschem is not on PATH")
    kit = paths.pdk_root()
    rcfile = paths.kit_file(RCFILE)
    user_folder()

    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK=kit.name)
    environment.pop("XSCHEM_USER_LIBRARY_PATH", None)
    name = schematic.stem + ".cdl"
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", SETTINGS,
               "-o", str(folder), "-N", name, str(schematic)]
    result = tools.run(command, f"xschem on {shown}", TIMEOUT, cwd=folder, env=environment)

    output = result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        raise SorrelError(f"xschem failed on {shown} (exit {result.returncode}): {first_line(output)}")
    if any(TROUBLE.match(line.strip()) for line in output.splitlines()):
        raise SorrelError(f"xschem reported a fault in {shown}: {first_line(output)}")
    written = folder / name
    if not written.is_file():
        raise SorrelError(f"xschem wrote no netlist for {shown}: {first_line(output)}")
    return written.read_text(encoding="utf-8", errors="replace")


# ----------------------------------------------------------------------
# Netlist checks
# ----------------------------------------------------------------------

def normalise(cell, text, folder):
    """The netlist without path comments, checked to hold the cell's subcircuit."""
    lines = [line.rstrip() for line in text.splitlines() if not DROPPED.match(line)]
    while lines and not lines[0]:
        lines.pop(0)
    while lines and not lines[-1]:
        lines.pop()

    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    cell_headers = [index for index in headers if lines[index].split()[1:2] == [cell]]
    if len(cell_headers) != 1:
        raise SorrelError(f"xschem's netlist holds no .subckt {cell}")
    start = cell_headers[0]
    ends = [index for index in range(start, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise SorrelError(f"xschem's netlist of {cell} has no .ends")
    if len(lines[start].split()) < 3:
        raise SorrelError(f"xschem's netlist of {cell} has no ports")
    body = lines[start + 1:ends[0]]
    if not any(line and line[0] not in "*+." for line in body):
        raise SorrelError(f"xschem's netlist of {cell} has no devices")

    joined = "\n".join(lines)
    for place in (str(paths.ROOT), str(folder)):
        if place in joined:
            raise SorrelError(f"xschem's netlist of {cell} names the folder {place}")
    return f"* {cell} LVS netlist, generated by `sorrel netlist {cell}` from cells/{cell}/{cell}.sch\n" \
           + joined + "\n"


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def netlist(cell, out):
    """Write out/CELL.cdl and return its path."""
    cell = paths.check_cell(cell)
    schematic = sources(cell)
    with tempfile.TemporaryDirectory(prefix="sorrel-netlist-") as scratch:
        folder = Path(scratch)
        text = normalise(cell, xschem(schematic, folder), folder)

    return paths.write_file(Path(out) / f"{cell}.cdl", text)


def run(args):
    out = args.out if args.out is not None else paths.ROOT / "cdl"
    target = netlist(args.cell, out)
    devices = sum(1 for line in target.read_text().splitlines() if line[:1].upper() in ("X", "M"))
    print(f"wrote {paths.shown(target)} ({devices} devices)")
    return 0
