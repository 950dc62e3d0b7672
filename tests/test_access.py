# ======================================================================
# test_access.py  pin access counter of sorrel access
# ======================================================================
import copy
import json
import re
from pathlib import Path

import pytest
from helpers import fails_in_one_line

from sorrel import access, paths
from sorrel.cli import main
from sorrel.errors import SorrelError

CASES = Path(__file__).parent / "cases" / "access"
CELL = "sosy_dfxmh_1"


# ----------------------------------------------------------------------
# Made-up dumps
# ----------------------------------------------------------------------
# One master 920 x 2720 (two sites) with pins A and B, li1 columns at
# 230 + 460k and met1 tracks at 170 + 340k, as on sky130hd.

def master(points_a, points_b, orient):
    """Points are given in the master's frame and stored as the router
    stores them, in the placed frame of the orientation."""
    def stored(points):
        return [[*access.placed(point, orient, 920, 2720), "li1"] for point in points]
    return {"width": 920, "height": 2720, "pins": {
        "A": {"shapes": [["li1", 145, 765, 315, 1735]], "points": stored(points_a)},
        "B": {"shapes": [["li1", 605, 425, 775, 2300]], "points": stored(points_b)}}}


def made_up(points_a=((230, 850), (230, 1190)), points_b=((690, 510), (690, 1190), (690, 1530)),
            orient="R0", location=(4600, 2720), wires=()):
    return {"odb": "made-up", "dbu": 1000,
            "tracks": {"li1_x": [[230, 100, 460]], "met1_y": [[170, 100, 340]]},
            "masters": {"cell": master(points_a, points_b, orient)},
            "instances": [{"name": "u1", "master": "cell", "orient": orient, "location": list(location),
                           "variant": 0, "nets": {"A": "a", "B": "b"}}],
            "wires": [{"net": net, "layer": "met1", "box": list(box)} for net, box in wires]}


# wires of nets a and b over the middle of pins A and B placed in R0
ROUTES = [("a", (4800, 3950, 4860, 4000)), ("b", (5260, 4050, 5320, 4110))]


def write(tmp_path, dump, name="dump.json"):
    path = tmp_path / name
    path.write_text(json.dumps(dump))
    return path


def counted(tmp_path, dump):
    parsed = access.read_dump(write(tmp_path, dump))
    return {item.pin: item for item in access.count_pins(parsed, access.frames(parsed))}


# ----------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------

def test_on_grid_points_are_counted(tmp_path):
    counts = counted(tmp_path, made_up())
    assert counts["A"].count == 2
    assert counts["A"].points == ((4830, 3570), (4830, 3910))
    assert counts["B"].count == 3


def test_a_point_on_the_half_grid_is_not_counted(tmp_path):
    # 1020 lies half a met1 pitch above 850; x = 300 lies off the li1 column
    counts = counted(tmp_path, made_up(points_a=((230, 850), (230, 1020), (230, 1190))))
    assert counts["A"].count == 2
    counts = counted(tmp_path, made_up(points_a=((230, 850), (300, 1190))))
    assert counts["A"].count == 1


def test_a_point_under_another_nets_wire_is_not_counted(tmp_path):
    # A's point at (230, 1190) placed at (4830, 3910)
    wire = (4700, 3840, 6000, 3980)
    counts = counted(tmp_path, made_up(wires=[("other", wire)]))
    assert counts["A"].count == 1
    assert counts["A"].points == ((4830, 3570),)
    counts = counted(tmp_path, made_up(wires=[("a", wire)]))
    assert counts["A"].count == 2


# wires that end at A's point (4830, 3910) from each side
ENDS = {"left":   (4700, 3840, 4830, 3980),
        "right":  (4830, 3840, 5000, 3980),
        "below":  (4760, 3700, 4900, 3910),
        "above":  (4760, 3910, 4900, 4100)}
SHORT = {"left":  (4700, 3840, 4829, 3980),
         "right": (4831, 3840, 5000, 3980),
         "below": (4760, 3700, 4900, 3909),
         "above": (4760, 3911, 4900, 4100)}


@pytest.mark.parametrize("side", sorted(SHORT))
def test_a_wire_that_stops_short_of_the_point_leaves_it(tmp_path, side):
    counts = counted(tmp_path, made_up(wires=[("other", SHORT[side])]))
    assert counts["A"].count == 2


