# ======================================================================
# test_ended.py  transients that end at their measurement, against
# full-length ones, one point of each cell
# ======================================================================
import pytest

from sorrel import char, corners, liberty, measure, paths, spice, tau

TT = corners.CORNERS["tt"]
NS, PS = 1e-9, 1e-12
CELLS = paths.CELLS


def extracted(cell):
    path = paths.ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: make extract writes it"
    return path


@pytest.fixture(scope="module", params=CELLS)
def bench(request, tmp_path_factory):
    opened = char.Bench(request.param, TT, extracted(request.param), tmp_path_factory.mktemp(request.param))
    yield opened
    opened.close()


def committed_constraint(cell, key, i, j):
    path = paths.ROOT / "lib" / "tt" / f"{cell}.lib"
    guesses = char.liberty_guesses(liberty.parse(path.read_text(), str(path)), cell)
    return char.guess_at(guesses, key, i, j)


# ----------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------
# the middle point of the table, sized from the point before it
SLEW, LOAD = liberty.SLEWS[3], liberty.LOADS[3]
BEFORE = (liberty.SLEWS[3], liberty.LOADS[2])


def test_delay_point_ended_as_at_full_length(bench):
    neighbour = (*BEFORE, char.delay_point(bench, *BEFORE))
    ended = char.delay_point(bench, SLEW, LOAD, neighbour, note=pytest.fail)
    full = char.delay_point(bench, SLEW, LOAD)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert ended[key] == pytest.approx(full[key], abs=0.2e-3), key
    for key in ("rise_power", "fall_power"):
        assert ended[key] == pytest.approx(full[key], rel=0.005), key
    # the ended runs are shorter than the full-length rule
    for rising in (True, False):
        assert char.predicted_stop(neighbour, rising, SLEW, LOAD) < 0.7 * char.half_period(SLEW, LOAD, TT)


def settle_time(bench, rising):
    """When Q last lies outside the settled band, after the measured edge."""
    waves, edge, end = char.delay_run(bench, SLEW, LOAD, rising)
    rail = bench.vdd if rising else 0.0
    outside = [t for t, v in zip(waves.time, waves["v(q)"]) if t > edge and abs(v - rail) > char.SETTLED * bench.vdd]
    return outside[-1] - edge


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_run_just_short_of_the_settle_fails_in_one_line(bench, rising):
    settle = settle_time(bench, rising)
    with pytest.raises(char.Unsettled) as error:
        char.delay_edge(bench, SLEW, LOAD, rising, settle - 10 * PS)
    assert "\n" not in str(error.value)
    assert "the run ended" in str(error.value)
    measured = char.delay_edge(bench, SLEW, LOAD, rising, settle + 10 * PS)
    key = "cell_rise" if rising else "cell_fall"
    assert measured[key] == pytest.approx(char.delay_edge(bench, SLEW, LOAD, rising)[key], abs=0.2e-3)


def test_unsettled_run_is_run_again_at_full_length(bench, monkeypatch):
    # a neighbour that predicts far too short a run
    neighbour = (SLEW, LOAD, {"cell_rise": 0.01, "cell_fall": 0.01, "rise_transition": 0.001,
                              "fall_transition": 0.001})
    monkeypatch.setattr(char, "SETTLE_MARGIN", 0.0)
    notes = []
    results = char.delay_point(bench, SLEW, LOAD, neighbour, note=notes.append)
    assert len(notes) == 2 and all("run again at full length" in note for note in notes)
    assert results["cell_rise"] == pytest.approx(char.delay_point(bench, SLEW, LOAD)["cell_rise"], abs=0.2e-3)


# ----------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------

def test_setup_point_ended_as_at_full_length(bench):
    slew = liberty.CONSTRAINT_SLEWS[1]
    guess = committed_constraint(bench.cell, "setup_rise", 1, 1)
    ended = char.constraint_point(bench, "setup", True, slew, slew, guess)
    full = char.constraint_point(bench, "setup", True, slew, slew, guess, ended=False)
    assert ended == pytest.approx(full, abs=0.2 * PS)


# ----------------------------------------------------------------------
# Decay
# ----------------------------------------------------------------------

def test_first_master_decay_ended_as_at_full_length(bench, tmp_path, monkeypatch):
    cell = bench.cell
    latch = tau.first_master(tau.latch_nets(cell))
    opened = tau.LatchBench(cell, TT, extracted(cell), None, tmp_path, spice.TIMEOUT)
    try:
        ended = tau.decay_latch(opened, latch, extracted(cell), cell)
        ended_transients = opened.transients
        ended_time = opened.session.profile["other"]["simulated_s"]
        monkeypatch.setattr(tau, "DECAY_TAUS", 1e6)
        full = tau.decay_latch(opened, latch, extracted(cell), cell)
    finally:
        opened.close()
    assert ended_transients == 2
    assert ended["tau"] == pytest.approx(full["tau"], rel=0.002)
    assert ended["regen_db"] == pytest.approx(full["regen_db"], abs=0.1)
    assert 2 * ended_time < opened.session.profile["other"]["simulated_s"] - ended_time
