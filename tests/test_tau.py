# ======================================================================
# test_tau.py  tau, window, decay and ratios to the kit reference
# ======================================================================
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from helpers import fails_in_one_line, fake_tool, kit_cut, plain_deck
from sorrel import char, corners, liberty, offsets, paths, spice, subckt, tau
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
    assert fitted == pytest.approx(40e-12, rel=1e-9, abs=0)
    assert intercepts["capture"] == pytest.approx(-900e-12, rel=1e-9, abs=0)
    assert intercepts["miss"] == pytest.approx(-860e-12, rel=1e-9, abs=0)
    assert slopes == pytest.approx([40e-12] * 4, rel=1e-9, abs=0)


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
    assert tau.window(fitted, intercepts) == pytest.approx(by_hand, rel=1e-9, abs=0)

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
    assert fitted == pytest.approx(38e-12, rel=0.03, abs=0)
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


class Printer:
    """Stands in for a bench in the hand check: every node at mid-rail,
    and each device parameter printed as the text given."""

    def __init__(self, text):
        self.vdd = 1.8
        self.nets = {"master": ("xdut.ma", "xdut.mb")}
        self.session = self
        self.text = text

    def op(self, vectors):
        return {vector: 0.9 for vector in vectors}

    def command(self, *lines):
        return "\n".join(f"{line.split()[1]} = {self.text}" for line in lines)


@pytest.mark.parametrize("text, message", [("nan", "ngspice gave nan"), ("inf", "ngspice gave inf"),
                                           ("n/a", "unreadable number n/a")])
