# ======================================================================
# test_subckt.py  flat extracted subcircuits read for the benches
# ======================================================================
import pytest

from sorrel import subckt
from sorrel.errors import SorrelError

HEADER = ".subckt cell A Y VGND VNB\n"
FIRST = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
SECOND = "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"


def read(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return subckt.read(path, "cell")


def test_devices_and_ports_are_read(tmp_path):
    found = read(tmp_path, HEADER + FIRST + SECOND + "C0 Y VGND 1e-16\n.ends\n")
    assert found.ports == ["A", "Y", "VGND", "VNB"]
    assert [device.name for device in found.devices] == ["x0", "x1"]
    assert found.capacitors == [("Y", "VGND", 1e-16)]


@pytest.mark.parametrize("line", ["\n", "   \n", "* between the devices\n", "*\n"],
                         ids=["blank", "spaces", "comment", "bare-star"])
def test_a_blank_or_comment_line_inside_the_subcircuit_is_passed_over(tmp_path, line):
    plain = read(tmp_path, HEADER + FIRST + SECOND + ".ends\n")
    found = read(tmp_path, HEADER + FIRST + line + SECOND + ".ends\n")
    assert found.devices == plain.devices
    assert found.ports == plain.ports


def test_a_comment_line_before_the_subcircuit_is_passed_over(tmp_path):
    found = read(tmp_path, "* extracted\n\n" + HEADER + FIRST + ".ends\n")
    assert len(found.devices) == 1


def test_a_line_that_is_not_read_inside_the_subcircuit_fails(tmp_path):
    with pytest.raises(SorrelError, match=r"cell.spice:3: line not read"):
        read(tmp_path, HEADER + FIRST + "L1 A Y 1n\n.ends\n")


def test_a_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(SorrelError, match="has no subcircuit cell"):
        read(tmp_path, "* nothing\n")
