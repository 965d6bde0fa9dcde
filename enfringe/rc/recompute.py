# ---------------------------------------------------------------------------
# recompute.py: neighbourhood paper delay figure on sky130A
# ---------------------------------------------------------------------------

import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from enfringe import jobs
from enfringe.rc.structures import Family, Structure

TEMPLATE = Path(__file__).with_name("paper_delay.sp")
DECK = "paper_delay.sp"
BUS_TEMPLATE = Path(__file__).with_name("bus_delay.sp")
BUS_DECK = "bus_delay.sp"
SECTIONS = 10
LENGTH_UM = 10000.0

NEAR_FAMILY = "met2_over_met1"
FAR_FAMILY = "met2_over_sub"
NARROW = 3
WIDE = 15

VALUE_KEYS = ("r_per_um", "c_ground_lower", "c_ground_middle", "c_ground_upper",
              "c_couple_lower", "c_couple_upper")

# relative gap allowed between the simulated supply and the corner vdd
SUPPLY_TOLERANCE = 1e-3

# share of the supply the far end may still be off when an edge ends
SETTLE_FRACTION = 0.01

RESULT = re.compile(r"^([a-z_]+)[ \t]*=[ \t]*(\S*)[ \t]*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.M | re.I)


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Delays:
    rise: float             # s
    fall: float             # s


# ---------------------------------------------------------------------------
# Per-length table
# ---------------------------------------------------------------------------

def bus_name(family, width, spacing, count):
    return Structure(Family.parse(family), width, spacing, count, 0).bus


def middle_line(count):
    if count < 3 or count % 2 == 0:
        raise DelayError(f"a bus of {count} lines has no middle line with a neighbour on each side")
    return count // 2


def _row(per_length, bus, line):
    rows = per_length[(per_length["bus"] == bus) & (per_length["line"] == line)]
    if rows.empty:
        if not (per_length["bus"] == bus).any():
            raise DelayError(f"per-length table has no bus {bus}")
        raise DelayError(f"per-length table has no line {line} of bus {bus}")
    if len(rows) > 1:
        raise DelayError(f"per-length table has {len(rows)} rows for line {line} of bus {bus}")
    return rows.iloc[0]


def _value(row, column, bus):
    if column not in row.index:
        raise DelayError(f"per-length table has no column {column}")
    value = float(row[column])
    if not math.isfinite(value):
        raise DelayError(f"{bus}: {column} of line {row['line']} is {value}")
    return value


def caf_change_pct(per_length, family, width, spacing, narrow=NARROW, wide=WIDE):
    """Percent change of the middle line's c_ground from the narrow to the wide bus."""
    values = []
    for count in (narrow, wide):
        bus = bus_name(family, width, spacing, count)
        values.append(_value(_row(per_length, bus, middle_line(count)), "c_ground", bus))
    narrow_value, wide_value = values
    if narrow_value <= 0:
        raise DelayError(f"{bus_name(family, width, spacing, narrow)}: middle c_ground is {narrow_value}")
    return 100.0 * (wide_value - narrow_value) / narrow_value


def three_line_values(per_length, family, width, spacing, count):
    """Per-um values of lines m-1, m and m+1 of a bus, keyed as the deck fields."""
    bus = bus_name(family, width, spacing, count)
    middle = middle_line(count)
    lower, centre, upper = (_row(per_length, bus, line) for line in (middle - 1, middle, middle + 1))
    return {
        "r_per_um":        _value(centre, "r_per_um", bus),
        "c_ground_lower":  _value(lower, "c_ground", bus),
        "c_ground_middle": _value(centre, "c_ground", bus),
        "c_ground_upper":  _value(upper, "c_ground", bus),
        "c_couple_lower":  _value(lower, "c_couple_1", bus),
        "c_couple_upper":  _value(centre, "c_couple_1", bus),
    }


def bus_values(per_length, family, width, spacing, count):
    """r_per_um (ohm/um), c_ground per line and the coupling matrix (fF/um) of a whole bus."""
    bus = bus_name(family, width, spacing, count)
    rows = [_row(per_length, bus, line) for line in range(count)]
    ground = [_value(row, "c_ground", bus) for row in rows]
    coupling = [[0.0] * count for _ in range(count)]
    for line, row in enumerate(rows):
        for k in range(1, count - line):
            value = _value(row, f"c_couple_{k}", bus)
            coupling[line][line + k] = coupling[line + k][line] = value
    return {"r_per_um": _value(rows[middle_line(count)], "r_per_um", bus), "c_ground": ground, "coupling": coupling}


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

class _Deck(string.Template):
    delimiter = "@"


def write_deck(values, header, netlist, inv_subckt, folder):
    folder = Path(folder)
    fields = {}
    for key in VALUE_KEYS:
        if key not in values:
            raise DelayError(f"{folder}: no value for {key}")
        value = float(values[key])
        if not math.isfinite(value) or value < 0 or (key == "r_per_um" and value == 0):
            raise DelayError(f"{folder}: {key} = {value} is not a usable line value")
        fields[key] = f"{value:.9g}"
    text = _Deck(TEMPLATE.read_text()).substitute(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        inv_subckt=inv_subckt.strip(), **fields)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(text)
    return deck


def _node(line, middle, section):
    return f"middle_{section}" if line == middle else f"line{line}_{section}"


def bus_network(values):
    """Driver, load and ladder lines of a whole bus; the middle line switches."""
    ground, coupling = values["c_ground"], values["coupling"]
    count = len(ground)
    middle = middle_line(count)
    section_um = LENGTH_UM / SECTIONS
    drivers, network = [], []
    for line in range(count):
        source = "middle_in" if line == middle else "0"
        drivers.append(f"Xdrive_{line} {source} 0 0 vpwr vpwr {_node(line, middle, 0)} sky130_fd_sc_hd__buf_8")
        drivers.append(f"Xload_{line} {_node(line, middle, SECTIONS)} 0 0 vpwr vpwr out_{line} "
                       "sky130_fd_sc_hd__inv_1")
    for line in range(count):
        for section in range(1, SECTIONS + 1):
            network.append(f"R{line}_{section} {_node(line, middle, section - 1)} {_node(line, middle, section)} "
                           "{r_section}")
            network.append(f"C{line}_{section} {_node(line, middle, section)} 0 {ground[line] * section_um:.9g}f")
    for line in range(count):
        for other in range(line + 1, count):
            value = coupling[line][other] * section_um
            for section in range(1, SECTIONS + 1):
                network.append(f"C{line}_{other}_{section} {_node(line, middle, section)} "
                               f"{_node(other, middle, section)} {value:.9g}f")
    return "\n".join(drivers), "\n".join(network)


def write_bus_deck(values, header, netlist, inv_subckt, folder):
    folder = Path(folder)
    ground, coupling = values["c_ground"], values["coupling"]
    numbers = [values["r_per_um"]] + list(ground) + [v for row in coupling for v in row]
    if not all(math.isfinite(v) and v >= 0 for v in numbers) or not values["r_per_um"] > 0:
        raise DelayError(f"{folder}: the bus values hold a negative or missing number")
    if any(coupling[i][j] != coupling[j][i] for i in range(len(ground)) for j in range(len(ground))):
        raise DelayError(f"{folder}: the coupling matrix is not symmetric")
    most = max(g + sum(row) for g, row in zip(ground, coupling))
    drivers, network = bus_network(values)
    text = _Deck(BUS_TEMPLATE.read_text()).substitute(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), inv_subckt=inv_subckt.strip(),
        count=len(ground), length_um=f"{LENGTH_UM:g}", sections=SECTIONS, r_per_um=f"{values['r_per_um']:.9g}",
        c_total_most=f"{most:.9g}", drivers=drivers, network=network)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / BUS_DECK
    deck.write_text(text)
    return deck


