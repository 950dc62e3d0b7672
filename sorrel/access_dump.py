# ======================================================================
# access_dump.py  pin access points of a block, written as JSON
# ======================================================================
# Runs under `openroad -python`, which is the tools' Python 3.13 and not
# the project's environment, so it uses the standard library and odb
# alone and leaves every judgement to sorrel.access.
#
#   openroad -python -exit access_dump.py BLOCK.odb OUT.json MASTER ...

import json
import sys

import odb
from openroad import Design, Tech

SUPPLY = {"POWER", "GROUND"}
WIRE_LAYERS = {"li1", "met1"}


def fail(message):
    print(f"access_dump: {message}", file=sys.stderr)
    sys.exit(1)


def box(shape):
    return [shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()]


# ----------------------------------------------------------------------
# Track grid
# ----------------------------------------------------------------------
def patterns(grid, axis):
    if axis == "x":
        return [list(grid.getGridPatternX(i)) for i in range(grid.getNumGridPatternsX())]
    return [list(grid.getGridPatternY(i)) for i in range(grid.getNumGridPatternsY())]


def tracks(block):
    found = {}
    for grid in block.getTrackGrids():
        found[grid.getTechLayer().getName()] = grid
    for layer in ("li1", "met1"):
        if layer not in found:
            fail(f"the block has no {layer} track grid")
    return {"li1_x": patterns(found["li1"], "x"), "met1_y": patterns(found["met1"], "y")}


# ----------------------------------------------------------------------
# Masters and their access points
# ----------------------------------------------------------------------
def masters(block, names):
    points = {}
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            continue
        term = pin.getMTerm()
        master = term.getMaster().getName()
        if master in names:
            x, y = point.getPoint()
            points.setdefault((master, term.getName()), []).append(
                [x, y, point.getLayer().getName()])

    table = {}
    for name in names:
        master = block.getDb().findMaster(name)
        if master is None:
            continue
        pins = {}
        for term in master.getMTerms():
            if term.getSigType() in SUPPLY:
                continue
            shapes = []
            for pin in term.getMPins():
                for geometry in pin.getGeometry():
                    shapes.append([geometry.getTechLayer().getName()] + box(geometry))
            pins[term.getName()] = {"shapes": shapes,
                                    "points": points.get((name, term.getName()), [])}
        table[name] = {"width": master.getWidth(), "height": master.getHeight(), "pins": pins}
    return table


def instances(block, names):
    found = []
    for inst in block.getInsts():
        master = inst.getMaster().getName()
        if master not in names:
            continue
        nets = {}
        for term in inst.getITerms():
            if term.getSigType() in SUPPLY:
                continue
            net = term.getNet()
            nets[term.getMTerm().getName()] = net.getName() if net else None
        x, y = inst.getLocation()
        found.append({"name": inst.getName(), "master": master,
                      "orient": inst.getOrient(), "location": [x, y],
                      "variant": inst.getPinAccessIdx(), "nets": nets})
    return found


# ----------------------------------------------------------------------
# Wires on li1 and met1
# ----------------------------------------------------------------------
def via_boxes(shape, wanted):
    via = shape.getTechVia() or shape.getVia()
    bounds = shape.getBox()
    centre_x = (bounds.xMin() + bounds.xMax()) // 2
    centre_y = (bounds.yMin() + bounds.yMax()) // 2
    result = []
    whole = via.getBBox()
    offset_x = centre_x - (whole.xMin() + whole.xMax()) // 2
    offset_y = centre_y - (whole.yMin() + whole.yMax()) // 2
    for part in via.getBoxes():
        layer = part.getTechLayer()
        if layer is not None and layer.getName() in wanted:
            result.append((layer.getName(), [part.xMin() + offset_x, part.yMin() + offset_y,
                                             part.xMax() + offset_x, part.yMax() + offset_y]))
    return result


def wires(block):
    found = []
    for net in block.getNets():
        name = net.getName()
        wire = net.getWire()
        if wire is not None:
            paths = odb.dbWirePathItr()
            paths.begin(wire)
            path = odb.dbWirePath()
            while paths.getNextPath(path):
                piece = odb.dbWirePathShape()
                while paths.getNextShape(piece):
                    shape = piece.shape
                    if shape.isVia():
                        for layer, bounds in via_boxes(shape, WIRE_LAYERS):
                            found.append({"net": name, "layer": layer, "box": bounds})
                    elif shape.getTechLayer().getName() in WIRE_LAYERS:
                        found.append({"net": name, "layer": shape.getTechLayer().getName(),
                                      "box": box(shape)})
        for special in net.getSWires():
            for shape in special.getWires():
                if shape.isVia():
                    continue
                layer = shape.getTechLayer()
                if layer is not None and layer.getName() in WIRE_LAYERS:
                    found.append({"net": name, "layer": layer.getName(), "box": box(shape)})
    return found


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv):
    if len(argv) < 3:
        fail("usage: access_dump.py BLOCK.odb OUT.json MASTER ...")
    source, target, names = argv[0], argv[1], set(argv[2:])
    # the Tech must outlive the Design, or readDb crashes
    tech = Tech()
    design = Design(tech)
    design.readDb(source)
    block = design.getBlock()
    if block is None:
        fail(f"{source} holds no block")
    dump = {"odb": source, "dbu": block.getDbUnitsPerMicron(),
            "tracks": tracks(block), "masters": masters(block, names),
            "instances": instances(block, names), "wires": wires(block)}
    with open(target, "w", encoding="utf-8") as handle:
        json.dump(dump, handle, indent=1)


main(sys.argv[1:])
