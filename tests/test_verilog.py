# ======================================================================
# test_verilog.py  behavioural model from the typical Liberty
# ======================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from helpers import fails_in_one_line

from sorrel import cli, liberty, paths, verilog
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "liberty"
CELL = "sosy_dfxmh_1"
CASE = CASES / f"{CELL}.lib"

SPECIFY = re.compile(r"\(posedge CLK => \(Q \+: D\)\) = \((\S+), (\S+)\);\n"
                     r"\s*\$setuphold\(posedge CLK, posedge D, (\S+), (\S+), notifier\);\n"
                     r"\s*\$setuphold\(posedge CLK, negedge D, (\S+), (\S+), notifier\);\n")

BENCH = """\
`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 0;
    wire Q;
`ifdef USE_POWER_PINS
    supply0 VGND, VNB;
    supply1 VPB, VPWR;
    sosy_dfxmh_1 dut (.CLK(CLK), .D(D), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Q(Q));
`else
    sosy_dfxmh_1 dut (.CLK(CLK), .D(D), .Q(Q));
`endif
    initial begin
        D = 1;
        #5 CLK = 1;
        #0.2 $display("Q %b", Q);
        #1 $display("Q %b", Q);
        #4 CLK = 0;
        D = 0;
        #5 CLK = 1;
        #0.2 $display("Q %b", Q);
        #1 $display("Q %b", Q);
        $finish;
    end
endmodule
"""


@pytest.fixture
def command(monkeypatch):
    """sorrel.cli with the verilog command, which is put in here while
    cli.COMMANDS does not list it yet."""
    if "verilog" not in cli.COMMANDS:
        monkeypatch.setattr(cli, "COMMANDS", cli.COMMANDS + ["verilog"])


def base():
    return liberty.parse(CASE.read_text(), str(CASE))


def pin(library, name):
    return library.first("cell").first("pin", name)


def timing(library, pin_name, kind):
    return next(group for group in pin(library, pin_name).all("timing") if group.value("timing_type") == kind)


def replace(group, table):
    index = next(index for index, old in enumerate(group.groups) if old.kind == table.kind)
    group.groups[index] = table


def saved(tmp_path, library):
    path = tmp_path / "edited.lib"
    path.write_text(liberty.dump(library))
    return path


def specify(text):
    """Rise and fall delay, then setup and hold for a rising and a falling D."""
    found = SPECIFY.search(text)
    assert found, text
    return tuple(float(value) for value in found.groups())


# ----------------------------------------------------------------------
# Model contents
# ----------------------------------------------------------------------
def test_delays_and_checks_from_the_case():
    text = verilog.model(CELL, CASE)
    assert "(posedge CLK => (Q +: D)) = (0.4300, 0.3660);" in text
    assert specify(text) == (0.43, 0.366, 0.266, 0.049, 0.574, 0.117)


def test_lookup_is_not_symmetric(tmp_path):
    # both indices hold the slew and the load, at different places
    axis = (0.0005, 0.00343455, 0.01, 0.0531329, 0.122474, 0.282311, 1.5)
    rows = [[row + column / 10 for column in range(7)] for row in range(7)]
    library = base()
    replace(timing(library, "Q", "rising_edge"), liberty.table("cell_rise", "del_1_7_7", axis, axis, rows))
    assert specify(verilog.model(CELL, saved(tmp_path, library)))[0] == 4.1


def test_indices_swapped_in_place_lose_the_point(tmp_path):
    library = base()
    arc = timing(library, "Q", "rising_edge")
    rows = liberty.read_table(arc.first("cell_rise")).values
    replace(arc, liberty.table("cell_rise", "del_1_7_7", liberty.LOADS, liberty.SLEWS,
                               [list(column) for column in zip(*rows)]))
    with pytest.raises(SorrelError, match="0.122474"):
        verilog.model(CELL, saved(tmp_path, library))


def test_template_that_swaps_the_variables(tmp_path):
    library = base()
    template = liberty.Group("lu_table_template", "del_swapped_7_7")
    library.groups.insert(0, template)
    template.simple("variable_1", "total_output_net_capacitance")
    template.simple("variable_2", "input_net_transition")
    arc = timing(library, "Q", "rising_edge")
    rows = liberty.read_table(arc.first("cell_rise")).values
    replace(arc, liberty.table("cell_rise", "del_swapped_7_7", liberty.LOADS, liberty.SLEWS,
                               [list(column) for column in zip(*rows)]))
    assert specify(verilog.model(CELL, saved(tmp_path, library)))[:2] == (0.43, 0.366)


