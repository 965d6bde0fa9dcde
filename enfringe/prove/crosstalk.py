# ---------------------------------------------------------------------------
# crosstalk.py: victim-quiet glitch bound, reduced ladder against the reference
# ---------------------------------------------------------------------------

import itertools
import math
import re
import shutil
import string
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from enfringe import jobs
from enfringe.cells import cells as cells_module
from enfringe.prove import ladders, paper, reference
from enfringe.prove import stage as stage_module
from enfringe.prove.replay import printed
from enfringe.rc import models
from enfringe.rc.extract import LineTable
from enfringe.rc.structures import Family, Structure
from enfringe.write import ladder, matrix

TEMPLATE = Path(__file__).with_name("crosstalk.sp")
DECK = "crosstalk.sp"
NETWORK = "network.sp"
LOG = "crosstalk.log"

# ---------------------------------------------------------------------------
# Buses and rows
# ---------------------------------------------------------------------------

LENGTH = 1000.0                 # um, the Magic and solver buses
MAGIC_BUSES = (("met2_over_met1", 5, "every"), ("met3_over_sub", 7, "middle"))
MAGIC_CORNERS = ("tt", "ss", "ff")
SOLVER_BUS = ("li1_over_sub", 7, "middle")
SOLVER_CORNERS = ("tt",)
PAPER_VICTIM = 3                # the paper's line 4
ROWS = ("magic", "solver", "paper")
FIGURE_ROW = {"magic": "xtalk_glitch", "solver": "xtalk_solver_glitch", "paper": "xtalk_paper_glitch"}

# victim held low while its aggressors rise, held high while they fall
DIRECTIONS = ("rise", "fall")
HELD = {"rise": "low", "fall": "high"}

AGGRESSOR = "sky130_fd_sc_hd__buf_8"
HOLDER = "sky130_fd_sc_hd__inv_1"
RECEIVER = "sky130_fd_sc_hd__inv_1"
RECEIVER_LOAD = 5e-15           # F, on each receiver's output, as in the stages

# the bound of a case: |reduced - reference| / max(FLOOR, SHARE x reference), at most 1
FLOOR_V = 0.020
SHARE = 0.05
LIMIT = 1.0

# linear drivers: a transition table's slope over the load, at the stage input slew,
# between the two table loads around the line's load; an RC step takes ln 4 x RC from
# 20% to 80%. The source ramp takes the table's transition at zero load.
INPUT_SLEW_NS = stage_module.INPUT_SLEW
RC_20_80 = math.log(4.0)

# cell switches: the driver in use joins its line through ON_OHM, the other through OFF_OHM
ON_OHM = 1e-3
OFF_OHM = 1e12

# window: START, the slowest source ramp, then this many of the slowest line's time
# constant (its largest driver resistance plus its own, times its total capacitance)
START = 50e-12
WINDOW_CONSTANTS = 3.0
LINEAR_STEPS = 500              # steps of a linear window
CELL_STEPS = 250                # steps of a cell window

# the glitch must have passed its peak when the window ends: the end's excursion may be
# at most this share of the peak, or END_FLOOR_V, whichever is larger
END_SHARE = 0.5
END_FLOOR_V = 1e-3

CROSSTALK = Path("crosstalk")
REFERENCES = "references.csv"
RESULTS = "results.csv"
DRIVERS = "drivers.csv"
SWEEP = "sweep.csv"
PICKS = "picks.csv"

RESULT = re.compile(r"^(c\d+_[a-z]+) = (\S*)[ \t]*$", re.M)

MEASURES = ("high", "low", "end")


class CrosstalkError(Exception):
    pass


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclass(frozen=True, order=True)
class Case:
    """The victim held quiet while the aggressors switch in one direction; the other
    lines are held at the victim's level."""
    victim: int
    direction: str
    aggressors: tuple

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise CrosstalkError(f"direction {self.direction!r} is not rise or fall")
        if not self.aggressors:
            raise CrosstalkError(f"victim {self.victim}: no aggressor switches")
        if self.victim in self.aggressors:
            raise CrosstalkError(f"victim {self.victim} is also an aggressor")
        if list(self.aggressors) != sorted(set(self.aggressors)):
            raise CrosstalkError(f"aggressors {self.aggressors} are not distinct and in order")

    @property
    def label(self):
        return f"v{self.victim}_{self.direction}_" + "".join(str(line) for line in self.aggressors)

    @property
    def held(self):
        return HELD[self.direction]

    @classmethod
    def of(cls, victim, direction, label):
        """The case of a victim, direction and aggressor list such as '013'."""
        return cls(int(victim), direction, tuple(int(character) for character in str(label)))


def combinations(count, victim):
    """Every non-empty subset of the other lines, smallest first."""
    if not 0 <= victim < count:
        raise CrosstalkError(f"victim {victim} is not a line of {count}")
    if count > 10:
        raise CrosstalkError(f"{count} lines: a case names its aggressors by one digit each")
    others = [line for line in range(count) if line != victim]
    return [subset for size in range(1, len(others) + 1) for subset in itertools.combinations(others, size)]


def cases(count, victims):
    """Every case of the victims, both directions: 2^(N-1) - 1 each."""
    return [Case(victim, direction, subset) for victim in victims for direction in DIRECTIONS
            for subset in combinations(count, victim)]


def every_other(count, victim):
    return tuple(line for line in range(count) if line != victim)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def case_ratio(reduced, reference_v):
    """|reduced - reference| / max(20 mV, 5% of the reference); glitches in V."""
    for name, value in (("reduced", reduced), ("reference", reference_v)):
        if value is None or not math.isfinite(value) or value < 0:
            raise CrosstalkError(f"{name} glitch {value!r} is not a number of 0 V or more")
    return abs(reduced - reference_v) / max(FLOOR_V, SHARE * reference_v)


