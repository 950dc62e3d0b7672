# ======================================================================
# test_liberty.py  Liberty reader, writer and tables
# ======================================================================
import re
from pathlib import Path

import helpers
import pytest

from sorrel import liberty, paths
from sorrel.corners import CORNERS
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sosy_dfxmh_1"
KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"


def read_case(name):
    path = CASES / name
    return liberty.parse(path.read_text(), str(path))


def one_line_error(call, *arguments):
    with pytest.raises(SorrelError) as caught:
        call(*arguments)
    message = str(caught.value)
    assert len(message.splitlines()) == 1
    return message


def kit_cut(prefix, stop):
    return helpers.kit_cut(KIT_LIBRARY, prefix, stop)


# ----------------------------------------------------------------------
# Writer and reader
# ----------------------------------------------------------------------
def small_library():
    library = liberty.library(CELL, CORNERS["ss"])
    cell = library.add(liberty.Group("cell", CELL))
    cell.simple("area", 23.7728)
    cell.add(liberty.Group("ff", ("IQ", "IQ_N"))).simple("next_state", "D")
    pin = cell.add(liberty.Group("pin", "CLK"))
    pin.simple("direction", "input")
    pin.simple("capacitance", 0.1 + 0.2)
    timing = pin.add(liberty.Group("timing"))
    timing.simple("timing_type", "min_pulse_width")
    timing.add(liberty.table("rise_constraint", "constraint_3_0_1", liberty.CONSTRAINT_SLEWS, None,
                             [[0.18, 0.85, 2.5]]))
    timing.add(liberty.table("cell_rise", "del_1_7_7", liberty.SLEWS, liberty.LOADS,
                             [[index / 49 + load for load in liberty.LOADS] for index in range(7)]))
    return library


def test_round_trip_of_a_small_library():
    library = small_library()
    text = liberty.dump(library)
    again = liberty.parse(text, "small.lib")
    assert again == library
    assert liberty.dump(again) == text
    assert "    capacitive_load_unit(1.0000000000, \"pf\");\n" in text
    assert "            capacitance : 0.3000000000;\n" in text


def test_written_text_is_the_kit_layout():
    text = (CASES / f"{CELL}.lib").read_text()
    assert liberty.dump(liberty.parse(text, "case")) == text


def test_lookups():
    library = read_case(f"{CELL}.lib")
    assert library.name == f"{CELL}__tt_025C_1v80"
    cell = library.first("cell")
    assert [pin.name for pin in cell.all("pin")] == ["CLK", "D", "Q"]
    assert cell.first("pin", "Q").value("function") == "IQ"
    assert cell.first("ff").arguments == ("IQ", "IQ_N")
    assert library.value("nom_voltage") == 1.8
    assert library.attribute("capacitive_load_unit").values == (1.0, "pf")
    assert [item.values[0] for item in library.attributes if item.key == "voltage_map"] == \
        ["VGND", "VNB", "VPB", "VPWR"]
    assert cell.first("pin", "nopin") is None
    assert cell.value("noattribute") is None


def test_header_of_the_case_file():
    library = read_case(f"{CELL}.lib")
    library.groups = [group for group in library.groups if group.kind != "cell"]
    assert liberty.library(CELL, CORNERS["tt"]) == library


@pytest.mark.parametrize("name, line", [
    ("missing_semicolon.lib", 4),
    ("truncated.lib", 11),
    ("extra_brace.lib", 7),
    ("open_string.lib", 3),
    ("open_comment.lib", 3),
    ("bad_number.lib", 9),
    ("not_library.lib", 1),
])
def test_garbled_file_names_file_and_line(name, line):
    path = CASES / name
    message = one_line_error(liberty.parse, path.read_text(), str(path))
    assert message.startswith(f"{path}:{line}: ")


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def test_table_reads_back():
    rows = [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6], [0.7, 0.8, 0.9]]
    table = liberty.table("rise_constraint", "vio_3_3_1", liberty.CONSTRAINT_SLEWS,
                          liberty.CONSTRAINT_SLEWS, rows)
    assert table.name == "vio_3_3_1"
    assert liberty.read_table(table) == (list(liberty.CONSTRAINT_SLEWS), list(liberty.CONSTRAINT_SLEWS), rows)
    single = liberty.table("fall_constraint", "constraint_3_0_1", liberty.CONSTRAINT_SLEWS, None, [[1, 2, 3]])
    assert liberty.read_table(single) == ([0.01, 0.5, 1.5], None, [[1.0, 2.0, 3.0]])


