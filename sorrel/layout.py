# ======================================================================
# layout.py  row-cell Tcl writer and the Magic layout run
# ======================================================================
import importlib.util
import os
import shutil
import sys
from pathlib import Path

from sorrel import contacts, paths, rules, tools
from sorrel.errors import SorrelError, clip

# hd row template, in nm
SITE = 460
HEIGHT = 2720
RAIL_MET1 = 240
RAIL_LI1 = 85
TIMESTAMP = 1

MAGICRC = "libs.tech/magic/sky130A.magicrc"
TIMEOUT = 300  # s, one cell's Magic run


def um(value):
    return f"{value / 1000:.3f}um"


def internal(value):
    # magscale 1 2 keeps 5 nm a unit
    if value % 5:
        raise SorrelError(f"{value} nm is off the 5 nm grid")
    return value // 5


class Cell:
    def __init__(self, name, sites, height=HEIGHT):
        self.name = name
        self.width = sites * SITE
        self.height = height
        self.generator = f"cells/{name}/layout.py"
        self.lines = []
        self.properties = {}
        self.rules = rules.load()

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        self.rules.magic_type(layer)
        if x1 <= x0 or y1 <= y0:
            raise SorrelError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        for value in (x0, y0, x1, y1):
            internal(value)
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"paint {layer}")

    def cuts(self, layer, x0, y0, x1, y1, enclosure=None):
        array = contacts.plan(layer, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000,
                              enclosure=enclosure)
        boxes = [tuple(round(v * 1000) for v in cut) for cut in array.cuts]
        for cut in boxes:
            self.box(layer, *cut)
        return boxes

    def label(self, text, layer, x0, y0, x1, y1, port=None, direction=None, use="signal"):
        self.rules.magic_type(layer)
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")
            self.lines.append(f"port class {direction}")
            self.lines.append(f"port use {use}")

    def hint(self, layer, boxes):
        # Magic reads box properties in lambda unless each value carries its unit
        self.rules.cif_layer(layer)
        self.properties[f"MASKHINTS_{layer}"] = " ".join(um(v) for box in boxes for v in box)

    # ------------------------------------------------------------------
    # Row template
    # ------------------------------------------------------------------
    def rails(self):
        for y in (0, self.height):
            self.box("metal1", 0, y - RAIL_MET1, self.width, y + RAIL_MET1)
            self.box("locali", 0, y - RAIL_LI1, self.width, y + RAIL_LI1)
            for x in range(SITE // 2, self.width, SITE):
                self.box("viali", x - 85, y - 85, x + 85, y + 85)

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------
    def tcl(self, build="build"):
        build = Path(build)
        head = [
            "drc off",
            f"load {self.name} -silent",
        ]
        tail = [f"property generator {self.generator}",
                f"property FIXED_BBOX 0um 0um {um(self.width)} {um(self.height)}"]
        tail += ["property LEFclass CORE", "property LEFsite unithd", "property LEFsymmetry {X Y}"]
        for key, value in sorted(self.properties.items()):
            tail.append(f"property {key} {value}")
        tail += [
            f"cellname timestamp {self.name} {TIMESTAMP}",
            f"file mkdir {build}/mag {build}/gds {build}/lef",
            f"cd {build}/mag",
            f"save {self.name}",
            f"gds write ../gds/{self.name}.gds",
            f"lef write ../lef/{self.name}.lef",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"

    def write(self, path, build="build"):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.tcl(build))


def main(build, argv=None):
    """Entry point of a cell's generator: build the cell and write its Tcl."""
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        sys.exit(f"usage: {argv[0]} OUT.tcl")
    try:
        build().write(argv[1])
    except SorrelError as error:
        sys.exit(f"{Path(argv[0]).name}: error: {error}")


# ----------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------
def run_magic(script, cwd, timeout=None):
    """Run a Tcl script in Magic with the kit's set-up. Magic prints its
    errors on standard error and still exits 0, so any line there fails."""
    program = shutil.which("magic")
    if program is None:
        raise SorrelError("magic is not on PATH")
    rcfile = paths.kit_file(MAGICRC)
    environment = dict(os.environ, PDK_ROOT=str(paths.pdk_root().parent))
    result = tools.run([program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                       f"Magic on {Path(script).name}", timeout or TIMEOUT, cwd=cwd, env=environment)
    errors = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    if result.returncode != 0:
        last = errors[-1] if errors else "no error line"
        raise SorrelError(f"Magic failed on {Path(script).name} (exit {result.returncode}): {clip(last)}")
    if errors:
        raise SorrelError(f"Magic reported on {Path(script).name}: {clip(errors[0])} "
                          f"({len(errors)} lines on standard error)")
    return result.stdout


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def register(subparsers):
    parser = subparsers.add_parser("layout", help="run a cell's generator in Magic: .mag, GDS and LEF")
    parser.add_argument("cell")
    parser.add_argument("--build", metavar="DIR", type=Path, default=Path("build"),
                        help="build folder, relative to the project (default build)")
    parser.set_defaults(func=run)


def load_generator(cell):
    path = paths.ROOT / "cells" / cell / "layout.py"
    if not path.is_file():
        raise SorrelError(f"missing cells/{cell}/layout.py")
    spec = importlib.util.spec_from_file_location(f"sorrel_generator_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lef_note(cell):
    return f"# {cell}.lef, generated by `sorrel layout {cell}` from cells/{cell}/layout.py through Magic's lef write\n"


def run(args):
    cell = paths.check_cell(args.cell)
    drawn = load_generator(cell).build()
    build = args.build
    folder = build if build.is_absolute() else paths.ROOT / build
    views = [folder / "mag" / f"{cell}.mag", folder / "gds" / f"{cell}.gds",
             folder / "lef" / f"{cell}.lef"]

    # stale views go first, so that one Magic did not write cannot pass
    for view in views:
        view.unlink(missing_ok=True)
    script = folder / "tcl" / f"{cell}.tcl"
    drawn.write(script, build)
    run_magic(script, paths.ROOT)

    missing = [str(view) for view in views if not view.is_file() or view.stat().st_size == 0]
    if missing:
        raise SorrelError(f"Magic did not write {', '.join(missing)}")
    lef = views[2]
    lef.write_text(lef_note(cell) + lef.read_text())
    print(f"{cell}: wrote {', '.join(str(view.relative_to(folder.parent)) for view in views)}")
    return 0
