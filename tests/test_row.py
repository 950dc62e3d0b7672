# ======================================================================
# test_row.py  shared row template and the stage placement rules
# ======================================================================
import re
import subprocess
import sys

import pytest
from helpers import refused_generator

from sorrel import paths, row
from sorrel.errors import SorrelError

SITE = row.SITE
DFXMH = paths.ROOT / "cells" / "sosy_dfxmh_1" / "layout.py"
SYNC2 = paths.ROOT / "cells" / "sosy_sync2_1" / "layout.py"


def build(stages, sites=40):
    return row.Row("probe", sites, stages, ports=row.PORTS)


# ----------------------------------------------------------------------
# Stage placement
# ----------------------------------------------------------------------
def test_two_stages_twelve_sites_apart_are_accepted():
    drawn = build([row.Stage(0, "1"), row.Stage(12 * SITE, "2")])
    names = {gate.name for gate in drawn.gates}
    assert {"master_input1", "slave_forward1", "master_input2", "slave_forward2"} <= names
    assert drawn.q_column == 12 * SITE + 8510


@pytest.mark.parametrize("offset", [230, 5], ids=["half a site", "5 nm"])
def test_stage_off_the_site_grid_is_refused(offset):
    with pytest.raises(SorrelError, match=rf"stage 2 at x = {12 * SITE + offset} nm is off the 460 nm site grid"):
        build([row.Stage(0, "1"), row.Stage(12 * SITE + offset, "2")])


def test_stage_one_site_short_overlaps_the_one_before():
    # the clkp strap of the second stage needs 12 sites from the first
    with pytest.raises(SorrelError, match=r"stage 2 at x = 5060 nm overlaps stage 1 at x = 0 nm"):
        build([row.Stage(0, "1"), row.Stage(11 * SITE, "2")])


def test_stage_on_top_of_another_is_refused():
    with pytest.raises(SorrelError, match="overlaps stage 1"):
        build([row.Stage(0, "1"), row.Stage(0, "2")])


def test_first_stage_left_of_the_data_inverter_is_refused():
    with pytest.raises(SorrelError, match="stage 1 at x = -460 nm overlaps the data inverter"):
        build([row.Stage(-SITE)])


def test_stages_out_of_order_are_refused():
    with pytest.raises(SorrelError, match="not in order"):
        build([row.Stage(12 * SITE, "2"), row.Stage(0, "1")])


def test_stages_sharing_a_suffix_are_refused():
    with pytest.raises(SorrelError, match="share the suffix"):
        build([row.Stage(0, "1"), row.Stage(12 * SITE, "1")])


@pytest.mark.parametrize("suffixes, shared", [(("1", "2", "2"), "2"), (("2", "2", "1"), "2"), (("1", "2", "1"), "1")])
def test_the_shared_suffix_is_the_one_named(suffixes, shared):
    stages = [row.Stage(number * 12 * SITE, suffix) for number, suffix in enumerate(suffixes)]
    with pytest.raises(SorrelError, match=f"share the suffix '{shared}'$"):
        build(stages, sites=60)


def test_cell_too_narrow_for_its_output_is_refused():
    # Q takes the column at 8.51 um and the cell ends 0.23 um later
    build([row.Stage(0)], sites=19)
    with pytest.raises(SorrelError, match="needs more than 18 sites"):
        build([row.Stage(0)], sites=18)


def test_no_stage_is_refused():
    with pytest.raises(SorrelError, match="at least one stage"):
        build([])


# ----------------------------------------------------------------------
# Net names of the stages
# ----------------------------------------------------------------------
def test_second_stage_takes_the_first_stage_output_in_diffusion():
    drawn = build([row.Stage(0, "1"), row.Stage(12 * SITE, "2")])
    node = next(node for node in drawn.nodes if node.n_net == "sb1")
    assert (node.left, node.right) == ("slave_forward1", "master_input2")
    assert not any(node.n_net == "dn" and node.right == "master_input2" for node in drawn.nodes)
    output = drawn.gate("output_inverter")
    assert (output.n_net, output.p_net) == ("sb2", "sb2")


def test_flip_flop_keeps_its_net_names():
    drawn = build([row.Stage(0)], sites=19)
    nets = {node.n_net for node in drawn.nodes}
    assert {"ma", "mb", "sa", "sb", "dn", "clkn", "clkp", "Q"} <= nets


