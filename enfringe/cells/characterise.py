# ---------------------------------------------------------------------------
# characterise.py: ngspice runs of the cells over their grids
# ---------------------------------------------------------------------------

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from enfringe import jobs
from enfringe.cells import cells as cells_module

HERE = Path(__file__).resolve().parent

ARC_DECK    = HERE / "arc.sp"
POINT_BLOCK = HERE / "point.sp"
STATE_DECK  = HERE / "states.sp"
VECTOR_BLOCK = HERE / "vector.sp"

TOLERANCE     = 0.02      # interpolation error that adds a grid value
FLOOR_NS      = 0.001     # 1 ps
MAX_ADDED     = 4         # values added per axis
SPEC_SHARE    = 0.05      # the specification's bound between grid points: 5% or 2 ps
SPEC_FLOOR_NS = 0.002
SPEC_ADDED    = 4         # values the centre stage may add per axis
SETTLED       = 0.002     # output within this share of the swing at each window end
WINDOW_TRIES  = 3         # tries of a window, each longer than the last
FIRST_STEPS   = 200       # first pass: largest step is the stop time over this
MIN_STEP      = 0.1e-12   # s
MARGIN        = 50e-12    # s, added to each second-pass window
START         = 50e-12    # s, first input edge
LOGIC_MARGIN  = 0.1       # a static output within 10% of its rail

# continuous model files of the corner's process and RC setting
RC_FILES = {"typ": "nom", "high": "high", "low": "low"}

POINT_MEASURES = ("delay_first", "slew_first", "delay_second", "slew_second", "supply_first",
                  "supply_second", "input_first", "input_second", "level_first", "level_second")

# may be missing where a window was too short, which the settle check then finds
EDGE_MEASURES = ("delay_first", "slew_first", "delay_second", "slew_second")

# per output edge, after the sense has been applied
QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


class CharacteriseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corner conditions
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    corner: str
    process: str
    rc: str
    vdd: float
    temp: float
    delay_input: float          # share of the swing, input threshold
    delay_output: float         # share of the swing, output threshold
    slew_lower: float
    slew_upper: float
    ramp_per_slew: float        # full input ramp time over the table's transition
    spice_start: str            # ngspice start-up file of every run: the kit's mode, one thread


NUMBER = r"([-+0-9.eE]+)"


def _attribute(text, name, source):
    match = re.search(rf"\b{name}\s*:\s*{NUMBER}\s*;", text)
    if not match:
        raise CharacteriseError(f"{source}: the header has no {name}")
    return float(match.group(1))


def header_part(text, source):
    end = re.search(r"^\s*cell\s*\(", text, re.M)
    if not end:
        raise CharacteriseError(f"{source}: no cell group after the header")
    return text[:end.start()]


