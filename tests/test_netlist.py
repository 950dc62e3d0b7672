# ======================================================================
# test_netlist.py  CDL from the xschem schematic
# ======================================================================
import os
import shutil
import subprocess

import pytest
from helpers import fails_in_one_line, fake_tool

from sorrel import netlist, paths
from sorrel.cli import main

CELL = "sosy_dfxmh_1"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
NETS = {"clkn", "clkp", "dn", "ma", "mb", "mfn", "mfp", "sa", "sb", "sfn", "sfp"}

N, P, PH = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"

# name: drain, gate, source, model, W
DEVICES = {
    "MN1":  ("clkn", "CLK",  "VGND", N,  0.42),
    "MP1":  ("clkn", "CLK",  "VPWR", PH, 0.64),
    "MN2":  ("clkp", "clkn", "VGND", N,  0.42),
    "MP2":  ("clkp", "clkn", "VPWR", PH, 0.64),
    "MN3":  ("dn",   "D",    "VGND", N,  0.42),
    "MP3":  ("dn",   "D",    "VPWR", PH, 0.64),
    "MN4":  ("ma",   "clkn", "dn",   N,  0.42),
    "MP4":  ("ma",   "clkp", "dn",   PH, 0.42),
    "MN5":  ("mb",   "ma",   "VGND", N,  0.64),
    "MP5":  ("mb",   "ma",   "VPWR", P,  0.84),
    "MN6":  ("mfn",  "mb",   "VGND", N,  0.64),
    "MP6":  ("mfp",  "mb",   "VPWR", P,  0.84),
    "MN7":  ("ma",   "clkp", "mfn",  N,  0.42),
    "MP7":  ("ma",   "clkn", "mfp",  P,  0.42),
    "MN8":  ("sa",   "clkp", "mb",   N,  0.42),
    "MP8":  ("sa",   "clkn", "mb",   PH, 0.42),
    "MN9":  ("sb",   "sa",   "VGND", N,  0.64),
    "MP9":  ("sb",   "sa",   "VPWR", P,  0.84),
    "MN10": ("sfn",  "sb",   "VGND", N,  0.64),
    "MP10": ("sfp",  "sb",   "VPWR", P,  0.84),
    "MN11": ("sa",   "clkn", "sfn",  N,  0.42),
    "MP11": ("sa",   "clkp", "sfp",  P,  0.42),
    "MN12": ("Q",    "sb",   "VGND", N,  0.65),
    "MP12": ("Q",    "sb",   "VPWR", PH, 1.00),
}


def parse(text):
    """Ports and devices of the one subcircuit in a CDL."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(headers) == 1
    devices = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (nodes, settings)
    return headers[0][1], headers[0][2:], devices


def clone(tmp_path, missing=None):
    """A project root in tmp_path holding the cell's sources."""
    root = tmp_path / "clone"
    shutil.copytree(paths.ROOT / "cells" / CELL, root / "cells" / CELL)
    if missing:
        (root / "cells" / CELL / missing).unlink()
    return root


# ----------------------------------------------------------------------
# Real schematic
# ----------------------------------------------------------------------
def test_cell_netlist(tmp_path):
    text = netlist.netlist(CELL, tmp_path).read_text()
    assert text.startswith(f"* {CELL} ") and "sorrel netlist" in text.splitlines()[0]
    name, ports, devices = parse(text)
    assert name == CELL
    assert ports == PORTS
    assert len(devices) == 24

    for device, (drain, gate, source, model, width) in DEVICES.items():
        nodes, settings = devices[f"X{device}"]
        body = "VNB" if model == N else "VPB"
        assert nodes == [drain, gate, source, body, model], device
        assert float(settings["W"]) == pytest.approx(width), device
        assert float(settings["L"]) == pytest.approx(0.15), device
        assert settings["nf"] == "1" and settings["m"] == "1", device

    used = {node for nodes, _ in devices.values() for node in nodes[:4]}
    assert used == NETS | set(PORTS)


