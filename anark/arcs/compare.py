"""Kit comparison"""

import re
from itertools import product

from anark.errors import AnarkError
from anark.files import write_text


X = "X"
PASS_LIMIT = 8

FF_ATTRIBUTES = {"clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                 "power_down_function"}
LATCH_ATTRIBUTES = {"enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                    "power_down_function"}
CLEAR_PRESET_VALUES = ("L", "H", "N", "T", "X")
UNSUPPORTED_GROUPS = ("bus", "bundle", "ff_bank", "latch_bank")
UNSUPPORTED_PIN_ATTRIBUTES = ("three_state", "x_function")

INPUT_ENTRIES = {"L", "H", "-", "R", "F", "~R", "~F"}
STATE_ENTRIES = {"L", "H", "-", "L/H", "H/L"}
NEXT_ENTRIES = {"L", "H", "N", "X", "-", "L/H", "H/L"}

DEFAULT_WHEN = "no when"


class CompareError(AnarkError):
    pass


# Three-valued logic

def invert(value):
    return X if value == X else 1 - value


def both(first, second):
    if first == 0 or second == 0:
        return 0
    if first == 1 and second == 1:
        return 1
    return X


def either(first, second):
    if first == 1 or second == 1:
        return 1
    if first == 0 and second == 0:
        return 0
    return X


def differ(first, second):
    if X in (first, second):
        return X
    return first ^ second


def merge(values):
    values = list(values)
    return values[0] if all(value == values[0] for value in values) else X


def options(value):
    return (0, 1) if value == X else (value,)


# Boolean expressions

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)|(?P<constant>[01])|(?P<operator>[!'+|*&^()]))")


class Expression:
    """A Liberty boolean expression read with !, ', ^, * or &, + or |, parentheses and 0/1."""

    def __init__(self, text, where="expression"):
        self.text = str(text)
        self.where = where
        self.tokens = self._tokens()
        self.position = 0
        self.names = set()
        if not self.tokens:
            raise self._error("it is empty", len(self.text))
        self.tree = self._any()
        if self.position < len(self.tokens):
            kind, token, offset = self.tokens[self.position]
            # Refuse two operands side by side. The kit writes every AND with * or &,
            # so a space between operands is more likely a lost operator than an AND.
            if kind != "operator" or token in "!(":
                raise self._error(f"{token!r} follows an operand with no operator", offset)
            raise self._error(f"unexpected {token!r}", offset)

    def _error(self, reason, offset):
        return CompareError(f"{self.where}: cannot read {self.text!r}: {reason} at character {offset + 1}")

    def _tokens(self):
        tokens, offset = [], 0
        text = self.text.rstrip()
        while offset < len(text):
            found = _TOKEN.match(text, offset)
            if not found or found.end() == offset:
                raise self._error(f"unexpected {text[offset:].lstrip()[:1]!r}", offset)
            kind = found.lastgroup
            tokens.append((kind, found.group(kind), found.start(kind)))
            offset = found.end()
        return tokens

    def _peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None, len(self.text))

    def _take(self, *operators):
        kind, token, _ = self._peek()
        if kind == "operator" and token in operators:
            self.position += 1
            return token
        return None

    def _any(self):
        tree = self._all()
        while self._take("+", "|"):
            tree = ("or", tree, self._all())
        return tree

    def _all(self):
        tree = self._exclusive()
        while self._take("*", "&"):
            tree = ("and", tree, self._exclusive())
        return tree

    def _exclusive(self):
        tree = self._unary()
        while self._take("^"):
            tree = ("xor", tree, self._unary())
        return tree

    def _unary(self):
        if self._take("!"):
            return ("not", self._unary())
        tree = self._atom()
        while self._take("'"):
            tree = ("not", tree)
        return tree

    def _atom(self):
        kind, token, offset = self._peek()
        if kind == "name":
            self.position += 1
            self.names.add(token)
            return ("name", token)
        if kind == "constant":
            self.position += 1
            return ("constant", int(token))
        if self._take("("):
            tree = self._any()
            if not self._take(")"):
                _, found, at = self._peek()
                raise self._error(f"missing ')' (found {found!r})" if found else "missing ')'", at)
            return tree
        raise self._error(f"expected a name, 0, 1, '!' or '(' but found {token!r}" if token
                          else "the expression ends after an operator", offset)

    def value(self, values):
        return self._value(self.tree, values)

    def _value(self, tree, values):
        kind = tree[0]
        if kind == "name":
            if tree[1] not in values:
                raise CompareError(f"{self.where}: {self.text!r} names {tree[1]}, which has no value")
            return values[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return invert(self._value(tree[1], values))
        first, second = self._value(tree[1], values), self._value(tree[2], values)
        return {"and": both, "or": either, "xor": differ}[kind](first, second)

    def check_names(self, allowed):
        unknown = sorted(self.names - set(allowed))
        if unknown:
            raise CompareError(f"{self.where}: {self.text!r} names {', '.join(unknown)}, "
                               f"which is no pin or state variable here")
        return self


def text_of(value):
    return str(value).strip()


# Storage elements of the kit model

class Clocked:
    """Common part of ff and latch groups: two variables with clear and preset."""

    def __init__(self, group, where, allowed):
        self.where = where
        if len(group.args) != 2:
            raise CompareError(f"{where}: {group.kind} needs two variable names, has {group.args}")
        self.variables = [text_of(name) for name in group.args]
        unsupported = sorted({attribute.name for attribute in group.attributes} - allowed)
        if unsupported or group.groups:
            named = ", ".join(unsupported + [inner.kind for inner in group.groups])
            raise CompareError(f"{where}: the kit model does not handle {named}")
        self.clear = self._expression(group, "clear")
        self.preset = self._expression(group, "preset")
        self.both = []
        for name in ("clear_preset_var1", "clear_preset_var2"):
            letter = group.attribute(name, None)
            letter = None if letter is None else text_of(letter)
            if letter is not None and letter not in CLEAR_PRESET_VALUES:
                raise CompareError(f"{where}: {name} is {letter!r}, not one of {', '.join(CLEAR_PRESET_VALUES)}")
            self.both.append(letter)

    def _expression(self, group, name, required=False):
        text = group.attribute(name, None)
        if text is None:
            if required:
                raise CompareError(f"{self.where}: {group.kind} has no {name}")
            return None
        return Expression(text, f"{self.where} {name}")

    def expressions(self):
        return [expression for expression in (self.clear, self.preset) if expression is not None]

    def load(self, value):
        return (value, invert(value))

    def _when_both(self, new):
        values = []
        for letter, held in zip(self.both, new):
            values.append({"L": 0, "H": 1, "N": held, "T": invert(held), "X": X, None: X}[letter])
        return tuple(values)

    def asynchronous(self, values, new):
        clear = self.clear.value(values) if self.clear else 0
        preset = self.preset.value(values) if self.preset else 0
        outcomes = []
        for cleared, preset_on in product(options(clear), options(preset)):
            if cleared and preset_on:
                outcomes.append(self._when_both(new))
            elif cleared:
                outcomes.append((0, 1))
            elif preset_on:
                outcomes.append((1, 0))
            else:
                outcomes.append(tuple(new))
        return {name: merge(outcome[index] for outcome in outcomes)
                for index, name in enumerate(self.variables)}


class FlipFlop(Clocked):
    def __init__(self, group, where):
        super().__init__(group, where, FF_ATTRIBUTES)
        self.clocked_on = self._expression(group, "clocked_on", required=True)
        self.next_state = self._expression(group, "next_state", required=True)

    def expressions(self):
        return [self.clocked_on, self.next_state] + super().expressions()

    def next(self, before, after):
        held = tuple(after[name] for name in self.variables)
        was, now = self.clocked_on.value(before), self.clocked_on.value(after)
        captured = self.load(self.next_state.value(before))

        # Merge the captured and held values when the edge is only possible
        if was == 0 and now == 1:
            new = captured
        elif was != now and was != 1 and now != 0:
            new = tuple(merge(pair) for pair in zip(held, captured))
        else:
            new = held
        return self.asynchronous(after, new)


class Latch(Clocked):
    def __init__(self, group, where):
        super().__init__(group, where, LATCH_ATTRIBUTES)
        self.enable = self._expression(group, "enable")
        self.data_in = self._expression(group, "data_in")
        if (self.enable is None) != (self.data_in is None):
            raise CompareError(f"{where}: latch has one of enable and data_in without the other")

    def expressions(self):
        own = [self.enable, self.data_in] if self.enable else []
        return own + super().expressions()

    def next(self, before, after):
        held = tuple(after[name] for name in self.variables)
        new = held
        if self.enable is not None:
            open_level = self.enable.value(after)
            loaded = self.load(self.data_in.value(after))
            if open_level == 1:
                new = loaded
            elif open_level == X:
                new = tuple(merge(pair) for pair in zip(held, loaded))
        return self.asynchronous(after, new)


class StateTable:
    def __init__(self, group, where):
        self.where = where
        if len(group.args) != 2:
            raise CompareError(f"{where}: statetable needs input and state names, has {group.args}")
        self.inputs = text_of(group.args[0]).split()
        self.variables = text_of(group.args[1]).split()
        unsupported = sorted({attribute.name for attribute in group.attributes} - {"table"})
        if unsupported or group.groups:
            named = ", ".join(unsupported + [inner.kind for inner in group.groups])
            raise CompareError(f"{where}: the kit model does not handle {named}")
        table = group.attribute("table", None)
        if table is None:
            raise CompareError(f"{where}: statetable has no table")
        self.rows = [self._row(number, text) for number, text in enumerate(text_of(table).split(","), 1)]
        self.names = set(self.inputs) | set(self.variables)

    def _row(self, number, text):
        fields = text.split(":")
        if len(fields) != 3:
            raise CompareError(f"{self.where}: table row {number} {text.strip()!r} has {len(fields)} fields, not 3")
        entries = [field.split() for field in fields]
        for entry, names, allowed, part in zip(
            entries, (self.inputs, self.variables, self.variables),
            (INPUT_ENTRIES, STATE_ENTRIES, NEXT_ENTRIES), ("inputs", "current states", "next states"),
        ):
            if len(entry) != len(names):
                raise CompareError(f"{self.where}: table row {number} {text.strip()!r} has {len(entry)} "
                                   f"{part}, not {len(names)}")
            wrong = [token for token in entry if token not in allowed]
            if wrong:
                raise CompareError(f"{self.where}: table row {number} {text.strip()!r} holds {wrong[0]!r} "
                                   f"among its {part}")
        return entries

    def expressions(self):
        return []

    def _input_matches(self, entry, was, now):
        rising = was == 0 and now == 1
        falling = was == 1 and now == 0
        return {
            "L": now == 0, "H": now == 1, "-": True, "R": rising, "F": falling,
            "~R": not rising, "~F": not falling,
        }[entry]

    def _next(self, current, inputs):
        chosen = []
        for row_inputs, row_states, row_next in self.rows:
            if not all(self._input_matches(entry, *inputs[name]) for entry, name in zip(row_inputs, self.inputs)):
                continue
            if not all(entry not in ("L", "H") or current[name] == (entry == "H")
                       for entry, name in zip(row_states, self.variables)):
                continue
            chosen.append(tuple(
                {"L": 0, "H": 1, "N": current[name]}.get(entry, X) for entry, name in zip(row_next, self.variables)
            ))
        if not chosen:
            return tuple(X for _ in self.variables)
        return tuple(merge(column) for column in zip(*chosen))

    def next(self, before, after):
        # Try every 0/1 completion of the unknown inputs and states, then merge
        input_choices = [list(product(options(before[name]), options(after[name]))) for name in self.inputs]
        state_choices = [options(after[name]) for name in self.variables]
        outcomes = []
        for inputs in product(*input_choices):
            for states in product(*state_choices):
                current = dict(zip(self.variables, states))
                outcomes.append(self._next(current, dict(zip(self.inputs, inputs))))
        return {name: merge(outcome[index] for outcome in outcomes) for index, name in enumerate(self.variables)}


# Kit model of one cell

def kit_cell(library_group, name):
    if library_group.kind == "cell":
        if library_group.name != name:
            raise CompareError(f"the Liberty cell given is {library_group.name}, not {name}")
        return library_group
    if library_group.kind != "library":
        raise CompareError(f"expected a library or cell group, got {library_group.kind}")
    found = library_group.subgroups("cell", name)
    if not found:
        raise CompareError(f"library {library_group.name} has no cell {name}")
    if len(found) > 1:
        raise CompareError(f"library {library_group.name} has {len(found)} cells named {name}")
    return found[0]


class KitModel:
    """Three-valued model of a Liberty cell's ff, latch and statetable groups."""

    def __init__(self, cell):
        self.name = cell.name
        for kind in UNSUPPORTED_GROUPS:
            if cell.subgroups(kind):
                raise CompareError(f"{self.name}: the kit model does not handle {kind} groups")

        # Sort pins by direction
        self.inputs, self.outputs, self.internal = [], [], {}
        pins = {}
        for pin in cell.subgroups("pin"):
            direction = text_of(pin.attribute("direction", ""))
            for name in UNSUPPORTED_PIN_ATTRIBUTES:
                if pin.simple(name):
                    raise CompareError(f"{self.name}: pin {pin.name} has {name}, which the kit model does not handle")
            if direction == "input":
                self.inputs.append(pin.name)
            elif direction == "output":
                self.outputs.append(pin.name)
                pins[pin.name] = pin
            elif direction == "internal":
                node = pin.attribute("internal_node", None)
                if node is None:
                    raise CompareError(f"{self.name}: internal pin {pin.name} has no internal_node")
                self.internal[pin.name] = text_of(node)
            else:
                raise CompareError(f"{self.name}: pin {pin.name} has direction {direction or 'none'}")
        if not self.inputs or not self.outputs:
            raise CompareError(f"{self.name}: the kit cell has no {'input' if not self.inputs else 'output'} pin")

        # Build the storage elements
        self.elements = []
        for kind, builder in (("ff", FlipFlop), ("latch", Latch), ("statetable", StateTable)):
            for number, group in enumerate(cell.subgroups(kind), 1):
                self.elements.append(builder(group, f"{self.name} {kind} {number} (line {group.line})"))
        self.variables = [name for element in self.elements for name in element.variables]
        clashes = sorted((set(self.variables) & set(self.inputs + self.outputs))
                         | {name for name in self.variables if self.variables.count(name) > 1})
        if clashes:
            raise CompareError(f"{self.name}: state variable names {', '.join(clashes)} clash with pins or each other")
        missing = sorted(set(self.internal.values()) - set(self.variables))
        if missing:
            raise CompareError(f"{self.name}: internal_node {', '.join(missing)} is no state variable")

        # Read the output functions
        self.functions = {}
        for name, pin in pins.items():
            text = pin.attribute("function", None)
            if text is None:
                text = pin.attribute("state_function", None)
            if text is None:
                node = pin.attribute("internal_node", None)
                text = None if node is None else text_of(node)
            if text is None:
                raise CompareError(f"{self.name}: output {name} has no function, state_function or internal_node")
            self.functions[name] = Expression(text, f"{self.name} pin {name} function")

        # Check every name read
        known = set(self.inputs) | set(self.variables) | set(self.internal)
        for element in self.elements:
            for expression in element.expressions():
                expression.check_names(known)
            if isinstance(element, StateTable):
                unknown = sorted(element.names - known)
                if unknown:
                    raise CompareError(f"{element.where}: reads {', '.join(unknown)}, which is no pin or state")
        for expression in self.functions.values():
            expression.check_names(known)

    def power_up(self):
        return dict.fromkeys(self.inputs, X), dict.fromkeys(self.variables, X)

    def values(self, inputs, state):
        values = {**inputs, **state}
        values.update({pin: state[node] for pin, node in self.internal.items()})
        return values

    def apply(self, inputs, state, vector):
        """Apply one input vector and settle the storage; give the new inputs and state."""
        if set(vector) != set(self.inputs):
            raise CompareError(f"{self.name}: vector {format_vector(vector)} does not set exactly the kit's inputs "
                               f"{', '.join(self.inputs)}")
        before = self.values(inputs, state)
        for _ in range(PASS_LIMIT):
            after = self.values(vector, state)
            updated = {}
            for element in self.elements:
                updated.update(element.next(before, after))
            if updated == state:
                return dict(vector), state
            before, state = after, updated
        raise CompareError(f"{self.name}: the kit model does not settle within {PASS_LIMIT} passes "
                           f"after {format_vector(vector)}")

    def output_values(self, inputs, state):
        values = self.values(inputs, state)
        return {name: function.value(values) for name, function in self.functions.items()}


# Discovered output levels

class Discovered:
    """Output levels that a discovery record states without doubt."""

    def __init__(self, discovery):
        for key in ("cell", "inputs", "outputs", "events", "functions", "storage"):
            if key not in discovery:
                raise CompareError(f"discovery record {discovery.get('cell', '(unnamed)')} has no {key}")
        self.cell = discovery["cell"]
        self.inputs = list(discovery["inputs"])
        self.outputs = list(discovery["outputs"])
        self.events = discovery["events"]
        if not self.events:
            raise CompareError(f"{self.cell}: the discovery record holds no events to replay")
        storage = discovery["storage"]
        allowed = set(self.inputs) | {"IQ", "IQN"}
        self.functions = {}
        for output in self.outputs:
            if output not in discovery["functions"]:
                raise CompareError(f"{self.cell}: the discovery record has no function for {output}")
            self.functions[output] = Expression(
                discovery["functions"][output], f"{self.cell} discovered function of {output}").check_names(allowed)
        self.clear = self._storage_expression(storage, "clear")
        self.preset = self._storage_expression(storage, "preset")
        letters = [storage.get(name) for name in ("clear_preset_var1", "clear_preset_var2")]
        self.both = None
        if all(letter in ("L", "H") for letter in letters):
            self.both = tuple(int(letter == "H") for letter in letters)

    def _storage_expression(self, storage, name):
        if not storage.get(name):
            return None
        return Expression(storage[name], f"{self.cell} discovered {name}").check_names(self.inputs)

    def from_function(self, vector, stored, output):
        """Level from the discovered function, or None where the record leaves the state open.

        The functions were tabulated over states with no asynchronous pin active. A clear
        alone holds IQ at 0 and a preset alone at 1, and clear_preset_var1 and var2 give
        the variables while both are active.
        """
        clear = self.clear.value(vector) if self.clear else 0
        preset = self.preset.value(vector) if self.preset else 0
        if not clear and not preset:
            values = {"IQ": stored, "IQN": 1 - stored}
        elif clear and preset:
            if self.both is None:
                return None
            values = {"IQ": self.both[0], "IQN": self.both[1]}
        else:
            values = {"IQ": 0, "IQN": 1} if clear else {"IQ": 1, "IQN": 0}
        return self.functions[output].value({**vector, **values})

    def levels(self, event, output):
        """Levels before and after the toggle; None where the record leaves the level open.

        A recorded rise or fall fixes both levels. Otherwise the level before comes
        from the functions where they apply, and a still output keeps it.
        """
        response = event["outputs"].get(output)
        if response not in ("rise", "fall", "still"):
            raise CompareError(f"{self.cell}: event {describe_event(event)} records {response!r} for {output}")
        before = {"rise": 0, "fall": 1, "still": None}[response]
        stated = self.from_function(event["before"], event["state"]["IQ"], output)
        if before is None:
            before = stated
        elif stated is not None and stated != before:
            raise CompareError(f"{self.cell}: event {describe_event(event)} records {output} {response}, "
                               f"but the discovered function gives {stated} before it")
        after = {"rise": 1, "fall": 0, "still": before}[response]
        return before, after


def format_vector(vector, order=None):
    names = order or list(vector)
    return " ".join(f"{name}={vector[name]}" for name in names if name in vector)


def describe_event(event):
    return f"{event.get('pin')} {event.get('edge')} from {format_vector(event.get('before', {}))}"


def checked_event(discovered, event):
    """Check an event's fields and give its reach and the vector after the toggle."""
    for key in ("pin", "edge", "before", "state", "reach", "outputs"):
        if key not in event:
            raise CompareError(f"{discovered.cell}: an event has no {key}: {event}")
    pin, before, reach = event["pin"], event["before"], event["reach"]
    if "IQ" not in event["state"] or event["state"]["IQ"] not in (0, 1):
        raise CompareError(f"{discovered.cell}: event {describe_event(event)} has no stored IQ of 0 or 1")
    for vector in reach + [before]:
        if set(vector) != set(discovered.inputs) or any(value not in (0, 1) for value in vector.values()):
            raise CompareError(f"{discovered.cell}: event {describe_event(event)} holds vector {vector}, "
                               f"not 0 or 1 on each of {', '.join(discovered.inputs)}")
    if not reach or reach[-1] != before:
        raise CompareError(f"{discovered.cell}: the reach of event {describe_event(event)} does not end at its vector")
    for earlier, later in zip(reach, reach[1:]):
        changed = [name for name in discovered.inputs if earlier[name] != later[name]]
        if len(changed) != 1:
            raise CompareError(f"{discovered.cell}: the reach of event {describe_event(event)} changes "
                               f"{', '.join(changed) or 'no input'} at once")
    if pin not in before or event["edge"] != ("rise" if before[pin] == 0 else "fall"):
        raise CompareError(f"{discovered.cell}: event {describe_event(event)} toggles {pin} against its vector")
    return reach, {**before, pin: 1 - before[pin]}


# Behaviour comparison

def compare_behaviour(discovery, library_group):
    """Replay every discovered event through the kit's Liberty model; give one line per difference."""
    discovered = Discovered(discovery)
    cell = discovered.cell
    model = KitModel(kit_cell(library_group, cell))
    lines = []

    # Compare the pin sets
    sides = (("input", discovered.inputs, model.inputs), ("output", discovered.outputs, model.outputs))
    for kind, ours, theirs in sides:
        for name in ours:
            if name not in theirs:
                lines.append(f"{cell}: {kind} {name} was discovered but the kit cell has no such {kind}")
        for name in theirs:
            if name not in ours:
                lines.append(f"{cell}: the kit cell has {kind} {name}, which discovery did not find")
    if set(discovered.inputs) != set(model.inputs):
        lines.append(f"{cell}: behaviour not replayed because the input pins differ")
        return lines
    outputs = [name for name in discovered.outputs if name in model.outputs]

    for event in discovery["events"]:
        reach, toggled = checked_event(discovered, event)
        order = discovered.inputs
        start = f"{format_vector(event['before'], order)} with IQ={event['state']['IQ']}"
        at = f"at {start}"
        after_toggle = f"after {event['pin']} {event['edge']} from {start}"
        path = " then ".join(format_vector(vector, order) for vector in reach)

        # Replay the reach from power-up
        inputs, state = model.power_up()
        for vector in reach:
            inputs, state = model.apply(inputs, state, vector)
        reached = model.output_values(inputs, state)
        unknown = [name for name in model.variables if state[name] == X]
        if unknown:
            verb = "is" if len(unknown) == 1 else "are"
            lines.append(f"{cell}: kit state {' and '.join(unknown)} {verb} X {at} (reached by {path}), "
                         f"where discovery sets the state")

        # Toggle the event's pin
        inputs, state = model.apply(inputs, state, toggled)
        moved = model.output_values(inputs, state)

        # Compare each output before and after the toggle
        for output in outputs:
            before, after = discovered.levels(event, output)
            kit_before, kit_after = reached[output], moved[output]
            shown_before = "a set level" if before is None else before
            shown_after = "a set level" if after is None else after
            if kit_before == X or (before is not None and kit_before != before):
                lines.append(f"{cell}: {output} {at} (reached by {path}): kit {kit_before}, discovered {shown_before}")
            if kit_after == X or (after is not None and kit_after != after):
                lines.append(f"{cell}: {output} {after_toggle}: kit {kit_after}, discovered {shown_after}")
            elif after is None and kit_before != X and kit_before != kit_after:
                change = "rise" if kit_after == 1 else "fall"
                lines.append(f"{cell}: {output} {after_toggle}: kit {change}, discovered still")
    return list(dict.fromkeys(lines))


# Arc comparison

ARC_KEYS = ("pin", "related_pin", "timing_type", "timing_sense", "when")


def timing_arcs(cell):
    """The cell's timing groups as (pin, related_pin, timing_type, timing_sense, when) records."""
    arcs = []
    for pin in cell.subgroups("pin"):
        for timing in pin.subgroups("timing"):
            related = text_of(timing.attribute("related_pin", "")).split()
            if not related:
                raise CompareError(f"{cell.name} pin {pin.name}: timing group at line {timing.line} has no related_pin")
            for name in related:
                arcs.append({
                    "pin": pin.name,
                    "related_pin": name,
                    "timing_type": text_of(timing.attribute("timing_type", "combinational")),
                    "timing_sense": text_of(timing.attribute("timing_sense", "")),
                    "when": text_of(timing.attribute("when", "")),
                })
    return arcs


def arc_table(cell, arcs, side):
    if not isinstance(arcs, (list, tuple)):
        raise CompareError(f"{cell}: {side} timing groups must be a list, got {type(arcs).__name__}")
    table = {}
    for number, arc in enumerate(arcs, 1):
        if not isinstance(arc, dict):
            raise CompareError(f"{cell}: {side} timing group {number} is not a record: {arc!r}")
        for key in ARC_KEYS:
            required = key in ("pin", "related_pin", "timing_type")
            value = arc.get(key)
            if value is None and not required:
                continue
            if not isinstance(value, str) or (required and not value.strip()):
                raise CompareError(f"{cell}: {side} timing group {number} has no usable {key}: {arc!r}")
        key = (arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("timing_sense") or "")
        table.setdefault(key, []).append((arc.get("when") or "").strip())
    return table


def _describe_arc(key):
    pin, related, timing_type, sense = key
    return f"{related} to {pin} ({timing_type}, {sense or 'no timing_sense'})"


def _conditions(whens):
    texts = [f'"{when}"' for when in sorted(set(whens)) if when]
    parts = ["when " + ", ".join(texts)] if texts else []
    if "" in whens:
        parts.append(DEFAULT_WHEN)
    return " and ".join(parts)


def _when_functions(cell, whens, names):
    functions = set()
    for when in whens:
        if not when:
            functions.add(DEFAULT_WHEN)
            continue
        expression = Expression(when, f"{cell} when").check_names(names)
        order = sorted(names)
        functions.add(frozenset(
            bits for bits in product((0, 1), repeat=len(order)) if expression.value(dict(zip(order, bits))) == 1
        ))
    return functions


def compare_arcs(cell_name, library_group, written):
    """Compare the kit cell's timing groups with Anark's written ones; give one line per difference."""
    cell = kit_cell(library_group, cell_name)
    kit = arc_table(cell_name, timing_arcs(cell), "kit")
    ours = arc_table(cell_name, written, "Anark's")
    pins = [pin.name for pin in cell.subgroups("pin")]
    lines = []
    for key in sorted(set(kit) | set(ours)):
        if key not in ours:
            lines.append(f"{cell_name}: arc {_describe_arc(key)}, {_conditions(kit[key])}, is in the kit "
                         f"and missing from Anark's Liberty")
        elif key not in kit:
            lines.append(f"{cell_name}: arc {_describe_arc(key)}, {_conditions(ours[key])}, is in Anark's Liberty "
                         f"and not in the kit")

        # Compare conditions by function, so equal conditions written differently agree
        elif _when_functions(cell_name, kit[key], pins) != _when_functions(cell_name, ours[key], pins):
            lines.append(f"{cell_name}: arc {_describe_arc(key)} has {_conditions(kit[key])} in the kit "
                         f"but {_conditions(ours[key])} in Anark's Liberty")
    return lines


# Findings

def findings(cell, discovery, library_group, written):
    if discovery.get("cell") != cell:
        raise CompareError(f"the discovery record is for {discovery.get('cell')}, not {cell}")
    return compare_behaviour(discovery, library_group) + compare_arcs(cell, library_group, written)


def write_findings(path, lines):
    for line in lines:
        if not isinstance(line, str) or "\n" in line:
            raise CompareError(f"a finding must be one line of text, got {line!r}")
    return write_text(path, "".join(line + "\n" for line in lines))
