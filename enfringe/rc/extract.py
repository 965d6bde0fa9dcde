# ---------------------------------------------------------------------------
# extract.py: Magic bus extraction and the per-line table
# ---------------------------------------------------------------------------

import re
import string
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from enfringe import jobs
from enfringe.kit import MAGIC_PAINT
from enfringe.rc.structures import Structure

TEMPLATE = Path(__file__).with_name("bus.tcl")

# Magic takes 0.8 s to start with the kit's tech file, more than 64 small buses take to
# draw and extract, so a process takes 256 of them; its per-line table is the same
BATCH_SIZE = 256

# relative tolerance of the mirror check; Magic prints 6 significant digits
MIRROR_TOLERANCE = 1e-4
MIRROR_FLOOR_FF = 1e-5

SUFFIX = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "a": 1e-3, "m": 1e12}


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------------------
# Per-line table
# ---------------------------------------------------------------------------

@dataclass
class LineTable:
    """Per-line capacitance (fF) and resistance (ohm) of extracted structures.

    c_couple_k of line i is its coupling to line i + k; the coupling to line i - k
    is in that line's row, so every pair is held once.
    """
    frame: pd.DataFrame

    KEYS = ("structure", "corner", "line")

    @classmethod
    def from_rows(cls, rows):
        frame = pd.DataFrame(rows)
        couple = sorted((c for c in frame.columns if c.startswith("c_couple_")), key=_couple_index)
        frame = frame[list(cls.KEYS) + ["c_ground"] + couple + ["r_line"]]
        return cls(frame.sort_values(list(cls.KEYS)).reset_index(drop=True))

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ExtractionError(f"{path}: per-line table missing")
        frame = pd.read_csv(path)
        for column in cls.KEYS + ("c_ground", "r_line"):
            if column not in frame.columns:
                raise ExtractionError(f"{path}: no column {column}")
        return cls(frame)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.frame.to_csv(path, index=False, float_format="%.6g")

    def couple_columns(self):
        return sorted((c for c in self.frame.columns if c.startswith("c_couple_")), key=_couple_index)


def _couple_index(column):
    return int(column.rsplit("_", 1)[1])


# ---------------------------------------------------------------------------
# SPICE parser
# ---------------------------------------------------------------------------