def _number(found, name, folder, log):
    text = found.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise DelayError(f"{folder}: ngspice gave no {name} (see {log})") from None
    if not math.isfinite(value):
        raise DelayError(f"{folder}: ngspice gave {name} = {text} (see {log})")
    return value


def simulate(deck, vdd):
    """Run one deck in its own folder; 50% delays of the middle line in seconds."""
    return simulate_all([deck], vdd, workers=1)[0]


def simulate_all(decks, vdd, workers=None):
    """Run every deck in its own folder on the job pool; Delays of each, in deck order."""
    decks = [Path(deck) for deck in decks]
    batch = [jobs.Job(deck.parent, [jobs.require_tool("ngspice"), "-b", deck.name], log=deck.stem + ".log")
             for deck in decks]
    try:
        jobs.run_all(batch, workers, "recompute decks")
    except jobs.JobError as error:
        raise DelayError(str(error)) from None
    return [read_delays(job.folder, Path(job.folder) / job.log, vdd) for job in batch]


def read_delays(folder, log, vdd):
    """Delays of a finished run from its log, after its supply and settling checks."""
    text = log.read_text(errors="replace")
    error = ERROR.search(text)
    if error:
        raise DelayError(f"{folder}: ngspice reported {error.group(0).strip()!r} (see {log})")
    found = dict(RESULT.findall(text))

    supply = _number(found, "supply", folder, log)
    if abs(supply - vdd) > SUPPLY_TOLERANCE * vdd:
        raise DelayError(f"{folder}: simulated supply {supply:g} V is not the corner vdd {vdd:g} V")
    for name, settled in (("far_high", supply), ("far_low", 0.0)):
        level = _number(found, name, folder, log)
        if abs(level - settled) > SETTLE_FRACTION * supply:
            raise DelayError(f"{folder}: far end at {level:g} V has not settled ({name})")

    delays = {}
    for edge in ("rise", "fall"):
        value = _number(found, f"delay_{edge}", folder, log)
        if value <= 0:
            raise DelayError(f"{folder}: delay_{edge} = {value:g} s is not positive")
        delays[edge] = value
    return Delays(**delays)


