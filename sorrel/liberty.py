# ======================================================================
# liberty.py  Liberty library files
# ======================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from sorrel.errors import SorrelError, clip
from sorrel.paths import read_text

# table indices of the kit's flip-flops
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)                 # ns
LOADS = (0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058)   # pF
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)                                                     # ns

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WORD = re.compile(r'(?:[^\s{}():;,"\\/]|/(?!\*))+')
STRING = re.compile(r'"((?:[^"\\\n]|\\\r?\n|\\.)*)"')
TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f\v]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*)
  | (?P<string>")
  | (?P<mark>[{}():;,])
  | (?P<word>""" + WORD.pattern + """)
""", re.VERBOSE)
TABLE_KEYS = re.compile(r"index_\d+|values")


# ----------------------------------------------------------------------
# Tree
# ----------------------------------------------------------------------

class Word(str):
    """An unquoted value, such as top in default_wire_load_mode : top."""

    def __repr__(self):
        return f"Word({str.__repr__(self)})"


def number(value):
    """A number as the kit writes it, with ten decimals below 10 and eleven
    digits in all above."""
    value = float(value)
    if not math.isfinite(value):
        raise SorrelError(f"{value} cannot be written to a Liberty file")
    digits = len(str(int(abs(value))))
    text = f"{value:.{max(0, 11 - digits)}f}"
    return f"{0:.10f}" if float(text) == 0 else text


def stored(value):
    """A value as the tree holds it: a float, a quoted string or a Word.
    Numbers are rounded as they will be written, so that a tree read back
    from its own text is equal to it."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SorrelError(f"{value!r} cannot be written to a Liberty file")
    if isinstance(value, str):
        return value
    return float(number(value))


@dataclass
class Attribute:
    key: str
    values: tuple
    complex: bool = False
    where: str = field(default="", compare=False, repr=False)

    def __post_init__(self):
        self.values = tuple(stored(value) for value in self.values)
        if not self.complex and len(self.values) != 1:
            raise SorrelError(f"simple attribute {self.key} needs exactly one value")


@dataclass
class Group:
    kind: str
    arguments: tuple = ()
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    where: str = field(default="", compare=False, repr=False)

    def __post_init__(self):
        if isinstance(self.arguments, (str, int, float)):
            self.arguments = (self.arguments,)
        self.arguments = tuple(stored(value) for value in self.arguments)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else None

    def first(self, kind, name=None):
        """The first sub-group of a kind, and of a name if one is given."""
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def attribute(self, key):
        for attribute in self.attributes:
            if attribute.key == key:
                return attribute
        return None

    def value(self, key, default=None):
        """The value of a simple attribute, or the values of a complex one."""
        attribute = self.attribute(key)
        if attribute is None:
            return default
        return attribute.values if attribute.complex else attribute.values[0]

    def add(self, item):
        (self.groups if isinstance(item, Group) else self.attributes).append(item)
        return item

    def simple(self, key, value):
        return self.add(Attribute(key, (value,)))

    def complex(self, key, *values):
        return self.add(Attribute(key, values, complex=True))


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def text_of(value):
    if isinstance(value, float):
        return number(value)
    if isinstance(value, Word):
        if not WORD.fullmatch(value) or NUMBER.fullmatch(value):
            raise SorrelError(f"'{value}' cannot be written unquoted to a Liberty file")
        return str(value)
    if not re.fullmatch(r'(?:[^"\\\n]|\\.)*', value):
        raise SorrelError(f"string {clip(repr(value), 60)} cannot be written to a Liberty file")
    return f'"{value}"'


def write_attribute(attribute, pad, lines):
    texts = [text_of(value) for value in attribute.values]
    if not attribute.complex:
        lines.append(f"{pad}{attribute.key} : {texts[0]};")
    elif attribute.key == "values" and len(texts) > 1:
        lines.append(f"{pad}values({texts[0]}, \\")
        lines.extend(f"{pad}    {text}, \\" for text in texts[1:-1])
        lines.append(f"{pad}    {texts[-1]});")
    else:
        lines.append(f"{pad}{attribute.key}({', '.join(texts)});")


def write_group(group, depth, lines):
    pad = "    " * depth
    lines.append(f"{pad}{group.kind} ({','.join(text_of(value) for value in group.arguments)}) {{")
    for attribute in group.attributes:
        write_attribute(attribute, pad + "    ", lines)
    for child in group.groups:
        if child.kind == "cell":
            lines.append("")
        write_group(child, depth + 1, lines)
    lines.append(f"{pad}}}")


def dump(group):
    """Liberty text of a group, laid out as the kit writes its libraries."""
    lines = []
    write_group(group, 0, lines)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

class Token(NamedTuple):
    kind: str       # mark, string, word, number or end
    value: object
    line: int


def tokens(text, source):
    line, position = 1, 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if found is None:
            raise SorrelError(f"{source}:{line}: stray {text[position]!r}")
        kind = found.lastgroup

        if kind in ("newline", "continuation"):
            line += 1
            position = found.end()
        elif kind == "space":
            position = found.end()
        elif kind == "comment":
            end = text.find("*/", position + 2)
            if end < 0:
                raise SorrelError(f"{source}:{line}: comment is not closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif kind == "string":
            string = STRING.match(text, position)
            if string is None:
                raise SorrelError(f"{source}:{line}: string is not closed on its line")
            yield Token("string", re.sub(r"\\\r?\n", "", string.group(1)), line)
            line += string.group(0).count("\n")
            position = string.end()
        elif kind == "mark":
            yield Token("mark", found.group(), line)
            position = found.end()
        else:
            word = found.group()
            if NUMBER.fullmatch(word):
                yield Token("number", float(word), line)
            else:
                yield Token("word", Word(word), line)
            position = found.end()

    last = text.count("\n") + (0 if text.endswith("\n") else 1)
    yield Token("end", None, max(last, 1))


def describe(token):
    if token.kind == "end":
        return "the end of the file"
    if token.kind == "string":
        return f'"{clip(token.value, 40)}"'
    if token.kind == "number":
        return f"'{token.value:g}'"
    return f"'{token.value}'"


class Reader:
    def __init__(self, text, source):
        self.source = source
        self.stream = tokens(text, source)
        self.token = next(self.stream)
        self.line = 1
        self.open = []

    def fail(self, line, message):
        raise SorrelError(f"{self.source}:{line}: {message}")

    def at(self, mark):
        return self.token.kind == "mark" and self.token.value == mark

    def check_end(self):
        if self.token.kind == "end":
            if self.open:
                kind, line = self.open[-1]
                self.fail(self.token.line, f"file ends inside the {kind} group opened at line {line}")
            self.fail(self.token.line, "file ends early")

    def take(self):
        self.check_end()
        token = self.token
        self.token = next(self.stream)
        self.line = token.line
        return token

    def where(self, line):
        return f"{self.source}:{line}"

    # grammar
    def library(self):
        if self.token.kind == "end":
            self.fail(self.token.line, "no library group")
        start = self.token
        if start.kind != "word" or start.value != "library":
            self.fail(start.line, f"file begins with {describe(start)}, not a library group")
        group = self.statement()
        if not isinstance(group, Group):
            self.fail(start.line, "library is not a group")
        if len(group.arguments) != 1 or not isinstance(group.name, str):
            self.fail(start.line, "library group needs exactly one name")
        if self.token.kind != "end":
            self.fail(self.token.line, f"{describe(self.token)} after the end of the library group")
        return group

    def statement(self):
        key = self.take()
        if key.kind != "word":
            self.fail(key.line, f"expected an attribute or a group, found {describe(key)}")

        if self.at(":"):
            self.take()
            value = self.value(key)
            self.semicolon(key)
            return Attribute(str(key.value), (value.value,), where=self.where(key.line))

        if self.at("("):
            self.take()
            values = self.arguments(key)
            if self.at("{"):
                self.take()
                return self.group(key, values)
            self.semicolon(key)
            if TABLE_KEYS.fullmatch(key.value):
                self.check_numbers(key, values)
            return Attribute(str(key.value), tuple(value.value for value in values), complex=True,
                             where=self.where(key.line))

        self.check_end()
        self.fail(key.line, f"expected ':' or '(' after {key.value}, found {describe(self.token)}")

    def value(self, key):
        token = self.take()
        if token.kind not in ("string", "word", "number"):
            self.fail(token.line, f"expected a value for {key.value}, found {describe(token)}")
        return token

    def arguments(self, key):
        values = []
        if self.at(")"):
            self.take()
            return values
        while True:
            values.append(self.value(key))
            if self.at(","):
                self.take()
            elif self.at(")"):
                self.take()
                return values
            else:
                self.check_end()
                self.fail(self.token.line, f"expected ',' or ')' in {key.value}(...), found {describe(self.token)}")

    def semicolon(self, key):
        if self.at(";"):
            self.take()
            return
        self.check_end()
        self.fail(self.line, f"missing ';' after {key.value}")

    def group(self, key, arguments):
        group = Group(str(key.value), tuple(value.value for value in arguments), where=self.where(key.line))
        self.open.append((key.value, key.line))
        while not self.at("}"):
            group.add(self.statement())
        self.take()
        self.open.pop()
        return group

    def check_numbers(self, key, values):
        for value in values:
            if value.kind == "number":
                continue
            for piece in str(value.value).split(","):
                if not NUMBER.fullmatch(piece.strip()):
                    self.fail(value.line, f"{key.value} holds '{clip(piece.strip(), 40)}', which is not a number")


def parse(text, source):
    """The library group of a Liberty text. Any fault raises a SorrelError
    that names the source and the line."""
    return Reader(text, source).library()


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

class Table(NamedTuple):
    index_1: list
    index_2: list       # None for a table of one index
    values: list        # rows along index_1, one row for a table of one index


def check_index(what, key, index):
    if not index:
        raise SorrelError(f"{what} has an empty {key}")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise SorrelError(f"{what} {key} is not increasing")


def check_rows(what, index_1, index_2, rows):
    if index_2 is None:
        row_count, row_length, along = 1, len(index_1), "index_1"
    else:
        row_count, row_length, along = len(index_1), len(index_2), "index_2"
    if len(rows) != row_count:
        raise SorrelError(f"{what} has {len(rows)} rows of values, {row_count} expected")
    for count, row in enumerate(rows, 1):
        if len(row) != row_length:
            raise SorrelError(f"{what} values row {count} has {len(row)} entries for {row_length} {along} entries")


def row_text(numbers):
    return ", ".join(number(value) for value in numbers)


def table(kind, template, index_1, index_2, values):
    """A table group such as cell_rise ("del_1_7_7"). Values are given as
    rows along index_1, a table of one index as one row."""
    index_1 = [float(number(value)) for value in index_1]
    index_2 = None if index_2 is None else [float(number(value)) for value in index_2]
    rows = [list(row) for row in values]
    check_index(kind, "index_1", index_1)
    if index_2 is not None:
        check_index(kind, "index_2", index_2)
    check_rows(kind, index_1, index_2, rows)

    group = Group(kind, template)
    group.complex("index_1", row_text(index_1))
    if index_2 is not None:
        group.complex("index_2", row_text(index_2))
    group.complex("values", *(row_text(row) for row in rows))
    return group


def numbers_of(what, key, values):
    found = []
    for value in values:
        pieces = [value] if isinstance(value, float) else value.split(",")
        for piece in pieces:
            if isinstance(piece, str) and not NUMBER.fullmatch(piece.strip()):
                raise SorrelError(f"{what} {key} holds '{clip(piece.strip(), 40)}', which is not a number")
            found.append(float(piece))
    return found


def place(group, attribute=None):
    where = attribute.where if attribute is not None and attribute.where else group.where
    return f"{where}: {group.kind}" if where else group.kind


def read_table(group):
    """The indices and the rows of values of a table group, as floats."""
    if group.attribute("index_3") is not None:
        raise SorrelError(f"{place(group)} has three indices, which is not supported")
    indices = []
    for key in ("index_1", "index_2"):
        attribute = group.attribute(key)
        if attribute is None:
            indices.append(None)
            continue
        if not attribute.complex:
            raise SorrelError(f"{place(group, attribute)} {key} is not a list")
        index = numbers_of(place(group, attribute), key, attribute.values)
        check_index(place(group, attribute), key, index)
        indices.append(index)
    index_1, index_2 = indices
    if index_1 is None:
        raise SorrelError(f"{place(group)} has no index_1")

    values = group.attribute("values")
    if values is None or not values.complex:
        raise SorrelError(f"{place(group)} has no list of values")
    rows = [numbers_of(place(group, values), "values", [row]) for row in values.values]
    check_rows(place(group, values), index_1, index_2, rows)
    return Table(index_1, index_2, rows)


# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------

UNITS = [
    ("time_unit",               "1ns"),
    ("voltage_unit",            "1V"),
    ("leakage_power_unit",      "1nW"),
    ("current_unit",            "1mA"),
    ("pulling_resistance_unit", "1kohm"),
]

# percent of the supply
THRESHOLDS = [
    ("input_threshold_pct",      50),
    ("output_threshold_pct",     50),
    ("slew_lower_threshold_pct", 20),
    ("slew_upper_threshold_pct", 80),
]

# name               group                 size  variables
TEMPLATES = [
    ("del_1_7_7",        "lu_table_template",  7, ("input_net_transition", "total_output_net_capacitance")),
    ("vio_3_3_1",        "lu_table_template",  3, ("related_pin_transition", "constrained_pin_transition")),
    ("constraint_3_0_1", "lu_table_template",  3, ("related_pin_transition",)),
    ("power_inputs_1",   "power_lut_template", 7, ("input_transition_time",)),
    ("power_outputs_1",  "power_lut_template", 7, ("input_transition_time", "total_output_net_capacitance")),
]


def library(cell, corner):
    """The library group of one cell's file at one corner, without the cell."""
    group = Group("library", corner.library(cell))
    group.complex("technology", "cmos")
    group.simple("delay_model", "table_lookup")
    for key, unit in UNITS:
        group.simple(key, unit)
    group.complex("capacitive_load_unit", 1, "pf")

    # nominal corner
    group.simple("nom_process", 1)
    group.simple("nom_voltage", corner.vdd)
    group.simple("nom_temperature", corner.temp)
    group.simple("default_operating_conditions", corner.liberty)

    # thresholds
    for key, percent in THRESHOLDS:
        group.simple(f"{key}_rise", percent)
        group.simple(f"{key}_fall", percent)
    group.simple("slew_derate_from_library", 1)

    # supplies
    for pin, voltage in (("VGND", 0), ("VNB", 0), ("VPB", corner.vdd), ("VPWR", corner.vdd)):
        group.complex("voltage_map", pin, voltage)

    conditions = group.add(Group("operating_conditions", corner.liberty))
    conditions.simple("voltage", corner.vdd)
    conditions.simple("process", 1)
    conditions.simple("temperature", corner.temp)

    # table templates, with placeholder indices as in the kit
    for name, kind, size, variables in TEMPLATES:
        template = group.add(Group(kind, name))
        for count, variable in enumerate(variables, 1):
            template.simple(f"variable_{count}", variable)
        for count in range(1, len(variables) + 1):
            template.complex(f"index_{count}", ", ".join(str(step) for step in range(1, size + 1)))
    return group


# ----------------------------------------------------------------------
# Library files
# ----------------------------------------------------------------------

def read_libraries(sources):
    """Library name to library group of one-cell Liberty files, each name
    once, because OpenSTA keeps only one library of a name."""
    libraries, files = {}, {}
    for path in map(Path, sources):
        group = parse(read_text(path, "Liberty file"), str(path))
        cells = group.all("cell")
        if len(cells) != 1:
            count = "no cell" if not cells else f"{len(cells)} cells"
            raise SorrelError(f"{path} holds {count}, and a library file must hold exactly one")
        if group.name in libraries:
            raise SorrelError(f"{files[group.name]} and {path} both declare library {group.name}")
        libraries[group.name] = group
        files[group.name] = path
    return libraries