@pytest.mark.parametrize("side", sorted(ENDS))
def test_a_wire_that_ends_on_the_point_covers_it(tmp_path, side):
    counts = counted(tmp_path, made_up(wires=[("other", ENDS[side])]))
    assert counts["A"].count == 1
    assert counts["A"].points == ((4830, 3570),)


@pytest.mark.parametrize("orient, expected", [
    ("R0", ((4830, 3570), (4830, 3910))),
    ("MX", ((4830, 4250), (4830, 4590))),
    ("MY", ((5290, 3570), (5290, 3910))),
    ("R180", ((5290, 4250), (5290, 4590))),
])
def test_each_orientation_places_the_points_by_hand(tmp_path, orient, expected):
    # master (230, 850) and (230, 1190); width 920, height 2720, placed at (4600, 2720)
    # MX: y -> 2720 - y, so 1870 and 1530; MY: x -> 920 - 230 = 690
    counts = counted(tmp_path, made_up(orient=orient))
    assert tuple(sorted(counts["A"].points)) == expected


# ----------------------------------------------------------------------
# Edges of a pin
# ----------------------------------------------------------------------
# Pin A is li1 from (145, 765) to (315, 1735) in the master's frame.

EDGES = {"left": (145, 1190), "right": (315, 1190), "bottom": (230, 765), "top": (230, 1735)}
PAST = {"left": (144, 1190), "right": (316, 1190), "bottom": (230, 764), "top": (230, 1736)}


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_a_point_on_each_edge_of_a_pin_lies_on_it(edge):
    assert access.inside(EDGES[edge], [(145, 765, 315, 1735)])
    assert not access.inside(PAST[edge], [(145, 765, 315, 1735)])


@pytest.mark.parametrize("orient", sorted(access.ORIENTS))
@pytest.mark.parametrize("edge", sorted(EDGES))
def test_a_fixture_point_on_each_edge_is_taken_in_each_orientation(tmp_path, edge, orient):
    table = access.frames(access.read_dump(write(tmp_path, made_up(points_a=(EDGES[edge],), orient=orient))))
    assert table[("cell", orient)]["A"] == {EDGES[edge]}
    with pytest.raises(SorrelError, match="lies off the pin"):
        access.frames(access.read_dump(write(tmp_path, made_up(points_a=(PAST[edge],), orient=orient))))


# ----------------------------------------------------------------------
# Wires of a routed block
# ----------------------------------------------------------------------

@pytest.mark.parametrize("orient, pin_a, pin_b", [
    ("R0",   (4745, 3485, 4915, 4455), (5205, 3145, 5375, 5020)),
    ("MX",   (4745, 3705, 4915, 4675), (5205, 3140, 5375, 5015)),
    ("MY",   (5205, 3485, 5375, 4455), (4745, 3145, 4915, 5020)),
    ("R180", (5205, 3705, 5375, 4675), (4745, 3140, 4915, 5015)),
])
def test_pin_shapes_are_placed_as_worked_by_hand(orient, pin_a, pin_b):
    # MX: y -> 2720 - y, so A's 765..1735 becomes 985..1955; MY: x -> 920 - x
    assert access.placed_box((145, 765, 315, 1735), orient, 920, 2720, (4600, 2720)) == pin_a
    assert access.placed_box((605, 425, 775, 2300), orient, 920, 2720, (4600, 2720)) == pin_b


def test_a_block_whose_pins_are_reached_by_their_nets_is_routed(tmp_path):
    access.routed(access.read_dump(write(tmp_path, made_up(wires=ROUTES))))


def test_a_block_dump_without_wires_fails(tmp_path):
    with pytest.raises(SorrelError, match="holds no li1 or met1 wire"):
        access.routed(access.read_dump(write(tmp_path, made_up())))


@pytest.mark.parametrize("wire, reached", [
    ((5375, 3000, 5500, 3145), True),     # on B's corner
    ((5376, 3000, 5500, 3145), False),    # one unit right of it
    ((5100, 5020, 5205, 5100), True),     # on the opposite corner
    ((5100, 5021, 5205, 5100), False),    # one unit above it
])
def test_a_wire_must_reach_the_pin(tmp_path, wire, reached):
    block = access.read_dump(write(tmp_path, made_up(wires=[ROUTES[0], ("b", wire)])))
    if reached:
        access.routed(block)
    else:
        with pytest.raises(SorrelError, match="u1 pin B: no wire of net b reaches it"):
            access.routed(block)


