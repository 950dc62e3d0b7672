# ======================================================================
# contacts.py  contact arrays drawn as Magic Tcl
# ======================================================================
import math
from dataclasses import dataclass, replace

from sorrel import rules as rulebook
from sorrel.errors import SorrelError

GRID = 5                    # nm
LI1_ENCLOSURE = 0.08        # um of li1 beyond a licon array, along one axis (li.5)
EXTENT_LIMIT = 100.0        # um, the longest side of one array's box
COORDINATE_LIMIT = 10000.0  # um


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
    minor_what: str = "enclosure"


# ----------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------

CUTS = {
    "licon": Cut(0.17, 0.17, "licon.1", "", "licon.2"),
    "mcon":  Cut(0.17, 0.19, "ct.1_a", "ct.1_b", "ct.2"),
}

# Neither rule file asks for tap around a tap cut across its licon.7 axis.
# The 0.06 um kept there lets a diffusion butt the tap (licon.5b).
BUTTING = "space to butting diffusion"
CONTACTS = {
    "ndiffc":       Contact("licon", 0.06, 0.06, "licon.5c", "licon.5a"),
    "pdiffc":       Contact("licon", 0.06, 0.06, "licon.5c", "licon.5a"),
    "psubdiffcont": Contact("licon", 0.12, 0.06, "licon.7",  "licon.5b", BUTTING),
    "nsubdiffcont": Contact("licon", 0.12, 0.06, "licon.7",  "licon.5b", BUTTING),
    "polycont":     Contact("licon", 0.08, 0.05, "licon.8a", "licon.8"),
    "viali":        Contact("mcon",  0.09, 0.09, "m1.5",     "791_m1.4"),
}

# licon takes its Magic contact type from the layer under it
UNDER_LICON = {
    "ndiff":    "ndiffc",
    "pdiff":    "pdiffc",
    "psubdiff": "psubdiffcont",
    "nsubdiff": "nsubdiffcont",
    "poly":     "polycont",
}
DEFAULT_UNDER = "ndiff"
CUT_NAMES = ["licon", "mcon", *CONTACTS]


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
    li1: tuple = ()   # li1 box over a licon array, um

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
        if self.li1:
            lines += [box_tcl(self.li1), "paint locali"]
        return "\n".join(lines) + "\n"


def box_tcl(corners):
    return "box " + " ".join(f"{value:.3f}um" for value in corners)


def nm(value):
    return int(round(value * 1000))


def um(value):
    return round(value / 1000, 3)


def on_grid(value, what):
    if not math.isfinite(value):
        raise SorrelError(f"{what} {value} is not a finite number")
    if abs(value) > COORDINATE_LIMIT:
        raise SorrelError(f"{what} {value:g} um is beyond {COORDINATE_LIMIT:g} um")
    exact = value * 1000
    if abs(exact - round(exact / GRID) * GRID) > 1e-3:
        raise SorrelError(f"{what} {value} um is off the {GRID} nm grid")
    return nm(value)


# ----------------------------------------------------------------------
# Rule checks
# ----------------------------------------------------------------------

def contact_type(layer, rules, under=None):
    if layer == "licon":
        under = under or DEFAULT_UNDER
        name = UNDER_LICON.get(rules.types.get(under))
        if name is None:
            raise SorrelError(f"licon cannot sit on {under}; the layers under licon are "
                              f"{', '.join(UNDER_LICON)}")
        return name
    if under is not None:
        raise SorrelError(f"a layer under the cut is chosen for licon only, not for {layer}")
    name = rules.types.get(layer)
    if name not in CONTACTS:
        raise SorrelError(f"{layer} is not a cut layer that sorrel draws; "
                          f"the names are {', '.join(CUT_NAMES)}")
    return name


def check_defaults(name, rules, enclosure=None):
    contact = CONTACTS[name]
    cut = CUTS[contact.cut]
    rulebook.check(rules, cut.least, cut.size, f"{contact.cut} size")
    if cut.greatest:
        rulebook.check(rules, cut.greatest, cut.size, f"{contact.cut} size", at_most=True)
    rulebook.check(rules, cut.space_rule, cut.space, f"{contact.cut} space")
    if contact.cut == "licon":
        rulebook.check(rules, "li.5", LI1_ENCLOSURE, "li1 enclosure of licon")

    major, minor = (max(enclosure), min(enclosure)) if enclosure else (contact.major, contact.minor)
    rulebook.check(rules, contact.major_rule, major, f"{name} enclosure")
    rulebook.check(rules, contact.minor_rule, minor, f"{name} {contact.minor_what}")


