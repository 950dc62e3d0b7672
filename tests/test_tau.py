# ======================================================================
# test_tau.py  tau, window, decay and ratios to the kit reference
# ======================================================================
import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from helpers import fails_in_one_line, fake_tool, kit_cut, plain_deck
from sorrel import char, corners, liberty, paths, spice, tau
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "tau"
SPICE_STANDIN = Path(__file__).parent / "cases" / "spice" / "standin.py"
CELL = "sosy_dfxmh_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
EXTRACTED = paths.ROOT / "build" / "extracted"
NETLIST = EXTRACTED / f"{CELL}.spice"
KIT_NETLIST = EXTRACTED / f"{KIT}.spice"
KIT_RUN = paths.ROOT / "build" / "tau" / "run" / KIT / "tt" / "results.json"
KIT_FIGURES = paths.ROOT / "build" / "tau" / "kit" / "tt.json"
TT = corners.corner("tt")
PS = 1e-12


def line(tau_ps, intercept_ps, offsets=tau.OFFSETS):
    """Resolution times on a straight line t = b - tau ln d."""
    return [(d, intercept_ps * PS - tau_ps * PS * math.log(d)) for d in offsets]


def bent(slopes_ps, start_ps=400.0):
    """Resolution times whose local slopes are the ones given."""
    points, t = [(tau.OFFSETS[0], start_ps * PS)], start_ps * PS
    for d0, d1, slope in zip(tau.OFFSETS, tau.OFFSETS[1:], slopes_ps):
        t += slope * PS * (math.log(d0) - math.log(d1))
        points.append((d1, t))
    return points


# ----------------------------------------------------------------------
# Fit and window
# ----------------------------------------------------------------------

def test_fit_gives_tau_and_both_intercepts():
    fitted, intercepts, slopes = tau.fit_resolution({"capture": line(40.0, -900.0), "miss": line(40.0, -860.0)})
    assert fitted == pytest.approx(40e-12, rel=1e-9)
    assert intercepts["capture"] == pytest.approx(-900e-12, rel=1e-9)
    assert intercepts["miss"] == pytest.approx(-860e-12, rel=1e-9)
    assert slopes == pytest.approx([40e-12] * 4, rel=1e-9)


@pytest.mark.parametrize("spread, fits", [(0.0499, True), (0.0501, False)])
def test_fit_fails_past_five_percent(spread, fits):
    sides = {"capture": bent([40.0, 40.0 * (1 + spread)]), "miss": bent([40.0, 40.0], 450.0)}
    if fits:
        tau.fit_resolution(sides)
    else:
        with pytest.raises(tau.NoFit, match="spread by 5.0"):
            tau.fit_resolution(sides)


@pytest.mark.parametrize("points", [
    line(40.0, -900.0)[:2],                                     # a point missing
    line(40.0, -900.0)[:2] + [(1e-16, float("nan"))],           # a time that ngspice did not give
    [(1e-14, 1e-10), (1e-14, 2e-10), (1e-16, 3e-10)],           # an offset twice
])
def test_fit_refuses_missing_or_garbled_points(points):
    with pytest.raises(tau.NoFit):
        tau.fit_resolution({"capture": points, "miss": line(40.0, -860.0)})


def test_window_is_two_sided_and_worked_by_hand():
    fitted, intercepts, _ = tau.fit_resolution({"capture": line(40.0, -900.0), "miss": line(40.0, -860.0)})
    by_hand = math.exp(-900 / 40) + math.exp(-860 / 40)
    assert tau.window(fitted, intercepts) == pytest.approx(by_hand, rel=1e-9)

    # the miss side alone would be 1 + exp(-40 / 40) times too small
    assert by_hand / math.exp(-860 / 40) == pytest.approx(1 + math.exp(-1))


def test_one_sided_window_is_refused():
    with pytest.raises(SorrelError, match="capture and the miss side"):
        tau.window(40e-12, {"capture": -900e-12})


# ----------------------------------------------------------------------
# Decay fit
# ----------------------------------------------------------------------

def saturating(tau_ps, ceiling, start=1e-3, span=1.2e-9, step=1e-12):
    times = [k * step for k in range(int(span / step) + 1)]
    return times, [ceiling * start / (start + (ceiling - start) * math.exp(-t / (tau_ps * PS))) for t in times]


