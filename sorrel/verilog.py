# ======================================================================
# verilog.py  behavioural Verilog model of a flip-flop cell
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


def state(cell):
    """The ff variable, clock pin, data pin, inputs and output of a
    rising-edge D flip-flop."""
    flops = cell.all("ff")
    if len(flops) != 1:
        raise SorrelError(f"{cell.where}: cell {cell.name} has {len(flops)} ff groups, the model needs exactly one")
    for kind in STATE_GROUPS:
        if cell.first(kind) is not None:
            raise SorrelError(f"{cell.first(kind).where}: the model does not support a {kind} group")
    flop = flops[0]
    variable = identifier(flop.name, "ff variable", flop.where)
    for attribute in flop.attributes:
        if attribute.key not in FF_KEYS:
            raise SorrelError(f"{attribute.where}: ff {variable} has {attribute.key}, which the model does not support")
    if flop.groups:
        raise SorrelError(f"{flop.where}: ff {variable} holds a {flop.groups[0].kind} group, which the model does not support")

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

    # clock, data and output function
    clock, data = flop.value("clocked_on"), flop.value("next_state")
    if clock not in inputs:
        raise SorrelError(f"{flop.where}: ff {variable} is clocked on {clock}, and the model supports only "
                          "the rising edge of an input pin")
    if data not in inputs or data == clock:
        raise SorrelError(f"{flop.where}: ff {variable} has next_state {data}, and the model supports only "
                          "an input pin other than the clock")
    unused = [name for name in inputs if name not in (clock, data)]
    if unused:
        raise SorrelError(f"{cell.where}: input {unused[0]} is not used by the ff group")
    function = output.value("function")
    if function != variable:
        raise SorrelError(f"{output.where}: output {output.name} has function {function}, and the model "
                          f"supports only the ff variable {variable}")
    return variable, clock, data, inputs, output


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

def model(cell, lib):
    """Verilog text of the cell from its Liberty file."""
    cell = paths.check_cell(cell)
    libraries = liberty.read_libraries([lib])
    library = next(iter(libraries.values()))
    group = library.first("cell")
    if group.name != cell:
        raise SorrelError(f"{lib} describes cell {group.name}, not {cell}")

    variable, clock, data, inputs, output = state(group)
    data_pin = group.first("pin", data)

    arc = timing(output, clock, "rising_edge", "arcs")
    what = f"the {clock} to {output.name} arc"
    rise, fall = (delay(library, arc, kind, what) for kind in ("cell_rise", "cell_fall"))

    checks = {}
    for kind in ("setup_rising", "hold_rising"):
        check = timing(data_pin, clock, kind, "checks")
        for table in ("rise_constraint", "fall_constraint"):
            checks[kind, table] = largest(check, table, f"the {kind} check of {data}")

    source = paths.shown(lib)
    ns = "{:.4f}".format
    lines = [
        "// " + "=" * 70,
        f"// {cell}.v  behavioural model of a rising-edge D flip-flop",
        "// " + "=" * 70,
        f"// Generated by `sorrel verilog {cell}` from {source}",
        f"// (library {library.name}). It must not be edited by hand.",
        "//",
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
        f"    reg {variable};",
        "    reg notifier;",
        "",
        "    // state",
        f"    always @(posedge {clock})",
        f"        {variable} <= {data};",
        "",
        "    // a failed timing check toggles the notifier and makes the state unknown",
        "    always @(notifier)",
        f"        {variable} <= 1'bx;",
        "",
        f"    assign {output.name} = {variable};",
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
