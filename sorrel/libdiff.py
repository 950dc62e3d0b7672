# ======================================================================
# libdiff.py  two Liberty files of one cell compared entry by entry
# ======================================================================
# A change to the characterisation benches must not move the figures
# that they measure. This command prints the worst difference of each
# table and of each number outside tables (capacitance, leakage), and
# names every entry that moved past its limit: 0.5 ps for times, 0.5%
# for every other figure.
import math

from sorrel import liberty, paths
from sorrel.errors import SorrelError

TIME_LIMIT = 0.5e-3       # ns
SHARE_LIMIT = 0.005
# tables and attributes whose numbers are times in ns
TIMES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint",
         "max_transition"}
NUMBERS = {"capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value", "area",
           "max_transition", "max_capacitance"}


def label(group):
    """A group's place by its kind, name and the attributes that tell
    groups of one kind apart."""
    parts = [group.kind + (f"({group.name})" if group.name is not None else "")]
    for key in ("related_pin", "timing_type", "when"):
        value = group.value(key)
        if value is not None:
            parts.append(f"{key}={value}")
    return " ".join(parts)


def entries(group, path=()):
    """Every compared figure of a group and its sub-groups, by place:
    {(path, name): (is a time, [numbers])}."""
    found = {}
    here = path + (label(group),)
    for attribute in group.attributes:
        if attribute.key in NUMBERS and not attribute.complex:
            value = attribute.values[0]
            if isinstance(value, float):
                found[(here, attribute.key)] = (attribute.key in TIMES, [value])
    seen = {}
    for child in group.groups:
        if child.attribute("values") is not None and child.attribute("index_1") is not None:
            table = liberty.read_table(child)
            key = (here, child.kind)
            if key in found:
                raise SorrelError(f"{liberty.place(child)}: two {child.kind} tables in one group")
            found[key] = (child.kind in TIMES, [value for row in table.values for value in row])
            continue
        name = label(child)
        seen[name] = seen.get(name, 0) + 1
        tag = () if seen[name] == 1 else (f"#{seen[name]}",)
        found.update(entries(child, here + tag))
    return found


def moved(old, new, time):
    """How far one entry moved, and whether past its limit."""
    change = abs(new - old)
    share = change / abs(old) if old else (0.0 if change == 0 else math.inf)
    limit = TIME_LIMIT if time else SHARE_LIMIT * abs(old)
    return change, share, change > limit


def compare(old_text, new_text, old_name="old", new_name="new"):
    """Lines of the worst difference of each table and figure, and the
    lines of every entry past its limit."""
    # the library group's name holds the corner, so places start below it
    old = {(key[0][1:], key[1]): value for key, value in entries(liberty.parse(old_text, old_name)).items()}
    new = {(key[0][1:], key[1]): value for key, value in entries(liberty.parse(new_text, new_name)).items()}
    if set(old) != set(new):
        only = sorted(set(old) ^ set(new))
        first = only[0]
        raise SorrelError(f"{old_name} and {new_name} differ in their tables: {' / '.join(first[0])} {first[1]} "
                          f"is in one only ({len(only)} in all)")
    report, past = [], []
    for key in sorted(old):
        time, before = old[key]
        after = new[key][1]
        if len(before) != len(after):
            raise SorrelError(f"{' / '.join(key[0])} {key[1]}: {len(before)} entries against {len(after)}")
        worst = None
        for index, (a, b) in enumerate(zip(before, after)):
            change, share, over = moved(a, b, time)
            if worst is None or change > worst[0]:
                worst = (change, share, index)
            if over:
                past.append(f"{' / '.join(key[0])} {key[1]}[{index}]: {a:.6g} to {b:.6g}"
                            + (f" ({1000 * (b - a):+.3f} ps)" if time else f" ({100 * (b - a) / a:+.3f}%)"))
        change, share, index = worst
        size = f"{1000 * change:.3f} ps" if time else f"{change:.3g}"
        report.append(f"{' / '.join(key[0])} {key[1]}: worst {size} ({100 * share:.3f}%) at entry {index}")
    return report, past


def register(subparsers):
    parser = subparsers.add_parser("libdiff", help="compare two Liberty files of one cell entry by entry")
    parser.add_argument("old", help="the committed Liberty file")
    parser.add_argument("new", help="the one just characterised")
    parser.set_defaults(func=run)


def run(args):
    old_text = paths.read_text(args.old, "Liberty file")
    new_text = paths.read_text(args.new, "Liberty file")
    report, past = compare(old_text, new_text, args.old, args.new)
    for line in report:
        print(line)
    print(f"{len(past)} entries moved by more than 0.5 ps (times) or 0.5% (other figures)")
    for line in past:
        print(f"  {line}")
    return 1 if past else 0
