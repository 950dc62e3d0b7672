# ======================================================================
# test_spice.py  ngspice numbers, wrdata files and sessions
# ======================================================================
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
from helpers import fake_tool

from sorrel import measure, spice
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "spice"
DECK = (CASES / "rc.sp").read_text()
STANDIN = CASES / "standin.py"

# rc stage: 1 kOhm into 1 pF, source stepping from 0.2 V
TAU   = 1e-9
START = 0.2
PROBE = 2e-9


def rc_value(final, when=PROBE):
    return START + (final - START) * (1 - math.exp(-when / TAU))


def one_line_error(call, *arguments, **options):
    with pytest.raises(SorrelError) as caught:
        call(*arguments, **options)
    message = str(caught.value)
    assert len(message.splitlines()) == 1
    return message


# ----------------------------------------------------------------------
# Numbers and pwl vectors (DR-2)
# ----------------------------------------------------------------------

def test_number_keeps_every_digit():
    # six digits, as ngspice's $& keeps them, would merge these two edges
    near, far = 3e-9 + 1e-16, 3e-9 + 1e-15
    assert f"{near:.6g}" == f"{far:.6g}"
    assert spice.number(near) == "3.0000001e-09"
    assert spice.number(far) == "3.000001e-09"
    assert float(spice.number(near)) == near
    assert float(spice.number(far)) == far


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_number_refuses_nan_and_inf(value):
    assert "not a finite number" in one_line_error(spice.number, value)


def test_pwl_text():
    assert spice.pwl([(0, 0.2), (1e-12, 1.8)]) == "[ 0.0 0.2 1e-12 1.8 ]"


@pytest.mark.parametrize("points", [[(0, 0), (1e-9, 1), (1e-9, 0)], [(1e-9, 0), (0, 1)]])
def test_pwl_times_must_rise(points):
    assert "pwl times do not rise" in one_line_error(spice.pwl, points)


# ----------------------------------------------------------------------
# Wrdata files
# ----------------------------------------------------------------------

def test_wrdata_is_read():
    waves = spice.read_wrdata(CASES / "good.txt", ["v(a)", "I(VX)"])
    assert waves.time == [0.0, 1e-9, 2e-9]
    assert waves["v(a)"] == [0.0, 0.9, 1.8]
    assert waves["i(vx)"] == [0.0, -1.25e-5, -2.5e-6]
    assert "no vector v(b)" in one_line_error(waves.__getitem__, "v(b)")


@pytest.mark.parametrize("file, names, message", [
    ("missing_column.txt", ["v(a)", "i(vx)"], "has columns"),
    ("good.txt",           ["v(a)"],          "has columns"),
    ("short_row.txt",      ["v(a)", "i(vx)"], "short_row.txt:3: 2 values, expected 3"),
    ("not_number.txt",     ["v(a)", "i(vx)"], "not_number.txt:3: unreadable line"),
    ("not_finite.txt",     ["v(a)", "i(vx)"], "not_finite.txt:3: a value is not finite"),
    ("empty.txt",          ["v(a)"],          "is empty"),
    ("absent.txt",         ["v(a)"],          "cannot read simulation output"),
])
def test_bad_wrdata_fails(file, names, message):
    assert message in one_line_error(spice.read_wrdata, CASES / file, names)


# ----------------------------------------------------------------------
# Session with ngspice
# ----------------------------------------------------------------------

