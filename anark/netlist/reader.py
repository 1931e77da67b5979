"""Cell reader for the kit's SPICE and CDL netlists"""

import re
from dataclasses import dataclass, replace
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer, UnexpectedInput

from anark.files import write_text

from .model import Cell, CellNotFound, Device, NetlistError

SUPPLIES = {"vdd": "VDD", "vss": "VSS"}
FORMS = (".sp", ".cdl")
RESISTOR_FLOOR = 0.05

SCALES = (
    ("meg", 6), ("mil", None), ("t", 12), ("g", 9), ("k", 3), ("m", -3),
    ("u", -6), ("n", -9), ("p", -12), ("f", -15), ("a", -18),
)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)$")


@dataclass
class Card:
    kind: str
    name: object
    nodes: list
    value: object
    params: list
    line: int


@dataclass
class Block:
    name: str
    ports: list
    cards: list
    text: str
    first_line: int
    lines: list
    path: Path

    def source_line(self, line):
        return self.lines[line - self.first_line]


class _Cards(Transformer):
    def header(self, items):
        return items[1:]

    def ends(self, items):
        return None

    def mos(self, items):
        name, *rest = items
        words = [item for item in rest if item.type == "WORD"]
        params = [item for item in rest if item.type == "PARAM"]
        return Card("M", name, words[:4], words[4], params, name.line)

    def resistor(self, items):
        name, first, second, value, *params = items
        return Card("R", name, [first, second], value, params, name.line)

    def capacitor(self, items):
        name, first, second, value, *params = items
        return Card("C", name, [first, second], value, params, name.line)

    def instance(self, items):
        name, *rest = items
        words = [item for item in rest if item.type == "WORD"]
        params = [item for item in rest if item.type == "PARAM"]
        return Card("X", name, words[:-1], words[-1], params, name.line)

    def subckt(self, items):
        header, *cards = items
        return header[0], header[1:], [card for card in cards if card is not None]

    def start(self, items):
        return items[0]


@lru_cache(maxsize=1)
def _parser():
    grammar = (Path(__file__).parent / "spice.lark").read_text()
    return Lark(grammar, parser="lalr", transformer=_Cards())


# Parse values

def parse_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    mantissa, letters = match.groups()
    number = Decimal(mantissa)
    letters = letters.lower()
    for prefix, exponent in SCALES:
        if letters.startswith(prefix):
            if exponent is None:
                return float(number * Decimal("25.4e-6"))
            return float(number.scaleb(exponent))
    return float(number)


def _params(card):
    found = {}
    for token in card.params:
        key, value = str(token).split("=", 1)
        if key.startswith("$"):
            continue
        found[key.lower()] = value
    return found


def _fail(block, line, reason):
    text = block.source_line(line).rstrip("\r\n")
    return NetlistError(f"{block.path}:{line}: {reason}: {text!r}")


# Scan the file

def _load(path):
    path = Path(path)
    if path.suffix.lower() not in FORMS:
        raise NetlistError(f"{path}: unknown netlist form {path.suffix!r}, expected .sp or .cdl")
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist: {error.strerror}") from error
    try:
        return path, raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text netlist: {error}") from error


def _scan(path, text, cell_name, with_parasitics):
    # Find the cell's block and its PM blocks by plain text search
    lowered = "\n" + text.lower()
    name = re.escape(cell_name.lower())
    prefix = r"(?:pm_)?" if with_parasitics else ""
    opening = re.compile(r"\n[ \t]*\.subckt[ \t]+(" + prefix + name + r"(?:%[^\s]*)?)(?=\s)")
    closing = re.compile(r"\n[ \t]*\.ends(?=\s|$)")
    blocks = []
    line = 1
    counted = 0
    for match in opening.finditer(lowered):
        found = match.group(1)
        if found != cell_name.lower() and not found.startswith("pm_" + cell_name.lower() + "%"):
            continue

        # Index m of lowered is index m - 1 of text, so the line starts at text[match.start()]
        start = match.start()
        line += text.count("\n", counted, start)
        counted = start
        end = closing.search(lowered, match.end())
        if end is None:
            raise NetlistError(f"{path}:{line}: .subckt {match.group(1)} has no .ends")
        stop = text.find("\n", end.end() - 1)
        stop = len(text) if stop < 0 else stop
        blocks.append((line, text[start:stop] + "\n"))
    return blocks


