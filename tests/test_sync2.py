# ======================================================================
# test_sync2.py  sosy_sync2_1 benches against the flip-flop and by hand
# ======================================================================
from pathlib import Path

import pytest
from helpers import plain_deck

from sorrel import char, corners, liberty, measure, paths, spice, tau

CELL = "sosy_sync2_1"
FLOP = "sosy_dfxmh_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
CASES = Path(__file__).parent / "cases" / "char"
NETLIST = paths.ROOT / "build" / "extracted" / f"{CELL}.spice"
KIT_NETLIST = paths.ROOT / "build" / "extracted" / f"{KIT}.spice"
TT = corners.CORNERS["tt"]
NS, PS = 1e-9, 1e-12


def typical(cell):
    path = paths.ROOT / "lib" / "tt" / f"{cell}.lib"
    return liberty.parse(path.read_text(), str(path)).first("cell", cell)


def timing(cell, pin, kind):
    [found] = [group for group in typical(cell).first("pin", pin).all("timing")
               if group.value("timing_type") == kind]
    return found


def extracted(path):
    assert path.is_file(), f"{path} is missing: make extract writes it"
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    opened = char.Bench(CELL, TT, extracted(NETLIST), tmp_path_factory.mktemp("sync2"))
    yield opened
    opened.close()


# ----------------------------------------------------------------------
# Stage presets and pulse expectations, worked by hand
# ----------------------------------------------------------------------
def test_pulse_presets_alternate_from_the_first_stage():
    assert char.pulse_presets(1, 1) == [0]
    assert char.pulse_presets(2, 1) == [0, 1]
    assert char.pulse_presets(3, 0) == [1, 0, 1]


@pytest.mark.parametrize("high, masters, slaves", [
    # high pulse: each slave takes its master; CLK then low, so master2 follows slave1
    (True, [1, 1], [1, 0]),
    # low pulse: each master takes the stage before; CLK then high, each slave follows
    (False, [1, 0], [1, 0]),
])
def test_pulse_moves_every_stage_on_by_one(high, masters, slaves):
    assert char.pulse_expected(2, high, 1) == (masters, slaves)
    flipped = char.pulse_expected(2, high, 0)
    assert flipped == ([1 - value for value in masters], [1 - value for value in slaves])


def test_stage_states_at_rest():
    stages = char.CELL_NETS[CELL]
    assert char.stage_states(stages, 1, 0, (1, 0)) == {"master1": 1, "slave1": 1, "master2": 0, "slave2": 0}
    # CLK low: master1 follows D, master2 follows slave1
    assert char.stage_states(stages, 0, 0, (1, 0)) == {"master1": 0, "slave1": 1, "master2": 1, "slave2": 0}


def test_latch_names_give_kind_and_stage():
    assert [char.latch_kind(name) for name in ("master", "slave1", "master2")] == ["master", "slave", "master"]
    assert [char.latch_stage(name) for name in ("master", "slave1", "master2", "slave12")] == [1, 1, 2, 12]
    with pytest.raises(char.SorrelError, match="not a latch name"):
        char.latch_stage("clock")


# ----------------------------------------------------------------------
# Liberty of the synchroniser
# ----------------------------------------------------------------------
def test_one_ff_group_a_stage():
    flops = typical(CELL).all("ff")
    assert [flop.name for flop in flops] == ["IQ1", "IQ"]
    text = (paths.ROOT / "lib" / "tt" / f"{CELL}.lib").read_text()
    assert 'ff ("IQ1","IQ1_N")' in text and 'ff ("IQ","IQ_N")' in text
    assert [flop.value("next_state") for flop in flops] == ["D", "IQ1"]
    assert typical(CELL).first("pin", "Q").value("function") == "IQ"


def test_first_stage_energy_has_its_own_clock_groups():
    clock = typical(CELL).first("pin", "CLK")
    conditions = sorted(group.value("when") for group in clock.all("internal_power"))
    assert conditions == ["!D&!Q", "!D&Q", "D&!Q", "D&Q"]


def test_leakage_of_a_hidden_stage_is_averaged():
    leakage = [{"clock": 1, "data": 0, "q": 0, "power": 3.0, "stages": [0, 0]},
               {"clock": 1, "data": 0, "q": 0, "power": 5.0, "stages": [1, 0]}]
    assert char.leakage_states(leakage) == [((1, 0, 0), 4.0)]
    assert char.leakage_states(list(reversed(leakage))) == [((1, 0, 0), 4.0)]


