# Via1 programs of the universal body
import inspect
import itertools
import re
from dataclasses import dataclass
from typing import Callable

GATES = (
    "bot.0", "bot.1",
    "mid0.0", "mid0.1", "mid1.0", "mid1.1",
    "top0.pos", "top0.neg", "top1.pos", "top1.neg",
    "top2.pos", "top2.neg", "top3.pos", "top3.neg",
)

BOTTOM_COLUMNS = ("BOT", "BOT_N", "HI", "LO")
MIDDLE_COLUMNS = ("MID", "MID_N", "HI", "LO")
TOP_COLUMNS = ("TOP0", "TOP0_N", "TOP1", "TOP1_N", "Y", "Y_N", "HI", "LO")
INPUT_COLUMNS = ("BOT", "BOT_N", "MID", "MID_N", "TOP0", "TOP0_N", "TOP1", "TOP1_N")
OUTPUT_COLUMNS = ("Y", "Y_N")

PORT_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")


def level_columns(gate):
    if gate.startswith("bot"):
        return BOTTOM_COLUMNS
    if gate.startswith("mid"):
        return MIDDLE_COLUMNS
    return TOP_COLUMNS


@dataclass(frozen=True)
class Program:
    name: str
    ports: list
    gates: dict
    tied: list
    labels: dict

    def __post_init__(self):
        missing = [gate for gate in GATES if gate not in self.gates]
        extra = sorted(gate for gate in self.gates if gate not in GATES)
        if missing or extra:
            raise ValueError(f"{self.name}: gates missing {missing}, unknown {extra}")
        for gate, column in self.gates.items():
            if column not in level_columns(gate):
                raise ValueError(f"{self.name}: gate {gate} cannot reach column {column}")
        for column in self.labels:
            if column not in INPUT_COLUMNS + OUTPUT_COLUMNS:
                raise ValueError(f"{self.name}: label on {column}, which is not a port column")
        for column in self.tied:
            if column not in INPUT_COLUMNS or column in self.labels:
                raise ValueError(f"{self.name}: column {column} cannot be tied")

    def vias(self):
        sites = list(self.gates.items()) + [("tie", column) for column in self.tied]
        return sorted(sites)


@dataclass(frozen=True)
class Definition:
    name: str
    function: str | Callable
    inputs: tuple
    top: tuple
    middle: str | None = None
    bottom: str | None = None
    state: str | None = None
    outputs: tuple = ("Y", "Y_N")


class Expression:
    """Boolean expression over port names with ~ & ^ | and ?: in C precedence."""

    TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01](?![A-Za-z0-9_])|[&|^~?:()]")

    def __init__(self, text):
        self.text = text
        self.tokens = self.split(text)
        self.position = 0
        self.names = set()
        if not self.tokens:
            raise ValueError(f"expression {text!r} is empty")
        self.tree = self.conditional()
        if self.position != len(self.tokens):
            raise ValueError(f"expression {text!r} has {self.tokens[self.position]!r} where it should end")

    def split(self, text):
        tokens = []
        position = 0
        while True:
            while position < len(text) and text[position].isspace():
                position += 1
            if position == len(text):
                return tokens
            match = self.TOKEN.match(text, position)
            if not match:
                raise ValueError(f"expression {text!r} has an unknown symbol at {text[position:]!r}")
            tokens.append(match.group())
            position = match.end()

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected and token != expected):
            found = "the end" if token is None else repr(token)
            wanted = repr(expected) if expected else "an operand"
            raise ValueError(f"expression {self.text!r} has {found} where {wanted} should be")
        self.position += 1
        return token

    def conditional(self):
        select = self.binary(0)
        if self.peek() != "?":
            return select
        self.take("?")
        when_true = self.conditional()
        self.take(":")
        when_false = self.conditional()
        return ("?", select, when_true, when_false)

    def binary(self, level):
        operators = ("|", "^", "&")
        if level == len(operators):
            return self.unary()
        left = self.binary(level + 1)
        while self.peek() == operators[level]:
            self.take()
            left = (operators[level], left, self.binary(level + 1))
        return left

    def unary(self):
        token = self.take()
        if token == "~":
            return ("~", self.unary())
        if token == "(":
            inner = self.conditional()
            self.take(")")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if PORT_NAME.match(token):
            self.names.add(token)
            return ("name", token)
        raise ValueError(f"expression {self.text!r} has {token!r} where an operand should be")

    def __call__(self, values):
        return self.value(self.tree, values)

    def value(self, node, values):
        kind = node[0]
        if kind == "const":
            return node[1]
        if kind == "name":
            return values[node[1]]
        if kind == "~":
            return 1 - self.value(node[1], values)
        if kind == "?":
            branch = node[2] if self.value(node[1], values) else node[3]
            return self.value(branch, values)
        left = self.value(node[1], values)
        right = self.value(node[2], values)
        if kind == "&":
            return left & right
        if kind == "|":
            return left | right
        return left ^ right


