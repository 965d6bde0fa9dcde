# ---------------------------------------------------------------------------
# stage_replay.py: write_path_spice decks replayed in ngspice
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from enfringe import jobs
from enfringe.prove.replay import printed

DECK = "replay.sp"
LOG  = "replay.log"

# slew thresholds of the Liberty (share of the swing)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# the step is the smaller of the input ramp and the window over these counts; halving
# it twice moved no arrival of two groups of 16 runs by more than 0.04%
RAMP_STEPS   = 10
WINDOW_STEPS = 250

MEASURES = ("arrival", "driver_slew", "receiver_slew", "wire")

TITLE    = re.compile(r"^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])\s*$")
INCLUDE  = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.I)
TRAN     = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s*$", re.I)
PWL      = re.compile(r"^(v\w*)\s+(\S+)\s+0\s+pwl\($", re.I)
POINT    = re.compile(r"^\+\s*(\S+)\s+(\S+)\s*$")
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.I)
GATE     = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)\s*$")
SOURCE   = re.compile(r"^(v\w*)\s+(\S+)/(\w+)\s+0\s+(\S+)\s*$", re.I)
ELEMENT  = re.compile(r"^([RC]\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
RESULT   = re.compile(r"^(r\d+_[a-z_]+) = (\S*)[ \t]*$", re.M)

EDGE     = {"^": "rise", "v": "fall"}
OPPOSITE = {"rise": "fall", "fall": "rise"}


class StageReplayError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck reading
# ---------------------------------------------------------------------------

@dataclass
class Deck:
    """A write_path_spice deck taken apart: its input source, stage instances and
    subcircuits, and the net lines of the driver's stage."""
    path: Path
    start: str              # input port
    end: str                # output port
    edges: tuple            # (input edge, output edge) of the path
    models: str
    subckts: str
    stop: float             # s, OpenSTA's window
    source: str             # input source element
    pwl: list               # [(s, V)]
    instances: list         # stage instance lines
    blocks: list            # [(name, [lines])] of the stage subcircuits
    driver: str             # instance of the driving gate
    stage: str              # its stage subcircuit
    call: str               # the stage instance that calls it
    pins: tuple             # (input pin, output pin) of the driving gate
    sources: dict           # pin -> (element, volts) of the driving gate's fixed inputs
    net: str
    elements: list          # [(element, node, node, value)] of the net, SI
    span: tuple             # (first, past last) line of the net inside the stage block


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StageReplayError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StageReplayError(f"{where}: {text!r} is not finite")
    return value


def read_deck(path, net, driver):
    """Parse a write_path_spice deck; net is the wire to replace, driver the gate on it."""
    path = Path(path)
    if not path.is_file():
        raise StageReplayError(f"{path}: no write_path_spice deck")
    lines = path.read_text().splitlines()
    if not lines:
        raise StageReplayError(f"{path}: the deck is empty")
    title = TITLE.match(lines[0])
    if not title:
        raise StageReplayError(f"{path}:1: not a write_path_spice title line: {lines[0]!r}")

    includes, stop, source, pwl, instances, blocks = [], None, None, [], [], []
    number = 1
    while number < len(lines):
        line = lines[number].strip()
        where = f"{path}:{number + 1}"
        number += 1
        if not line or line.startswith("*") or line.lower().startswith(".print") or line.lower() == ".end":
            continue
        if INCLUDE.match(line):
            includes.append(INCLUDE.match(line).group(1))
        elif TRAN.match(line):
            stop = _float(TRAN.match(line).group(2), where)
        elif PWL.match(line):
            source = PWL.match(line).group(1)
            if PWL.match(line).group(2) != title.group(1):
                raise StageReplayError(f"{where}: the pwl source drives {PWL.match(line).group(2)}, "
                                       f"not the path's start {title.group(1)}")
            while number < len(lines) and lines[number].strip() != "+)":
                point = POINT.match(lines[number].strip())
                if not point:
                    raise StageReplayError(f"{path}:{number + 1}: unparsed pwl point: {lines[number]!r}")
                pwl.append((_float(point.group(1), where), _float(point.group(2), where)))
                number += 1
            if number == len(lines):
                raise StageReplayError(f"{where}: the pwl source is not closed")
            number += 1
        elif line.lower().startswith("xstage"):
            instances.append(line)
        elif SUBCKT.match(line):
            name = SUBCKT.match(line).group(1)
            body = [line]
            while number < len(lines) and not lines[number].strip().lower().startswith(".ends"):
                body.append(lines[number].rstrip())
                number += 1
            if number == len(lines):
                raise StageReplayError(f"{where}: subcircuit {name} has no .ends")
            body.append(".ends")
            number += 1
            blocks.append((name, body))
        else:
            raise StageReplayError(f"{where}: unparsed deck line: {line!r}")

    if len(includes) != 2 or not includes[1].endswith(".subckt"):
        raise StageReplayError(f"{path}: expected the model file and the cell .subckt file, found {includes}")
    if stop is None or stop <= 0:
        raise StageReplayError(f"{path}: no .tran window")
    if source is None or len(pwl) < 2:
        raise StageReplayError(f"{path}: no pwl input source")

    # the driver's stage and its net
    stage = None
    for name, body in blocks:
        gate = next((GATE.match(line) for line in body if GATE.match(line)), None)
        if gate and gate.group(1) == driver:
            stage, pins, block = name, (gate.group(2), gate.group(3)), body
            break
    if stage is None:
        raise StageReplayError(f"{path}: no stage subcircuit with '* Gate {driver}'")
    first = next((index for index, line in enumerate(block) if line.strip() == f"* Net {net}"), None)
    if first is None:
        raise StageReplayError(f"{path}: no '* Net {net}' line in stage {stage}, so its net lines can't be found")
    elements = []
    for line in block[first + 1:-1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        element = ELEMENT.match(stripped)
        if not element:
            raise StageReplayError(f"{path}: unparsed net line of {net}: {stripped!r}")
        elements.append((element.group(1), element.group(2), element.group(3),
                         _float(element.group(4), f"{path} net {net}")))

    check_net(elements, f"{driver}/{pins[1]}", "load/A", f"{path}: net {net}")

    sources = {}
    for line in block[:first]:
        found = SOURCE.match(line.strip())
        if found and found.group(2) == driver:
            sources[found.group(3)] = (found.group(1), _float(found.group(4), f"{path} stage {stage}"))
    call = next((line.split()[0] for line in instances if line.split()[-1] == stage), None)
    if call is None:
        raise StageReplayError(f"{path}: no instance of stage {stage}")

    models, cells = (str(include if Path(include).is_absolute() else (path.parent / include).resolve())
                     for include in includes)
    return Deck(path, title.group(1), title.group(3), (EDGE[title.group(2)], EDGE[title.group(4)]),
                models, cells, stop, source, pwl, instances, blocks, driver, stage, call, pins,
                sources, net, elements, (first, len(block) - 1))


def check_net(elements, near, far, where):
    """Every capacitor of the net goes to ground, as OpenSTA's deck grounds each coupling,
    and its resistors join the driver's output to the receiver's input."""
    graph = nx.Graph()
    for name, a, b, _ in elements:
        if name.upper().startswith("C"):
            if "0" not in (a, b):
                raise StageReplayError(f"{where}: capacitor {name} joins {a} and {b}, not a node and ground")
        else:
            graph.add_edge(a, b)
    if near not in graph or far not in graph or not nx.has_path(graph, near, far):
        raise StageReplayError(f"{where}: its resistors do not join {near} to {far}")


def ramp_of(deck):
    """(first level, last level, full-swing time) of the deck's input edge: one
    monotonic ramp from time 0, then held."""
    times = [t for t, _ in deck.pwl]
    levels = [v for _, v in deck.pwl]
    first, last = levels[0], levels[-1]
    steps = [b - a for a, b in zip(levels, levels[1:])]
    if times[0] != 0 or first == last or any(b <= a for a, b in zip(times, times[1:])) \
            or any(step * (last - first) < 0 for step in steps):
        raise StageReplayError(f"{deck.path}: the input is not one ramp from time 0: {deck.pwl}")
    full = next(t for t, v in deck.pwl if v == last)
    return first, last, full


# ---------------------------------------------------------------------------
# Replay runs
# ---------------------------------------------------------------------------

@dataclass
class Network:
    """Elements (name, node, node, SI value) standing where the deck's net stood,
    and fixed lines (cells, sources) that go with them."""
    elements: list
    fixed: list = field(default_factory=list)


@dataclass
class Run:
    label: str              # names the stage, edge, side state and network
    deck: Deck
    network: Network
    levels: dict            # side pin -> V
    supply: float           # V
    driver_edge: str        # edge at the driver output


def skeleton(run, temp, load, blank=False):
    """Deck text of a run. With blank, the values that each run alters are left out:
    runs whose blank skeletons match share one ngspice process."""
    deck = run.deck

    def number(value):
        return "#" if blank else f"{value:.9g}"

    lines = ["* enfringe stage replay of write_path_spice decks", f'.include "{deck.models}"',
             f'.include "{deck.subckts}"', f".temp {temp:g}", ".option seed=1", ""]
    points = "" if blank else " ".join(f"{t:.9g} {v:.9g}" for t, v in deck.pwl)
    lines.append(f"{deck.source} {deck.start} 0 pwl({points})")
    lines += deck.instances + [""]
    sides = {deck.sources[pin][0]: (pin, level) for pin, level in run.levels.items() if pin in deck.sources}
    for name, body in deck.blocks:
        if name != deck.stage:
            lines += body + [""]
            continue
        first, last = deck.span
        for line in body[:first + 1]:
            words = line.split()
            if words and words[0] in sides:
                pin, level = sides[words[0]]
                line = f"{words[0]} {deck.driver}/{pin} 0 {number(level)}"
            lines.append(line)
        lines += [f"{element} {a} {b} {number(value)}" for element, a, b, value in run.network.elements]
        lines += run.network.fixed
        lines += body[last:] + [""]
    lines.append(f"Cload {deck.end} 0 {load:.9g}")
    return lines


def shape(run, temp, load):
    return "\n".join(skeleton(run, temp, load, blank=True))


def _step(deck, ramp):
    return min(ramp / RAMP_STEPS, deck.stop / WINDOW_STEPS)


def control(number, run):
    """alter, tran, meas and echo lines of one run inside the shared process."""
    deck = run.deck
    v0, v1, ramp = ramp_of(deck)
    half = 0.5 * run.supply
    low, high = SLEW_LOW * run.supply, SLEW_HIGH * run.supply
    prefix = f"r{number}"
    call = deck.call.lower()
    out = [f"* run {number}: {run.label}, from {deck.path.name}"]
    out.append(f"alter @{deck.source.lower()}[pwl] = [ "
               + " ".join(f"{t:.9g} {v:.9g}" for t, v in deck.pwl) + " ]")
    for pin, level in sorted(run.levels.items()):
        if pin not in deck.sources:
            raise StageReplayError(f"{deck.path}: side pin {pin} has no source in stage {deck.stage}")
        out.append(f"alter v.{call}.{deck.sources[pin][0].lower()} = {level:.9g}")
    for element, _, _, value in run.network.elements:
        out.append(f"alter {element[0].lower()}.{call}.{element.lower()} = {value:.9g}")
    step = _step(deck, ramp)
    out.append(f"tran {step:.6g} {deck.stop:.6g} 0 {step:.6g}")

    start_edge = "rise" if v1 > v0 else "fall"
    if start_edge != deck.edges[0]:
        raise StageReplayError(f"{deck.path}: the title says {deck.edges[0]} at {deck.start}, the pwl {start_edge}")
    output = f"{deck.driver}/{deck.pins[1]}"
    edge = run.driver_edge
    first, second = (low, high) if edge == "rise" else (high, low)
    measures = {
        "arrival":       f"trig v({deck.start}) val={half:.6g} {start_edge}=1 targ v({deck.end}) val={half:.6g} cross=1",
        "driver_slew":   f"trig v({output}) val={first:.6g} {edge}=1 targ v({output}) val={second:.6g} {edge}=1",
        "receiver_slew": f"trig v(load/A) val={first:.6g} {edge}=1 targ v(load/A) val={second:.6g} {edge}=1",
        "wire":          f"trig v({output}) val={half:.6g} {edge}=1 targ v(load/A) val={half:.6g} {edge}=1",
    }
    for name in MEASURES:
        out.append(f"meas tran {prefix}_{name} {measures[name]}")
    for name in MEASURES:
        out.append(f'echo "{prefix}_{name} = $&{prefix}_{name}"')
    out.append("destroy all")
    return out


def write_group(folder, runs, temp, load, start):
    """One deck for runs of one shape; returns its job, which reads the start-up file
    `start`, the one of the characterisation's runs."""
    if not runs:
        raise StageReplayError(f"{folder}: no run to replay")
    first = shape(runs[0], temp, load)
    for run in runs[1:]:
        if shape(run, temp, load) != first:
            raise StageReplayError(f"{folder}: {run.label} differs in shape from {runs[0].label}")
    lines = skeleton(runs[0], temp, load)
    lines += ["", ".control", "set num_threads=1"]
    for number, run in enumerate(runs):
        lines += control(number, run)
    lines += [".endc", "", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text("\n".join(lines) + "\n")
    return jobs.ngspice_job(folder, DECK, LOG, start)


def parse(text, count, where):
    """[{measure: s}] of every run of a group's log, in run order. Any error line fails
    the group: a failed alter leaves the element at its last value and the run goes on."""
    found = printed(text, RESULT, where, StageReplayError)
    out = []
    for number in range(count):
        values = {}
        for name in MEASURES:
            key = f"r{number}_{name}"
            if not found.get(key):
                raise StageReplayError(f"{where}: run {number} left {name} unset")
            value = _float(found[key], f"{where} {key}")
            if value <= 0:
                raise StageReplayError(f"{where}: {key} = {value:g} s is not positive")
            values[name] = value
        out.append(values)
    return out


def replay(groups, workers=None, label="stage replays"):
    """groups: [(folder, runs, temp, load, start-up file)]; one ngspice process each.
    Returns the measures of every run, group by group."""
    batch = [write_group(*group) for group in groups]
    jobs.run_all(batch, workers, label)
    results = []
    for job, (_, runs, *_) in zip(batch, groups):
        log = Path(job.folder) / job.log
        results.append(parse(log.read_text(errors="replace"), len(runs), str(job.folder)))
    return results
