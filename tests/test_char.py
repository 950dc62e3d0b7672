# ======================================================================
# test_char.py  characterisation benches, bisection and jobs
# ======================================================================
import math
from pathlib import Path

import pytest
from helpers import fails_in_one_line, plain_deck

from sorrel import char, corners, liberty, paths, spice
from sorrel.errors import SorrelError

CELL = "sosy_dfxmh_1"
CASES = Path(__file__).parent / "cases" / "char"
NETLIST = paths.ROOT / "build" / "extracted" / f"{CELL}.spice"
TYPICAL = paths.ROOT / "lib" / "tt" / f"{CELL}.lib"
TOLERANCE = char.TOLERANCE
WIDE = (-1.5e-9, 2.5e-9)


class Counter:
    """A pass test with a threshold, counting its calls."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.points = []

    def __call__(self, value):
        self.points.append(value)
        return value >= self.threshold


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.123e-9, -0.0457e-9, 2.4e-9])
def test_wide_bracket_finds_the_threshold(threshold):
    test = Counter(threshold)
    found = char.least_passing(test, None, WIDE)
    assert threshold <= found <= threshold + TOLERANCE
    assert len(test.points) == 2 + math.ceil(math.log2((WIDE[1] - WIDE[0]) / TOLERANCE))


@pytest.mark.parametrize("guess", [0.123e-9 + 0.02e-12, 0.123e-9 - 1e-9, 0.123e-9 + 1.3e-9])
def test_guess_near_or_far(guess):
    test = Counter(0.123e-9)
    found = char.least_passing(test, guess, WIDE)
    assert 0.123e-9 <= found <= 0.123e-9 + TOLERANCE


def test_near_guess_takes_few_steps():
    near, wide = Counter(0.123e-9), Counter(0.123e-9)
    char.least_passing(near, 0.123e-9 + 0.01e-12, WIDE)
    char.least_passing(wide, None, WIDE)
    assert len(near.points) <= 4
    assert len(near.points) < len(wide.points) / 4


def reach(guess, upward):
    """The farthest point that the widenings test, in one direction."""
    test = Counter(math.inf if upward else -math.inf)
    with pytest.raises(SorrelError):
        char.least_passing(test, guess, WIDE)
    return max(test.points) if upward else min(test.points)


def test_widening_limit_just_past():
    guess = 0.1e-9
    farthest = reach(guess, upward=True)
    assert 0.123e-9 < farthest < 1e-3
    found = char.least_passing(Counter(farthest), guess, WIDE)
    assert farthest <= found <= farthest + TOLERANCE
    with pytest.raises(SorrelError, match="no miss and pass"):
        char.least_passing(Counter(farthest * (1 + 1e-9)), guess, WIDE)


def test_widening_limit_just_past_downward():
    guess = 0.1e-9
    farthest = reach(guess, upward=False)
    found = char.least_passing(Counter(farthest + TOLERANCE / 10), guess, WIDE)
    assert found >= farthest
    with pytest.raises(SorrelError, match="no miss and pass"):
        char.least_passing(Counter(farthest - TOLERANCE), guess, WIDE)


def test_calls_are_bounded_without_a_pass():
    test = Counter(math.inf)
    with pytest.raises(SorrelError):
        char.least_passing(test, 0.0, WIDE)
    assert len(test.points) == 2 + char.WIDENINGS


# ----------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("widths", [{0: 0.30e-9, 1: 0.20e-9}, {0: 0.20e-9, 1: 0.30e-9}])
def test_pulse_width_is_the_wider_stored_value(monkeypatch, widths):
    monkeypatch.setattr(char, "least_width", lambda bench, high, slew, value, guess: widths[value] + (0 if high else 1e-12))
    tables = char.pulse_group(None, {})
    assert tables["pulse_high"] == pytest.approx([0.30] * 3)
    assert tables["pulse_low"] == pytest.approx([0.301] * 3)


class LaterStates:
    """A capture whose first stage, in each state of the later stages,
    takes D from its own least offset, 5% slower than its own settled
    delay."""

    def __init__(self, least):
        self.least = least
        self.settled = {0: 50e-12, 1: 100e-12}
        self.runs = []

    def __call__(self, bench, kind, data_rising, clock_slew, data_slew, offset, settled_delay=None, later=0):
        self.runs.append(later)
        if offset == 3.0 * char.NS:
            return self.settled[later]
        return 1.05 * self.settled[later] if offset >= self.least[later] else None


def bare_bench(cell):
    """A bench of the cell's nets that has started no ngspice."""
    bench = char.Bench.__new__(char.Bench)
    bench.stages = char.CELL_NETS[cell]
    return bench


