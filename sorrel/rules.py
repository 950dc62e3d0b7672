# ======================================================================
# rules.py  rule values read from the sign-off rule decks
# ======================================================================
import functools
import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from sorrel import paths
from sorrel.errors import SorrelError

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
TECH = "libs.tech/magic/sky130A.tech"

# ----------------------------------------------------------------------
# Rules and where each is written
# ----------------------------------------------------------------------

# The KLayout deck states each value in the message of its output call.
DECK_RULES = [
    "licon.2",      # licon space
    "ct.1_a",       # mcon least width
    "ct.1_b",       # mcon greatest length
    "ct.2",         # mcon space
    "li.5",         # li1 over licon, two adjacent edges
    "791_m1.4",     # met1 over mcon, the deck's numbered m1.4
    "m1.5",         # met1 over mcon, two adjacent edges
]

# Magic's DRC section states each value in nm, at a place set by the keyword.
TECH_RULES = {
    "licon.1":     "width",
    "licon.5a":    "surround",
    "licon.5b":    "spacing",
    "licon.5c":    "surround",
    "licon.7":     "surround",
    "licon.8":     "surround",
    "licon.8a":    "surround",
    "nsd.5b":      "edge4way",
    "psd.5b":      "edge4way",
    "diff/tap.10": "surround",
}
VALUE_TOKEN = {"width": 2, "spacing": 3, "surround": 3, "edge4way": 3}

# GDS layers as the deck declares them
LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "m1":    (68, 20),
    "nwell": (64, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}


@dataclass
class Rules:
    values: dict = field(default_factory=dict)   # rule name to um
    layers: dict = field(default_factory=dict)   # layer name to (layer, datatype)
    types: dict = field(default_factory=dict)    # Magic type or alias to type
    cif_layers: set = field(default_factory=set) # GDS layer names of Magic's output
    sources: dict = field(default_factory=dict)  # rule name to file

    def __getitem__(self, name):
        return self.values[name]

    def magic_type(self, name):
        if name not in self.types:
            raise SorrelError(f"{name} is not a type of Magic's sky130A tech")
        return self.types[name]

    def cif_layer(self, name):
        if name not in self.cif_layers:
            raise SorrelError(f"{name} is not a GDS layer of Magic's sky130A output")
        return name


# ----------------------------------------------------------------------
# File reading
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise SorrelError(f"missing rule file {path}")
    return path.read_text(errors="replace")


def number(text, rule, path):
    if not re.fullmatch(r"\d+(\.\d+)?|\.\d+", text):
        raise SorrelError(f"rule {rule} in {path} has no number ({text!r})")
    return float(text)


def agreed(rule, found, path):
    if not found:
        raise SorrelError(f"rule {rule} not found in {path}")
    if len(set(found)) > 1:
        listed = ", ".join(f"{value:g}" for value in sorted(set(found)))
        raise SorrelError(f"rule {rule} has several values in {path} ({listed})")
    return found[0]


# ----------------------------------------------------------------------
# KLayout deck
# ----------------------------------------------------------------------

def read_deck(path):
    text = read_text(path)
    values = {}
    for rule in DECK_RULES:
        call = re.compile(r"""\.output\(\s*(["'])""" + re.escape(rule)
                          + r"""\1\s*,\s*(["'])(.*?)\2\s*\)""")
        found = []
        for _, _, message in call.findall(text):
            stated = re.search(r":\s*(\S+?)\s*um\s*$", message)
            if not stated:
                raise SorrelError(f"rule {rule} in {path} states no value in um")
            found.append(number(stated.group(1), rule, path))
        values[rule] = agreed(rule, found, path)
    return values, deck_layers(text, path)


