# ======================================================================
# test_comparison.py  figures of doc/comparison.rst against their sources
# ======================================================================
import re

import pytest
from helpers import kit_cut

from sorrel import liberty, paths

CELL = "sosy_dfxmh_1"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT = {"tt": "sky130_fd_sc_hd__tt_025C_1v80", "ss": "sky130_fd_sc_hd__ss_100C_1v60"}
DOC = paths.ROOT / "doc" / "comparison.rst"

SLEWS = {"10 ps": 0, "122.5 ps": 3, "650.7 ps": 5}
LOADS = {"0.5 fF": 0, "3.43 fF": 2, "61.8 fF": 5}
EDGES = {"Q rise": "cell_rise", "Q fall": "cell_fall"}
CONSTRAINTS = {"setup, D rising": ("setup_rising", "rise"), "setup, D falling": ("setup_rising", "fall"),
               "hold, D rising": ("hold_rising", "rise"), "hold, D falling": ("hold_rising", "fall")}


def ours(corner):
    path = paths.ROOT / "lib" / corner / f"{CELL}.lib"
    return liberty.parse(path.read_text(), str(path)).first("cell", CELL)


def kit(corner):
    library = f"libs.ref/sky130_fd_sc_hd/lib/{KIT[corner]}.lib"
    text = kit_cut(library, f'cell ("{KIT_CELL}")', None)
    return liberty.parse('library ("cut") {\n' + text + "}\n", library).first("cell", KIT_CELL)


def rows():
    """Rows of the document's list tables, as lists of cell texts."""
    found, row = [], None
    for line in DOC.read_text().splitlines():
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            found.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
    return found


def picoseconds(table, i, j):
    return round(table.values[i][j] * 1000, 1)


def test_clock_to_q_rows():
    checked = 0
    for row in rows():
        if len(row) != 5 or row[2] not in EDGES:
            continue
        corner, point, edge, mine, theirs = row
        slew, load = point.split(", ")
        for cell, text in ((ours(corner), mine), (kit(corner), theirs)):
            timing = cell.first("pin", "Q").first("timing")
            table = liberty.read_table(timing.first(EDGES[edge]))
            assert float(text) == picoseconds(table, SLEWS[slew], LOADS[load]), row
        checked += 1
    assert checked == 12


def constraint(cell, kind, edge):
    [timing] = [item for item in cell.first("pin", "D").all("timing") if item.value("timing_type") == kind]
    return liberty.read_table(timing.first(f"{edge}_constraint"))


def test_constraint_rows():
    checked = 0
    for row in rows():
        if len(row) != 6 or row[1] not in CONSTRAINTS:
            continue
        corner, name, mine, theirs, mine_largest, theirs_largest = row
        kind, edge = CONSTRAINTS[name]
        for cell, first, largest in ((ours(corner), mine, mine_largest), (kit(corner), theirs, theirs_largest)):
            table = constraint(cell, kind, edge)
            assert float(first) == picoseconds(table, 0, 0), row
            assert float(largest) == round(max(max(values) for values in table.values) * 1000, 1), row
        checked += 1
    assert checked == 8


def test_area():
    text = DOC.read_text()
    mine, theirs = (float(value) for value in re.search(r"sosy_dfxmh_1 is ([0-9.]+) um2.*?against\s+([0-9.]+) um2",
                                                          text, re.DOTALL).groups())
    assert mine == pytest.approx(ours("tt").value("area"), abs=5e-4)
    assert theirs == pytest.approx(kit("tt").value("area"), abs=5e-4)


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
            [timing] = [item for item in cell.first("pin", "CLK").all("timing")
                        if item.value("timing_type") == "min_pulse_width"]
            table = liberty.read_table(timing.first("fall_constraint"))
            assert float(after) == picoseconds(table, 0, 0), row
        assert change == f"{100 * (float(after) - float(before)) / float(before):+.1f}%", row
        checked += 1
    assert checked == 14
