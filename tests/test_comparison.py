# ======================================================================
# test_comparison.py  figures of doc/comparison.rst against their sources
# ======================================================================
import re

import pytest
from helpers import kit_cut

from sorrel import layout, lef, liberty, paths

CELL = "sosy_dfxmh_1"
SYNC_CELL = "sosy_sync2_1"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT = {"tt": "sky130_fd_sc_hd__tt_025C_1v80", "ss": "sky130_fd_sc_hd__ss_100C_1v60"}
DOC = paths.ROOT / "doc" / "comparison.rst"

SLEWS = {"10 ps": 0, "122.5 ps": 3, "650.7 ps": 5}
LOADS = {"0.5 fF": 0, "3.43 fF": 2, "61.8 fF": 5}
EDGES = {"Q rise": "cell_rise", "Q fall": "cell_fall"}
CONSTRAINTS = {"setup, D rising": ("setup_rising", "rise"), "setup, D falling": ("setup_rising", "fall"),
               "hold, D rising": ("hold_rising", "rise"), "hold, D falling": ("hold_rising", "fall")}


def ours(corner, cell=CELL):
    path = paths.ROOT / "lib" / corner / f"{cell}.lib"
    return liberty.parse(path.read_text(), str(path)).first("cell", cell)


def sync(corner):
    return ours(corner, SYNC_CELL)


def kit(corner):
    library = f"libs.ref/sky130_fd_sc_hd/lib/{KIT[corner]}.lib"
    text = kit_cut(library, f'cell ("{KIT_CELL}")', None)
    return liberty.parse('library ("cut") {\n' + text + "}\n", library).first("cell", KIT_CELL)


def tables():
    """The document's list tables, each as its rows of cell texts, the
    header row first."""
    found, row = [], None
    for line in DOC.read_text().splitlines():
        if line.startswith(".. list-table::"):
            found.append([])
            row = None
        elif line.startswith("   * - "):
            row = [line[7:].strip()]
            found[-1].append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
    return found


def prose():
    """The document's text with its line breaks and runs of spaces as single spaces."""
    return " ".join(DOC.read_text().split())


def rows(cell=CELL):
    """Body rows of the tables of sosy_sync2_1, whose header names it, or
    of all the others."""
    return [row for table in tables() if (SYNC_CELL in " ".join(table[0])) == (cell == SYNC_CELL)
            for row in table[1:]]


def picoseconds(table, i, j):
    return round(table.values[i][j] * 1000, 1)


def at(table, slew, load=None):
    """A table's value at a slew (ns) and load (pF), linear between its
    index points as a timer reads it, and exact on them."""
    def place(index, x):
        i = max(0, min(sum(1 for value in index if value <= x) - 1, len(index) - 2))
        return i, (x - index[i]) / (index[i + 1] - index[i])

    i, across = place(table.index_1, slew)
    if load is None:
        row = table.values[0]
        return row[i] + across * (row[i + 1] - row[i])
    j, up = place(table.index_2, load)
    value = table.values
    return ((1 - across) * (1 - up) * value[i][j] + across * (1 - up) * value[i + 1][j]
            + (1 - across) * up * value[i][j + 1] + across * up * value[i + 1][j + 1])


def clock_to_q(cell, edge):
    return liberty.read_table(cell.first("pin", "Q").first("timing").first(EDGES[edge]))


def check_clock_to_q_rows(name, read):
    checked = 0
    for row in rows(name):
        if len(row) != 5 or row[2] not in EDGES:
            continue
        corner, point, edge, mine, theirs = row
        slew, load = point.split(", ")
        for cell, text in ((read(corner), mine), (kit(corner), theirs)):
            value = at(clock_to_q(cell, edge), liberty.SLEWS[SLEWS[slew]], liberty.LOADS[LOADS[load]])
            assert float(text) == round(value * 1000, 1), row
        checked += 1
    return checked


def test_clock_to_q_rows():
    assert check_clock_to_q_rows(CELL, ours) == 12


def test_sync2_clock_to_q_rows():
    assert check_clock_to_q_rows(SYNC_CELL, sync) == 12


def test_kit_ss_clock_to_q_is_read_between_its_points():
    assert ("the kit's ss figures at the second and third points lie between the points of its table. They are "
            "interpolated in it linearly in slew and load") in prose()
    for edge in EDGES:
        assert clock_to_q(kit("tt"), edge).index_1 == list(liberty.SLEWS)
        assert clock_to_q(kit("tt"), edge).index_2 == list(liberty.LOADS)
        table = clock_to_q(kit("ss"), edge)
        for slew, load in (("122.5 ps", "3.43 fF"), ("650.7 ps", "61.8 fF")):
            assert liberty.SLEWS[SLEWS[slew]] not in table.index_1
            assert liberty.LOADS[LOADS[load]] not in table.index_2


