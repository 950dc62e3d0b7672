# ======================================================================
# lvs.py  layout against schematic through signoff extract
# ======================================================================
import re
import shutil

from sorrel import paths, tools
from sorrel.errors import SorrelError, clip

CONFIG = "signoff/sorrel.toml"
TIMEOUT = 600  # s; signoff extract takes seconds on a row cell


def register(subparsers):
    parser = subparsers.add_parser("lvs", help="match a cell's layout against its CDL")
    parser.add_argument("cell")
    parser.add_argument("--timeout", type=tools.seconds, default=TIMEOUT, metavar="SECONDS",
                        help=f"time allowed to signoff extract (default {TIMEOUT} s)")
    parser.set_defaults(func=run)


def excerpt(lines):
    return clip(lines[-1]) if lines else "no output"


def verdict(cell, returncode, output):
    """The extracted netlist that signoff reports for the cell, or a SorrelError."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    name = re.escape(cell)

    # matched
    if returncode == 0:
        written = [found.group(1) for line in lines if (found := re.fullmatch(rf"wrote ((?:\S*/)?{name}\.spice)", line))]
        failed = [line for line in lines if line.startswith("FAIL")]
        if len(written) == 1 and not failed:
            return written[0]
        raise SorrelError(f"cannot read signoff extract's output for {cell} (exit 0): {excerpt(lines)}")

    # no match, or no extraction
    if returncode == 1:
        for line in lines:
            if found := re.fullmatch(rf"FAIL\s+{name}: (.+)", line):
                raise SorrelError(f"{cell}: {found.group(1)}")

    # configuration refused
    if returncode == 2:
        for line in lines:
            if line.startswith("SIGNOFF ERROR: "):
                raise SorrelError(f"signoff extract: {line.removeprefix('SIGNOFF ERROR: ')}")

    raise SorrelError(f"signoff extract failed for {cell} (exit {returncode}): {excerpt(lines)}")


def run(args):
    cell = paths.check_cell(args.cell)
    program = shutil.which("signoff")
    if program is None:
        raise SorrelError("signoff is not on PATH")
    if not (paths.ROOT / CONFIG).is_file():
        raise SorrelError(f"missing {CONFIG}")

    result = tools.run([program, "extract", CONFIG, cell], f"signoff extract of {cell}",
                       args.timeout, cwd=paths.ROOT)
    netlist = verdict(cell, result.returncode, result.stdout + "\n" + result.stderr)
    if not (paths.ROOT / netlist).is_file():
        raise SorrelError(f"signoff extract reported {netlist}, which does not exist")
    print(f"{cell}: layout matches the schematic, extracted netlist {netlist}")
    return 0
