# ======================================================================
# access.py  on-grid met1 access points of the sorrel pins in a block
# ======================================================================
import json
import os
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sorrel import lef, paths, subckt, tools
from sorrel.errors import SorrelError, clip

DUMP_SCRIPT = Path(__file__).resolve().parent / "access_dump.py"
FIXTURE_SCRIPT = paths.ROOT / "block" / "access_fixture.tcl"
LIMITS = paths.ROOT / "signoff" / "sorrel.limits.toml"
SPEC_ROW = "access_min_points"

# mirror of each orientation: the map from the master's frame to the
# placed one, relative to the placed box's lower left (its own inverse)
ORIENTS = {"R0": (False, False), "MX": (False, True), "MY": (True, False), "R180": (True, True)}
DEF_NAMES = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}

# fixture row, widths in sites: tap, dfxtp_1, the cell, inv_1, the
# cell again, dfxtp_1, tap
TAP = ("sky130_fd_sc_hd__tapvpwrvgnd_1", 1)
FLOP = ("sky130_fd_sc_hd__dfxtp_1", 16)
INVERTER = ("sky130_fd_sc_hd__inv_1", 3)
SITE_UM = 0.46
ROW_UM = 2.72
MARGIN_SITES = 10                 # core inset of access_fixture.tcl, 4.6 um
TIMEOUT = 300
SUPPLY_PORTS = {"VGND", "VNB", "VPB", "VPWR"}


# ----------------------------------------------------------------------
# Limit
# ----------------------------------------------------------------------