def test_kit_against_sosy_dfxmh_1_in_section_1():
    found = re.search(r"the kit's ss delays are ([0-9.]+) to ([0-9.]+) times those of sosy_dfxmh_1, where its tt "
                      r"delays are ([0-9.]+) to ([0-9.]+) times", prose())
    assert found
    ratios = {"tt": [], "ss": []}
    for row in rows():
        if len(row) == 5 and row[2] in EDGES:
            ratios[row[0]].append(float(row[4]) / float(row[3]))
    expected = [f"{bound(ratios[corner]):.2f}" for corner in ("ss", "tt") for bound in (min, max)]
    assert list(found.groups()) == expected


def test_kit_schematic_run_against_its_tables():
    slew, load = liberty.SLEWS[2], liberty.LOADS[4]
    assert f"At a CLK slew of {slew * 1000:.1f} ps and {load * 1000:.1f} fF it gives" in prose()

    # the ngspice figures come from one run that no test repeats
    found = re.search(r"Q rising and falling at ([0-9.]+) and ([0-9.]+) ps at tt and ([0-9.]+) and ([0-9.]+) ps at "
                      r"ss, ratios of ([0-9.]+) and ([0-9.]+) between the corners", prose())
    assert found
    tt_rise, tt_fall, ss_rise, ss_fall, rise, fall = found.groups()
    assert (rise, fall) == (f"{float(ss_rise) / float(tt_rise):.2f}", f"{float(ss_fall) / float(tt_fall):.2f}")

    found = re.search(r"The kit's tables at the same point give ([0-9.]+) and ([0-9.]+) ps at tt and ([0-9.]+) and "
                      r"([0-9.]+) ps at ss, read as in section 2, a ratio of ([0-9.]+) on both edges", prose())
    assert found
    figures = {(corner, edge): at(clock_to_q(kit(corner), edge), slew, load) * 1000
               for corner in KIT for edge in EDGES}
    assert [float(value) for value in found.groups()[:4]] == [round(figures[corner, edge], 1)
                                                              for corner in KIT for edge in EDGES]
    for edge in EDGES:
        assert found.group(5) == f"{figures['ss', edge] / figures['tt', edge]:.2f}"


def constraint(cell, kind, edge):
    [timing] = [item for item in cell.first("pin", "D").all("timing") if item.value("timing_type") == kind]
    return liberty.read_table(timing.first(f"{edge}_constraint"))


def largest(table, points):
    """The largest of a table read at the points of another, ps."""
    return round(max(at(table, clock, data) for clock in points.index_1 for data in points.index_2) * 1000, 1)


def check_constraint_rows(name, read):
    checked = 0
    for row in rows(name):
        if len(row) != 6 or row[1] not in CONSTRAINTS:
            continue
        corner, constrained, mine, theirs, mine_largest, theirs_largest = row
        kind, edge = CONSTRAINTS[constrained]
        points = constraint(read(corner), kind, edge)
        for cell, first, most in ((read(corner), mine, mine_largest), (kit(corner), theirs, theirs_largest)):
            table = constraint(cell, kind, edge)
            assert float(first) == picoseconds(table, 0, 0), row
            assert float(most) == largest(table, points), row
        assert float(mine_largest) == round(max(max(values) for values in points.values) * 1000, 1), row
        checked += 1
    return checked


def test_constraint_rows():
    assert check_constraint_rows(CELL, ours) == 8


def test_sync2_constraint_rows():
    assert check_constraint_rows(SYNC_CELL, sync) == 8


def test_constraint_slews():
    assert ("sosy_dfxmh_1, which are slews of 10 ps, 0.5 ns and 1.5 ns on each pin. The kit's tt tables have the "
            "same points. Its ss tables are indexed at 10 ps, 2.5 ns and 5 ns") in prose()
    sosy = list(liberty.CONSTRAINT_SLEWS)
    for cell, points in ((ours("tt"), sosy), (ours("ss"), sosy), (sync("tt"), sosy), (sync("ss"), sosy),
                         (kit("tt"), sosy), (kit("ss"), [0.01, 2.5, 5.0])):
        for kind in ("setup_rising", "hold_rising"):
            for edge in ("rise", "fall"):
                table = constraint(cell, kind, edge)
                assert table.index_1 == table.index_2 == points


def test_sync2_middle_setup_follows_both_liberty_files():
    found = re.search(r"500 ps slews on CLK and D, the setup of D rising and falling is ([-0-9.]+) and ([-0-9.]+) ps "
                      r"for sosy_sync2_1 against ([-0-9.]+) and ([-0-9.]+) ps for sosy_dfxmh_1", prose())
    assert found
    figures = [float(value) for value in found.groups()]
    expected = [picoseconds(constraint(cell, "setup_rising", edge), 1, 1)
                for cell in (sync("tt"), ours("tt")) for edge in ("rise", "fall")]
    assert figures == expected