def _parse_block(path, first_line, body):
    lines = body.splitlines(keepends=True)
    block = Block("", [], [], body, first_line, lines, path)
    try:
        name, ports, cards = _parser().parse(body)
    except UnexpectedInput as error:
        line = first_line + error.line - 1 if error.line and error.line > 0 else first_line
        line = min(line, first_line + len(lines) - 1)
        raise _fail(block, line, "cannot parse line") from None
    block.name = str(name)
    block.ports = [str(port) for port in ports]
    for card in cards:
        card.line += first_line - 1
    block.cards = cards
    return block


def _blocks(path, cell_name, with_parasitics):
    path, text = _load(path)
    found = [_parse_block(path, line, body) for line, body in _scan(path, text, cell_name, with_parasitics)]
    cells = [block for block in found if block.name.lower() == cell_name.lower()]
    if not cells:
        raise CellNotFound(f"cell {cell_name} is not in {path}")
    if len(cells) > 1:
        lines = ", ".join(str(block.first_line) for block in cells)
        raise NetlistError(f"{path}: cell {cell_name} is defined more than once (lines {lines})")
    parasitics = {}
    for block in found:
        if block is cells[0]:
            continue
        key = block.name.lower()
        if key in parasitics:
            raise NetlistError(f"{path}:{block.first_line}: subcircuit {block.name} is defined twice")
        parasitics[key] = block
    return path, cells[0], parasitics, found


# Build devices

def _device(card, block, node):
    params = _params(card)
    model = str(card.value)
    kind = model.lower()[:4]
    if not model.lower().startswith(("nmos_", "pmos_")):
        raise _fail(block, card.line, f"model {model} is neither nmos_* nor pmos_*")
    if "nfin" not in params:
        raise _fail(block, card.line, "device has no nfin")
    if "l" not in params:
        raise _fail(block, card.line, "device has no L")
    try:
        nfin = parse_value(params["nfin"])
        length = parse_value(params["l"])
    except ValueError as error:
        raise _fail(block, card.line, str(error)) from None
    if nfin != int(nfin) or nfin < 1:
        raise _fail(block, card.line, f"nfin {params['nfin']} is not a positive whole number")
    if length <= 0:
        raise _fail(block, card.line, f"length {params['l']} is not positive")
    drain, gate, source, bulk = (node(str(token)) for token in card.nodes)
    return Device(str(card.name), kind, model, drain, gate, source, bulk, int(nfin), length)


class _Names:
    def __init__(self, ports):
        self.fixed = {}
        self.spelled = {}
        for port in ports:
            self.fixed[port.lower()] = port

    def __call__(self, node):
        key = node.lower()
        if key in SUPPLIES:
            return SUPPLIES[key]
        if key in self.fixed:
            return self.fixed[key]
        return self.spelled.setdefault(key, node)


def _ports(block):
    ports = [SUPPLIES.get(port.lower(), port) for port in block.ports]
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise _fail(block, block.first_line, f"cell has no {supply} port")
    if len({port.lower() for port in ports}) != len(ports):
        raise _fail(block, block.first_line, "a port is listed twice")
    return ports


# Name the parasitic nets

def _net_name(suffix, ports):
    for port in ports:
        if port.lower() == suffix.lower():
            return port
    if suffix[:1].isdigit():
        return "n" + suffix
    return suffix


def _collapse(instance, block, parasitic, ports, terminals):
    # Join the instance's nodes through the PM's resistors
    if len(instance.nodes) != len(parasitic.ports):
        raise _fail(block, instance.line,
                    f"{parasitic.name} has {len(parasitic.ports)} ports, instance gives {len(instance.nodes)}")
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    outside = {}
    for local, node in zip(parasitic.ports, instance.nodes):
        outside[local.lower()] = str(node).lower()
    for card in parasitic.cards:
        if card.kind == "R":
            first, second = (str(token).lower() for token in card.nodes)
            for local in (first, second):
                if outside.get(local, "") in SUPPLIES:
                    raise _fail(parasitic, card.line, f"resistor reaches supply node {local} of {parasitic.name}")
            parent[root(first)] = root(second)
        elif card.kind != "C":
            raise _fail(parasitic, card.line, "only R and C cards may appear in a PM subcircuit")

    # Keep the pieces that reach a device terminal or a port
    pieces = {}
    for local, node in outside.items():
        if node in SUPPLIES:
            continue
        pieces.setdefault(root(local), set()).add(node)
    port_keys = {port.lower(): port for port in ports}
    live = [nodes for nodes in pieces.values() if nodes & terminals or nodes & port_keys.keys()]
    if len(live) > 1:
        raise _fail(block, instance.line,
                    f"{parasitic.name} splits into {len(live)} resistor-joined pieces that reach devices or ports")
    if not live:
        return None, set()
    nodes = live[0]
    named = sorted(port_keys[node] for node in nodes if node in port_keys)
    if len(named) > 1:
        raise _fail(block, instance.line, f"{parasitic.name} joins ports {' '.join(named)}")
    if named:
        return named[0], nodes
    suffix = parasitic.name.split("%", 1)[1]
    if not suffix:
        raise _fail(parasitic, parasitic.first_line, "PM subcircuit name has no net suffix")
    return _net_name(suffix, ports), nodes