@pytest.mark.parametrize("least", [{0: 12e-12, 1: 7e-12}, {0: 7e-12, 1: 12e-12}])
def test_synchroniser_constraint_is_the_larger_state(monkeypatch, least):
    states = LaterStates(least)
    monkeypatch.setattr(char, "capture", states)
    found = char.constraint_point(bare_bench("sosy_sync2_1"), "setup", True, 1.5, 0.01, None)
    assert 12e-12 <= found <= 12e-12 + TOLERANCE
    assert set(states.runs) == {0, 1}


def test_synchroniser_state_with_a_delay_past_the_other_settled_delay(monkeypatch):
    # state 1's delay is 2.1 times state 0's settled delay, so state 1
    # judged against state 0's settled delay would never pass
    states = LaterStates({0: 7e-12, 1: 12e-12})
    monkeypatch.setattr(char, "capture", states)
    found = char.constraint_point(bare_bench("sosy_sync2_1"), "hold", False, 0.01, 1.5, 7e-12)
    assert 12e-12 <= found <= 12e-12 + TOLERANCE


def test_flip_flop_constraint_runs_one_state(monkeypatch):
    states = LaterStates({0: 7e-12, 1: 12e-12})
    monkeypatch.setattr(char, "capture", states)
    found = char.constraint_point(bare_bench("sosy_dfxmh_1"), "setup", False, 0.5, 0.5, None)
    assert 7e-12 <= found <= 7e-12 + TOLERANCE
    assert set(states.runs) == {0}


# ----------------------------------------------------------------------
# Full-precision edges (DR-2)
# ----------------------------------------------------------------------

class Stop(Exception):
    pass


class RecordingSession:
    def __init__(self):
        self.lines = []

    def command(self, *lines):
        self.lines += lines

    def tran(self, *arguments):
        raise Stop


def stimulus(offset):
    """The CLK and D vectors that a setup run sends, as one text."""
    bench = bare_bench(CELL)
    bench.vdd, bench.transients = 1.8, 0
    bench.session = RecordingSession()
    with pytest.raises(Stop):
        char.capture(bench, "setup", True, 0.01, 0.01, offset)
    return [line for line in bench.session.lines if line.startswith(("alter @vclk[pwl]", "alter @vd[pwl]"))]


def test_offsets_reach_ngspice_in_full():
    # D moves first and CLK follows it by the offset
    t0 = 0.0753173828125e-9
    texts = {"\n".join(stimulus(t0 + delta)) for delta in (0.0, 1e-15, 1e-16)}
    assert len(texts) == 3
    clock = stimulus(t0 + 1e-16)[0].split("= [")[1].rstrip(" ]").split()
    times = [float(value) for value in clock[::2]]
    assert any(abs(time - round(time, 15)) > 0 for time in times)


# ----------------------------------------------------------------------
# Jobs and the command
# ----------------------------------------------------------------------

def test_every_group_of_every_cell_and_corner_is_planned_once():
    both = list(corners.CORNERS.values())
    lists = char.plan(paths.CELLS, both, 2)
    jobs = [job for jobs in lists for job in jobs]
    assert len(jobs) == len(paths.CELLS) * len(both) * len(char.SESSIONS)
    for cell in paths.CELLS:
        for corner in both:
            groups = sorted(group for job in jobs if (job.cell, job.corner) == (cell, corner) for group in job.groups)
            assert groups == sorted(char.GROUPS)


class Priced(char.Job):
    def __init__(self, name, cost):
        super().__init__(name, corners.CORNERS["tt"], [name])
        self.price = cost

    @property
    def cost(self):
        return self.price


@pytest.mark.parametrize("costs", [(900.0, 700.0, 300.0, 200.0, 100.0), (100.0, 200.0, 300.0, 700.0, 900.0)])
def test_the_two_heaviest_jobs_go_to_different_workers_in_both_orders(costs):
    jobs = [Priced(f"job{cost:g}", cost) for cost in costs]
    lists = char.assign(jobs, 2)
    names = [[job.cell for job in worker] for worker in lists]
    assert names == [["job900", "job200"], ["job700", "job300", "job100"]]
    # longest first on each worker, and the work even
    assert [sum(job.cost for job in worker) for worker in lists] == [1100.0, 1100.0]