def test_a_wire_of_another_net_does_not_route_a_pin(tmp_path):
    block = access.read_dump(write(tmp_path, made_up(wires=[ROUTES[0], ("a", ROUTES[1][1])])))
    with pytest.raises(SorrelError, match="u1 pin B: no wire of net b"):
        access.routed(block)


@pytest.mark.parametrize("orient, route_b, hit, miss", [
    # hit reaches A placed in the orientation alone, miss A placed in R0 alone
    ("MX",   (5260, 4050, 5320, 4110), (4800, 4600, 4860, 4700), (4800, 3500, 4860, 3600)),
    ("MY",   (4800, 4050, 4860, 4110), (5260, 3950, 5320, 4000), (4800, 3950, 4860, 4000)),
    ("R180", (4800, 4050, 4860, 4110), (5260, 4600, 5320, 4700), (4800, 3950, 4860, 4000)),
])
def test_the_wire_must_reach_the_pin_where_it_is_placed(tmp_path, orient, route_b, hit, miss):
    access.routed(access.read_dump(write(tmp_path, made_up(orient=orient, wires=[("a", hit), ("b", route_b)]))))
    block = access.read_dump(write(tmp_path, made_up(orient=orient, wires=[("a", miss), ("b", route_b)])))
    with pytest.raises(SorrelError, match="u1 pin A: no wire of net a"):
        access.routed(block)


def test_a_pin_on_no_net_fails(tmp_path):
    dump = made_up(wires=ROUTES)
    dump["instances"][0]["nets"]["B"] = None
    with pytest.raises(SorrelError, match="u1 pin B is on no net"):
        access.routed(access.read_dump(write(tmp_path, dump)))


# ----------------------------------------------------------------------
# The least count
# ----------------------------------------------------------------------

def pin(name, count):
    return access.PinCount("u1", "cell", "R0", name, count, ())


def test_least_in_both_orders():
    assert access.least([pin("A", 3), pin("B", 1)]).pin == "B"
    assert access.least([pin("A", 1), pin("B", 3)]).pin == "A"


def test_report_lists_a_pin_just_below_the_least_and_ends_with_it():
    lines = access.report([pin("A", 1), pin("B", 2), pin("C", 5)], 2)
    assert lines[0] == "miss: u1 (cell N) pin A has 1 access points, below 2"
    assert len([line for line in lines if line.startswith("miss:")]) == 1
    assert lines[-1] == "min_points = 1"


def test_report_of_pins_at_the_least_has_no_miss():
    lines = access.report([pin("A", 2), pin("B", 4)], 2)
    assert not [line for line in lines if line.startswith("miss:")]
    assert lines[-1] == "min_points = 2"


@pytest.mark.parametrize("counts, missed", [((1, 2), ["A"]), ((2, 1), ["B"]), ((2, 2), [])])
def test_one_point_below_the_least_is_a_miss_and_the_least_is_not(counts, missed):
    pins = [pin("A", counts[0]), pin("B", counts[1])]
    assert [item.pin for item in access.misses(pins, 2)] == missed


def test_no_pins_fail():
    with pytest.raises(SorrelError, match="no sorrel pin"):
        access.least([])


def test_the_least_is_the_specifications():
    assert access.required() == 2


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "other"\nmin = 2\n')
    with pytest.raises(SorrelError, match="no spec row access_min_points"):
        access.required(path)
    path.write_text('[[spec]]\nname = "access_min_points"\nmin = 1.5\n')
    with pytest.raises(SorrelError, match="no whole min"):
        access.required(path)
    path.write_text('[[spec]\n')
    with pytest.raises(SorrelError, match="not TOML"):
        access.required(path)


# ----------------------------------------------------------------------
# Bad dumps
# ----------------------------------------------------------------------

def test_a_missing_dump_fails(tmp_path):
    with pytest.raises(SorrelError, match="missing access dump"):
        access.read_dump(tmp_path / "none.json")