def test_hand_check_refuses_a_printed_value_that_is_not_a_number(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell ma mb VGND VNB\n"
                    "X0 ma mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "X1 mb ma VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(SorrelError, match=f"hand check, m.xdut.x0.msky130_fd_pr__nfet_01v8\\[gm\\]: {message}"):
        tau.hand_check(Printer(text), "master", path, "cell")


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
    assert tau.hand_tau((2e-15, 2e-15), (1e-4, 1e-4), (0.0, 0.0)) == pytest.approx(20e-12, abs=0)
    # output conductance slows the growth: (C s + g) = gm
    assert tau.hand_tau((2e-15, 2e-15), (1e-4, 1e-4), (1e-5, 1e-5)) == pytest.approx(2e-15 / 0.9e-4, abs=0)


def test_hand_tau_refuses_a_loop_below_unity_gain():
    with pytest.raises(SorrelError, match="below one"):
        tau.hand_tau((2e-15, 2e-15), (1e-5, 1e-5), (2e-5, 2e-5))


# ----------------------------------------------------------------------
# Bench figures from made-up runs
# ----------------------------------------------------------------------

def runs(rise=(40.0, 100.0), fall=(42.0, 300.0), master=(38.0, 70.0), slave=(45.0, 65.0)):
    """Runs of one cell as measure_cell gives them: each data edge as
    (tau, two-sided window) in ps, each latch as (decay tau in ps, regen_db)."""
    edges = {kind: {"tau": tau_ps * PS, "window": window_ps * PS, "window_capture": window_ps / 4 * PS}
             for kind, (tau_ps, window_ps) in (("rise", rise), ("fall", fall))}
    latches = {latch: {"tau": tau_ps * PS, "regen_db": regen, "no_fit": None, "hand": {"tau": 0.9 * tau_ps * PS}}
               for latch, (tau_ps, regen) in (("master", master), ("slave", slave))}
    return {**edges, "decay": {"latches": latches}}


KIT_LATCHES = {"decay_tau_master_ps": 70.0, "decay_tau_slave_ps": 60.0, "tau_ps": 71.0, "window_ps": 500.0}


def made_pair(dut_tcq=(100.0, 110.0, 300.0, 200.0), ref_tcq=(100.0, 100.0, 200.0, 250.0),
              dut_energy=(40.0, 50.0), ref_energy=(45.0, 45.0)):
    keys = ("rise_light", "fall_light", "rise_heavy", "fall_heavy")
    return {"tcq": {"dut": dict(zip(keys, (value * PS for value in dut_tcq))),
                    "ref": dict(zip(keys, (value * PS for value in ref_tcq)))},
            "energy": {"dut": dict(zip(("d0", "d1"), (value * 1e-15 for value in dut_energy))),
                       "ref": dict(zip(("d0", "d1"), (value * 1e-15 for value in ref_energy)))}}


def bench_figures(results=None, kit=None, pair_runs=None, count=1):
    figures, reasons = tau.summary(results or runs())
    figures.update(tau.ratios(figures, kit or KIT_LATCHES, pair_runs or made_pair(), count, reasons))
    return figures, reasons


@pytest.mark.parametrize("rise, fall", [((40.0, 100.0), (42.0, 300.0)), ((42.0, 300.0), (40.0, 100.0))])
def test_summary_takes_both_edges_and_both_sides(rise, fall):
    figures, reasons = tau.summary(runs(rise=rise, fall=fall))
    assert reasons == []
    assert figures["tau_ps"] == pytest.approx(41.0)
    assert figures["window_ps"] == pytest.approx(200.0)
    assert figures["window_rise_capture_ps"] == pytest.approx(rise[1] / 4)


def test_summary_mtbf_by_hand():
    figures, _ = tau.summary(runs())
    # 500 MHz, 50 MHz of data, Tw 200 ps, latches of 38 and 45 ps each for 1 ns
    assert figures["mtbf_s"] == pytest.approx(math.exp(1000 / 38 + 1000 / 45) / (200e-12 * 5e8 * 5e7), rel=1e-9)


def test_summary_leaves_out_an_edge_without_tau():
    results = runs()
    results["fall"] = {"no_fit": "no bracket"}
    figures, reasons = tau.summary(results)
    assert "tau_ps" not in figures and "window_ps" not in figures and "mtbf_s" not in figures
    assert figures["tau_rise_ps"] == pytest.approx(40.0)
    assert reasons == ["no tau for D fall: no bracket"]


# ----------------------------------------------------------------------
# Synchronisers: every latch measured, all but the last stage in MTBF
# ----------------------------------------------------------------------

def chain_runs(latch_taus):
    """Runs of a synchroniser with made-up decay taus by latch name."""
    results = runs()
    results["decay"]["latches"] = {latch: {"tau": tau_ps * PS, "regen_db": 66.0, "no_fit": None,
                                           "hand": {"tau": 0.9 * tau_ps * PS}}
                                   for latch, tau_ps in latch_taus.items()}
    return results


def test_two_stage_cell_and_two_flip_flops_give_one_mtbf():
    # DR-19: the second stage of sosy_sync2_1 samples, as the second
    # sosy_dfxmh_1 does when two are placed in series
    single, _ = tau.summary(runs(master=(38.0, 70.0), slave=(45.0, 65.0)))
    chain, _ = tau.summary(chain_runs({"master1": 38.0, "slave1": 45.0, "master2": 38.0, "slave2": 45.0}))
    assert chain["mtbf_s"] == pytest.approx(single["mtbf_s"], rel=1e-12)
    assert chain["mtbf_s"] == pytest.approx(math.exp(1000 / 38 + 1000 / 45) / (200e-12 * 5e8 * 5e7), rel=1e-9)


def test_last_stage_taus_do_not_move_mtbf():
    slow_sampler = {"master1": 38.0, "slave1": 45.0, "master2": 90.0, "slave2": 120.0}
    fast_sampler = {"master1": 38.0, "slave1": 45.0, "master2": 20.0, "slave2": 25.0}
    slow, _ = tau.summary(chain_runs(slow_sampler))
    fast, _ = tau.summary(chain_runs(fast_sampler))
    assert slow["mtbf_s"] == pytest.approx(fast["mtbf_s"], rel=1e-12)


def test_three_stages_differ_by_the_middle_stage_term():
    two = {"master1": 38.0, "slave1": 45.0, "master2": 40.0, "slave2": 50.0}
    three = {**two, "master3": 30.0, "slave3": 35.0}
    mtbf_two, _ = tau.summary(chain_runs(two))
    mtbf_three, _ = tau.summary(chain_runs(three))
    # the middle stage resolves for 1 ns in each latch
    ratio = mtbf_three["mtbf_s"] / mtbf_two["mtbf_s"]
    assert ratio == pytest.approx(math.exp(1000 / 40 + 1000 / 50), rel=1e-9)


def test_latches_counted_toward_mtbf():
    assert tau.mtbf_latches(["master", "slave"]) == ["master", "slave"]
    assert tau.mtbf_latches(["master1", "slave1", "master2", "slave2"]) == ["master1", "slave1"]
    assert tau.mtbf_latches(["master1", "slave1", "master2", "slave2", "master3", "slave3"]) == [
        "master1", "slave1", "master2", "slave2"]


@pytest.mark.parametrize("worst_latch", ["master1", "slave1", "master2", "slave2"])
def test_chain_tau_ratio_is_the_worst_latch_over_the_same_kind(worst_latch):
    taus = {"master1": 35.0, "slave1": 30.0, "master2": 35.0, "slave2": 30.0}
    taus[worst_latch] = 63.0
    names = list(taus)
    figures, reasons = tau.summary(chain_runs(taus))
    figures.update(tau.ratios(figures, KIT_LATCHES, made_pair(), 2, reasons, names))
    kind = "master" if worst_latch.startswith("master") else "slave"
    assert figures["tau_ratio"] == pytest.approx(63.0 / KIT_LATCHES[f"decay_tau_{kind}_ps"])


def test_chain_regen_and_agreement_are_the_first_masters():
    taus = {"master1": 40.0, "slave1": 30.0, "master2": 20.0, "slave2": 30.0}
    results = chain_runs(taus)
    results["decay"]["latches"]["master2"]["regen_db"] = 20.0
    figures, reasons = tau.summary(results)
    figures.update(tau.ratios(figures, KIT_LATCHES, made_pair(), 2, reasons, list(taus)))
    assert figures["regen_db"] == pytest.approx(66.0)
    assert figures["decay_tau_ps"] == pytest.approx(40.0)
    assert figures["agree_pct"] == pytest.approx(100 * abs(41.0 - 40.0) / 41.0)


def test_chain_latch_without_decay_tau_leaves_no_ratio():
    taus = {"master1": 40.0, "slave1": 30.0, "master2": 20.0, "slave2": 30.0}
    results = chain_runs(taus)
    results["decay"]["latches"]["slave2"].update(tau=None, no_fit="no growth")
    figures, reasons = tau.summary(results)
    figures.update(tau.ratios(figures, KIT_LATCHES, made_pair(), 2, reasons, list(taus)))
    assert "tau_ratio" not in figures
    assert "no decay tau for the slave2: no growth" in reasons


@pytest.mark.parametrize("dut, ref, worst", [
    ((200.0, 220.0, 500.0, 400.0), (100.0, 100.0, 200.0, 200.0), 2.5),     # slower than the reference
    ((50.0, 80.0, 100.0, 100.0), (100.0, 100.0, 200.0, 200.0), 0.8),       # faster
])
def test_tcq_ratio_is_the_cell_over_the_reference(dut, ref, worst):
    figures, _ = bench_figures(pair_runs=made_pair(dut_tcq=dut, ref_tcq=ref))
    assert figures["tcq_ratio"] == pytest.approx(worst)
    assert figures["tcq_rise_heavy_dut_ps"] == pytest.approx(dut[2])
    assert figures["tcq_rise_heavy_ref_ps"] == pytest.approx(ref[2])


@pytest.mark.parametrize("master, slave, worst", [(63.0, 30.0, 0.9), (35.0, 54.0, 0.9), (14.0, 6.0, 0.2)])
def test_tau_ratio_is_the_worst_latch_over_the_same_latch(master, slave, worst):
    # the reference's master is 70 ps and its slave 60 ps
    figures, _ = bench_figures(runs(master=(master, 70.0), slave=(slave, 70.0)))
    assert figures["tau_ratio"] == pytest.approx(worst)


@pytest.mark.parametrize("count, dut, ref, worst", [
    (1, (40.0, 50.0), (45.0, 45.0), 50 / 45),
    (2, (40.0, 50.0), (45.0, 45.0), 50 / 90),
    (1, (90.0, 60.0), (30.0, 40.0), 3.0),
    (2, (90.0, 60.0), (30.0, 40.0), 1.5),
])
def test_energy_ratio_is_over_the_reference_times_its_count(count, dut, ref, worst):
    figures, _ = bench_figures(pair_runs=made_pair(dut_energy=dut, ref_energy=ref), count=count)
    assert figures["energy_ratio"] == pytest.approx(worst)


@pytest.mark.parametrize("master, slave", [(71.0, 50.0), (50.0, 71.0)])
def test_regen_is_the_masters(master, slave):
    figures, _ = bench_figures(runs(master=(38.0, master), slave=(45.0, slave)))
    assert figures["regen_db"] == master


@pytest.mark.parametrize("bisection, decay", [(40.0, 38.0), (38.0, 40.0)])
def test_agreement_is_over_the_bisection_tau(bisection, decay):
    figures, _ = bench_figures(runs(rise=(bisection, 100.0), fall=(bisection, 100.0), master=(decay, 70.0)))
    assert figures["decay_tau_ps"] == pytest.approx(decay)
    assert figures["agree_pct"] == pytest.approx(100 * 2.0 / bisection)


@pytest.mark.parametrize("ours", [
    {"master": float("nan"), "slave": 30.0},
    {"master": 30.0, "slave": float("nan")},
    {"master": 30.0, "slave": float("inf")},
    {"master": 30.0, "slave": -1.0},
])
def test_worst_ratio_refuses_a_bad_value_of_the_cell(ours):
    with pytest.raises(SorrelError, match="the cell's"):
        tau.worst_ratio(ours, {"master": 60.0, "slave": 60.0}, "tau_ratio")


def test_ratios_refuse_a_clock_to_q_that_is_nan():
    with pytest.raises(SorrelError, match="tcq_ratio: the cell's fall_heavy is nan"):
        bench_figures(pair_runs=made_pair(dut_tcq=(100.0, 110.0, 300.0, float("nan"))))


def test_missing_tcq_and_energy_are_reasons():
    figures, reasons = bench_figures(pair_runs={"tcq_no_fit": "Q never settles", "energy_no_fit": "Q moved"})
    assert "tcq_ratio" not in figures and "energy_ratio" not in figures
    assert reasons == ["no tcq_ratio: Q never settles", "no energy_ratio: Q moved"]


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


def test_stale_committed_offset_gives_the_same_tau_in_more_steps(tmp_path):
    # D rising on the reference at tt, the bracket centred 10 ps off the
    # balance offset that make tau-kit found from the committed one
    run = kit_run()["results"]["rise"]
    bench = tau.LatchBench(KIT, TT, extracted(KIT_NETLIST), None, tmp_path, spice.TIMEOUT)
    try:
        stale = tau.bisection_edge(bench, True, run["t0"] + 10 * PS)
        steps = bench.transients
    finally:
        bench.close()
    assert stale["t0"] == pytest.approx(run["t0"], abs=2 * tau.PRECISION)
    assert stale["tau"] == pytest.approx(run["tau"], rel=0.002)
    assert steps > run["transients"] + 10


# ----------------------------------------------------------------------
# Kit reference file
# ----------------------------------------------------------------------

KIT_MODELS = f"{char.MODELS} tt"


def reference_file(tmp_path, netlist, corner="tt", **changes):
    entry = {"netlist": str(netlist), "sha256": tau.netlist_digest(netlist), "models": KIT_MODELS,
             "figures": {"tau_ps": 70.0}}
    entry.update(changes)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({"corner": corner, "cells": {KIT: entry}}))
    return path


