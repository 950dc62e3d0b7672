# ======================================================================
# ring.py  contacted tap rings drawn as Magic Tcl
# ======================================================================
from dataclasses import dataclass

from sorrel import contacts
from sorrel import rules as rulebook
from sorrel.contacts import box_tcl, nm, um
from sorrel.errors import SorrelError

IMPLANT = 0.125  # implant beyond the tap, drawn by Magic
WELL = 0.18      # nwell beyond an n tap


@dataclass(frozen=True)
class Tap:
    diffusion: str
    contact: str
    implant: str
    implant_rule: str


TAPS = {
    "p": Tap("psubdiff", "psubdiffcont", "psdm", "psd.5b"),
    "n": Tap("nsubdiff", "nsubdiffcont", "nsdm", "nsd.5b"),
}


@dataclass(frozen=True)
class Ring:
    tap_type: str
    inner: tuple      # x0, y0, x1, y1 in um
    outer: tuple
    strips: list      # four boxes that make up the ring
    arrays: dict      # place name to contacts.Array
    implant: tuple    # layer name, GDS pair, outer box, hole or ()
    well: tuple       # nwell box, or () for a p ring

    def tcl(self):
        tap = TAPS[self.tap_type]
        lines = []
        if self.well:
            lines += [box_tcl(self.well), "paint nwell"]
        for strip in self.strips:
            lines += [box_tcl(strip), f"paint {tap.diffusion}", "paint locali"]
        text = "\n".join(lines) + "\n"
        return text + "".join(array.tcl() for array in self.arrays.values())


def listed(values):
    return " ".join(f"{value:.3f}" for value in values)


def grow(corners, amount):
    x0, y0, x1, y1 = (nm(value) for value in corners)
    step = nm(amount)
    return (um(x0 - step), um(y0 - step), um(x1 + step), um(y1 + step))


# ----------------------------------------------------------------------
# Planning
# ----------------------------------------------------------------------

def plan_ring(x0, y0, x1, y1, width, tap_type="p", rules=None):
    """Tap ring of the given width around the inner box (um)."""
    if tap_type not in TAPS:
        raise SorrelError(f"tap type {tap_type} is neither p nor n")
    rules = rules or rulebook.load()
    tap = TAPS[tap_type]
    for name in (tap.diffusion, tap.contact, "locali", "nwell"):
        rules.magic_type(name)

    # Defaults against their rules. Cuts of neighbouring arrays are at least
    # the two enclosures apart (0.18 um), more than the licon space.
    contacts.check_defaults(tap.contact, rules)
    rulebook.check(rules, tap.implant_rule, IMPLANT, f"{tap.implant} enclosure of tap")
    if tap_type == "n":
        rulebook.check(rules, "diff/tap.10", WELL, "nwell enclosure of n tap")

    # geometry in nm
    left, bottom = contacts.on_grid(x0, "inner x0"), contacts.on_grid(y0, "inner y0")
    right, top = contacts.on_grid(x1, "inner x1"), contacts.on_grid(y1, "inner y1")
    step = contacts.on_grid(width, "ring width")
    if right <= left or top <= bottom or step <= 0:
        raise SorrelError(f"ring around {x0} {y0} {x1} {y1} of width {width} is empty")
    outer_left, outer_bottom = left - step, bottom - step
    outer_right, outer_top = right + step, top + step

    strips = [
        (outer_left, outer_bottom, outer_right, bottom),
        (outer_left, top, outer_right, outer_top),
        (outer_left, bottom, left, top),
        (right, bottom, outer_right, top),
    ]

    # Side arrays keep the larger enclosure at their ends, so each end cut
    # stays licon.2 from the corner array's cuts, whichever way that turns.
    places = {
        "left":        ((outer_left, bottom, left, top), "y"),
        "right":       ((right, bottom, outer_right, top), "y"),
        "bottom":      ((left, outer_bottom, right, bottom), "x"),
        "top":         ((left, top, right, outer_top), "x"),
        "lower left":  ((outer_left, outer_bottom, left, bottom), None),
        "lower right": ((right, outer_bottom, outer_right, bottom), None),
        "upper left":  ((outer_left, top, left, outer_top), None),
        "upper right": ((right, top, outer_right, outer_top), None),
    }
    arrays = {}
    for place, (corners, axis) in places.items():
        try:
            arrays[place] = contacts.plan(tap.contact, *(um(value) for value in corners),
                                          axis=axis, rules=rules)
        except SorrelError as error:
            raise SorrelError(f"{place} of ring: {error}") from None

    outer = tuple(um(value) for value in (outer_left, outer_bottom, outer_right, outer_top))
    inner = tuple(um(value) for value in (left, bottom, right, top))
    hole = grow(inner, -IMPLANT)
    if hole[2] <= hole[0] or hole[3] <= hole[1]:
        hole = ()
    implant = (tap.implant, rules.layers[tap.implant], grow(outer, IMPLANT), hole)
    return Ring(
        tap_type=tap_type,
        inner=inner,
        outer=outer,
        strips=[tuple(um(value) for value in strip) for strip in strips],
        arrays=arrays,
        implant=implant,
        well=grow(outer, WELL) if tap_type == "n" else (),
    )


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def summary(ring):
    tap = TAPS[ring.tap_type]
    name, (layer, datatype), outside, inside = ring.implant
    lines = [
        f"# {ring.tap_type} tap ring around {listed(ring.inner)} um, "
        f"outer {listed(ring.outer)} um",
        f"# {name} ({layer}/{datatype}) is made by Magic from {tap.diffusion}, "
        f"{IMPLANT:.3f} um beyond the tap: {listed(outside)}"
        + (f" less {listed(inside)}" if inside else ""),
    ]
    if ring.well:
        lines.append(f"# nwell {listed(ring.well)} um")
    lines.append("# array         rows  columns  x offset  y offset")
    for place, array in ring.arrays.items():
        lines.append(f"# {place:<12} {array.rows:>5} {array.cols:>8} "
                     f"{array.x_offset:>9.3f} {array.y_offset:>9.3f}")
    return "\n".join(lines) + "\n"


def register(subparsers):
    parser = subparsers.add_parser("ring", help="contacted tap ring, as Magic Tcl")
    parser.add_argument("kind", choices=["tap"], help="ring kind (tap)")
    parser.add_argument("--inner", nargs=2, type=float, required=True,
                        metavar=("W", "H"), help="inner box in um, lower left at 0 0")
    parser.add_argument("--width", type=float, required=True, help="ring width in um")
    parser.add_argument("--type", choices=sorted(TAPS), default="p", help="tap type")
    parser.set_defaults(func=run)


def run(args):
    width, height = args.inner
    ring = plan_ring(0.0, 0.0, width, height, args.width, args.type)
    print(summary(ring) + ring.tcl(), end="")
    return 0
