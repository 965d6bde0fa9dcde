# ---------------------------------------------------------------------------
# replay.py: ideal-source ngspice replays of coupled lines
# ---------------------------------------------------------------------------

import math
import re
import string
from dataclasses import dataclass, field
from pathlib import Path

from enfringe import jobs

TEMPLATE = Path(__file__).with_name("replay.sp")
DECK = "replay.sp"
NETWORK = "network.sp"

# window past the edge in time constants of the slowest line, and steps in it
SETTLE_CONSTANTS = 12
STEPS = 2000
START = 50e-12

# a switching line's far end must be this close to its final level when the run ends
SETTLE_FRACTION = 0.01

NAME = re.compile(r"[a-z][a-z0-9_]*")
RESULT = re.compile(r"^([a-z][a-z0-9_]*) = (\S*)[ \t]*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.M | re.I)


class ReplayError(Exception):
    pass


@dataclass(frozen=True)
class Stimulus:
    supply: float           # V
    source_ohm: float       # every line's source resistor
    ramp: float             # s, 0 to 100% of a switching line's source
    quiet_level: float      # V, where the lines that do not switch are held


@dataclass(frozen=True)
class Case:
    """Lines that rise from 0 to the supply; the others stay at the quiet level."""
    name: str
    switching: tuple
    delay_line: int | None = None       # line whose far-end 50% delay is measured

    def __post_init__(self):
        if not NAME.fullmatch(self.name):
            raise ReplayError(f"case name {self.name!r} is not a lower-case ngspice name")
        if not self.switching:
            raise ReplayError(f"case {self.name}: no line switches")
        if self.delay_line is not None and self.delay_line not in self.switching:
            raise ReplayError(f"case {self.name}: delay line {self.delay_line} does not switch")


@dataclass
class Outcome:
    delay: float | None                                  # s
    glitch: dict = field(default_factory=dict)           # quiet line -> peak departure (V)

    def peak_glitch(self):
        if not self.glitch:
            raise ReplayError("no quiet line, so no glitch")
        return max(self.glitch.values())


@dataclass(frozen=True)
class Window:
    stop: float             # s
    step: float             # s

    @classmethod
    def of(cls, time_constant, ramp):
        if not (math.isfinite(time_constant) and time_constant > 0):
            raise ReplayError(f"time constant {time_constant} s gives no window")
        stop = START + ramp + SETTLE_CONSTANTS * time_constant
        return cls(stop, stop / STEPS)


def time_constant(resistance, totals, source_ohm):
    """Largest (source + line resistance) x total capacitance over the lines, in s."""
    return max((source_ohm + r) * c * 1e-15 for r, c in zip(resistance, totals))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

class _Deck(string.Template):
    delimiter = "@"


def _levels(case, count, stimulus):
    bases = [0.0 if line in case.switching else stimulus.quiet_level for line in range(count)]
    steps = [1.0 if line in case.switching else 0.0 for line in range(count)]
    return bases, steps


def _case_lines(case, count, stimulus):
    bases, steps = _levels(case, count, stimulus)
    out = [f"* case {case.name}"]
    out += [f"alterparam base{line} = {bases[line]:g}" for line in range(count)]
    out += [f"alterparam step{line} = {steps[line]:g}" for line in range(count)]
    out += ["reset", "run"]
    half = 0.5 * stimulus.supply
    if case.delay_line is not None:
        far = f"far{case.delay_line}"
        out += [f"meas tran {case.name}_delay trig v(src{case.delay_line}) val={half:g} rise=1 "
                f"targ v({far}) val={half:g} rise=1",
                f"let {case.name}_final = v({far})[length(v({far})) - 1]",
                f'echo "{case.name}_delay = $&{case.name}_delay"',
                f'echo "{case.name}_final = $&{case.name}_final"']
    for line in range(count):
        if line in case.switching:
            continue
        out += [f"meas tran {case.name}_high{line} max v(far{line})",
                f"meas tran {case.name}_low{line} min v(far{line})",
                f'echo "{case.name}_high{line} = $&{case.name}_high{line}"',
                f'echo "{case.name}_low{line} = $&{case.name}_low{line}"']
    return out


def write_deck(folder, network, count, cases, stimulus, window, title):
    """network is the text of a subcircuit named network whose ports are the near
    ends of every line, then their far ends."""
    if not cases:
        raise ReplayError(f"{folder}: no case to replay")
    if not re.search(r"^\.subckt network ", network, re.M | re.I):
        raise ReplayError(f"{folder}: the network text defines no subcircuit named network")
    bases, steps = _levels(cases[0], count, stimulus)
    levels = [f".param base{line} = {bases[line]:g}\n.param step{line} = {steps[line]:g}" for line in range(count)]
    sources = []
    for line in range(count):
        sources.append(f"V{line} src{line} 0 PWL(0 {{base{line}}} {{start}} {{base{line}}} "
                       f"{{start + ramp}} {{base{line} + step{line} * supply}})")
        sources.append(f"Rsource{line} src{line} near{line} {stimulus.source_ohm:.9g}")
    control = []
    for case in cases:
        control += _case_lines(case, count, stimulus) + [""]
    ports = " ".join([f"near{line}" for line in range(count)] + [f"far{line}" for line in range(count)])
    text = _Deck(TEMPLATE.read_text()).substitute(
        title=title, network=NETWORK, supply=f"{stimulus.supply:g}", start=f"{START:.6g}",
        ramp=f"{stimulus.ramp:.6g}", levels="\n".join(levels), sources="\n".join(sources), ports=ports,
        step=f"{window.step:.6g}", stop=f"{window.stop:.6g}", cases="\n".join(control).rstrip())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETWORK).write_text(network)
    (folder / DECK).write_text(text)
    return jobs.Job(folder, [jobs.require_tool("ngspice"), "-b", DECK], log="replay.log")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def _number(found, name, where):
    if name not in found:
        raise ReplayError(f"{where}: ngspice gave no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise ReplayError(f"{where}: ngspice gave {name} = {found[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise ReplayError(f"{where}: ngspice gave {name} = {found[name]}")
    return value


def printed(text, pattern, where, error=ReplayError):
    """{name: text} of every 'name = value' line of an ngspice log that the pattern takes;
    an error line of ngspice or a name printed twice fails."""
    failure = ERROR.search(text)
    if failure:
        raise error(f"{where}: ngspice reported {failure.group(0).strip()!r}")
    found = {}
    for name, value in pattern.findall(text):
        if name in found:
            raise error(f"{where}: {name} printed twice")
        found[name] = value
    return found


def parse(text, count, cases, stimulus, where):
    """{case name: Outcome} from the text of a replay log."""
    found = printed(text, RESULT, where)
    outcomes = {}
    for case in cases:
        delay = None
        if case.delay_line is not None:
            delay = _number(found, f"{case.name}_delay", where)
            if delay <= 0:
                raise ReplayError(f"{where}: {case.name}_delay = {delay:g} s is not positive")
            final = _number(found, f"{case.name}_final", where)
            if abs(final - stimulus.supply) > SETTLE_FRACTION * stimulus.supply:
                raise ReplayError(f"{where}: case {case.name}: far end at {final:g} V has not settled "
                                  f"to {stimulus.supply:g} V; the window is too short")
        glitch = {}
        for line in range(count):
            if line in case.switching:
                continue
            high = _number(found, f"{case.name}_high{line}", where)
            low = _number(found, f"{case.name}_low{line}", where)
            glitch[line] = max(high - stimulus.quiet_level, stimulus.quiet_level - low)
        outcomes[case.name] = Outcome(delay, glitch)
    return outcomes


def run(items, workers=None, label="replays"):
    """items: (folder, network text, count, cases, stimulus, window, title); one ngspice
    process each. Returns the outcomes of every item in order."""
    run_jobs = [write_deck(*item) for item in items]
    jobs.run_all(run_jobs, workers, label)
    results = []
    for job, item in zip(run_jobs, items):
        _, _, count, cases, stimulus, _, _ = item
        log = Path(job.folder) / job.log
        results.append(parse(log.read_text(errors="replace"), count, cases, stimulus, str(job.folder)))
    return results


def relative_error(value, reference):
    if not (math.isfinite(reference) and reference > 0):
        raise ReplayError(f"reference value {reference} cannot scale an error")
    return (value - reference) / reference