@pytest.fixture
def kit_netlist(tmp_path):
    netlist = tmp_path / "kit.spice"
    netlist.write_text("* kit\n")
    return netlist


def test_reference_from_this_netlist_and_corner_is_read(tmp_path, kit_netlist):
    path = reference_file(tmp_path, kit_netlist)
    assert tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS) == {"tau_ps": 70.0}


def test_reference_of_another_netlist_fails(tmp_path, kit_netlist):
    path = reference_file(tmp_path, kit_netlist)
    kit_netlist.write_text("* kit, extracted again\n")
    with pytest.raises(SorrelError, match="not from"):
        tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS)


def test_reference_of_another_corner_fails(tmp_path, kit_netlist):
    path = reference_file(tmp_path, kit_netlist)
    with pytest.raises(SorrelError, match="corner tt, not ss"):
        tau.read_reference(path, KIT, corners.corner("ss"), kit_netlist, f"{char.MODELS} ss")


def test_reference_of_other_models_fails(tmp_path, kit_netlist):
    path = reference_file(tmp_path, kit_netlist, models=f"{char.MODELS} ss")
    with pytest.raises(SorrelError, match="made with the models .* ss, and this run uses .* tt"):
        tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS)


@pytest.mark.parametrize("text", [
    None, "{", "[]", '{"corner": "tt", "cells": {}}', '{"corner": "tt", "cells": []}',
    '{"corner": "tt", "cells": "x"}', '{"corner": "tt"}', b'{"corner": "tt", "cells": {"\xff": 1}}',
])
def test_reference_missing_or_garbled_fails(tmp_path, kit_netlist, text):
    path = tmp_path / "tt.json"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(SorrelError):
        tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS)


