# ---------------------------------------------------------------------------
# cells.py: driver and receiver cells, their functions and arcs
# ---------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from enfringe.kit import CELL_LIBRARY


class CellError(Exception):
    pass


# the combinational drivers and receivers; ebufn_2 has its own work item
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_2",
         "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__nor3_1")

SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")


# ---------------------------------------------------------------------------
# Liberty boolean functions
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    out = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("constant", int(constant)))
        elif symbol and not symbol.isspace():
            out.append(("symbol", symbol))
    return out


class _Parser:
    """Liberty function grammar: ! and ' invert, & * or juxtaposition AND, | + OR, ^ XOR."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, why):
        raise CellError(f"function {self.text!r}: {why}")

    def parse(self):
        tree = self.either()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
                tree = ("and", tree, self.unary())
            elif kind in ("name", "constant") or (kind, value) in (("symbol", "("), ("symbol", "!")):
                tree = ("and", tree, self.unary())
            else:
                return tree

    def unary(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.atom()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("symbol", "("):
            tree = self.either()
            if self.take() != ("symbol", ")"):
                self.fail("unbalanced parenthesis")
            return tree
        self.fail("expression ends early" if kind is None else f"unexpected {value!r}")


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise CellError(f"function names pin {tree[1]} that has no level")
        return levels[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass(frozen=True)
class Function:
    text: str

    def __post_init__(self):
        object.__setattr__(self, "_tree", _Parser(self.text).parse())

    def __call__(self, levels):
        return _evaluate(self._tree, levels)


# ---------------------------------------------------------------------------
# Cells and arcs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    levels: tuple           # ((pin, 0 or 1), ...) of the other inputs, in port order
    sense: str              # positive_unate or negative_unate

    @property
    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)

    @property
    def label(self):
        return self.when or "always"


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    states: tuple           # SideState, every state in which the pin alone sets the output

    @property
    def name(self):
        return f"{self.cell.removeprefix(CELL_LIBRARY + '__')}_{self.pin}"

    def senses(self):
        return tuple(dict.fromkeys(state.sense for state in self.states))


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple            # subcircuit port order of the kit netlist
    inputs: tuple
    output: str
    function: Function
    area: float             # um2

    def states(self):
        """Every input vector as {pin: level}, first input most significant."""
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def arcs(self):
        arcs = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = self.function({**side, pin: 0})
                high = self.function({**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    states.append(SideState(tuple(side.items()), sense))
            if not states:
                raise CellError(f"{self.name}: input {pin} never sets {self.output}")
            arcs.append(Arc(self.name, pin, self.output, tuple(states)))
        return arcs


def state_when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


# ---------------------------------------------------------------------------
# Kit views
# ---------------------------------------------------------------------------

def subckt_ports(subckt_text, name):
    first = subckt_text.strip().splitlines()[0].split()
    if len(first) < 3 or first[0].lower() != ".subckt" or first[1] != name:
        raise CellError(f"{name}: no .subckt line in the kit netlist")
    return tuple(first[2:])


def lef_area(lef_path, name):
    text = Path(lef_path).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                      text, re.M | re.S)
    if not match:
        raise CellError(f"{lef_path}: no SIZE of macro {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def liberty_cell_block(text, name, source):
    """Text of one cell group of a Liberty file, braces balanced."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text, re.M)
    if not match:
        raise CellError(f"{source}: no cell {name}")
    depth, position = 1, match.end()
    while depth and position < len(text):
        character = text[position]
        depth += character == "{"
        depth -= character == "}"
        position += 1
    if depth:
        raise CellError(f"{source}: cell {name} is not closed")
    return text[match.start():position]


def liberty_output(block, source):
    """Name and function of the one output pin of a cell group."""
    found = []
    for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*{', block):
        body = block[pin.end():pin.end() + _group_end(block[pin.end():])]
        head = re.sub(r"\b\w+\s*\([^)]*\)\s*{.*", "", body, flags=re.S)
        if re.search(r'direction\s*:\s*"?output"?', head):
            function = re.search(r'function\s*:\s*"([^"]+)"', head)
            if not function:
                raise CellError(f"{source}: output {pin.group(1)} has no function")
            found.append((pin.group(1), function.group(1)))
    if len(found) != 1:
        raise CellError(f"{source}: expected one output pin with a function, found {len(found)}")
    return found[0]


def liberty_grid(block, pin, source):
    """index_1 and index_2 of the first delay table whose related_pin is `pin`."""
    for timing in re.finditer(r"timing\s*\(\s*\)\s*{", block):
        body = block[timing.end():timing.end() + 20000]
        end = _group_end(body)
        body = body[:end]
        related = re.search(r'related_pin\s*:\s*"([^"]+)"', body)
        if not related or related.group(1) != pin:
            continue
        table = re.search(r'cell_rise\s*\([^)]*\)\s*{\s*index_1\s*\(\s*"([^"]+)"\s*\)\s*;'
                          r'\s*index_2\s*\(\s*"([^"]+)"\s*\)', body)
        if not table:
            raise CellError(f"{source}: the timing group of {pin} has no cell_rise index")
        return _numbers(table.group(1), source), _numbers(table.group(2), source)
    raise CellError(f"{source}: no timing group related to {pin}")


def _group_end(body):
    depth = 1
    for position, character in enumerate(body):
        depth += character == "{"
        depth -= character == "}"
        if depth == 0:
            return position
    raise CellError("a timing group is not closed")


def _numbers(text, source):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise CellError(f"{source}: unreadable index {text!r}") from None


def load_cell(kit, name, liberty_text, liberty_source):
    """A cell's ports from the kit netlist, its area from the kit LEF and its
    function from the kit Liberty; the function is checked later in ngspice."""
    ports = subckt_ports(kit.cell_subckt(name), name)
    signals = [port for port in ports if port not in SUPPLY_PORTS]
    missing = [port for port in SUPPLY_PORTS if port not in ports]
    if missing or len(signals) < 2:
        raise CellError(f"{name}: ports {ports} lack supplies or signals")
    block = liberty_cell_block(liberty_text, name, liberty_source)
    output, text = liberty_output(block, liberty_source)
    if output not in signals:
        raise CellError(f"{liberty_source}: output {output} of {name} is not a port of the kit netlist")
    function = Function(text)
    lef = Path(kit.root) / "libs.ref" / CELL_LIBRARY / "lef" / f"{CELL_LIBRARY}.lef"
    inputs = tuple(port for port in signals if port != output)
    return Cell(name, ports, inputs, output, function, lef_area(lef, name))
