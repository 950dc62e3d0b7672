# ======================================================================
# verilog.py  behavioural Verilog model of a flip-flop or synchroniser
# ======================================================================
import math
import re
from pathlib import Path

from sorrel import liberty, paths
from sorrel.errors import SorrelError

SLEW = liberty.SLEWS[3]     # ns, input slew of the path delays
LOAD = liberty.LOADS[2]     # pF, output load of the path delays
TOLERANCE = 1e-6            # relative, on table indices

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
FF_KEYS = ("clocked_on", "next_state")
STATE_GROUPS = ("ff_bank", "latch", "latch_bank", "statetable")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
NUMBERS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


def register(subparsers):
    parser = subparsers.add_parser("verilog", help="write a cell's behavioural Verilog model from its Liberty")
    parser.add_argument("cell")
    parser.add_argument("--lib", metavar="FILE", type=Path, help="typical Liberty (default lib/tt/CELL.lib)")
    parser.add_argument("--out", metavar="DIR", type=Path, help="output folder (default build/verilog)")
    parser.set_defaults(func=run)


# ----------------------------------------------------------------------
# State
# ----------------------------------------------------------------------

def identifier(name, what, where):
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise SorrelError(f"{where}: {what} '{name}' is not a Verilog identifier")
    return name


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def check_flop(flop, count):
    variable = identifier(flop.name, "ff variable", flop.where)
    keys = [attribute.key for attribute in flop.attributes]
    for attribute in flop.attributes:
        if attribute.key not in FF_KEYS:
            raise SorrelError(f"{attribute.where}: ff {variable} has {attribute.key}, which the model does not support")
        if keys.count(attribute.key) > 1:
            raise SorrelError(f"{attribute.where}: ff {variable} has {attribute.key} more than once")
    if flop.groups:
        raise SorrelError(f"{flop.where}: ff {variable} holds a {flop.groups[0].kind} group, which the model does not support")
    every = "the ff group" if count == 1 else f"each of the {count} ff groups"
    for key in FF_KEYS:
        if key not in keys:
            raise SorrelError(f"{flop.where}: ff {variable} has no {key}, and {every} needs clocked_on and next_state")


def chain(flops, inputs, output):
    """Stage variables in order from the data pin to the output, the clock
    and the data pin. The graph of next_state references is checked whole,
    so that each fault is named rather than reported as a broken chain."""
    single = len(flops) == 1
    source = {flop.name: flop.value("next_state") for flop in flops}
    found = {flop.name: flop for flop in flops}

    # names
    declared = {}
    for flop in flops:
        for name in flop.arguments:
            if name in declared:
                raise SorrelError(f"{flop.where}: ff group {flop.name} repeats variable {name}, "
                                  f"declared at {declared[name]}")
            declared[name] = flop.where
        if flop.name in inputs or flop.name == output.name:
            raise SorrelError(f"{flop.where}: ff variable {flop.name} is also the name of a pin")
        if flop.name == "notifier":
            raise SorrelError(f"{flop.where}: ff variable notifier would clash with the model's notifier register")

    # one clock
    first = flops[0]
    clock = first.value("clocked_on")
    for flop in flops[1:]:
        if flop.value("clocked_on") != clock:
            raise SorrelError(f"{flop.where}: ff {flop.name} is clocked on {flop.value('clocked_on')} and "
                              f"ff {first.name} on {clock}, and the model needs one clock for every stage")
    if clock not in inputs:
        raise SorrelError(f"{first.where}: ff {first.name} is clocked on {clock}, and the model supports only "
                          "the rising edge of an input pin")

    # next states
    for flop in flops:
        read = source[flop.name]
        if read in found or (read in inputs and read != clock):
            continue
        if single:
            raise SorrelError(f"{flop.where}: ff {flop.name} has next_state {read}, and the model supports only "
                              "an input pin other than the clock")
        raise SorrelError(f"{flop.where}: ff {flop.name} has next_state {read}, which is neither a data input "
                          "nor the variable of another stage")

    # cycles
    for flop in flops:
        path = [flop.name]
        while source[path[-1]] in found and source[path[-1]] not in path:
            path.append(source[path[-1]])
        if source[path[-1]] == flop.name:
            if len(path) == 1:
                raise SorrelError(f"{flop.where}: ff {flop.name} reads itself, and the model supports only a chain "
                                  "from a data input")
            raise SorrelError(f"{flop.where}: ffs {listed(path)} read each other in a cycle, and the model supports "
                              "only a chain from a data input")

    # branches
    readers = {}
    for flop in flops:
        readers.setdefault(source[flop.name], []).append(flop.name)
    for flop in flops:
        names = readers.get(flop.name, [])
        if len(names) > 1:
            every = "both" if len(names) == 2 else "all"
            raise SorrelError(f"{found[names[1]].where}: ffs {listed(names)} {every} read ff {flop.name}, "
                              "and the model supports only a chain without branches")

    # output and unread stages
    function = output.value("function")
    ends = [flop for flop in flops if flop.name not in readers]
    if function not in found:
        if single:
            wanted = f"the ff variable {first.name}"
        elif len(ends) == 1:
            wanted = f"the last stage {ends[0].name}"
        else:
            wanted = "the variable of the last stage"
        raise SorrelError(f"{output.where}: output {output.name} has function {function}, and the model "
                          f"supports only {wanted}")
    for flop in ends:
        if flop.name != function:
            raise SorrelError(f"{flop.where}: no stage reads ff {flop.name}, and it is not the function of output "
                              f"{output.name} ({function}), which must be the last stage")

    # stage order
    stages = [function]
    while source[stages[0]] in found:
        stages.insert(0, source[stages[0]])
    return stages, clock, source[stages[0]]