def test_one_worker_takes_every_job_longest_first():
    jobs = [Priced(f"job{cost:g}", cost) for cost in (300.0, 900.0, 100.0)]
    [worker] = char.assign(jobs, 1)
    assert [job.cell for job in worker] == ["job900", "job300", "job100"]


def test_no_workers_is_refused():
    with pytest.raises(SorrelError, match="not at least one"):
        char.assign([], 0)


def test_measured_costs_price_each_cell_and_corner():
    for cell in paths.CELLS:
        for corner in corners.CORNERS:
            assert set(char.MEASURED[(cell, corner)]) == set(char.GROUPS)
    sync = char.Job("sosy_sync2_1", corners.CORNERS["ss"], ["delay"])
    flop = char.Job("sosy_dfxmh_1", corners.CORNERS["ss"], ["delay"])
    assert sync.cost == char.MEASURED[("sosy_sync2_1", "ss")]["delay"]
    assert sync.cost > flop.cost


@pytest.mark.parametrize("argv, message", [
    (["char", "--cells", "nokit_dfxtp_1"], "unknown cell"),
    (["char", "--corners", "tt,ff"], "unknown corner ff"),
    (["char", "--corners", "tt,tt"], "names a corner twice"),
    (["char", "--corners", "tt,"], "empty entry"),
    (["char", "-j", "0"], "below 1"),
    (["char", "-j", "two"], "not a whole number"),
    (["char", "--timeout", "0"], "not a positive number of seconds"),
    (["char", "--timeout", "nan"], "not a positive number of seconds"),
])
def test_command_bad_input(capsys, argv, message):
    assert message in fails_in_one_line(capsys, argv)


def test_command_needs_the_extracted_netlist(capsys, tmp_path):
    error = fails_in_one_line(capsys, ["char", "--build", str(tmp_path)])
    assert "make extract" in error


@pytest.mark.parametrize("text, message", [
    (f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\nC0 ma VGND 1e-16\nC1 sa VGND 1e-16\n.ends\n",
     f"{CELL} has no net mb, which the bench probes"),
    (f"* r\xe9sistance\n.subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n".encode("latin-1"), "is not UTF-8 text"),
])
def test_command_refuses_a_netlist_before_any_simulation(capsys, tmp_path, text, message):
    folder = tmp_path / "extracted"
    folder.mkdir()
    netlist = folder / f"{CELL}.spice"
    netlist.write_bytes(text if isinstance(text, bytes) else text.encode())
    error = fails_in_one_line(capsys, ["char", "--build", str(tmp_path), "--cells", CELL, "--corners", "tt"])
    assert message in error
    assert not (tmp_path / "char").exists()


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(SorrelError, match="lacks ports Q"):
        char.deck(CELL, corners.CORNERS["tt"], netlist)
    netlist.write_text(".subckt other A\n.ends\n")
    with pytest.raises(SorrelError, match="no subcircuit"):
        char.deck(CELL, corners.CORNERS["tt"], netlist)


def test_committed_constraints_centre_the_brackets():
    library = liberty.parse(TYPICAL.read_text(), str(TYPICAL))
    guesses = char.liberty_guesses(library, CELL)
    assert sorted(guesses) == ["hold_fall", "hold_rise", "pulse_high", "pulse_low", "setup_fall", "setup_rise"]
    data = library.first("cell", CELL).first("pin", "D")
    [setup] = [timing for timing in data.all("timing") if timing.value("timing_type") == "setup_rising"]
    assert guesses["setup_fall"] == liberty.read_table(setup.first("fall_constraint")).values


# ----------------------------------------------------------------------
# Second simulation: plain decks against the committed Liberty
# ----------------------------------------------------------------------

def q_timing():
    library = liberty.parse(TYPICAL.read_text(), str(TYPICAL))
    output = library.first("cell", CELL).first("pin", "Q")
    return output.first("timing")


def test_clock_to_q_against_a_plain_deck(tmp_path):
    measured = plain_deck(CASES / "clk_to_q.sp", tmp_path, NETLIST)
    timing = q_timing()
    rise = liberty.read_table(timing.first("cell_rise"))
    fall = liberty.read_table(timing.first("cell_fall"))
    assert rise.index_1[2] == pytest.approx(0.0531329) and rise.index_2[4] == pytest.approx(0.0235923)

    # the deck's own figures, in ns, with a 1 ps tolerance
    tolerance = 0.001
    assert measured["rise"] * 1e9 == pytest.approx(rise.values[2][4], abs=tolerance)
    assert measured["fall"] * 1e9 == pytest.approx(fall.values[2][4], abs=tolerance)

    # a swapped edge or swapped indices would be far outside the tolerance
    assert abs(rise.values[2][4] - fall.values[2][4]) > 5 * tolerance
    assert abs(rise.values[2][4] - rise.values[4][2]) > 5 * tolerance


