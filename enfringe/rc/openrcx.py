# ---------------------------------------------------------------------------
# openrcx.py: reader of the kit's OpenRCX rules tables
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from enfringe.kit import ROUTING_LAYERS


class RulesError(Exception):
    pass


TITLE        = "Extraction Rules for OpenRCX"
LOOKUP_KINDS = ("OVER", "UNDER", "OVERUNDER")

NM_PER_UM = 1000        # sky130 DEF and LEF: 1000 database units per um
GRID_NM   = 4           # OpenRCX distance-table step
EPS_UM    = 1e-6        # um, width and spacing match

# OpenRCX treats a last row at 100 um (and 99 um) as the far-away neighbour, with its
# own rules; the kit never writes it, so the reader refuses such tables.
FAR_ROW_NM = (99000, 100000)

SECTION_LINE = re.compile(r"Metal (\d+) (RESOVER|OVERUNDER|DIAGUNDER|OVER|UNDER)")
BLOCK_LINE   = re.compile(r"Metal (\d+) (RESOVER|DIAGUNDER|OVER|UNDER) (\d+)(?: UNDER (\d+))?")
WIDTH_LINE   = re.compile(r"WIDTH Table (\d+) entries:((?:\s+\S+)*)")
DIST_LINE    = re.compile(r"DIST count (\d+) width (\S+)")


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    spacing: float          # um, edge to edge
    coupling: float         # fF/um, to the neighbour on this side
    fringe: float           # fF/um, to ground, this side only
    resistance: float       # ohm/um
    line: int


@dataclass(frozen=True)
class Table:
    width: float            # um
    rows: tuple
    line: int


@dataclass(frozen=True)
class Block:
    metal: int
    kind: str
    planes: tuple           # OVER: (below,), UNDER: (above,), OVERUNDER: (below, above)
    tables: tuple
    line: int

    @property
    def title(self):
        return _block_title(self.metal, self.kind, self.planes)

    def covers(self, width):
        """True when a line of this width (um) has a table to look up."""
        if not self.tables:
            return False
        return self.tables[0].width - EPS_UM <= width <= self.tables[-1].width + EPS_UM


@dataclass(frozen=True)
class Section:
    metal: int
    kind: str
    widths: tuple
    line: int


@dataclass(frozen=True)
class LineValues:
    coupling: float         # fF/um, to one neighbour
    ground: float           # fF/um, both sides
    fringe: float           # fF/um, one side


@dataclass
class Rules:
    path: str
    layer_count: int
    layer_count_line: int
    sections: dict          # (metal, kind) -> Section
    blocks: dict            # (metal, kind, planes) -> Block

    def metal(self, layer):
        """Rules metal number of a kit routing layer name or a number; li1 is Metal 1."""
        if isinstance(layer, int) and not isinstance(layer, bool):
            number = layer
        elif layer in ROUTING_LAYERS and self.layer_count == len(ROUTING_LAYERS):
            number = ROUTING_LAYERS.index(layer) + 1
        else:
            number = 0
        if not 1 <= number <= self.layer_count:
            raise RulesError(f"{self.path}:{self.layer_count_line}: no layer {layer!r} among the "
                             f"{self.layer_count} metals ({', '.join(ROUTING_LAYERS)} are Metal 1 "
                             f"to {len(ROUTING_LAYERS)})")
        return number

    def plane(self, layer):
        if layer in (0, "substrate"):
            return 0
        return self.metal(layer)

    def block(self, layer, kind, plane):
        return self._lookup(layer, kind, plane, missing_ok=False)

    def find_block(self, layer, kind, plane):
        """The block of a lookup, or None where the file lists no such section or block."""
        return self._lookup(layer, kind, plane, missing_ok=True)

    def title(self, layer, kind, plane):
        """Block line of a lookup as the file writes it, e.g. 'Metal 3 OVER 2 UNDER 4'."""
        return _block_title(self.metal(layer), kind, self._planes(kind, plane))

    def _planes(self, kind, plane):
        if kind not in LOOKUP_KINDS:
            raise RulesError(f"{self.path}: no lookup of kind {kind!r} (known: {', '.join(LOOKUP_KINDS)})")
        if kind == "OVERUNDER":
            if not isinstance(plane, (tuple, list)) or len(plane) != 2:
                raise RulesError(f"{self.path}: OVERUNDER needs a (below, above) pair of planes, not {plane!r}")
            return (self.plane(plane[0]), self.plane(plane[1]))
        return (self.plane(plane),)

    def _lookup(self, layer, kind, plane, missing_ok):
        metal = self.metal(layer)
        planes = self._planes(kind, plane)
        section = self.sections.get((metal, kind))
        block = self.blocks.get((metal, kind, planes))
        if block is None and missing_ok:
            return None
        if section is None:
            raise RulesError(f"{self.path}: no section 'Metal {metal} {kind}'")
        if block is None:
            raise RulesError(f"{self.path}:{section.line}: section 'Metal {metal} {kind}' has no "
                             f"block '{_block_title(metal, kind, planes)}'")
        return block

    def side_values(self, layer, kind, plane, width, spacing):
        """Coupling and one-side ground (fF/um) at a neighbour spacing (um), as OpenRCX looks them up.

        The spacing snaps to OpenRCX's 4 nm grid, and the line takes the table of the
        largest width not above its own; OpenRCX does not interpolate in width.
        """
        block = self.block(layer, kind, plane)
        if not block.tables:
            raise RulesError(f"{self.path}:{block.line}: '{block.title}' has no table")
        widths = [table.width for table in block.tables]
        if not block.covers(width):
            raise RulesError(f"{self.path}:{block.line}: width {width:g} um is outside the table of "
                             f"'{block.title}' ({widths[0]:g} to {widths[-1]:g} um)")
        low = max(i for i, value in enumerate(widths) if value <= width + EPS_UM)
        return self._at_spacing(block.tables[low], spacing)

    def line_values(self, layer, kind, plane, width, spacing):
        """Values of a line with a neighbour at spacing on both sides (fF/um)."""
        coupling, fringe = self.side_values(layer, kind, plane, width, spacing)
        return LineValues(coupling=coupling, ground=2 * fringe, fringe=fringe)

    def open_side(self, layer, kind, plane, width):
        """Ground (fF/um) of a side with no neighbour in range: the last row's fringe."""
        block = self.block(layer, kind, plane)
        tables = [table for table in block.tables if abs(table.width - width) <= EPS_UM]
        if not tables:
            raise RulesError(f"{self.path}:{block.line}: '{block.title}' has no table of width {width:g} um")
        return tables[0].rows[-1].fringe

    def _at_spacing(self, table, spacing):
        rows = table.rows
        if not rows:
            raise RulesError(f"{self.path}:{table.line}: empty table")
        if spacing < rows[0].spacing - EPS_UM:
            raise RulesError(f"{self.path}:{table.line}: spacing {spacing:g} um is below the first "
                             f"row ({rows[0].spacing:g} um)")
        steps = [_nm(row.spacing) for row in rows]
        if steps[-1] in FAR_ROW_NM:
            raise RulesError(f"{self.path}:{rows[-1].line}: far-neighbour row at "
                             f"{rows[-1].spacing:g} um is not read")

        distance = _nm(spacing)
        if distance <= steps[0]:
            return rows[0].coupling, rows[0].fringe
        if distance >= steps[-1] - GRID_NM:
            return rows[-1].coupling, rows[-1].fringe
        at, i = _grid_point(steps, distance)
        return _interpolate(rows[i], rows[i + 1], at / NM_PER_UM)


