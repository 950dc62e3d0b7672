# ======================================================================
# test_report.py  worst slacks printed by the block report
# ======================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sorrel import paths

CASES = Path(__file__).parent / "cases" / "report"
NETLIST = CASES / "two_clocks.v"
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TIMING = paths.ROOT / "block" / "report_timing.tcl"

LINE = re.compile(r"^worst (\S+) slack, ([^:]+):\s+(-?\d+\.\d{3}) ns  (\S+) to (\S+)$")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def tool(name):
    program = shutil.which(name)
    assert program, f"{name} is not on PATH"
    return program


def run(script, **settings):
    program = "openroad" if script.name == "report.tcl" else "sta"
    environment = {**os.environ, **{name: str(value) for name, value in settings.items()}}
    return subprocess.run([tool(program), "-no_init", "-exit", str(script)], cwd=paths.ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def netlist_settings(sdc, netlist=NETLIST):
    return {"BLOCK_LIBS": paths.kit_file(KIT_LIB), "BLOCK_NETLIST": netlist, "BLOCK_TOP": "two_clocks",
            "BLOCK_SDC": sdc}


def report(sdc):
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **netlist_settings(sdc))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert result.stderr == ""
    figures = {}
    for line in result.stdout.splitlines():
        found = LINE.match(line)
        if found:
            kind, scope, slack, start, end = found.groups()
            assert (kind, scope) not in figures, line
            figures[kind, scope] = (float(slack), start, end)
    return figures


def fails_in_one_line(result):
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1, result.stderr
    assert result.stderr.startswith("report: ")
    return result.stderr


def driven(tmp_path, sdc, before):
    """The report's timing part on the case, with Tcl run just before it."""
    script = tmp_path / "driven.tcl"
    script.write_text(f"source {{{TIMING}}}\n"
                      f"read_liberty {{{paths.kit_file(KIT_LIB)}}}\n"
                      f"read_verilog {{{NETLIST}}}\n"
                      "link_design two_clocks\n"
                      f"read_sdc {{{sdc}}}\n"
                      f"{before}\n"
                      "block_report::figures\n")
    return run(script)