@pytest.mark.parametrize("index_2, rows", [
    ((1.0, 2.0), [[0.1, 0.2], [0.3, 0.4]]),
    ((1.0, 2.0), [[0.1, 0.2], [0.3, 0.4], [0.5]]),
    (None, [[0.1, 0.2]]),
    (None, [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]),
])
def test_table_that_does_not_match_its_indices(index_2, rows):
    one_line_error(liberty.table, "cell_rise", "del_1_7_7", (0.01, 0.5, 1.5), index_2, rows)


def test_read_table_that_does_not_match_its_indices():
    library = read_case("short_row.lib")
    table = library.first("cell").first("pin").first("timing").first("cell_rise")
    message = one_line_error(liberty.read_table, table)
    assert message.startswith(f"{CASES / 'short_row.lib'}:8: ")


def test_kit_indices():
    text = kit_cut(f'cell ("{KIT_CELL}")', None)
    library = liberty.parse('library ("cut") {\n' + text + "}\n", KIT_LIBRARY)
    cell = library.first("cell", KIT_CELL)
    clock_to_q = cell.first("pin", "Q").first("timing")
    setup, hold = cell.first("pin", "D").all("timing")
    pulse = cell.first("pin", "CLK").first("timing")
    for table in clock_to_q.all("cell_rise") + clock_to_q.all("cell_fall"):
        assert liberty.read_table(table)[:2] == (list(liberty.SLEWS), list(liberty.LOADS))
    for table in setup.groups + hold.groups:
        assert liberty.read_table(table)[:2] == (list(liberty.CONSTRAINT_SLEWS),) * 2
    assert liberty.read_table(pulse.first("rise_constraint"))[:2] == (list(liberty.CONSTRAINT_SLEWS), None)


def test_header_agrees_with_the_kit():
    text = kit_cut('library ("', "cell (")
    kit = liberty.parse(text + "}\n", KIT_LIBRARY)
    ours = liberty.library(CELL, CORNERS["tt"])
    for attribute in ours.attributes:
        if attribute.key != "voltage_map":
            assert kit.attribute(attribute.key) == attribute, attribute.key
    voltages = {item.values[0]: item for item in kit.attributes if item.key == "voltage_map"}
    assert [voltages[item.values[0]] for item in ours.attributes if item.key == "voltage_map"] == \
        [item for item in ours.attributes if item.key == "voltage_map"]
    for group in ours.groups:
        found = kit.first(group.kind, group.name)
        assert found is not None and not found.groups, group.name
        assert all(attribute in found.attributes for attribute in group.attributes), group.name


# ----------------------------------------------------------------------
# Library files
# ----------------------------------------------------------------------
def test_read_libraries(tmp_path):
    slow = tmp_path / "ss.lib"
    library = liberty.library(CELL, CORNERS["ss"])
    library.add(liberty.Group("cell", CELL))
    slow.write_text(liberty.dump(library))
    read = liberty.read_libraries([CASES / f"{CELL}.lib", slow])
    assert sorted(read) == [f"{CELL}__ss_100C_1v60", f"{CELL}__tt_025C_1v80"]
    assert read[f"{CELL}__ss_100C_1v60"] == library


def test_two_files_with_one_library_name(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text((CASES / f"{CELL}.lib").read_text())
    message = one_line_error(liberty.read_libraries, [CASES / f"{CELL}.lib", copy])
    assert f"{CELL}__tt_025C_1v80" in message and "copy.lib" in message


@pytest.mark.parametrize("name, words", [
    ("two_cells.lib", "2 cells"),
    ("no_cell.lib", "no cell"),
    ("missing.lib", "missing"),
    ("truncated.lib", "truncated.lib:11:"),
])
def test_unreadable_library_file(name, words):
    message = one_line_error(liberty.read_libraries, [CASES / f"{CELL}.lib", CASES / name])
    assert words in message and name in message


def test_numbers_are_written_as_the_kit_writes_them():
    assert [liberty.number(value) for value in (1, 25, 0.122474, -0.0004267, 0.0, -1e-13, 1.5)] == \
        ["1.0000000000", "25.000000000", "0.1224740000", "-0.0004267000", "0.0000000000",
         "0.0000000000", "1.5000000000"]
    assert re.fullmatch(r"\d+", liberty.number(1e12))
    one_line_error(liberty.number, float("nan"))
