# ======================================================================
# test_clock_edges.py  clock delay and slew at each latch
# ======================================================================
import json
import os
import re
import sys
from pathlib import Path

import pytest

from helpers import fails_in_one_line, fake_tool, plain_deck
from sorrel import char, corners, paths, spice, subckt, tau
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "tau"
SPICE_STANDIN = Path(__file__).parent / "cases" / "spice" / "standin.py"
EXTRACTED = paths.ROOT / "build" / "extracted"
FLIP_FLOP = "sosy_dfxmh_1"
SYNC = "sosy_sync2_1"
KIT = "sky130_fd_sc_hd__dfxtp_1"
TT = corners.corner("tt")
PS = 1e-12


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: make extract writes it"
    return path


# ----------------------------------------------------------------------
# Gate pieces from the extracted netlists
# ----------------------------------------------------------------------

def channel_gates(path, cell, storage, clock):
    """Gate nodes of the devices whose gate is a piece of the clock net
    and whose drain or source is a piece of the storage net, read from
    the netlist's lines."""
    pattern = re.compile(rf"^X\S+ (\S+) ({clock}(?:__\S+)?) (\S+) \S+ sky130_fd_pr__", re.MULTILINE)
    text = Path(path).read_text()
    inside = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    return sorted({gate for drain, gate, source in pattern.findall(inside)
                   if storage in (subckt.net(drain), subckt.net(source))})


def test_gate_pieces_of_the_flip_flop():
    # X18 and X15 (clkn) and X3 and X5 (clkp) on ma; X23 and X21 (clkn)
    # and X7 and X9 (clkp) on sa
    assert tau.clocked_gates(extracted(FLIP_FLOP), FLIP_FLOP) == {
        "master": {"clkn": ["clkn__label0xt3", "clkn__label0xt6"], "clkp": ["clkp__label1xt3", "clkp__label1xt5"]},
        "slave": {"clkn": ["clkn__label0xt2", "clkn__label0xt5"], "clkp": ["clkp__label1xt2", "clkp__label1xt4"]},
    }


@pytest.mark.parametrize("cell", [FLIP_FLOP, SYNC])
def test_gate_pieces_are_the_clocked_devices_on_each_storage_net(cell):
    gates = tau.clocked_gates(extracted(cell), cell)
    latches = tau.latch_nets(cell)
    assert list(gates) == list(latches)
    for latch, nets in gates.items():
        storage = latches[latch][tau.STORAGE[char.latch_kind(latch)]].split(".", 1)[1]
        assert storage[:2] == ("ma" if char.latch_kind(latch) == "master" else "sa")
        for clock, pieces in nets.items():
            assert pieces == channel_gates(extracted(cell), cell, storage, clock)
            assert len(pieces) == 2 and all(subckt.net(piece) == clock for piece in pieces)


def clocked_device(text, storage, clock, far):
    """The line of the device gated by a piece of clock between the
    storage net and a net whose name starts with far."""
    found = [line for line in text.splitlines()
             if re.match(rf"^X\S+ \S+ {clock}(__\S+)? \S+ ", line)
             and {subckt.net(line.split()[1]), subckt.net(line.split()[3])} & {storage}
             and any(subckt.net(end).startswith(far) for end in (line.split()[1], line.split()[3]))]
    assert len(found) == 1, found
    return found[0]


# the second stage's input gate, and the first slave's clocked feedback
@pytest.mark.parametrize("latch, storage, clock, far, part", [
    ("master2", "ma2", "clkn", "sb1", "input gate"),
    ("slave1", "sa1", "clkp", "sfp1", "feedback"),
])
def test_netlist_without_a_clocked_device_fails(tmp_path, latch, storage, clock, far, part):
    text = extracted(SYNC).read_text()
    copy = tmp_path / f"{SYNC}.spice"
    copy.write_text(text.replace(clocked_device(text, storage, clock, far) + "\n", ""))
    message = f"the {latch} of {SYNC} has no device gated by {clock} in its {part} on {storage}"
    with pytest.raises(SorrelError, match=message):
        tau.clocked_gates(copy, SYNC)


def test_master_feedback_wired_to_its_own_node_keeps_its_gate_pieces(tmp_path):
    # as the master_loop_cut fault plants it: the feedback data gates on ma
    text = extracted(FLIP_FLOP).read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and subckt.net(fields[2]) == "mb" \
                and {subckt.net(fields[1]), subckt.net(fields[3])} & {"mfp", "mfn"}:
            fields[2] = "ma"
            line = " ".join(fields)
        lines.append(line)
    copy = tmp_path / f"{FLIP_FLOP}.spice"
    copy.write_text("\n".join(lines) + "\n")
    assert copy.read_text() != text
    assert tau.clocked_gates(copy, FLIP_FLOP) == tau.clocked_gates(extracted(FLIP_FLOP), FLIP_FLOP)


