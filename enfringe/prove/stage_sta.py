# ---------------------------------------------------------------------------
# stage_sta.py: OpenSTA side of the stage timing
# ---------------------------------------------------------------------------

import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from enfringe import jobs
from enfringe.write import spef

TEMPLATE = Path(__file__).with_name("stage.tcl")
SCRIPT   = "stage.tcl"
LOG      = "sta.log"

RECEIVER = "sky130_fd_sc_hd__inv_1"
HOLDER   = "sky130_fd_sc_hd__inv_1"
VICTIM   = "victim"

KEY       = re.compile(r"[A-Za-z0-9_]+")
NAME      = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CHECKS    = re.compile(r"^STAGE-CHECKS-BEGIN[ \t]+(\S+)[ \t]+(rise|fall)[ \t]*\n(.*?)^STAGE-CHECKS-END[ \t]*$",
                       re.M | re.S)
DCALC     = re.compile(r"^STAGE-DCALC-BEGIN[ \t]+(\S+)[ \t]+(drive|load)[ \t]*\n(.*?)^STAGE-DCALC-END[ \t]*$",
                       re.M | re.S)
ARC       = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])[ \t]*$")
VALUE     = re.compile(r"^(Delay|Slew|Driver waveform slew) = (\S+)[ \t]*$")
VALUE_NAMES = {"Delay": "delay", "Slew": "slew", "Driver waveform slew": "waveform"}
COMPLAINT = re.compile(r"^[ \t]*(Warning|Error)\b.*$", re.M)
NUMBER    = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")

EDGE = {"^": "rise", "v": "fall"}


class StageStaError(Exception):
    pass


class _Script(string.Template):
    delimiter = "@"


# ---------------------------------------------------------------------------
# Stage netlist
# ---------------------------------------------------------------------------

def line_names(count, victim):
    """The driven line is 'victim'; the quiet ones are quiet_INDEX by bus position."""
    if not 0 <= victim < count:
        raise StageStaError(f"victim line {victim} is not inside a bus of {count} lines")
    return tuple(VICTIM if index == victim else f"quiet_{index}" for index in range(count))


def stage_verilog(key, cell, pin, output, sides, lines):
    """Structural Verilog of one stage and each line's (driver, receiver) pin for the SPEF.

    The driver takes in_v on its timed pin and each side pin tied to its level (sides:
    {pin: 0 or 1}); every quiet line has an inverter holding it at a fixed level and a
    receiver."""
    if not KEY.fullmatch(key):
        raise StageStaError(f"stage key {key!r} holds more than letters, digits and underscores")
    for name in (cell, pin, output, *sides):
        if not NAME.fullmatch(name):
            raise StageStaError(f"{key}: {name!r} is not a plain identifier")
    if any(level not in (0, 1) for level in sides.values()):
        raise StageStaError(f"{key}: side levels {sides} are not 0 or 1")
    if VICTIM not in lines:
        raise StageStaError(f"{key}: no line is named {VICTIM}")

    text = [f"module stage_{key} (in_v, out_v);", "  input  in_v;", "  output out_v;"]
    text += [f"  wire   {line};" for line in lines]
    text += [f"  wire   out_{index};" for index, line in enumerate(lines) if line != VICTIM]
    text.append("")
    pins = {}
    for index, line in enumerate(lines):
        if line == VICTIM:
            connections = ([f".{pin}(in_v)"] + [f".{side}(1'b{level})" for side, level in sides.items()]
                           + [f".{output}({line})"])
            text.append(f"  {cell} drive ({', '.join(connections)});")
            text.append(f"  {RECEIVER} load (.A({line}), .Y(out_v));")
            pins[line] = (f"drive:{output}", "load:A")
        else:
            text.append(f"  {HOLDER} hold_{index} (.A(1'b0), .Y({line}));")
            text.append(f"  {RECEIVER} load_{index} (.A({line}), .Y(out_{index}));")
            pins[line] = (f"hold_{index}:Y", f"load_{index}:A")
    text.append("endmodule")
    return "\n".join(text) + "\n", pins