def worst(frame, column="ratio"):
    """Row of the largest value of a column; the first of equals in the case order."""
    if frame.empty:
        raise CrosstalkError("no crosstalk case to judge")
    values = frame[column]
    if values.isna().any():
        raise CrosstalkError(f"a crosstalk {column} is not a number")
    ordered = frame.sort_values(["victim", "direction", "aggressors"], kind="stable")
    return ordered.loc[ordered[column].idxmax()]


@dataclass(frozen=True)
class Pick:
    victim: int
    direction: str
    aggressors: str             # digits of the worst combination
    glitch: float               # V
    all_glitch: float           # V, every other line switching, same victim and direction
    all_is_worst: bool


def pick(frame, count):
    """Worst victim and combination of a bus's cases (columns victim, direction,
    aggressors, glitch): the largest glitch, and whether every other line switching
    together gives it. Ties go to the first case in victim, direction, aggressor order."""
    top = worst(frame, "glitch")
    victim, direction = int(top["victim"]), top["direction"]
    everyone = "".join(str(line) for line in every_other(count, victim))
    same = frame[(frame["victim"] == victim) & (frame["direction"] == direction) &
                 (frame["aggressors"].astype(str) == everyone)]
    if len(same) != 1:
        raise CrosstalkError(f"victim {victim} {direction}: {len(same)} cases with every other line switching")
    all_glitch = float(same["glitch"].iloc[0])
    return Pick(victim, direction, str(top["aggressors"]), float(top["glitch"]), all_glitch,
                all_glitch >= float(top["glitch"]))


# ---------------------------------------------------------------------------
# Linear drivers from the Liberty
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LinearDriver:
    r_ohm: float
    ramp_s: float               # full-swing time of the source ramp


