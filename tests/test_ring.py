# ======================================================================
# test_ring.py  tap rings, checked by arithmetic and Magic DRC
# ======================================================================
import itertools
import os
import re
import shutil
import struct
import subprocess

import pytest
from helpers import reference_count

from sorrel import cli, contacts, paths, ring, rules
from sorrel.contacts import box_tcl
from sorrel.errors import SorrelError

# A sliver of li1 is painted after the count, so a run whose DRC never
# worked cannot pass as clean.
DRC = """
select top cell
drc style drc(full)
drc check
drc catchup
puts "sorrel-count [drc list count total]"
puts "sorrel-why [drc listall why]"
box 200um 200um 200.1um 200.1um
paint locali
select top cell
drc check
drc catchup
puts "sorrel-probe [drc list count total]"
quit -noprompt
"""


@pytest.fixture(scope="module")
def kit():
    return rules.load()


def magic(folder, tcl):
    program = shutil.which("magic")
    assert program, "magic is not on PATH"
    pdk = paths.pdk_root()
    script = folder / "run.tcl"
    script.write_text(tcl)
    return subprocess.run(
        [program, "-dnull", "-noconsole",
         "-rcfile", str(pdk / "libs.tech/magic/sky130A.magicrc"), str(script)],
        cwd=folder, capture_output=True, text=True, timeout=300,
        env=dict(os.environ, PDK_ROOT=str(pdk.parent)), stdin=subprocess.DEVNULL)


def magic_drc(folder, tcl):
    run = magic(folder, "drc off\nload drctest\n" + tcl + DRC)
    count = re.search(r"^sorrel-count (\d+)$", run.stdout, re.M)
    why = re.search(r"^sorrel-why (.*)$", run.stdout, re.M)
    probe = re.search(r"^sorrel-probe (\d+)$", run.stdout, re.M)
    tail = run.stdout[-2000:] + run.stderr[-2000:]
    assert count and why and probe, f"Magic DRC output not understood:\n{tail}"
    assert 'DRC style is now "drc(full)"' in run.stdout, tail
    assert int(probe.group(1)) > int(count.group(1)), f"Magic DRC did not run:\n{tail}"
    return int(count.group(1)), why.group(1)


def gds_layers(path):
    """Layer and datatype pairs of a GDS stream."""
    data, at, layer, found = path.read_bytes(), 0, None, set()
    while at + 4 <= len(data):
        size, record = struct.unpack(">HH", data[at:at + 4])
        if size < 4:
            break
        if record == 0x0D02:
            layer = struct.unpack(">h", data[at + 4:at + 6])[0]
        elif record == 0x0E02:
            found.add((layer, struct.unpack(">h", data[at + 4:at + 6])[0]))
        at += size
    return found


def reference_rings(kit):
    """Emitter, base and collector of the reference's 3.4 um example."""
    emitter = contacts.plan("pdiffc", 0, 0, 3.4, 3.4, rules=kit)
    base = ring.plan_ring(-1.0, -1.0, 4.4, 4.4, 1.0, "n", rules=kit)
    collector = ring.plan_ring(-3.25, -3.25, 6.65, 6.65, 1.0, "p", rules=kit)
    return emitter, base, collector