def test_an_empty_dump_fails(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text("")
    with pytest.raises(SorrelError, match="is not JSON"):
        access.read_dump(path)
    path.write_text("{}")
    with pytest.raises(SorrelError, match="has no tracks"):
        access.read_dump(path)


def test_a_garbled_dump_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(made_up())[:-40])
    with pytest.raises(SorrelError, match="is not JSON"):
        access.read_dump(path)


@pytest.mark.parametrize("damage, message", [
    (lambda dump: dump["tracks"].update(li1_x=[]), "no track pattern"),
    (lambda dump: dump["tracks"].update(met1_y=[[170, 0, 340]]), "no tracks"),
    (lambda dump: dump["masters"]["cell"]["pins"]["A"].update(points=[[230, "850", "li1"]]), "not a whole number"),
    (lambda dump: dump["masters"]["cell"]["pins"]["A"].update(shapes=[]), "has no shape"),
    (lambda dump: dump["instances"][0]["nets"].update(A=3), "net that is not a name"),
    (lambda dump: dump["instances"][0].update(orient="R90"), "cannot take"),
    (lambda dump: dump["instances"][0].update(master="ghost"), "does not describe"),
    (lambda dump: dump["wires"].append({"net": "x", "layer": "met1", "box": [5, 5, 1, 1]}), "corners swapped"),
])
def test_a_damaged_field_fails(tmp_path, damage, message):
    dump = copy.deepcopy(made_up())
    damage(dump)
    with pytest.raises(SorrelError, match=message):
        access.read_dump(write(tmp_path, dump))


@pytest.mark.parametrize("shape", [None, ["li1", 145, 765, 315], [145, 765, 315, 1735], 7],
                         ids=["null", "short", "no-layer", "number"])
def test_a_pin_shape_that_is_not_a_layer_and_four_numbers_fails(tmp_path, shape):
    dump = made_up()
    dump["masters"]["cell"]["pins"]["A"]["shapes"] = [shape]
    with pytest.raises(SorrelError, match="pin A shape is not a layer and four numbers"):
        access.read_dump(write(tmp_path, dump))


def test_a_block_with_no_sorrel_instance_fails(tmp_path):
    dump = made_up()
    dump["instances"] = []
    parsed = access.read_dump(write(tmp_path, dump))
    with pytest.raises(SorrelError, match="no sorrel instance"):
        access.count_pins(parsed, {})


def test_two_variants_in_one_run_fail(tmp_path):
    dump = made_up()
    second = dict(dump["instances"][0], name="u2", orient="MX", variant=1)
    dump["instances"].append(second)
    with pytest.raises(SorrelError, match="2 placement variants"):
        access.frames(access.read_dump(write(tmp_path, dump)))


def test_a_point_off_its_pin_fails(tmp_path):
    with pytest.raises(SorrelError, match="lies off the pin"):
        access.frames(access.read_dump(write(tmp_path, made_up(points_a=((230, 850), (230, 2210))))))


def test_an_orientation_without_a_fixture_run_fails(tmp_path):
    fixture = access.read_dump(write(tmp_path, made_up(), "fixture.json"))
    block = access.read_dump(write(tmp_path, made_up(orient="MX"), "block.json"))
    with pytest.raises(SorrelError, match="orientation FS"):
        access.count_pins(block, access.frames(fixture))


def test_the_block_must_hold_the_fixtures_points(tmp_path):
    table = access.frames(access.read_dump(write(tmp_path, made_up(), "fixture.json")))
    same = access.read_dump(write(tmp_path, made_up(), "same.json"))
    access.agree(same, table)
    other = access.read_dump(write(tmp_path, made_up(points_a=((230, 850),)), "other.json"))
    with pytest.raises(SorrelError, match="not found alike"):
        access.agree(other, table)


# ----------------------------------------------------------------------
# The fixture netlist
# ----------------------------------------------------------------------

def test_fixture_places_each_cell_twice_between_kit_cells():
    netlist, placement, (width, height) = access.fixture([CELL], paths.ROOT / "lef", "FS")
    lines = placement.split("\n")
    assert lines[0] == "FS_r1_tap_left 1 0 FS"
    assert f"FS_r1_{CELL}_a 1 17 FS" in lines
    assert f"FS_r1_{CELL}_b 1 39 FS" in lines
    assert width == pytest.approx((75 + 20) * 0.46, abs=0)
    assert height == pytest.approx(4 * 2.72, abs=0)
    assert f"{CELL} FS_r1_{CELL}_a (.CLK(FS_r1_clk), .D(FS_r1_into_a), .Q(FS_r1_out_a));" in netlist


