# ---------------------------------------------------------------------------
# stage.py: driver-line-receiver stages, OpenSTA against ngspice
# ---------------------------------------------------------------------------

import dataclasses
import json
import math
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from enfringe import jobs, samples
from enfringe.cells import cells as cells_module
from enfringe.cells import characterise
from enfringe.prove import ladders, reference
from enfringe.prove import stage_replay as replay
from enfringe.prove import stage_sta as sta
from enfringe.rc import extract, models
from enfringe.rc.structures import Family, Structure, format_um
from enfringe.write import ladder

# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

# every written combinational driver, by its timed pin
DRIVERS = (
    ("sky130_fd_sc_hd__inv_1",   "A"),
    ("sky130_fd_sc_hd__buf_8",   "A"),
    ("sky130_fd_sc_hd__a21oi_2", "B1"),
    ("sky130_fd_sc_hd__a21oi_2", "A1"),
    ("sky130_fd_sc_hd__mux2_4",  "S"),
    ("sky130_fd_sc_hd__mux2_4",  "A0"),
    ("sky130_fd_sc_hd__nor3_1",  "A"),
    ("sky130_fd_sc_hd__nor3_1",  "C"),
)

FAMILIES = ("met2_over_met1", "met3_over_sub")
COUNT    = 5
LINES    = (("middle", 2), ("edge", 0))
CORNERS  = ("tt", "ss", "ff")

# lengths as shares of the longest within the slew limit
FRACTIONS = (0.125, 0.25, 0.5, 1.0)

INPUT_SLEW = 0.1            # ns, at the driver input
LOAD       = 0.005          # pF, on the receiver output, inside inv_1's table

# length search: doubling grid, then halving to the resolution
RESOLUTION = 10.0           # um
GRID       = tuple(RESOLUTION * 2 ** power for power in range(1, 13))

# networks in the driver's stage: the reference with couplings grounded (the stage
# figure), the deck's own reduced ladder (OpenSTA's delay calculation alone), and the
# reference with the quiet lines held by their drivers (the crosstalk gap)
NETWORKS = ("reference", "deck", "held")

STAGE   = Path("stage")
RESULTS = "stages.csv"
LENGTHS = "lengths.csv"

LIMIT_PCT = 10.0

CELL_NAME       = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', re.M)


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Driver:
    cell: str
    pin: str
    output: str
    sides: tuple            # other inputs, in port order
    state: object           # cells.SideState at which the other inputs are tied
    tag: str = ""           # the sense, for a pin that sets its output both ways

    @property
    def name(self):
        name = f"{self.cell.removeprefix(cells_module.CELL_LIBRARY + '__')}_{self.pin}"
        return f"{name}_{self.tag}" if self.tag else name

    @property
    def short(self):
        return self.cell.removeprefix(cells_module.CELL_LIBRARY + "__")


@dataclass(frozen=True)
class Stage:
    driver: Driver
    corner: str
    family: str
    line: str               # middle or edge
    length: float           # um
    fraction: float

    @property
    def victim(self):
        return dict(LINES)[self.line]

    @property
    def key(self):
        return f"{self.driver.name}_{self.corner}_{self.family}_{self.line}_l{format_um(self.length)}"


def drivers(kit, build, corner):
    """Driver of every timed pin at a corner, once for each sense in which the pin sets
    the output. The other inputs are tied to the slowest state of that sense: the state
    whose conditional arc has the largest mean cell delay in the corner's characterised
    tables, or the first state (in port order, from all low) where the tables hold no
    conditional arc because the states lie together. Left as ports, the other inputs
    would let OpenSTA merge the slews of their own arcs into the driven pin."""
    liberty = Path(kit.corner("tt").liberty)
    text = liberty.read_text()
    out = []
    for cell_name, pin in DRIVERS:
        cell = cells_module.load_cell(kit, cell_name, text, liberty)
        arc = next((arc for arc in cell.arcs() if arc.pin == pin), None)
        if arc is None:
            raise StageError(f"{cell_name} has no arc from {pin}")
        sides = tuple(name for name in cell.inputs if name != pin)
        means = conditional_means(Path(build) / "cells" / corner / f"{cell_name}.json", pin)
        senses = arc.senses()
        for sense in senses:
            states = [state for state in arc.states if state.sense == sense]
            timed = [state for state in states if state.when in means]
            state = max(timed, key=lambda chosen: means[chosen.when]) if timed else states[0]
            tag = {"positive_unate": "pos", "negative_unate": "neg"}[sense] if len(senses) > 1 else ""
            out.append(Driver(cell_name, pin, cell.output, sides, state, tag))
    return out