def deck_layers(text, path):
    wildcards = {
        name: (int(layer), int(datatype))
        for name, layer, datatype in re.findall(
            r'^\s*(\w+_wildcard)\s*=\s*"(\d+)/(\d+)"', text, re.M)
    }
    declared = {}
    for name, arguments in re.findall(
            r"^\s*(\w+)\s*=\s*(?:input|polygons)\(([^()]*)\)\s*$", text, re.M):
        pair = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", arguments)
        if pair:
            declared[name] = (int(pair.group(1)), int(pair.group(2)))
        elif arguments.strip() in wildcards:
            declared[name] = wildcards[arguments.strip()]

    layers = {}
    for name, expected in LAYERS.items():
        if name not in declared:
            raise SorrelError(f"deck {path} declares no layer {name} ({expected[0]}/{expected[1]})")
        if declared[name] != expected:
            got = declared[name]
            raise SorrelError(f"deck {path} declares {name} as {got[0]}/{got[1]}, "
                              f"not {expected[0]}/{expected[1]}")
        layers[name] = declared[name]
    return layers


# ----------------------------------------------------------------------
# Magic tech
# ----------------------------------------------------------------------

def section(text, name, path):
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.strip() == name:
            break
    else:
        raise SorrelError(f"Magic tech {path} has no {name} section")
    body = []
    for line in lines[start + 1:]:
        if line.strip() == "end":
            return body
        body.append(line)
    raise SorrelError(f"Magic tech {path} {name} section has no end")


def statements(lines):
    joined, pending = [], ""
    for line in lines:
        if line.rstrip().endswith("\\"):
            pending += line.rstrip()[:-1] + " "
            continue
        joined.append(pending + line)
        pending = ""
    return joined


def read_tech(path):
    text = read_text(path)
    drc = statements(section(text, "drc", path))

    # DRC distances are in nm only at scalefactor 10
    if not any(re.fullmatch(r"\s*scalefactor\s+10\s*", line) for line in drc):
        raise SorrelError(f"Magic tech {path} DRC section is not at scalefactor 10")

    values = {}
    for rule, keyword in TECH_RULES.items():
        found = []
        for line in drc:
            if f"({rule})" not in line:
                continue
            try:
                tokens = shlex.split(line, comments=False)
            except ValueError:
                raise SorrelError(f"rule {rule} in {path} cannot be read") from None
            if not tokens or tokens[0] != keyword or not tokens[-1].endswith(f"({rule})"):
                continue
            token = tokens[VALUE_TOKEN[keyword]]
            if not token.isdigit():
                raise SorrelError(f"rule {rule} in {path} has no number ({token!r})")
            found.append(int(token) / 1000)
        values[rule] = agreed(rule, found, path)
    return values, tech_types(text, path), cif_layers(text, path)


def tech_types(text, path):
    types = {}
    for line in section(text, "types", path):
        fields = line.split()
        if len(fields) != 2 or line.lstrip().startswith("#"):
            continue
        names = fields[1].split(",")
        for name in names:
            types[name] = names[0]
    return types


def cif_layers(text, path):
    names = set()
    for line in section(text, "cifoutput", path):
        found = re.match(r"\s*layer\s+(\w+)\s", line)
        if found:
            names.add(found.group(1))
    if not names:
        raise SorrelError(f"Magic tech {path} cifoutput section names no layer")
    return names


# ----------------------------------------------------------------------
# Both files
# ----------------------------------------------------------------------

def load(deck=None, tech=None):
    deck = Path(deck) if deck else paths.kit_file(DECK)
    tech = Path(tech) if tech else paths.kit_file(TECH)
    stamps = tuple(path.stat().st_mtime_ns if path.is_file() else None for path in (deck, tech))
    return cached(deck.resolve(), tech.resolve(), stamps)


# one read per file version, as every contact plan asks
@functools.lru_cache(maxsize=8)
def cached(deck, tech, stamps):
    rules = Rules()
    deck_values, rules.layers = read_deck(deck)
    tech_values, rules.types, rules.cif_layers = read_tech(tech)
    rules.values = {**deck_values, **tech_values}
    rules.sources = {**{name: deck for name in deck_values},
                     **{name: tech for name in tech_values}}
    return rules


def check(rules, rule, value, what, at_most=False):
    """Stop when a default breaks its rule."""
    limit = rules[rule]
    broken = value > limit + 1e-9 if at_most else value < limit - 1e-9
    if broken:
        side = "above" if at_most else "below"
        raise SorrelError(f"{what} {value:.3f} um is {side} rule {rule} "
                          f"({limit:.3f} um in {rules.sources[rule].name})")