def kit_build(tmp_path, monkeypatch, cells):
    """A build folder with the given extracted netlists and the kit
    reference's entry at tt."""
    monkeypatch.setattr(tau, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text(extracted(cell).read_text())
    kit = tmp_path / "build" / "tau" / "kit"
    kit.mkdir(parents=True)
    netlist = folder / f"{KIT}.spice"
    entry = {"netlist": str(paths.shown(netlist)), "sha256": tau.netlist_digest(netlist),
             "models": f"{char.MODELS} tt", "figures": {}}
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {KIT: entry}}))


def test_command_fails_in_one_line_before_any_simulation(capsys, tmp_path, monkeypatch):
    # an ngspice stand-in that fails at once
    kit_build(tmp_path, monkeypatch, (FLIP_FLOP, KIT))
    script = f'exec "{sys.executable}" "{SPICE_STANDIN}" exit "$@"\n'
    monkeypatch.setenv("PATH", f"{fake_tool(tmp_path / 'bin', 'ngspice', script)}{os.pathsep}{os.environ['PATH']}")

    text = extracted(SYNC).read_text()
    copy = tmp_path / "cut.spice"
    copy.write_text(text.replace(clocked_device(text, "ma1", "clkp", "mfn1") + "\n", ""))
    error = fails_in_one_line(capsys, ["tau", SYNC, "--netlist", str(copy), "--work", str(tmp_path / "run")])
    assert "the master1 of sosy_sync2_1 has no device gated by clkp in its feedback on ma1" in error
    assert not (tmp_path / "run").exists()


def test_command_without_the_flip_flop_netlist_fails(capsys, tmp_path, monkeypatch):
    kit_build(tmp_path, monkeypatch, (KIT,))
    error = fails_in_one_line(capsys, ["tau", SYNC, "--netlist", str(extracted(SYNC)),
                                       "--work", str(tmp_path / "run")])
    assert f"missing {tmp_path}/build/extracted/{FLIP_FLOP}.spice" in error


# ----------------------------------------------------------------------
# Worst deviation from the reference
# ----------------------------------------------------------------------

def made_edges(delay, slew):
    return {"delay": delay * PS, "slew": slew * PS}


@pytest.mark.parametrize("ours, reference, worst, percent", [
    ({"delay": 110.0, "slew": 60.0}, {"delay": 100.0, "slew": 61.0}, "delay", 10.0),
    ({"slew": 60.0, "delay": 110.0}, {"slew": 61.0, "delay": 100.0}, "delay", 10.0),
    ({"delay": 90.0, "slew": 60.0}, {"delay": 100.0, "slew": 61.0}, "delay", 10.0),
    ({"delay": 101.0, "slew": 66.0}, {"delay": 100.0, "slew": 60.0}, "slew", 10.0),
    ({"slew": 54.0, "delay": 101.0}, {"slew": 60.0, "delay": 100.0}, "slew", 10.0),
])
def test_worst_deviation_in_both_orders(ours, reference, worst, percent):
    found, key = tau.worst_deviation(ours, reference, "clock_rule_pct")
    assert key == worst
    assert found == pytest.approx(percent, rel=1e-9)