def state(cell):
    """The stage variables in order, clock pin, data pin, inputs and output
    of a rising-edge D flip-flop or of a chain of them."""
    flops = cell.all("ff")
    if not flops:
        raise SorrelError(f"{cell.where}: cell {cell.name} has no ff group, the model needs at least one")
    for kind in STATE_GROUPS:
        if cell.first(kind) is not None:
            raise SorrelError(f"{cell.first(kind).where}: the model does not support a {kind} group")
    for flop in flops:
        check_flop(flop, len(flops))

    # pins
    inputs, outputs = [], []
    for pin in cell.all("pin"):
        name = identifier(pin.name, "pin", pin.where)
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(name)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise SorrelError(f"{pin.where}: pin {name} has direction {direction}, which the model does not support")
    if cell.first("bus") is not None or cell.first("bundle") is not None:
        raise SorrelError(f"{cell.where}: the model does not support buses or bundles")
    if len(outputs) != 1:
        raise SorrelError(f"{cell.where}: cell {cell.name} has {len(outputs)} output pins, the model needs exactly one")
    output = outputs[0]

    # clock, data and stages
    stages, clock, data = chain(flops, inputs, output)
    unused = [name for name in inputs if name not in (clock, data)]
    if unused:
        groups = "ff group" if len(flops) == 1 else "ff groups"
        raise SorrelError(f"{cell.where}: input {unused[0]} is not used by the {groups}")
    return stages, clock, data, inputs, output


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

def timing(pin, clock, kind, what):
    found = [group for group in pin.all("timing")
             if group.value("related_pin") == clock and group.value("timing_type") == kind]
    if len(found) != 1:
        count = "no" if not found else len(found)
        raise SorrelError(f"{pin.where}: pin {pin.name} has {count} {kind} {what} from {clock}, the model needs exactly one")
    return found[0]


def table_of(group, kind, what):
    table = group.first(kind)
    if table is None:
        raise SorrelError(f"{group.where}: {what} has no {kind} table")
    return table


def position(index, value, unit, table):
    """The one index entry at value. The model is not interpolated, so a
    table that lacks the point fails."""
    found = [count for count, entry in enumerate(index) if math.isclose(entry, value, rel_tol=TOLERANCE)]
    if len(found) != 1:
        raise SorrelError(f"{table.where}: {table.kind} has {'no' if not found else len(found)} "
                          f"index entries at {value:g} {unit}, the model needs exactly one")
    return found[0]


def delay(library, arc, kind, what):
    """The table entry at the stated slew and load."""
    table = table_of(arc, kind, what)
    template = library.first("lu_table_template", table.name)
    if template is None:
        raise SorrelError(f"{table.where}: {kind} uses template {table.name}, which the library does not define")
    variables = (template.value("variable_1"), template.value("variable_2"))
    index_1, index_2, rows = liberty.read_table(table)
    if variables == (SLEW_VARIABLE, LOAD_VARIABLE) and index_2 is not None:
        return rows[position(index_1, SLEW, "ns", table)][position(index_2, LOAD, "pF", table)]
    if variables == (LOAD_VARIABLE, SLEW_VARIABLE) and index_2 is not None:
        return rows[position(index_1, LOAD, "pF", table)][position(index_2, SLEW, "ns", table)]
    raise SorrelError(f"{table.where}: {kind} template {table.name} is not indexed by input slew and output load")


def largest(check, kind, what):
    """The largest entry of a constraint table, which keeps the model
    pessimistic."""
    rows = liberty.read_table(table_of(check, kind, what)).values
    return max(value for row in rows for value in row)


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def spelled(count):
    return NUMBERS.get(count, str(count))


