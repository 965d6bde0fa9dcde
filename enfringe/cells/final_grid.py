# ---------------------------------------------------------------------------
# final_grid.py: committed final grids of the arcs, with digests
# ---------------------------------------------------------------------------

import gzip
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from enfringe import samples
from enfringe.cells.characterise import Point, Window

# deck templates and code that decide a point's values, its window and the grid
CODE_FILES = ("enfringe/cells/characterise.py", "enfringe/cells/cells.py", "enfringe/cells/arc.sp",
              "enfringe/cells/point.sp", "enfringe/cells/states.sp", "enfringe/cells/vector.sp")

ARC_COLUMNS = ("corner", "cell", "pin", "digest", "index_1", "index_2", "added_1", "added_2", "capped_1",
               "capped_2", "worst_left", "checked", "between_added_1", "between_added_2", "between_checked",
               "between_worst", "between_at", "cell_json")
WINDOW_COLUMNS = ("corner", "cell", "pin", "slew", "load", "state", "first", "first_step", "second", "second_step")
REFINEMENT_FIELDS = ("added_1", "added_2", "capped_1", "capped_2", "worst_left", "checked")
BETWEEN_FIELDS = ("between_added_1", "between_added_2", "between_checked", "between_worst", "between_at")

INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.M | re.I)


class FinalGridError(Exception):
    pass


@dataclass
class FinalGrid:
    """One arc's grid as a full run left it, with the window of every point it ran."""
    digest: str
    index_1: list
    index_2: list
    refinement: dict        # Refinement fields other than the indices
    between: dict           # Between.record() fields but the worst centre
    cell_json: str          # sha256 of the cell's JSON file of that run
    windows: dict           # (Point, state label) -> Window


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------

def code_parts():
    from enfringe.cells import flow
    return samples.source_parts(CODE_FILES, (flow.characterise_arc, flow.bounds, flow._bracket, flow.vector))


def corner_parts(conditions, header):
    """The corner's conditions, its model header, every model file it includes and ngspice."""
    text = Path(header).read_text()
    parts = [("conditions", repr(conditions)), ("header", text)]
    parts += [samples.file_part(path) for path in INCLUDE.findall(text)]
    return parts + [samples.tool_part("ngspice")]


def arc_digest(code, corner, cell, arc, subckt, kit_index):
    """Digest of every input of one arc's characterisation at one corner."""
    return samples.digest(code + corner + [("cell", repr(cell)), ("arc", repr(arc)), ("subckt", subckt),
                                           ("kit index", repr(tuple(map(tuple, kit_index))))])


def file_sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ---------------------------------------------------------------------------
# Committed files
# ---------------------------------------------------------------------------

def _floats(text):
    return [float(value) for value in str(text).split()]


def _flag(value, where):
    text = str(value)
    if text not in ("True", "False"):
        raise FinalGridError(f"{where}: {value!r} is not True or False")
    return text == "True"


def read(arcs_path, windows_path):
    """{(corner, cell, pin): FinalGrid} of the committed files; a missing or garbled one is an error."""
    for path in (arcs_path, windows_path):
        if not Path(path).is_file():
            raise FinalGridError(f"{path}: committed final grid missing")
    arcs = pd.read_csv(arcs_path, comment="#", dtype=str, keep_default_na=False)
    windows = pd.read_csv(windows_path, comment="#", dtype=str, keep_default_na=False)
    for frame, columns, path in ((arcs, ARC_COLUMNS, arcs_path), (windows, WINDOW_COLUMNS, windows_path)):
        missing = [column for column in columns if column not in frame.columns]
        if missing:
            raise FinalGridError(f"{path}: no column {', '.join(missing)}")

    out = {}
    try:
        for row in arcs.itertuples(index=False):
            key = (row.corner, row.cell, row.pin)
            if key in out:
                raise FinalGridError(f"{arcs_path}: {' '.join(key)} appears twice")
            where = f"{arcs_path}: {' '.join(key)}"
            refinement = {"added_1": int(row.added_1), "added_2": int(row.added_2),
                          "capped_1": _flag(row.capped_1, where), "capped_2": _flag(row.capped_2, where),
                          "worst_left": float(row.worst_left), "checked": int(row.checked)}
            between = {"added_1": int(row.between_added_1), "added_2": int(row.between_added_2),
                       "checked": int(row.between_checked), "worst": float(row.between_worst),
                       "at": row.between_at}
            out[key] = FinalGrid(row.digest, _floats(row.index_1), _floats(row.index_2), refinement, between,
                                 row.cell_json, {})
        for row in windows.itertuples(index=False):
            key = (row.corner, row.cell, row.pin)
            if key not in out:
                raise FinalGridError(f"{windows_path}: window of {' '.join(key)}, which {arcs_path} lacks")
            point = Point(float(row.slew), float(row.load))
            out[key].windows[(point, row.state)] = Window(float(row.first), float(row.first_step),
                                                          float(row.second), float(row.second_step))
    except ValueError as error:
        raise FinalGridError(f"{arcs_path} or {windows_path}: unreadable value: {error}") from None
    for key, grid in out.items():
        if not grid.windows:
            raise FinalGridError(f"{windows_path}: no window of {' '.join(key)}")
    return out


def write(build, arcs_path, windows_path, corners):
    """The committed files from a full run's build/cells: every arc run whole, with
    its digest, grid record and the window of every grid point and centre."""
    build = Path(build)
    arcs, windows = [], []
    for corner in corners:
        folder = build / "cells" / corner
        grid = pd.read_csv(folder / "grid.csv", dtype={"digest": str}, keep_default_na=False)
        if (grid["source"] != "refined").any():
            raise FinalGridError(f"{folder / 'grid.csv'}: not every arc was refined whole, so this is no full run")
        for row in grid.to_dict("records"):
            cell_json = file_sha(folder / f"{row['cell']}.json")
            arcs.append({"corner": corner, "cell": row["cell"], "pin": row["pin"], "digest": row["digest"],
                         "index_1": row["index_1_values"], "index_2": row["index_2_values"],
                         **{name: row[name] for name in REFINEMENT_FIELDS + BETWEEN_FIELDS},
                         "cell_json": cell_json})
        windows.append(pd.read_csv(folder / "windows.csv", dtype=str, keep_default_na=False))
    header = "# written by python -m enfringe.cli ci-samples from the build/cells of a full make run\n"
    for path, frame, columns in ((arcs_path, pd.DataFrame(arcs), ARC_COLUMNS),
                                 (windows_path, pd.concat(windows, ignore_index=True), WINDOW_COLUMNS)):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = (header + frame[list(columns)].to_csv(index=False)).encode()
        # no time stamp in the gzip header, so the same grids give the same file
        path.write_bytes(gzip.compress(text, mtime=0) if path.suffix == ".gz" else text)
    return len(arcs)


def window_rows(corner, cell, pin, windows):
    """Rows of build/cells/CORNER/windows.csv, floats in full precision."""
    return [{"corner": corner, "cell": cell, "pin": pin, "slew": repr(point.slew), "load": repr(point.load),
             "state": label, "first": repr(window.first), "first_step": repr(window.first_step),
             "second": repr(window.second), "second_step": repr(window.second_step)}
            for (point, label), window in sorted(windows.items(), key=lambda item: (item[0][0].slew,
                                                                                    item[0][0].load, item[0][1]))]
