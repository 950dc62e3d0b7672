# ======================================================================
# test_layout.py  row-cell Tcl writer and the sosy_dfxmh_1 generator
# ======================================================================
import importlib.util
import re
import subprocess
import sys

import pytest

from sorrel import paths
from sorrel.errors import SorrelError
from sorrel.layout import Cell, internal, um

GENERATOR = paths.ROOT / "cells" / "sosy_dfxmh_1" / "layout.py"


def generator():
    spec = importlib.util.spec_from_file_location("dfxmh_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------
def test_units():
    assert um(2415) == "2.415um"
    assert internal(2415) == 483


def test_off_grid_value_fails():
    with pytest.raises(SorrelError, match="5 nm grid"):
        internal(2417)
    cell = Cell("probe", 2)
    with pytest.raises(SorrelError, match="5 nm grid"):
        cell.box("locali", 0, 0, 171, 170)


def test_empty_box_fails():
    cell = Cell("probe", 2)
    with pytest.raises(SorrelError, match="empty"):
        cell.box("metal1", 100, 0, 100, 170)


def test_width_is_whole_sites():
    assert Cell("probe", 20).width == 9200


def test_box_properties_carry_units():
    # Magic reads unitless box properties in lambda, twice the internal unit
    cell = Cell("probe", 2)
    cell.hint("NSDM", [(0, -190, 920, 1015)])
    text = cell.tcl()
    assert "property MASKHINTS_NSDM 0.000um -0.190um 0.920um 1.015um" in text
    assert "property FIXED_BBOX 0um 0um 0.920um 2.720um" in text
    assert "cellname timestamp probe 1" in text


def test_contact_cuts_come_from_the_contact_plan():
    cell = Cell("probe", 2)
    cuts = cell.cuts("ndiffc", 140, 235, 390, 655, (0.04, 0.06))
    assert cuts == [(180, 360, 350, 530)]
    with pytest.raises(SorrelError, match="holds no cut"):
        cell.cuts("ndiffc", 140, 235, 390, 400, (0.04, 0.06))


# ----------------------------------------------------------------------
# sosy_dfxmh_1 generator
# ----------------------------------------------------------------------
def test_generator_writes_tcl(tmp_path):
    out = tmp_path / "sosy_dfxmh_1.tcl"
    subprocess.run([sys.executable, str(GENERATOR), str(out)], check=True)
    text = out.read_text()
    assert text.startswith("drc off\nload sosy_dfxmh_1 -silent\n")
    assert text.rstrip().endswith("quit -noprompt")
    ports = re.findall(r"label (\w+) c \w+\nport make (\d)", text)
    assert ports == [("CLK", "1"), ("D", "2"), ("Q", "7"), ("VGND", "3"),
                     ("VPWR", "6"), ("VNB", "4"), ("VPB", "5")]


def test_generator_usage():
    result = subprocess.run([sys.executable, str(GENERATOR)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_pins_sit_on_the_track_grid():
    # each signal pin's li1 covers an li1 column, x = 0.23 + 0.46 k
    module = generator()
    gates = module.gate_map()
    columns = [230 + 460 * k for k in range(20)]
    clk = (145, 315)
    d = (gates["d"][1] - 85, gates["d"][1] + 85)
    q = (module.Q_COLUMN - 85, module.Q_COLUMN + 85)
    for low, high in (clk, d, q):
        assert any(low <= column <= high for column in columns)

