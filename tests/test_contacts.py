# ======================================================================
# test_contacts.py  contact array arithmetic and command
# ======================================================================
import pytest
from helpers import fails_in_one_line, reference_count

from sorrel import cli, contacts, rules
from sorrel.errors import SorrelError


@pytest.fixture(scope="module")
def kit():
    return rules.load()


def plan(layer, *box, kit, **options):
    return contacts.plan(layer, *box, rules=kit, **options)


def on_grid(value):
    return abs(value * 1000 - round(value * 200) * 5) < 1e-6


def parser():
    top = cli.Parser(prog="sorrel")
    sub = top.add_subparsers(dest="command", required=True, parser_class=cli.Parser)
    contacts.register(sub)
    return top


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

def test_hand_calculation(kit):
    # ndiffc in 0.21 0.485 1.40 0.995: extents 1.19 x 0.51, pitch 0.34
    # x: ceil(1.19 / 0.34) = 4, margin (1.19 - 4*0.17 - 3*0.17) / 2 = 0.00 < 0.06
    #    3 cuts, margin (1.19 - 0.51 - 0.34) / 2 = 0.17
    # y: ceil(0.51 / 0.34) = 2, margin (0.51 - 0.34 - 0.17) / 2 = 0.00 < 0.06
    #    1 cut, margin (0.51 - 0.17) / 2 = 0.17
    # first cut 0.21 + 0.17 = 0.38, 0.485 + 0.17 = 0.655
    array = plan("ndiffc", 0.21, 0.485, 1.40, 0.995, kit=kit)
    assert (array.rows, array.cols) == (1, 3)
    assert (array.x_offset, array.y_offset) == (0.17, 0.17)
    assert array.cuts == [(0.38, 0.655, 0.55, 0.825),
                          (0.72, 0.655, 0.89, 0.825),
                          (1.06, 0.655, 1.23, 0.825)]
    assert array.tcl().startswith("box 0.380um 0.655um 0.550um 0.825um\npaint ndiffc\n")
    assert array.tcl().count("paint ndiffc") == 3


def test_non_square_both_orientations(kit):
    wide = plan("pdiffc", 0.21, 0.485, 1.40, 0.995, kit=kit)
    tall = plan("pdiffc", 0.485, 0.21, 0.995, 1.40, kit=kit)
    assert (tall.rows, tall.cols) == (wide.cols, wide.rows)
    assert (tall.x_offset, tall.y_offset) == (wide.y_offset, wide.x_offset)


def test_tap_takes_larger_enclosure_where_it_loses_least(kit):
    # 2.0 x 0.6 tap: 0.12 along y keeps 6 columns (margin 0.065) over 1 row
    # (margin 0.215); 0.12 along x would leave 5 columns.
    wide = plan("psubdiffcont", 0, 0, 2.0, 0.6, kit=kit)
    assert (wide.rows, wide.cols) == (1, 6)
    assert wide.enclosure == (0.06, 0.12)
    assert (wide.x_offset, wide.y_offset) == (0.065, 0.215)

    tall = plan("nsubdiffcont", 0, 0, 0.6, 2.0, kit=kit)
    assert (tall.rows, tall.cols) == (6, 1)
    assert tall.enclosure == (0.12, 0.06)
    assert (tall.x_offset, tall.y_offset) == (0.215, 0.065)


def test_tap_corner_of_one_micron(kit):
    corner = plan("psubdiffcont", 0, 0, 1.0, 1.0, kit=kit)
    assert sorted((corner.rows, corner.cols)) == [2, 3]
    assert sorted((corner.x_offset, corner.y_offset)) == [0.075, 0.245]


# ----------------------------------------------------------------------
# Reference example and its defects
# ----------------------------------------------------------------------

def test_reference_emitter(kit):
    # 3.4 um emitter: ceil(3.4 / 0.34) = 10, margin (3.4 - 10*0.17 - 9*0.17) / 2 = 0.085
    emitter = plan("pdiffc", 0, 0, 3.4, 3.4, kit=kit)
    assert (emitter.rows, emitter.cols) == (10, 10)
    assert (emitter.x_offset, emitter.y_offset) == (0.085, 0.085)


def test_mcon_at_ct2_space(kit):
    # 1.0 x 0.5 met1: pitch 0.36, x: 3 cuts leave 0.055 < 0.09, 2 leave 0.235
    array = plan("viali", 0, 0, 1.0, 0.5, kit=kit)
    assert (array.rows, array.cols) == (1, 2)
    assert (array.x_offset, array.y_offset) == (0.235, 0.165)
    first, second = array.cuts
    assert second[0] - first[2] == pytest.approx(0.19)
    assert plan("mcon", 0, 0, 1.0, 0.5, kit=kit) == array

    # the reference puts 10 x 10 mcon at 0.17 in the 3.4 um emitter
    emitter = plan("mcon", 0, 0, 3.4, 3.4, kit=kit)
    assert (emitter.rows, emitter.cols) == (9, 9)
    assert emitter.x_offset == 0.175