# ----------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------

def count(extent, size, space, enclosure):
    """Cuts along one axis, all in nm."""
    cuts = -(-extent // (size + space))
    while cuts > 0 and extent - cuts * size - (cuts - 1) * space < 2 * enclosure:
        cuts -= 1
    return cuts


def shortfall(width, height, size, enclosure):
    """How much the box lacks for one cut, summed over both axes, nm."""
    return sum(max(0, size + 2 * nm(margin) - extent)
               for extent, margin in zip((width, height), enclosure))


def offset(extent, cuts, size, space):
    # Centre, then snap down to the grid. The far margin takes the odd 5 nm.
    slack = extent - cuts * size - (cuts - 1) * space
    return slack // (2 * GRID) * GRID


def plan(layer, x0, y0, x1, y1, axis=None, enclosure=None, rules=None, under=None):
    """Contact array of LAYER centred in the box. axis names the axis that
    takes the larger enclosure; without it the one giving more cuts is used."""
    rules = rules or rulebook.load()
    name = contact_type(layer, rules, under)
    contact = CONTACTS[name]
    cut = CUTS[contact.cut]
    check_defaults(name, rules, enclosure)

    # box in nm
    left, bottom = on_grid(x0, "box x0"), on_grid(y0, "box y0")
    right, top = on_grid(x1, "box x1"), on_grid(y1, "box y1")
    if right <= left or top <= bottom:
        raise SorrelError(f"box {x0} {y0} {x1} {y1} is empty")
    width, height = right - left, top - bottom
    if max(width, height) > nm(EXTENT_LIMIT):
        raise SorrelError(f"box side {um(max(width, height)):.3f} um is over the "
                          f"{EXTENT_LIMIT:g} um that one array may span")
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
        chosen = min(choices, key=lambda choice: shortfall(width, height, size, choice))
        need = [f"{um(size + 2 * nm(value)):.3f}" for value in chosen]
        raise SorrelError(f"{name} box {um(width):.3f} x {um(height):.3f} um holds no cut "
                          f"(one cut needs {need[0]} x {need[1]} um)")

    array = Array(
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
    if contact.cut == "licon":
        array = replace(array, li1=li1_box(array))
    return array


def li1_box(array):
    # li.5 asks its 0.08 um on one of two adjacent edges only, so li1 runs
    # past the cuts along the axis of the larger enclosure and is flush along
    # the other, as the kit's cells draw it. Inside a tap ring it then stays
    # within the tap, and the li1 of neighbouring arrays leaves no notch.
    x0, y0, x1, y1 = array.bounds()
    grow = nm(LI1_ENCLOSURE)
    if array.enclosure[0] > array.enclosure[1]:
        return (um(nm(x0) - grow), y0, um(nm(x1) + grow), y1)
    return (x0, um(nm(y0) - grow), x1, um(nm(y1) + grow))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def summary(array):
    box = " ".join(f"{value:.3f}" for value in array.box)
    lines = [
        f"# {array.layer} array in box {box} um",
        f"# rows       {array.rows}",
        f"# columns    {array.cols}",
        f"# x offset   {array.x_offset:.3f} um",
        f"# y offset   {array.y_offset:.3f} um",
        f"# pitch      {array.pitch:.3f} um",
        f"# enclosure  {array.enclosure[0]:.3f} x {array.enclosure[1]:.3f} um",
    ]
    if array.li1:
        lines.append(f"# li1        {' '.join(f'{value:.3f}' for value in array.li1)} um")
    return "\n".join(lines) + "\n"


def register(subparsers):
    parser = subparsers.add_parser("contacts", help="contact array in a box, as Magic Tcl")
    parser.add_argument("layer", metavar="LAYER",
                        help="cut layer: licon or mcon, or a Magic contact type "
                             "(ndiffc, pdiffc, psubdiffcont, nsubdiffcont, polycont, viali)")
    parser.add_argument("--on", metavar="LAYER", dest="under",
                        help=f"layer under a licon array: {', '.join(UNDER_LICON)} "
                             f"or a Magic alias such as ptap (default {DEFAULT_UNDER})")
    parser.add_argument("--box", nargs=4, type=float, required=True,
                        metavar=("X0", "Y0", "X1", "Y1"), help="box in um")
    parser.set_defaults(func=run)


def run(args):
    array = plan(args.layer, *args.box, under=args.under)
    print(summary(array) + array.tcl(), end="")
    return 0