def test_clock_energy_against_ten_cycles(tmp_path):
    measured = plain_deck(CASES / "clk_energy.sp", tmp_path, NETLIST)
    assert measured["qlow"] > 1.78
    energy = -1.8 * measured["charge"] / 10 / 1e-12

    library = liberty.parse(TYPICAL.read_text(), str(TYPICAL))
    clock = library.first("cell", CELL).first("pin", "CLK")
    [power] = [group for group in clock.all("internal_power") if group.value("when") == "D&Q"]
    rise = liberty.read_table(power.first("rise_power")).values[0]
    fall = liberty.read_table(power.first("fall_power")).values[0]
    assert liberty.SLEWS[3] == pytest.approx(0.1224745, rel=1e-5)
    assert energy == pytest.approx(rise[3] + fall[3], rel=0.05)


# ----------------------------------------------------------------------
# Liberty from the group results
# ----------------------------------------------------------------------

def results(rise_transition, fall_transition):
    size, count = len(liberty.SLEWS), len(liberty.CONSTRAINT_SLEWS)
    table = lambda value: [[value] * size for _ in range(size)]
    square = lambda value: [[value] * count for _ in range(count)]
    return {
        "delay": {"cell_rise": table(0.30), "cell_fall": table(0.31), "rise_transition": table(rise_transition),
                  "fall_transition": table(fall_transition), "rise_power": table(0.04), "fall_power": table(0.05)},
        "constraint": {"setup_rise": square(0.07), "setup_fall": square(0.08),
                       "hold_rise": square(-0.04), "hold_fall": square(-0.01)},
        "pulse": {"pulse_high": [0.15] * count, "pulse_low": [0.17] * count},
        "static": {"leakage": [{"clock": clock, "data": data, "q": q, "power": 0.1 + clock + 2 * data + 4 * q}
                               for clock in (0, 1) for data in (0, 1) for q in (0, 1)],
                   "capacitance": {"CLK": {"rise": 0.0018, "fall": 0.0020}, "D": {"rise": 0.0019, "fall": 0.0019}}},
        "energy": {f"{pin}_{level}_{edge}": [0.01] * size
                   for pin in ("clock", "data") for level in (0, 1) for edge in ("rise", "fall")},
    }


@pytest.mark.parametrize("rise, fall", [(1.71, 0.69), (0.69, 1.71)])
def test_output_slew_limit_is_the_slowest_edge(rise, fall):
    cell = char.cell_group(CELL, results(rise, fall))
    assert cell.first("pin", "Q").value("max_transition") == pytest.approx(1.71)


def test_tables_land_on_their_arcs():
    cell = char.cell_group(CELL, results(0.1, 0.2))
    clock, data = cell.first("pin", "CLK"), cell.first("pin", "D")
    pulse = clock.first("timing")
    assert liberty.read_table(pulse.first("rise_constraint")).values == [[0.15] * 3]
    assert liberty.read_table(pulse.first("fall_constraint")).values == [[0.17] * 3]
    kinds = {timing.value("timing_type"): timing for timing in data.all("timing")}
    assert liberty.read_table(kinds["setup_rising"].first("fall_constraint")).values[0][0] == pytest.approx(0.08)
    assert liberty.read_table(kinds["hold_rising"].first("rise_constraint")).values[0][0] == pytest.approx(-0.04)
    assert clock.value("capacitance") == pytest.approx(0.0019)
    leakage = {item.value("when"): item.value("value") for item in cell.all("leakage_power")}
    assert leakage["CLK&!D&Q"] == pytest.approx(5.1)
    assert cell.value("cell_leakage_power") == pytest.approx(3.6)


def test_a_guess_that_holds_takes_two_steps_and_is_returned():
    # the threshold just above the guess's lower end, as a rebuilt library finds it
    guess = 0.3550529536697242e-9
    test = Counter(guess - TOLERANCE * 0.4)
    assert char.least_passing(test, guess, WIDE) == guess
    assert test.points == [guess - TOLERANCE, guess]
