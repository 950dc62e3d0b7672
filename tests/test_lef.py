# ======================================================================
# test_lef.py  size and signal pins read from a cell's LEF
# ======================================================================
import re

import pytest

from sorrel import char, lef, paths
from sorrel.errors import SorrelError

CELL = "sosy_dfxmh_1"
TEXT = (paths.ROOT / "lef" / f"{CELL}.lef").read_text()


def copy(tmp_path, text):
    path = tmp_path / f"{CELL}.lef"
    path.write_text(text)
    return path


def test_size_and_pins_of_the_flip_flop():
    path = lef.cell_path(CELL)
    assert lef.size(path) == (8.74, 2.72)
    assert lef.signal_pins(path) == [("CLK", "INPUT"), ("D", "INPUT"), ("Q", "OUTPUT")]
    assert char.area(CELL) == pytest.approx(8.74 * 2.72, abs=0)


def test_a_lef_without_size_fails(tmp_path):
    with pytest.raises(SorrelError, match="no SIZE line"):
        lef.size(copy(tmp_path, re.sub(r"\n\s*SIZE [^\n]*", "", TEXT)))


def test_an_unreadable_size_fails(tmp_path):
    with pytest.raises(SorrelError, match="unreadable SIZE"):
        lef.size(copy(tmp_path, re.sub(r"SIZE 8\.740", "SIZE 8,740", TEXT)))


@pytest.mark.parametrize("size", ["nan BY 2.720", "inf BY 2.720", "8.740 BY inf", "0 BY 2.720",
                                  "-8.740 BY 2.720", "8.740 BY -2.720", "8.740 BY 0.000"],
                         ids=["nan", "inf", "inf-height", "zero", "negative-width", "negative-height",
                              "zero-height"])
def test_a_size_that_is_not_finite_and_positive_fails(tmp_path, size):
    with pytest.raises(SorrelError, match="is not a finite positive size"):
        lef.size(copy(tmp_path, re.sub(r"SIZE 8\.740 BY 2\.720", f"SIZE {size}", TEXT)))


def test_a_small_positive_size_is_read(tmp_path):
    assert lef.size(copy(tmp_path, re.sub(r"SIZE 8\.740 BY 2\.720", "SIZE 0.001 BY 0.001", TEXT))) == (0.001, 0.001)


def test_a_pin_without_direction_fails(tmp_path):
    text = re.sub(r"(PIN D\n)\s*DIRECTION INPUT ;\n", r"\1", TEXT)
    with pytest.raises(SorrelError, match="pin D has no DIRECTION"):
        lef.signal_pins(copy(tmp_path, text))


def test_a_lef_of_supplies_alone_fails(tmp_path):
    text = re.sub(r"USE SIGNAL", "USE POWER", TEXT)
    with pytest.raises(SorrelError, match="no signal pin"):
        lef.signal_pins(copy(tmp_path, text))


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(SorrelError, match="missing LEF"):
        lef.size(tmp_path / "none.lef")
