# ======================================================================
# test_cli.py  command errors and the lvs report
# ======================================================================
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest
from helpers import fails_in_one_line, fake_tool

from sorrel import lvs, paths, tau
from sorrel.cli import main
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "lvs"
CELL = paths.CELLS[0]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root holding only the signoff configuration."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / lvs.CONFIG).write_text("")
    monkeypatch.setattr(paths, "ROOT", root)
    return root


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_unknown_subcommand(capsys):
    assert "nocommand" in fails_in_one_line(capsys, ["nocommand"])


def test_no_subcommand(capsys):
    fails_in_one_line(capsys, [])


def test_exit_status_of_the_command():
    result = subprocess.run([sys.executable, "-m", "sorrel", "nocommand"], cwd=paths.ROOT,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("argv", [
    ["contacts", "nolayer", "--box", "0", "0", "1", "1"],
    ["contacts", "licon"],
    ["ring", "nokind", "--inner", "2", "2", "--width", "1"],
    ["ring", "tap"],
    ["netlist"],
    ["lvs"],
])
def test_bad_arguments(capsys, argv):
    fails_in_one_line(capsys, argv)


@pytest.mark.parametrize("command", ["netlist", "lvs"])
def test_unknown_cell(capsys, tmp_path, command):
    argv = [command, "nocell"] + (["--out", str(tmp_path)] if command == "netlist" else [])
    assert "nocell" in fails_in_one_line(capsys, argv)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------
# lvs against signoff
# ----------------------------------------------------------------------
def test_lvs_without_signoff(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "signoff is not on PATH" in fails_in_one_line(capsys, ["lvs", CELL])


def test_lvs_without_configuration(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ROOT", tmp_path)
    monkeypatch.setenv("PATH", str(fake_tool(tmp_path / "bin", "signoff", "exit 0\n")))
    assert lvs.CONFIG in fails_in_one_line(capsys, ["lvs", CELL])


@pytest.mark.parametrize("script", [
    pytest.param("echo 'all good'\nexit 0\n", id="text"),
    pytest.param("exit 0\n", id="silent"),
    pytest.param("printf '\\377\\376 garbage\\n'\nexit 0\n", id="binary"),
    pytest.param("echo 'wrote build/extracted/other_cell.spice'\nexit 0\n", id="other-cell"),
    pytest.param(f"echo 'wrote build/extracted/{CELL}.spice'\necho 'FAIL  {CELL}: no layout'\nexit 0\n",
                 id="fail-with-exit-0"),
    pytest.param("echo 'Segmentation fault'\nexit 139\n", id="crash"),
    pytest.param("echo 'FAIL  other_cell: no layout'\nexit 1\n", id="other-cell-fails"),
])
def test_lvs_garbled_output(capsys, project, monkeypatch, script):
    folder = fake_tool(project / "bin", "signoff", script)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    fails_in_one_line(capsys, ["lvs", CELL])


def test_lvs_reported_file_missing(capsys, project, monkeypatch):
    folder = fake_tool(project / "bin", "signoff", f"echo 'wrote build/extracted/{CELL}.spice'\n")
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    assert "does not exist" in fails_in_one_line(capsys, ["lvs", CELL])


def test_lvs_mismatch(capsys, project, monkeypatch):
    reason = "the layout does not match the schematic: MN is nfet_01v8 W=0.42 L=0.15 in the schematic"
    folder = fake_tool(project / "bin", "signoff", f"echo 'FAIL  {CELL}: {reason}'\nexit 1\n")
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    assert fails_in_one_line(capsys, ["lvs", CELL]).strip() == f"sorrel: error: {CELL}: {reason}"


def test_lvs_times_out(capsys, project, monkeypatch):
    # the stand-in's child keeps the pipes open, as Magic under signoff would
    folder = fake_tool(project / "bin", "signoff", "sleep 30 &\nwait\n")
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    start = time.monotonic()
    message = fails_in_one_line(capsys, ["lvs", CELL, "--timeout", "1"])
    assert f"signoff extract of {CELL} did not finish in 1 s" in message
    assert time.monotonic() - start < 10


@pytest.mark.parametrize("value", ["0", "-5", "nan", "inf", "x"])
def test_lvs_bad_timeout(capsys, project, value):
    fails_in_one_line(capsys, ["lvs", CELL, "--timeout", value])


def test_make_extract_goes_through_sorrel_lvs():
    result = subprocess.run(["make", "-n", "extract"], cwd=paths.ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHON=sys.executable), stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if "sorrel lvs" in line or "signoff" in line]
    references = " ".join(sorted({name for name, _ in tau.REFERENCES.values()}))
    assert commands == [f".venv/bin/sorrel lvs {cell}" for cell in paths.CELLS] + \
        [f"signoff extract signoff/kit.toml {references}"]


def test_kit_references_and_cells_are_extracted_with_wire_resistance():
    for name, cells in (("kit", sorted({name for name, _ in tau.REFERENCES.values()})), ("sorrel", paths.CELLS)):
        with open(paths.ROOT / "signoff" / f"{name}.toml", "rb") as file:
            library = tomllib.load(file)["library"]
        assert library["cells"] == cells
        assert library["parasitics"] == "rc"


def test_lvs_match(capsys, project, monkeypatch):
    netlist = project / "build" / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f"* {CELL}, extracted by Magic\n")
    script = f'test "$1 $2 $3 $PWD" = "extract {lvs.CONFIG} {CELL} {project}" || exit 3\n' \
             f"echo 'wrote build/extracted/{CELL}.spice'\n"
    folder = fake_tool(project / "bin", "signoff", script)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    assert main(["lvs", CELL]) == 0
    out, err = capsys.readouterr()
    assert out == f"{CELL}: layout matches the schematic, extracted netlist build/extracted/{CELL}.spice\n"
    assert err == ""


# ----------------------------------------------------------------------
# signoff extract's own output
# ----------------------------------------------------------------------
@pytest.mark.parametrize("case, cell, returncode, netlist", [
    ("match", "sky130_fd_sc_hd__inv_1", 0, "build/extracted/sky130_fd_sc_hd__inv_1.spice"),
    ("two_cells", "sky130_fd_sc_hd__dfxtp_1", 0, "build/extracted/sky130_fd_sc_hd__dfxtp_1.spice"),
])
def test_verdict_match(case, cell, returncode, netlist):
    assert lvs.verdict(cell, returncode, (CASES / f"{case}.out").read_text()) == netlist


@pytest.mark.parametrize("case, cell, returncode, message", [
    ("mismatch_size", "sky130_fd_sc_hd__inv_1", 1,
     "sky130_fd_sc_hd__inv_1: the layout does not match the schematic: MN is nfet_01v8 W=0.42 L=0.15"
     " in the schematic and W=0.65 L=0.15 in the layout"),
    ("mismatch_nets", "sky130_fd_sc_hd__inv_1", 1, "port A lacks 1 nfet_01v8 source/drain"),
    ("no_schematic", "sosy_dfxmh_1", 1, "there is no file cdl/sosy_dfxmh_1.cdl"),
    ("unknown_cell", "nocell", 1, "nocell is not in library.cells"),
    ("bad_setting", "sky130_fd_sc_hd__inv_1", 2, "signoff extract: unknown setting library.bogus"),
    ("no_config", "sosy_dfxmh_1", 2, "signoff extract: signoff/nothere.toml"),
    ("usage", "sosy_dfxmh_1", 2, "exit 2"),
    ("match", "sky130_fd_sc_hd__inv_1", 1, "exit 1"),
    ("match", "sky130_fd_sc_hd__dfxtp_1", 0, "cannot read"),
    ("two_cells", "sky130_fd_sc_hd__inv", 0, "cannot read"),
    ("mismatch_size", "sky130_fd_sc_hd__inv_1", 0, "cannot read"),
])
def test_verdict_failure(case, cell, returncode, message):
    with pytest.raises(SorrelError) as caught:
        lvs.verdict(cell, returncode, (CASES / f"{case}.out").read_text())
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)