@pytest.mark.parametrize("figures", [{"tau_ps": "70"}, {"tau_ps": None}, {"tau_ps": True}, [70.0]])
def test_reference_figures_that_are_not_numbers_fail(tmp_path, kit_netlist, figures):
    path = reference_file(tmp_path, kit_netlist, figures=figures)
    with pytest.raises(SorrelError, match="not a finite number|no figures"):
        tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS)


def test_reference_figure_that_is_nan_fails(tmp_path, kit_netlist):
    path = reference_file(tmp_path, kit_netlist)
    path.write_text(path.read_text().replace("70.0", "NaN"))
    with pytest.raises(SorrelError, match="tau_ps is nan, not a finite number"):
        tau.read_reference(path, KIT, TT, kit_netlist, KIT_MODELS)


def section_header(path, section, change=None):
    """A header as signoff writes it: a section of the kit's model
    library, its files included one by one."""
    library = paths.kit_file(char.MODELS)
    lines, inside = [f"* {section}"], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:1] == [".endl"]:
            inside = False
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {library.parent / words[1]}")
        elif inside and words[:1] == [".param"]:
            lines.append(line)
    lines += [".temp 25", ".param vdd=1.8"]
    text = "\n".join(lines) + "\n"
    path.write_text(text.replace(*change) if change else text)
    return path