def test_clock_drivers_take_their_own_widths():
    widths = ((650, 640), (420, 1000))
    drawn = row.Row("probe", 31, [row.Stage(0, "1"), row.Stage(12 * SITE, "2")], widths, row.PORTS)
    inverter, buffer = drawn.gate("clock_inverter"), drawn.gate("clock_buffer")
    assert (inverter.n_width, inverter.p_width, buffer.n_width, buffer.p_width) == (650, 640, 420, 1000)
    # a wide nfet pushes the CLK pin's poly contact up a row
    assert row.Row.input_contact_row(inverter) == row.POLY_CONTACT_ROW_WIDE
    assert row.Row.input_contact_row(buffer) == row.POLY_CONTACT_ROW_N


# ----------------------------------------------------------------------
# Clock drivers of two fingers
# ----------------------------------------------------------------------
def two_fingers(first=SITE):
    return row.Row("probe", 32, [row.Stage(first, "1"), row.Stage(first + 12 * SITE, "2")],
                   ((420, 660), (420, 640)), row.PORTS, fingers=2, clock_lengths=(170, 160))


def test_two_finger_drivers_place_their_outputs_between_the_fingers():
    drawn = two_fingers()
    nodes = {node.n_net: node for node in drawn.nodes if node.n_net in ("clkn", "clkp")}
    assert (nodes["clkn"].left, nodes["clkn"].right) == ("clock_inverter", "clock_inverter_b")
    assert (nodes["clkp"].left, nodes["clkp"].right) == ("clock_buffer", "clock_buffer_b")
    fingers = [gate for gate in drawn.gates if gate.name.startswith("clock_")]
    assert {(gate.n_width, gate.p_width, gate.length) for gate in fingers} == {(420, 660, 170), (420, 640, 160)}
    assert len(fingers) == 4


def test_two_finger_drivers_move_the_data_pin_one_site():
    # D stays on the li1 column grid, one column later than in the flip-flop
    assert two_fingers().gate("data_inverter").x == 2070 + SITE
    assert build([row.Stage(0)], sites=19).gate("data_inverter").x == 2070


def test_first_stage_inside_two_finger_drivers_is_refused():
    with pytest.raises(SorrelError, match="stage 1 at x = 0 nm overlaps clock drivers of 2 fingers, "
                                          "which need it at x = 460 nm or more"):
        two_fingers(first=0)


def test_three_fingers_are_refused():
    with pytest.raises(SorrelError, match="clock drivers of 3 fingers are not drawn"):
        row.Row("probe", 32, [row.Stage(SITE)], ports=row.PORTS, fingers=3)


def painted(cell, layer):
    pairs = zip(cell.lines, cell.lines[1:])
    return {tuple(round(float(value.removesuffix("um")) * 1000) for value in box.split()[1:]) for box, paint in pairs
            if box.startswith("box ") and paint == f"paint {layer}"}


def test_two_finger_gates_are_joined_in_poly_at_their_length():
    drawn = two_fingers().build()
    poly = painted(drawn, "poly")
    # inverter 0.495 and 0.955 um with 0.17 um gates, buffer 1.59 and 2.05 um with 0.16 um
    assert (410, 845, 1040, 1015) in poly
    assert (1510, 845, 2130, 1015) in poly
    nfets = painted(drawn, "nfet")
    assert (870, 235, 1040, 655) in nfets
    assert (2050 - 75, 235, 2050 + 75, 655) not in nfets


# ----------------------------------------------------------------------
# Generators on the template
# ----------------------------------------------------------------------
def labels(path, tmp_path):
    out = tmp_path / "cell.tcl"
    subprocess.run([sys.executable, str(path), str(out)], check=True)
    return re.findall(r"^label (\w+) c (\w+)$", out.read_text(), re.M)


def test_synchroniser_labels_its_latch_nodes(tmp_path):
    names = {name for name, _ in labels(SYNC2, tmp_path)}
    assert {"ma1", "mb1", "sa1", "sb1", "ma2", "mb2", "sa2", "sb2", "clkn", "clkp", "dn"} <= names
    assert {"CLK", "D", "Q", "VGND", "VPWR", "VNB", "VPB"} <= names


def test_generator_refuses_a_stage_off_the_grid_in_one_line(tmp_path):
    copy = tmp_path / "cells" / "sosy_sync2_1" / "layout.py"
    copy.parent.mkdir(parents=True)
    text = SYNC2.read_text()
    assert "offset=13 * row.SITE" in text
    copy.write_text(text.replace("offset=13 * row.SITE", "offset=13 * row.SITE + 230"))
    (tmp_path / "sorrel").symlink_to(paths.ROOT / "sorrel")
    assert "stage 2 at x = 6210 nm is off the 460 nm site grid" in refused_generator(copy, tmp_path / "out.tcl")


def test_flip_flop_generator_is_a_list_of_stages():
    text = DFXMH.read_text()
    assert "row.Stage(offset=0)" in text
    assert "GATES" not in text
