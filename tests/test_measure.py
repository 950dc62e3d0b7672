# ======================================================================
# test_measure.py  crossings, values and integrals on hand waveforms
# ======================================================================
import pytest

from sorrel import measure
from sorrel.errors import SorrelError

TIME  = [0.0, 1.0, 2.0, 3.0]
RISE  = [0.0, 0.0, 2.0, 2.0]
FALL  = [2.0, 2.0, 0.0, 0.0]
RAMP  = [0.0, 1.0, 2.0, 3.0]
PULSE = ([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 2.0, 0.0, 0.0, 2.0, 2.0])
NANO  = [0.0, 1e-9, 2e-9, 3e-9]


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_rising_crossing_is_interpolated():
    assert measure.crossing(TIME, RISE, 1.0, True) == pytest.approx(1.5)


def test_falling_crossing_is_interpolated():
    assert measure.crossing(TIME, FALL, 0.5, False) == pytest.approx(1.75)


@pytest.mark.parametrize("after, expected", [(0.4, 0.5), (0.6, 3.5), (1.0, 3.5), (3.5, 3.5)])
def test_after_skips_earlier_crossings(after, expected):
    assert measure.crossing(*PULSE, 1.0, True, after) == pytest.approx(expected)


@pytest.mark.parametrize("values, rising", [([0.0, 1.0, 2.0, 2.0], True), ([2.0, 1.0, 0.0, 0.0], False)])
def test_crossing_exactly_at_a_sample(values, rising):
    assert measure.crossing(TIME, values, 1.0, rising) == 1.0
    assert measure.crossing(TIME, values, 1.0, rising, after=1.0) == 1.0


def test_missing_crossing_names_the_sense():
    with pytest.raises(SorrelError, match="out has no falling crossing of 3"):
        measure.crossing(TIME, RISE, 3.0, False, name="out")
    with pytest.raises(SorrelError, match=r"no rising crossing of 1 after 4 s"):
        measure.crossing(*PULSE, 1.0, True, after=4.0)


def test_sense_matters():
    with pytest.raises(SorrelError, match="no rising crossing"):
        measure.crossing(TIME, FALL, 1.0, True)
    with pytest.raises(SorrelError, match="no falling crossing"):
        measure.crossing(TIME, RISE, 1.0, False)


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------

@pytest.mark.parametrize("when, expected", [(0.0, 0.0), (2.0, 2.0), (3.0, 2.0), (1.25, 0.5), (1.5, 1.0)])
def test_value_at_samples_and_between(when, expected):
    assert measure.value_at(TIME, RISE, when) == pytest.approx(expected)


def test_value_just_past_the_end_is_the_end():
    assert measure.value_at(NANO, RISE, 3e-9 * (1 + 1e-13)) == 2.0
    assert measure.value_at(NANO, RISE, sum([0.1e-9] * 30)) == 2.0


@pytest.mark.parametrize("when", [3.1e-9, 3e-9 * (1 + 1e-11), -0.1e-9])
def test_value_outside_fails(when):
    with pytest.raises(SorrelError, match="lies outside the simulation"):
        measure.value_at(NANO, RISE, when)


# ----------------------------------------------------------------------
# Integrals
# ----------------------------------------------------------------------

def test_integral_of_a_ramp():
    # (2.5^2 - 0.5^2) / 2
    assert measure.integral(TIME, RAMP, 0.5, 2.5) == pytest.approx(3.0)


@pytest.mark.parametrize("start, end, expected", [(1.5, 2.5, 1.75), (0.5, 2.5, 2.0), (1.0, 2.0, 1.0), (0.0, 3.0, 3.0)])
def test_integral_of_a_step(start, end, expected):
    assert measure.integral(TIME, RISE, start, end) == pytest.approx(expected)


def test_integral_to_the_end_by_rounding():
    assert measure.integral(NANO, RAMP, 2e-9, 3e-9 * (1 + 1e-13)) == pytest.approx(2.5e-9)


@pytest.mark.parametrize("start, end", [(-1.0, 2.0), (1.0, 4.0), (3.5, 4.0)])
def test_integral_outside_fails(start, end):
    with pytest.raises(SorrelError, match="lies outside the simulation"):
        measure.integral(TIME, RAMP, start, end)


@pytest.mark.parametrize("start, end", [(1.0, 1.0), (2.0, 1.0)])
def test_integral_needs_a_window(start, end):
    with pytest.raises(SorrelError):
        measure.integral(TIME, RAMP, start, end)


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------

def test_rising_transition():
    # 20% and 80% of a 2 V swing
    assert measure.transition(TIME, RISE, 0.4, 1.6, True, 0.0) == pytest.approx((1.2, 1.8))


def test_falling_transition_reports_the_high_crossing_first():
    assert measure.transition(TIME, FALL, 0.4, 1.6, False, 0.0) == pytest.approx((1.2, 1.8))


def test_transition_after_an_earlier_edge():
    assert measure.transition(*PULSE, 0.4, 1.6, True, 2.0) == pytest.approx((3.2, 3.8))
    assert measure.transition(*PULSE, 0.4, 1.6, False, 0.0) == pytest.approx((1.2, 1.8))