def top_inputs(definition):
    if isinstance(definition.top, str):
        return (definition.top,)
    return tuple(definition.top)


def check_definition(definition):
    name = definition.name
    if not isinstance(name, str) or not PORT_NAME.match(name):
        raise ValueError(f"cell name {name!r} is not a valid name")
    inputs = tuple(definition.inputs)
    top = top_inputs(definition)

    # Check the port names
    if not inputs:
        raise ValueError(f"{name}: no inputs")
    if len(definition.outputs) != 2:
        raise ValueError(f"{name}: outputs must be a true and a complement name, got {definition.outputs}")
    for port in inputs + tuple(definition.outputs):
        if not isinstance(port, str) or not PORT_NAME.match(port):
            raise ValueError(f"{name}: port name {port!r} is not a valid name")
    ports = [port for single in inputs for port in (single, single + "_N")] + list(definition.outputs)
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise ValueError(f"{name}: port names {repeated} appear more than once")
    if definition.state is not None and definition.state != definition.outputs[0]:
        raise ValueError(f"{name}: state {definition.state!r} must be the output {definition.outputs[0]!r}")

    # Check the level assignment
    if not 1 <= len(top) <= 2:
        raise ValueError(f"{name}: the top level takes one or two inputs, got {len(top)}")
    placed = list(top) + [single for single in (definition.middle, definition.bottom) if single is not None]
    unknown = [single for single in placed if single not in inputs]
    if unknown:
        raise ValueError(f"{name}: levels name unknown inputs {unknown}")
    twice = sorted({single for single in placed if placed.count(single) > 1})
    if twice:
        raise ValueError(f"{name}: inputs {twice} are placed on more than one level")
    unplaced = [single for single in inputs if single not in placed]
    if unplaced:
        raise ValueError(f"{name}: inputs {unplaced} are on no level")


def truth_function(definition):
    name = definition.name
    variables = list(definition.inputs)
    if definition.state is not None:
        variables.append(definition.state)
    function = definition.function

    # Compile an expression or check a callable
    if isinstance(function, str):
        try:
            expression = Expression(function)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        unknown = sorted(expression.names - set(variables))
        if unknown:
            raise ValueError(f"{name}: function names unknown inputs {unknown}")
        call = expression
    elif callable(function):
        try:
            inspect.signature(function).bind(**dict.fromkeys(variables, 0))
        except TypeError as error:
            raise ValueError(f"{name}: function does not take the inputs {variables}: {error}") from None
        call = lambda values: function(**values)
    else:
        raise ValueError(f"{name}: function must be an expression or a callable, got {function!r}")

    def truth(values):
        result = call(values)
        if result not in (0, 1):
            raise ValueError(f"{name}: function returned {result!r} for {values}, not 0 or 1")
        return int(result)

    return truth


def top_pair(definition, truth, bottom_value, middle_value):
    # Fix the lower levels
    fixed = {}
    condition = []
    if definition.bottom is not None:
        fixed[definition.bottom] = bottom_value
        condition.append(f"{definition.bottom}={bottom_value}")
    if definition.middle is not None:
        fixed[definition.middle] = middle_value
        condition.append(f"{definition.middle}={middle_value}")

    # Tabulate the cofactor over the top level
    variables = [(single, f"TOP{index}") for index, single in enumerate(top_inputs(definition))]
    if definition.state is not None:
        variables.append((definition.state, "Y"))
    names = [single for single, _ in variables]
    vectors = list(itertools.product((0, 1), repeat=len(variables)))
    table = tuple(truth({**fixed, **dict(zip(names, vector))}) for vector in vectors)

    # Match a constant or a single literal
    if not any(table):
        return "LO", "HI"
    if all(table):
        return "HI", "LO"
    for index, (_, column) in enumerate(variables):
        literal = tuple(vector[index] for vector in vectors)
        if table == literal:
            return column, column + "_N"
        if table == tuple(1 - bit for bit in literal):
            return column + "_N", column
    where = ", ".join(condition) if condition else "no lower input"
    raise ValueError(f"{definition.name}: cofactor at {where} over {names} is {table}, "
                     f"which is not 0, 1, one of {names} or a complement")


