# ======================================================================
# test_clock_rule.py  CLK widths and sign-off figures against sosy_dfxmh_1
# ======================================================================
from pathlib import Path

import pytest

from sorrel import paths, tau
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "tau" / "values.csv"
CONFIG = CASES / "tau" / "signoff.toml"
LIB = paths.ROOT / "lib"
FLIP_FLOP = "sosy_dfxmh_1"
SYNC = "sosy_sync2_1"

# least CLK widths of sosy_dfxmh_1's committed tt Liberty at 0.01 ns
WIDTHS = {"high": "0.1634141520", "low": "0.2439208171"}


# ----------------------------------------------------------------------
# CLK widths of the committed Liberty
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_clock_widths_within_five_percent_of_the_flip_flop(corner):
    ours = tau.clock_widths(LIB / corner / f"{SYNC}.lib", SYNC)
    reference = tau.clock_widths(LIB / corner / f"{FLIP_FLOP}.lib", FLIP_FLOP)
    assert len(ours) == 2 * 3
    percent, key = tau.worst_deviation(ours, reference, f"CLK widths at {corner}")
    assert tau.within_rule(percent), \
        f"{key}: {1e3 * ours[key]:.1f} ps against {1e3 * reference[key]:.1f} ps, {percent:.1f}% apart"


def scaled_library(tmp_path, side, ratio):
    """sosy_dfxmh_1's tt Liberty with one least width at 0.01 ns scaled."""
    text = (LIB / "tt" / f"{FLIP_FLOP}.lib").read_text()
    assert text.count(WIDTHS[side]) == 1
    path = tmp_path / f"{FLIP_FLOP}.lib"
    path.write_text(text.replace(WIDTHS[side], f"{float(WIDTHS[side]) * ratio:.10f}"))
    return path


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("ratio, holds", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_clock_width_just_inside_and_just_past_the_rule(tmp_path, side, ratio, holds):
    ours = tau.clock_widths(scaled_library(tmp_path, side, ratio), FLIP_FLOP)
    reference = tau.clock_widths(LIB / "tt" / f"{FLIP_FLOP}.lib", FLIP_FLOP)
    percent, key = tau.worst_deviation(ours, reference, "CLK widths")
    assert key == f"{side} width at 0.01 ns"
    assert tau.within_rule(percent) == holds


@pytest.mark.parametrize("change, message", [
    (("min_pulse_width", "min_clock_tree_path"), "has 0 min_pulse_width timings"),
    (("fall_constraint", "fall_transition"), "has no fall_constraint"),
    (('pin ("CLK")', 'pin ("CK")'), "has no pin CLK"),
    ((f'cell ("{FLIP_FLOP}")', 'cell ("nokit_dfxtp_1")'), f"has no cell {FLIP_FLOP}"),
])
def test_library_without_the_clock_widths_fails(tmp_path, change, message):
    text = (LIB / "tt" / f"{FLIP_FLOP}.lib").read_text()
    assert change[0] in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(SorrelError, match=message):
        tau.clock_widths(path, FLIP_FLOP)


@pytest.mark.parametrize("path, message", [
    (CASES / "liberty" / "truncated.lib", "truncated.lib"),
    (CASES / "tau" / "missing.lib", "missing Liberty file"),
])
def test_missing_or_garbled_library_fails(path, message):
    with pytest.raises(SorrelError, match=message):
        tau.clock_widths(path, FLIP_FLOP)


# ----------------------------------------------------------------------
# signoff's values file
# ----------------------------------------------------------------------

def test_values_by_row_and_corner():
    values = tau.signoff_values(VALUES)
    assert values[("sync2_1_window", "ss")] == [47.4995]
    assert values[("dfxmh_1_tau_ratio", "tt")] == [0.52]
    assert len(values) == 7


@pytest.mark.parametrize("name, message", [
    ("values_columns.csv", "not with signoff's columns row,where,value,unit,netlist"),
    ("values_garbled.csv", "values_garbled.csv:2: value '21.0 ps' is not a number"),
    ("values_short_row.csv", "values_short_row.csv:2: 4 fields, not 5"),
    ("values_not_finite.csv", "values_not_finite.csv:2: value nan is not finite"),
    ("missing.csv", "missing signoff values file"),
])
def test_missing_or_garbled_values_fail(name, message):
    with pytest.raises(SorrelError, match=message):
        tau.signoff_values(CASES / "tau" / name)


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(SorrelError, match="begins with nothing"):
        tau.signoff_values(path)


def test_spec_rows_of_a_configuration_and_its_include():
    assert tau.spec_figures(CONFIG) == {
        "dfxmh_1_tau_ratio": "tau_dfxmh_1.tau_ratio", "sync2_1_clock_rule": "tau_sync2_1.clock_rule_pct",
        "dfxmh_1_window": "tau_dfxmh_1.window_ps", "sync2_1_window": "tau_sync2_1.window_ps",
    }


def test_configuration_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "signoff.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(SorrelError, match="is not TOML"):
        tau.spec_figures(path)


def test_figure_that_no_row_records_fails():
    with pytest.raises(SorrelError, match="no \\[\\[spec\\]\\] row has the figure tau_sync2_1.tcq_ratio"):
        tau.signoff_figure(tau.signoff_values(VALUES), tau.spec_figures(CONFIG), "tau_sync2_1.tcq_ratio", "tt")


@pytest.mark.parametrize("name, corner, count", [("values_twice.csv", "tt", 2), ("values.csv", "ff", 0)])
def test_figure_without_exactly_one_value_fails(name, corner, count):
    values = tau.signoff_values(CASES / "tau" / name)
    with pytest.raises(SorrelError, match=f"hold {count} values of tau_sync2_1.window_ps at {corner}"):
        tau.signoff_figure(values, tau.spec_figures(CONFIG), "tau_sync2_1.window_ps", corner)


@pytest.mark.parametrize("corner, holds", [("tt", True), ("ss", False)])
def test_window_and_clock_rule_from_the_values_file(corner, holds):
    # tt: Tw 4.99% above and clock_rule_pct 4.99; ss: Tw 5.001% below and 5.01
    values, figures = tau.signoff_values(VALUES), tau.spec_figures(CONFIG)
    assert tau.within_rule(tau.window_deviation(values, figures, "tau_sync2_1", corner)) == holds
    assert tau.within_rule(tau.signoff_figure(values, figures, "tau_sync2_1.clock_rule_pct", corner)) == holds


@pytest.mark.parametrize("window, holds", [(19.002, True), (21.002, False)])
def test_window_in_the_other_orders(tmp_path, window, holds):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"dfxmh_1_window,tt,20.0,ps,layout\nsync2_1_window,tt,{window},ps,layout\n")
    percent = tau.window_deviation(tau.signoff_values(path), tau.spec_figures(CONFIG), "tau_sync2_1", "tt")
    assert tau.within_rule(percent) == holds