def write_stage(folder, key, cell, pin, output, sides, ladder):
    """KEY.v and KEY.spef of one stage; the ladder's lines must name the victim."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog, pins = stage_verilog(key, cell, pin, output, sides, ladder.lines)
    (folder / f"{key}.v").write_text(verilog)
    spef.write(ladder, folder / f"{key}.spef", f"stage_{key}", pins)
    return folder / f"{key}.v", folder / f"{key}.spef"


# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Settings:
    liberty: Path
    slew: float             # ns, at the driver input
    load: float             # pF, on the receiver output
    subckts: Path | None    # indented cell subcircuits, for the decks
    models: Path | None     # corner header, for the decks


def script(settings, stages, decks):
    """stages: (key, verilog, spef, pin, output) each."""
    paths = [settings.liberty] + [path for _, verilog, spef_path, _, _ in stages for path in (verilog, spef_path)]
    if decks:
        if settings.subckts is None or settings.models is None:
            raise StageStaError("write_path_spice needs the cell subcircuits and the corner header")
        paths += [settings.subckts, settings.models]
    for path in paths:
        if re.search(r"[\s{}\\]", str(path)):
            raise StageStaError(f"{path}: a path holds a blank, brace or backslash, which the Tcl script can't take")
    for value, name in ((settings.slew, "input slew"), (settings.load, "load")):
        if not (math.isfinite(value) and value > 0):
            raise StageStaError(f"{name} {value} is not a positive number")
    listed = " ".join(f"{key} {Path(verilog).resolve()} {Path(spef_path).resolve()} {pin} {output}"
                      for key, verilog, spef_path, pin, output in stages)
    return _Script(TEMPLATE.read_text()).substitute(
        liberty=Path(settings.liberty).resolve(), stages=listed, slew=f"{settings.slew:.9g}",
        load=f"{settings.load:.9g}", decks=1 if decks else 0,
        subckts=Path(settings.subckts).resolve() if decks else "", models=Path(settings.models).resolve() if decks else "")


def job(folder, settings, stages, decks):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SCRIPT).write_text(script(settings, stages, decks))
    return jobs.Job(folder, [jobs.require_tool("sta"), "-no_init", "-exit", SCRIPT], log=LOG)


def read_log(folder, keys, decks):
    """{key: {"rise": TimedPath, "fall": TimedPath, and with decks "drive" and "load": timing
    groups}} from one run; a report missing, doubled or of an unknown stage fails."""
    path = Path(folder) / LOG
    if not path.is_file():
        raise StageStaError(f"{path}: no OpenSTA log")
    text = path.read_text()
    complaints = [match.group(0).strip() for match in COMPLAINT.finditer(text)]
    if complaints:
        raise StageStaError(f"{path}: OpenSTA complained: {complaints[0]}")
    out = {key: {} for key in keys}
    for match in CHECKS.finditer(text):
        key, edge, body = match.groups()
        if key not in out:
            raise StageStaError(f"{path}: report of unknown stage {key}")
        if edge in out[key]:
            raise StageStaError(f"{path}: stage {key} has two {edge} reports")
        out[key][edge] = parse_checks(body, f"{path} {key} {edge}")
    for match in DCALC.finditer(text):
        key, instance, body = match.groups()
        if key not in out:
            raise StageStaError(f"{path}: report of unknown stage {key}")
        if instance in out[key]:
            raise StageStaError(f"{path}: stage {key} has two {instance} reports")
        out[key][instance] = parse_dcalc(body, f"{path} {key} {instance}")
    wanted = ("rise", "fall", "drive", "load") if decks else ("rise", "fall")
    for key, found in out.items():
        missing = [part for part in wanted if part not in found]
        if missing:
            raise StageStaError(f"{path}: stage {key} has no {', '.join(missing)} report")
    return out


# ---------------------------------------------------------------------------
# report_checks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    name: str
    edge: str               # rise or fall
    cap: float | None       # pF
    slew: float | None      # ns
    delay: float            # ns
    time: float             # ns


@dataclass(frozen=True)
class TimedPath:
    pins: dict              # name -> Pin, the data path from the input port

    def pin(self, name, where=""):
        if name not in self.pins:
            raise StageStaError(f"{where}: the path has no pin {name}")
        return self.pins[name]


COLUMNS = ("Cap", "Slew", "Delay", "Time", "Description")


def parse_checks(body, where):
    """Pins of the one data path of a report_checks -fields {slew cap input_pins}.

    Numbers are placed in their columns by where they end under the header, since
    Cap and Slew are blank on some rows."""
    lines = body.splitlines()
    header = next((number for number, line in enumerate(lines) if line.split() == list(COLUMNS)), None)
    if header is None:
        if "No paths found" in body:
            raise StageStaError(f"{where}: OpenSTA found no path")
        raise StageStaError(f"{where}: no Cap Slew Delay Time Description header")
    ends = {}
    for column in COLUMNS[:-1]:
        ends[column] = lines[header].index(column) + len(column)
    numbers_end = ends["Time"]

    pins = {}
    arrival = None
    for line in lines[header + 1:]:
        if line.strip().endswith("data arrival time"):
            numbers = NUMBER.findall(line)
            if len(numbers) != 1:
                raise StageStaError(f"{where}: unparsed arrival line: {line.strip()}")
            arrival = float(numbers[0])
            break
        words = line[numbers_end:].split()

        # pin rows: an edge, the pin and its cell or port direction in parentheses
        if len(words) < 3 or words[0] not in EDGE or not (words[-1].startswith("(") and words[-1].endswith(")")):
            continue
        values = {}
        for match in NUMBER.finditer(line[:numbers_end]):
            column = next((name for name, end in ends.items() if match.end() == end), None)
            if column is None:
                raise StageStaError(f"{where}: a number outside the columns: {line.strip()}")
            values[column] = float(match.group(0))
        if "Delay" not in values or "Time" not in values:
            raise StageStaError(f"{where}: no delay or time on path line: {line.strip()}")
        pins[words[1]] = Pin(words[1], EDGE[words[0]], values.get("Cap"), values.get("Slew"), values["Delay"],
                             values["Time"])
    if arrival is None:
        raise StageStaError(f"{where}: no data arrival time")
    if not pins:
        raise StageStaError(f"{where}: no path line")
    last = list(pins.values())[-1]
    if abs(last.time - arrival) > 1e-6:
        raise StageStaError(f"{where}: arrival {arrival} is not the last pin's time {last.time}")
    return TimedPath(pins)


# ---------------------------------------------------------------------------
# report_dcalc
# ---------------------------------------------------------------------------

def parse_dcalc(body, where):
    """[{(from edge, to edge): (delay, slew, driver waveform slew)}] in ns, one set per
    timing group that report_dcalc lists (a cell with conditional arcs has several); the
    waveform slew is None where the calculator prints none."""
    groups = []
    current = None
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.startswith("Library:"):
            groups.append({})
            current = None
            continue
        arc = ARC.match(stripped)
        if arc:
            if not groups:
                raise StageStaError(f"{where}: arc {stripped} before any Library line")
            current = (EDGE[arc.group(2)], EDGE[arc.group(4)])
            if current in groups[-1]:
                raise StageStaError(f"{where}: arc {stripped} reported twice in one timing group")
            groups[-1][current] = {}
            continue
        value = VALUE.match(stripped)
        if value:
            if current is None:
                raise StageStaError(f"{where}: {stripped} before any arc")
            try:
                number = float(value.group(2))
            except ValueError:
                raise StageStaError(f"{where}: unparsed value: {stripped}") from None
            groups[-1][current][VALUE_NAMES[value.group(1)]] = number
    if not groups or not any(groups):
        raise StageStaError(f"{where}: no arc in the report")
    for group in groups:
        for arc, values in group.items():
            if not {"delay", "slew"} <= set(values):
                raise StageStaError(f"{where}: arc {arc[0]} to {arc[1]} lacks a delay or a slew")
    return [{arc: (values["delay"], values["slew"], values.get("waveform")) for arc, values in group.items()}
            for group in groups]


def arc_delay(groups, arc, delay, where, tolerance=2e-6):
    """The (delay, slew, waveform slew) of the timing group whose arc has the path's
    delay: with its other inputs tied, OpenSTA times the one conditional arc they select."""
    found = [group[arc] for group in groups if arc in group]
    if not found:
        raise StageStaError(f"{where}: report_dcalc has no {arc[0]} to {arc[1]} arc")
    matching = [pair for pair in found if abs(pair[0] - delay) <= tolerance]
    if not matching:
        raise StageStaError(f"{where}: no {arc[0]} to {arc[1]} arc of report_dcalc has the path's delay {delay} "
                            f"(it lists {', '.join(f'{pair[0]:g}' for pair in found)})")
    return matching[0]