def _extracted_names(block, parasitics, ports):
    terminals = {str(token).lower() for card in block.cards if card.kind == "M" for token in card.nodes}
    names = _Names(ports)
    owners = {}
    for card in block.cards:
        if card.kind == "R":
            raise _fail(block, card.line, "resistor outside a PM subcircuit")
        if card.kind != "X":
            continue
        parasitic = parasitics.get(str(card.value).lower())
        if parasitic is None:
            raise _fail(block, card.line, f"subcircuit {card.value} is not among the cell's PM subcircuits")
        net, nodes = _collapse(card, block, parasitic, ports, terminals)
        if net is None:
            continue
        if net in owners or net in SUPPLIES.values():
            raise _fail(block, card.line, f"net {net} is made by more than one PM instance")
        owners[net] = card.line
        for node in nodes:
            if node in names.fixed and names.fixed[node] != net:
                raise _fail(block, card.line, f"node {node} is in nets {names.fixed[node]} and {net}")
            names.fixed[node] = net

    # Refuse a loose terminal that shares its name with a PM net
    taken = {net.lower() for net in owners}
    for card in block.cards:
        if card.kind == "M":
            for token in card.nodes:
                if str(token).lower() in taken and str(token).lower() not in names.fixed:
                    raise _fail(block, card.line, f"terminal {token} has the name of a PM net")
    return names


def _read(path, cell_name):
    form = Path(path).suffix.lower()
    path, block, parasitics, found = _blocks(path, cell_name, form == ".sp")
    ports = _ports(block)
    if form == ".sp":
        names = _extracted_names(block, parasitics, ports)
    else:
        names = _Names(ports)
        for card in block.cards:
            if card.kind != "M":
                raise _fail(block, card.line, "a schematic cell may hold only M cards")

    # Build the devices
    cards = [card for card in block.cards if card.kind == "M"]
    if not cards:
        raise _fail(block, block.first_line, "cell has no devices")
    devices = []
    seen = set()
    for card in cards:
        device = _device(card, block, names)
        if device.name.lower() in seen:
            raise _fail(block, card.line, f"device {device.name} appears twice")
        seen.add(device.name.lower())
        devices.append(device)
    return Cell(block.name, ports, devices), path, block, found


def read_cell(path, cell_name):
    return _read(path, cell_name)[0]


# Merge fingers

def merge_fingers(cell):
    merged = {}
    for device in cell.devices:
        key = (device.kind, device.model.lower(), device.gate, frozenset((device.drain, device.source)),
               device.bulk, device.length)
        if key in merged:
            merged[key].nfin += device.nfin
            merged[key].fingers += device.fingers
        else:
            merged[key] = replace(device)
    return list(merged.values())


# Write the simulated netlist

def _edits(block):
    edits = []
    for card in block.cards:
        if card.kind == "M":
            if card.name.type == "MOS":
                edits.append((card.name.start_pos, card.name.start_pos, "N"))
            for token in card.params:
                if str(token).split("=", 1)[0].lower() == "w":
                    start = token.start_pos
                    while start > 0 and block.text[start - 1] in " \t":
                        start -= 1
                    edits.append((start, token.end_pos, ""))
        elif card.kind == "R":
            try:
                value = parse_value(str(card.value))
            except ValueError as error:
                raise _fail(block, card.line, str(error)) from None
            if value <= 0:
                raise _fail(block, card.line, "resistance is not positive")
            if value < RESISTOR_FLOOR:
                edits.append((card.value.start_pos, card.value.end_pos, f"{RESISTOR_FLOOR:g}"))
    text = block.text
    for start, end, insert in sorted(edits, reverse=True):
        text = text[:start] + insert + text[end:]
    return text


def simulated_text(path, cell_name):
    _, path, block, found = _read(path, cell_name)
    head = [
        f"* {block.name} for simulation, written by anark.netlist from {path}",
        "* Devices renamed with an N prefix, W dropped, resistors under 0.05 ohm raised to 0.05 ohm",
        "",
    ]
    return "\n".join(head) + "\n".join(_edits(each) for each in found)


def write_simulated(path, cell_name, out_path):
    return write_text(out_path, simulated_text(path, cell_name))
