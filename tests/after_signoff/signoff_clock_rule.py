# ======================================================================
# signoff_clock_rule.py  sosy_sync2_1's Tw and clock rule after signoff
# ======================================================================
import pytest

from sorrel import tau

CORNERS = ["tt", "ss"]


@pytest.fixture(scope="module")
def signoff():
    return tau.signoff_values(), tau.spec_figures()


@pytest.mark.parametrize("corner", CORNERS)
def test_window_of_the_synchroniser_within_five_percent_of_the_flip_flop(signoff, corner):
    percent = tau.window_deviation(*signoff, "tau_sync2_1", corner)
    assert tau.within_rule(percent), f"Tw of sosy_sync2_1 is {percent:.2f}% from sosy_dfxmh_1's at {corner}"


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_rule_of_the_synchroniser(signoff, corner):
    percent = tau.signoff_figure(*signoff, "tau_sync2_1.clock_rule_pct", corner)
    assert tau.within_rule(percent), f"clock_rule_pct of sosy_sync2_1 is {percent:.2f} at {corner}"