def derive(definition):
    check_definition(definition)
    truth = truth_function(definition)
    name = definition.name
    bottom_values = (0, 1) if definition.bottom is not None else (0,)
    middle_values = (0, 1) if definition.middle is not None else (0,)

    # Turn every pair off
    gates = dict.fromkeys(GATES, "LO")

    # Steer the bottom pair
    if definition.bottom is not None:
        gates["bot.0"], gates["bot.1"] = "BOT_N", "BOT"
    else:
        gates["bot.0"] = "HI"

    # Steer the reachable middle pairs
    for bottom_value in bottom_values:
        if definition.middle is not None:
            gates[f"mid{bottom_value}.0"], gates[f"mid{bottom_value}.1"] = "MID_N", "MID"
        else:
            gates[f"mid{bottom_value}.0"] = "HI"

    # Program the reachable top pairs
    for bottom_value in bottom_values:
        for middle_value in middle_values:
            pair = 2 * bottom_value + middle_value
            positive, negative = top_pair(definition, truth, bottom_value, middle_value)
            gates[f"top{pair}.pos"], gates[f"top{pair}.neg"] = positive, negative

    # Label the port columns
    labels = {}
    for index, single in enumerate(top_inputs(definition)):
        labels[f"TOP{index}"] = single
    if definition.middle is not None:
        labels["MID"] = definition.middle
    if definition.bottom is not None:
        labels["BOT"] = definition.bottom
    for column in list(labels):
        labels[column + "_N"] = labels[column] + "_N"
    labels["Y"], labels["Y_N"] = definition.outputs

    # Reject top inputs that drive no gate
    driven = set(gates.values())
    idle = [labels[column] for column in ("TOP0", "TOP1") if column in labels and column not in driven]
    if idle:
        raise ValueError(f"{name}: function does not depend on top inputs {idle}")

    ports = [port for single in definition.inputs for port in (single, single + "_N")]
    ports += list(definition.outputs)
    tied = sorted(column for column in INPUT_COLUMNS if column not in labels)
    return Program(name=name, ports=ports, gates=gates, tied=tied, labels=labels)


def column_value(program, column, values):
    if column == "HI":
        return 1
    if column == "LO":
        return 0
    if column in program.tied:
        return 1
    true_column = column.removesuffix("_N")
    if true_column not in program.labels:
        raise ValueError(f"{program.name}: column {column} is neither labelled nor tied")
    port = program.labels[true_column]
    if port not in values:
        raise ValueError(f"{program.name}: column {column} needs a value for {port}")
    return 1 - values[port] if column.endswith("_N") else values[port]


def steer(program, pair, devices, values):
    levels = [column_value(program, program.gates[device], values) for device in devices]
    if sum(levels) != 1:
        state = "both on" if all(levels) else "both off"
        columns = [program.gates[device] for device in devices]
        raise ValueError(f"{program.name}: pair {pair} is {state} ({devices} on {columns}) for {values}")
    return levels.index(1)


def evaluate(program, values):
    # Check the port values
    inputs = {program.labels[column] for column in INPUT_COLUMNS
              if column in program.labels and not column.endswith("_N")}
    allowed = inputs | {program.labels.get("Y")}
    unknown = sorted(set(values) - allowed)
    if unknown:
        raise ValueError(f"{program.name}: values for unknown ports {unknown}")
    missing = sorted(inputs - set(values))
    if missing:
        raise ValueError(f"{program.name}: no values for inputs {missing}")
    for port, value in values.items():
        if value not in (0, 1):
            raise ValueError(f"{program.name}: {port} is {value!r}, not 0 or 1")
    values = {port: int(value) for port, value in values.items()}

    # Follow the tail current up the tree
    branch = steer(program, "bot", ("bot.0", "bot.1"), values)
    side = steer(program, f"mid{branch}", (f"mid{branch}.0", f"mid{branch}.1"), values)
    pair = 2 * branch + side
    return steer(program, f"top{pair}", (f"top{pair}.neg", f"top{pair}.pos"), values)