@pytest.mark.parametrize("largest", ["first", "last"])
def test_setup_and_hold_are_the_largest_entries(tmp_path, largest):
    library = base()
    expected = []
    for kind, base_value in (("setup_rising", 0.1), ("hold_rising", -0.2)):
        for table, step in (("rise_constraint", 0.011), ("fall_constraint", 0.017)):
            entries = [base_value + step * index for index in range(9)]
            if largest == "first":
                entries.reverse()
            rows = [entries[0:3], entries[3:6], entries[6:9]]
            replace(timing(library, "D", kind), liberty.table(table, "vio_3_3_1", liberty.CONSTRAINT_SLEWS,
                                                              liberty.CONSTRAINT_SLEWS, rows))
            expected.append(round(max(entries), 4))
    setup_rise, setup_fall, hold_rise, hold_fall = expected
    assert specify(verilog.model(CELL, saved(tmp_path, library)))[2:] == \
        (setup_rise, hold_rise, setup_fall, hold_fall)


def unsupported_clock(library):
    library.first("cell").first("ff").attribute("clocked_on").values = ("!CLK",)


def unsupported_clear(library):
    library.first("cell").first("ff").simple("clear", "RESET_B")


def unsupported_function(library):
    pin(library, "Q").attribute("function").values = ("IQ_N",)


def unsupported_second_ff(library):
    library.first("cell").add(liberty.Group("ff", ("IQ2", "IQ2_N")))


@pytest.mark.parametrize("edit, words", [
    (unsupported_clock, "!CLK"),
    (unsupported_clear, "clear"),
    (unsupported_function, "IQ_N"),
    (unsupported_second_ff, "2 ff groups"),
])
def test_unsupported_state(tmp_path, edit, words):
    library = base()
    edit(library)
    with pytest.raises(SorrelError) as caught:
        verilog.model(CELL, saved(tmp_path, library))
    assert words in str(caught.value) and len(str(caught.value).splitlines()) == 1


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_writes_the_model(tmp_path, capsys, command):
    out = tmp_path / "out"
    assert cli.main(["verilog", CELL, "--lib", str(CASE), "--out", str(out)]) == 0
    assert capsys.readouterr().out.startswith("wrote ")
    assert sorted(path.name for path in out.iterdir()) == [f"{CELL}.v"]
    text = (out / f"{CELL}.v").read_text()
    assert specify(text) == (0.43, 0.366, 0.266, 0.049, 0.574, 0.117)

    lines = text.splitlines()
    assert lines[0] == lines[2] and set(lines[0][3:]) == {"="}
    assert lines[1].startswith(f"// {CELL}.v ")
    header = " ".join(line for line in lines if line.startswith("//"))
    assert "sorrel verilog" in header and "tests/cases/liberty/sosy_dfxmh_1.lib" in header
    assert "0.122474 ns" in header and "0.00343455 pF" in header
    assert "`timescale 1ns / 1ps" in lines and "    reg notifier;" in lines

    start = lines.index(f"module {CELL} (")
    ports = [line.split() for line in lines[start + 1:lines.index(");", start)]]
    assert ports == [["input", "wire", "CLK,"], ["input", "wire", "D,"], ["`ifdef", "USE_POWER_PINS"],
                     ["inout", "wire", "VGND,"], ["inout", "wire", "VNB,"], ["inout", "wire", "VPB,"],
                     ["inout", "wire", "VPWR,"], ["`endif"], ["output", "wire", "Q"]]


