# ======================================================================
# test_offsets.py  committed balance offsets of the tau bisections
# ======================================================================
import json

import pytest

from sorrel import offsets, paths
from sorrel.errors import SorrelError

ROWS = "sosy_dfxmh_1 rise 6.5e-11\nsosy_dfxmh_1 fall 9.0e-11\n"


def written(tmp_path, text, name="offsets.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_committed_files_read_and_name_every_cell_and_reference():
    for corner in ("tt", "ss"):
        found = offsets.read(offsets.path(corner))
        cells = {cell for cell, _ in found}
        assert set(paths.CELLS) | {"sky130_fd_sc_hd__dfxtp_1"} <= cells
        assert all(0 < value < 0.5e-9 for value in found.values())


def test_rows_read_back_as_written(tmp_path):
    found = offsets.read(written(tmp_path, ROWS))
    assert found == {("sosy_dfxmh_1", "rise"): 6.5e-11, ("sosy_dfxmh_1", "fall"): 9.0e-11}
    assert offsets.read(written(tmp_path, offsets.text(found), "again.txt")) == found


@pytest.mark.parametrize("text, message", [
    ("sosy_dfxmh_1 rise\n", "not 'cell rise|fall seconds'"),
    ("sosy_dfxmh_1 up 6.5e-11\n", "not 'cell rise|fall seconds'"),
    ("sosy_dfxmh_1 rise 6.5e-11x\n", "is not a number"),
    ("sosy_dfxmh_1 rise nan\n", "not a finite offset"),
    ("sosy_dfxmh_1 rise 5.0e-10\n", "not a finite offset"),
    (ROWS + "sosy_dfxmh_1 rise 6.6e-11\n", "a second offset"),
    ("# only a comment\n", "holds no offsets"),
    ("sosy_dfxmh_1 rise \xff\n", "not UTF-8"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "offsets.txt"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(SorrelError, match=message):
        offsets.read(path)


def test_offset_just_inside_the_wide_range_is_read(tmp_path):
    assert offsets.read(written(tmp_path, "sosy_dfxmh_1 rise -4.99e-10\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SorrelError, match="missing balance offsets file"):
        offsets.read(tmp_path / "missing.txt")


def test_edge_without_a_row_has_no_guess(tmp_path):
    path = written(tmp_path, "sosy_dfxmh_1 rise 6.5e-11\n")
    assert offsets.guesses("sosy_dfxmh_1", "tt", path) == {"rise": 6.5e-11, "fall": None}
    assert offsets.guesses("sosy_sync2_1", "tt", path) == {"rise": None, "fall": None}


@pytest.mark.parametrize("change, fails", [(0.9e-17, False), (1.1e-17, True), (-1.1e-17, True)])
def test_agreement_just_inside_and_past(change, fails):
    committed = {("a", "rise"): 6.5e-11}
    problems, worst = offsets.compare(committed, {("a", "rise"): 6.5e-11 + change})
    assert bool(problems) is fails
    assert worst[0] == pytest.approx(abs(change), rel=1e-3)


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_worst_difference_in_both_orders(first, second):
    committed = {(first, "rise"): 1e-11, (second, "rise"): 1e-11}
    rebuilt = {(first, "rise"): 1e-11 + 2e-18, (second, "rise"): 1e-11 + 5e-18}
    _, worst = offsets.compare(committed, rebuilt)
    assert worst[1] == (second, "rise")


def test_rows_on_one_side_only_are_named():
    problems, _ = offsets.compare({("a", "rise"): 1e-11}, {("b", "fall"): 1e-11})
    assert problems == ["a D rise: committed, and not found again", "b D fall: found again (1e-11 s), and not committed"]


def test_gathered_from_the_kit_and_the_benches(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {"ref": {"t0": {"rise": 1e-11, "fall": 2e-11}}}}))
    run = tmp_path / "spec" / "tau_x" / "tt"
    run.mkdir(parents=True)
    (run / "results.json").write_text(json.dumps({"cell": "x", "results": {"rise": {"t0": 3e-11}, "fall": {}}}))
    found = offsets.gathered("tt", kit, tmp_path / "spec")
    assert found == {("ref", "rise"): 1e-11, ("ref", "fall"): 2e-11, ("x", "rise"): 3e-11}


def test_gathering_without_bench_results_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {"ref": {"t0": {"rise": 1e-11}}}}))
    with pytest.raises(SorrelError, match="no results of a tau bench"):
        offsets.gathered("tt", kit, tmp_path / "spec")


def test_gathering_from_a_kit_file_without_offsets_fails(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "tt.json").write_text(json.dumps({"corner": "tt", "cells": {"ref": {"figures": {}}}}))
    with pytest.raises(SorrelError, match="has no balance offsets"):
        offsets.gathered("tt", kit, tmp_path / "spec")