def required(limits=LIMITS):
    """The least count of the specification's access row."""
    text = paths.read_text(limits, "limits file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SorrelError(f"{paths.shown(limits)} is not TOML: {error}") from None
    for row in table.get("spec", []):
        if row.get("name") == SPEC_ROW:
            value = row.get("min")
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SorrelError(f"{paths.shown(limits)}: row {SPEC_ROW} has no whole min")
            return value
    raise SorrelError(f"{paths.shown(limits)} has no spec row {SPEC_ROW}")


# ----------------------------------------------------------------------
# Dump
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    patterns: tuple   # (origin, count, step) each, database units

    def holds(self, value):
        for origin, count, step in self.patterns:
            offset = value - origin
            if offset >= 0 and offset % step == 0 and offset // step < count:
                return True
        return False


def whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SorrelError(f"{where} is not a whole number")
    return value


def field(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise SorrelError(f"{where} has no {key}")
    value = table[key]
    if not isinstance(value, kind):
        raise SorrelError(f"{where}: {key} is not a {kind.__name__}")
    return value


def rectangle(values, where):
    if not isinstance(values, list) or len(values) != 4:
        raise SorrelError(f"{where} is not a box of four numbers")
    x0, y0, x1, y1 = (whole(value, where) for value in values)
    if x1 < x0 or y1 < y0:
        raise SorrelError(f"{where} has its corners swapped")
    return x0, y0, x1, y1


def pin_shape(values, where):
    if not isinstance(values, list) or len(values) != 5 or not isinstance(values[0], str):
        raise SorrelError(f"{where} is not a layer and four numbers")
    return rectangle(values[1:], where)


def grid(values, where):
    if not isinstance(values, list) or not values:
        raise SorrelError(f"{where} has no track pattern")
    patterns = []
    for pattern in values:
        if not isinstance(pattern, list) or len(pattern) != 3:
            raise SorrelError(f"{where} holds a pattern that is not origin, count and step")
        origin, count, step = (whole(value, where) for value in pattern)
        if count < 1 or step < 1:
            raise SorrelError(f"{where} holds a pattern with no tracks")
        patterns.append((origin, count, step))
    return Grid(tuple(patterns))


def read_dump(path):
    """The JSON that access_dump.py writes, checked field by field."""
    text = paths.read_text(path, "access dump")
    try:
        dump = json.loads(text)
    except json.JSONDecodeError as error:
        raise SorrelError(f"access dump {path} is not JSON (line {error.lineno})") from None
    where = f"access dump {path}"
    if not isinstance(dump, dict):
        raise SorrelError(f"{where} is not a table")
    tracks = field(dump, "tracks", dict, where)
    columns = grid(tracks.get("li1_x"), f"{where}: li1 columns")
    rows = grid(tracks.get("met1_y"), f"{where}: met1 tracks")

    masters = {}
    for name, master in field(dump, "masters", dict, where).items():
        at = f"{where}: master {name}"
        width = whole(field(master, "width", int, at), at)
        height = whole(field(master, "height", int, at), at)
        pins = {}
        for pin, table in field(master, "pins", dict, at).items():
            shapes = [pin_shape(shape, f"{at} pin {pin} shape")
                      for shape in field(table, "shapes", list, f"{at} pin {pin}")]
            if not shapes:
                raise SorrelError(f"{at} pin {pin} has no shape")
            points = []
            for point in field(table, "points", list, f"{at} pin {pin}"):
                if not isinstance(point, list) or len(point) != 3:
                    raise SorrelError(f"{at} pin {pin} holds a point that is not x, y and layer")
                points.append((whole(point[0], at), whole(point[1], at)))
            pins[pin] = (shapes, points)
        masters[name] = (width, height, pins)

    instances = []
    for number, inst in enumerate(field(dump, "instances", list, where)):
        at = f"{where}: instance {number}"
        name = field(inst, "name", str, at)
        master = field(inst, "master", str, at)
        if master not in masters:
            raise SorrelError(f"{at} ({name}) is of master {master}, which the dump does not describe")
        orient = field(inst, "orient", str, at)
        if orient not in ORIENTS:
            raise SorrelError(f"{at} ({name}) has orientation {orient}, which a row cell cannot take")
        location = field(inst, "location", list, at)
        if len(location) != 2:
            raise SorrelError(f"{at} ({name}) has no x and y")
        nets = field(inst, "nets", dict, at)
        if not all(net is None or isinstance(net, str) for net in nets.values()):
            raise SorrelError(f"{at} ({name}) has a net that is not a name")
        instances.append({"name": name, "master": master, "orient": orient,
                          "location": (whole(location[0], at), whole(location[1], at)),
                          "variant": whole(field(inst, "variant", int, at), at), "nets": nets})

    wires = []
    for number, wire in enumerate(field(dump, "wires", list, where)):
        at = f"{where}: wire {number}"
        wires.append((field(wire, "net", str, at), field(wire, "layer", str, at),
                      rectangle(field(wire, "box", list, at), at)))
    return {"columns": columns, "rows": rows, "masters": masters,
            "instances": instances, "wires": wires}


# ----------------------------------------------------------------------
# Count
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PinCount:
    instance: str
    master: str
    orient: str
    pin: str
    count: int
    points: tuple     # counted points, block database units


def placed(point, orient, width, height):
    """A point of the master's frame in the placed frame, or back."""
    flip_x, flip_y = ORIENTS[orient]
    x, y = point
    return (width - x if flip_x else x, height - y if flip_y else y)


def inside(point, shapes):
    x, y = point
    return any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in shapes)


def frames(dump):
    """Access points of each master's pins in the master's own frame, from
    a fixture run that placed each master in one orientation. The router
    keeps every placement variant's points in that variant's placed frame
    and does not say which variant a point belongs to, so one run may hold
    one variant of a master and no more."""
    kinds = {}
    for inst in dump["instances"]:
        kinds.setdefault(inst["master"], set()).add((inst["orient"], inst["variant"]))
    table = {}
    for master, found in sorted(kinds.items()):
        if len(found) != 1:
            raise SorrelError(f"{master} takes {len(found)} placement variants in one run, "
                              f"whose access points cannot be told apart")
        orient = next(iter(found))[0]
        width, height, pins = dump["masters"][master]
        points = {}
        for pin, (shapes, stored) in sorted(pins.items()):
            back = {placed(point, orient, width, height) for point in stored}
            if len(back) != len(stored):
                raise SorrelError(f"{master} pin {pin} holds one access point twice")
            for point in sorted(back):
                if not inside(point, shapes):
                    raise SorrelError(f"{master} pin {pin}: access point {point} lies off the pin "
                                      f"in orientation {DEF_NAMES[orient]}")
            points[pin] = frozenset(back)
        table[(master, orient)] = points
    return table


def agree(dump, table):
    """The block's own access points must be the fixture's, placed in each
    variant that the block's instances take."""
    variants = {}
    for inst in dump["instances"]:
        variants.setdefault(inst["master"], set()).add((inst["orient"], inst["variant"]))
    for master, found in sorted(variants.items()):
        width, height, pins = dump["masters"][master]
        for pin, (_, stored) in sorted(pins.items()):
            expected = []
            for orient, _ in sorted(found):
                if (master, orient) not in table:
                    raise SorrelError(f"no fixture run holds {master} in orientation {DEF_NAMES[orient]}")
                expected += [placed(point, orient, width, height)
                             for point in table[(master, orient)].get(pin, ())]
            if sorted(expected) != sorted(stored):
                raise SorrelError(f"{master} pin {pin}: the block holds {len(stored)} access points "
                                  f"and the fixture runs give {len(expected)} others, so they were "
                                  f"not found alike")


def touches(one, other):
    return one[0] <= other[2] and other[0] <= one[2] and one[1] <= other[3] and other[1] <= one[3]


def placed_box(box, orient, width, height, location):
    corners = [placed(corner, orient, width, height) for corner in (box[:2], box[2:])]
    xs, ys = sorted(x for x, _ in corners), sorted(y for _, y in corners)
    x0, y0 = location
    return x0 + xs[0], y0 + ys[0], x0 + xs[1], y0 + ys[1]


def routed(dump):
    """Every signal pin of every sorrel instance in a routed block is
    reached by a wire of its own net, seen in plan on li1 or met1. A block
    dump without one has lost its wires, and every point would then count
    as clear."""
    if not dump["wires"]:
        raise SorrelError("the block dump holds no li1 or met1 wire, so the block is not routed")
    boxes = {}
    for net, _, box in dump["wires"]:
        boxes.setdefault(net, []).append(box)
    for inst in dump["instances"]:
        width, height, pins = dump["masters"][inst["master"]]
        for pin, (shapes, _) in sorted(pins.items()):
            net = inst["nets"].get(pin)
            if net is None:
                raise SorrelError(f"{inst['name']} pin {pin} is on no net, so the block is not routed")
            spots = [placed_box(shape, inst["orient"], width, height, inst["location"]) for shape in shapes]
            if not any(touches(spot, box) for spot in spots for box in boxes.get(net, ())):
                raise SorrelError(f"{inst['name']} pin {pin}: no wire of net {net} reaches it, "
                                  f"so the block dump has lost its wires")


def covered(point, net, wires):
    x, y = point
    return any(other != net and x0 <= x <= x1 and y0 <= y <= y1
               for other, _, (x0, y0, x1, y1) in wires)


def count_pins(dump, table):
    """Every signal pin of every sorrel instance, with its on-grid access
    points that no other net's wire covers."""
    if not dump["instances"]:
        raise SorrelError("the block holds no sorrel instance, so no pin access is measured")
    counts = []
    for inst in dump["instances"]:
        key = (inst["master"], inst["orient"])
        if key not in table:
            raise SorrelError(f"no fixture run holds {inst['master']} in orientation "
                              f"{DEF_NAMES[inst['orient']]}")
        width, height, pins = dump["masters"][inst["master"]]
        if not pins:
            raise SorrelError(f"master {inst['master']} has no signal pin")
        x0, y0 = inst["location"]
        for pin in sorted(pins):
            net = inst["nets"].get(pin)
            good = []
            for point in sorted(table[key].get(pin, ())):
                px, py = placed(point, inst["orient"], width, height)
                spot = (x0 + px, y0 + py)
                if not (dump["columns"].holds(spot[0]) and dump["rows"].holds(spot[1])):
                    continue
                if covered(spot, net, dump["wires"]):
                    continue
                good.append(spot)
            counts.append(PinCount(inst["name"], inst["master"], inst["orient"], pin,
                                   len(good), tuple(good)))
    return counts


def least(counts):
    if not counts:
        raise SorrelError("no sorrel pin was counted")
    return min(counts, key=lambda item: (item.count, item.instance, item.pin))


def misses(counts, minimum):
    """The pins below the least count, fewest points first."""
    return sorted((item for item in counts if item.count < minimum),
                  key=lambda item: (item.count, item.instance, item.pin))


def report(counts, minimum):
    """The misses, one line each, and the least count last."""
    lines = [f"miss: {item.instance} ({item.master} {DEF_NAMES[item.orient]}) pin "
             f"{item.pin} has {item.count} access points, below {minimum}"
             for item in misses(counts, minimum)]
    worst = least(counts)
    lines.append(f"pins = {len(counts)}")
    lines.append(f"min_points = {worst.count}")
    return lines


# ----------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------

def lef_pins(cell, folder):
    """Signal pins of a cell's LEF with their directions, and its width
    in sites."""
    path = lef.cell_path(cell, folder)
    width, _ = lef.size(path)
    sites = width / SITE_UM
    if abs(sites - round(sites)) > 1e-6:
        raise SorrelError(f"{paths.shown(path)}: width {width:g} um is not whole sites")
    return lef.signal_pins(path), round(sites)


def fixture(cells, folder, orient):
    """The netlist, placement lines and die size in um of one fixture run:
    each cell twice in one row in the orientation given (N, FS, FN or S),
    between kit cells in the same orientation."""
    if orient not in DEF_NAMES.values():
        raise SorrelError(f"orientation {orient} is not one of N, FS, FN and S")
    upper = orient in ("FS", "S")
    instances, nets, placement = [], set(), []
    widest = 0
    for number, cell in enumerate(cells):
        pins, sites = lef_pins(cell, folder)
        row = 2 * number + upper
        prefix = f"{orient}_r{row}"
        order = [(f"{prefix}_tap_left", TAP[1]), (f"{prefix}_flop_left", FLOP[1]),
                 (f"{prefix}_{cell}_a", sites), (f"{prefix}_inverter", INVERTER[1]),
                 (f"{prefix}_{cell}_b", sites), (f"{prefix}_flop_right", FLOP[1]),
                 (f"{prefix}_tap_right", TAP[1])]
        site = 0
        for name, width in order:
            placement.append(f"{name} {row} {site} {orient}")
            site += width
        widest = max(widest, site)

        # left flop, first cell, inverter, second cell, right flop
        clock = f"{prefix}_clk"
        links = {(tag, pin): f"{prefix}_{tag}_{pin}" for tag in "ab" for pin, _ in pins}
        names = [pin for pin, _ in pins]
        output = next((pin for pin, direction in pins if direction == "OUTPUT"), None)
        for tag in "ab":
            if "D" in names:
                links[(tag, "D")] = f"{prefix}_into_{tag}"
            if output:
                links[(tag, output)] = f"{prefix}_out_{tag}"
            if "CLK" in names:
                links[(tag, "CLK")] = clock
        nets |= set(links.values()) | {clock, f"{prefix}_into_a", f"{prefix}_into_b",
                                       f"{prefix}_out_a", f"{prefix}_out_b",
                                       f"{prefix}_left_d", f"{prefix}_right_q"}
        instances.append(f"    {FLOP[0]} {prefix}_flop_left (.CLK({clock}), .D({prefix}_left_d), "
                         f".Q({prefix}_into_a));")
        for tag in "ab":
            ports = ", ".join(f".{pin}({links[(tag, pin)]})" for pin in names)
            instances.append(f"    {cell} {prefix}_{cell}_{tag} ({ports});")
        instances.append(f"    {INVERTER[0]} {prefix}_inverter (.A({prefix}_out_a), .Y({prefix}_into_b));")
        instances.append(f"    {FLOP[0]} {prefix}_flop_right (.CLK({clock}), .D({prefix}_out_b), "
                         f".Q({prefix}_right_q));")
        for side in ("left", "right"):
            instances.append(f"    {TAP[0]} {prefix}_tap_{side} ();")

    lines = [f"// access_fixture.v, orientation {orient}, written by `sorrel access`", "",
             "module access_fixture ();", ""]
    lines += [f"    wire {net};" for net in sorted(nets)]
    lines += [""] + instances + ["", "endmodule", ""]
    width = round((widest + 2 * MARGIN_SITES) * SITE_UM, 2)
    height = round((2 * len(cells) + 2) * ROW_UM, 2)
    return "\n".join(lines), "\n".join(placement) + "\n", (width, height)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def openroad():
    found = shutil.which("openroad")
    if not found:
        raise SorrelError("openroad is not on PATH")
    return found


def platform():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    folder = Path(home) / "platforms" / "sky130hd"
    for name in ("lef/sky130_fd_sc_hd.tlef", "lef/sky130_fd_sc_hd_merged.lef", "make_tracks.tcl"):
        if not (folder / name).is_file():
            raise SorrelError(f"missing {folder / name} (FLOW_HOME={home})")
    return folder


def checked(result, what):
    if result.returncode != 0:
        lines = [line for line in (result.stderr + result.stdout).splitlines()
                 if "Error" in line or "error" in line or line.startswith("access_")]
        detail = clip(lines[-1]) if lines else f"exit {result.returncode}"
        raise SorrelError(f"{what} failed: {detail}")
    return result


def dump(odb, target, cells, timeout=TIMEOUT):
    if not Path(odb).is_file():
        raise SorrelError(f"missing {odb}")
    Path(target).unlink(missing_ok=True)
    command = [openroad(), "-no_init", "-python", "-exit", str(DUMP_SCRIPT), str(odb), str(target), *cells]
    checked(tools.run(command, "openroad -python", timeout), f"access dump of {odb}")
    if not Path(target).is_file():
        raise SorrelError(f"access dump of {odb} wrote no {target}")
    return target


def build_fixture(cells, work, lef_folder, orient, timeout=TIMEOUT):
    """Place one orientation of the fixture, run the router's pin access
    on it and write its dump; returns the dump's path."""
    folder = platform()
    netlist, placement, (width, height) = fixture(cells, lef_folder, orient)
    work.mkdir(parents=True, exist_ok=True)
    odb = work / "fixture.odb"
    odb.unlink(missing_ok=True)
    paths.write_file(work / "fixture.v", netlist)
    paths.write_file(work / "placement.txt", placement)
    lefs = [folder / "lef" / "sky130_fd_sc_hd.tlef", folder / "lef" / "sky130_fd_sc_hd_merged.lef"]
    lefs += [Path(lef_folder).resolve() / f"{cell}.lef" for cell in cells]
    env = dict(os.environ, FIXTURE_LEFS=" ".join(str(lef) for lef in lefs),
               FIXTURE_NETLIST="fixture.v", FIXTURE_PLACEMENT="placement.txt",
               FIXTURE_TRACKS=str(folder / "make_tracks.tcl"), FIXTURE_DIE=f"{width} {height}")
    command = [openroad(), "-no_init", "-exit", str(FIXTURE_SCRIPT)]
    result = checked(tools.run(command, "openroad (access fixture)", timeout, cwd=work, env=env),
                     f"access fixture in {orient}")
    (work / "fixture.out").write_text(result.stdout + result.stderr)
    if not odb.is_file():
        raise SorrelError(f"the access fixture in {orient} wrote no {odb}")
    return dump(odb, work / "access.json", cells, timeout)


def fixture_runs(cells, work, lef_folder):
    """The four orientations, each placed and read in a run of its own."""
    orients = list(DEF_NAMES.values())
    with ThreadPoolExecutor(max_workers=len(orients)) as pool:
        jobs = [pool.submit(build_fixture, cells, work / f"fixture_{orient}", lef_folder, orient)
                for orient in orients]
        dumps = [read_dump(job.result()) for job in jobs]
    table = {}
    for each in dumps:
        table.update(frames(each))
    return dumps, table


def same_ports(dump, netlist):
    """The signal ports of a cell's extracted netlist must be the pins that
    the dump counts for that cell."""
    text = paths.read_text(netlist, "netlist")
    names = [line.split()[1] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise SorrelError(f"{paths.shown(netlist)} holds no subcircuit")
    cell = names[0]
    if cell not in dump["masters"]:
        raise SorrelError(f"{paths.shown(netlist)} is of {cell}, which the block does not hold")
    ports = {port for port in subckt.read(netlist, cell).ports if port not in SUPPLY_PORTS}
    pins = set(dump["masters"][cell][2])
    if ports != pins:
        raise SorrelError(f"{cell}: the netlist's signal ports {sorted(ports)} are not the "
                          f"pins {sorted(pins)} that the block gives")
    return cell


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def register(subparsers):
    parser = subparsers.add_parser("access", help="count the on-grid met1 access points of every sorrel pin")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb", type=Path, help="a routed block")
    source.add_argument("--fixture", action="store_true", help="the placed access fixture alone")
    parser.add_argument("--work", type=Path, default=paths.ROOT / "build" / "access",
                        help="folder for the fixture runs and dumps (default build/access)")
    parser.add_argument("--lef", type=Path, default=paths.ROOT / "lef",
                        help="folder of the cells' LEF (default lef)")
    parser.add_argument("--netlist", type=Path,
                        help="a cell's extracted netlist, whose signal ports must be the pins counted")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when a pin has fewer points than the specification's least")
    parser.set_defaults(func=run)


def run(args):
    minimum = required()
    cells = paths.CELLS
    if args.netlist and args.fixture:
        raise SorrelError("--netlist goes with --odb")
    started = time.monotonic()
    dumps, table = fixture_runs(cells, args.work, args.lef)
    if args.fixture:
        counts = [item for each in dumps for item in count_pins(each, table)]
    else:
        block = read_dump(dump(args.odb, args.work / "block.json", cells))
        routed(block)
        if args.netlist:
            same_ports(block, args.netlist)
        agree(block, table)
        counts = count_pins(block, table)
    for line in report(counts, minimum):
        print(line)
    print(f"access: {time.monotonic() - started:.1f} s", file=sys.stderr)
    short = len(misses(counts, minimum))
    if args.check and short:
        raise SorrelError(f"{short} pins have fewer than {minimum} access points")
    return 0