def paper_delay(values, header, netlist, inv_subckt, folder, vdd):
    """50% delay of the middle line of one three-line bus, one ngspice run."""
    deck = write_deck(values, header, netlist, inv_subckt, folder)
    return simulate(deck, vdd)


# ---------------------------------------------------------------------------
# Figure
# ---------------------------------------------------------------------------

def write_decks(per_length, header, netlist, inv_subckt, folder, width, spacing):
    """{(kind, plane, count): deck} of the figure: the paper's three-line deck and the
    whole-bus deck of each plane and line count. The bus deck holds every line and
    coupling, because over a far plane the couplings past the first neighbour outweigh
    the middle line's c_ground."""
    folder = Path(folder)
    decks = {}
    for plane, family in (("near", NEAR_FAMILY), ("far", FAR_FAMILY)):
        for count in (NARROW, WIDE):
            values = three_line_values(per_length, family, width, spacing, count)
            decks[("paper", plane, count)] = write_deck(values, header, netlist, inv_subckt,
                                                        folder / f"{plane}_{count}")
        for count in (NARROW, WIDE):
            values = bus_values(per_length, family, width, spacing, count)
            decks[("bus", plane, count)] = write_bus_deck(values, header, netlist, inv_subckt,
                                                          folder / f"bus_{plane}_{count}")
    return decks


def figures(per_length, delays, width, spacing):
    """Caf and rising delay change from the 3-line to the 15-line values, near and far
    plane, from {(kind, plane, count): Delays} of write_decks."""
    out = {}
    for plane, family in (("near", NEAR_FAMILY), ("far", FAR_FAMILY)):
        out[f"caf_change_{plane}_pct"] = caf_change_pct(per_length, family, width, spacing)
    for plane in ("near", "far"):
        for kind, prefix in (("paper", "delay"), ("bus", "bus_delay")):
            rise = {count: delays[(kind, plane, count)].rise for count in (NARROW, WIDE)}
            for count in (NARROW, WIDE):
                out[f"{prefix}_{count}_{plane}_s"] = rise[count]
            out[f"{prefix}_change_{plane}_pct"] = 100.0 * (rise[WIDE] - rise[NARROW]) / rise[NARROW]
    return out