@pytest.fixture
def session(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with spice.Session(DECK, tmp_path / "run", timeout=20) as session:
        yield session


def test_transient_matches_the_rc_value(session):
    waves = session.tran(1e-11, 5e-9, ["v(out)"])
    assert measure.value_at(waves.time, waves["v(out)"], PROBE) == pytest.approx(rc_value(1.0), rel=0.01)
    assert session.stalls == 0


def test_operating_point(session):
    assert session.op(["v(out)"]) == pytest.approx({"v(out)": START})


def test_alter_changes_the_next_transient(session):
    session.command(f"alter @v1[pwl] = {spice.pwl([(0, START), (1e-12, 0.6)])}")
    waves = session.tran(1e-11, 5e-9, ["v(out)"])
    assert measure.value_at(waves.time, waves["v(out)"], PROBE) == pytest.approx(rc_value(0.6), rel=0.01)


def test_bogus_command_fails(session):
    assert "no such command" in one_line_error(session.command, "bogus")


def test_session_closes(tmp_path):
    session = spice.Session(DECK, tmp_path / "run", timeout=20)
    session.op(["v(out)"])
    session.close()
    assert session.process.returncode == 0
    assert "op" in (tmp_path / "run" / "session.txt").read_text().split("\n")


# ----------------------------------------------------------------------
# Session with a stand-in ngspice
# ----------------------------------------------------------------------

@pytest.fixture
def standin(tmp_path, monkeypatch):
    def install(mode):
        script = f'exec "{sys.executable}" "{STANDIN}" {mode} "$@"\n'
        folder = fake_tool(tmp_path / "bin", "ngspice", script)
        monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
        return tmp_path / "run"
    return install


def transient_steps(folder):
    lines = (folder / "session.txt").read_text().splitlines()
    return [float(line.split()[1]) for line in lines if line.startswith("tran ")]


def test_stalled_transient_is_retried(standin):
    folder = standin("stall-once")
    with spice.Session(DECK, folder, timeout=5) as session:
        waves = session.tran(1e-11, 2e-9, ["v(a)", "i(vx)"])
        assert session.stalls == 1
    assert waves.time == [0.0, 1e-9, 2e-9]
    assert waves["i(vx)"] == [0.0, 0.5, 1.0]
    assert transient_steps(folder) == [1e-11, pytest.approx(0.97e-11, abs=0)]


def test_transient_that_always_stalls_fails(standin):
    folder = standin("stall-always")
    with spice.Session(DECK, folder, timeout=5) as session:
        message = one_line_error(session.tran, 1e-11, 2e-9, ["v(a)"])
        assert session.stalls == 3
    assert "stalled at every step" in message
    assert transient_steps(folder) == pytest.approx([1e-11, 0.97e-11, 0.93e-11], abs=0)


def test_benign_bsim_warnings_pass(standin):
    with spice.Session(DECK, standin("bsim"), timeout=5) as session:
        assert session.tran(1e-11, 2e-9, ["v(a)"])["v(a)"] == [0.0, 0.5, 1.0]


def test_other_warnings_fail(standin):
    with spice.Session(DECK, standin("warning"), timeout=5) as session:
        message = one_line_error(session.tran, 1e-11, 2e-9, ["v(a)"])
        assert session.stalls == 0
    assert "Warning: something else" in message


@pytest.mark.parametrize("mode", ["mute", "hang"])
def test_silent_ngspice_times_out(standin, mode):
    began = time.monotonic()
    message = one_line_error(spice.Session, DECK, standin(mode), timeout=1)
    assert "no answer in 1 s" in message
    assert time.monotonic() - began < 5


def test_ngspice_that_exits_at_start_fails(standin):
    message = one_line_error(spice.Session, DECK, standin("exit"), timeout=5)
    assert "the process has ended" in message
    assert "cannot open the deck" in message


def test_reason_is_kept_when_ngspice_ends_before_the_first_command(standin, monkeypatch):
    # Let the process end before the first command is written. ngspice that
    # refuses its deck can be gone that early by chance of scheduling.
    class Finished(subprocess.Popen):
        def __init__(self, *arguments, **options):
            super().__init__(*arguments, **options)
            self.wait()

    monkeypatch.setattr(spice.subprocess, "Popen", Finished)
    message = one_line_error(spice.Session, DECK, standin("exit"), timeout=5)
    assert "cannot open the deck" in message


def test_close_releases_the_pipes_of_an_ended_process(standin):
    session = spice.Session(DECK, standin("normal"), timeout=5)
    assert "the process has ended" in one_line_error(session.command, "quit")
    session.process.wait()
    session.close()
    assert session.process.stdin.closed


def test_operating_point_of_the_stand_in(standin):
    with spice.Session(DECK, standin("op-0.25"), timeout=5) as session:
        assert session.op(["v(a)", "v(b)"]) == {"v(a)": 0.25, "v(b)": 0.25}


@pytest.mark.parametrize("value, message", [("nan", "ngspice gave nan"), ("-inf", "ngspice gave -inf"),
                                            ("1.2.3", "unreadable number 1.2.3")])
def test_operating_point_that_is_not_a_number_fails(standin, value, message):
    with spice.Session(DECK, standin(f"op-{value}"), timeout=5) as session:
        error = one_line_error(session.op, ["v(a)", "v(b)"])
    assert message in error and "operating point" in error


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "cannot run ngspice" in one_line_error(spice.Session, DECK, tmp_path / "run")


# ----------------------------------------------------------------------
# Profile
# ----------------------------------------------------------------------

def test_profile_counts_each_group_apart(session):
    session.group = "first"
    session.tran(1e-11, 5e-9, ["v(out)"])
    session.tran(1e-11, 3e-9, ["v(out)"])
    session.group = "second"
    session.op(["v(out)"])
    session.command("alter r1 = 2k")
    first, second = session.profile["first"], session.profile["second"]
    assert first["transients"] == 2
    assert first["simulated_s"] == pytest.approx(8e-9, rel=1e-6)
    assert second["transients"] == 0 and second["simulated_s"] == 0.0
    assert first["seconds"] > 0 and second["seconds"] > 0


def test_run_that_a_stop_condition_ends_counts_to_its_end(session):
    session.group = "stopped"
    session.command("stop when v(out) > 0.8")
    waves = session.tran(1e-11, 5e-9, ["v(out)"])
    assert waves.time[-1] < 3e-9
    assert session.profile["stopped"]["simulated_s"] == pytest.approx(waves.time[-1], rel=1e-9)
    assert measure.value_at(waves.time, waves["v(out)"], waves.time[-1]) > 0.8


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_profiles_merge_group_by_group_in_both_orders(order):
    a = {"delay": {"transients": 2, "simulated_s": 1e-9, "seconds": 3.0}}
    b = {"delay": {"transients": 1, "simulated_s": 2e-9, "seconds": 1.5},
         "energy": {"transients": 4, "simulated_s": 4e-9, "seconds": 2.0}}
    merged = spice.merge_profiles(*[(a, b)[k] for k in order])
    assert merged["delay"] == {"transients": 3, "simulated_s": pytest.approx(3e-9), "seconds": 4.5}
    assert merged["energy"]["transients"] == 4
    assert a["delay"]["transients"] == 2


def test_profile_line_gives_transients_nanoseconds_and_seconds():
    [line] = spice.profile_lines("cell tt", {"delay": {"transients": 3, "simulated_s": 2.5e-9, "seconds": 4.25}})
    assert line == "cell tt delay: 3 transients, 2.5 ns simulated, 4.2 s"
