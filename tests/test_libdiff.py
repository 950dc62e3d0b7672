# ======================================================================
# test_libdiff.py  Liberty files compared entry by entry
# ======================================================================
import pytest
from helpers import fails_in_one_line

from sorrel import libdiff, paths
from sorrel.cli import main
from sorrel.errors import SorrelError

TYPICAL = paths.ROOT / "lib" / "tt" / "sosy_dfxmh_1.lib"
CELL_RISE = "0.3000000000, 0.3100000000"


def library(rise="0.3000000000, 0.3100000000", energy="0.0500000000, 0.0600000000", capacitance=0.0019):
    """A small library with one delay table, one energy table and one pin capacitance."""
    return f"""library (small) {{
    cell (small) {{
        pin (D) {{
            capacitance : {capacitance};
        }}
        pin (Q) {{
            internal_power () {{
                related_pin : "CLK";
                rise_power ("power_inputs_1") {{
                    index_1("0.01, 0.02");
                    values("{energy}");
                }}
            }}
            timing () {{
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {{
                    index_1("0.01, 0.02");
                    values("{rise}");
                }}
            }}
        }}
    }}
}}
"""


def past(old, new):
    return libdiff.compare(old, new)[1]


def test_a_file_against_itself_moves_nothing():
    text = TYPICAL.read_text()
    report, moved = libdiff.compare(text, text)
    assert moved == []
    assert len(report) > 20


@pytest.mark.parametrize("rise, over", [
    ("0.3004900000, 0.3100000000", False),    # 0.49 ps
    ("0.3005100000, 0.3100000000", True),     # 0.51 ps
    ("0.2994900000, 0.3100000000", True),     # 0.51 ps down
])
def test_time_just_inside_and_past_half_a_picosecond(rise, over):
    assert bool(past(library(), library(rise=rise))) is over


def test_long_time_may_not_move_half_a_percent():
    # 0.03% of 1.5 ns is 0.45 ps, inside; 0.04% is 0.6 ps, past
    assert not past(library(rise="1.5000000000, 1.5"), library(rise="1.50045, 1.5"))
    assert past(library(rise="1.5000000000, 1.5"), library(rise="1.5006, 1.5"))


@pytest.mark.parametrize("energy, over", [
    ("0.0502400000, 0.0600000000", False),    # 0.48%
    ("0.0502600000, 0.0600000000", True),     # 0.52%
])
def test_energy_just_inside_and_past_half_a_percent(energy, over):
    assert bool(past(library(), library(energy=energy))) is over


@pytest.mark.parametrize("old, new", [(0.0019, 0.00191), (0.00191, 0.0019)])
def test_capacitance_moved_in_both_orders(old, new):
    [line] = past(library(capacitance=old), library(capacitance=new))
    assert "pin(D) capacitance" in line


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_entry_of_a_table_in_both_orders(first, second):
    values = ["0.3000000000", "0.3100000000"]
    moved = list(values)
    moved[first] = f"{float(values[first]) + 0.0002:.10f}"
    moved[second] = f"{float(values[second]) + 0.0004:.10f}"
    report, _ = libdiff.compare(library(), library(rise=", ".join(moved)))
    [line] = [line for line in report if "cell_rise" in line]
    assert line.endswith(f"at entry {second}")
    assert "0.400 ps" in line


def test_tables_that_differ_in_kind_fail():
    other = library().replace("rise_power", "fall_power")
    with pytest.raises(SorrelError, match="differ in their tables"):
        libdiff.compare(library(), other)


def test_command_names_each_moved_entry(capsys, tmp_path):
    old, new = tmp_path / "old.lib", tmp_path / "new.lib"
    old.write_text(library())
    new.write_text(library(rise="0.3010000000, 0.3100000000"))
    assert main(["libdiff", str(old), str(new)]) == 1
    out = capsys.readouterr().out
    assert "1 entries moved" in out
    assert "cell_rise[0]: 0.3 to 0.301 (+1.000 ps)" in out


def test_command_with_a_missing_file_fails_in_one_line(capsys, tmp_path):
    fails_in_one_line(capsys, ["libdiff", str(TYPICAL), str(tmp_path / "missing.lib")])


def test_command_with_a_garbled_file_fails_in_one_line(capsys, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library().replace('values("0.3', 'values(0.3'))
    fails_in_one_line(capsys, ["libdiff", str(TYPICAL), str(garbled)])