def test_decay_fit_of_a_healthy_loop():
    times, difference = saturating(38.0, 3.6)
    fitted, regen_db, reason = tau.decay_fit(times, difference)
    assert reason is None
    assert fitted == pytest.approx(38e-12, rel=0.03)
    assert regen_db == pytest.approx(20 * math.log10(3.6 / 1e-3), abs=0.1)


def test_decay_of_a_cut_loop_finishes_with_its_growth():
    times = [k * 1e-12 for k in range(1201)]
    difference = [1e-3 * (10 - 9 * math.exp(-t / 50e-12)) for t in times]
    fitted, regen_db, reason = tau.decay_fit(times, difference)
    assert fitted is None and "never 100 mV" in reason
    assert regen_db == pytest.approx(20.0, abs=0.1)


def test_decay_that_starts_the_wrong_way_fails():
    times, difference = saturating(38.0, 3.6)
    with pytest.raises(SorrelError, match="not in the sense"):
        tau.decay_fit(times, [-value for value in difference])


# ----------------------------------------------------------------------
# Ratios and the hand check
# ----------------------------------------------------------------------

@pytest.mark.parametrize("master, slave, worst", [(30.0, 60.0, 1.0), (60.0, 30.0, 1.0), (30.0, 45.0, 0.75)])
def test_worst_latch_ratio_in_both_orders(master, slave, worst):
    reference = {"master": 60.0, "slave": 60.0}
    assert tau.worst_ratio({"master": master, "slave": slave}, reference, "tau_ratio") == pytest.approx(worst)
    swapped = {"master": reference["slave"], "slave": reference["master"]}
    assert tau.worst_ratio({"master": slave, "slave": master}, swapped, "tau_ratio") == pytest.approx(worst)


@pytest.mark.parametrize("ours, reference", [
    ({"master": 30.0}, {"master": 60.0, "slave": 60.0}),
    ({"master": 30.0, "slave": 30.0}, {"master": 60.0, "slave": 0.0}),
    ({"master": 30.0, "slave": 30.0}, {"master": 60.0, "slave": None}),
])
def test_worst_ratio_refuses_a_missing_or_empty_latch(ours, reference):
    with pytest.raises(SorrelError):
        tau.worst_ratio(ours, reference, "tau_ratio")


def test_mtbf_worked_by_hand():
    # 500 MHz, 50 MHz of data, Tw 100 ps, latches of 30 and 60 ps: e^(1000/30 + 1000/60) / 2.5e6
    assert tau.mtbf(500e6, 50e6, 100e-12, [30e-12, 60e-12]) == pytest.approx(math.exp(50) / 2.5e6, rel=1e-12)


def test_master_tau_over_the_whole_period_overstates_mtbf():
    # DR-12: a 60 ps slave behind a 30 ps master at 500 MHz
    by_latch = tau.mtbf(500e6, 50e6, 100e-12, [30e-12, 60e-12])
    master_only = tau.mtbf(500e6, 50e6, 100e-12, [30e-12, 30e-12])
    assert master_only / by_latch == pytest.approx(math.exp(1000 / 30 - 1000 / 60), rel=1e-9)
    assert 17e6 < master_only / by_latch < 18e6


def test_hand_tau_of_a_symmetric_latch_is_c_over_gm():
    assert tau.hand_tau((2e-15, 2e-15), (1e-4, 1e-4), (0.0, 0.0)) == pytest.approx(20e-12)
    # output conductance slows the growth: (C s + g) = gm
    assert tau.hand_tau((2e-15, 2e-15), (1e-4, 1e-4), (1e-5, 1e-5)) == pytest.approx(2e-15 / 0.9e-4)


def test_hand_tau_refuses_a_loop_below_unity_gain():
    with pytest.raises(SorrelError, match="below one"):
        tau.hand_tau((2e-15, 2e-15), (1e-5, 1e-5), (2e-5, 2e-5))


# ----------------------------------------------------------------------
# Offsets reach ngspice whole (DR-2)
# ----------------------------------------------------------------------