def behaviour(stages, clock, data, output):
    """Title, header notes and always blocks of a flip-flop or of a chain."""
    if len(stages) == 1:
        variable = stages[0]
        blocks = [
            "    // state",
            f"    always @(posedge {clock})",
            f"        {variable} <= {data};",
            "",
            "    // a failed timing check toggles the notifier and makes the state unknown",
            "    always @(notifier)",
            f"        {variable} <= 1'bx;",
        ]
        return "a rising-edge D flip-flop", [], blocks

    count = spelled(len(stages))
    notes = [
        f"// {output.name} follows {data} {count} rising edges of {clock} later, one stage per edge.",
        "//",
    ]
    blocks = []
    for number, (variable, read) in enumerate(zip(stages, [data] + stages[:-1]), 1):
        blocks += [
            f"    // stage {number}",
            f"    always @(posedge {clock})",
            f"        {variable} <= {read};",
            "",
        ]
    blocks += [
        f"    // The checks of {data} belong to stage 1, so a failed check makes only {stages[0]}",
        "    // unknown. The unknown then moves down the chain, one stage per edge.",
        "    always @(notifier)",
        f"        {stages[0]} <= 1'bx;",
    ]
    return f"a {count}-stage synchroniser", notes, blocks


def model(cell, lib):
    """Verilog text of the cell from its Liberty file."""
    cell = paths.check_cell(cell)
    libraries = liberty.read_libraries([lib])
    library = next(iter(libraries.values()))
    group = library.first("cell")
    if group.name != cell:
        raise SorrelError(f"{lib} describes cell {group.name}, not {cell}")

    stages, clock, data, inputs, output = state(group)
    data_pin = group.first("pin", data)

    arc = timing(output, clock, "rising_edge", "arcs")
    what = f"the {clock} to {output.name} arc"
    rise, fall = (delay(library, arc, kind, what) for kind in ("cell_rise", "cell_fall"))

    checks = {}
    for kind in ("setup_rising", "hold_rising"):
        check = timing(data_pin, clock, kind, "checks")
        for table in ("rise_constraint", "fall_constraint"):
            checks[kind, table] = largest(check, table, f"the {kind} check of {data}")

    title, notes, blocks = behaviour(stages, clock, data, output)
    source = paths.shown(lib)
    ns = "{:.4f}".format
    lines = [
        "// " + "=" * 70,
        f"// {cell}.v  behavioural model of {title}",
        "// " + "=" * 70,
        f"// Generated by `sorrel verilog {cell}` from {source}",
        f"// (library {library.name}). It must not be edited by hand.",
        "//",
        *notes,
        f"// The {clock} to {output.name} delays are the cell_rise and cell_fall entries at an input",
        f"// slew of {SLEW:g} ns and a load of {LOAD:g} pF, without interpolation.",
        "// Setup and hold are the largest entries of their tables, so the model is",
        "// never optimistic.",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {cell} (",
        *(f"    input  wire {name}," for name in inputs),
        "`ifdef USE_POWER_PINS",
        *(f"    inout  wire {name}," for name in POWER_PINS),
        "`endif",
        f"    output wire {output.name}",
        ");",
        "",
        *(f"    reg {variable};" for variable in stages),
        "    reg notifier;",
        "",
        *blocks,
        "",
        f"    assign {output.name} = {stages[-1]};",
        "",
        "    specify",
        f"        (posedge {clock} => ({output.name} +: {data})) = ({ns(rise)}, {ns(fall)});",
        f"        $setuphold(posedge {clock}, posedge {data}, {ns(checks['setup_rising', 'rise_constraint'])}, "
        f"{ns(checks['hold_rising', 'rise_constraint'])}, notifier);",
        f"        $setuphold(posedge {clock}, negedge {data}, {ns(checks['setup_rising', 'fall_constraint'])}, "
        f"{ns(checks['hold_rising', 'fall_constraint'])}, notifier);",
        "    endspecify",
        "",
        "endmodule",
        "",
        "`default_nettype wire",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def write(cell, lib, out):
    """Write out/CELL.v once the whole Liberty has been read, and return its path."""
    return paths.write_file(Path(out) / f"{cell}.v", model(cell, lib))


def run(args):
    lib = args.lib if args.lib is not None else paths.ROOT / "lib" / "tt" / f"{args.cell}.lib"
    out = args.out if args.out is not None else paths.ROOT / "build" / "verilog"
    target = write(args.cell, lib, out)
    print(f"wrote {paths.shown(target)}")
    return 0