def gap(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return (dx * dx + dy * dy) ** 0.5


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def test_reference_ring_arrays(kit):
    _, base, collector = reference_rings(kit)
    for tap in (base, collector):
        for place in ("left", "right"):
            assert tap.arrays[place].cols == 3
        for place in ("bottom", "top"):
            assert tap.arrays[place].rows == 3
        for place in ("lower left", "lower right", "upper left", "upper right"):
            corner = tap.arrays[place]
            assert (corner.rows, corner.cols) == (2, 3)

    # base: 5.4 um sides at 0.12 take 15 cuts, margin (5.4 - 15*0.17 - 14*0.17) / 2 = 0.235
    assert base.arrays["left"].rows == 15
    assert base.arrays["left"].y_offset == 0.235
    assert base.well == (-2.18, -2.18, 5.58, 5.58)
    assert base.implant[:2] == ("nsdm", (93, 44))
    assert collector.implant[:2] == ("psdm", (94, 20))


def test_cuts_of_neighbouring_arrays_keep_licon_space(kit):
    _, base, _ = reference_rings(kit)
    cuts = [(place, cut) for place, array in base.arrays.items() for cut in array.cuts]
    for (place, first), (other, second) in itertools.combinations(cuts, 2):
        if place != other:
            assert gap(first, second) >= 0.17 - 1e-9, (place, other, first, second)


def test_tall_ring_by_hand(kit):
    # inner 2.0 x 5.4 um, width 0.8 um
    # left and right, 0.8 x 5.4 at 0.12 along y: 15 rows leave (5.4 - 29 * 0.17) / 2 = 0.235,
    #   3 columns overflow 0.8, 2 leave (0.8 - 3 * 0.17) / 2 = 0.145
    # bottom and top, 2.0 x 0.8 at 0.12 along x: 6 columns leave 0.065, 5 leave 0.235;
    #   2 rows leave 0.145
    # corners, 0.8 x 0.8: 2 x 2 at 0.145 either way
    tall = ring.plan_ring(0, 0, 2.0, 5.4, 0.8, rules=kit)
    for place in ("left", "right"):
        side = tall.arrays[place]
        assert (side.rows, side.cols, side.x_offset, side.y_offset) == (15, 2, 0.145, 0.235)
    for place in ("bottom", "top"):
        side = tall.arrays[place]
        assert (side.rows, side.cols, side.x_offset, side.y_offset) == (2, 5, 0.235, 0.145)
    for place in ("lower left", "lower right", "upper left", "upper right"):
        corner = tall.arrays[place]
        assert (corner.rows, corner.cols, corner.x_offset, corner.y_offset) == (2, 2, 0.145, 0.145)
    assert tall.arrays["left"].cuts[0] == (-0.655, 0.235, -0.485, 0.405)
    assert tall.outer == (-0.8, -0.8, 2.8, 6.2)


def test_collector_sides_by_hand(kit):
    # 9.9 um sides at 0.12: 30 cuts overflow, 29 leave (9.9 - 57 * 0.17) / 2 = 0.105,
    # below 0.12, and 28 leave (9.9 - 55 * 0.17) / 2 = 0.275. The reference lowers
    # the count once and stops at 29.
    assert reference_count(9.9, 0.17, 0.17, 0.12) == 29
    _, _, collector = reference_rings(kit)
    for place in ("left", "right"):
        side = collector.arrays[place]
        assert (side.rows, side.y_offset) == (28, 0.275)
    for place in ("bottom", "top"):
        side = collector.arrays[place]
        assert (side.cols, side.x_offset) == (28, 0.275)


def test_non_square_ring_both_orientations(kit):
    wide = ring.plan_ring(0, 0, 5.4, 2.0, 0.8, rules=kit)
    tall = ring.plan_ring(0, 0, 2.0, 5.4, 0.8, rules=kit)
    for across, along in (("bottom", "left"), ("top", "right")):
        flat, upright = wide.arrays[across], tall.arrays[along]
        assert (flat.rows, flat.cols) == (upright.cols, upright.rows)
        assert (flat.x_offset, flat.y_offset) == (upright.y_offset, upright.x_offset)

    # left side 0.8 x 2.0 at 0.12 along y: 6 rows leave 0.065, 5 leave 0.235,
    # and 3 columns overflow 0.8, 2 leave 0.145
    left = wide.arrays["left"]
    assert (left.rows, left.cols, left.x_offset, left.y_offset) == (5, 2, 0.145, 0.235)
    bottom = wide.arrays["bottom"]
    assert (bottom.rows, bottom.cols, bottom.x_offset, bottom.y_offset) == (2, 15, 0.235, 0.145)


def test_ring_too_narrow(kit):
    with pytest.raises(SorrelError, match="holds no cut"):
        ring.plan_ring(0, 0, 2.0, 2.0, 0.28, rules=kit)
    with pytest.raises(SorrelError, match="neither p nor n"):
        ring.plan_ring(0, 0, 2.0, 2.0, 1.0, "q", rules=kit)


# ----------------------------------------------------------------------
# Magic DRC
# ----------------------------------------------------------------------

def test_reference_example_and_non_square_rings_are_drc_clean(tmp_path, kit):
    emitter, base, collector = reference_rings(kit)
    tcl = box_tcl((0, 0, 3.4, 3.4)) + "\npaint pdiff\n"
    tcl += box_tcl(emitter.bounds(0.08)) + "\npaint locali\n"
    tcl += emitter.tcl() + base.tcl() + collector.tcl()
    for type, x0 in (("p", 20.0), ("n", 40.0)):
        tcl += ring.plan_ring(x0, 0, x0 + 5.4, 2.0, 0.8, type, rules=kit).tcl()
    count, why = magic_drc(tmp_path, tcl)
    assert count == 0, why


def test_reference_corner_breaks_licon7(tmp_path, kit):
    # the reference's corner: 3 x 3 cuts, 0.075 um of tap all round
    tcl = "box 0um 0um 1um 1um\npaint psubdiff\n"
    tcl += "box -0.1um -0.1um 1.1um 1.1um\npaint locali\n"
    for row, col in itertools.product(range(3), repeat=2):
        x, y = 0.075 + 0.34 * col, 0.075 + 0.34 * row
        tcl += box_tcl((x, y, x + 0.17, y + 0.17)) + "\npaint psubdiffcont\n"
    count, why = magic_drc(tmp_path, tcl)
    assert count > 0
    assert "(licon.7)" in why


def test_implant_follows_tap_type(tmp_path, kit):
    tcl = "drc off\n"
    for tap_type in ("p", "n"):
        tcl += f"load {tap_type}ring\n" + ring.plan_ring(0, 0, 2.0, 1.0, 0.6, tap_type, rules=kit).tcl()
        tcl += f"gds write {tap_type}ring.gds\n"
    run = magic(tmp_path, tcl + "quit -noprompt\n")
    for tap_type, implant, other in (("p", (94, 20), (93, 44)), ("n", (93, 44), (94, 20))):
        stream = tmp_path / f"{tap_type}ring.gds"
        assert stream.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
        layers = gds_layers(stream)
        assert {(65, 44), (66, 44), (67, 20), implant} <= layers
        assert other not in layers
        assert ((64, 20) in layers) == (tap_type == "n")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_prints_ring(capsys):
    top = cli.Parser(prog="sorrel")
    ring.register(top.add_subparsers(dest="command", required=True, parser_class=cli.Parser))
    args = top.parse_args(["ring", "tap", "--inner", "5.4", "3.4", "--width", "1", "--type", "n"])
    assert args.func(args) == 0
    out = capsys.readouterr().out
    assert "# nsdm (93/44) is made by Magic from nsubdiff" in out
    assert "box -1.180um -1.180um 6.580um 4.580um\npaint nwell\n" in out
    assert "box -1.000um -1.000um 6.400um 0.000um\npaint nsubdiff\npaint locali\n" in out
    assert out.count("paint nsubdiffcont") == sum(
        array.rows * array.cols
        for array in ring.plan_ring(0, 0, 5.4, 3.4, 1.0, "n").arrays.values())

    with pytest.raises(SorrelError):
        top.parse_args(["ring", "tap", "--inner", "5.4", "3.4", "--width", "1", "--type", "x"])
