# ---------------------------------------------------------------------------
# liberty.py: Liberty library of the characterised cells
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from enfringe.cells.model import POWER_TABLES, TIMING_TABLES
from enfringe.kit import CORNERS


class LibertyError(Exception):
    pass


GENERATOR = "enfringe/write/liberty.py"
INDENT    = "  "

# Simple attributes copied from the kit header
COPIED = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "bus_naming_style",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
    "default_max_transition",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_output_pin_cap",
)

# The models hold ns, pF, nW and V, so the header must declare exactly these
UNITS = {
    "time_unit":          "1ns",
    "voltage_unit":       "1V",
    "leakage_power_unit": "1nW",
}
LOAD_UNIT = (1.0, "pf")

# pg_pin: pg_type, then the one attribute that ties it to the others
PG_PINS = (
    ("VGND", "primary_ground", "related_bias_pin",    "VNB"),
    ("VNB",  "pwell",          "physical_connection", "device_layer"),
    ("VPB",  "nwell",          "physical_connection", "device_layer"),
    ("VPWR", "primary_power",  "related_bias_pin",    "VPB"),
)
POWER_DOWN = "(!VPWR + VGND)"

# table kind: template group, name prefix, variable_1, variable_2
TEMPLATES = {
    "timing": ("lu_table_template",  "delay", "input_net_transition",  "total_output_net_capacitance"),
    "power":  ("power_lut_template", "power", "input_transition_time", "total_output_net_capacitance"),
}


# ---------------------------------------------------------------------------
# Statements
# ---------------------------------------------------------------------------

@dataclass
class Attribute:
    """name : value ;"""
    name: str
    value: str              # as written, quotes kept


@dataclass
class Complex:
    """name (args) ;"""
    name: str
    args: list


@dataclass
class Group:
    """name (args) { body }"""
    name: str
    args: list
    body: list


def quoted(text):
    return f'"{text}"'


def unquoted(text):
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


def number(value):
    """Eight significant digits, so that a value read back lies within 1e-7 of the model's."""
    # Seven digits would print 1.0000005 as 1.000001, an error of 5e-7.
    return f"{value:.8g}"


def numbers(values):
    return quoted(", ".join(number(value) for value in values))