def test_count_lowered_until_margin_holds(kit):
    # 0.70 um along y at 0.12: 3 cuts overflow, 2 leave (0.70 - 0.51) / 2 = 0.095,
    # still below 0.12, so one more comes off and 1 cut leaves 0.265.
    assert reference_count(0.70, 0.17, 0.17, 0.12) == 2
    array = plan("psubdiffcont", 0, 0, 1.0, 0.70, axis="y", kit=kit)
    assert array.rows == 1
    assert array.y_offset == 0.265


def test_off_grid_centre_snaps_to_5nm(kit):
    # 0.525 wide: one cut leaves (0.525 - 0.17) / 2 = 0.1775, snapped to 0.175
    array = plan("ndiffc", 0, 0, 0.525, 0.41, kit=kit)
    assert (array.rows, array.cols) == (1, 1)
    assert array.x_offset == 0.175
    x0, y0, x1, y1 = array.cuts[0]
    assert 0.525 - x1 == pytest.approx(0.18)
    assert all(on_grid(value) for value in array.cuts[0])


# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

def test_box_just_too_small(kit):
    with pytest.raises(SorrelError, match="holds no cut"):
        plan("ndiffc", 0, 0, 0.28, 1.0, kit=kit)
    smallest = plan("ndiffc", 0, 0, 0.29, 0.29, kit=kit)
    assert (smallest.rows, smallest.cols, smallest.x_offset) == (1, 1, 0.06)


def test_off_grid_box(kit):
    with pytest.raises(SorrelError, match="off the 5 nm grid"):
        plan("ndiffc", 0.0025, 0, 1.0, 1.0, kit=kit)


def test_unknown_and_wrong_layers(kit):
    for layer in ("nolayer", "metal1", "via"):
        with pytest.raises(SorrelError) as caught:
            plan(layer, 0, 0, 1.0, 1.0, kit=kit)
        assert layer in str(caught.value)
        assert "licon, mcon" in str(caught.value)


def test_cut_layer_under_licon(kit):
    # licon takes its contact type from the layer under it, ndiff by default
    assert plan("licon", 0, 0, 1.0, 1.0, kit=kit).layer == "ndiffc"
    for under, contact in (("pdiff", "pdiffc"), ("ptap", "psubdiffcont"),
                           ("nsubdiff", "nsubdiffcont"), ("poly", "polycont")):
        assert plan("licon", 0, 0, 1.0, 1.0, under=under, kit=kit).layer == contact
    with pytest.raises(SorrelError, match="ndiff, pdiff, psubdiff, nsubdiff, poly"):
        plan("licon", 0, 0, 1.0, 1.0, under="metal1", kit=kit)
    with pytest.raises(SorrelError, match="licon only"):
        plan("mcon", 0, 0, 1.0, 1.0, under="poly", kit=kit)
    with pytest.raises(SorrelError, match="licon only"):
        plan("ndiffc", 0, 0, 1.0, 1.0, under="poly", kit=kit)


def test_no_cut_names_the_closest_orientation(kit):
    # 0.40 x 0.28 tap: 0.12 along x needs 0.41 x 0.29 (0.02 um short in all),
    # 0.12 along y needs 0.29 x 0.41 (0.13 um short)
    with pytest.raises(SorrelError, match=r"one cut needs 0\.410 x 0\.290 um"):
        plan("psubdiffcont", 0, 0, 0.40, 0.28, kit=kit)
    with pytest.raises(SorrelError, match=r"one cut needs 0\.290 x 0\.410 um"):
        plan("psubdiffcont", 0, 0, 0.28, 0.40, kit=kit)


@pytest.mark.parametrize("box, message", [
    ((0, 0, float("nan"), 1.0), "finite"),
    ((0, float("inf"), 1.0, 1.0), "finite"),
    ((float("-inf"), 0, 1.0, 1.0), "finite"),
    ((0, 0, 100.005, 1.0), "100 um"),
    ((0, 0, 1.0, 100.005), "100 um"),
    ((-1e6, 0, -1e6 + 1.0, 1.0), "10000 um"),
])
def test_numbers_out_of_bounds(kit, box, message):
    with pytest.raises(SorrelError, match=message):
        plan("ndiffc", *box, kit=kit)