def ramp_ratio(header, lower, upper, source):
    """Full ramp time over the table transition, from the declared driver waveform.

    Only a straight ramp is accepted: every row of the normalized_driver_waveform must
    give time proportional to voltage and to the transition. A header without one
    declares Liberty's default straight ramp between the slew thresholds.
    """
    group = re.search(r"normalized_driver_waveform\s*\([^)]*\)\s*{(.*?)}", header, re.S)
    if not group:
        return 1.0 / (upper - lower)
    body = group.group(1)
    try:
        slews = [float(v) for v in re.search(r'index_1\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        levels = [float(v) for v in re.search(r'index_2\s*\(\s*"([^"]+)"', body).group(1).split(",")]
        rows = re.findall(r'"([^"]+)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))
        times = [[float(v) for v in row.split(",")] for row in rows]
    except (AttributeError, ValueError):
        raise CharacteriseError(f"{source}: unreadable normalized_driver_waveform") from None
    if len(times) != len(slews) or any(len(row) != len(levels) for row in times):
        raise CharacteriseError(f"{source}: normalized_driver_waveform is not {len(slews)} x {len(levels)}")
    full = levels.index(1.0) if 1.0 in levels else None
    if full is None or levels[0] != 0.0:
        raise CharacteriseError(f"{source}: the driver waveform does not run from 0 to 1")
    ratio = times[0][full] / slews[0]
    for slew, row in zip(slews, times):
        for level, time in zip(levels, row):
            if not math.isclose(time, level * ratio * slew, rel_tol=1e-4, abs_tol=1e-9):
                raise CharacteriseError(f"{source}: the driver waveform is not a straight ramp "
                                        f"(at transition {slew}, level {level})")
    if not math.isclose((upper - lower) * ratio, 1.0, rel_tol=1e-3):
        raise CharacteriseError(f"{source}: the driver waveform's {lower:g} to {upper:g} time is not the transition")
    return ratio


def conditions(kit, corner):
    point = kit.corner(corner)
    text = Path(point.liberty).read_text()
    header = header_part(text, point.liberty)
    values = {}
    for edge in ("rise", "fall"):
        values[f"input_{edge}"] = _attribute(header, f"input_threshold_pct_{edge}", point.liberty)
        values[f"output_{edge}"] = _attribute(header, f"output_threshold_pct_{edge}", point.liberty)
        values[f"lower_{edge}"] = _attribute(header, f"slew_lower_threshold_pct_{edge}", point.liberty)
        values[f"upper_{edge}"] = _attribute(header, f"slew_upper_threshold_pct_{edge}", point.liberty)
    for kind in ("input", "output", "lower", "upper"):
        if values[f"{kind}_rise"] != values[f"{kind}_fall"]:
            raise CharacteriseError(f"{point.liberty}: rise and fall {kind} thresholds differ")
    derate = _attribute(header, "slew_derate_from_library", point.liberty)
    if derate != 1.0:
        raise CharacteriseError(f"{point.liberty}: slew_derate_from_library {derate} is not 1")
    lower, upper = values["lower_rise"] / 100, values["upper_rise"] / 100
    return Conditions(corner, point.process, point.rc, point.vdd, point.temp,
                      values["input_rise"] / 100, values["output_rise"] / 100, lower, upper,
                      ramp_ratio(header, lower, upper, point.liberty), kit.spice_start())


def write_header(kit, conditions_, path):
    """Model files of the corner from libs.tech/combined/continuous only."""
    continuous = Path(kit.root) / "libs.tech" / "combined" / "continuous"
    files = [f"parameters_fet_{conditions_.process}.spice", f"parameters_res_{RC_FILES[conditions_.rc]}.spice",
             f"parameters_cap_{RC_FILES[conditions_.rc]}.spice", "models_global.spice", "models_fet.spice"]
    for name in files:
        if not (continuous / name).is_file():
            raise CharacteriseError(f"kit {kit.name}: missing {continuous / name}")
    lines = [f"* {conditions_.corner}: {conditions_.process} devices, {conditions_.rc} RC"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f'.include "{continuous / name}"' for name in files]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Measurement parsing
# ---------------------------------------------------------------------------

MEASURE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)")


def parse_blocks(text, marker, names, source, optional=()):
    """{number: {name: value}} from ngspice output split by 'MARKER N' lines.

    Every block must hold every name once with a number, but for those in
    `optional`, which the caller must check. A failed measure leaves its name out,
    which is an error here rather than a stale value.
    """
    blocks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        head = re.fullmatch(rf"{marker} (\d+)", stripped)
        if head:
            current = int(head.group(1))
            if current in blocks:
                raise CharacteriseError(f"{source}: {marker} {current} appears twice")
            blocks[current] = {}
            continue
        match = MEASURE_LINE.match(line)
        if current is None or not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CharacteriseError(f"{source}: {marker} {current}: unreadable {name} {value!r}") from None
        if not math.isfinite(number):
            raise CharacteriseError(f"{source}: {marker} {current}: {name} is {value}")
        if name in blocks[current]:
            raise CharacteriseError(f"{source}: {marker} {current}: {name} printed twice")
        blocks[current][name] = number
    for number, values in blocks.items():
        missing = [name for name in names if name not in values and name not in optional]
        if missing:
            raise CharacteriseError(f"{source}: {marker} {number}: no value of {', '.join(missing)}")
    return blocks


# ---------------------------------------------------------------------------
# Arc runs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    slew: float         # ns
    load: float         # pF


@dataclass
class Measured:
    """One side state at one point, per output edge (ns, pJ, pF)."""
    delay_rise: float
    delay_fall: float
    slew_rise: float
    slew_fall: float
    energy_rise: float
    energy_fall: float
    input_rise: float       # input capacitance, charge over swing while the input rises
    input_fall: float


def settle_time(load, largest_load, tries):
    """Settle time of the first pass after the ramp. The kit's largest load of a cell is
    about the load its output slews in 1.5 ns, so the guess scales with it."""
    return (0.3 + 16.0 * load / largest_load) * 4 ** tries


def measured(values, state, conditions_, load, leakage_first, leakage_second):
    """Per-edge values of one state from a point's raw measures (SI units).

    Energy is the supply's charge times vdd, less the static leakage current of the
    vector each window ends in. On the rising edge the load's C vdd^2 is taken off,
    and the charge still owed to the load at the window's end is added back, since
    that part of C vdd^2 was never drawn inside the window.
    """
    vdd = conditions_.vdd
    capacitance = load * 1e-12
    rise_first = state.sense == "positive_unate"
    first_window, second_window = values["window_first"], values["window_second"]

    energy_first = -vdd * values["supply_first"] - vdd * leakage_first * first_window
    energy_second = -vdd * values["supply_second"] - vdd * leakage_second * second_window
    if rise_first:
        owed = capacitance * (vdd - values["level_first"]) * vdd
        energy_rise, energy_fall = energy_first + owed - capacitance * vdd * vdd, energy_second
    else:
        owed = capacitance * (vdd - values["level_second"]) * vdd
        energy_rise, energy_fall = energy_second + owed - capacitance * vdd * vdd, energy_first

    first, second = ("rise", "fall") if rise_first else ("fall", "rise")
    out = {f"delay_{first}": values["delay_first"], f"delay_{second}": values["delay_second"],
           f"slew_{first}": values["slew_first"], f"slew_{second}": values["slew_second"]}
    return Measured(delay_rise=out["delay_rise"] * 1e9, delay_fall=out["delay_fall"] * 1e9,
                    slew_rise=out["slew_rise"] * 1e9, slew_fall=out["slew_fall"] * 1e9,
                    energy_rise=energy_rise * 1e12, energy_fall=energy_fall * 1e12,
                    input_rise=-values["input_first"] / vdd * 1e12,
                    input_fall=values["input_second"] / vdd * 1e12)


@dataclass(frozen=True)
class Rough:
    """Bounds per output edge that size a point's windows and steps (ns)."""
    delay: dict             # edge -> largest delay
    slowest: dict           # edge -> largest output transition
    fastest: dict           # edge -> smallest output transition

    @classmethod
    def of(cls, measured_values):
        edges = ("rise", "fall")
        return cls({edge: max(getattr(m, f"delay_{edge}") for m in measured_values) for edge in edges},
                   {edge: max(getattr(m, f"slew_{edge}") for m in measured_values) for edge in edges},
                   {edge: min(getattr(m, f"slew_{edge}") for m in measured_values) for edge in edges})


@dataclass(frozen=True)
class StepRule:
    """Largest step of a kept transient, from its input ramp and the fastest output
    transition of its edge: that transition over `edge`, down to the ramp over `ramp`
    where that is shorter, but not below a floor. The floor is the transition over
    `floor`, and shrinks in proportion to the ramp where the ramp is longer than `long`
    transitions.

    Under a long ramp the delay is the few picoseconds by which the output's half-way
    time differs from the ramp's, and its step error falls with the square of the step;
    the convergence runs of results section 15.1 size the rule. Under a short ramp the
    output transition alone sets the step.
    """
    edge: float
    ramp: float
    floor: float
    long: float

    def step(self, fastest, ramp):
        floor = fastest / self.floor * min(1.0, self.long * fastest / ramp)
        return min(fastest / self.edge, max(ramp / self.ramp, floor))


# the characterisation's rule, and the bench last_interval's at half its step
STEPS = StepRule(edge=8, ramp=1000, floor=16, long=4)
BENCH_STEPS = StepRule(edge=16, ramp=2000, floor=32, long=4)


@dataclass(frozen=True)
class Window:
    """Length and largest step (s) of each input edge's transient, rising edge first."""
    first: float
    first_step: float
    second: float
    second_step: float


@dataclass
class ArcRunner:
    """Runs points of one arc at one corner, one ngspice process per batch, in the
    kit's ngspice mode.

    Each input edge is its own transient from the operating point, and each batch
    runs twice. A first pass with a generous window and a step of a 200th of the
    stop time finds each point's delays and output transitions; the second pass,
    whose values are kept, sizes each edge's window from them and bounds its step by
    `steps` (StepRule).
    """
    cell: object
    arc: object
    conditions: Conditions
    header: Path
    netlist: Path
    folder: Path
    largest_load: float
    leakage: dict           # input vector as a sorted tuple of (pin, level) -> supply current (A)
    steps: StepRule = STEPS
    runs: int = 0
    simulated: int = 0
    windows: dict = field(default_factory=dict)     # (Point, state label) -> Window of the kept run

    def deck(self, batch):
        conditions_ = self.conditions
        vdd = conditions_.vdd
        ports = " ".join(_node(port, self.cell) for port in self.cell.ports)
        others = [pin for pin in self.cell.inputs if pin != self.arc.pin]
        side_sources = "\n".join(f"vside_{pin} {pin} 0 0" for pin in others)
        block = Template(POINT_BLOCK.read_text())
        edges = {"rise": (conditions_.slew_lower * vdd, conditions_.slew_upper * vdd),
                 "fall": (conditions_.slew_upper * vdd, conditions_.slew_lower * vdd)}
        points = []
        for number, (point, state, window) in enumerate(batch):
            first, second = self.output_edges(state)
            levels = "\n".join(f"alter vside_{pin} = {_si(level * vdd)}" for pin, level in state.levels)
            points.append(block.substitute(
                number=number, load=_si(point.load * 1e-12), vdd=_si(vdd), side_levels=levels,
                start=_si(START), top=_si(START + self.ramp(point)),
                step_first=_si(window.first_step), stop_first=_si(START + window.first),
                end_first=_si(START + window.first * 1.01),
                step_second=_si(window.second_step), stop_second=_si(START + window.second),
                end_second=_si(START + window.second * 1.01),
                pin=self.arc.pin, output=self.arc.output, middle=_si(conditions_.delay_input * vdd),
                first=first, second=second,
                first_from=_si(edges[first][0]), first_to=_si(edges[first][1]),
                second_from=_si(edges[second][0]), second_to=_si(edges[second][1])))
        return Template(ARC_DECK.read_text()).substitute(
            cell=self.cell.name, pin=self.arc.pin, output=self.arc.output, corner=conditions_.corner,
            header=self.header, netlist=self.netlist, temp=_si(conditions_.temp), vdd=_si(vdd),
            side_sources=side_sources, ports=ports, points="\n".join(points))

    @staticmethod
    def output_edges(state):
        """Output edge after the rising and after the falling input edge."""
        return ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")

    def ramp(self, point):
        return point.slew * 1e-9 * self.conditions.ramp_per_slew

    def first_window(self, point, tries):
        length = self.ramp(point) + settle_time(point.load, self.largest_load, tries) * 1e-9
        step = (START + length) / FIRST_STEPS
        return Window(length, step, length, step)

    def second_window(self, point, rough, state, tries):
        """Each edge's window from rough values: ramp, delay and five output transitions."""
        sizes = []
        for edge in self.output_edges(state):
            length = (self.ramp(point) + max(rough.delay[edge], 0.0) * 1e-9 + 5 * rough.slowest[edge] * 1e-9
                      + MARGIN) * 2 ** tries
            edge_step = self.steps.step(rough.fastest[edge] * 1e-9, self.ramp(point))
            step = min((START + length) / FIRST_STEPS, max(edge_step, MIN_STEP))
            sizes += [length, step]
        return Window(*sizes)

    def measure(self, points, rough=None):
        """{Point: {state label: Measured}} for every point and side state.

        rough gives {Point: {state label: Rough}} where the values of neighbouring
        points bound them; the points it lacks get a first pass.
        """
        rough = dict(rough or {})
        wanted = [(point, state) for point in points for state in self.arc.states]
        first = [(point, state) for point, state in wanted if state.label not in rough.get(point, {})]
        if first:
            found = self.sweep(first, lambda point, state, tries: self.first_window(point, tries))
            for point, by_state in found.items():
                for label, values in by_state.items():
                    rough.setdefault(point, {})[label] = Rough.of([values])
        return self.sweep(wanted, lambda point, state, tries: self.second_window(
            point, rough[point][state.label], state, tries), keep=True)

    def measure_in(self, points, windows):
        """{Point: {state label: Measured}} in the given windows, {(Point, state label):
        Window}, as a full run kept them. These are the windows that settled there, so
        one that does not settle here is an error rather than a retry."""
        def window_of(point, state, tries):
            if (point, state.label) not in windows:
                raise CharacteriseError(f"{self.folder}: {self.arc.name} at {self.conditions.corner}: no window "
                                        f"for state {state.label} at slew {point.slew} ns, load {point.load} pF")
            if tries:
                raise CharacteriseError(f"{self.folder}: {self.arc.name} at {self.conditions.corner}, state "
                                        f"{state.label}, slew {point.slew} ns, load {point.load} pF: the output "
                                        "did not settle in the window of the full run")
            return windows[(point, state.label)]

        return self.sweep([(point, state) for point in points for state in self.arc.states], window_of, keep=True)

    def sweep(self, wanted, window_of, keep=False):
        results = {}
        tries = {key: 0 for key in wanted}
        while wanted:
            batch = [(point, state, window_of(point, state, tries[(point, state)])) for point, state in wanted]
            raw = self.run(batch)
            retry = []
            for (point, state, window), values in zip(batch, raw):
                values = {**values, "window_first": window.first, "window_second": window.second}
                if not self.settled(values, state):
                    tries[(point, state)] += 1
                    if tries[(point, state)] >= WINDOW_TRIES:
                        raise CharacteriseError(
                            f"{self.folder}: {self.arc.name} at {self.conditions.corner}, state {state.label}, "
                            f"slew {point.slew} ns, load {point.load} pF: output not settled after "
                            f"{WINDOW_TRIES} windows")
                    retry.append((point, state))
                    continue
                missing = [name for name in EDGE_MEASURES if name not in values]
                if missing:
                    raise CharacteriseError(f"{self.folder}: {self.arc.name} at {self.conditions.corner}, "
                                            f"state {state.label}, slew {point.slew} ns, load {point.load} pF: "
                                            f"settled, but no value of {', '.join(missing)}")
                first, second = self.vectors(state)
                results.setdefault(point, {})[state.label] = measured(
                    values, state, self.conditions, point.load, self.leakage[first], self.leakage[second])
                if keep:
                    self.windows[(point, state.label)] = window
            wanted = retry
        return results

    def vectors(self, state):
        """Input vectors after the rising and after the falling input edge."""
        side = dict(state.levels)
        return (tuple(sorted({**side, self.arc.pin: 1}.items())),
                tuple(sorted({**side, self.arc.pin: 0}.items())))

    def settled(self, values, state):
        vdd = self.conditions.vdd
        high_first = state.sense == "positive_unate"
        first_target, second_target = (vdd, 0.0) if high_first else (0.0, vdd)
        return (abs(values["level_first"] - first_target) <= SETTLED * vdd
                and abs(values["level_second"] - second_target) <= SETTLED * vdd)

    def run(self, batch):
        self.runs += 1
        self.simulated += len(batch)
        folder = Path(self.folder) / f"run{self.runs:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "arc.sp").write_text(self.deck(batch))
        jobs.run_one(jobs.ngspice_job(folder, "arc.sp", "arc.log", self.conditions.spice_start))
        # an edge cut off by a short window leaves its transition unmeasured, and is retried
        blocks = parse_blocks((folder / "arc.log").read_text(), "point", POINT_MEASURES, folder / "arc.log",
                              optional=EDGE_MEASURES)
        missing = [number for number in range(len(batch)) if number not in blocks]
        if missing:
            raise CharacteriseError(f"{folder}: ngspice printed no result of point {missing[0]} "
                                    f"of {len(batch)} (see arc.log)")
        return [blocks[number] for number in range(len(batch))]


def _node(port, cell):
    if port in ("VGND", "VNB"):
        return "0"
    if port in ("VPWR", "VPB"):
        return "vpwr"
    return port


def _si(value):
    return f"{value:.9g}"


# ---------------------------------------------------------------------------
# Grid refinement
# ---------------------------------------------------------------------------

@dataclass
class Refinement:
    index_1: list
    index_2: list
    added_1: int = 0
    added_2: int = 0
    capped_1: bool = False
    capped_2: bool = False
    worst_left: float = 0.0     # largest error over its limit of a checked midpoint not added
    checked: int = 0            # midpoint runs

    def record(self):
        return {"index_1": len(self.index_1), "index_2": len(self.index_2), "added_1": self.added_1,
                "added_2": self.added_2, "capped_1": self.capped_1, "capped_2": self.capped_2,
                "worst_left": round(self.worst_left, 4), "checked": self.checked}


@dataclass
class Between:
    """Second stage: cell centres against the specification's bound between grid points."""
    added_1: int = 0
    added_2: int = 0
    checked: int = 0            # centre runs
    worst: float = 0.0          # largest centre error of the final grid over its limit
    worst_at: tuple = ()        # (x1, x2) of that centre
    centres: list = field(default_factory=list)    # every centre of the final grid

    def record(self):
        return {"between_added_1": self.added_1, "between_added_2": self.added_2,
                "between_checked": self.checked, "between_worst": round(self.worst, 4),
                "between_at": " ".join(f"{x:.6g}" for x in self.worst_at)}


def interpolation_ratio(low, high, middle, tolerance=TOLERANCE, floor=FLOOR_NS):
    """Error of the straight line between two grid values at their midpoint, over
    the larger of the relative and the absolute limit (above 1 adds a value)."""
    error = abs(0.5 * (low + high) - middle)
    return error / max(tolerance * abs(middle), floor)


def refine(evaluate, index_1, index_2, tolerance=TOLERANCE, floor=FLOOR_NS, cap=MAX_ADDED):
    """Add midpoints to either axis where straight-line interpolation errs.

    evaluate(points) returns {(x1, x2): [value, ...]} for a list of (x1, x2). Each axis
    gains at most `cap` values, the worst intervals first, and reaching the cap is
    recorded. The halves of an interval added at the cap are not checked here; the
    cell centres of refine_between are.
    """
    index_1, index_2 = sorted(index_1), sorted(index_2)
    values = dict(evaluate(list(itertools.product(index_1, index_2))))
    result = Refinement(index_1, index_2)
    open_1 = list(zip(index_1, index_1[1:]))
    open_2 = list(zip(index_2, index_2[1:]))

    for _ in range(2 * cap + 2):
        middles_1 = [(a + b) / 2 for a, b in open_1]
        middles_2 = [(a + b) / 2 for a, b in open_2]
        wanted = ([(m, x) for m in middles_1 for x in result.index_2]
                  + [(x, m) for x in result.index_1 for m in middles_2])
        if not wanted:
            break
        values.update(evaluate(wanted))
        result.checked += len(wanted)

        def ratios(intervals, axis):
            out = []
            for a, b in intervals:
                middle = (a + b) / 2
                across = result.index_2 if axis == 1 else result.index_1
                worst = 0.0
                for x in across:
                    keys = ((a, x), (b, x), (middle, x)) if axis == 1 else ((x, a), (x, b), (x, middle))
                    low, high, mid = (values[key] for key in keys)
                    for lo, hi, mi in zip(low, high, mid):
                        worst = max(worst, interpolation_ratio(lo, hi, mi, tolerance, floor))
                out.append((worst, (a, b)))
            return out

        added = {}
        for axis, intervals in ((1, open_1), (2, open_2)):
            failing = sorted((item for item in ratios(intervals, axis) if item[0] > 1.0), reverse=True)
            room = cap - (result.added_1 if axis == 1 else result.added_2)
            taken = failing[:room]
            if len(failing) > room:
                setattr(result, f"capped_{axis}", True)
                result.worst_left = max(result.worst_left, failing[room][0])
            added[axis] = [interval for _, interval in taken]

        new_1 = [(a + b) / 2 for a, b in added[1]]
        new_2 = [(a + b) / 2 for a, b in added[2]]
        cross = list(itertools.product(new_1, new_2))
        if cross:
            values.update(evaluate(cross))
        result.index_1 = sorted(result.index_1 + new_1)
        result.index_2 = sorted(result.index_2 + new_2)
        result.added_1 += len(new_1)
        result.added_2 += len(new_2)
        result.capped_1 = result.capped_1 or result.added_1 >= cap
        result.capped_2 = result.capped_2 or result.added_2 >= cap
        open_1 = [half for a, b in added[1] for half in ((a, (a + b) / 2), ((a + b) / 2, b))]
        open_2 = [half for a, b in added[2] for half in ((a, (a + b) / 2), ((a + b) / 2, b))]
        if result.added_1 >= cap:
            open_1 = []
        if result.added_2 >= cap:
            open_2 = []
        if not new_1 and not new_2:
            break

    grid = {(x1, x2): values[(x1, x2)] for x1 in result.index_1 for x2 in result.index_2}
    return result, grid


def centre_ratio(corners, centre, share=SPEC_SHARE, floor=SPEC_FLOOR_NS):
    """Error of the bilinear value at a cell's centre (the mean of its four corners)
    over the larger of the relative and the absolute bound."""
    return abs(sum(corners) / 4 - centre) / max(share * abs(centre), floor)


def cell_centres(index_1, index_2):
    """{centre: (x1 low, x1 high, x2 low, x2 high)} of every cell of a grid."""
    return {((a + b) / 2, (c + d) / 2): (a, b, c, d)
            for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])}