def _table(block, pin, name, source):
    """index_1, index_2 and rows of one table of the unconditional timing group of a pin."""
    found = []
    for timing in re.finditer(r"timing\s*\(\s*\)\s*{", block):
        depth, end = 1, timing.end()
        while depth and end < len(block):
            depth += block[end] == "{"
            depth -= block[end] == "}"
            end += 1
        body = block[timing.end():end]
        related = re.search(r'related_pin\s*:\s*"([^"]+)"', body)
        if related and related.group(1) == pin and not re.search(r"\bwhen\s*:", body):
            found.append(body)
    if len(found) != 1:
        raise CrosstalkError(f"{source}: {len(found)} unconditional timing groups of pin {pin}, not one")
    table = re.search(rf"\b{name}\s*\(\s*\"?(\w+)\"?\s*\)\s*{{(.*?)}}", found[0], re.S)
    if not table:
        raise CrosstalkError(f"{source}: pin {pin} has no {name} table")
    body = table.group(2)
    try:
        index_1 = [float(v) for v in re.search(r'index_1\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        index_2 = [float(v) for v in re.search(r'index_2\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        rows = [[float(v) for v in row.split(",")]
                for row in re.findall(r'"([^"]+)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))]
    except (AttributeError, ValueError):
        raise CrosstalkError(f"{source}: unreadable {name} table of pin {pin}") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CrosstalkError(f"{source}: the {name} table of pin {pin} is not {len(index_1)} x {len(index_2)}")
    return table.group(1), index_1, index_2, rows


def _template_axes(text, template, source):
    group = re.search(rf'lu_table_template\s*\(\s*"?{re.escape(template)}"?\s*\)\s*{{(.*?)}}', text, re.S)
    if not group:
        raise CrosstalkError(f"{source}: no lu_table_template {template}")
    axes = re.findall(r"variable_([12])\s*:\s*\"?(\w+)\"?\s*;", group.group(1))
    return dict(axes)


def linear_driver(text, cell, pin, edge, load_pf, source, slew_ns=INPUT_SLEW_NS, slew_span=0.6):
    """The linear driver of a cell's output edge at a load (pF): the output transition
    table at the input slew, its slope between the two table loads around the load
    over ln 4 as the resistance, and its value at zero load over the thresholds' span
    as the source's full ramp."""
    block = cells_module.liberty_cell_block(text, cell, source)
    template, slews, loads, rows = _table(block, pin, f"{edge}_transition", source)
    axes = _template_axes(text, template, source)
    if axes != {"1": "input_net_transition", "2": "total_output_net_capacitance"}:
        raise CrosstalkError(f"{source}: template {template} has axes {axes}, not input slew then load")
    if len(slews) < 2 or len(loads) < 2:
        raise CrosstalkError(f"{source}: the {edge}_transition table of {cell} needs two slews and two loads")
    if not slews[0] <= slew_ns <= slews[-1]:
        raise CrosstalkError(f"{source}: input slew {slew_ns} ns is outside {cell}'s table")
    if not (math.isfinite(load_pf) and load_pf > 0):
        raise CrosstalkError(f"load {load_pf} pF is not a positive number")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew_ns)
    share = (slew_ns - slews[i]) / (slews[i + 1] - slews[i])
    row = [a + share * (b - a) for a, b in zip(rows[i], rows[i + 1])]
    j = max([k for k in range(len(loads) - 1) if loads[k] <= load_pf], default=0)
    slope = (row[j + 1] - row[j]) / (loads[j + 1] - loads[j])         # ns/pF, kohm x ln 4
    intercept = row[j] - slope * loads[j]                               # ns
    if slope <= 0 or intercept <= 0:
        raise CrosstalkError(f"{source}: {cell} {edge}_transition near {load_pf:.4g} pF gives slope {slope:.4g} "
                             f"ns/pF and zero-load transition {intercept:.4g} ns; a linear driver needs both "
                             "above zero")
    return LinearDriver(1e3 * slope / RC_20_80, 1e-9 * intercept / slew_span)


def pin_capacitance(text, cell, pin, source):
    """A cell's input pin capacitance (pF)."""
    block = cells_module.liberty_cell_block(text, cell, source)
    found = re.search(rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*{{[^{{}}]*?\bcapacitance\s*:\s*([-+0-9.eE]+)\s*;',
                      block, re.S)
    if not found:
        raise CrosstalkError(f"{source}: {cell} pin {pin} states no capacitance")
    return float(found.group(1))


@dataclass
class Drivers:
    """Each line's driver: an aggressor for each output edge, a holder for each held
    level, and the lines at rest held by their aggressor's driver."""
    supply: float                       # V
    aggressor: dict                     # edge -> [LinearDriver] per line
    holder: dict                        # held level -> [LinearDriver] per line
    receiver_f: float                   # fF at each far end
    source: str

    def at_rest(self, held, line):
        """An aggressor that does not switch holds its line at the victim's level: its
        falling driver holds it low, its rising one high."""
        return self.aggressor["fall" if held == "low" else "rise"][line]

    def largest_ohm(self, line):
        return max(d[line].r_ohm for group in (self.aggressor, self.holder) for d in group.values())

    def longest_ramp(self):
        return max(d.ramp_s for group in (self.aggressor, self.holder) for side in group.values() for d in side)


def liberty_of(build, corner, cell):
    """The corner's written Liberty, or for a cell left out of it, the library of every
    characterised cell that the same writer puts in build/lib_all."""
    for folder in ("lib", "lib_all"):
        found = sorted((Path(build) / folder / corner).glob("*.lib"))
        if len(found) != 1:
            raise CrosstalkError(f"{Path(build) / folder / corner}: {len(found)} Liberty files, not one")
        text = found[0].read_text()
        if re.search(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', text, re.M):
            return found[0], text
    raise CrosstalkError(f"{cell} is in neither written Liberty of {corner}")


def cell_drivers(build, corner, supply, loads_ff):
    """Linear drivers of buf_8 aggressors and inv_1 holders at each line's load (its
    total capacitance and a receiver pin, fF)."""
    receiver_path, receiver_text = liberty_of(build, corner, RECEIVER)
    pin_f = 1e3 * pin_capacitance(receiver_text, RECEIVER, "A", receiver_path)
    sources = {}
    aggressor, holder = {}, {}
    for cell, pin, store, keys in ((AGGRESSOR, "A", aggressor, {"rise": "rise", "fall": "fall"}),
                                   (HOLDER, "A", holder, {"low": "fall", "high": "rise"})):
        path, text = liberty_of(build, corner, cell)
        sources[cell] = path
        for key, edge in keys.items():
            store[key] = [linear_driver(text, cell, pin, edge, 1e-3 * (load + pin_f), path) for load in loads_ff]
    source = "; ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')} from {path}" for cell, path in sources.items())
    return Drivers(supply, aggressor, holder, pin_f, source)


def paper_drivers(count):
    """The crosstalk paper's Section III drivers: every line through R_p from an ideal ramp."""
    one = [LinearDriver(paper.SOURCE_OHM, paper.EDGE_S)] * count
    return Drivers(paper.SUPPLY_V, {"rise": one, "fall": one}, {"low": one, "high": one}, 0.0,
                   "the crosstalk paper's Section III: 5 V through R_p = 1 kohm, 0.01 ns edges")


def drivers_table(drivers):
    rows = []
    for kind, group in (("aggressor", drivers.aggressor), ("holder", drivers.holder)):
        for side, line_drivers in group.items():
            for line, driver in enumerate(line_drivers):
                rows.append({"kind": kind, "side": side, "line": line, "r_ohm": driver.r_ohm,
                             "ramp_s": driver.ramp_s})
    return rows


def drivers_from_table(frame, supply, receiver_f, source, count):
    """Drivers of one bus back from drivers.csv rows."""
    groups = {"aggressor": {}, "holder": {}}
    for (kind, side), rows in frame.groupby(["kind", "side"]):
        rows = rows.sort_values("line")
        if list(rows["line"]) != list(range(count)):
            raise CrosstalkError(f"drivers of {kind} {side}: lines {list(rows['line'])}, not 0 to {count - 1}")
        groups[kind][side] = [LinearDriver(float(r), float(t)) for r, t in zip(rows["r_ohm"], rows["ramp_s"])]
    if set(groups["aggressor"]) != set(DIRECTIONS) or set(groups["holder"]) != {"low", "high"}:
        raise CrosstalkError(f"drivers table holds {sorted(groups['aggressor'])} aggressors and "
                             f"{sorted(groups['holder'])} holders")
    return Drivers(supply, groups["aggressor"], groups["holder"], receiver_f, source)


# ---------------------------------------------------------------------------
# Buses
# ---------------------------------------------------------------------------

@dataclass
class Bus:
    row: str                    # magic, solver or paper
    name: str                   # family and line count, or paper
    corner: str                 # extraction corner, or none
    victims: tuple
    values: object              # reference.BusValues
    k_ref: int
    cells: object = None        # Cells of a corner, or None for the paper's ideal drivers

    @property
    def key(self):
        return f"{self.corner}_{self.name}"

    @property
    def count(self):
        return self.values.count


@dataclass(frozen=True)
class Cells:
    models: Path                # corner header
    subckts: Path               # indented cell subcircuits of the stage work
    temp: float
    ports: dict                 # cell -> ports
    supply: float
    ramp_s: float               # full input ramp of the aggressor cells


def structure_of(kit, family, count):
    parsed = Family.parse(family)
    layer = kit.layer(parsed.layer)
    return Structure(parsed, layer.min_width, layer.min_spacing, count, LENGTH)


def _victims(count, which):
    return tuple(range(count)) if which == "every" else (count // 2,)


def _k_ref(references, key, row):
    found = references[(references["key"] == key)]
    if found.empty:
        raise CrosstalkError(f"no reference of {key} in the {row} replay row; make run's ladder stage converges it")
    values = set(int(v) for v in found["k_ref"])
    if len(values) != 1:
        raise CrosstalkError(f"{key}: K_ref {sorted(values)} differ between its cases")
    return values.pop()


def cells_of(kit, build, corner):
    """The corner's header, the indented cell subcircuits that the stage timing wrote, and
    the stage input ramp of its Liberty."""
    library = stage_module.read_library(kit, build, corner)
    subckts = stage_module.subckts_file(build, corner)
    if not subckts.is_file():
        raise CrosstalkError(f"{subckts}: missing; make run's stage timing writes the indented cell subcircuits")
    point = kit.corner(corner)
    pwl = stage_module.input_pwl(library, point.vdd, "rise")
    return Cells((Path(build) / "cells" / corner / "models.spice").resolve(), Path(subckts).resolve(), point.temp,
                 stage_module.cell_ports(subckts), point.vdd, pwl[-1][0])


def buses(kit, build, rows=ROWS, corners=None, root="."):
    """Every bus of the rows, with its reference values and K_ref from make run's ladder stage."""
    build = Path(build)
    out = []
    if "magic" in rows:
        table = LineTable.read(build / ladders.REPLAY / "magic_lines.csv")
        references = ladders.read_references(build, "ladder")
        for corner in ladders._chosen(MAGIC_CORNERS, corners, "crosstalk"):
            cells = cells_of(kit, build, corner)
            for family, count, which in MAGIC_BUSES:
                structure = structure_of(kit, family, count)
                values = reference.magic_values(table.frame, structure, corner,
                                                ladders.sheet_ohm(kit, structure, corner))
                out.append(Bus("magic", f"{family}_n{count}", corner, _victims(count, which), values,
                               _k_ref(references, f"{corner}/{structure.name}", "ladder"), cells))
    if "solver" in rows:
        references = ladders.read_references(build, "solver")
        family, count, which = SOLVER_BUS
        for corner in ladders._chosen(SOLVER_CORNERS, corners, "crosstalk solver"):
            structure = structure_of(kit, family, count)
            path = build / "solver" / corner / "per_length.csv"
            if not path.is_file():
                raise CrosstalkError(f"{path}: missing; make run's rc stage solves {family}")
            values = reference.solver_values(pd.read_csv(path), structure, corner,
                                              ladders.sheet_ohm(kit, structure, corner))
            out.append(Bus("solver", f"{family}_n{count}", corner, _victims(count, which), values,
                           _k_ref(references, f"{corner}/{structure.name}", "solver"), cells_of(kit, build, corner)))
    if "paper" in rows:
        references = ladders.read_references(build, "paper")
        values = reference.paper_values(Path(root) / ladders.PAPER_TEXT)
        out.append(Bus("paper", "paper", "none", (PAPER_VICTIM,), values, _k_ref(references, "paper", "paper")))
    return out


def reduced_ladder(kit, build, bus, distance=None, root="."):
    """The ladder that the SPEF carries: the written model's values, section_count(L)
    sections, couplings to the neighbour distance (N - 1 unless stated; the paper's 2)."""
    if bus.row == "paper":
        read = matrix.read(Path(root) / ladders.PAPER_MATRIX)
        return ladder.from_matrix(read, paper.LENGTH_UM, ladders.paper_r_per_um(),
                                  ladders.PAPER_DISTANCE if distance is None else distance)
    family, count = bus.name.rsplit("_n", 1)
    structure = structure_of(kit, family, int(count))
    extractor = "magic" if bus.row == "magic" else "solver"
    written = models.load(build, bus.corner, extractor)
    if family not in written:
        raise CrosstalkError(f"the {extractor} model at {bus.corner} has no family {family}")
    r_per_um = None if bus.row == "magic" else ladders.sheet_ohm(kit, structure, bus.corner) / structure.width
    return ladder.from_model(written[family], structure, distance=bus.count - 1 if distance is None else distance,
                             r_per_um=r_per_um)


def bus_drivers(build, bus):
    if bus.row == "paper":
        return paper_drivers(bus.count)
    return cell_drivers(build, bus.corner, bus.cells.supply, bus.values.totals())


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    stop: float                 # s
    step: float                 # s


def window(bus, drivers, kind):
    """START, the slowest ramp, then WINDOW_CONSTANTS of the slowest line's time constant."""
    values = bus.values
    totals = values.totals()
    tau = max((drivers.largest_ohm(line) + values.resistance[line]) * (totals[line] + drivers.receiver_f) * 1e-15
              for line in range(values.count))
    ramp = max(drivers.longest_ramp(), bus.cells.ramp_s if kind == "cells" else 0.0)
    stop = START + ramp + WINDOW_CONSTANTS * tau
    return Window(stop, stop / (LINEAR_STEPS if kind == "linear" else CELL_STEPS))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

class _Deck(string.Template):
    delimiter = "@"


def _pwl(first, last, ramp):
    return f"0 {first:.9g} {START:.9g} {first:.9g} {START + ramp:.9g} {last:.9g}"


def _levels(case, supply, line):
    """Start and end level of one line's node in a case."""
    held = 0.0 if case.held == "low" else supply
    if line in case.aggressors:
        return (0.0, supply) if case.direction == "rise" else (supply, 0.0)
    return held, held


def linear_case(number, case, drivers, window_):
    out = [f"* case {number}: {case.label}"]
    for line in range(len(drivers.aggressor["rise"])):
        first, last = _levels(case, drivers.supply, line)
        if line == case.victim:
            driver = drivers.holder[case.held][line]
        elif line in case.aggressors:
            driver = drivers.aggressor[case.direction][line]
        else:
            driver = drivers.at_rest(case.held, line)
        out.append(f"alter @vsrc{line}[pwl] = [ {_pwl(first, last, driver.ramp_s)} ]")
        out.append(f"alter rdrv{line} = {driver.r_ohm:.9g}")
    return out + _measure(number, case, window_)


def cell_case(number, case, cells, count, window_):
    """buf_8 (positive unate) drives an aggressor from its input; inv_1 holds the victim
    from the opposite input level; a line at rest is held by its buf_8."""
    out = [f"* case {number}: {case.label}"]
    for line in range(count):
        first, last = _levels(case, cells.supply, line)
        victim = line == case.victim
        hold = cells.supply - first
        out.append(f"alter @va{line}[pwl] = [ {_pwl(first, last, cells.ramp_s)} ]")
        out.append(f"alter @vb{line}[pwl] = [ {_pwl(hold, hold, cells.ramp_s)} ]")
        out.append(f"alter ragg{line} = {OFF_OHM if victim else ON_OHM:.9g}")
        out.append(f"alter rhold{line} = {ON_OHM if victim else OFF_OHM:.9g}")
    return out + _measure(number, case, window_)


def _measure(number, case, window_):
    far = f"far{case.victim}"
    prefix = f"c{number}"
    return [f"tran {window_.step:.6g} {window_.stop:.6g} 0 {window_.step:.6g}",
            f"meas tran {prefix}_high max v({far})",
            f"meas tran {prefix}_low min v({far})",
            f"let {prefix}_end = v({far})[length(v({far})) - 1]",
            f'echo "{prefix}_high = $&{prefix}_high"',
            f'echo "{prefix}_low = $&{prefix}_low"',
            f'echo "{prefix}_end = $&{prefix}_end"',
            "destroy all"]


def _cell_line(instance, cell, ports, signals):
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    if cell not in ports:
        raise CrosstalkError(f"no subcircuit {cell} in the cell file")
    nodes = [signals.get(port) or supplies.get(port) for port in ports[cell]]
    if None in nodes:
        raise CrosstalkError(f"{cell}: port {ports[cell][nodes.index(None)]} has no connection")
    return f"{instance} {' '.join(nodes)} {cell}"


def _output(cell, ports):
    return next(port for port in ports[cell] if port in ("X", "Y"))


def write_deck(folder, network, count, listed, drivers, window_, title, cells=None, *, start):
    """One ngspice process over the listed cases of one bus and network. With cells, the
    lines are driven by buf_8 and inv_1 and read by inv_1; otherwise by linear drivers."""
    if not listed:
        raise CrosstalkError(f"{folder}: no case to run")
    if not re.search(r"^\.subckt network ", network, re.M | re.I):
        raise CrosstalkError(f"{folder}: the network text defines no subcircuit named network")
    lines = []
    if cells is None:
        header = ""
        for line in range(count):
            lines.append(f"Vsrc{line} src{line} 0 PWL({_pwl(0.0, 0.0, drivers.aggressor['rise'][line].ramp_s)})")
            lines.append(f"Rdrv{line} src{line} near{line} {drivers.aggressor['rise'][line].r_ohm:.9g}")
            if drivers.receiver_f > 0:
                lines.append(f"Crecv{line} far{line} 0 {drivers.receiver_f:.9g}f")
        control = []
        for number, case in enumerate(listed):
            control += linear_case(number, case, drivers, window_) + [""]
    else:
        header = "\n".join([f'.include "{cells.models}"', f'.include "{cells.subckts}"', f".temp {cells.temp:g}"])
        ports = cells.ports
        lines += [f"Vvpwr vpwr 0 {cells.supply:.9g}", "Vvgnd vgnd 0 0"]
        for line in range(count):
            lines += [f"Va{line} a{line} 0 PWL({_pwl(0.0, 0.0, cells.ramp_s)})",
                      f"Vb{line} b{line} 0 PWL({_pwl(0.0, 0.0, cells.ramp_s)})",
                      _cell_line(f"Xagg{line}", AGGRESSOR, ports,
                                 {"A": f"a{line}", _output(AGGRESSOR, ports): f"d{line}"}),
                      _cell_line(f"Xhold{line}", HOLDER, ports,
                                 {"A": f"b{line}", _output(HOLDER, ports): f"h{line}"}),
                      f"Ragg{line} d{line} near{line} {ON_OHM:.9g}",
                      f"Rhold{line} h{line} near{line} {OFF_OHM:.9g}",
                      _cell_line(f"Xrecv{line}", RECEIVER, ports,
                                 {"A": f"far{line}", _output(RECEIVER, ports): f"y{line}"}),
                      f"Cload{line} y{line} 0 {RECEIVER_LOAD:.9g}"]
        control = []
        for number, case in enumerate(listed):
            control += cell_case(number, case, cells, count, window_) + [""]
    ports = " ".join([f"near{line}" for line in range(count)] + [f"far{line}" for line in range(count)])
    text = _Deck(TEMPLATE.read_text()).substitute(title=title, header=header, network=NETWORK,
                                                   drivers="\n".join(lines), ports=ports,
                                                   cases="\n".join(control).rstrip())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETWORK).write_text(network)
    (folder / DECK).write_text(text)
    # the references of make run and the reruns of a sign-off bench read the cells in the
    # characterisation's mode, the kit's start-up file `start`, whatever the caller names
    return jobs.ngspice_job(folder, DECK, LOG, start)


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def _number(found, name, where):
    if not found.get(name):
        raise CrosstalkError(f"{where}: ngspice left {name} unset")
    try:
        value = float(found[name])
    except ValueError:
        raise CrosstalkError(f"{where}: ngspice gave {name} = {found[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise CrosstalkError(f"{where}: ngspice gave {name} = {found[name]}")
    return value


def parse(text, listed, supply, where):
    """Peak glitch (V) of every listed case from a log: the largest excursion of the
    victim's far end from its held level. A window that ends before the glitch has
    passed its peak fails."""
    found = printed(text, RESULT, where, CrosstalkError)
    out = []
    for number, case in enumerate(listed):
        values = {name: _number(found, f"c{number}_{name}", where) for name in MEASURES}
        held = 0.0 if case.held == "low" else supply
        glitch = max(values["high"] - held, held - values["low"])
        end = abs(values["end"] - held)
        if end > max(END_SHARE * glitch, END_FLOOR_V):
            raise CrosstalkError(f"{where}: case {case.label}: the victim ends {end * 1e3:.4g} mV from its held "
                                 f"level after a {glitch * 1e3:.4g} mV peak; the window ends too soon")
        out.append(glitch)
    return out


def run_jobs(items, start, workers=None, label="crosstalk runs"):
    """items: (folder, network, count, cases, drivers, window, title, cells); one ngspice
    process each, with the start-up file `start`. Returns the glitches of every item, in order."""
    batch = [write_deck(*item, start=start) for item in items]
    jobs.run_all(batch, workers, label)
    out = []
    for job, item in zip(batch, items):
        log = Path(job.folder) / job.log
        out.append(parse(log.read_text(errors="replace"), item[3], item[4].supply, str(job.folder)))
    return out


# ---------------------------------------------------------------------------
# Cell replays
# ---------------------------------------------------------------------------

def replayed(frame, count, victims):
    """The cases that the cells replay: every other line switching for every victim in
    both directions, and the worst combination of each direction (largest reference
    glitch of the linear runs)."""
    chosen = [Case(victim, direction, every_other(count, victim)) for victim in victims for direction in DIRECTIONS]
    for direction in DIRECTIONS:
        top = pick(frame[frame["direction"] == direction], count)
        case = Case.of(top.victim, direction, top.aggressors)
        if case not in chosen:
            chosen.append(case)
    return chosen


# ---------------------------------------------------------------------------
# make run stage
# ---------------------------------------------------------------------------

def _frame(bus, kind, network, distance, listed, glitches, window_):
    return pd.DataFrame([{"row": bus.row, "bus": bus.name, "corner": bus.corner, "lines": bus.count, "kind": kind,
                          "network": network, "distance": distance, "victim": case.victim, "direction": case.direction,
                          "aggressors": "".join(str(line) for line in case.aggressors),
                          "switching": len(case.aggressors), "glitch": glitch, "stop": window_.stop,
                          "step": window_.step}
                         for case, glitch in zip(listed, glitches)])


def _item(folder, bus, network_text, listed, drivers, window_, title, kind):
    return (folder, network_text, bus.count, listed, drivers, window_, title, bus.cells if kind == "cells" else None)


def reduced_items(kit, build, bus, drivers, plan, folder, distances, root="."):
    """Items of the reduced ladder at each distance: plan holds (kind, cases, window)."""
    out = []
    for distance in distances:
        built = reduced_ladder(kit, build, bus, distance, root)
        for kind, listed, window_ in plan:
            if kind == "cells" and bus.cells is None:
                continue
            name = f"{bus.key}_reduced_d{distance}_{kind}"
            out.append(((bus, kind, "reduced", distance, listed, window_),
                        _item(Path(folder) / name, bus, built.subckt("network"), listed, drivers, window_,
                              f"{bus.key} reduced ladder, distance {distance}, {kind} drivers", kind)))
    return out


def distances_of(bus, sweep):
    """The gating distance of a bus; with sweep, the solver bus's every distance from 1 to N - 1."""
    if sweep and bus.row == "solver":
        return tuple(range(1, bus.count))
    return (gate_distance(bus),)


def gate_distance(bus):
    return ladders.PAPER_DISTANCE if bus.row == "paper" else bus.count - 1


def run(kit, build="build", workers=None, root=".", rows=ROWS):
    """Linear runs of every case on both networks, then the cell replays, and the
    solver bus's distance sweep; writes build/crosstalk."""
    build = Path(build)
    began = time.monotonic()
    out_dir = build / CROSSTALK
    folder = out_dir / "run"
    if folder.exists():
        shutil.rmtree(folder)
    every = buses(kit, build, rows, root=root)
    drivers = {bus.key: bus_drivers(build, bus) for bus in every}
    linear = {bus.key: (cases(bus.count, bus.victims), window(bus, drivers[bus.key], "linear")) for bus in every}
    print(f"crosstalk: {len(every)} buses, {sum(len(c) for c, _ in linear.values())} linear cases a network, "
          f"{time.monotonic() - began:.0f} s", flush=True)

    # linear runs: reference and the reduced ladder at each distance
    tagged = []
    for bus in every:
        listed, window_ = linear[bus.key]
        tagged.append(((bus, "linear", "reference", None, listed, window_),
                       _item(folder / f"{bus.key}_reference_linear", bus, reference.netlist(bus.values, bus.k_ref),
                             listed, drivers[bus.key], window_, f"{bus.key} reference, K_ref {bus.k_ref}", "linear")))
        tagged += reduced_items(kit, build, bus, drivers[bus.key], [("linear", listed, window_)], folder,
                                distances_of(bus, True), root)
    frames = _run_tagged(tagged, kit.spice_start(), workers, "crosstalk linear runs")
    print(f"crosstalk: linear runs done, {time.monotonic() - began:.0f} s", flush=True)

    # cell replays of the chosen cases
    reference_linear = pd.concat(frames)
    reference_linear = reference_linear[(reference_linear["network"] == "reference")]
    tagged = []
    for bus in every:
        if bus.cells is None:
            continue
        mine = reference_linear[reference_linear["bus"].eq(bus.name) & reference_linear["corner"].eq(bus.corner)]
        listed = replayed(mine, bus.count, bus.victims)
        window_ = window(bus, drivers[bus.key], "cells")
        tagged.append(((bus, "cells", "reference", None, listed, window_),
                       _item(folder / f"{bus.key}_reference_cells", bus, reference.netlist(bus.values, bus.k_ref),
                             listed, drivers[bus.key], window_, f"{bus.key} reference, K_ref {bus.k_ref}", "cells")))
        tagged += reduced_items(kit, build, bus, drivers[bus.key], [("cells", listed, window_)], folder,
                                distances_of(bus, True), root)
    frames += _run_tagged(tagged, kit.spice_start(), workers, "crosstalk cell replays")
    print(f"crosstalk: cell replays done, {time.monotonic() - began:.0f} s", flush=True)

    every_run = pd.concat(frames, ignore_index=True)
    references_ = every_run[every_run["network"] == "reference"].drop(columns=["network", "distance"])
    out_dir.mkdir(parents=True, exist_ok=True)
    references_.to_csv(out_dir / REFERENCES, index=False, float_format="%.9g")
    rows_ = []
    for bus in every:
        for row in drivers_table(drivers[bus.key]):
            rows_.append({"row": bus.row, "bus": bus.name, "corner": bus.corner, "supply": drivers[bus.key].supply,
                          "receiver_ff": drivers[bus.key].receiver_f, "source": drivers[bus.key].source} | row)
    pd.DataFrame(rows_).to_csv(out_dir / DRIVERS, index=False, float_format="%.9g")
    results = compare(every_run[every_run["network"] == "reduced"], references_)
    results.to_csv(out_dir / RESULTS, index=False, float_format="%.9g")
    sweep_frame = sweep(results)
    sweep_frame.to_csv(out_dir / SWEEP, index=False, float_format="%.9g")
    picks_frame = picks(references_)
    picks_frame.to_csv(out_dir / PICKS, index=False, float_format="%.9g")
    for (row, name, corner), mine in results.groupby(["row", "bus", "corner"], sort=False):
        gate = mine[mine["distance"] == mine["gate_distance"]]
        top = worst(gate)
        print(f"crosstalk {FIGURE_ROW[row]} {corner} {name}: worst {top['ratio']:.4f} of the bound ({top['kind']} "
              f"victim {top['victim']} {top['direction']} aggressors {top['aggressors']}: reduced "
              f"{1e3 * top['reduced']:.2f} mV, reference {1e3 * top['reference']:.2f} mV)", flush=True)
    for _, row in sweep_frame.iterrows():
        print(f"crosstalk sweep {row['corner']} {row['bus']}: distance {row['distance']} worst "
              f"{row['worst_ratio']:.4f} of the bound", flush=True)
    return time.monotonic() - began


def _run_tagged(tagged, start, workers, label):
    glitches = run_jobs([item for _, item in tagged], start, workers, label)
    frames = []
    for (tag, _), found in zip(tagged, glitches):
        bus, kind, network, distance, listed, window_ = tag
        frames.append(_frame(bus, kind, network, distance, listed, found, window_))
    return frames


CASE_COLUMNS = ["row", "bus", "corner", "kind", "victim", "direction", "aggressors"]


def compare(reduced, references_):
    """One row per reduced case with its reference and ratio to the bound; a reduced
    case without exactly one reference fails."""
    if reduced.empty:
        raise CrosstalkError("no reduced case to compare")
    keyed = references_[CASE_COLUMNS + ["glitch"]].rename(columns={"glitch": "reference"})
    keyed = keyed.astype({"aggressors": str})
    reduced = reduced.astype({"aggressors": str})
    if keyed.duplicated(CASE_COLUMNS).any():
        raise CrosstalkError("a reference case is listed twice")
    merged = reduced.rename(columns={"glitch": "reduced"}).merge(keyed, on=CASE_COLUMNS, how="left",
                                                                 validate="many_to_one")
    missing = merged[merged["reference"].isna()]
    if not missing.empty:
        first = missing.iloc[0]
        raise CrosstalkError(f"no reference for {first['corner']} {first['bus']} {first['kind']} victim "
                             f"{first['victim']} {first['direction']} aggressors {first['aggressors']}")
    merged["ratio"] = [case_ratio(r, e) for r, e in zip(merged["reduced"], merged["reference"])]
    merged["gate_distance"] = [ladders.PAPER_DISTANCE if row == "paper" else int(lines) - 1
                               for row, lines in zip(merged["row"], merged["lines"])]
    return merged


def sweep(results):
    """Per bus and distance, the worst ratio over every case; and the smallest distance
    from which on every case meets the bound."""
    rows = []
    for (name, corner), mine in results.groupby(["bus", "corner"], sort=False):
        distances = sorted(set(int(d) for d in mine["distance"]))
        if len(distances) < 2:
            continue
        for distance in distances:
            top = worst(mine[mine["distance"] == distance])
            rows.append({"bus": name, "corner": corner, "distance": distance, "worst_ratio": top["ratio"],
                         "kind": top["kind"], "victim": top["victim"], "direction": top["direction"],
                         "aggressors": top["aggressors"], "reduced": top["reduced"], "reference": top["reference"]})
    return pd.DataFrame(rows)


def smallest_distance(frame):
    """Smallest distance at which every case meets the bound, and every larger one too."""
    if frame.empty:
        raise CrosstalkError("no distance sweep")
    ordered = frame.sort_values("distance")
    meeting = None
    for distance, ratio in zip(ordered["distance"], ordered["worst_ratio"]):
        if not math.isfinite(ratio):
            raise CrosstalkError(f"distance {distance}: the worst ratio is not a number")
        if ratio <= LIMIT:
            meeting = distance if meeting is None else meeting
        else:
            meeting = None
    if meeting is None:
        raise CrosstalkError("no distance of the sweep meets the bound on every case")
    return int(meeting)


def picks(references_):
    """Per bus, corner and kind: the worst victim and combination over both directions,
    and the worst combination of every victim in each direction, each saying whether
    every aggressor together is the worst."""
    rows = []
    for (row, name, corner, kind), mine in references_.groupby(["row", "bus", "corner", "kind"], sort=False):
        mine = mine.astype({"aggressors": str})
        count = int(mine["lines"].iloc[0])
        groups = [("all", "both", mine)] + [(victim, direction, group) for (victim, direction), group
                                             in mine.groupby(["victim", "direction"])]
        for victim, direction, group in groups:
            top = pick(group, count)
            rows.append({"row": row, "bus": name, "corner": corner, "kind": kind, "of_victim": victim,
                         "of_direction": direction, "victim": top.victim, "direction": top.direction,
                         "aggressors": top.aggressors, "glitch": top.glitch, "all_glitch": top.all_glitch,
                         "all_is_worst": top.all_is_worst})
    return pd.DataFrame(rows)


# ---------------------------------------------------------------------------
# Sign-off bench: the reduced networks again, against make run's references
# ---------------------------------------------------------------------------

def read_table(build, name, columns):
    path = Path(build) / CROSSTALK / name
    if not path.is_file():
        raise CrosstalkError(f"{path}: missing; make run's crosstalk stage writes it")
    frame = pd.read_csv(path, dtype={"aggressors": str})
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise CrosstalkError(f"{path}: no column {', '.join(missing)}")
    if frame.empty:
        raise CrosstalkError(f"{path}: no row")
    numeric = [column for column in columns if column in ("glitch", "stop", "step", "r_ohm", "ramp_s", "supply",
                                                           "receiver_ff", "victim", "line", "lines")]
    if frame[numeric].isna().any().any():
        raise CrosstalkError(f"{path}: an empty or unread number")
    return frame


REFERENCE_COLUMNS = ["row", "bus", "corner", "lines", "kind", "victim", "direction", "aggressors", "glitch",
                     "stop", "step"]
DRIVER_COLUMNS = ["row", "bus", "corner", "supply", "receiver_ff", "source", "kind", "side", "line", "r_ohm",
                  "ramp_s"]


def rerun(kit, build, row, corners=None, work=None, workers=None, root="."):
    """The reduced networks of one row at its gating distance, with the drivers, cases
    and windows of make run's references; one frame row per case, and those references."""
    build = Path(build)
    references_ = read_table(build, REFERENCES, REFERENCE_COLUMNS)
    drivers_frame = read_table(build, DRIVERS, DRIVER_COLUMNS)
    folder = Path(work) / "crosstalk" if work is not None else build / CROSSTALK / "bench" / row
    if folder.exists():
        shutil.rmtree(folder)
    tagged = []
    for bus in buses(kit, build, (row,), corners, root):
        mine = drivers_frame[(drivers_frame["bus"] == bus.name) & (drivers_frame["corner"] == bus.corner)]
        if mine.empty:
            raise CrosstalkError(f"{DRIVERS}: no drivers of {bus.key}")
        drivers = drivers_from_table(mine, float(mine["supply"].iloc[0]), float(mine["receiver_ff"].iloc[0]),
                                     str(mine["source"].iloc[0]), bus.count)
        listed = references_[(references_["bus"] == bus.name) & (references_["corner"] == bus.corner)]
        plan = []
        for kind in ("linear", "cells"):
            of_kind = listed[listed["kind"] == kind]
            if of_kind.empty:
                if kind == "linear" or bus.cells is not None:
                    raise CrosstalkError(f"{REFERENCES}: no {kind} reference of {bus.key}")
                continue
            window_ = Window(float(of_kind["stop"].iloc[0]), float(of_kind["step"].iloc[0]))
            plan.append((kind, [Case.of(v, d, a) for v, d, a in
                                zip(of_kind["victim"], of_kind["direction"], of_kind["aggressors"])], window_))
        if len(plan[0][1]) != len(cases(bus.count, bus.victims)):
            raise CrosstalkError(f"{REFERENCES}: {bus.key} holds {len(plan[0][1])} linear cases, not "
                                 f"{len(cases(bus.count, bus.victims))}")
        tagged += reduced_items(kit, build, bus, drivers, plan, folder, (gate_distance(bus),), root)
    if not tagged:
        raise CrosstalkError(f"no bus of row {row}")
    frames = _run_tagged(tagged, kit.spice_start(), workers, f"crosstalk {row} reduced runs")
    return compare(pd.concat(frames, ignore_index=True), references_), references_


def linear_gap(references_):
    """Worst (cells - linear) / cells of the reference glitch over the replayed cases."""
    cells = references_[references_["kind"] == "cells"]
    linear = references_[references_["kind"] == "linear"]
    keys = ["bus", "corner", "victim", "direction", "aggressors"]
    both = cells.merge(linear, on=keys, suffixes=("_cells", "_linear"), validate="one_to_one")
    if len(both) != len(cells):
        raise CrosstalkError("a replayed case has no linear run")
    both["gap_pct"] = 100.0 * (both["glitch_cells"] - both["glitch_linear"]) / both["glitch_cells"]
    return both.loc[both["gap_pct"].abs().idxmax()]


def figures(kit, build, row, corners=None, work=None, workers=None, root="."):
    """Printed figures of one crosstalk row."""
    frame, references_ = rerun(kit, build, row, corners, work, workers, root)
    top = worst(frame)
    mine = references_[references_["row"] == row]
    if corners is not None:
        mine = mine[mine["corner"].isin(corners)]
    largest = worst(mine, "glitch")
    out = {"glitch_worst": float(top["ratio"]), "cases": len(frame),
           "reference_glitch_max_mv": 1e3 * float(largest["glitch"])}
    linear = mine[mine["kind"] == "linear"]
    together = [pick(of_bus, int(of_bus["lines"].iloc[0])).all_is_worst
                for _, of_bus in linear.groupby(["bus", "corner", "direction", "victim"])]
    out["all_together_worst_share"] = sum(together) / len(together)
    if row != "paper":
        gap = linear_gap(mine)
        out["linear_gap_pct"] = float(gap["gap_pct"])
    if row == "solver":
        out["smallest_distance"] = smallest_distance(pd.read_csv(Path(build) / CROSSTALK / SWEEP))
    if row == "paper":
        paper_case = frame[(frame["kind"] == "linear") & (frame["direction"] == "rise") &
                           (frame["aggressors"] == "1245")]
        if len(paper_case) != 1:
            raise CrosstalkError("no case of lines 2, 3, 5 and 6 rising around line 4")
        out["glitch_lines2356_mv"] = 1e3 * float(paper_case["reduced"].iloc[0])
    return out, frame, top