def _find(body, kind, name):
    return [s for s in body if isinstance(s, kind) and s.name == name]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>   [ \t\r\f\n]+ | \\[ \t]*\r?\n )
    | (?P<comment> /\*.*?\*/ )
    | (?P<string>  "[^"\n]*" )
    | (?P<punct>   [(){}:;,] )
    | (?P<word>    [^\s(){}:;,"]+ )
""", re.S | re.X)


def _tokens(text, source):
    """(text, offset) of every word, string and punctuation mark."""
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}:{line}: unreadable Liberty near {text[position:position + 20]!r}")
        if match.lastgroup in ("string", "punct", "word"):
            tokens.append((match.group(), position))
        position = match.end()
    return tokens


class _Parser:

    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.tokens = _tokens(text, source)
        self.at = 0

    def fail(self, message):
        offset = self.tokens[self.at][1] if self.at < len(self.tokens) else len(self.text)
        line = self.text.count("\n", 0, offset) + 1
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.at][0] if self.at < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            self.fail(f"file ends where {expected or 'a statement'} was expected")
        if expected is not None and token != expected:
            self.fail(f"expected {expected!r}, found {token!r}")
        self.at += 1
        return token

    def arguments(self):
        self.take("(")
        args = []
        while self.peek() != ")":
            if args:
                self.take(",")
            args.append(self.take())
        self.take(")")
        return args

    def statements(self, open_to_end=False):
        """Statements up to the closing brace, or with open_to_end up to the end of the text too."""
        body = []
        while True:
            token = self.peek()
            if token is None and open_to_end:
                return body
            if token == "}":
                self.take()
                return body
            name = self.take()
            if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
                self.fail(f"expected an attribute or group name, found {name!r}")

            # simple attribute
            if self.peek() == ":":
                self.take()
                words = []
                while self.peek() not in (";", None, "}"):
                    words.append(self.take())
                self.take(";")
                if not words:
                    self.fail(f"{name} has no value")
                body.append(Attribute(name, " ".join(words)))
                continue

            # complex attribute or group
            args = self.arguments()
            if self.peek() == "{":
                self.take()
                body.append(Group(name, args, self.statements()))
            else:
                if self.peek() == ";":
                    self.take()
                body.append(Complex(name, args))

    def library(self):
        if self.peek() != "library":
            self.fail("the file does not open with a library group")
        self.take()
        args = self.arguments()
        self.take("{")
        if len(args) != 1:
            self.fail("the library group needs one name")
        return unquoted(args[0]), self.statements(open_to_end=True)


@dataclass
class Header:
    path: Path              # kit Liberty file
    library: str            # its library name
    statements: list        # copied statements, in writing order
    waveform: str           # driver_waveform_name of the header's driver waveform, "" without one

    def value(self, name):
        found = _find(self.statements, Attribute, name)
        if not found:
            raise LibertyError(f"{self.path}: {name} is not a copied attribute")
        return unquoted(found[0].value)

    def number(self, name):
        return float(self.value(name))

    def condition(self, name):
        """An attribute of the default operating_conditions group, as a number."""
        conditions = self.value("default_operating_conditions")
        for group in _find(self.statements, Group, "operating_conditions"):
            if unquoted(group.args[0]) == conditions:
                found = _find(group.body, Attribute, name)
                if found:
                    return float(unquoted(found[0].value))
        raise LibertyError(f"{self.path}: operating_conditions {conditions} has no {name}")


def read_header(path):
    """The copied library-level statements of a kit Liberty file, read before its first cell."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: kit Liberty file is missing")
    text = path.read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if first_cell:
        text = text[:first_cell.start()]
    library, body = _Parser(text, str(path)).library()

    def one(kind, name):
        found = _find(body, kind, name)
        if len(found) != 1:
            state = "lacks" if not found else f"holds {len(found)} of"
            raise LibertyError(f"{path}: the library header {state} {name}, which is copied")
        return found[0]

    attributes = {name: one(Attribute, name) for name in COPIED}
    load_unit = one(Complex, "capacitive_load_unit")

    # units
    for name, unit in UNITS.items():
        written = unquoted(attributes[name].value)
        if written.replace(" ", "").lower() != unit.lower():
            raise LibertyError(f"{path}: {name} is {written}, but the cell models are stored in {unit}")
    try:
        scale, unit = float(load_unit.args[0]), unquoted(load_unit.args[1]).lower()
    except (IndexError, ValueError):
        raise LibertyError(f"{path}: unreadable capacitive_load_unit {load_unit.args}") from None
    if (scale, unit) != LOAD_UNIT:
        raise LibertyError(f"{path}: capacitive_load_unit is {scale:g} {unit}, "
                           f"but the cell models are stored in 1 pf")

    # operating conditions
    conditions = _find(body, Group, "operating_conditions")
    default = unquoted(attributes["default_operating_conditions"].value)
    if default not in [unquoted(group.args[0]) for group in conditions if group.args]:
        raise LibertyError(f"{path}: default_operating_conditions {default} has no operating_conditions group")

    # voltage maps
    voltage_maps = _find(body, Complex, "voltage_map")
    mapped = {unquoted(entry.args[0]) for entry in voltage_maps if entry.args}
    missing = [name for name, *_ in PG_PINS if name not in mapped]
    if missing:
        raise LibertyError(f"{path}: no voltage_map for {', '.join(missing)}")

    # driver waveform
    waveforms, templates, names = _find(body, Group, "normalized_driver_waveform"), [], set()
    for waveform in waveforms:
        if len(waveform.args) != 1:
            raise LibertyError(f"{path}: normalized_driver_waveform needs one template name")
        template = [group for group in _find(body, Group, "lu_table_template")
                    if [unquoted(arg) for arg in group.args] == [unquoted(waveform.args[0])]]
        if not template:
            raise LibertyError(f"{path}: no lu_table_template {waveform.args[0]} "
                               f"for the normalized_driver_waveform")
        if template[0] not in templates:
            templates.append(template[0])
        names |= {unquoted(entry.value) for entry in _find(waveform.body, Attribute, "driver_waveform_name")}
    if len(names) > 1:
        raise LibertyError(f"{path}: several driver waveforms ({', '.join(sorted(names))}), "
                           f"so the one the cells were driven with is not known")

    # units ahead of the first value given in them
    units = [attributes[name] for name in COPIED if name.endswith("_unit")] + [load_unit]
    others = [attributes[name] for name in COPIED if not name.endswith("_unit")]
    statements = units + others + conditions + voltage_maps + templates + waveforms
    return Header(path, library, statements, names.pop() if names else "")


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def _shape(table):
    return len(table.index_1), len(table.index_2)


def _template_name(kind, shape):
    return f"{TEMPLATES[kind][1]}_{shape[0]}x{shape[1]}"


def _table(name, kind, table):
    return Group(name, [quoted(_template_name(kind, _shape(table)))], [
        Complex("index_1", [numbers(table.index_1)]),
        Complex("index_2", [numbers(table.index_2)]),
        Complex("values", [numbers(row) for row in table.values]),
    ])


def _templates(models):
    statements = []
    for kind, groups in (("timing", [g for m in models for g in m.timing]),
                         ("power",  [g for m in models for g in m.power])):
        group_name, _, variable_1, variable_2 = TEMPLATES[kind]
        shapes = sorted({_shape(table) for group in groups for table in group.tables.values()})
        for shape in shapes:
            statements.append(Group(group_name, [quoted(_template_name(kind, shape))], [
                Attribute("variable_1", variable_1),
                Attribute("variable_2", variable_2),
            ]))
    return statements


def _supplies():
    return [Attribute("related_power_pin", quoted("VPWR")), Attribute("related_ground_pin", quoted("VGND"))]


def _input_pin(pin):
    return Group("pin", [quoted(pin.name)], [
        Attribute("direction",        "input"),
        Attribute("capacitance",      number(pin.capacitance)),
        Attribute("rise_capacitance", number(pin.rise_capacitance)),
        Attribute("fall_capacitance", number(pin.fall_capacitance)),
        *_supplies(),
    ])


def _output_pin(model):
    pin = model.output
    body = [
        Attribute("direction",           "output"),
        Attribute("function",            quoted(pin.function)),
        Attribute("max_capacitance",     number(pin.max_capacitance)),
        Attribute("power_down_function", quoted(POWER_DOWN)),
        *_supplies(),
    ]

    for group in model.timing:
        timing = [
            Attribute("related_pin",  quoted(group.related_pin)),
            Attribute("timing_sense", group.timing_sense),
            Attribute("timing_type",  "combinational"),
        ]
        if group.when:
            timing += [Attribute("when", quoted(group.when)), Attribute("sdf_cond", quoted(group.when))]
        timing += [_table(name, "timing", group.tables[name]) for name in TIMING_TABLES]
        body.append(Group("timing", [], timing))

    for group in model.power:
        power = [Attribute("related_pin", quoted(group.related_pin))]
        if group.when:
            power.append(Attribute("when", quoted(group.when)))
        power += [_table(name, "power", group.tables[name]) for name in POWER_TABLES]
        body.append(Group("internal_power", [], power))
    return Group("pin", [quoted(pin.name)], body)


def _cell(model, waveform):
    model.check()
    body = [
        Attribute("area",               number(model.area)),
        Attribute("cell_leakage_power", number(model.cell_leakage_power)),
    ]
    if waveform:
        body += [Attribute("driver_waveform_rise", quoted(waveform)),
                 Attribute("driver_waveform_fall", quoted(waveform))]

    for when, value in model.leakage:
        leakage = [Attribute("value", number(value))]
        if when:
            leakage.append(Attribute("when", quoted(when)))
        body.append(Group("leakage_power", [], leakage))

    for name, pg_type, link, target in PG_PINS:
        body.append(Group("pg_pin", [quoted(name)], [
            Attribute("pg_type",      quoted(pg_type)),
            Attribute(link,           quoted(target)),
            Attribute("voltage_name", quoted(name)),
        ]))

    body += [_input_pin(pin) for pin in model.pins if pin.direction == "input"]
    body.append(_output_pin(model))
    return Group("cell", [quoted(model.name)], body)


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def _lines(statement, depth):
    indent = INDENT * depth
    if isinstance(statement, Complex):
        if statement.name == "values" and len(statement.args) > 1:
            rows = [f"{indent}{INDENT}{arg}," for arg in statement.args]
            rows[-1] = rows[-1][:-1]
            return [f"{indent}values( \\"] + [row + " \\" for row in rows[:-1]] + [rows[-1] + ");"]
        return [f"{indent}{statement.name}({', '.join(statement.args)});"]

    lines = [f"{indent}{statement.name} ({', '.join(statement.args)}) {{"]
    width = max((len(s.name) for s in statement.body if isinstance(s, Attribute)), default=0)
    for inner in statement.body:
        if isinstance(inner, Attribute):
            lines.append(f"{indent}{INDENT}{inner.name:<{width}} : {inner.value};")
        else:
            lines += _lines(inner, depth + 1)
    lines.append(f"{indent}}}")
    return lines


def library_text(models, header, name, command=""):
    """Liberty text of one corner's cell models under the kit header."""
    if not models:
        raise LibertyError(f"library {name}: no cell model to write")
    corners = sorted({model.corner for model in models})
    if len(corners) != 1:
        raise LibertyError(f"library {name}: models of several corners ({', '.join(corners)}) cannot share one file")
    corner = corners[0]
    if corner not in CORNERS:
        raise LibertyError(f"library {name}: no kit corner {corner!r} (known: {', '.join(CORNERS)})")
    conditions = header.value("default_operating_conditions")
    if CORNERS[corner][0] != conditions:
        raise LibertyError(f"library {name}: {corner} models under the {conditions} header of {header.path}")
    names = [model.name for model in models]
    twice = sorted({cell for cell in names if names.count(cell) > 1})
    if twice:
        raise LibertyError(f"library {name}: cell {', '.join(twice)} given twice")

    cells = [_cell(model, header.waveform) for model in models]
    library = Group("library", [quoted(name)], header.statements + _templates(models) + cells)

    lines = [
        f"/* Generated by {GENERATOR} from the project's own ngspice characterisation.",
        f"   Library header copied from the kit file {header.path}.",
    ]
    if command:
        lines.append(f"   Written by {command}")
    lines[-1] += " */"
    return "\n".join(lines + _lines(library, 0)) + "\n"


def write_library(models, header, path, name, command=""):
    """Write one corner's cell models as the Liberty library `name`; returns the path."""
    text = library_text(models, header, name, command)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_sample(model, header, path, name, command):
    """A library of one cell, naming the command that made it."""
    return write_library([model], header, path, name, command)