def test_largest_box_plans(kit):
    array = plan("ndiffc", 0, 0, 100.0, 0.5, kit=kit)
    assert array.cols == 294


def test_li1_around_licon_arrays(kit):
    # cuts from 0.085 to 3.315 um; li1 0.08 um beyond them along y, the axis
    # that a tie of enclosures gives, and flush along x
    emitter = plan("pdiffc", 0, 0, 3.4, 3.4, kit=kit)
    assert emitter.li1 == (0.085, 0.005, 3.315, 3.395)
    assert emitter.tcl().endswith("box 0.085um 0.005um 3.315um 3.395um\npaint locali\n")

    # a 2.0 x 0.6 tap takes 0.12 along y: li1 from 0.215 - 0.08 to 0.385 + 0.08
    wide = plan("psubdiffcont", 0, 0, 2.0, 0.6, kit=kit)
    assert wide.li1 == (0.065, 0.135, 1.935, 0.465)
    tall = plan("psubdiffcont", 0, 0, 0.6, 2.0, kit=kit)
    assert tall.li1 == (0.135, 0.065, 0.465, 1.935)
    assert plan("mcon", 0, 0, 1.0, 0.5, kit=kit).li1 == ()
    assert "locali" not in plan("mcon", 0, 0, 1.0, 0.5, kit=kit).tcl()


def test_tap_rules_by_name(kit):
    # licon.7 holds the tap's enclosure; licon.5b is a space to butting diffusion
    tap = contacts.CONTACTS["psubdiffcont"]
    assert (tap.major, tap.major_rule) == (0.12, "licon.7")
    with pytest.raises(SorrelError, match="space to butting diffusion 0.050 um is below rule licon.5b"):
        plan("psubdiffcont", 0, 0, 1.0, 1.0, enclosure=(0.12, 0.05), kit=kit)


def test_enclosure_below_rule(kit):
    with pytest.raises(SorrelError, match="licon.5a"):
        plan("ndiffc", 0, 0, 1.0, 1.0, enclosure=(0.03, 0.06), kit=kit)
    with pytest.raises(SorrelError, match="licon.7"):
        plan("psubdiffcont", 0, 0, 1.0, 1.0, enclosure=(0.06, 0.06), kit=kit)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_prints_summary_then_tcl(capsys):
    args = parser().parse_args(["contacts", "ndiffc", "--box", "0.21", "0.485", "1.40", "0.995"])
    assert args.func(args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "# rows       1" in lines
    assert "# columns    3" in lines
    assert "# x offset   0.170 um" in lines
    tcl = [line for line in lines if not line.startswith("#")]
    assert tcl[:2] == ["box 0.380um 0.655um 0.550um 0.825um", "paint ndiffc"]
    assert tcl[6:] == ["box 0.380um 0.575um 1.230um 0.905um", "paint locali"]
    assert len(tcl) == 8


def test_licon_as_typed(capsys):
    # the reference's 3.4 um emitter: 10 x 10 cuts at 0.085 um
    assert cli.main(["contacts", "licon", "--box", "0", "0", "3.4", "3.4"]) == 0
    out = capsys.readouterr().out
    for line in ("# rows       10", "# columns    10", "# x offset   0.085 um", "# y offset   0.085 um"):
        assert line in out.splitlines()
    assert out.count("paint ndiffc") == 100
    assert cli.main(["contacts", "licon", "--on", "poly", "--box", "0", "0", "0.4", "0.4"]) == 0
    assert "paint polycont" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [
    ["contacts", "licon", "--box", "0", "0", "nan", "1"],
    ["contacts", "licon", "--box", "0", "0", "inf", "1"],
    ["contacts", "licon", "--box", "0", "0", "1e6", "1"],
    ["contacts", "licon", "--on", "metal1", "--box", "0", "0", "1", "1"],
    ["contacts", "via", "--box", "0", "0", "1", "1"],
    ["ring", "tap", "--inner", "nan", "2", "--width", "1"],
    ["ring", "tap", "--inner", "2", "2", "--width", "inf"],
    ["ring", "tap", "--inner", "1e6", "2", "--width", "1"],
])
def test_command_bad_numbers_and_names(capsys, argv):
    fails_in_one_line(capsys, argv)


def test_command_errors_write_no_tcl(capsys):
    args = parser().parse_args(["contacts", "ndiffc", "--box", "0", "0", "0.2", "0.2"])
    with pytest.raises(SorrelError, match="holds no cut"):
        args.func(args)
    assert capsys.readouterr().out == ""
    with pytest.raises(SorrelError):
        parser().parse_args(["contacts", "ndiffc", "--box", "0", "0", "x", "1"])