def test_area():
    text = DOC.read_text()
    mine, theirs = (float(value) for value in re.search(r"sosy_dfxmh_1 is ([0-9.]+) um2.*?against\s+([0-9.]+) um2",
                                                          text, re.DOTALL).groups())
    assert mine == pytest.approx(ours("tt").value("area"), abs=5e-4)
    assert theirs == pytest.approx(kit("tt").value("area"), abs=5e-4)


def test_sync2_area():
    found = re.search(r"sosy_sync2_1 is ([0-9.]+) um2 \((\d+) sites\) against 2 x ([0-9.]+) um2 = ([0-9.]+) um2",
                      prose())
    assert found
    mine, sites, theirs, goal = (float(value) for value in found.groups())
    assert mine == pytest.approx(sync("tt").value("area"), abs=5e-4)
    assert theirs == pytest.approx(kit("tt").value("area"), abs=5e-4)
    assert goal == pytest.approx(2 * kit("tt").value("area"), abs=5e-4)
    width, _ = lef.size(lef.cell_path(SYNC_CELL))
    assert sites == round(width * 1000 / layout.SITE)
    assert f"The drawn cell is {sites:.0f} sites ({width:.2f} um)." in prose()


PULSES = {"high": "rise_constraint", "low": "fall_constraint"}


def pulse_width(cell, key):
    [timing] = [item for item in cell.first("pin", "CLK").all("timing")
                if item.value("timing_type") == "min_pulse_width"]
    return liberty.read_table(timing.first(key))


def test_sync2_pulse_width_rows():
    checked = 0
    for row in rows(SYNC_CELL):
        if len(row) != 5 or row[1] not in PULSES:
            continue
        corner, pulse, *figures = row
        for cell, text in zip((sync(corner), ours(corner), kit(corner)), figures):
            table = pulse_width(cell, PULSES[pulse])
            assert table.index_1[0] == 0.01
            assert float(text) == picoseconds(table, 0, 0), row
        checked += 1
    assert checked == 4


def clock_energy(group):
    """rise_power plus fall_power of an internal_power group at a CLK slew
    of 122.5 ps, fJ."""
    total = 0
    for key in ("rise_power", "fall_power"):
        total += at(liberty.read_table(group.first(key)), liberty.SLEWS[SLEWS["122.5 ps"]])
    return total * 1000


def test_sync2_clock_energy_rows():
    checked = 0
    for row in rows(SYNC_CELL):
        if len(row) != 4 or row[0] not in KIT:
            continue
        corner, steady, reference, first_stage = row
        groups = {group.value("when"): group for group in sync(corner).first("pin", "CLK").all("internal_power")}
        assert float(steady) == round(clock_energy(groups["D&Q"]), 1), row
        assert float(first_stage) == round(clock_energy(groups["D&!Q"]), 1), row

        # the kit states one CLK group, with no condition
        [group] = kit(corner).first("pin", "CLK").all("internal_power")
        assert group.value("when") is None
        assert float(reference) == round(2 * clock_energy(group), 1), row
        checked += 1
    assert checked == 2

    # the kit's ss points either side of 122.5 ps
    index = liberty.read_table(kit("ss").first("pin", "CLK").first("internal_power").first("rise_power")).index_1
    below = max(value for value in index if value < 0.1225)
    above = min(value for value in index if value > 0.1225)
    assert f"between the kit's points of {below * 1000:.1f} and {above * 1000:.1f} ps" in prose()


RC_POINTS = {"122.5 ps, 3.43 fF": (3, 2), "650.7 ps, 61.8 fF": (5, 5)}


def test_wire_resistance_rows_follow_the_committed_liberty():
    checked = 0
    for row in rows():
        if len(row) != 5 or not row[4].endswith("%"):
            continue
        corner, figure, before, after, change = row
        cell = ours(corner)
        if figure.startswith("CLK to Q"):
            _, edge, point = figure.split(", ", 2)
            table = liberty.read_table(cell.first("pin", "Q").first("timing").first(EDGES[edge]))
            assert float(after) == picoseconds(table, *RC_POINTS[point]), row
        elif figure.startswith("setup"):
            table = constraint(cell, "setup_rising", "rise" if "rising" in figure else "fall")
            assert float(after) == picoseconds(table, 0, 0), row
        else:
            assert float(after) == picoseconds(pulse_width(cell, "fall_constraint"), 0, 0), row
        assert change == f"{100 * (float(after) - float(before)) / float(before):+.1f}%", row
        checked += 1
    assert checked == 14
