# ======================================================================
# test_setup_fall.py  sosy_sync2_1 setup of D falling by a plain deck
# ======================================================================
from pathlib import Path

import pytest
from helpers import plain_deck

from sorrel import liberty, paths

CELL = "sosy_sync2_1"
CASES = Path(__file__).parent / "cases" / "char"
NETLIST = paths.ROOT / "build" / "extracted" / f"{CELL}.spice"
NS, PS = 1e-9, 1e-12


def written_setup_fall():
    path = paths.ROOT / "lib" / "tt" / f"{CELL}.lib"
    cell = liberty.parse(path.read_text(), str(path)).first("cell", CELL)
    [setup] = [group for group in cell.first("pin", "D").all("timing")
               if group.value("timing_type") == "setup_rising"]
    return liberty.read_table(setup.first("fall_constraint"))


def test_setup_of_d_falling_against_a_plain_deck(tmp_path):
    # the deck's ramps are for the middle constraint slews; it judges D
    # 2 ps short of the written setup and 2 ps past it, with stage 2
    # holding a 1 through the edge, the worse state of this table
    table = written_setup_fall()
    assert liberty.CONSTRAINT_SLEWS[1] == 0.5
    assert table.index_1[1] == table.index_2[1] == 0.5
    written = table.values[1][1] * NS

    case = tmp_path / "case" / "setup_fall.sp"
    case.parent.mkdir()
    text = (CASES / "setup_fall.sp").read_text()
    case.write_text(text.replace("{low}", repr(written - 2 * PS)).replace("{high}", repr(written + 2 * PS)))
    measured = plain_deck(case, tmp_path, NETLIST)
    assert measured["preset_level"] < 0.018
    assert measured["stage_2_level"] > 1.782
    assert measured["settled_delay"] > 0
    assert (measured["low_end_passes"], measured["high_end_passes"]) == (0, 1)