def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def parse_spice(path, count):
    """Ground vector and coupling matrix (fF) of an extracted bus of `count` lines."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: extraction file missing")
    ground = np.zeros(count)
    matrix = np.zeros((count, count))
    seen = set()
    ended = False

    def node_index(node, number):
        match = re.fullmatch(r"l([0-9]+)", node)
        if match:
            index = int(match.group(1))
            if index >= count:
                raise ExtractionError(f"{path}:{number}: line {node} beyond a bus of {count}")
            return index
        if node == "VSUBS" or node.startswith("plane_"):
            return None
        raise ExtractionError(f"{path}:{number}: unknown node {node}")

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower == ".end":
            ended = True
            continue
        if lower.startswith((".subckt", ".ends")):
            continue
        words = line.split()
        if words[0][0] not in "cC" or len(words) != 4:
            raise ExtractionError(f"{path}:{number}: unparsed line: {raw}")
        try:
            value = parse_value(words[3])
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unreadable value {words[3]}") from None
        if value < 0:
            raise ExtractionError(f"{path}:{number}: negative capacitance {words[3]}")
        first, second = node_index(words[1], number), node_index(words[2], number)
        for index in (first, second):
            if index is not None:
                seen.add(index)
        if first is not None and second is not None:
            if first == second:
                raise ExtractionError(f"{path}:{number}: capacitor from a line to itself")
            matrix[first, second] += value
            matrix[second, first] += value
        elif first is not None:
            ground[first] += value
        elif second is not None:
            ground[second] += value

    if not ended:
        raise ExtractionError(f"{path}: no .end line; the file is cut off")
    missing = sorted(set(range(count)) - seen)
    if missing:
        raise ExtractionError(f"{path}: no capacitance on line(s) {', '.join(f'l{i}' for i in missing)}")
    check_mirror(ground, matrix, str(path))
    return ground, matrix


def check_mirror(ground, matrix, source):
    """A bus is drawn mirror-symmetric, so line i and line N-1-i must agree."""
    count = len(ground)
    if not np.allclose(matrix, matrix.T, rtol=MIRROR_TOLERANCE, atol=MIRROR_FLOOR_FF):
        raise ExtractionError(f"{source}: coupling matrix is not symmetric")
    flipped_ground = ground[::-1]
    flipped = matrix[::-1, ::-1]
    bad_ground = ~np.isclose(ground, flipped_ground, rtol=MIRROR_TOLERANCE, atol=MIRROR_FLOOR_FF)
    if bad_ground.any():
        i = int(np.argmax(bad_ground))
        raise ExtractionError(f"{source}: asymmetric extraction, c_ground of l{i} is {ground[i]:.6g} fF "
                              f"and of l{count - 1 - i} {flipped_ground[i]:.6g} fF")
    bad = ~np.isclose(matrix, flipped, rtol=MIRROR_TOLERANCE, atol=MIRROR_FLOOR_FF)
    if bad.any():
        i, j = (int(v) for v in np.argwhere(bad)[0])
        raise ExtractionError(f"{source}: asymmetric extraction, coupling l{i}-l{j} is {matrix[i, j]:.6g} fF "
                              f"and its mirror {flipped[i, j]:.6g} fF")


def line_rows(structure, corner, ground, matrix, r_line):
    rows = []
    for line in range(structure.count):
        row = {"structure": structure.name, "corner": corner, "line": line, "c_ground": ground[line]}
        for k in range(1, structure.count):
            row[f"c_couple_{k}"] = matrix[line, line + k] if line + k < structure.count else np.nan
        row["r_line"] = r_line
        rows.append(row)
    return rows


# ---------------------------------------------------------------------------
# Magic runs
# ---------------------------------------------------------------------------

class _Deck(string.Template):
    delimiter = "@"


def write_deck(structures, style, folder, kit):
    """Fill the deck template for one batch; return the deck path."""
    margin = 2 * kit.fringeshieldhalo
    specs = []
    for structure in structures:
        planes = " ".join(MAGIC_PAINT[p] for p in structure.family.planes)
        specs.append(f"    {{{structure.name} {MAGIC_PAINT[structure.family.layer]} {structure.width:g} "
                     f"{structure.spacing:g} {structure.count} {structure.length:g} {{{planes}}} {margin:g}}}")
    text = _Deck(TEMPLATE.read_text()).substitute(style=style, structures="\n".join(specs))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bus.tcl"
    deck.write_text(text)
    return deck


def magic_command(kit):
    rcfile = kit.root / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    return [jobs.require_tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), "bus.tcl"]


def extract(structures, corner, kit, run_dir, workers=None):
    """Draw and extract every structure at one corner; return the per-line table."""
    style = kit.corner(corner).magic_style
    structures = sorted(structures, key=lambda s: s.name)
    batches = [structures[i:i + BATCH_SIZE] for i in range(0, len(structures), BATCH_SIZE)]
    run_jobs = []
    for number, batch in enumerate(batches):
        folder = Path(run_dir) / f"batch_{number:03d}"
        if folder.exists():
            for old in folder.iterdir():
                old.unlink()
        write_deck(batch, style, folder, kit)
        outputs = [f"{s.name}.spice" for s in batch]
        run_jobs.append(jobs.Job(folder, magic_command(kit), outputs))
    jobs.run_all(run_jobs, workers, f"Magic extraction at {corner}")

    rows = []
    for job, batch in zip(run_jobs, batches):
        log = (Path(job.folder) / job.log).read_text(errors="replace")
        if "BUS-ERROR" in log or "BUS-DONE" not in log:
            reason = next((l for l in log.splitlines() if "BUS-ERROR" in l), "the deck did not finish")
            raise ExtractionError(f"{job.folder}: {reason}")
        for structure in batch:
            ground, matrix = parse_spice(Path(job.folder) / f"{structure.name}.spice", structure.count)
            r_line = kit.sheet_resistance(structure.family.layer, style) * structure.length / structure.width
            rows += line_rows(structure, corner, ground, matrix, r_line)
    return LineTable.from_rows(rows)


# ---------------------------------------------------------------------------
# Per-length values
# ---------------------------------------------------------------------------

def per_length(table, short=100.0, long=200.0):
    """Per-um values from the long minus the short structure, and the line-end term.

    Columns: bus, corner, line, then for c_ground and each c_couple_k the value
    per um (fF/um) and its _end term (fF, both ends together), and r_per_um (ohm/um).
    """
    frame = table.frame.copy()
    parsed = {name: Structure.parse(name) for name in frame["structure"].unique()}
    frame["bus"] = frame["structure"].map(lambda n: parsed[n].bus)
    frame["length"] = frame["structure"].map(lambda n: parsed[n].length)
    values = ["c_ground"] + table.couple_columns()

    short_rows = frame[frame["length"] == short].set_index(["bus", "corner", "line"])
    long_rows = frame[frame["length"] == long].set_index(["bus", "corner", "line"])
    common = short_rows.index.intersection(long_rows.index)
    if len(common) == 0:
        raise ExtractionError(f"no bus has both {short:g} um and {long:g} um structures")
    short_rows, long_rows = short_rows.loc[common], long_rows.loc[common]

    out = pd.DataFrame(index=common)
    for column in values:
        slope = (long_rows[column] - short_rows[column]) / (long - short)
        out[column] = slope
        out[f"{column}_end"] = short_rows[column] - slope * short
    out["r_per_um"] = long_rows["r_line"] / long
    return out.reset_index().sort_values(["bus", "corner", "line"]).reset_index(drop=True)