def test_model_set_of_a_header(tmp_path):
    header = tmp_path / "header.spice"
    assert tau.model_set(TT, None) == KIT_MODELS
    assert tau.model_set(TT, section_header(header, "tt")) == KIT_MODELS
    assert tau.model_set(TT, section_header(header, "ss")) == f"{char.MODELS} ss"
    header.write_text(f'* models\n.lib "{paths.kit_file(char.MODELS)}" tt\n.temp 25\n')
    assert tau.model_set(TT, header) == KIT_MODELS


@pytest.mark.parametrize("change", [
    ("parameters_fet_tt", "parameters_fet_ss"),       # one file of another section
    ("mismatch_factor=1", "mismatch_factor=0"),       # a setting of the section changed
    ("res_typical__cap_typical__lin", "res_typical__cap_typical"),
])
def test_model_set_of_a_changed_header_is_no_section(tmp_path, change):
    header = section_header(tmp_path / "header.spice", "tt", change)
    assert tau.model_set(TT, header) == f"{header} (13 files, no section of {char.MODELS})"


@pytest.mark.parametrize("text, message", [(None, "missing model header"), (b"\xff\xfe", "not UTF-8"),
                                           (".lib {library} zz\n", "names section zz")])
def test_model_header_that_cannot_be_read_fails(tmp_path, text, message):
    header = tmp_path / "header.spice"
    if isinstance(text, bytes):
        header.write_bytes(text)
    elif text is not None:
        header.write_text(text.format(library=paths.kit_file(char.MODELS)))
    with pytest.raises(SorrelError, match=message):
        tau.model_set(TT, header)


# ----------------------------------------------------------------------
# Netlist reader and the command's errors
# ----------------------------------------------------------------------

def test_netlist_line_that_is_not_read_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nL1 A Y 1n\n.ends\n")
    with pytest.raises(SorrelError, match=r"cell.spice:3: line not read"):
        tau.read_netlist(path, "cell")


def test_pieces_of_a_net_are_one_node(tmp_path):
    # wire resistance splits ma into ma, ma__t0 and ma__t1
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell ma mb VGND VNB\n"
                    "X0 mb__t0 ma__t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "R0 ma ma__t0 12.5\nR1 ma__t0 ma__t1 40\n"
                    "C0 ma__t0 VGND 1e-16\nC1 ma mb__t0 2e-16\nC2 ma__t0 ma__t1 5e-16\n.ends\n")
    devices, wiring = tau.read_netlist(path, "cell")
    assert [(device.drain, device.gate, device.source) for device in devices] == [("mb", "ma", "VGND")]
    assert wiring == pytest.approx({"ma": 3e-16, "VGND": 1e-16, "mb": 2e-16}, abs=0)


def test_resistor_between_two_nets_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell ma mb\nR0 ma__t0 mb 10\n.ends\n")
    with pytest.raises(SorrelError, match="a resistor joins nets ma and mb"):
        tau.read_netlist(path, "cell")