def test_fixture_refuses_an_unknown_orientation():
    with pytest.raises(SorrelError, match="orientation R90"):
        access.fixture([CELL], paths.ROOT / "lef", "R90")


def test_fixture_refuses_a_lef_without_whole_sites(tmp_path):
    text = (paths.ROOT / "lef" / f"{CELL}.lef").read_text()
    (tmp_path / f"{CELL}.lef").write_text(re.sub(r"SIZE 8\.740", "SIZE 8.700", text))
    with pytest.raises(SorrelError, match="not whole sites"):
        access.fixture([CELL], tmp_path, "N")
    (tmp_path / f"{CELL}.lef").write_text(re.sub(r"\n\s*SIZE [^\n]*", "", text))
    with pytest.raises(SorrelError, match="no SIZE line"):
        access.fixture([CELL], tmp_path, "N")
    (tmp_path / f"{CELL}.lef").write_text(re.sub(r"SIZE 8\.740", "SIZE nan", text))
    with pytest.raises(SorrelError, match="not a finite positive size"):
        access.fixture([CELL], tmp_path, "N")


# ----------------------------------------------------------------------
# One pin worked by hand
# ----------------------------------------------------------------------

def lef_rects(text, section, layer):
    body = re.search(section, text, re.DOTALL).group(1)
    found, current = [], None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            found.append(tuple(float(word) for word in words[1:5]))
    return found


def test_d_of_the_flip_flop_counts_as_worked_by_hand():
    text = (paths.ROOT / "lef" / f"{CELL}.lef").read_text()
    pins = lef_rects(text, r"PIN D\n(.*?)END D\n", "li1")
    assert pins == [(1.985, 0.765, 2.155, 1.735)]
    x0, y0, x1, y1 = pins[0]

    # li1 columns at 0.23 + 0.46k inside the strip: 2.07 alone
    columns = [round(0.23 + 0.46 * k, 3) for k in range(19) if x0 <= 0.23 + 0.46 * k <= x1]
    assert columns == [2.07]

    # met1 tracks at 0.17 + 0.34k inside it: 0.85, 1.19 and 1.53
    tracks = [round(0.17 + 0.34 * k, 3) for k in range(8) if y0 <= 0.17 + 0.34 * k <= y1]
    assert tracks == [0.85, 1.19, 1.53]

    # The clkn run over D is met1 from y 1.61 to 1.84 um, and a via's met1
    # reaches at least 0.115 um above its track (L1M1_PR of the platform's
    # technology LEF), so at 1.53 it overlaps the run. 0.85 and 1.19 stay
    # clear of every met1 obstruction by the 0.14 um met1 spacing.
    obstructions = lef_rects(text, r"OBS\n(.*?)END\n", "met1")
    over = [box for box in obstructions if box[0] <= 2.07 <= box[2]]
    assert (1.61, 1.84) in [(box[1], box[3]) for box in over]
    blocked = [y for y in tracks
               if any(box[1] - 0.14 < y + 0.115 and y - 0.115 < box[3] + 0.14 for box in over)]
    assert blocked == [1.53]
    hand = len(columns) * len(tracks) - len(blocked)
    assert hand == 2

    # the counter on the committed run of the fixture in N
    dump = access.read_dump(CASES / "fixture_N.json")
    counts = access.count_pins(dump, access.frames(dump))
    d_pins = [item for item in counts if item.pin == "D"]
    assert d_pins and all(item.count == hand for item in d_pins)
    assert {(x % 460, y % 340) for item in d_pins for x, y in item.points} == {(230, 170)}


def test_the_committed_fixture_run_follows_the_lef():
    dump = json.loads((CASES / "fixture_N.json").read_text())
    text = (paths.ROOT / "lef" / f"{CELL}.lef").read_text()
    shape = dump["masters"][CELL]["pins"]["D"]["shapes"]
    assert [tuple(value / 1000 for value in box[1:]) for box in shape] == \
        lef_rects(text, r"PIN D\n(.*?)END D\n", "li1")


