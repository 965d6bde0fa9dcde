# ---------------------------------------------------------------------------
# reference.py: reference netlists of extracted, solved and paper buses
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enfringe.prove import paper, replay

# K_ref: sections doubled until delay and peak glitch move less than this
CONVERGENCE_LIMIT = 0.002
START_SECTIONS = 10
MOST_DOUBLINGS = 6


class ReferenceError(Exception):
    pass


@dataclass
class BusValues:
    """Whole-line values of N coupled lines (um, ohm, fF); one coupling per pair i < j."""
    name: str
    length: float
    resistance: list
    ground: list
    coupling: dict

    @property
    def count(self):
        return len(self.ground)

    def totals(self):
        total = list(self.ground)
        for (i, j), value in self.coupling.items():
            total[i] += value
            total[j] += value
        return total

    def reordered(self, order):
        """The same bus with its lines in the given order."""
        if sorted(order) != list(range(self.count)):
            raise ReferenceError(f"{self.name}: {list(order)} is not an order of lines 0 to {self.count - 1}")
        position = {line: index for index, line in enumerate(order)}
        coupling = {}
        for (i, j), value in self.coupling.items():
            a, b = sorted((position[i], position[j]))
            coupling[(a, b)] = value
        return BusValues(self.name, self.length, [self.resistance[line] for line in order],
                         [self.ground[line] for line in order], coupling)

    def grounded(self):
        """Every coupling tied to ground at full value on both of its lines."""
        return BusValues(self.name, self.length, list(self.resistance), self.totals(), {})

    def check(self):
        numbers = list(self.resistance) + list(self.ground) + list(self.coupling.values())
        if len(self.resistance) != self.count or not all(math.isfinite(v) and v >= 0 for v in numbers):
            raise ReferenceError(f"{self.name}: a resistance or capacitance is missing, negative or not finite")
        if any(v <= 0 for v in list(self.resistance) + list(self.ground)):
            raise ReferenceError(f"{self.name}: every line needs a positive resistance and ground capacitance")
        return self


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def magic_values(frame, structure, corner, sheet_ohm):
    """Magic's per-line table of the very structure (fF, whole length); the line
    resistance is the corner's sheet resistance (ohm/sq) times L / W."""
    rows = frame[(frame["structure"] == structure.name) & (frame["corner"] == corner)].sort_values("line")
    if list(rows["line"]) != list(range(structure.count)):
        raise ReferenceError(f"{structure.name} at {corner}: the per-line table holds lines "
                             f"{list(rows['line'])}, not 0 to {structure.count - 1}")
    ground = [float(v) for v in rows["c_ground"]]
    coupling = {}
    for line, (_, row) in enumerate(rows.iterrows()):
        for k in range(1, structure.count - line):
            column = f"c_couple_{k}"
            if column not in row.index:
                raise ReferenceError(f"{structure.name} at {corner}: no column {column}")
            coupling[(line, line + k)] = float(row[column])
    resistance = [sheet_ohm * structure.length / structure.width] * structure.count
    return BusValues(f"{structure.name}/{corner}", structure.length, resistance, ground, coupling).check()


def solver_values(per_length, structure, corner, sheet_ohm):
    """The field solver's per-um values of the structure's bus times its length; a 2D
    solve has no line end."""
    rows = per_length[(per_length["bus"] == structure.bus) & (per_length["corner"] == corner)].sort_values("line")
    if list(rows["line"]) != list(range(structure.count)):
        raise ReferenceError(f"{structure.bus} at {corner}: the solver table holds lines "
                             f"{list(rows['line'])}, not 0 to {structure.count - 1}")
    length = structure.length
    ground = [float(v) * length for v in rows["c_ground"]]
    coupling = {}
    for line, (_, row) in enumerate(rows.iterrows()):
        for k in range(1, structure.count - line):
            coupling[(line, line + k)] = float(row[f"c_couple_{k}"]) * length
    resistance = [sheet_ohm * length / structure.width] * structure.count
    return BusValues(f"{structure.name}/{corner}", length, resistance, ground, coupling).check()