@pytest.mark.parametrize("ratio, holds", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_rule_just_under_and_just_over_five_percent(ratio, holds):
    found, _ = tau.worst_deviation({"delay": 100.0 * ratio, "slew": 60.0}, {"delay": 100.0, "slew": 60.0}, "rule")
    assert tau.within_rule(found) == holds


@pytest.mark.parametrize("ours, reference", [
    ({}, {}), ({"delay": 1.0}, {"delay": 1.0, "slew": 1.0}), ({"delay": -1.0}, {"delay": 1.0}),
    ({"delay": float("nan")}, {"delay": 1.0}), ({"delay": 1.0}, {"delay": 0.0}), ({"delay": True}, {"delay": 1.0}),
])
def test_worst_deviation_refuses_missing_or_bad_values(ours, reference):
    with pytest.raises(SorrelError):
        tau.worst_deviation(ours, reference, "clock_rule_pct")


def made_clock(worst_latch="slave2", worst_key=("clkp", "fall", "slew"), ratio=1.08):
    """A clock run of sosy_sync2_1 whose latches equal sosy_dfxmh_1's but
    for one figure."""
    edges = {"rise": made_edges(100.0, 60.0), "fall": made_edges(140.0, 70.0)}
    reference = {latch: {net: {edge: dict(values, piece=f"{net}__t") for edge, values in edges.items()}
                         for net in tau.CLOCK_NETS} for latch in ("master", "slave")}
    dut = {latch: json.loads(json.dumps(reference[char.latch_kind(latch)]))
           for latch in ("master1", "slave1", "master2", "slave2")}
    net, edge, quantity = worst_key
    dut[worst_latch][net][edge][quantity] *= ratio
    return {"transients": 1, "edges": {"dut": dut, "ref": reference}}


@pytest.mark.parametrize("worst_latch, worst_key", [
    ("master1", ("clkn", "rise", "delay")), ("slave2", ("clkp", "fall", "slew")),
    ("master2", ("clkp", "rise", "slew")), ("slave1", ("clkn", "fall", "delay")),
])
def test_clock_rule_over_every_latch_against_the_same_kind(worst_latch, worst_key):
    clock = made_clock(worst_latch, worst_key)
    reasons = []
    figures = tau.clock_figures(clock, reasons)
    assert reasons == []
    assert figures["clock_rule_pct"] == pytest.approx(8.0, rel=1e-9)
    assert clock["worst"] == f"{worst_latch} {' '.join(worst_key)}"
    name = f"clock_{worst_latch}_{worst_key[0]}_{worst_key[1]}_{worst_key[2]}_ps"
    reference = f"clock_ref_{char.latch_kind(worst_latch)}_{worst_key[0]}_{worst_key[1]}_{worst_key[2]}_ps"
    assert figures[name] == pytest.approx(1.08 * figures[reference], rel=1e-9)
    assert len([key for key in figures if key.startswith("clock_")]) == 4 * 2 * 2 * 2 + 2 * 2 * 2 * 2 + 1


def test_clock_run_without_edges_is_a_reason():
    reasons = []
    assert tau.clock_figures({"transients": 1, "clock_no_fit": "clkn never rose"}, reasons) == {}
    assert reasons == ["no clock_rule_pct: clkn never rose"]


# ----------------------------------------------------------------------
# Edges of made-up waveforms
# ----------------------------------------------------------------------

def ramp_wave(times, start, length, rising, vdd=1.8):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [low if t <= start else high if t >= start + length else low + (high - low) * (t - start) / length
            for t in times]


def made_waves(pieces, clock_start=1e-9, clock_length=200e-12):
    """CLK rising at clock_start and clkp pieces rising at (start, length)."""
    times = [k * 1e-12 for k in range(3001)]
    columns = {"time": times, "v(clk)": ramp_wave(times, clock_start, clock_length, True)}
    for piece, (start, length) in pieces.items():
        columns[f"v(xdut.{piece})"] = ramp_wave(times, start, length, True)
    return spice.Waves(columns)


@pytest.mark.parametrize("order", [("clkp__a", "clkp__b"), ("clkp__b", "clkp__a")])
def test_later_piece_of_a_net_is_taken_in_both_orders(order):
    # clkp__b crosses 50% 40 ps after clkp__a, with half its slew
    waves = made_waves({"clkp__a": (1.2e-9, 100e-12), "clkp__b": (1.265e-9, 50e-12)})
    gates = {"master": {"clkp": list(order)}}
    found = tau.clock_edges(waves, "dut", gates, {"rise": 0.9e-9}, 1.8)
    chosen = found["master"]["clkp"]["rise"]
    assert chosen["piece"] == "clkp__b"
    assert chosen["delay"] == pytest.approx((1.29e-9 - 1.1e-9), abs=1e-15)
    assert chosen["slew"] == pytest.approx(0.6 * 50e-12, abs=1e-15)


def test_piece_that_has_not_settled_before_the_edge_is_no_fit():
    waves = made_waves({"clkp__a": (0.8e-9, 400e-12)})
    with pytest.raises(tau.NoFit, match="clkp at the master of xdut"):
        tau.clock_edges(waves, "dut", {"master": {"clkp": ["clkp__a"]}}, {"rise": 0.9e-9}, 1.8)


# ----------------------------------------------------------------------
# Second simulation on the extracted flip-flop
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def flip_flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    return tau.clock_group(FLIP_FLOP, TT, {FLIP_FLOP: extracted(FLIP_FLOP)}, None, folder, spice.TIMEOUT)


def test_master_clkp_against_a_plain_deck(flip_flop, tmp_path):
    chosen = flip_flop["edges"]["dut"]["master"]["clkp"]["rise"]
    case = tmp_path / "case" / "clock_master.sp"
    case.parent.mkdir()
    case.write_text((CASES / "clock_master.sp").read_text().replace("{piece}", chosen["piece"]))
    measured = plain_deck(case, tmp_path, extracted(FLIP_FLOP))
    assert chosen["delay"] == pytest.approx(measured["delay"], abs=1 * PS)
    assert chosen["slew"] == pytest.approx(measured["slew"], abs=1 * PS)


def test_flip_flop_beside_itself_keeps_the_rule(flip_flop):
    reasons = []
    figures = tau.clock_figures(flip_flop, reasons)
    assert reasons == []
    assert figures["clock_rule_pct"] < 0.01
    assert figures["clock_master_clkp_rise_delay_ps"] > 50


def test_clkn_falls_before_clkp_rises_at_every_latch(flip_flop):
    for latch, nets in flip_flop["edges"]["dut"].items():
        for edge in ("rise", "fall"):
            assert nets["clkn"][edge]["delay"] < nets["clkp"][edge]["delay"], (latch, edge)