# ---------------------------------------------------------------------------
# Lookup helpers
# ---------------------------------------------------------------------------

def _nm(um):
    return round(um * NM_PER_UM)


def _grid_point(steps, distance):
    """Point and interval of the OpenRCX table slot holding a distance (nm).

    OpenRCX fills slot d // 4 by stepping 4 nm from each row to the next, later intervals
    overwriting earlier ones, so the slot holds the last such point that falls in it.
    """
    slot = distance // GRID_NM
    filled = []
    for i, (start, end) in enumerate(zip(steps, steps[1:])):
        point = start + max(0, -(-(slot * GRID_NM - start) // GRID_NM)) * GRID_NM
        if point // GRID_NM == slot and point <= end:
            filled.append((point, i))
    return filled[-1]


def _interpolate(first, second, spacing):
    share = (spacing - first.spacing) / (second.spacing - first.spacing)
    return (first.coupling + share * (second.coupling - first.coupling),
            first.fringe + share * (second.fringe - first.fringe))


def _block_title(metal, kind, planes):
    if kind == "OVERUNDER":
        return f"Metal {metal} OVER {planes[0]} UNDER {planes[1]}"
    return f"Metal {metal} {kind} {planes[0]}"


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def rules_path(kit, variant="nom"):
    """Kit OpenRCX rules file of a variant: min, nom or max."""
    return kit.root / "libs.tech" / "openlane" / f"rules.openrcx.{kit.name}.{variant}.calibre"


def read_rules(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RulesError(f"{path}: cannot read OpenRCX rules ({error.strerror})") from None
    return parse_rules(text, str(path))


def parse_rules(text, source="OpenRCX rules"):
    lines = [(number, raw.strip()) for number, raw in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line]
    if not lines or lines[0][1] != TITLE:
        raise RulesError(f"{source}:1: not an OpenRCX rules file (no '{TITLE}' line)")

    layer_count, layer_count_line = None, None
    model_open, model_closed = False, False
    sections, blocks = {}, {}
    position = 1
    while position < len(lines):
        number, line = lines[position]
        words = line.split()
        position += 1

        if model_closed:
            raise RulesError(f"{source}:{number}: text after END DensityModel")

        # header
        if words[0] in ("DIAGMODEL", "DensityRate"):
            continue
        if words[0] == "LayerCount" and len(words) == 2 and words[1].isdigit():
            layer_count, layer_count_line = int(words[1]), number
            continue
        if words[0] == "DensityModel" and len(words) == 2:
            if model_open:
                raise RulesError(f"{source}:{number}: second DensityModel; one model per file is read")
            model_open = True
            continue
        if words[:2] == ["END", "DensityModel"]:
            model_closed = True
            continue

        if layer_count is None or not model_open:
            raise RulesError(f"{source}:{number}: '{line}' before LayerCount and DensityModel")

        # section: Metal n KIND, then its width table
        match = SECTION_LINE.fullmatch(line)
        if match:
            metal, kind = int(match.group(1)), match.group(2)
            _check_metal(metal, layer_count, source, number)
            if position >= len(lines):
                raise RulesError(f"{source}:{number}: file ends after '{line}' (truncated)")
            width_number, width_line = lines[position]
            position += 1
            widths = _width_table(width_line, source, width_number)
            sections[(metal, kind)] = Section(metal, kind, widths, number)
            continue

        # block: Metal n KIND m [UNDER o], then one DIST table per width
        match = BLOCK_LINE.fullmatch(line)
        if match:
            metal, kind = int(match.group(1)), match.group(2)
            planes = (int(match.group(3)),)
            if match.group(4) is not None:
                if kind != "OVER":
                    raise RulesError(f"{source}:{number}: unreadable block line '{line}'")
                kind, planes = "OVERUNDER", (planes[0], int(match.group(4)))
            _check_metal(metal, layer_count, source, number)
            for plane in planes:
                if not 0 <= plane <= layer_count:
                    raise RulesError(f"{source}:{number}: plane {plane} beyond LayerCount {layer_count}")
            section = sections.get((metal, kind))
            if section is None:
                raise RulesError(f"{source}:{number}: '{line}' before its 'Metal {metal} {kind}' section")

            tables = []
            for width in section.widths:
                table, position = _dist_table(lines, position, source, number, kind)
                if abs(table.width - width) > EPS_UM:
                    raise RulesError(f"{source}:{table.line}: table width {table.width:g} um, "
                                     f"but the section lists {width:g} um")
                tables.append(table)
            key = (metal, kind, planes)
            if key in blocks:
                raise RulesError(f"{source}:{number}: second '{line}' block")
            blocks[key] = Block(metal, kind, planes, tuple(tables), number)
            continue

        raise RulesError(f"{source}:{number}: unparsed line '{line}'")

    last = lines[-1][0]
    if layer_count is None:
        raise RulesError(f"{source}:{last}: no LayerCount line")
    if not model_closed:
        raise RulesError(f"{source}:{last}: file ends before END DensityModel (truncated)")
    return Rules(source, layer_count, layer_count_line, sections, blocks)


def _check_metal(metal, layer_count, source, number):
    if not 1 <= metal <= layer_count:
        raise RulesError(f"{source}:{number}: Metal {metal} beyond LayerCount {layer_count}")


def _width_table(line, source, number):
    match = WIDTH_LINE.fullmatch(line)
    if not match:
        raise RulesError(f"{source}:{number}: expected a WIDTH Table line, found '{line}'")
    values = [_number(word, source, number) for word in match.group(2).split()]
    if len(values) != int(match.group(1)):
        raise RulesError(f"{source}:{number}: WIDTH Table counts {match.group(1)} entries, lists {len(values)}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise RulesError(f"{source}:{number}: widths not increasing")
    return tuple(values)


def _dist_table(lines, position, source, block_number, kind):
    if position >= len(lines):
        raise RulesError(f"{source}:{block_number}: file ends before the block's DIST table (truncated)")
    number, line = lines[position]
    match = DIST_LINE.fullmatch(line)
    if not match:
        raise RulesError(f"{source}:{number}: expected a DIST line, found '{line}'")
    count, width = int(match.group(1)), _number(match.group(2), source, number)

    rows = []
    position += 1
    while True:
        if position >= len(lines):
            raise RulesError(f"{source}:{lines[-1][0]}: file ends inside the DIST table of line "
                             f"{number} (truncated)")
        row_number, row_line = lines[position]
        position += 1
        if row_line == "END DIST":
            break
        words = row_line.split()
        if len(words) != 4:
            raise RulesError(f"{source}:{row_number}: unparsed line '{row_line}' (a row has 4 numbers)")
        spacing, coupling, fringe, resistance = (_number(word, source, row_number) for word in words)
        rows.append(Row(spacing,
                        coupling * NM_PER_UM,
                        fringe * NM_PER_UM,
                        resistance * NM_PER_UM,
                        row_number))

    if len(rows) != count:
        raise RulesError(f"{source}:{number}: DIST count {count}, but {len(rows)} rows follow")
    if kind in LOOKUP_KINDS:
        for first, second in zip(rows, rows[1:]):
            if second.spacing <= first.spacing:
                raise RulesError(f"{source}:{second.line}: spacings not increasing")
    return Table(width, tuple(rows), number), position


def _number(word, source, number):
    try:
        value = float(word)
    except ValueError:
        raise RulesError(f"{source}:{number}: unreadable number '{word}'") from None
    if not math.isfinite(value):
        raise RulesError(f"{source}:{number}: unreadable number '{word}'")
    return value