# ----------------------------------------------------------------------
# The bench's netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    (".subckt cell A B VGND VNB VPB VPWR\n.ends\n", None),
    (".subckt cell A VGND VNB VPB VPWR\n.ends\n", "are not the pins"),
    (".subckt cell A B C VGND VNB VPB VPWR\n.ends\n", "are not the pins"),
    (".subckt other A B VGND VNB VPB VPWR\n.ends\n", "does not hold"),
    ("* nothing\n", "holds no subcircuit"),
])
def test_the_netlists_signal_ports_are_the_pins_counted(tmp_path, line, message):
    dump = access.read_dump(write(tmp_path, made_up()))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(line)
    if message is None:
        assert access.same_ports(dump, netlist) == "cell"
    else:
        with pytest.raises(SorrelError, match=message):
            access.same_ports(dump, netlist)


# ----------------------------------------------------------------------
# Command errors
# ----------------------------------------------------------------------

def test_command_needs_a_source(capsys):
    err = fails_in_one_line(capsys, ["access"])
    assert "--odb" in err and "--fixture" in err


def test_command_refuses_a_netlist_with_the_fixture(capsys, tmp_path):
    err = fails_in_one_line(capsys, ["access", "--fixture", "--netlist", str(tmp_path / "x.spice"),
                                     "--work", str(tmp_path)])
    assert "--netlist goes with --odb" in err


def test_command_fails_without_openroad(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    err = fails_in_one_line(capsys, ["access", "--fixture", "--work", str(tmp_path)])
    assert "openroad is not on PATH" in err


def test_command_refuses_a_missing_block(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(access, "fixture_runs", lambda cells, work, lef: ([], {}))
    err = fails_in_one_line(capsys, ["access", "--odb", str(tmp_path / "none.odb"), "--work", str(tmp_path)])
    assert "missing" in err and "none.odb" in err


def made_up_runs(tmp_path, monkeypatch, block):
    """The command's argv on a made-up block, with the R0 made-up fixture
    in place of the openroad runs."""
    fixture = access.read_dump(write(tmp_path, made_up(), "fixture.json"))
    target = write(tmp_path, block, "block.json")
    monkeypatch.setattr(access, "fixture_runs", lambda cells, work, lef: ([fixture], access.frames(fixture)))
    monkeypatch.setattr(access, "dump", lambda odb, target_path, cells: target)
    return ["access", "--odb", str(tmp_path / "block.odb"), "--work", str(tmp_path)]


def test_check_passes_a_block_at_the_least(capsys, tmp_path, monkeypatch):
    assert main(made_up_runs(tmp_path, monkeypatch, made_up(wires=ROUTES)) + ["--check"]) == 0
    out = capsys.readouterr().out
    assert "miss:" not in out and out.endswith("min_points = 2\n")


def test_check_fails_a_pin_one_point_below_the_least(capsys, tmp_path, monkeypatch):
    # another net's wire over A's point (4830, 3910) leaves A one point
    argv = made_up_runs(tmp_path, monkeypatch, made_up(wires=ROUTES + [("other", ENDS["left"])]))
    assert main(argv) == 0
    assert capsys.readouterr().out.endswith("min_points = 1\n")
    assert main(argv + ["--check"]) == 1
    out, err = capsys.readouterr()
    assert out.startswith("miss: u1 (cell N) pin A has 1 access points, below 2\n")
    assert err.splitlines()[-1] == "sorrel: error: 1 pins have fewer than 2 access points"
    assert [line for line in err.splitlines() if not line.startswith("access: ")] == err.splitlines()[-1:]


def test_command_refuses_a_block_dump_without_wires(capsys, tmp_path, monkeypatch):
    err = fails_in_one_line(capsys, made_up_runs(tmp_path, monkeypatch, made_up()))
    assert "holds no li1 or met1 wire" in err


def test_a_dump_that_openroad_does_not_write_fails_even_with_an_old_one(tmp_path, monkeypatch):
    odb = tmp_path / "block.odb"
    odb.write_text("")
    target = tmp_path / "block.json"
    target.write_text(json.dumps(made_up()))
    monkeypatch.setattr(access, "openroad", lambda: "true")
    with pytest.raises(SorrelError, match="wrote no"):
        access.dump(odb, target, [CELL])
