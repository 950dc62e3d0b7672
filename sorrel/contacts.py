# ======================================================================
# contacts.py  contact arrays drawn as Magic Tcl
# ======================================================================
from dataclasses import dataclass

from sorrel import rules as rulebook
from sorrel.errors import SorrelError

GRID = 5  # nm


@dataclass(frozen=True)
class Cut:
    size: float
    space: float
    least: str        # rule for the least size
    greatest: str     # rule for the greatest size, if the deck has one
    space_rule: str


@dataclass(frozen=True)
class Contact:
    cut: str
    major: float      # enclosure along one axis
    minor: float      # enclosure along the other
    major_rule: str
    minor_rule: str


# ----------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------

CUTS = {
    "licon": Cut(0.17, 0.17, "licon.1", "", "licon.2"),
    "mcon":  Cut(0.17, 0.19, "ct.1_a", "ct.1_b", "ct.2"),
}

CONTACTS = {
    "ndiffc":       Contact("licon", 0.06, 0.06, "licon.5c", "licon.5a"),
    "pdiffc":       Contact("licon", 0.06, 0.06, "licon.5c", "licon.5a"),
    "psubdiffcont": Contact("licon", 0.12, 0.06, "licon.7",  "licon.5b"),
    "nsubdiffcont": Contact("licon", 0.12, 0.06, "licon.7",  "licon.5b"),
    "polycont":     Contact("licon", 0.08, 0.05, "licon.8a", "licon.8"),
    "viali":        Contact("mcon",  0.09, 0.09, "m1.5",     "791_m1.4"),
}


# ----------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Array:
    layer: str        # Magic contact type
    box: tuple        # x0, y0, x1, y1 in um
    rows: int
    cols: int
    x_offset: float   # first cut from the box's lower left, um
    y_offset: float
    size: float
    pitch: float
    enclosure: tuple  # x, y in um

    @property
    def cuts(self):
        x0, y0 = nm(self.box[0]) + nm(self.x_offset), nm(self.box[1]) + nm(self.y_offset)
        size, pitch = nm(self.size), nm(self.pitch)
        return [(um(x0 + col * pitch), um(y0 + row * pitch),
                 um(x0 + col * pitch + size), um(y0 + row * pitch + size))
                for row in range(self.rows) for col in range(self.cols)]

    def bounds(self, grow=0.0):
        cuts = self.cuts
        return (um(nm(cuts[0][0]) - nm(grow)), um(nm(cuts[0][1]) - nm(grow)),
                um(nm(cuts[-1][2]) + nm(grow)), um(nm(cuts[-1][3]) + nm(grow)))

    def tcl(self):
        lines = []
        for cut in self.cuts:
            lines += [box_tcl(cut), f"paint {self.layer}"]
        return "\n".join(lines) + "\n"


def box_tcl(corners):
    return "box " + " ".join(f"{value:.3f}um" for value in corners)


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000, 3)


def on_grid(value, what):
    exact = value * 1000
    if abs(exact - round(exact / GRID) * GRID) > 1e-3:
        raise SorrelError(f"{what} {value} um is off the {GRID} nm grid")
    return nm(value)


# ----------------------------------------------------------------------
# Rule checks
# ----------------------------------------------------------------------

def contact_type(layer, rules):
    name = rules.types.get(layer)
    if name is None:
        raise SorrelError(f"unknown layer {layer} (no such type in Magic's sky130A tech)")
    if name not in CONTACTS:
        raise SorrelError(f"{layer} is not a contact type that sorrel draws "
                          f"({', '.join(CONTACTS)})")
    return name


def check_defaults(name, rules, enclosure=None):
    contact = CONTACTS[name]
    cut = CUTS[contact.cut]
    rulebook.check(rules, cut.least, cut.size, f"{contact.cut} size")
    if cut.greatest:
        rulebook.check(rules, cut.greatest, cut.size, f"{contact.cut} size", at_most=True)
    rulebook.check(rules, cut.space_rule, cut.space, f"{contact.cut} space")

    major, minor = (max(enclosure), min(enclosure)) if enclosure else (contact.major, contact.minor)
    rulebook.check(rules, contact.major_rule, major, f"{name} enclosure")
    rulebook.check(rules, contact.minor_rule, minor, f"{name} enclosure")