def test_command_default_paths(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    shutil.copy(CASE, tmp_path / "lib" / "tt" / f"{CELL}.lib")
    assert cli.main(["verilog", CELL]) == 0
    assert capsys.readouterr().out == f"wrote build/verilog/{CELL}.v\n"
    assert f"from lib/tt/{CELL}.lib" in (tmp_path / "build" / "verilog" / f"{CELL}.v").read_text()


def no_cell_rise(library):
    arc = timing(library, "Q", "rising_edge")
    arc.groups.remove(arc.first("cell_rise"))


def no_setup_table(library):
    setup = timing(library, "D", "setup_rising")
    setup.groups.remove(setup.first("rise_constraint"))


def no_stated_point(library):
    arc = timing(library, "Q", "rising_edge")
    table = liberty.read_table(arc.first("cell_fall"))
    slews = [0.1224745 if slew == 0.122474 else slew for slew in table.index_1]
    replace(arc, liberty.table("cell_fall", "del_1_7_7", slews, table.index_2, table.values))


def no_arc(library):
    pin(library, "Q").groups.clear()


@pytest.mark.parametrize("edit, words", [
    (no_cell_rise, "cell_rise"),
    (no_setup_table, "setup_rising"),
    (no_stated_point, "0.122474"),
    (no_arc, "rising_edge"),
])
def test_command_fails_without_writing(tmp_path, capsys, command, edit, words):
    library = base()
    edit(library)
    out = tmp_path / "out"
    error = fails_in_one_line(capsys, ["verilog", CELL, "--lib", str(saved(tmp_path, library)),
                                       "--out", str(out)])
    assert words in error
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("argv, words", [
    (["verilog", CELL, "--lib", str(CASES / "truncated.lib")], "truncated.lib:11:"),
    (["verilog", CELL, "--lib", str(CASES / "missing.lib")], "missing"),
    (["verilog", CELL, "--lib", str(CASES / "two_cells.lib")], "2 cells"),
    (["verilog", "nocell", "--lib", str(CASE)], "unknown cell"),
])
def test_command_refuses_input(tmp_path, capsys, command, argv, words):
    out = tmp_path / "out"
    assert words in fails_in_one_line(capsys, argv + ["--out", str(out)])
    assert not out.exists()


def test_command_default_liberty_missing(tmp_path, monkeypatch, capsys, command):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    assert f"lib/tt/{CELL}.lib" in fails_in_one_line(capsys, ["verilog", CELL])
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------
@pytest.mark.parametrize("options", [[], ["-DUSE_POWER_PINS"], ["-gspecify"]])
def test_model_simulates(tmp_path, options):
    program = shutil.which("iverilog")
    assert program, "iverilog is not on PATH"
    runtime = Path(program).with_name("vvp")
    assert runtime.is_file(), f"no vvp beside {program}"
    model = tmp_path / f"{CELL}.v"
    model.write_text(verilog.model(CELL, CASE))
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run([program, "-g2012", *options, "-o", "bench.vvp", model.name, "bench.v"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=60)
    result = subprocess.run([runtime, "-n", "bench.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True, timeout=60)
    shown = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("Q ")]

    # Q 0.2 ns and 1.2 ns after each rising clock
    if "-gspecify" in options:
        assert shown == ["x", "1", "1", "0"]
    else:
        assert shown == ["1", "1", "0", "0"]


# ----------------------------------------------------------------------
# Synchroniser
# ----------------------------------------------------------------------
SYNC = "sosy_sync2_1"
SYNC_CASE = Path(__file__).parent / "cases" / "verilog" / f"{SYNC}.lib"
PATTERN = (1, 1, 0, 1, 0, 0, 1, 1, 1, 0)       # D before each rising edge


def sync_base():
    return liberty.parse(SYNC_CASE.read_text(), str(SYNC_CASE))


def flop(library, name):
    return library.first("cell").first("ff", name)


def new_flop(library, variable, next_state):
    """An ff group put in after the cell's last one."""
    cell = library.first("cell")
    group = liberty.Group("ff", (variable, f"{variable}_N"))
    group.simple("clocked_on", "CLK")
    group.simple("next_state", next_state)
    last = max(index for index, old in enumerate(cell.groups) if old.kind == "ff")
    cell.groups.insert(last + 1, group)
    return group


def three_stages(library):
    """IQ1, IQ2, IQ: a stage put in between the two of the case."""
    new_flop(library, "IQ2", "IQ1")
    flop(library, "IQ").attribute("next_state").values = ("IQ2",)


def always_blocks(text):
    """Label, register and source of each clocked block."""
    return re.findall(r"// (.+)\n\s*always @\(posedge CLK\)\n\s*(\w+) <= (\w+);", text)


def test_synchroniser_model():
    text = verilog.model(SYNC, SYNC_CASE)
    lines = text.splitlines()
    assert lines[1] == f"// {SYNC}.v  behavioural model of a two-stage synchroniser"
    assert "// Q follows D two rising edges of CLK later, one stage per edge." in lines
    assert f"from tests/cases/verilog/{SYNC}.lib" in text and f"(library {SYNC}__tt_025C_1v80)" in text

    regs = [line.split()[1] for line in lines if line.startswith("    reg ")]
    assert regs == ["IQ1;", "IQ;", "notifier;"]
    assert always_blocks(text) == [("stage 1", "IQ1", "D"), ("stage 2", "IQ", "IQ1")]
    assert re.search(r"always @\(notifier\)\n\s*IQ1 <= 1'bx;", text)
    assert text.count("1'bx") == 1
    assert "    assign Q = IQ;" in lines

    # the timing of lib/tt/sosy_dfxmh_1.lib, from which the case was made
    assert specify(text) == (0.3718, 0.3952, 0.2909, 0.0065, 0.5859, 0.1573)


def test_three_stages(tmp_path):
    library = sync_base()
    three_stages(library)
    text = verilog.model(SYNC, saved(tmp_path, library))
    assert "behavioural model of a three-stage synchroniser" in text
    assert "// Q follows D three rising edges of CLK later, one stage per edge." in text
    assert always_blocks(text) == [("stage 1", "IQ1", "D"), ("stage 2", "IQ2", "IQ1"), ("stage 3", "IQ", "IQ2")]
    assert "    assign Q = IQ;" in text.splitlines()


def test_stage_order_follows_next_state(tmp_path):
    # the stages are read from next_state, not from the order of the ff groups
    library = sync_base()
    cell = library.first("cell")
    first, second = (index for index, group in enumerate(cell.groups) if group.kind == "ff")
    cell.groups[first], cell.groups[second] = cell.groups[second], cell.groups[first]
    swapped = saved(tmp_path, library)
    assert verilog.model(SYNC, swapped) == verilog.model(SYNC, SYNC_CASE).replace(str(paths.shown(SYNC_CASE)),
                                                                                   str(paths.shown(swapped)))


def test_synchroniser_command(tmp_path, capsys, command):
    out = tmp_path / "out"
    assert cli.main(["verilog", SYNC, "--lib", str(SYNC_CASE), "--out", str(out)]) == 0
    assert capsys.readouterr().out.startswith("wrote ")
    assert sorted(path.name for path in out.iterdir()) == [f"{SYNC}.v"]
    assert (out / f"{SYNC}.v").read_text() == verilog.model(SYNC, SYNC_CASE)


def test_flip_flop_model_unchanged(tmp_path, capsys, command):
    out = tmp_path / "out"
    assert cli.main(["verilog", CELL, "--out", str(out)]) == 0
    assert (out / f"{CELL}.v").read_bytes() == (paths.ROOT / "verilog" / f"{CELL}.v").read_bytes()


# malformed chains
def unknown_next_state(library):
    flop(library, "IQ").attribute("next_state").values = ("IQ1_N",)


def clock_as_next_state(library):
    flop(library, "IQ").attribute("next_state").values = ("CLK",)


def branch(library):
    new_flop(library, "IQ2", "IQ1")


def unread_stage(library):
    new_flop(library, "IQ2", "D")


def unread_last_stage(library):
    new_flop(library, "IQ2", "IQ")


def cycle(library):
    flop(library, "IQ1").attribute("next_state").values = ("IQ",)


def self_cycle(library):
    flop(library, "IQ1").attribute("next_state").values = ("IQ1",)


def three_cycle(library):
    three_stages(library)
    flop(library, "IQ1").attribute("next_state").values = ("IQ",)


def second_clock(library):
    flop(library, "IQ").attribute("clocked_on").values = ("CLKB",)


def output_on_first_stage(library):
    pin(library, "Q").attribute("function").values = ("IQ1",)


def output_on_inverted_stage(library):
    pin(library, "Q").attribute("function").values = ("IQ_N",)


def repeated_variable(library):
    flop(library, "IQ").arguments = ("IQ1", "IQ_N")


def repeated_inverted_variable(library):
    flop(library, "IQ").arguments = ("IQ", "IQ1_N")


@pytest.mark.parametrize("edit, words", [
    (unknown_next_state, "next_state IQ1_N, which is neither a data input nor the variable of another stage"),
    (clock_as_next_state, "next_state CLK, which is neither"),
    (branch, "ffs IQ and IQ2 both read ff IQ1"),
    (unread_stage, "no stage reads ff IQ2, and it is not the function of output Q (IQ)"),
    (unread_last_stage, "no stage reads ff IQ2"),
    (cycle, "ffs IQ1 and IQ read each other in a cycle"),
    (self_cycle, "ff IQ1 reads itself"),
    (three_cycle, "ffs IQ1, IQ and IQ2 read each other in a cycle"),
    (second_clock, "ff IQ is clocked on CLKB and ff IQ1 on CLK"),
    (output_on_first_stage, "no stage reads ff IQ, and it is not the function of output Q (IQ1), "
                            "which must be the last stage"),
    (output_on_inverted_stage, "output Q has function IQ_N, and the model supports only the last stage IQ"),
    (repeated_variable, "ff group IQ1 repeats variable IQ1"),
    (repeated_inverted_variable, "ff group IQ repeats variable IQ1_N"),
])
def test_malformed_chain_fails_without_writing(tmp_path, capsys, command, edit, words):
    library = sync_base()
    edit(library)
    lib = saved(tmp_path, library)
    with pytest.raises(SorrelError) as caught:
        verilog.model(SYNC, lib)
    assert words in str(caught.value) and len(str(caught.value).splitlines()) == 1

    out = tmp_path / "out"
    assert words in fails_in_one_line(capsys, ["verilog", SYNC, "--lib", str(lib), "--out", str(out)])
    assert not out.exists() or not any(out.iterdir())


# simulation
def latency(stages):
    """Q after each rising edge of PATTERN for a chain of stages, unknown
    until the first value of D has passed through."""
    return ["x" if edge < stages - 1 else str(PATTERN[edge - stages + 1]) for edge in range(len(PATTERN))]


def sync_bench(cell, steps):
    return f"""\
`timescale 1ns / 1ps
module bench;
    reg CLK = 0, D = 0;
    wire Q;
`ifdef USE_POWER_PINS
    supply0 VGND, VNB;
    supply1 VPB, VPWR;
    {cell} dut (.CLK(CLK), .D(D), .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Q(Q));
`else
    {cell} dut (.CLK(CLK), .D(D), .Q(Q));
`endif
    initial begin
{steps}        $finish;
    end
endmodule
"""


def simulate(tmp_path, cell, model_text, bench, options):
    """Lines that the bench prints, from iverilog and vvp."""
    program = shutil.which("iverilog")
    assert program, "iverilog is not on PATH"
    runtime = Path(program).with_name("vvp")
    assert runtime.is_file(), f"no vvp beside {program}"
    (tmp_path / f"{cell}.v").write_text(model_text)
    (tmp_path / "bench.v").write_text(bench)
    subprocess.run([program, "-g2012", *options, "-o", "bench.vvp", f"{cell}.v", "bench.v"],
                   cwd=tmp_path, check=True, capture_output=True, timeout=60)
    result = subprocess.run([runtime, "-n", "bench.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True, timeout=60)
    return result.stdout.splitlines()


def test_pattern_tells_latencies_apart():
    assert len({tuple(latency(stages)) for stages in (1, 2, 3)}) == 3


@pytest.mark.parametrize("stages", [2, 3])
@pytest.mark.parametrize("options", [[], ["-DUSE_POWER_PINS"], ["-gspecify"]])
def test_synchroniser_simulates(tmp_path, options, stages):
    library = sync_base()
    if stages == 3:
        three_stages(library)
    text = verilog.model(SYNC, saved(tmp_path, library))

    # D changes on the falling edge, well clear of setup and hold
    steps = "".join(f"        D = {value};\n"
                    "        #5 CLK = 1;\n"
                    '        #0.2 $display("early %b", Q);\n'
                    '        #1 $display("late %b", Q);\n'
                    "        #3.8 CLK = 0;\n" for value in PATTERN)
    shown = simulate(tmp_path, SYNC, text, sync_bench(SYNC, steps), options)
    late = [line.split()[1] for line in shown if line.startswith("late ")]
    early = [line.split()[1] for line in shown if line.startswith("early ")]

    # Q 1.2 ns after each edge, then 0.2 ns after, which is still the old value under the path delay
    assert late == latency(stages)
    if "-gspecify" in options:
        assert early == ["x"] + latency(stages)[:-1]
    else:
        assert early == latency(stages)


@pytest.mark.parametrize("options", [[], ["-gspecify"]])
def test_notifier_unknown_moves_down_the_chain(tmp_path, options):
    # iverilog does not evaluate timing checks, so the bench sets the notifier as a failed check would
    edge = ("        #5 CLK = 1;\n"
            '        #1.2 $display("edge IQ1 %b Q %b", dut.IQ1, Q);\n'
            "        #3.8 CLK = 0;\n")
    failure = ("        dut.notifier = 1'b0;\n"
               '        #0.1 $display("check IQ1 %b Q %b", dut.IQ1, Q);\n')
    steps = "        D = 1;\n" + edge * 2 + failure + edge * 2
    shown = simulate(tmp_path, SYNC, verilog.model(SYNC, SYNC_CASE), sync_bench(SYNC, steps), options)

    # only the first stage goes unknown, and Q takes the unknown one edge later
    assert [line for line in shown if line.startswith(("edge ", "check "))] == [
        "edge IQ1 1 Q x",
        "edge IQ1 1 Q 1",
        "check IQ1 x Q 1",
        "edge IQ1 1 Q x",
        "edge IQ1 1 Q 1",
    ]