def paper_values(path):
    """The crosstalk paper's Section III network from its Table I (pF/m), read from the
    paper's text; 1 pF/m over 1 um is 1e-3 fF."""
    names, table = paper.read_paper(path)
    table = np.asarray(table, dtype=float)
    length = paper.LENGTH_UM
    count = len(names)
    ground = [table[i, i] * length * 1e-3 for i in range(count)]
    coupling = {(i, j): 0.5 * (table[i, j] + table[j, i]) * length * 1e-3
                for i in range(count) for j in range(i + 1, count)}
    resistance = [paper.SECTIONS * paper.SECTION_OHM] * count
    return BusValues("crosstalk_paper_7_lines", length, resistance, ground, coupling).check()


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def elements(values, sections, node, keep_zero=False):
    """(element, node, node, value, unit) of the bus over the given sections: every
    section a series resistor with half its ground and coupling capacitance at each
    end. node(line, index) names the nodes; resistances in ohm, capacitances in fF."""
    weight = [0.5] + [1.0] * (sections - 1) + [0.5]
    out = []
    for line in range(values.count):
        piece = values.resistance[line] / sections
        out += [(f"Rw{line}_{index}", node(line, index), node(line, index + 1), piece, "")
                for index in range(sections)]
    for line in range(values.count):
        piece = values.ground[line] / sections
        out += [(f"Cg{line}_{index}", node(line, index), "0", piece * weight[index], "f")
                for index in range(sections + 1)]
    for (i, j), value in sorted(values.coupling.items()):
        if value == 0 and not keep_zero:
            continue
        piece = value / sections
        out += [(f"Cc{i}_{j}_{index}", node(i, index), node(j, index), piece * weight[index], "f")
                for index in range(sections + 1)]
    return out


def netlist(values, sections, name="network"):
    """Subcircuit of the bus over the given sections. Ports are the near ends of
    every line, then the far ends."""
    count = values.count
    ports = [f"n{line}_0" for line in range(count)] + [f"n{line}_{sections}" for line in range(count)]
    out = [f"* reference network {values.name}: {count} lines, {values.length:g} um, {sections} sections",
           "* written by enfringe/prove/reference.py; capacitances in fF, resistances in ohm",
           f".subckt {name} {' '.join(ports)}"]
    out += [f"{element} {a} {b} {value:.9g}{unit}"
            for element, a, b, value, unit in elements(values, sections, lambda line, index: f"n{line}_{index}")]
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def window(values, stimulus):
    return replay.Window.of(replay.time_constant(values.resistance, values.totals(), stimulus.source_ohm),
                            stimulus.ramp)


# ---------------------------------------------------------------------------
# Convergence
# ---------------------------------------------------------------------------

@dataclass
class Reference:
    key: str
    sections: int                   # K_ref
    window: replay.Window
    outcomes: dict                  # case name -> replay.Outcome, at K_ref
    change: float                   # largest relative change from K_ref / 2 to K_ref


def largest_change(coarse, fine):
    """Largest relative change of the delay and of the peak glitch over the cases."""
    change = 0.0
    for name, before in coarse.items():
        after = fine[name]
        pairs = [(before.peak_glitch(), after.peak_glitch())] if before.glitch else []
        if before.delay is not None:
            pairs.append((before.delay, after.delay))
        for old, new in pairs:
            change = max(change, abs(new - old) / abs(old))
    return change


def converge(items, folder, workers=None, start=START_SECTIONS, label="reference convergence"):
    """items: (key, BusValues, cases, stimulus). Every bus starts at `start` sections and
    doubles until one doubling moves no delay or peak glitch by CONVERGENCE_LIMIT; K_ref is
    the finer count of that pair, and its values are the reference."""
    folder = Path(folder)
    runs = {}
    pending = {key: (values, cases, stimulus) for key, values, cases, stimulus in items}
    if len(pending) != len(items):
        raise ReferenceError("two reference buses share a key")
    found = {}
    for doubling in range(MOST_DOUBLINGS + 1):
        wanted = []
        for key, (values, cases, stimulus) in pending.items():
            for sections in (start * 2 ** doubling, start * 2 ** (doubling + 1)):
                if (key, sections) not in runs and (key, sections) not in [w[0] for w in wanted]:
                    wanted.append(((key, sections), values, cases, stimulus))
        outcomes = replay.run(
            [(folder / key / f"k{sections}", netlist(values, sections), values.count, cases, stimulus,
              window(values, stimulus), f"{key}, {sections} sections")
             for (key, sections), values, cases, stimulus in wanted],
            workers, f"{label}, {start * 2 ** (doubling + 1)} sections")
        runs.update({run_key: outcome for (run_key, _, _, _), outcome in zip(wanted, outcomes)})
        for key in list(pending):
            values, cases, stimulus = pending[key]
            coarse, fine = start * 2 ** doubling, start * 2 ** (doubling + 1)
            change = largest_change(runs[(key, coarse)], runs[(key, fine)])
            if change < CONVERGENCE_LIMIT:
                found[key] = Reference(key, fine, window(values, stimulus), runs[(key, fine)], change)
                del pending[key]
        if not pending:
            return [found[key] for key, _, _, _ in items]
    raise ReferenceError(f"{len(pending)} reference buses did not converge within {start * 2 ** MOST_DOUBLINGS} "
                         f"sections, first {next(iter(pending))}")