def test_netgen_reads_it(tmp_path):
    built = netlist.netlist(CELL, tmp_path / "built")
    reference = tmp_path / "table.spice"
    rows = [f"X{name} {d} {g} {s} {'VNB' if m == N else 'VPB'} {m} W={w} L=0.15 nf=1 m=1"
            for name, (d, g, s, m, w) in reversed(DEVICES.items())]
    reference.write_text(f"* {CELL} from the circuit table\n.subckt {CELL} {' '.join(PORTS)}\n"
                         + "\n".join(rows) + "\n.ends\n")
    setup = paths.kit_file("libs.tech/netgen/sky130A_setup.tcl")
    result = subprocess.run(["netgen", "-batch", "lvs", f"{built} {CELL}", f"{reference} {CELL}",
                             str(setup), str(tmp_path / "compare.out")],
                            cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    assert "Circuits match uniquely." in result.stdout


def test_reproducible(tmp_path, monkeypatch):
    first = netlist.netlist(CELL, tmp_path / "first").read_bytes()

    # another clone, a fresh home folder
    monkeypatch.setattr(paths, "ROOT", clone(tmp_path))
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    second = netlist.netlist(CELL, tmp_path / "second").read_bytes()

    assert (tmp_path / "home" / ".xschem").is_dir()
    assert first == second
    assert str(tmp_path).encode() not in second
    assert b"sch_path" not in second


def test_committed_cdl_is_current(tmp_path):
    assert netlist.netlist(CELL, tmp_path).read_text() == (paths.ROOT / "cdl" / f"{CELL}.cdl").read_text()


def test_command(capsys, tmp_path):
    assert main(["netlist", CELL, "--out", str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert out == f"wrote {tmp_path / CELL}.cdl (24 devices)\n"
    assert err == ""


# ----------------------------------------------------------------------
# Faults
# ----------------------------------------------------------------------
def test_unknown_cell(capsys, tmp_path):
    assert "nocell" in fails_in_one_line(capsys, ["netlist", "nocell", "--out", str(tmp_path)])
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("missing", [f"{CELL}.sch", f"{CELL}.sym"])
def test_missing_source(capsys, tmp_path, monkeypatch, missing):
    monkeypatch.setattr(paths, "ROOT", clone(tmp_path, missing))
    assert missing in fails_in_one_line(capsys, ["netlist", CELL, "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


def garble(text, how):
    if how == "truncated":
        return text[:len(text) // 3]
    if how == "unknown-symbol":
        return text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nofet.sym")
    if how == "bad-records":
        return text.replace("\nN ", "\nW ")
    return "".join(chr(33 + (7 * index) % 90) for index in range(len(text)))


@pytest.mark.parametrize("how", ["truncated", "unknown-symbol", "bad-records", "noise"])
def test_garbled_schematic(capsys, tmp_path, monkeypatch, how):
    root = clone(tmp_path)
    schematic = root / "cells" / CELL / f"{CELL}.sch"
    schematic.write_text(garble(schematic.read_text(), how))
    monkeypatch.setattr(paths, "ROOT", root)
    fails_in_one_line(capsys, ["netlist", CELL, "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / f"{CELL}.cdl").exists()


def test_no_xschem(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "xschem is not on PATH" in fails_in_one_line(capsys, ["netlist", CELL, "--out", str(tmp_path)])


WRITE = 'while [ $# -gt 0 ]; do case $1 in -o) dir=$2; shift;; -N) name=$2; shift;; esac; shift; done\n'


@pytest.mark.parametrize("script", [
    pytest.param("echo 'Segmentation fault'\nexit 139\n", id="crash"),
    pytest.param("exit 0\n", id="no-file"),
    pytest.param(WRITE + "printf '** sch_path: x\\n* nothing\\n' > \"$dir/$name\"\n", id="no-subckt"),
    pytest.param(WRITE + "printf '.subckt other A\\nX1 A B m\\n.ends\\n' > \"$dir/$name\"\n", id="other-cell"),
    pytest.param(WRITE + f"printf '.subckt {CELL} CLK D Q\\n.ends\\n' > \"$dir/$name\"\n", id="no-devices"),
    pytest.param(WRITE + f"printf '.subckt {CELL} CLK\\nX1 CLK m\\n' > \"$dir/$name\"\n", id="no-ends"),
    pytest.param(WRITE + "echo 'Error: undriven node: #net1'\n"
                 f"printf '.subckt {CELL} CLK\\nX1 CLK m\\n.ends\\n' > \"$dir/$name\"\n", id="error-exit-0"),
])
def test_xschem_faults(capsys, tmp_path, monkeypatch, script):
    folder = fake_tool(tmp_path / "bin", "xschem", script)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
    fails_in_one_line(capsys, ["netlist", CELL, "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()