class Recorder:
    """Stands in for a bench: keeps the D vectors that a run would send."""

    def __init__(self):
        self.vdd = 1.8
        self.corner = TT
        self.nets = tau.latch_nets(CELL)
        self.data = []
        self.session = self
        self.settings = None

    def command(self, *lines):
        return ""

    def sources(self, clock, data):
        self.data.append(spice.pwl(data))

    def tran(self, settings, stop, vectors):
        return None


def test_offsets_a_tenth_of_a_femtosecond_apart_give_different_decks():
    recorder = Recorder()
    bisection = tau.Bisection(recorder, rising=True)
    t0 = 5.704112723469734e-11
    for offset in (t0 + 1e-15, t0 + 1e-16, t0 + 1e-16):
        bisection.run(offset, tau.TIGHT)
    assert recorder.data[0] != recorder.data[1]
    assert recorder.data[1] == recorder.data[2]
    assert "$&" not in "".join(recorder.data)


def kit_run():
    assert KIT_RUN.is_file(), f"{KIT_RUN} is missing: make tau-kit writes it"
    return json.loads(KIT_RUN.read_text())


def test_resolution_moves_about_100_ps_from_one_to_a_tenth_of_a_femtosecond():
    points = dict((d, t) for d, t in kit_run()["results"]["rise"]["points"]["capture"])
    step = points[1e-16] - points[1e-15]
    assert 50e-12 < step < 250e-12


def test_two_sided_window_against_one_side_on_the_reference():
    figures = kit_run()["figures"]
    assert figures["window_rise_ps"] / figures["window_rise_capture_ps"] == pytest.approx(3.6, abs=0.5)


# ----------------------------------------------------------------------
# Kit reference file
# ----------------------------------------------------------------------

def reference_file(tmp_path, netlist, **changes):
    entry = {"netlist": str(netlist), "sha256": tau.netlist_digest(netlist), "figures": {"tau_ps": 70.0}}
    entry.update(changes)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"corner": changes.pop("corner", "tt"), "cells": {KIT: entry}}))
    return path


def test_reference_from_this_netlist_and_corner_is_read(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* kit\n")
    assert tau.read_reference(reference_file(tmp_path, netlist), KIT, TT, netlist) == {"tau_ps": 70.0}


def test_reference_of_another_netlist_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* kit\n")
    path = reference_file(tmp_path, netlist)
    netlist.write_text("* kit, extracted again\n")
    with pytest.raises(SorrelError, match="not from"):
        tau.read_reference(path, KIT, TT, netlist)


def test_reference_of_another_corner_fails(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* kit\n")
    path = reference_file(tmp_path, netlist)
    with pytest.raises(SorrelError, match="corner tt, not ss"):
        tau.read_reference(path, KIT, corners.corner("ss"), netlist)


@pytest.mark.parametrize("text", [None, "{", '{"corner": "tt", "cells": {}}'])
def test_reference_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "tt.json"
    if text is not None:
        path.write_text(text)
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* kit\n")
    with pytest.raises(SorrelError):
        tau.read_reference(path, KIT, TT, netlist)


# ----------------------------------------------------------------------
# Netlist reader and the command's errors
# ----------------------------------------------------------------------

def test_netlist_line_that_is_not_read_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nR1 A Y 10\n.ends\n")
    with pytest.raises(SorrelError, match=r"cell.spice:3: line not read"):
        tau.read_netlist(path, "cell")


@pytest.mark.parametrize("argv, message", [
    (["tau", "nokit_dfxtp_1"], "unknown cell nokit_dfxtp_1"),
    (["tau", "--kit", "nokit_dfxtp_1"], "not a kit reference"),
    (["tau", CELL, "--corner", "ff"], "unknown corner ff"),
    (["tau", CELL, "-j", "0"], "not a positive number"),
    (["tau", CELL, "--timeout", "nan"], "not a positive number of seconds"),
    (["tau", CELL, "--netlist", "missing.spice"], "missing"),
])
def test_command_errors_are_one_line(capsys, argv, message):
    assert message in fails_in_one_line(capsys, argv)


def test_command_without_the_kit_reference_fails(capsys, tmp_path):
    error = fails_in_one_line(capsys, ["tau", CELL, "--reference", str(tmp_path / "tt.json")])
    assert "make tau-kit" in error or "signoff extract" in error


def test_garbled_ngspice_output_fails_in_one_line(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(tau, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for name in (CELL, KIT):
        (folder / f"{name}.spice").write_text(f".subckt {name} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    netlist = folder / f"{KIT}.spice"
    kit = tmp_path / "build" / "tau" / "kit"
    kit.mkdir(parents=True)
    entry = {"netlist": str(netlist), "sha256": tau.netlist_digest(netlist), "figures": {}}
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {KIT: entry}}))

    # a stand-in that answers every analysis with three rows
    script = f'exec "{sys.executable}" "{SPICE_STANDIN}" plain "$@"\n'
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path / "bin", "ngspice", script)) + os.pathsep + os.environ["PATH"])
    error = fails_in_one_line(capsys, ["tau", CELL])
    assert "ngspice in" in error and "expected 2" in error, error