@pytest.mark.parametrize("line, message", [
    ("C0 ma VGND 1f", "unreadable value 1f"), ("C0 ma VGND nan", "not a finite non-negative"),
    ("R0 ma ma__t0 -5", "not a finite non-negative"), ("+ w=1", "continuation lines"),
])
def test_garbled_element_fails(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell ma VGND\n{line}\n.ends\n")
    with pytest.raises(SorrelError, match=message):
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


LATCH_WIRING = "".join(f"C{index} {net} VGND 1e-16\n" for index, net in enumerate(("ma", "mb", "sa", "sb")))

# input gates and clocked feedback of both latches, which the clock run
# looks for before any simulation, and the drivers of the input gates'
# nets, which set those nets apart from the feedback's stack nodes
LATCH_WIRING += "".join(f"X{index} {drain} {gate} {source} VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                        for index, (drain, gate, source) in enumerate((
                            ("ma", "clkn", "dn"), ("ma", "clkp", "dn"), ("mfn", "clkp", "ma"), ("mfp", "clkn", "ma"),
                            ("VGND", "mb", "mfn"), ("VPWR", "mb", "mfp"), ("sa", "clkp", "mb"), ("sa", "clkn", "mb"),
                            ("sfp", "clkp", "sa"), ("sfn", "clkn", "sa"), ("VGND", "sb", "sfn"), ("VPWR", "sb", "sfp"),
                            ("dn", "D", "VGND"), ("dn", "D", "VPWR"), ("mb", "ma", "VGND"), ("mb", "ma", "VPWR"))))


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A build folder with a small cell netlist and a kit reference, and
    an ngspice stand-in in the given mode first on PATH."""
    monkeypatch.setattr(tau, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    ports = "CLK D VGND VNB VPB VPWR Q"
    (folder / f"{CELL}.spice").write_text(f".subckt {CELL} {ports}\n{LATCH_WIRING}.ends\n")
    netlist = folder / f"{KIT}.spice"
    netlist.write_text(f".subckt {KIT} {ports}\n.ends\n")
    kit = tmp_path / "build" / "tau" / "kit"
    kit.mkdir(parents=True)
    entry = {"netlist": str(netlist), "sha256": tau.netlist_digest(netlist), "models": KIT_MODELS, "figures": {}}
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {KIT: entry}}))

    def place(mode):
        script = f'exec "{sys.executable}" "{SPICE_STANDIN}" {mode} "$@"\n'
        monkeypatch.setenv("PATH", f"{fake_tool(tmp_path / 'bin', 'ngspice', script)}{os.pathsep}{os.environ['PATH']}")
        return folder
    return place


def test_garbled_ngspice_output_fails_in_one_line(capsys, stand_in):
    # a stand-in that answers every analysis with three rows
    stand_in("plain")
    error = fails_in_one_line(capsys, ["tau", CELL])
    assert "ngspice in" in error and "expected 2" in error, error


def renamed_latch(text):
    """The extracted netlist with the master's nodes ma and mb renamed."""
    renamed = re.sub(r"(?<=\s)m([ab])(?=\s|__)", r"m\1_renamed", text)
    assert renamed != text and not re.search(r"\sm[ab](\s|__)", renamed)
    return renamed


def test_nets_missing_from_the_netlist_fail_before_any_simulation(capsys, stand_in, tmp_path):
    stand_in("exit")
    copy = tmp_path / "renamed.spice"
    copy.write_text(renamed_latch(extracted(NETLIST).read_text()))
    error = fails_in_one_line(capsys, ["tau", CELL, "--netlist", str(copy)])
    assert f"renamed.spice: {CELL} has no net mb, which the bench probes" in error
    assert not (tmp_path / "build" / "tau" / "run").exists()


@pytest.mark.parametrize("text", [None, "sosy_dfxmh_1 rise six\n"], ids=["missing", "garbled"])
def test_offsets_file_missing_or_garbled_fails_in_one_line(capsys, stand_in, tmp_path, monkeypatch, text):
    stand_in("exit")
    folder = tmp_path / "lib"
    (folder / "tt").mkdir(parents=True)
    if text is not None:
        (folder / "tt" / offsets.FILE).write_text(text)
    monkeypatch.setattr(offsets, "path", lambda corner, root=folder: Path(root) / corner / offsets.FILE)
    error = fails_in_one_line(capsys, ["tau", CELL])
    assert ("missing balance offsets file" if text is None else "is not a number") in error
    assert not (tmp_path / "build" / "tau" / "run").exists()