def conditional_means(path, pin):
    """{when: mean of cell_rise and cell_fall} of a pin's conditional arcs in a
    characterised cell (ns)."""
    if not Path(path).is_file():
        raise StageError(f"{path}: no characterised cell; the cell stage writes it")
    try:
        timing = json.loads(Path(path).read_text())["timing"]
        means = {}
        for group in timing:
            if group["related_pin"] != pin or not group["when"]:
                continue
            values = [value for name in ("cell_rise", "cell_fall")
                      for row in group["tables"][name]["values"] for value in row]
            means[group["when"]] = sum(values) / len(values)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise StageError(f"{path}: unreadable timing of pin {pin} ({error})") from None
    return means


def structure_of(kit, family, length):
    parsed = Family.parse(family)
    layer = kit.layer(parsed.layer)
    return Structure(parsed, layer.min_width, layer.min_spacing, COUNT, length)


# ---------------------------------------------------------------------------
# Written Liberty
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    path: Path
    cells: tuple
    max_transition: float   # ns
    ramp_per_slew: float    # full input ramp over the transition, from the driver waveform
    temp: float             # C
    vdd: float              # V
    max_capacitance: dict   # cell -> pF on its output


def read_library(kit, build, corner):
    """The written Liberty of a corner; its thresholds, temperature and supply must be
    those the replay takes."""
    found = sorted((Path(build) / "lib" / corner).glob("*.lib"))
    if len(found) != 1:
        raise StageError(f"{Path(build) / 'lib' / corner}: {len(found)} Liberty files, not one")
    path = found[0]
    text = path.read_text()
    numbers = {}
    for name in ("default_max_transition", "nom_temperature", "nom_voltage"):
        match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", text, re.M)
        if not match:
            raise StageError(f"{path}: no {name}")
        numbers[name] = float(match.group(1))
    point = kit.corner(corner)
    if numbers["nom_temperature"] != point.temp or numbers["nom_voltage"] != point.vdd:
        raise StageError(f"{path}: {numbers['nom_temperature']:g} C and {numbers['nom_voltage']:g} V, but the "
                         f"replay of corner {corner} runs at {point.temp:g} C and {point.vdd:g} V")
    kit_conditions = characterise.conditions(kit, corner)
    wanted = (0.5, 0.5, replay.SLEW_LOW, replay.SLEW_HIGH)
    if (kit_conditions.delay_input, kit_conditions.delay_output, kit_conditions.slew_lower,
            kit_conditions.slew_upper) != wanted:
        raise StageError(f"{kit.corner(corner).liberty}: thresholds are not 50% and 20% to 80%")
    ratio = characterise.ramp_ratio(characterise.header_part(text, path), replay.SLEW_LOW, replay.SLEW_HIGH, path)
    cells = tuple(CELL_NAME.findall(text))
    return Library(path, cells, numbers["default_max_transition"], ratio, point.temp, point.vdd,
                   {cell: output_max_capacitance(text, cell, path) for cell in cells})


def output_max_capacitance(text, cell, source):
    """max_capacitance of a cell's one output pin (pF)."""
    block = cells_module.liberty_cell_block(text, cell, source)
    output, _ = cells_module.liberty_output(block, source)
    pin = re.search(rf'pin\s*\(\s*"?{re.escape(output)}"?\s*\)\s*{{(.*?)}}', block, re.S)
    found = re.search(r"max_capacitance\s*:\s*([-+0-9.eE]+)\s*;", pin.group(1)) if pin else None
    if not found:
        raise StageError(f"{source}: {cell} has no max_capacitance on {output}")
    return float(found.group(1))


# ---------------------------------------------------------------------------
# Length rule
# ---------------------------------------------------------------------------

