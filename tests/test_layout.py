# ======================================================================
# test_layout.py  row-cell Tcl writer and the sosy_dfxmh_1 generator
# ======================================================================
import ast
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import time

import pytest
from helpers import fails_in_one_line, fake_tool, refused_generator

from sorrel import layout, paths, row
from sorrel.cli import main
from sorrel.errors import SorrelError
from sorrel.layout import Cell, internal, um

GENERATOR = paths.ROOT / "cells" / "sosy_dfxmh_1" / "layout.py"


def generator():
    spec = importlib.util.spec_from_file_location("dfxmh_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------
def test_units():
    assert um(2415) == "2.415um"
    assert internal(2415) == 483


def test_off_grid_value_fails():
    with pytest.raises(SorrelError, match="5 nm grid"):
        internal(2417)
    cell = Cell("probe", 2)
    with pytest.raises(SorrelError, match="5 nm grid"):
        cell.box("locali", 0, 0, 171, 170)


def test_empty_box_fails():
    cell = Cell("probe", 2)
    with pytest.raises(SorrelError, match="empty"):
        cell.box("metal1", 100, 0, 100, 170)


def test_width_is_whole_sites():
    assert Cell("probe", 20).width == 9200


def test_box_properties_carry_units():
    # Magic reads unitless box properties in lambda, twice the internal unit
    cell = Cell("probe", 2)
    cell.hint("NSDM", [(0, -190, 920, 1015)])
    text = cell.tcl()
    assert "property MASKHINTS_NSDM 0.000um -0.190um 0.920um 1.015um" in text
    assert "property FIXED_BBOX 0um 0um 0.920um 2.720um" in text
    assert "cellname timestamp probe 1" in text


def test_contact_cuts_come_from_the_contact_plan():
    cell = Cell("probe", 2)
    cuts = cell.cuts("ndiffc", 140, 235, 390, 655, (0.04, 0.06))
    assert cuts == [(180, 360, 350, 530)]
    with pytest.raises(SorrelError, match="holds no cut"):
        cell.cuts("ndiffc", 140, 235, 390, 400, (0.04, 0.06))


# ----------------------------------------------------------------------
# sosy_dfxmh_1 generator
# ----------------------------------------------------------------------
def test_generator_writes_tcl(tmp_path):
    out = tmp_path / "sosy_dfxmh_1.tcl"
    subprocess.run([sys.executable, str(GENERATOR), str(out)], check=True)
    text = out.read_text()
    assert text.startswith("drc off\nload sosy_dfxmh_1 -silent\n")
    assert text.rstrip().endswith("quit -noprompt")
    ports = re.findall(r"label (\w+) c \w+\nport make (\d)", text)
    assert ports == [("CLK", "1"), ("D", "2"), ("Q", "7"), ("VGND", "3"),
                     ("VPWR", "6"), ("VNB", "4"), ("VPB", "5")]


def test_generator_usage():
    result = subprocess.run([sys.executable, str(GENERATOR)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


# ----------------------------------------------------------------------
# Pins on the track grid
# ----------------------------------------------------------------------
COLUMNS = [230 + 460 * k for k in range(40)]   # li1 columns, nm
TRACKS = [170 + 340 * k for k in range(8)]     # met1 tracks, nm


def on_track_grid(x0, y0, x1, y1):
    return any(x0 <= x <= x1 for x in COLUMNS) and any(y0 <= y <= y1 for y in TRACKS)


def nm(text):
    return round(float(text.removesuffix("um")) * 1000)


def test_pin_labels_in_the_tcl_sit_on_the_track_grid(tmp_path):
    out = tmp_path / "sosy_dfxmh_1.tcl"
    subprocess.run([sys.executable, str(GENERATOR), str(out)], check=True)
    pins = {}
    for found in re.finditer(r"^box (\S+) (\S+) (\S+) (\S+)\nlabel (\w+) c locali\nport make", out.read_text(), re.M):
        pins[found.group(5)] = tuple(nm(value) for value in found.groups()[:4])
    assert set(pins) == {"CLK", "D", "Q"}

    # CLK x 0.145 to 0.315 takes column 0.23, D 1.985 to 2.155 takes 2.07,
    # Q 8.425 to 8.595 takes 8.51, and each spans track 1.19 (1.10 to 1.27)
    assert pins == {"CLK": (145, 1100, 315, 1270), "D": (1985, 1100, 2155, 1270),
                    "Q": (8425, 1100, 8595, 1270)}
    for name, box in pins.items():
        assert on_track_grid(*box), name


def test_pin_grid_check_refuses_half_a_site():
    # the D label moved by 0.23 um covers no column, and one from 1.20 to
    # 1.37 um covers no track
    assert not on_track_grid(2215, 1100, 2385, 1270)
    assert not on_track_grid(1985, 1200, 2155, 1370)


def test_lef_pins_sit_on_the_track_grid():
    text = (paths.ROOT / "lef" / "sosy_dfxmh_1.lef").read_text()
    for name in ("CLK", "D", "Q"):
        body = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.M | re.S).group(1)
        rects = [tuple(round(float(value) * 1000) for value in found)
                 for found in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        assert rects, name
        assert any(on_track_grid(*rect) for rect in rects), name


# ----------------------------------------------------------------------
# Layer names
# ----------------------------------------------------------------------
def test_misspelt_layer_is_refused():
    cell = Cell("probe", 2)
    for layer in ("nodiff", "localli", "metall"):
        with pytest.raises(SorrelError, match=f"{layer} is not a type of Magic's sky130A tech"):
            cell.box(layer, 0, 0, 170, 170)
    with pytest.raises(SorrelError, match="nolayer"):
        cell.label("A", "nolayer", 0, 0, 170, 170)
    with pytest.raises(SorrelError, match="NSDMM is not a GDS layer"):
        cell.hint("NSDMM", [(0, 0, 920, 1015)])
    assert "paint" not in cell.tcl()


def test_generator_with_misspelt_layer_writes_no_tcl(tmp_path):
    # the misspelling goes into a copy of the row template that the
    # generator draws on
    copy = tmp_path / "cells" / "sosy_dfxmh_1" / "layout.py"
    copy.parent.mkdir(parents=True)
    copy.write_text(GENERATOR.read_text())
    shutil.copytree(paths.ROOT / "sorrel", tmp_path / "sorrel")
    template = tmp_path / "sorrel" / "row.py"
    text = template.read_text()
    assert text.count('"locali"') > 1
    template.write_text(text.replace('"locali"', '"localli"', 1))
    assert "localli is not a type of Magic's sky130A tech" in refused_generator(copy, tmp_path / "out.tcl")


def test_magic_error_line_fails(tmp_path):
    script = tmp_path / "bad.tcl"
    script.write_text("drc off\nload probe -silent\nbox 0um 0um 1um 1um\npaint nodiff\n"
                      "save probe\nquit -noprompt\n")
    with pytest.raises(SorrelError, match="Unrecognized layer: nodiff"):
        layout.run_magic(script, tmp_path)
    assert (tmp_path / "probe.mag").is_file()


def test_clean_magic_run_passes(tmp_path):
    script = tmp_path / "good.tcl"
    script.write_text("drc off\nload probe -silent\nbox 0um 0um 1um 1um\npaint ndiff\n"
                      "save probe\nquit -noprompt\n")
    layout.run_magic(script, tmp_path)
    assert (tmp_path / "probe.mag").is_file()


# ----------------------------------------------------------------------
# Layout command
# ----------------------------------------------------------------------
# stands in for Magic: writes the three views where the script says
FAKE_MAGIC = """
for script; do :; done
build=$(sed -n 's|^cd \\(.*\\)/mag$|\\1|p' "$script")
mkdir -p "$build/mag" "$build/gds" "$build/lef"
echo magic > "$build/mag/sosy_dfxmh_1.mag"
echo gds > "$build/gds/sosy_dfxmh_1.gds"
printf 'VERSION 5.7 ;\\nEND LIBRARY\\n' > "$build/lef/sosy_dfxmh_1.lef"
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def install(extra=""):
        folder = fake_tool(tmp_path / "bin", "magic", FAKE_MAGIC + extra)
        monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])
        return tmp_path / "build"
    return install


def test_layout_command_notes_the_generator(capsys, stand_in):
    build = stand_in()
    assert main(["layout", "sosy_dfxmh_1", "--build", str(build)]) == 0
    lef = (build / "lef" / "sosy_dfxmh_1.lef").read_text().splitlines()
    assert lef[0].startswith("# ")
    assert "cells/sosy_dfxmh_1/layout.py" in lef[0]
    assert lef[1] == "VERSION 5.7 ;"
    assert (build / "tcl" / "sosy_dfxmh_1.tcl").is_file()


@pytest.mark.parametrize("extra, message", [
    ("echo 'Unrecognized layer: nodiff' >&2\n", "Unrecognized layer: nodiff"),
    ("echo 'Error parsing \"x.tcl\": invalid command name \"pain\"' >&2\n", "invalid command name"),
    ("rm \"$build/lef/sosy_dfxmh_1.lef\"\n", "did not write"),
    (": > \"$build/gds/sosy_dfxmh_1.gds\"\n", "did not write"),
    ("exit 3\n", "exit 3"),
])
def test_layout_command_fails_on_magic_trouble(capsys, stand_in, extra, message):
    build = stand_in(extra)
    assert message in fails_in_one_line(capsys, ["layout", "sosy_dfxmh_1", "--build", str(build)])


def test_layout_command_times_out(capsys, stand_in, monkeypatch):
    monkeypatch.setattr(layout, "TIMEOUT", 1)
    build = stand_in("sleep 30 &\nwait\n")
    start = time.monotonic()
    assert "did not finish in 1 s" in fails_in_one_line(capsys, ["layout", "sosy_dfxmh_1", "--build", str(build)])
    assert time.monotonic() - start < 10


def test_layout_command_unknown_cell(capsys, tmp_path):
    assert "nocell" in fails_in_one_line(capsys, ["layout", "nocell", "--build", str(tmp_path)])
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Committed views name their generator
# ----------------------------------------------------------------------
def test_committed_views_name_the_generator():
    mag = (paths.ROOT / "mag" / "sosy_dfxmh_1.mag").read_text().splitlines()
    assert "string generator cells/sosy_dfxmh_1/layout.py" in mag
    lef = (paths.ROOT / "lef" / "sosy_dfxmh_1.lef").read_text().splitlines()
    assert lef[0].startswith("# ") and "cells/sosy_dfxmh_1/layout.py" in lef[0]


# ----------------------------------------------------------------------
# Whole-word names in the generator
# ----------------------------------------------------------------------
SHORT_NAMES = {"WN", "WP", "WTG", "WNF", "WPF", "WNB", "WPB", "WNO", "WPO", "NB", "PT", "RN",
               "RP", "RX", "RO", "B_Y", "T_Y", "A_Y", "C_Y", "M_LOW", "M_HIGH", "M_BUS", "NWELL_Y",
               "SVT_TOP", "ENDCAP"}
SHORT_GATES = {"clk", "clkp", "d", "min", "mfc", "mfd", "mf", "sin", "sfc", "sfd", "sf", "out"}


def test_generator_names_are_whole_words():
    for path in (GENERATOR, paths.ROOT / "sorrel" / "row.py"):
        tree = ast.parse(path.read_text())
        names = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)}
        names |= {node.arg for node in ast.walk(tree) if isinstance(node, ast.arg)}
        assert not names & SHORT_NAMES, path
    drawn = row.Row("probe", 19, generator().STAGES, ports=row.PORTS)
    assert not {gate.name for gate in drawn.gates} & SHORT_GATES