def test_netlist_that_is_not_utf8_fails_in_one_line(capsys, stand_in, tmp_path):
    stand_in("exit")
    copy = tmp_path / "latin.spice"
    copy.write_bytes(f"* r\xe9sistance\n.subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n".encode("latin-1"))
    error = fails_in_one_line(capsys, ["tau", CELL, "--netlist", str(copy)])
    assert "latin.spice is not UTF-8 text" in error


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


def test_decay_runs_start_one_millivolt_apart(decay):
    for result in decay.values():
        assert result["start"] == pytest.approx(1e-3, rel=0.05)


@pytest.mark.parametrize("ends, apart", [
    ((1.8, -1.8), True), ((0.91, -0.91), True),
    ((1.8, 1.8), False), ((-1.8, -1.8), False), ((-1.8, 1.8), False),
    ((0.89, -1.8), False), ((1.8, -0.89), False),
])
def test_runs_resolve_apart_only_past_half_the_supply_each_way(ends, apart):
    assert tau.resolved_apart(ends, 1.8) is apart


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


def resolved_after(waves, nets, vdd):
    """Time from CLK's last rising 50% point to the last time the two
    nodes come 1.2 V apart in the sense that they end in, measured here
    apart from sorrel tau's own code."""
    times, clock = waves.time, waves["v(clk)"]
    ups = [k for k in range(1, len(times)) if clock[k - 1] < vdd / 2 <= clock[k]]
    k = ups[-1]
    edge = times[k - 1] + (vdd / 2 - clock[k - 1]) / (clock[k] - clock[k - 1]) * (times[k] - times[k - 1])
    apart = [a - b for a, b in zip(waves[f"v({nets[0]})"], waves[f"v({nets[1]})"])]
    sense = math.copysign(1.0, apart[-1])
    level = [sense * value - 1.2 for value in apart]
    assert level[-1] > 0, "the master never resolved"
    k = max(k for k in range(1, len(times)) if level[k - 1] < 0 <= level[k])
    return times[k - 1] - level[k - 1] / (level[k] - level[k - 1]) * (times[k] - times[k - 1]) - edge


def resolution_at(side, t0, d, folder):
    """When dfxtp_1's master, with D rising at t0 + side d, resolves after
    CLK, by this file's own measure."""
    bench = tau.LatchBench(KIT, TT, extracted(KIT_NETLIST), None, folder, spice.TIMEOUT)
    try:
        waves = tau.Bisection(bench, rising=True).run(t0 + side * d, tau.TIGHT)
        return resolved_after(waves, bench.nets["master"], bench.vdd)
    finally:
        bench.close()


def test_window_against_offsets_that_resolve_at_one_time(tmp_path):
    # DR-4 and the clock reference: the offsets on both sides of t0 that
    # resolve at t sum to Tw exp(-t / tau). The fit gives each side's
    # offset at t, d = exp((b - t) / tau), which sum to that by its
    # definition of Tw; one run a side then resolves at t, to within a
    # fifth of tau, which is d within 20%.
    rise = kit_run()["results"]["rise"]
    points = {side: dict(map(tuple, rise["points"][side])) for side in ("capture", "miss")}
    target = (points["capture"][1e-15] + points["miss"][1e-15]) / 2
    offsets_at = {side: math.exp((rise["intercepts"][side] - target) / rise["tau"]) for side in ("capture", "miss")}
    assert sum(offsets_at.values()) == pytest.approx(rise["window"] * math.exp(-target / rise["tau"]), rel=1e-9)
    for d in offsets_at.values():
        assert 1.1e-17 < d < 0.9e-13
    with ThreadPoolExecutor(max_workers=2) as pool:
        times = list(pool.map(lambda side: resolution_at(side[1], rise["t0"], offsets_at[side[0]], tmp_path / side[0]),
                              (("capture", 1), ("miss", -1))))
    for resolved in times:
        assert resolved == pytest.approx(target, abs=0.2 * rise["tau"])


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


def kit_clock_to_q(corner):
    """Cell rise and cell fall tables of the reference's Q pin in the kit's Liberty."""
    library = tau.KIT_LIBERTY.format(corner.liberty)
    block = kit_cut(library, f'cell ("{KIT}")', None)
    cell = liberty.parse("library (kit) {\n" + block + "}\n", library).first("cell")
    timing = cell.first("pin", "Q").first("timing")
    return {edge: liberty.read_table(timing.first(f"cell_{edge}")) for edge in ("rise", "fall")}