def edited(tmp_path, pattern):
    """The register_worst case with the lines that match pattern taken out."""
    text = (CASES / "register_worst.sdc").read_text()
    changed = re.sub(pattern, "", text, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "edited.sdc"
    path.write_text(changed)
    return path


# ----------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------
# Figures are those of report_checks -digits 3 on each case.

REGISTER_WORST = {
    ("setup", "wclk"):             (0.460, "wreg_a/Q", "wreg_b/D"),
    ("hold", "wclk"):              (0.231, "wd", "wreg_a/D"),
    ("recovery", "wclk"):          (1.828, "wrst_n", "wreg_a/RESET_B"),
    ("removal", "wclk"):           (0.104, "wrst_n", "wreg_a/RESET_B"),
    ("setup", "rclk"):             (0.999, "wreg_a/Q", "rsync_late/D"),
    ("hold", "rclk"):              (0.231, "rd", "rreg_a/D"),
    ("recovery", "rclk"):          (2.828, "rrst_n", "rreg_a/RESET_B"),
    ("removal", "rclk"):           (0.104, "rrst_n", "rreg_a/RESET_B"),
    ("max-delay", "wclk to rclk"): (0.999, "wreg_a/Q", "rsync_late/D"),
    ("max-delay", "rclk to wclk"): (0.999, "rreg_a/Q", "wsync_late/D"),
}

RECOVERY_WORST = {
    ("setup", "wclk"):             (0.220, "rreg_b/Q", "wsync/D"),
    ("hold", "wclk"):              (0.231, "wd", "wreg_a/D"),
    ("recovery", "wclk"):          (0.128, "wrst_n", "wreg_a/RESET_B"),
    ("removal", "wclk"):           (1.804, "wrst_n", "wreg_a/RESET_B"),
    ("setup", "rclk"):             (0.220, "wreg_b/Q", "rsync/D"),
    ("hold", "rclk"):              (0.231, "rd", "rreg_a/D"),
    ("recovery", "rclk"):          (0.128, "rrst_n", "rreg_a/RESET_B"),
    ("removal", "rclk"):           (2.804, "rrst_n", "rreg_a/RESET_B"),
    ("max-delay", "wclk to rclk"): (0.220, "wreg_b/Q", "rsync/D"),
    ("max-delay", "rclk to wclk"): (0.220, "rreg_b/Q", "wsync/D"),
}

# the path that OpenSTA returns first for each clock, as role and endpoint
FIRST = {
    "register_worst": [("wclk", "recovery", "wreg_a/RESET_B"), ("rclk", "recovery", "rreg_a/RESET_B")],
    "recovery_worst": [("wclk", "setup", "wsync_late/D"), ("rclk", "setup", "rsync_late/D")],
}


@pytest.mark.parametrize("case, figures", [("register_worst", REGISTER_WORST), ("recovery_worst", RECOVERY_WORST)])
def test_the_first_path_returned_is_not_the_worst(tmp_path, case, figures):
    script = tmp_path / "first.tcl"
    script.write_text(f"read_liberty {{{paths.kit_file(KIT_LIB)}}}\n"
                      f"read_verilog {{{NETLIST}}}\n"
                      "link_design two_clocks\n"
                      f"read_sdc {{{CASES / case}.sdc}}\n"
                      "foreach clock {wclk rclk} {\n"
                      "    set path [lindex [find_timing_paths -to [get_clocks $clock] -group_path_count 1] 0]\n"
                      "    puts \"first $clock [$path check_role] [get_full_name [get_property $path endpoint]]\"\n"
                      "}\n")
    result = run(script)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    first = re.findall(r"^first (\w+) (\w+) (\S+)$", result.stdout, re.MULTILINE)
    assert first == FIRST[case]
    for clock, _, endpoint in first:
        assert endpoint != figures["setup", clock][2]


def test_register_paths_below_the_reset_checks():
    assert report(CASES / "register_worst.sdc") == REGISTER_WORST


def test_reset_recovery_below_the_register_paths():
    assert report(CASES / "recovery_worst.sdc") == RECOVERY_WORST


def test_the_cases_hold_both_orders():
    for kind, other in (("setup", "recovery"), ("hold", "removal")):
        orders = {REGISTER_WORST[kind, "wclk"][0] < REGISTER_WORST[other, "wclk"][0],
                  RECOVERY_WORST[kind, "wclk"][0] < RECOVERY_WORST[other, "wclk"][0]}
        assert orders == {True, False}
    late = {REGISTER_WORST["max-delay", "wclk to rclk"][2], RECOVERY_WORST["max-delay", "wclk to rclk"][2]}
    assert late == {"rsync/D", "rsync_late/D"}


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
# The largest query of the case, every path captured by wclk or rclk,
# returns eight paths.

def test_nine_paths_allowed_pass(tmp_path):
    result = driven(tmp_path, CASES / "register_worst.sdc", "set block_report::path_limit 9")
    assert result.returncode == 0, result.stderr
    assert "worst setup slack, wclk:                0.460 ns  wreg_a/Q to wreg_b/D" in result.stdout


def test_eight_paths_allowed_fail(tmp_path):
    result = driven(tmp_path, CASES / "register_worst.sdc", "set block_report::path_limit 8")
    assert fails_in_one_line(result) == "report: 8 paths reach the report's path limit (8)\n"


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------
def test_a_missing_netlist_fails(tmp_path):
    settings = netlist_settings(CASES / "register_worst.sdc", netlist=tmp_path / "none.v")
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **settings)
    assert f"missing input {tmp_path / 'none.v'}" in fails_in_one_line(result)
    assert "worst" not in result.stdout


def test_an_unset_netlist_fails():
    settings = netlist_settings(CASES / "register_worst.sdc", netlist="")
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **settings)
    assert "BLOCK_NETLIST is not set" in fails_in_one_line(result)


def test_a_missing_routed_block_fails(tmp_path):
    result = run(paths.ROOT / "block" / "report.tcl", BLOCK_RESULTS=tmp_path, BLOCK_LIBS=paths.kit_file(KIT_LIB))
    assert f"missing input {tmp_path}/6_final.odb" in fails_in_one_line(result)


def test_a_missing_clock_fails(tmp_path):
    sdc = edited(tmp_path, r"^.*rclk.*\n")
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **netlist_settings(sdc))
    assert fails_in_one_line(result) == "report: no clock rclk\n"


def test_a_reset_without_input_delay_fails(tmp_path):
    sdc = edited(tmp_path, r"^set_input_delay .*wrst_n.*\n")
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **netlist_settings(sdc))
    assert fails_in_one_line(result) == "report: no recovery path ends at wclk\n"


def test_a_crossing_without_bound_fails(tmp_path):
    sdc = edited(tmp_path, r"^set_max_delay .*-to \[get_clocks wclk\]\n")
    result = run(paths.ROOT / "block" / "report_netlist.tcl", **netlist_settings(sdc))
    assert fails_in_one_line(result) == "report: no path from rclk to wclk is bounded by set_max_delay\n"


@pytest.mark.parametrize("slack", ["NaN", "INF", "1.2.3", ""])
def test_an_unreadable_slack_fails(tmp_path, slack):
    stand_in = ("rename get_property sta_get_property\n"
                "proc get_property {object property} {\n"
                f"    if {{$property eq \"slack\"}} {{ return \"{slack}\" }}\n"
                "    return [sta_get_property $object $property]\n"
                "}")
    result = driven(tmp_path, CASES / "register_worst.sdc", stand_in)
    assert f"unreadable slack '{slack}' at " in fails_in_one_line(result)
    assert "worst" not in result.stdout