class LengthSearch:
    """Longest multiple of the resolution whose slew stays within the limit: the
    doubling grid first, then halving between its last pass and first miss."""

    def __init__(self, label, limit, grid=GRID, resolution=RESOLUTION):
        if any(value % resolution for value in grid) or list(grid) != sorted(set(grid)):
            raise StageError(f"{label}: the length grid must rise in multiples of {resolution} um")
        self.label, self.limit, self.grid, self.resolution = label, limit, tuple(grid), resolution
        self.slews = {}
        self.low = self.high = None

    def wanted(self):
        """Lengths to time next; empty once the longest is known."""
        missing = [length for length in self.grid if length not in self.slews]
        if missing:
            return missing
        if self.low is None:
            self._bracket()
        low, high = round(self.low / self.resolution), round(self.high / self.resolution)
        if high - low <= 1:
            return []
        return [(low + high) // 2 * self.resolution]

    def give(self, length, slew):
        if not math.isfinite(slew) or slew <= 0:
            raise StageError(f"{self.label}: slew {slew} at {length:g} um is not a positive number")
        self.slews[length] = slew
        if self.low is not None and length not in self.grid:
            if slew <= self.limit:
                self.low = length
            else:
                self.high = length

    def _bracket(self):
        values = [self.slews[length] for length in self.grid]
        if any(later < earlier for earlier, later in zip(values, values[1:])):
            raise StageError(f"{self.label}: the receiver slew does not rise with length on the grid: {values}")
        if values[0] > self.limit:
            raise StageError(f"{self.label}: {values[0]:.4g} ns at {self.grid[0]:g} um is past the "
                             f"{self.limit:g} ns limit already")
        if values[-1] <= self.limit:
            raise StageError(f"{self.label}: {values[-1]:.4g} ns at {self.grid[-1]:g} um is still within the "
                             f"{self.limit:g} ns limit; the grid is too short")
        passing = [length for length, value in zip(self.grid, values) if value <= self.limit]
        self.low = passing[-1]
        self.high = self.grid[len(passing)]

    @property
    def longest(self):
        if self.wanted():
            raise StageError(f"{self.label}: the search has not finished")
        return self.low


def slew_of(found, key, edges=("rise", "fall")):
    """Largest receiver input slew of a stage over both edges (ns)."""
    return max(found[key][edge].pin("load/A", key).slew for edge in edges)


# ---------------------------------------------------------------------------
# OpenSTA runs
# ---------------------------------------------------------------------------

def _ladder(written, kit, stage):
    structure = structure_of(kit, stage.family, stage.length)
    if stage.family not in written:
        raise StageError(f"the Magic model at {stage.corner} has no family {stage.family}")
    return ladder.from_model(written[stage.family], structure, distance=COUNT - 1,
                             lines=sta.line_names(COUNT, stage.victim))


def sta_batch(kit, build, batch, folder, decks, libraries, workers=None, label="OpenSTA stages"):
    """One OpenSTA run per driver and corner over its stages; {key: reports}."""
    folder = Path(folder)
    by_run = {}
    for stage in batch:
        by_run.setdefault((stage.driver.name, stage.corner), []).append(stage)
    written = {corner: models.load(build, corner) for corner in {stage.corner for stage in batch}}
    runs = []
    for (name, corner), stages in by_run.items():
        run = folder / f"{name}_{corner}"
        if run.exists():
            shutil.rmtree(run)
        listed = []
        for stage in stages:
            verilog, spef_path = sta.write_stage(run, stage.key, stage.driver.cell, stage.driver.pin,
                                                 stage.driver.output, dict(stage.driver.state.levels),
                                                 _ladder(written[corner], kit, stage))
            listed.append((stage.key, verilog, spef_path, stage.driver.pin, stage.driver.output))
        settings = sta.Settings(libraries[corner].path, INPUT_SLEW, LOAD, subckts_file(build, corner),
                                Path(build) / "cells" / corner / "models.spice")
        runs.append((sta.job(run, settings, listed, decks), [stage.key for stage in stages]))
    try:
        jobs.run_all([job for job, _ in runs], workers, label)
    except jobs.JobError as error:
        raise StageError(str(error)) from None
    found = {}
    for job, keys in runs:
        found |= sta.read_log(job.folder, keys, decks)
    return found


def subckts(build, corner):
    """The corner's cell subcircuits with every device line indented by one space:
    write_path_spice takes the last word of an X line as a cell, and the kit's
    device lines end in l=150000u."""
    source = Path(build) / "cells" / corner / "cells.spice"
    if not source.is_file():
        raise StageError(f"{source}: no cell subcircuits; the cell stage writes them")
    target = subckts_file(build, corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(re.sub(r"^([XxMm])", r" \1", source.read_text(), flags=re.M))
    return target


def search_lengths(kit, build, drivers_, libraries, workers=None):
    """{(driver, corner, family): longest length} by the slew rule, and the slews timed
    on the way; drivers_ holds each corner's drivers."""
    searches = {}
    for corner, library in libraries.items():
        for driver in drivers_[corner]:
            if driver.cell not in library.cells:
                continue
            for family in FAMILIES:
                label = f"{driver.name} {corner} {family}"
                searches[(driver, corner, family)] = LengthSearch(label, library.max_transition)
    folder = Path(build) / STAGE / "run" / "lengths"
    began = time.monotonic()
    for round_number in range(1, 64):
        batch, asked = [], []
        for (driver, corner, family), search in searches.items():
            for length in search.wanted():
                for line, _ in LINES:
                    batch.append(Stage(driver, corner, family, line, length, math.nan))
                asked.append((search, driver, corner, family, length))
        if not batch:
            break
        found = sta_batch(kit, build, batch, folder, False, libraries, workers, f"length round {round_number}")
        for search, driver, corner, family, length in asked:
            keys = [Stage(driver, corner, family, line, length, math.nan).key for line, _ in LINES]
            search.give(length, max(slew_of(found, key) for key in keys))
        open_count = sum(1 for search in searches.values() if search.wanted())
        print(f"stage lengths: round {round_number}, {len(searches) - open_count} of {len(searches)} searches "
              f"done, {time.monotonic() - began:.0f} s", flush=True)
    else:
        raise StageError("the length searches did not finish within their round count")
    rows = []
    for (driver, corner, family), search in searches.items():
        for length, slew in sorted(search.slews.items()):
            rows.append({"driver": driver.name, "corner": corner, "family": family, "length_um": length,
                         "slew_ns": slew, "longest": length == search.longest})
    return {(driver, corner, family): search.longest for (driver, corner, family), search in searches.items()}, \
        pd.DataFrame(rows)


def sample_key(stage):
    return (stage.driver.short, stage.driver.pin, stage.driver.state.sense, stage.corner, stage.family, stage.line,
            stage.fraction)


def stages_of(longest, fractions):
    out = []
    for (driver, corner, family), length in longest.items():
        for fraction in fractions:
            for line, _ in LINES:
                out.append(Stage(driver, corner, family, line, length * fraction, fraction))
    return out


# ---------------------------------------------------------------------------
# References
# ---------------------------------------------------------------------------

def bus_key(corner, structure):
    return f"{corner}_{structure.name}"


def references(kit, build, stages_, workers=None):
    """{bus key: (BusValues, K_ref)} of every stage bus: Magic's extraction of the very
    bus, converged as the replay rows' references are."""
    buses = {}
    for stage in stages_:
        structure = structure_of(kit, stage.family, stage.length)
        buses.setdefault(stage.corner, {})[structure.name] = structure
    values = {}
    for corner, structures in buses.items():
        run_dir = Path(build) / STAGE / "run" / "extract" / corner
        if run_dir.exists():
            shutil.rmtree(run_dir)
        frame = extract.extract(list(structures.values()), corner, kit, run_dir, workers).frame
        for structure in structures.values():
            values[bus_key(corner, structure)] = reference.magic_values(
                frame, structure, corner, ladders.sheet_ohm(kit, structure, corner))
    folder = Path(build) / STAGE / "run" / "reference"
    if folder.exists():
        shutil.rmtree(folder)
    items = [(key, bus, ladders.bus_cases(COUNT), ladders.BUS_STIMULUS) for key, bus in values.items()]
    found = reference.converge(items, folder, workers, label="stage reference convergence")
    return {key: (bus, result.sections) for (key, bus, _, _), result in zip(items, found)}


# ---------------------------------------------------------------------------
# Replay networks
# ---------------------------------------------------------------------------

def victim_first(bus, victim):
    return bus.reordered([victim] + [line for line in range(bus.count) if line != victim])


def _node(deck, sections, quiet):
    output = f"{deck.driver}/{deck.pins[1]}"

    def node(line, index):
        if index == 0:
            return output if line == 0 else quiet[line][0]
        if index == sections:
            return "load/A" if line == 0 else quiet[line][1]
        return f"ref{line}_{index}"
    return node


def _si(elements):
    return [(name, a, b, value * (1e-15 if unit == "f" else 1.0)) for name, a, b, value, unit in elements]


def grounded_network(deck, bus, victim, sections):
    """The victim line of the reference with every coupling tied to ground at full value."""
    ordered = victim_first(bus, victim).grounded()
    alone = reference.BusValues(ordered.name, ordered.length, ordered.resistance[:1], ordered.ground[:1], {})
    return replay.Network(_si(reference.elements(alone, sections, _node(deck, sections, {}))))


def held_network(deck, bus, victim, sections, cell_ports, supply):
    """The whole reference bus, every quiet line held by an inverter whose input is low
    and read by an inverter, as in the stage Verilog."""
    ordered = victim_first(bus, victim)

    # every pair stands, a missing one at zero, so the edge and middle lines share a shape
    ordered.coupling = {(i, j): ordered.coupling.get((i, j), 0.0)
                        for i in range(bus.count) for j in range(i + 1, bus.count)}
    quiet = {line: (f"hold{line}_y", f"recv{line}_a") for line in range(1, bus.count)}
    node = _node(deck, sections, quiet)
    elements = _si(reference.elements(ordered, sections, node, keep_zero=True))
    fixed = [f"vhold_vpwr hold_vpwr 0 {supply:.9g}", "vhold_vgnd hold_vgnd 0 0"]
    for line, (near, far) in quiet.items():
        fixed.append(_cell_line(f"xhold{line}", sta.HOLDER, cell_ports,
                                {"A": "hold_vgnd", "Y": near}))
        fixed.append(_cell_line(f"xrecv{line}", sta.RECEIVER, cell_ports,
                                {"A": far, "Y": f"recv{line}_y"}))
    return replay.Network(elements, fixed)


def _cell_line(instance, cell, cell_ports, signals):
    supplies = {"VGND": "hold_vgnd", "VNB": "hold_vgnd", "VPB": "hold_vpwr", "VPWR": "hold_vpwr"}
    ports = cell_ports[cell]
    nodes = [signals.get(port) or supplies.get(port) for port in ports]
    if None in nodes:
        raise StageError(f"{cell}: port {ports[nodes.index(None)]} has no connection")
    return f"{instance} {' '.join(nodes)} {cell}"


def subckts_file(build, corner):
    return Path(build) / STAGE / corner / "cells_indented.spice"


def same_cells(deck, cells):
    """The deck with the corner's indented cell file in place of its own copy, once
    every subcircuit of its copy is found there word for word."""
    blocks = re.findall(r"^\.subckt .*?^\.ends", Path(deck.subckts).read_text(), re.M | re.S | re.I)
    whole = Path(cells).read_text()
    if not blocks:
        raise StageError(f"{deck.subckts}: no subcircuit")
    for block in blocks:
        if block not in whole:
            raise StageError(f"{deck.subckts}: {block.split()[1]} is not the one in {cells}")
    return dataclasses.replace(deck, subckts=str(Path(cells).resolve()))


def cell_ports(path):
    """{cell: ports} of a .subckt file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = tuple(words[2:])
    return found


# ---------------------------------------------------------------------------
# Replays
# ---------------------------------------------------------------------------

def input_pwl(library, supply, edge):
    """The Liberty's driver waveform at the stage's input slew, a straight ramp, in s and V."""
    full = library.ramp_per_slew * INPUT_SLEW * 1e-9
    if edge == "rise":
        return [(0.0, 0.0), (full, supply)]
    return [(0.0, supply), (full, 0.0)]


def check_pwl(deck, pwl):
    """The deck's input edge must be the Liberty's: within 0.1% of its full-swing time."""
    _, _, full = replay.ramp_of(deck)
    if abs(full - pwl[-1][0]) > 1e-3 * pwl[-1][0]:
        raise StageError(f"{deck.path}: the input ramp takes {full:.6g} s, the Liberty's driver waveform "
                         f"{pwl[-1][0]:.6g} s")


def replay_run(stage, edge, deck, network_name, network, library):
    """The run of one network in place of the deck's net, at the deck's side state."""
    supply = deck.sources.get("VPWR", (None, None))[1]
    if supply is None:
        raise StageError(f"{deck.path}: the driver has no VPWR source")
    if deck.pins != (stage.driver.pin, stage.driver.output):
        raise StageError(f"{deck.path}: the deck times {deck.pins[0]} to {deck.pins[1]}, not "
                         f"{stage.driver.pin} to {stage.driver.output}")
    if deck.edges[0] != edge:
        raise StageError(f"{deck.path}: the deck's input edge is {deck.edges[0]}, not {edge}")
    if abs(supply - library.vdd) > 1e-6:
        raise StageError(f"{deck.path}: the driver's supply is {supply:g} V, the Liberty's {library.vdd:g} V")
    state = stage.driver.state
    levels = {pin: level * supply for pin, level in state.levels}
    for pin, level in levels.items():
        if pin not in deck.sources or abs(deck.sources[pin][1] - level) > 1e-3:
            raise StageError(f"{deck.path}: side pin {pin} is not held at {level:g} V in the deck")
    pwl = input_pwl(library, supply, edge)
    check_pwl(deck, pwl)
    tail = deck.pwl[-1][0]
    copy = dataclasses.replace(deck, pwl=pwl + [(max(tail, pwl[-1][0] * 2), pwl[-1][1])])
    driver_edge = edge if state.sense == "positive_unate" else replay.OPPOSITE[edge]
    return replay.Run(f"{stage.key} {edge} {network_name}", copy, network, levels, supply, driver_edge)


def build_runs(build, stages_, buses, sections_of, libraries, kit):
    """[(stage, edge, network, Run)] of every replay, from the decks of the OpenSTA runs."""
    out = []
    for stage in stages_:
        folder = Path(build) / STAGE / "run" / "sta" / f"{stage.driver.name}_{stage.corner}"
        bus, _ = buses[bus_key(stage.corner, structure_of(kit, stage.family, stage.length))]
        sections = sections_of[(stage.driver.name, stage.corner)]
        cells = subckts_file(build, stage.corner)
        ports = cell_ports(cells)
        for edge in ("rise", "fall"):
            deck = same_cells(replay.read_deck(folder / f"{stage.key}_{edge}_1.sp", sta.VICTIM, "drive"), cells)
            supply = deck.sources.get("VPWR", (None, None))[1]
            networks = {
                "reference": grounded_network(deck, bus, stage.victim, sections),
                "deck": replay.Network(list(deck.elements)),
                "held": held_network(deck, bus, stage.victim, sections, ports, supply),
            }
            for name in NETWORKS:
                out.append((stage, edge, name, replay_run(stage, edge, deck, name, networks[name],
                                                          libraries[stage.corner])))
    return out


def run_replays(kit, build, runs, workers=None):
    """Group the runs by shape, one ngspice process per group; measures of every run."""
    folder = Path(build) / STAGE / "run" / "replay"
    if folder.exists():
        shutil.rmtree(folder)
    groups = {}
    for index, (stage, _, network, run) in enumerate(runs):
        temp = kit.corner(stage.corner).temp
        key = (stage.driver.name, stage.corner, network, replay.shape(run, temp, LOAD * 1e-12))
        groups.setdefault(key, []).append(index)
    batch, order = [], []
    start = kit.spice_start()
    for number, ((name, corner, network, _), indices) in enumerate(groups.items()):
        temp = kit.corner(corner).temp
        batch.append((folder / f"{name}_{corner}_{network}_{number:03d}", [runs[i][3] for i in indices], temp,
                      LOAD * 1e-12, start))
        order.append(indices)
    measured = replay.replay(batch, workers, "stage replays")
    out = [None] * len(runs)
    for indices, values in zip(order, measured):
        for index, value in zip(indices, values):
            out[index] = value
    return out


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def relative_pct(value, reference_value):
    if not (math.isfinite(reference_value) and reference_value > 0):
        raise StageError(f"reference arrival {reference_value} cannot scale an error")
    return 100.0 * (value - reference_value) / reference_value


def table(stages_, found, runs, measured, buses, sections_of, kit, libraries):
    """One row per stage and input edge."""
    by_point = {}
    for (stage, edge, network, _), values in zip(runs, measured):
        if (stage.key, edge, network) in by_point:
            raise StageError(f"{stage.key} {edge}: two {network} replays")
        by_point[(stage.key, edge, network)] = values
    rows = []
    for stage in stages_:
        structure = structure_of(kit, stage.family, stage.length)
        _, k_ref = buses[bus_key(stage.corner, structure)]
        max_capacitance = libraries[stage.corner].max_capacitance[stage.driver.cell]
        for edge in ("rise", "fall"):
            path = found[stage.key][edge]
            where = f"{stage.key} {edge}"
            driven = path.pin(f"drive/{stage.driver.output}", where)
            received = path.pin("load/A", where)
            arrival = list(path.pins.values())[-1].time
            cell_delay, _, arc_slew = sta.arc_delay(found[stage.key]["drive"], (edge, driven.edge), driven.delay,
                                                    where)
            receiving = path.pin("load/Y", where)
            receiver_delay, _, _ = sta.arc_delay(found[stage.key]["load"], (driven.edge, receiving.edge),
                                                 receiving.delay, where)
            if arc_slew is None:
                raise StageError(f"{where}: report_dcalc gives no driver waveform slew for the driver's arc")
            mine, deck, held = (by_point[(stage.key, edge, network)] for network in NETWORKS)
            rows.append({
                "cell": stage.driver.short, "pin": stage.driver.pin, "sense": stage.driver.state.sense,
                "corner": stage.corner,
                "family": stage.family, "line": stage.line, "length_um": stage.length, "fraction": stage.fraction,
                "edge": edge, "sta_arrival_ns": arrival, "replay_arrival_ns": mine["arrival"] * 1e9,
                "error_pct": relative_pct(arrival, mine["arrival"] * 1e9),
                "deck_arrival_ns": deck["arrival"] * 1e9,
                "dcalc_pct": relative_pct(arrival, deck["arrival"] * 1e9),
                "network_pct": relative_pct(deck["arrival"], mine["arrival"]),
                "held_arrival_ns": held["arrival"] * 1e9,
                "held_gap_pct": relative_pct(held["arrival"], mine["arrival"]),
                "sta_driver_delay_ns": cell_delay, "sta_receiver_delay_ns": receiver_delay,
                "sta_driver_slew_ns": driven.slew, "sta_arc_slew_ns": arc_slew,
                "slew_merge_pct": relative_pct(driven.slew, arc_slew),
                "replay_driver_slew_ns": mine["driver_slew"] * 1e9,
                "sta_wire_ns": received.delay, "replay_wire_ns": mine["wire"] * 1e9,
                "sta_receiver_slew_ns": received.slew, "replay_receiver_slew_ns": mine["receiver_slew"] * 1e9,
                "receiver_slew_pct": relative_pct(received.slew, mine["receiver_slew"] * 1e9),
                "net_cap_pf": driven.cap,
                "past_max_capacitance_pct": 100.0 * (driven.cap / max_capacitance - 1.0),
                "side_state": stage.driver.state.label, "k_ref": k_ref,
                "sections": sections_of[(stage.driver.name, stage.corner)],
            })
    return pd.DataFrame(rows)


def worst(frame, column="error_pct"):
    """Row of the largest |value|; the first of equals."""
    if frame.empty:
        raise StageError("no stage result to judge")
    magnitude = frame[column].abs()
    if magnitude.isna().any():
        raise StageError(f"a stage {column} is not a number")
    return frame.loc[magnitude.idxmax()]


def read_results(build):
    path = Path(build) / STAGE / RESULTS
    if not path.is_file():
        raise StageError(f"{path}: missing; make run writes the stage table")
    frame = pd.read_csv(path)
    judged = ["error_pct", "dcalc_pct", "held_gap_pct", "receiver_slew_pct"]
    for column in ["cell", "pin", "corner"] + judged:
        if column not in frame.columns:
            raise StageError(f"{path}: no column {column}")
    if frame[judged].isna().any().any():
        raise StageError(f"{path}: an error is not a number")
    return frame


def figures(build, cell, corner):
    """Printed figures of one driver cell at one corner."""
    frame = read_results(build)
    short = cell.removeprefix(cells_module.CELL_LIBRARY + "__")
    mine = frame[(frame["cell"] == short) & (frame["corner"] == corner)]
    if mine.empty:
        raise StageError(f"{Path(build) / STAGE / RESULTS}: no stage of {short} at {corner}")
    top = worst(mine)
    gap = worst(mine, "held_gap_pct")
    term = worst(mine, "dcalc_pct")
    slew = worst(mine, "receiver_slew_pct")
    values = {"delay_worst_pct": abs(float(top["error_pct"])), "dcalc_worst_pct": abs(float(term["dcalc_pct"])),
              "held_gap_pct": float(gap["held_gap_pct"]), "slew_worst_pct": abs(float(slew["receiver_slew_pct"])),
              "points": len(mine)}
    return values, top


# ---------------------------------------------------------------------------
# make run stage
# ---------------------------------------------------------------------------

def run(kit, build="build", workers=None, sample=None):
    """Every stage at every share of the longest length; a sample (samples.StageSample)
    takes its shares and listed stages while the digest of the inputs holds."""
    build = Path(build)
    began = time.monotonic()
    digest = samples.stage_digest(kit, build, CORNERS)
    samples.record_digest(build, "stages", digest, "all" if sample is None else "ci")
    if sample is not None and sample.digest != digest:
        print("note: the stage timing's inputs differ from the committed stage sample's, so every stage is timed",
              flush=True)
        sample = None
    libraries = {corner: read_library(kit, build, corner) for corner in CORNERS}
    for corner in CORNERS:
        subckts(build, corner)
    drivers_ = {corner: drivers(kit, build, corner) for corner in CORNERS}

    longest, searched = search_lengths(kit, build, drivers_, libraries, workers)
    folder = build / STAGE
    folder.mkdir(parents=True, exist_ok=True)
    searched.to_csv(folder / LENGTHS, index=False, float_format="%.9g")
    stages_ = stages_of(longest, FRACTIONS)
    if sample is not None:
        stages_ = [stage for stage in stages_ if sample.holds(sample_key(stage))]
    print(f"stage lengths fixed: {len(longest)} searches, {len(stages_)} stages, {time.monotonic() - began:.0f} s",
          flush=True)

    buses = references(kit, build, stages_, workers)
    sections_of = {}
    for stage in stages_:
        _, k_ref = buses[bus_key(stage.corner, structure_of(kit, stage.family, stage.length))]
        name = (stage.driver.name, stage.corner)
        sections_of[name] = max(sections_of.get(name, 0), k_ref)
    print(f"stage references converged: {len(buses)} buses, {time.monotonic() - began:.0f} s", flush=True)

    found = sta_batch(kit, build, stages_, folder / "run" / "sta", True, libraries, workers, "OpenSTA stages")
    runs = build_runs(build, stages_, buses, sections_of, libraries, kit)
    measured = run_replays(kit, build, runs, workers)
    frame = table(stages_, found, runs, measured, buses, sections_of, kit, libraries)
    frame.to_csv(folder / RESULTS, index=False, float_format="%.9g")
    for cell, mine in frame.groupby("cell", sort=False):
        top = worst(mine)
        print(f"stage {cell}: worst {top['error_pct']:+.3f}% ({top['pin']} {top['corner']} {top['family']} "
              f"{top['line']} {top['length_um']:g} um {top['edge']}), delay calculation worst "
              f"{worst(mine, 'dcalc_pct')['dcalc_pct']:+.3f}%", flush=True)
    loaded = frame[frame["past_max_capacitance_pct"] > 0].drop_duplicates(
        ["cell", "pin", "sense", "corner", "family", "line", "length_um"])
    for _, row in loaded.iterrows():
        print(f"stage load past max_capacitance: {row['cell']} {row['pin']} {row['corner']} {row['family']} "
              f"{row['line']} {row['length_um']:g} um: {row['net_cap_pf']:.4g} pF, "
              f"{row['past_max_capacitance_pct']:+.1f}%", flush=True)
    limits = frame["corner"].map(lambda corner: libraries[corner].max_transition)
    slow = frame[(frame["fraction"] == 1.0) & (frame["replay_receiver_slew_ns"] > limits)]
    for _, row in slow.iterrows():
        print(f"stage slew past the limit in ngspice: {row['cell']} {row['pin']} {row['corner']} {row['family']} "
              f"{row['line']} {row['length_um']:g} um {row['edge']}: {row['replay_receiver_slew_ns']:.4g} ns "
              f"(OpenSTA {row['sta_receiver_slew_ns']:.4g} ns)", flush=True)
    past = frame[frame["error_pct"].abs() > LIMIT_PCT]
    for _, row in past.iterrows():
        print(f"stage past {LIMIT_PCT:g}%: {row['cell']} {row['pin']} {row['corner']} {row['family']} {row['line']} "
              f"{row['length_um']:g} um {row['edge']}: {row['error_pct']:+.3f}%", flush=True)
    return time.monotonic() - began
