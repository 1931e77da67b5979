"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from lark import Lark, Transformer, UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from anark.errors import AnarkError


class LibertyError(AnarkError):
    pass


class Quoted(str):
    """A string value that was written between double quotes."""


_MISSING = object()
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_STRING_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Attribute:
    name: str
    value: object
    complex: bool = False
    line: int = 0


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0
    span: tuple = (0, 0)
    comments: list = field(default_factory=list)

    @property
    def name(self):
        return str(self.args[0]) if self.args else ""

    def __repr__(self):
        return f"Group({self.kind}({', '.join(map(str, self.args))}), line {self.line})"

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def find(self, kind, name=None):
        found = self.subgroups(kind, name)
        return found[0] if found else None

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        label = f"{kind} ({name})" if name is not None else kind
        if not found:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has no {label}")
        if len(found) > 1:
            lines = ", ".join(str(group.line) for group in found)
            raise LibertyError(f"{self.kind} ({self.name}) has {len(found)} groups {label} (lines {lines})")
        return found[0]

    def simple(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name and not attribute.complex]

    def complexes(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name and attribute.complex]

    def attribute(self, name, default=_MISSING):
        found = self.simple(name)
        if found:
            return found[0].value
        if default is _MISSING:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has no attribute {name}")
        return default

    def complex(self, name, default=_MISSING):
        found = self.complexes(name)
        if found:
            return found[0].value
        if default is _MISSING:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has no attribute {name} (...)")
        return default

    def numbers(self, name):
        """Rows of numbers of a complex attribute such as index_1 or values."""
        found = self.complexes(name)
        if not found:
            raise LibertyError(f"{self.kind} ({self.name}) at line {self.line} has no attribute {name} (...)")
        attribute = found[0]
        rows = []
        for argument in attribute.value:
            if isinstance(argument, float):
                rows.append([argument])
                continue
            row = []
            for text in str(argument).split(","):
                text = text.strip()
                if not _NUMBER.match(text):
                    raise LibertyError(f"line {attribute.line}: {name} holds {text!r}, not a number")
                row.append(float(text))
            rows.append(row)
        return rows


# Build the tree while parsing

class _Builder(Transformer):
    def word(self, children):
        token = children[0]
        text = str(token)
        return float(text) if _NUMBER.match(text) else text

    def string(self, children):
        text = _STRING_CONTINUATION.sub("", str(children[0])[1:-1])
        return Quoted(text)

    def arguments(self, children):
        return list(children)

    def simple_attribute(self, children):
        name, value = children
        return Attribute(str(name), value, False, name.line)

    def complex_attribute(self, children):
        name, arguments = children
        return Attribute(str(name), arguments or [], True, name.line)

    def group(self, children):
        name, arguments, *body, close = children
        group = Group(str(name), arguments or [], line=name.line, span=(name.start_pos, close.end_pos))
        for item in body:
            if isinstance(item, Group):
                group.groups.append(item)
            else:
                group.attributes.append(item)
        return group

    def start(self, children):
        return list(children)


_PARSER = None
_COMMENTS = []


def _parser():
    global _PARSER
    if _PARSER is None:
        grammar = (Path(__file__).with_name("liberty.lark")).read_text()
        _PARSER = Lark(grammar, parser="lalr", lexer="contextual", transformer=_Builder(),
                       maybe_placeholders=True, lexer_callbacks={"COMMENT": _COMMENTS.append})
    return _PARSER


def _attach_comments(group, comments):
    """Give each comment to the innermost group that holds its line."""
    for child in group.groups:
        start, end = child.span
        inside = [token for token in comments if start <= token.start_pos < end]
        if inside:
            _attach_comments(child, inside)
            comments = [token for token in comments if not start <= token.start_pos < end]
    group.comments.extend(" ".join(str(token)[2:-2].split()) for token in comments)


def _describe(error, text):
    if isinstance(error, UnexpectedEOF):
        return text.count("\n") + 1, "file ends inside a group or attribute"
    if isinstance(error, UnexpectedCharacters):
        snippet = text[error.pos_in_stream:error.pos_in_stream + 20].split("\n")[0]
        return error.line, f"unexpected text {snippet!r}"
    if isinstance(error, UnexpectedToken):
        token = error.token
        if token.type == "$END":
            return text.count("\n") + 1, "file ends inside a group or attribute"
        expected = ", ".join(sorted(error.expected))
        return token.line, f"unexpected {str(token)!r}, expected one of {expected}"
    return getattr(error, "line", 0), str(error)


def parse_liberty(text, source="<text>"):
    _COMMENTS.clear()
    try:
        statements = _parser().parse(text)
    except UnexpectedInput as error:
        line, message = _describe(error, text)
        raise LibertyError(f"{source}:{line}: {message}") from None

    # Require one library group
    libraries = [item for item in statements if isinstance(item, Group) and item.kind == "library"]
    strays = [item for item in statements if not (isinstance(item, Group) and item.kind == "library")]
    if strays:
        raise LibertyError(f"{source}:{strays[0].line}: {strays[0].name or strays[0].kind} outside the library group")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: {len(libraries)} library groups, expected one")
    library = libraries[0]
    start, end = library.span
    _attach_comments(library, [token for token in _COMMENTS if start <= token.start_pos < end])
    _COMMENTS.clear()
    return library


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read ({error})") from None
    return parse_liberty(text, str(path))


# Header shared by written libraries

UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINAL_ATTRIBUTES = ("nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library")


def _plain_group(group):
    attributes = {}
    for attribute in group.attributes:
        if attribute.complex:
            raise LibertyError(f"line {attribute.line}: unexpected complex attribute {attribute.name} in {group.kind}")
        attributes[attribute.name] = attribute.value if isinstance(attribute.value, float) else str(attribute.value)
    return {"name": group.name, "attributes": attributes}


def _number(library, name):
    value = library.attribute(name)
    if not isinstance(value, float):
        raise LibertyError(f"library ({library.name}): {name} is {value!r}, not a number")
    return value


def header(library):
    if library.kind != "library":
        raise LibertyError(f"header needs a library group, got {library.kind}")
    result = {"delay_model": str(library.attribute("delay_model"))}

    # Read units
    for name in UNIT_ATTRIBUTES:
        result[name] = str(library.attribute(name))
    load_unit = library.complex("capacitive_load_unit")
    if len(load_unit) != 2 or not isinstance(load_unit[0], float):
        raise LibertyError(f"library ({library.name}): capacitive_load_unit {load_unit!r} is not (number, unit)")
    result["capacitive_load_unit"] = [load_unit[0], str(load_unit[1])]

    # Read thresholds and nominal conditions
    for name in THRESHOLD_ATTRIBUTES + NOMINAL_ATTRIBUTES:
        result[name] = _number(library, name)

    # Read supplies
    voltage_map = []
    for attribute in library.complexes("voltage_map"):
        if len(attribute.value) != 2 or not isinstance(attribute.value[1], float):
            raise LibertyError(f"line {attribute.line}: voltage_map {attribute.value!r} is not (name, voltage)")
        voltage_map.append([str(attribute.value[0]), attribute.value[1]])
    if not voltage_map:
        raise LibertyError(f"library ({library.name}) has no voltage_map")
    result["voltage_map"] = voltage_map

    # Read operating conditions and signal levels
    default_conditions = str(library.attribute("default_operating_conditions"))
    result["operating_conditions"] = _plain_group(library.subgroup("operating_conditions", default_conditions))
    result["default_operating_conditions"] = default_conditions
    result["input_voltage"] = [_plain_group(group) for group in library.subgroups("input_voltage")]
    result["output_voltage"] = [_plain_group(group) for group in library.subgroups("output_voltage")]
    return result


# Cells, pins and tables

def _cell(library, cell):
    return library.subgroup("cell", cell)


def cell_pg_pins(library, cell):
    pins = []
    for group in _cell(library, cell).subgroups("pg_pin"):
        pins.append({
            "name": group.name,
            "pg_type": str(group.attribute("pg_type")),
            "voltage_name": str(group.attribute("voltage_name")),
        })
    if not pins:
        raise LibertyError(f"cell {cell} has no pg_pin")
    return pins


def _table_groups(library, cell, pin, related_pin, table, timing_type, when):
    pin_group = _cell(library, cell).subgroup("pin", pin)
    found = []
    for timing in pin_group.subgroups("timing"):
        related = str(timing.attribute("related_pin", "")).split()
        if related_pin not in related:
            continue
        if timing_type is not None and str(timing.attribute("timing_type", "combinational")) != timing_type:
            continue
        if when is not None and str(timing.attribute("when", "")) != when:
            continue
        table_group = timing.find(table)
        if table_group is not None:
            found.append((timing, table_group))
    if not found:
        raise LibertyError(f"cell {cell} pin {pin} has no {table} table related to {related_pin}")
    return found


def _index(library, table_group, name):
    if table_group.complexes(name):
        return [value for row in table_group.numbers(name) for value in row]
    template = library.find("lu_table_template", table_group.name)
    if template is not None and template.complexes(name):
        return [value for row in template.numbers(name) for value in row]
    return None


def kit_index(library, cell, pin, related_pin, table="cell_rise", timing_type=None, when=None):
    found = _table_groups(library, cell, pin, related_pin, table, timing_type, when)
    indices = {(tuple(_index(library, group, "index_1") or ()), tuple(_index(library, group, "index_2") or ()))
               for _, group in found}
    if len(indices) > 1:
        lines = ", ".join(str(group.line) for _, group in found)
        raise LibertyError(f"cell {cell} pin {pin}: {table} tables related to {related_pin} "
                           f"have different indices (lines {lines})")
    _, group = found[0]
    return _index(library, group, "index_1"), _index(library, group, "index_2")


def kit_table(library, cell, pin, related_pin, table="cell_rise", timing_type=None, when=None):
    found = _table_groups(library, cell, pin, related_pin, table, timing_type, when)
    if len(found) > 1:
        choices = "; ".join(f"line {group.line} timing_type {timing.attribute('timing_type', '')} "
                            f"when {timing.attribute('when', '')!r}" for timing, group in found)
        raise LibertyError(f"cell {cell} pin {pin}: {len(found)} {table} tables related to {related_pin} ({choices})")
    _, group = found[0]
    index_1 = _index(library, group, "index_1")
    index_2 = _index(library, group, "index_2")
    values = group.numbers("values")

    # Check the shape against the indices
    rows = len(index_1) if index_1 and index_2 else 1
    columns = len(index_2) if index_2 else len(index_1 or [None])
    if len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"line {group.line}: {table} values are not {rows} by {columns}")
    return {"index_1": index_1, "index_2": index_2, "values": values}
