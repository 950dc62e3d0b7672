# ======================================================================
# layout.py  Magic Tcl writer for row cells
# ======================================================================
from pathlib import Path

from sorrel import contacts
from sorrel.errors import SorrelError

# hd row template, in nm
SITE = 460
HEIGHT = 2720
RAIL_MET1 = 240
RAIL_LI1 = 85
TIMESTAMP = 1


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
        self.lines = []
        self.properties = {}

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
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
        self.lines.append(f"box {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"label {text} c {layer}")
        if port is not None:
            self.lines.append(f"port make {port}")
            self.lines.append(f"port class {direction}")
            self.lines.append(f"port use {use}")

    def hint(self, layer, boxes):
        # Magic reads box properties in lambda unless each value carries its unit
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
            "scalegrid 1 2",
        ]
        tail = [f"property FIXED_BBOX 0um 0um {um(self.width)} {um(self.height)}"]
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