# ----------------------------------------------------------------------
# DR-9: setup judged at the first stage, not at Q
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_agrees_with_the_flip_flop(edge):
    # one table point, the middle slews
    ours = liberty.read_table(timing(CELL, "D", "setup_rising").first(f"{edge}_constraint")).values[1][1]
    flop = liberty.read_table(timing(FLOP, "D", "setup_rising").first(f"{edge}_constraint")).values[1][1]
    assert abs(ours - flop) <= 0.005


def capture_at_q(bench, slew_ns, offset, kind="setup", data_rising=True):
    """A constraint run judged at Q. D moves as in sorrel char's setup or
    hold bench around the capturing edge, and Q is timed from the next
    edge, one 2 ns period later. Returns Q's delay, or None where Q ends
    on the wrong value."""
    vdd, r = bench.vdd, char.ramp(slew_ns)
    first_edge = 0.2 * NS
    edge = first_edge + 2 * (1.0 * NS + 2 * r) + 2 * abs(offset)
    following = edge + 2.0 * NS
    clock = char.levels(vdd, 0, [(first_edge, r), ((first_edge + edge) / 2, r), (edge, r),
                                 (edge + 1.0 * NS, r), (following, r)])
    clock_middle = edge + r / 2
    if kind == "setup":
        captured = 1 if data_rising else 0
        data = char.levels(vdd, 1 - captured, [(clock_middle - offset - r / 2, r)])
    else:
        captured = 0 if data_rising else 1
        data = char.levels(vdd, 1 - captured, [(first_edge + r + 0.5 * NS, r), (clock_middle + offset - r / 2, r)])
    bench.preset({name: 1 - captured for name in bench.stages.latches})
    stop = following + 2.0 * NS
    waves = bench.run(clock, data, char.CONSTRAINT_LOAD * char.PF, stop)
    if abs(measure.value_at(waves.time, waves["v(q)"], stop) - captured * vdd) > char.SETTLED * vdd:
        return None
    clock_time = measure.crossing(waves.time, waves["v(clk)"], 0.5 * vdd, True, following, "CLK")
    return measure.crossing(waves.time, waves["v(q)"], 0.5 * vdd, captured == 1, following, "Q") - clock_time


def test_setup_judged_at_q_collapses_to_the_balance_point(bench):
    slew = liberty.CONSTRAINT_SLEWS[0]
    setup = liberty.read_table(timing(CELL, "D", "setup_rising").first("rise_constraint")).values[0][0] * NS

    # the least offset at which stage 1 ends on the new value at all, to 0.5 ps
    balance = char.least_passing(lambda offset: char.capture(bench, "setup", True, slew, slew, offset) is not None,
                                 setup, (-1.5 * NS, 2.5 * NS), tolerance=0.5 * PS, what="balance")

    # the 10% push-out rule applied at Q holds 1 ps past the balance point
    # and fails 1 ps short of it, far short of the written setup
    settled = capture_at_q(bench, slew, 3.0 * NS)
    assert settled is not None

    def passes(offset):
        delay = capture_at_q(bench, slew, offset)
        return delay is not None and delay <= char.PUSH_OUT * settled

    assert passes(balance + 1 * PS)
    assert not passes(balance - 1 * PS)
    assert setup - balance > 10 * PS


# signoff's arcs check cannot simulate the setup and hold of a cell whose
# Q follows D two edges later, and notes them as not simulated
@pytest.mark.parametrize("kind, edge", [
    ("setup", "rise"), ("setup", "fall"), ("hold", "rise"),
    pytest.param("hold", "fall", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: judged at Q, D falling 30% short of its hold (-109.1 against -83.9 ps at the middle "
        "slews, tt) is still captured right; stage 1 pushes out but resolves long before the edge that "
        "moves Q, so only the first-stage test below sees it"))),
])
def test_cell_works_at_its_constraint_and_fails_30_percent_short(bench, kind, edge):
    slew = liberty.CONSTRAINT_SLEWS[1]
    written = liberty.read_table(timing(CELL, "D", f"{kind}_rising").first(f"{edge}_constraint")).values[1][1] * NS
    rising = edge == "rise"
    settled = capture_at_q(bench, slew, 3.0 * NS, kind, rising)
    assert settled is not None

    def works(offset):
        delay = capture_at_q(bench, slew, offset, kind, rising)
        return delay is not None and delay <= char.PUSH_OUT * settled

    assert works(written)
    assert not works(written - 0.3 * abs(written))


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")])
def test_first_stage_is_disturbed_30_percent_short(bench, kind, edge):
    slew = liberty.CONSTRAINT_SLEWS[1]
    written = liberty.read_table(timing(CELL, "D", f"{kind}_rising").first(f"{edge}_constraint")).values[1][1] * NS
    rising = edge == "rise"
    settled = char.capture(bench, kind, rising, slew, slew, 3.0 * NS)

    def works(offset):
        delay = char.capture(bench, kind, rising, slew, slew, offset)
        return delay is not None and delay <= char.PUSH_OUT * settled

    assert works(written)
    assert not works(written - 0.3 * abs(written))