def centre_ratios(values, centres, share=SPEC_SHARE, floor=SPEC_FLOOR_NS):
    """{centre: largest centre_ratio over its values} of cells {centre: (a, b, c, d)},
    from values {(x1, x2): [value, ...]} that hold each centre and its four corners."""
    out = {}
    for point, (a, b, c, d) in centres.items():
        corners = [values[key] for key in ((a, c), (a, d), (b, c), (b, d))]
        out[point] = max(centre_ratio([corner[i] for corner in corners], centre, share, floor)
                         for i, centre in enumerate(values[point]))
    return out


def refine_between(evaluate, result, values, share=SPEC_SHARE, floor=SPEC_FLOOR_NS, cap=SPEC_ADDED):
    """Run every cell centre, and split the cells whose centre misses the bound.

    A failing cell adds its midpoint on both axes, the worst cells first, at most `cap`
    values per axis; the new cells' centres are run in the next round. result's indices
    grow in place, values gains every run. The record holds the worst centre of the
    final grid, every one of which has been run.
    """
    record = Between()
    ratios = {}

    def score(centres):
        fresh = [point for point in centres if point not in values]
        if fresh:
            values.update(evaluate(fresh))
            record.checked += len(fresh)
        ratios.update(centre_ratios(values, {point: cell for point, cell in centres.items() if point not in ratios},
                                    share, floor))

    for _ in range(cap + 1):
        centres = cell_centres(result.index_1, result.index_2)
        score(centres)
        failing = sorted(((ratios[point], cell) for point, cell in centres.items() if ratios[point] > 1.0),
                         reverse=True)
        new_1, new_2 = [], []
        for _, (a, b, c, d) in failing:
            if (a + b) / 2 not in new_1 and len(new_1) < cap - record.added_1:
                new_1.append((a + b) / 2)
            if (c + d) / 2 not in new_2 and len(new_2) < cap - record.added_2:
                new_2.append((c + d) / 2)
        if not new_1 and not new_2:
            break
        result.index_1 = sorted(result.index_1 + new_1)
        result.index_2 = sorted(result.index_2 + new_2)
        record.added_1 += len(new_1)
        record.added_2 += len(new_2)
        values.update(evaluate([(x1, x2) for x1 in result.index_1 for x2 in result.index_2
                                if (x1, x2) not in values]))

    centres = cell_centres(result.index_1, result.index_2)
    score(centres)
    record.centres = sorted(centres)
    record.worst, record.worst_at = max((ratios[point], point) for point in centres)
    return record