# ----------------------------------------------------------------------
# Second simulations on the extracted netlists
# ----------------------------------------------------------------------

def extracted(path):
    assert path.is_file(), f"{path} is missing: make extract writes it"
    return path


@pytest.fixture(scope="module")
def decay(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decay")
    bench = tau.LatchBench(CELL, TT, extracted(NETLIST), None, folder, spice.TIMEOUT)
    try:
        return {latch: tau.decay_latch(bench, latch, NETLIST, CELL) for latch in tau.HOLDING}
    finally:
        bench.close()


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    netlists = {CELL: extracted(NETLIST), KIT: extracted(KIT_NETLIST)}
    return tau.pair_group(CELL, KIT, TT, netlists, None, folder, spice.TIMEOUT)


def test_master_decay_against_a_plain_deck(decay, tmp_path):
    measured = plain_deck(CASES / "decay_master.sp", tmp_path, extracted(NETLIST))
    assert decay["master"]["tau"] == pytest.approx(measured["tau"], rel=0.10)


def test_both_latches_resolve_apart_and_regenerate(decay):
    for latch, result in decay.items():
        assert result["tau"] is not None, result["no_fit"]
        assert result["ends"][0] > 0.9 and result["ends"][1] < -0.9
        assert result["regen_db"] > 40


def test_hand_check_within_30_percent_of_the_master_decay(decay):
    master = decay["master"]
    assert master["hand"]["tau"] == pytest.approx(master["tau"], rel=0.30)


def test_hand_check_within_30_percent_of_the_slave_decay(decay):
    slave = decay["slave"]
    assert slave["hand"]["tau"] == pytest.approx(slave["tau"], rel=0.30)


def kit_figures():
    return json.loads(KIT_FIGURES.read_text())["cells"][KIT]["figures"]


def test_hand_check_within_30_percent_of_the_reference_master_decay():
    figures = kit_figures()
    assert figures["hand_tau_master_ps"] == pytest.approx(figures["decay_tau_master_ps"], rel=0.30)


@pytest.mark.xfail(strict=True, reason="hand check of dfxtp_1's slave at tt is 31% below its decay tau")
def test_hand_check_within_30_percent_of_the_reference_slave_decay():
    figures = kit_figures()
    assert figures["hand_tau_slave_ps"] == pytest.approx(figures["decay_tau_slave_ps"], rel=0.30)


@pytest.mark.xfail(strict=True, reason="DR-3: a decay from the tied voltage does not resolve apart on dfxtp_1")
def test_decay_from_the_tied_voltage(tmp_path):
    bench = tau.LatchBench(KIT, TT, extracted(KIT_NETLIST), None, tmp_path, spice.TIMEOUT)
    try:
        tied = tau.decay_latch(bench, "master", KIT_NETLIST, KIT, start="tied")
    finally:
        bench.close()
    assert tied["tau"] is not None, tied["no_fit"]
    bisection = kit_run()["figures"]["tau_ps"] * PS
    assert tied["tau"] == pytest.approx(bisection, rel=0.10)


def test_reference_decay_within_10_percent_of_its_bisection():
    figures = kit_run()["figures"]
    assert figures["decay_tau_master_ps"] == pytest.approx(figures["tau_ps"], rel=0.10)


def test_weaker_slave_raises_tau_ratio(decay, tmp_path):
    # a copy with 4 fF more on the slave's true node
    copy = tmp_path / f"{CELL}.spice"
    text = extracted(NETLIST).read_text()
    true = tau.latch_nets(CELL)["slave"][0].split(".", 1)[1]
    copy.write_text(text.replace(f".ends {CELL}", f"Cweak {true} VGND 4e-15\n.ends {CELL}"))
    bench = tau.LatchBench(CELL, TT, copy, None, tmp_path / "run", spice.TIMEOUT)
    try:
        weak = tau.decay_latch(bench, "slave", copy, CELL)
    finally:
        bench.close()

    reference = {latch: kit_figures()[f"decay_tau_{latch}_ps"] for latch in tau.HOLDING}
    before = tau.worst_ratio({latch: decay[latch]["tau"] / PS for latch in tau.HOLDING}, reference, "tau_ratio")
    after = tau.worst_ratio({"master": decay["master"]["tau"] / PS, "slave": weak["tau"] / PS}, reference, "tau_ratio")
    assert after > before + 0.1
    assert after == pytest.approx(weak["tau"] / PS / reference["slave"])


def test_reference_clock_to_q_against_the_kit_liberty(pair):
    library = tau.KIT_LIBERTY.format(TT.liberty)
    block = kit_cut(library, f'cell ("{KIT}")', None)
    cell = liberty.parse("library (kit) {\n" + block + "}\n", library).first("cell")
    timing = cell.first("pin", "Q").first("timing")
    for edge in ("rise", "fall"):
        table = liberty.read_table(timing.first(f"cell_{edge}"))
        assert table.index_1[3] == pytest.approx(tau.SLEW, rel=1e-5)
        assert table.index_2[2] * 1e-12 == pytest.approx(pair["loads"][0])
        kit_ps = table.values[3][2] * 1000
        assert pair["tcq"]["ref"][f"{edge}_light"] / PS == pytest.approx(kit_ps, rel=0.15)


def test_cycle_energy_against_a_hand_sum_over_the_clock_nets(pair):
    devices, wiring = tau.read_netlist(extracted(NETLIST), CELL)
    sizes = {}
    for row in NETLIST.read_text().splitlines():
        if row.startswith("X"):
            sizes[row.split()[0].lower()] = {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.e+-]+)", row)}

    # gate oxide of 4.1 nm, and drain junctions of 1 fF/um2 and 0.1 fF/um
    oxide, area, perimeter = 8.4e-3, 1.0e-3, 1.0e-10
    total = 0.0
    for net in ("clkn", "clkp"):
        total += wiring[net]
        for device in devices:
            size = sizes[device.name]
            if device.gate == net:
                total += oxide * size["w"] * size["l"] * 1e-12
            for end, key in ((device.drain, "d"), (device.source, "s")):
                if end == net:
                    total += area * size[f"a{key}"] * 1e-12 + perimeter * size[f"p{key}"] * 1e-6
    by_hand = total * TT.vdd ** 2
    for state in ("d0", "d1"):
        measured = pair["energy"]["dut"][state]
        assert by_hand / 1.5 < measured < by_hand * 1.5


def test_halved_output_stage_fails_the_heavy_load(tmp_path):
    # a copy with the output pfet at half its width
    text = extracted(NETLIST).read_text()
    lines = []
    for row in text.splitlines():
        fields = row.split()
        if fields and fields[0].startswith("X") and fields[1] == "Q" and "pfet" in fields[5]:
            row = re.sub(r"\bw=1\b", "w=0.5", row)
        lines.append(row)
    copy = tmp_path / f"{CELL}.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert copy.read_text() != text
    netlists = {CELL: copy, KIT: extracted(KIT_NETLIST)}
    halved = tau.pair_group(CELL, KIT, TT, netlists, None, tmp_path / "run", spice.TIMEOUT)
    ratios = {key: halved["tcq"]["dut"][key] / halved["tcq"]["ref"][key] for key in halved["tcq"]["dut"]}
    assert max(ratios, key=ratios.get) == "rise_heavy"
    assert ratios["rise_heavy"] > 1.2