# ----------------------------------------------------------------------
# Setup with stage 2 changing on the timed edge
# ----------------------------------------------------------------------
def test_setup_holds_with_stage_2_holding_or_changing(bench):
    # tt, CLK 1.5 ns, D 10 ps, D rising: stage 2 holds 0 through the timed
    # edge, or falls from 1 on it as data toggling every cycle leaves it
    table = liberty.read_table(timing(CELL, "D", "setup_rising").first("rise_constraint"))
    assert (table.index_1[2], table.index_2[0]) == (1.5, 0.01)
    written = table.values[2][0] * NS
    needed = [char.constraint_point(bench, "setup", True, 1.5, 0.01, written, states=(later,)) for later in (0, 1)]
    larger = max(needed)
    assert abs(written - larger) <= max(0.05 * abs(larger), 2 * PS)


# ----------------------------------------------------------------------
# DR-14: the written CLK pulse widths hold every latch
# ----------------------------------------------------------------------
@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_written_pulse_width_holds_every_latch(bench, high):
    slew = liberty.CONSTRAINT_SLEWS[0]
    check = timing(CELL, "CLK", "min_pulse_width")
    table = check.first("rise_constraint" if high else "fall_constraint")
    width = liberty.read_table(table).values[0][0] * NS
    assert 0.9 * width > char.ramp(slew)
    assert all(char.pulse_holds(bench, high, slew, width, value) for value in (0, 1))
    assert not all(char.pulse_holds(bench, high, slew, 0.9 * width, value) for value in (0, 1))


# ----------------------------------------------------------------------
# Second simulations
# ----------------------------------------------------------------------
def test_first_stage_energy_against_a_plain_deck(tmp_path):
    # D high with every stage low: stage 1 takes the 1 while Q holds
    measured = plain_deck(CASES / "sync2_first_energy.sp", tmp_path, extracted(NETLIST))
    assert measured["qhigh"] < 0.02
    assert measured["sbone"] < 0.02
    energy = -1.8 * measured["charge"] / 1e-12

    clock = typical(CELL).first("pin", "CLK")
    [power] = [group for group in clock.all("internal_power") if group.value("when") == "D&!Q"]
    rise = liberty.read_table(power.first("rise_power")).values[0]
    fall = liberty.read_table(power.first("fall_power")).values[0]
    assert liberty.SLEWS[3] == pytest.approx(0.1224745, rel=1e-5)
    assert energy == pytest.approx(rise[3] + fall[3], rel=0.05)

    # the quiet clock (every stage steady) costs less than a stage changing
    [quiet] = [group for group in clock.all("internal_power") if group.value("when") == "D&Q"]
    steady = liberty.read_table(quiet.first("rise_power")).values[0][3] + \
        liberty.read_table(quiet.first("fall_power")).values[0][3]
    assert energy > 1.1 * steady


def test_pair_clock_to_q_matches_the_liberty(tmp_path):
    # the tau bench times Q two edges after D; the Liberty, one edge after
    # the first stage is preset
    netlists = {CELL: extracted(NETLIST), KIT: extracted(KIT_NETLIST)}
    session = spice.Session(tau.pair_deck(CELL, KIT, TT, netlists, None), tmp_path, spice.TIMEOUT)
    try:
        load = liberty.LOADS[2] * 1e-12
        delays = tau.clock_to_q(session, TT.vdd, load, TT, (2, 1))
    finally:
        session.close()
    arc = timing(CELL, "Q", "rising_edge")
    for edge in ("rise", "fall"):
        table = liberty.read_table(arc.first(f"cell_{edge}")).values
        assert delays[("dut", edge)] / NS == pytest.approx(table[3][2], abs=0.002)