# ---------------------------------------------------------------------------
# Static states: logic and leakage
# ---------------------------------------------------------------------------

@dataclass
class StaticState:
    levels: dict            # {pin: 0 or 1}
    output: float           # V
    current: float          # A, drawn from the supply
    leakage: float          # nW


def leakage_currents(statics):
    """Supply current of every input vector, keyed as ArcRunner.leakage expects."""
    return {tuple(sorted(state.levels.items())): state.current for state in statics}


def run_states(cell, conditions_, header, netlist, folder):
    """Output level and leakage at every input vector, checked against the function."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = list(cell.states())
    block = Template(VECTOR_BLOCK.read_text())
    text = Template(STATE_DECK.read_text()).substitute(
        cell=cell.name, corner=conditions_.corner, header=header, netlist=netlist,
        temp=_si(conditions_.temp), vdd=_si(conditions_.vdd),
        input_sources="\n".join(f"vin_{pin} {pin} 0 0" for pin in cell.inputs),
        ports=" ".join(_node(port, cell) for port in cell.ports),
        vectors="\n".join(block.substitute(
            number=number, output=cell.output,
            levels="\n".join(f"alter vin_{pin} = {_si(level * conditions_.vdd)}" for pin, level in levels.items()))
            for number, levels in enumerate(vectors)))
    (folder / "states.sp").write_text(text)
    jobs.run_one(jobs.ngspice_job(folder, "states.sp", "states.log", conditions_.spice_start))
    log = folder / "states.log"
    blocks = parse_blocks(log.read_text(), "vector", ("level", "supply"), log)

    out = []
    vdd = conditions_.vdd
    for number, levels in enumerate(vectors):
        if number not in blocks:
            raise CharacteriseError(f"{log}: no result of vector {number} of {len(vectors)}")
        level = blocks[number]["level"]
        expected = cell.function(levels) * vdd
        if abs(level - expected) > LOGIC_MARGIN * vdd:
            raise CharacteriseError(f"{folder}: {cell.name} at {conditions_.corner}: {cell.output} is {level:.3f} V "
                                    f"at {cells_module.state_when(levels)}, its function {cell.function.text} "
                                    f"gives {expected:.2f} V")
        current = -blocks[number]["supply"]
        out.append(StaticState(levels, level, current, vdd * current * 1e9))
    return out
