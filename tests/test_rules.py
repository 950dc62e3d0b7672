# ======================================================================
# test_rules.py  rule reader against the kit's decks
# ======================================================================
import tomllib
from pathlib import Path

import pytest

from sorrel import contacts, paths, ring, rules
from sorrel.errors import SorrelError

CASES = tomllib.loads((Path(__file__).parent / "cases/rules/mutations.toml").read_text())

# value and file of every rule, as the kit states them
EXPECTED = {
    "licon.1":     (0.17,  "sky130A.tech"),
    "licon.2":     (0.17,  "sky130A_mr.drc"),
    "ct.1_a":      (0.17,  "sky130A_mr.drc"),
    "ct.1_b":      (0.17,  "sky130A_mr.drc"),
    "ct.2":        (0.19,  "sky130A_mr.drc"),
    "licon.5a":    (0.04,  "sky130A.tech"),
    "licon.5b":    (0.06,  "sky130A.tech"),
    "licon.5c":    (0.06,  "sky130A.tech"),
    "licon.7":     (0.12,  "sky130A.tech"),
    "licon.8":     (0.05,  "sky130A.tech"),
    "licon.8a":    (0.08,  "sky130A.tech"),
    "li.5":        (0.08,  "sky130A_mr.drc"),
    "791_m1.4":    (0.03,  "sky130A_mr.drc"),
    "m1.5":        (0.06,  "sky130A_mr.drc"),
    "nsd.5b":      (0.125, "sky130A.tech"),
    "psd.5b":      (0.125, "sky130A.tech"),
    "diff/tap.10": (0.18,  "sky130A.tech"),
}

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "nwell": (64, 20), "nsdm": (93, 44),
    "psdm": (94, 20),
}


def mutated(tmp_path, case):
    """Copies of both kit files, one of them changed as the case says."""
    files = {"deck": paths.kit_file(rules.DECK), "tech": paths.kit_file(rules.TECH)}
    copies = {}
    for key, source in files.items():
        text = source.read_text()
        if key == case["file"]:
            assert case["find"] in text, f"{case['name']}: text to change is not in {source}"
            text = text.replace(case["find"], case["replace"])
        copies[key] = tmp_path / source.name
        copies[key].write_text(text)
    return copies


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def test_every_rule_found_with_its_number():
    found = rules.load()
    assert set(found.values) == set(EXPECTED)
    for name, (value, source) in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name
        assert found.sources[name].name == source, name


def test_layers_from_deck_declarations():
    assert rules.load().layers == LAYERS


def test_contact_types_named_by_magic():
    found = rules.load()
    for name in contacts.CONTACTS:
        assert found.magic_type(name) == name
    assert found.magic_type("mcon") == "viali"
    with pytest.raises(SorrelError, match="licon is not a type of Magic's sky130A tech"):
        found.magic_type("licon")


def test_mask_hint_layers_named_by_magic():
    found = rules.load()
    assert {"NSDM", "PSDM", "HVTP", "NPC", "STDCELL"} <= found.cif_layers
    with pytest.raises(SorrelError, match="HVTPP is not a GDS layer"):
        found.cif_layer("HVTPP")
    with pytest.raises(SorrelError, match="names no layer"):
        rules.cif_layers("cifoutput\nstyle gdsii\n scalefactor 10 nanometers\nend\n", "probe.tech")


# ----------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------

def test_missing_rule_file(tmp_path):
    with pytest.raises(SorrelError, match="missing rule file"):
        rules.load(deck=tmp_path / "sky130A_mr.drc")
    with pytest.raises(SorrelError, match="missing rule file"):
        rules.load(tech=tmp_path / "sky130A.tech")


def test_missing_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SorrelError, match="nokit"):
        rules.load()


def test_unchanged_copies_load(tmp_path):
    case = {"name": "unchanged", "file": "none", "find": "", "replace": ""}
    copies = mutated(tmp_path, case)
    assert rules.load(**copies).values == rules.load().values


@pytest.mark.parametrize("case", CASES["load"], ids=lambda case: case["name"])
def test_broken_rule_file_fails(tmp_path, case):
    with pytest.raises(SorrelError, match=case["error"]):
        rules.load(**mutated(tmp_path, case))


@pytest.mark.parametrize("case", CASES["plan"], ids=lambda case: case["name"])
def test_default_below_rule_stops_plan(tmp_path, case):
    found = rules.load(**mutated(tmp_path, case))
    with pytest.raises(SorrelError, match=case["error"]):
        contacts.plan(case["layer"], 0, 0, 2.0, 2.0, rules=found)


@pytest.mark.parametrize("case", CASES["ring"], ids=lambda case: case["name"])
def test_default_below_rule_stops_ring(tmp_path, case):
    found = rules.load(**mutated(tmp_path, case))
    with pytest.raises(SorrelError, match=case["error"]):
        ring.plan_ring(0, 0, 2.0, 2.0, 1.0, case["tap"], rules=found)
