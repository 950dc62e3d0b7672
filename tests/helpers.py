# ======================================================================
# helpers.py  shared pieces of the command tests
# ======================================================================
import re
import subprocess
import sys
from math import ceil

from sorrel import char, paths
from sorrel.cli import main


def fails_in_one_line(capsys, argv):
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("sorrel: error: ")
    return err


def fake_tool(folder, name, script):
    """A shell script standing in for a tool, in a folder put first on PATH."""
    folder.mkdir(exist_ok=True)
    program = folder / name
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    return folder


def reference_count(extent, size, space, enclosure):
    """Cuts along one axis as the reference counts them, lowered once at most."""
    count = ceil(extent / (size + space))
    if (extent - count * size - (count - 1) * space) / 2 < enclosure:
        count -= 1
    return count


def kit_cut(library, prefix, stop):
    """Lines of a kit Liberty file from the first that starts with prefix
    up to its closing brace, or up to the first that starts with stop."""
    lines, depth = [], 0
    with open(paths.kit_file(library)) as kit:
        for line in kit:
            if not lines and not line.lstrip().startswith(prefix):
                continue
            if stop and line.lstrip().startswith(stop):
                break
            lines.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                break
    assert lines, f"{prefix} not found in {library}"
    return "".join(lines)


def plain_deck(case, tmp_path, netlist):
    """Figures that a plain ngspice deck of tests/cases prints as name =
    value, with the kit's models and the netlist put in."""
    assert netlist.is_file(), f"{netlist} is missing: make extract writes it"
    text = case.read_text()
    text = text.replace("{models}", str(paths.kit_file(char.MODELS))).replace("{netlist}", str(netlist))
    deck = tmp_path / case.name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    return {key: float(value) for key, value in found.items()}


def refused_generator(generator, out):
    """Run a cell generator's copy, which must refuse in one line of
    standard error and write no Tcl; returns that line."""
    result = subprocess.run([sys.executable, str(generator), str(out)], capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert not out.exists()
    return result.stderr