# ----------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------

def count(extent, size, space, enclosure):
    """Cuts along one axis, all in nm."""
    cuts = -(-extent // (size + space))
    while cuts > 0 and extent - cuts * size - (cuts - 1) * space < 2 * enclosure:
        cuts -= 1
    return cuts


def offset(extent, cuts, size, space):
    # Centre, then snap down to the grid. The far margin takes the odd 5 nm.
    slack = extent - cuts * size - (cuts - 1) * space
    return slack // (2 * GRID) * GRID


def plan(layer, x0, y0, x1, y1, axis=None, enclosure=None, rules=None):
    """Contact array of LAYER centred in the box. axis names the axis that
    takes the larger enclosure; without it the one giving more cuts is used."""
    rules = rules or rulebook.load()
    name = contact_type(layer, rules)
    contact = CONTACTS[name]
    cut = CUTS[contact.cut]
    check_defaults(name, rules, enclosure)

    # box in nm
    left, bottom = on_grid(x0, "box x0"), on_grid(y0, "box y0")
    right, top = on_grid(x1, "box x1"), on_grid(y1, "box y1")
    if right <= left or top <= bottom:
        raise SorrelError(f"box {x0} {y0} {x1} {y1} is empty")
    width, height = right - left, top - bottom
    size, space = nm(cut.size), nm(cut.space)

    # enclosure choices, y first so a tie takes the larger one along y
    if enclosure:
        choices = [tuple(enclosure)]
    elif axis == "x":
        choices = [(contact.major, contact.minor)]
    elif axis == "y":
        choices = [(contact.minor, contact.major)]
    elif axis is None:
        choices = list(dict.fromkeys([(contact.minor, contact.major),
                                      (contact.major, contact.minor)]))
    else:
        raise SorrelError(f"axis {axis} is neither x nor y")
    for value in (value for choice in choices for value in choice):
        on_grid(value, f"{name} enclosure")

    best = None
    for enclose_x, enclose_y in choices:
        cols = count(width, size, space, nm(enclose_x))
        rows = count(height, size, space, nm(enclose_y))
        if best is None or rows * cols > best[0] * best[1]:
            best = (rows, cols, (enclose_x, enclose_y))
    rows, cols, chosen = best
    if rows * cols == 0:
        need = [f"{um(size + 2 * nm(value)):.3f}" for value in chosen]
        raise SorrelError(f"{name} box {um(width):.3f} x {um(height):.3f} um holds no cut "
                          f"(one cut needs {need[0]} x {need[1]} um)")

    return Array(
        layer=name,
        box=(um(left), um(bottom), um(right), um(top)),
        rows=rows,
        cols=cols,
        x_offset=um(offset(width, cols, size, space)),
        y_offset=um(offset(height, rows, size, space)),
        size=cut.size,
        pitch=um(size + space),
        enclosure=chosen,
    )


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def summary(array):
    box = " ".join(f"{value:.3f}" for value in array.box)
    return "\n".join([
        f"# {array.layer} array in box {box} um",
        f"# rows       {array.rows}",
        f"# columns    {array.cols}",
        f"# x offset   {array.x_offset:.3f} um",
        f"# y offset   {array.y_offset:.3f} um",
        f"# pitch      {array.pitch:.3f} um",
        f"# enclosure  {array.enclosure[0]:.3f} x {array.enclosure[1]:.3f} um",
    ]) + "\n"


def register(subparsers):
    parser = subparsers.add_parser("contacts", help="contact array in a box, as Magic Tcl")
    parser.add_argument("layer", metavar="LAYER",
                        help="Magic contact type (ndiffc, pdiffc, psubdiffcont, "
                             "nsubdiffcont, polycont, viali or mcon)")
    parser.add_argument("--box", nargs=4, type=float, required=True,
                        metavar=("X0", "Y0", "X1", "Y1"), help="box in um")
    parser.set_defaults(func=run)


def run(args):
    array = plan(args.layer, *args.box)
    print(summary(array) + array.tcl(), end="")
    return 0
