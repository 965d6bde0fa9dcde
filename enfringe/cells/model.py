# ---------------------------------------------------------------------------
# model.py: characterised cell data, one JSON file per cell and corner
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path


class ModelError(Exception):
    pass


# Units of every value held here: ns, pF, pJ (internal energy), nW (leakage),
# the units of the kit Liberty header that the writer copies.
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES  = ("rise_power", "fall_power")
SENSES        = ("positive_unate", "negative_unate")


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

@dataclass
class Table:
    """Lookup table over input transition (index_1, ns) and output load (index_2, pF)."""
    index_1: list
    index_2: list
    values: list            # values[i][j] at index_1[i], index_2[j]

    def check(self, where):
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if len(index) < 2:
                raise ModelError(f"{where}: {name} needs two or more values")
            if any(not math.isfinite(v) for v in index) or any(b <= a for a, b in zip(index, index[1:])):
                raise ModelError(f"{where}: {name} must rise strictly: {index}")
        if len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise ModelError(f"{where}: values are not {len(self.index_1)} x {len(self.index_2)}")
        if any(not math.isfinite(v) for row in self.values for v in row):
            raise ModelError(f"{where}: a value is not finite")

    def interpolate(self, x1, x2):
        """Bilinear value at (x1, x2) inside the table, as a Liberty reader takes it."""
        i, u = _interval(self.index_1, x1, "index_1")
        j, v = _interval(self.index_2, x2, "index_2")
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
                + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


def _interval(index, x, name):
    """Interval number and fraction of x along an index; the last interval holds its end."""
    if not index[0] <= x <= index[-1]:
        raise ModelError(f"{x} lies outside {name} ({index[0]} to {index[-1]})")
    for number in range(len(index) - 1):
        if x <= index[number + 1]:
            return number, (x - index[number]) / (index[number + 1] - index[number])
    return len(index) - 2, 1.0


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str
    when: str = ""          # empty: every side state allowed, values of the slowest
    tables: dict = field(default_factory=dict)     # TIMING_TABLES name -> Table


@dataclass
class PowerGroup:
    related_pin: str
    when: str = ""
    tables: dict = field(default_factory=dict)     # POWER_TABLES name -> Table


@dataclass
class Pin:
    name: str
    direction: str                  # input or output
    rise_capacitance: float = 0.0   # pF, inputs
    fall_capacitance: float = 0.0
    function: str = ""              # outputs
    max_capacitance: float = 0.0    # pF, outputs: the largest load characterised

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)


@dataclass
class CellModel:
    name: str
    corner: str
    area: float                     # um2, from the kit LEF
    pins: list                      # Pin, inputs first in port order
    timing: list                    # TimingGroup, on the output pin
    power: list                     # PowerGroup, on the output pin
    leakage: list                   # [when, nW] for every input state
    grid: dict = field(default_factory=dict)   # related pin -> refinement record

    @property
    def cell_leakage_power(self):
        """Mean over the input states, each state taken as equally likely."""
        if not self.leakage:
            raise ModelError(f"{self.name} at {self.corner}: no leakage states")
        return sum(value for _, value in self.leakage) / len(self.leakage)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise ModelError(f"{self.name}: no pin {name}")

    @property
    def output(self):
        outputs = [pin for pin in self.pins if pin.direction == "output"]
        if len(outputs) != 1:
            raise ModelError(f"{self.name}: expected one output pin, found {len(outputs)}")
        return outputs[0]

    def check(self):
        where = f"{self.name} at {self.corner}"
        if self.area <= 0:
            raise ModelError(f"{where}: area {self.area} is not positive")
        for pin in self.pins:
            if pin.direction not in ("input", "output"):
                raise ModelError(f"{where}: pin {pin.name} has direction {pin.direction!r}")
            if pin.direction == "input" and (pin.rise_capacitance <= 0 or pin.fall_capacitance <= 0):
                raise ModelError(f"{where}: input {pin.name} has no positive capacitance")
        self.output
        for group in self.timing:
            if group.timing_sense not in SENSES:
                raise ModelError(f"{where}: {group.related_pin} has sense {group.timing_sense!r}")
            if sorted(group.tables) != sorted(TIMING_TABLES):
                raise ModelError(f"{where}: {group.related_pin} {group.when!r} lacks a timing table")
            for name, table in group.tables.items():
                table.check(f"{where} {group.related_pin} {group.when!r} {name}")
        for group in self.power:
            if sorted(group.tables) != sorted(POWER_TABLES):
                raise ModelError(f"{where}: {group.related_pin} lacks a power table")
            for name, table in group.tables.items():
                table.check(f"{where} {group.related_pin} {name}")
        inputs = [pin.name for pin in self.pins if pin.direction == "input"]
        for name in inputs:
            if not any(group.related_pin == name for group in self.timing):
                raise ModelError(f"{where}: no timing group from input {name}")
            if sum(group.related_pin == name and not group.when for group in self.power) != 1:
                raise ModelError(f"{where}: input {name} needs one unconditioned internal power group")
        strays = {group.related_pin for group in self.timing + self.power} - set(inputs)
        if strays:
            raise ModelError(f"{where}: groups related to {', '.join(sorted(strays))}, which is no input")
        states = [when for when, _ in self.leakage]
        if len(states) != 2 ** len(inputs) or len(set(states)) != len(states):
            raise ModelError(f"{where}: leakage holds {len(states)} states, not each of the {2 ** len(inputs)} once")
        for when, value in self.leakage:
            if not math.isfinite(value):
                raise ModelError(f"{where}: leakage at {when} is not finite")


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def _table(data):
    return Table([float(v) for v in data["index_1"]], [float(v) for v in data["index_2"]],
                 [[float(v) for v in row] for row in data["values"]])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no characterised cell file")
    try:
        data = json.loads(path.read_text())
        model = CellModel(
            name=data["name"], corner=data["corner"], area=float(data["area"]),
            pins=[Pin(**pin) for pin in data["pins"]],
            timing=[TimingGroup(g["related_pin"], g["timing_sense"], g["when"],
                                {k: _table(t) for k, t in g["tables"].items()}) for g in data["timing"]],
            power=[PowerGroup(g["related_pin"], g["when"],
                              {k: _table(t) for k, t in g["tables"].items()}) for g in data["power"]],
            leakage=[(when, float(value)) for when, value in data["leakage"]],
            grid=data.get("grid", {}))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: unreadable cell file ({error})") from None
    model.check()
    return model


def write(model, path):
    model.check()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(model), indent=1) + "\n")
    return path