@pytest.mark.parametrize("corner, light, heavy", [("tt", 3.43455e-15, 61.8331e-15), ("ss", 4.42418e-15, 116.447e-15)])
def test_loads_are_the_third_and_sixth_of_the_reference_index(corner, light, heavy):
    # the kit's ss library indexes dfxtp_1's loads otherwise than its tt one
    index = kit_clock_to_q(corners.corner(corner))["rise"].index_2
    loads = tau.reference_loads(KIT, corners.corner(corner))
    assert loads == pytest.approx([index[2] * 1e-12, index[5] * 1e-12], rel=1e-9, abs=0)
    assert loads == pytest.approx([light, heavy], rel=1e-5, abs=0)


def kit_table_ps(tables, edge, point):
    assert tables[edge].index_1[3] == pytest.approx(tau.SLEW, rel=1e-5)
    return tables[edge].values[3][point] * 1000


def test_reference_clock_to_q_against_the_kit_liberty(pair):
    tables = kit_clock_to_q(TT)
    assert pair["loads"] == pytest.approx([tables["rise"].index_2[point] * 1e-12 for point in (2, 5)], abs=0)
    for edge in ("rise", "fall"):
        assert pair["tcq"]["ref"][f"{edge}_light"] / PS == pytest.approx(kit_table_ps(tables, edge, 2), rel=0.15)


@pytest.mark.xfail(strict=True, reason="dfxtp_1 extracted with wire resistance gives Q rise at 61.8 fF "
                                       "16.8% above the kit's table")
def test_reference_clock_to_q_at_the_heavy_load_against_the_kit_liberty(pair):
    tables = kit_clock_to_q(TT)
    for edge in ("rise", "fall"):
        assert pair["tcq"]["ref"][f"{edge}_heavy"] / PS == pytest.approx(kit_table_ps(tables, edge, 5), rel=0.15)


def test_reference_edges_at_the_heavy_load_are_told_apart(pair):
    # At 61.8 fF the kit's tables put Q rise 35% above Q fall, so each
    # edge of the bench must lie nearer its own table than the other's.
    tables = kit_clock_to_q(TT)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        bench = pair["tcq"]["ref"][f"{edge}_heavy"] / PS
        assert abs(bench - kit_table_ps(tables, edge, 5)) < abs(bench - kit_table_ps(tables, other, 5))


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
        assert measured == pytest.approx(by_hand, rel=0.10, abs=0)


def test_halved_output_stage_fails_the_heavy_load(tmp_path):
    # a copy with the output pfet at half its width
    text = extracted(NETLIST).read_text()
    lines = []
    for row in text.splitlines():
        fields = row.split()
        if fields and fields[0].startswith("X") and subckt.net(fields[1]) == "Q" and "pfet" in fields[5]:
            row = re.sub(r"\bw=1\b", "w=0.5", row)
        lines.append(row)
    copy = tmp_path / f"{CELL}.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert copy.read_text() != text
    # one point, the heavy load, where the halved pfet shows most
    netlists = {CELL: copy, KIT: extracted(KIT_NETLIST)}
    session = spice.Session(tau.pair_deck(CELL, KIT, TT, netlists, None), tmp_path / "run", spice.TIMEOUT)
    try:
        heavy = tau.reference_loads(KIT, TT)[1]
        delays = tau.clock_to_q(session, TT.vdd, heavy, TT)
    finally:
        session.close()
    ratios = {edge: delays[("dut", edge)] / delays[("ref", edge)] for edge in ("rise", "fall")}
    assert max(ratios, key=ratios.get) == "rise"
    assert ratios["rise"] > 1.2


@pytest.mark.parametrize("keys", [["rise", "fall", "decay", "pair", "clock"], ["clock", "pair", "decay", "fall", "rise"]])
def test_jobs_start_longest_first_in_both_orders(keys):
    assert tau.job_order(keys) == ["pair", "fall", "rise", "decay", "clock"]
    pooled = [(corner, "kit", key) for corner in ("tt", "ss") for key in keys if key not in ("pair", "clock")]
    # the bisections of both corners before either decay, the names breaking ties
    assert [key[-1] for key in tau.job_order(pooled)] == ["fall", "rise", "fall", "rise", "decay", "decay"]
