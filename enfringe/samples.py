# ---------------------------------------------------------------------------
# samples.py: CI samples, their configuration and input digests
# ---------------------------------------------------------------------------

import hashlib
import inspect
import shutil
import subprocess
import tomllib
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the configuration that names every CI sample and committed list
CONFIG = Path("ci") / "samples.toml"

# hex digits kept of each sha256
DIGEST_DIGITS = 16


class SampleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------

def digest(parts):
    """sha256 of (name, text or bytes) parts, each framed by its name and length."""
    hasher = hashlib.sha256()
    for name, data in parts:
        if isinstance(data, str):
            data = data.encode()
        hasher.update(f"{name}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()[:DIGEST_DIGITS]


def source_parts(files=(), functions=()):
    """(name, text) parts of project files, by path from the project root, and of functions."""
    parts = []
    for path in files:
        path = Path(path)
        full = path if path.is_absolute() else ROOT / path
        if not full.is_file():
            raise SampleError(f"digest input {path} is missing")
        parts.append((str(path), full.read_bytes()))
    for function in functions:
        parts.append((f"{function.__module__}.{function.__qualname__}", inspect.getsource(function)))
    return parts


@cache
def tool_part(name):
    """(name, bytes) of a tool's executable on PATH, so that another build of it changes a digest."""
    path = shutil.which(name)
    if not path:
        raise SampleError(f"{name} is not on PATH")
    return (name, Path(path).resolve().read_bytes())


@cache
def file_part(path):
    """(path, bytes) of a file outside the project, such as a kit model file."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"digest input {path} is missing")
    return (str(path), path.read_bytes())


def version_text(command):
    """What a tool prints of its version; a failing tool is an error."""
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise SampleError(f"{' '.join(command)} exited {done.returncode}")
    return done.stdout + done.stderr


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load(path=CONFIG):
    """The samples configuration as a dict; a missing or unreadable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: the CI samples configuration is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SampleError(f"{path}: {error}") from None


def section(config, name, path=CONFIG):
    if name not in config or not isinstance(config[name], dict):
        raise SampleError(f"{path}: no [{name}] section")
    return config[name]


# ---------------------------------------------------------------------------
# Inputs of each committed list
# ---------------------------------------------------------------------------

# what the held-out errors of the neighbourhood model rest on, and what the grid and
# box checks rest on; the cells' digests are per arc, in cells/final_grid.py
SOLVER_FILES = ("enfringe/rc/fieldsolver.py", "enfringe/rc/solver.py", "enfringe/rc/structures.py",
                "enfringe/rc/extract.py", "enfringe/rc/fit.py", "enfringe/rc/neighbourhood.py",
                "enfringe/rc/solver_flow.py", "enfringe/rc/settle.py")
ACCURACY_FILES = ("enfringe/rc/fieldsolver.py", "enfringe/rc/solver.py", "enfringe/rc/structures.py")


def kit_parts(kit):
    return [("kit layers", repr(kit.layers)), ("kit caps", repr(kit.cap_rules)),
            ("kit halos", repr((kit.sidehalo, kit.fringeshieldhalo)))]


def library_parts():
    import networkx
    import numpy
    import pandas
    import scipy
    return [("numpy", numpy.__version__), ("scipy", scipy.__version__), ("pandas", pandas.__version__),
            ("networkx", networkx.__version__)]


# what a stage's figures rest on besides the built Liberty, cells and Magic model; the
# crosstalk files stand in the same folder, but stage timing imports none of them
STAGE_SOURCES = ("enfringe/prove", "enfringe/write")
NOT_STAGE = ("crosstalk",)
STAGE_FILES = ("enfringe/rc/extract.py", "enfringe/rc/bus.tcl", "enfringe/rc/models.py", "enfringe/rc/fit.py",
               "enfringe/rc/neighbourhood.py", "enfringe/rc/structures.py", "enfringe/cells/cells.py",
               "enfringe/cells/characterise.py", "enfringe/cells/model.py", "enfringe/kit.py")


def stage_digest(kit, build, corners=("tt", "ss", "ff")):
    """Digest of the stage timing's code, tools and the built files it reads: each
    corner's Liberty, cell files, model header and Magic layer model."""
    build = Path(build)
    files = sorted(str(path.relative_to(ROOT)) for folder in STAGE_SOURCES for path in (ROOT / folder).iterdir()
                   if path.suffix in (".py", ".tcl", ".sp", ".v", ".ys") and path.stem not in NOT_STAGE)
    parts = source_parts(files + list(STAGE_FILES))
    for corner in corners:
        built = sorted((build / "lib" / corner).glob("*.lib")) + sorted((build / "cells" / corner).glob("*.json"))
        built += [build / "cells" / corner / "models.spice", build / "model" / corner / "layer_rc_params.csv"]
        for path in built:
            if not path.is_file():
                raise SampleError(f"stage digest input {path} is missing")
            parts.append((str(path.relative_to(build)), path.read_bytes()))
    parts += [file_part(kit.cell_spice)] + [tool_part(name) for name in ("sta", "ngspice", "magic")]
    return digest(parts + library_parts())


def solver_digest(kit):
    return digest(source_parts(SOLVER_FILES) + kit_parts(kit) + library_parts())


def accuracy_digest(kit):
    return digest(source_parts(ACCURACY_FILES) + kit_parts(kit) + library_parts())


# ---------------------------------------------------------------------------
# Picking the samples from a full run
# ---------------------------------------------------------------------------

def _add(picked, key, reason):
    picked.setdefault(key, [])
    if reason not in picked[key]:
        picked[key].append(reason)


def pick_solver_families(summary, limit, required):
    """{family: [reasons]} of the written families that CI must solve: the worst of each
    held-out figure, every one above half the limit, and those that other parts of CI
    read ({family: reason} in required). NaN is no figure and fails."""
    written = summary[summary["written"].astype(str) == "True"]
    if written.empty:
        raise SampleError("the full run wrote no neighbourhood model")
    picked = {}
    for column, row in (("ground_unseen_worst_pct", "solver_ground_unseen"),
                        ("coupling_unseen_worst_pct", "solver_coupling_unseen")):
        values = written[column].astype(float)
        if values.isna().any():
            raise SampleError(f"a written family has no {column}")
        worst = written.loc[values.idxmax(), "family"]
        _add(picked, worst, f"sets the full run's {row} ({values.max():.6g}%)")
        for family, value in zip(written["family"], values):
            if value > limit / 2:
                _add(picked, family, f"{row} {value:.6g}%, above half the {limit:g}% limit")
    for family, reason in required.items():
        _add(picked, family, reason)
    return picked


def pick_accuracy_cases(accuracy, limit):
    """{(family, check, bus): [reasons]}: every grid or box case above half the limit,
    and for each check the case of the largest change and of the largest c_ground
    change, which sets the band of the settling counts."""
    picked = {}
    for check in ("pitch", "box"):
        rows = accuracy[accuracy["check"] == check]
        if rows.empty:
            raise SampleError(f"the full run has no {check} case")
        worst = rows["worst_pct"].astype(float)
        ground = rows["c_ground_pct"].astype(float).abs()
        if worst.isna().any() or ground.isna().any():
            raise SampleError(f"a {check} case has no change")
        for label, series in (("sets the full run's solver_{} ({:.6g}%)", worst),
                              ("largest c_ground change of the {} check ({:.6g}%), the settling band", ground)):
            row = rows.loc[series.idxmax()]
            name = {"pitch": "pitch_error", "box": "box_error"}[check] if "solver_" in label else check
            _add(picked, (row["family"], check, row["bus"]), label.format(name, series.max()))
        for row, value in zip(rows.itertuples(), worst):
            if value > limit / 2:
                _add(picked, (row.family, check, row.bus), f"{value:.6g}%, above half the {limit:g}% limit")
    return picked


STAGE_KEY = ("cell", "pin", "sense", "corner", "family", "line", "fraction")


def pick_stage_cases(frame, bound):
    """{(cell, pin, sense, corner, family, line, fraction, edge): [reasons]}: each driver's
    worst stage at each corner, which sets its stage_delay row there, and every stage
    above half the bound. NaN is no figure and fails."""
    errors = frame["error_pct"].astype(float)
    if frame.empty or errors.isna().any():
        raise SampleError("a stage of the full run has no error")
    picked = {}

    def key(row):
        return tuple(row[name] for name in STAGE_KEY) + (row["edge"],)

    for (cell, corner), rows in frame.groupby(["cell", "corner"], sort=True):
        row = rows.loc[rows["error_pct"].astype(float).abs().idxmax()]
        _add(picked, key(row), f"sets the full run's stage_delay_{cell} at {corner} ({float(row['error_pct']):+.6g}%)")
    for row, value in zip(frame.to_dict("records"), errors):
        if abs(value) > bound / 2:
            _add(picked, key(row), f"{value:+.6g}%, above half the {bound:g}% bound")
    return picked


# ---------------------------------------------------------------------------
# The CI scope of make run
# ---------------------------------------------------------------------------

class Scope:
    """What make run takes: everything (the defaults), or CI's samples."""

    def __init__(self, solver_families=None, solver_corners=("tt", "ss", "ff"), accuracy_cases=None,
                 cell_grids=None, stages=None, notes=()):
        self.solver_families = solver_families      # list of Family, or None for every family
        self.solver_corners = tuple(solver_corners)
        self.accuracy_cases = accuracy_cases        # set of (family, check, bus), or None for every case
        self.cell_grids = cell_grids                # {(corner, cell, pin): FinalGrid}, or None
        self.stages = stages                        # StageSample, or None for every stage
        self.notes = list(notes)


class StageSample:
    """Stages CI times: every one at the listed shares of the longest length, and the
    listed cases of the full run; the stage flow takes them while its digest holds."""

    def __init__(self, digest_value, fractions, cases):
        self.digest = digest_value
        self.fractions = tuple(float(value) for value in fractions)
        self.cases = set(cases)             # STAGE_KEY tuples

    def holds(self, key):
        return key[-1] in self.fractions or key in self.cases


FULL = Scope()


def ci_scope(kit, path=CONFIG):
    """CI's samples from the configuration. A list whose digest no longer matches its
    inputs gives way to the whole work, and a note says so."""
    from enfringe.cells import final_grid
    from enfringe.rc import solver, structures

    config = load(path)
    notes = []
    solver_part = section(config, "solver", path)
    families = {family.name: family for family in structures.kit_families()}
    listed = [entry.get("name") for entry in solver_part.get("family", [])]
    unknown = [name for name in listed if name not in families]
    if not listed or unknown:
        raise SampleError(f"{path}: [[solver.family]] names {', '.join(map(str, unknown)) or 'no family'}"
                          " of the kit")
    corners = solver_part.get("corners")
    if not corners or "tt" not in corners:
        raise SampleError(f"{path}: [solver] corners must hold tt, where the solver checks run")
    if solver_part.get("digest") == solver_digest(kit):
        chosen = [family for family in structures.kit_families() if family.name in listed]
    else:
        chosen, corners = None, ("tt", "ss", "ff")
        notes.append("the field solver's inputs differ from the committed family list's, so every family "
                     "is solved at every corner")

    accuracy_part = section(config, "accuracy", path)
    cases = {(entry.get("family"), entry.get("check"), entry.get("bus")) for entry in accuracy_part.get("case", [])}
    if not cases or any(None in case for case in cases):
        raise SampleError(f"{path}: every [[accuracy.case]] needs family, check and bus")
    if accuracy_part.get("digest") != accuracy_digest(kit):
        cases = {(family.name, check, name) for family in structures.kit_families()
                 for check, name, _ in solver.accuracy_cases(family, kit, "tt")}
        notes.append("the grid and box checks' inputs differ from the committed case list's, so every case of "
                     "every family is checked")

    cells_part = section(config, "cells", path)
    for name in ("arcs", "windows"):
        if name not in cells_part:
            raise SampleError(f"{path}: [cells] names no {name} file")
    grids = final_grid.read(cells_part["arcs"], cells_part["windows"])

    stage_part = section(config, "stages", path)
    fractions = stage_part.get("fractions")
    if not fractions or "digest" not in stage_part:
        raise SampleError(f"{path}: [stages] needs digest and fractions")
    stage_cases = set()
    for entry in stage_part.get("case", []):
        if any(name not in entry for name in STAGE_KEY):
            raise SampleError(f"{path}: every [[stages.case]] needs {', '.join(STAGE_KEY)}")
        stage_cases.add(tuple(entry[name] if name != "fraction" else float(entry[name]) for name in STAGE_KEY))
    stages = StageSample(stage_part["digest"], fractions, stage_cases)
    return Scope(chosen, corners, cases, grids, stages, notes)


# ---------------------------------------------------------------------------
# Writing the configuration from a full run
# ---------------------------------------------------------------------------

DIGESTS = "sample_digests.csv"
CELL_ARCS = Path("ci") / "cells_arcs.csv"
CELL_WINDOWS = Path("ci") / "cells_windows.csv.gz"

# the cells_between row's bound on a centre, as a share of 5% or 2 ps
BETWEEN_BOUND = 1.0

# the stage_delay rows' bound, and the shares of the longest length that CI times whole
STAGE_BOUND_PCT = 10.0
STAGE_FRACTIONS = (0.125, 1.0)


def required_families():
    """{family: reason} of the solver families that CI reads beyond the held-out figures."""
    from enfringe.prove import ladders
    from enfringe.rc import recompute
    return {ladders.SOLVER_FAMILY: "the bus of the solver_ladder_replay row and of its second_neighbour_solver fault",
            recompute.NEAR_FAMILY: "the recompute bench's near-plane solver and model figures",
            recompute.FAR_FAMILY: "the recompute bench's far-plane solver and model figures"}


def record_digest(build, item, value, scope_name):
    """Set one item's row of build/sample_digests.csv, keeping the other items' rows."""
    import pandas as pd
    path = Path(build) / DIGESTS
    rows = pd.read_csv(path, dtype=str).to_dict("records") if path.is_file() else []
    rows = [row for row in rows if row["item"] != item] + [{"item": item, "digest": value, "scope": scope_name}]
    path.parent.mkdir(parents=True, exist_ok=True)
    pd.DataFrame(rows, columns=["item", "digest", "scope"]).to_csv(path, index=False)


def write_digests(kit, build, scope_name):
    """The digests of the inputs this run's solver work rested on."""
    record_digest(build, "solver", solver_digest(kit), scope_name)
    record_digest(build, "accuracy", accuracy_digest(kit), scope_name)


def _quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_config(kit, build, folder=ROOT, made_from=""):
    """ci/samples.toml and the cells' committed final grids from the build of a full
    make run, whose inputs must still be the present ones."""
    import pandas as pd
    from enfringe.cells import final_grid
    from enfringe.cells.flow import CORNERS
    from enfringe.rc import fieldsolver, solver_flow

    build, folder = Path(build), Path(folder)
    recorded = pd.read_csv(build / DIGESTS, dtype=str) if (build / DIGESTS).is_file() else None
    if recorded is None:
        raise SampleError(f"{build / DIGESTS} is missing; run make run first")
    if set(recorded["scope"]) != {"all"}:
        raise SampleError(f"{build} was made by a make run with CI's samples, not a full one")
    now = {"solver": solver_digest(kit), "accuracy": accuracy_digest(kit), "stages": stage_digest(kit, build)}
    if set(recorded["item"]) != set(now):
        raise SampleError(f"{build / DIGESTS} does not hold {', '.join(sorted(now))}; run the whole make run")
    for row in recorded.itertuples():
        if now[row.item] != row.digest:
            raise SampleError(f"{build}: its {row.item} inputs differ from the present ones; run make run again")

    summary = pd.read_csv(build / "model" / "tt" / "solver_summary.csv")
    families = pick_solver_families(summary, solver_flow.UNSEEN_LIMIT_PCT, required_families())
    accuracy = pd.read_csv(build / "solver" / "tt" / "accuracy.csv")
    cases = pick_accuracy_cases(accuracy, fieldsolver.ACCURACY_LIMIT_PCT)
    arcs = final_grid.write(build, folder / CELL_ARCS, folder / CELL_WINDOWS, CORNERS)
    grids = pd.concat([pd.read_csv(build / "cells" / corner / "grid.csv") for corner in CORNERS])

    lines = ["# " + "-" * 75,
             "# samples.toml: CI's fixed samples of make run and the full-run cases they hold",
             "# " + "-" * 75,
             "# Written by python -m enfringe.cli ci-samples from the build of a full make run,",
             "# with the final grids ci/cells_arcs.csv and ci/cells_windows.csv.gz. make run --scope ci",
             "# reads it; a list whose digest differs from its inputs gives way to the whole work.",
             "",
             f"made_from = {_quoted(made_from)}",
             "",
             "[solver]",
             f"digest  = {_quoted(now['solver'])}",
             'corners = ["tt"]',
             'corners_reason = "at ss and ff the solver gives only the settling counts of the two-plane families, '
             'which no row judges; over one plane they are the tt counts in any run"',
             ""]
    by_name = {row["family"]: row for row in summary.to_dict("records")}
    for name in sorted(families):
        row = by_name[name]
        lines += ["[[solver.family]]",
                  f"name    = {_quoted(name)}",
                  f"reason  = {_quoted('; '.join(families[name]))}",
                  f"written = {str(str(row['written']) == 'True').lower()}",
                  f"ground_unseen_worst_pct   = {float(row['ground_unseen_worst_pct']):.6g}",
                  f"coupling_unseen_worst_pct = {float(row['coupling_unseen_worst_pct']):.6g}",
                  ""]
    lines += ["[accuracy]", f"digest = {_quoted(now['accuracy'])}",
              f"cases_in_full_run = {len(accuracy)}", ""]
    rows = {(row["family"], row["check"], row["bus"]): row for row in accuracy.to_dict("records")}
    for key in sorted(cases):
        row = rows[key]
        lines += ["[[accuracy.case]]",
                  f"family = {_quoted(key[0])}", f"check  = {_quoted(key[1])}", f"bus    = {_quoted(key[2])}",
                  f"reason = {_quoted('; '.join(cases[key]))}",
                  f"worst_pct    = {float(row['worst_pct']):.6g}",
                  f"c_ground_pct = {float(row['c_ground_pct']):.6g}",
                  ""]
    stages = pd.read_csv(build / "stage" / "stages.csv")
    picked = pick_stage_cases(stages, STAGE_BOUND_PCT)
    lines += ["[stages]", f"digest = {_quoted(now['stages'])}",
              f"fractions = [{', '.join(repr(value) for value in STAGE_FRACTIONS)}]",
              f"stages_in_full_run = {len(stages)}",
              "# every stage at these shares of its longest length, and the stages below", ""]
    by_key = {tuple(row[name] for name in STAGE_KEY) + (row["edge"],): row for row in stages.to_dict("records")}
    for key in sorted(picked, key=lambda key: -abs(float(by_key[key]["error_pct"]))):
        row = by_key[key]
        lines += ["[[stages.case]]"]
        lines += [f"{name:<8} = {_quoted(row[name])}" for name in STAGE_KEY if name != "fraction"]
        lines += [f"fraction = {float(row['fraction'])!r}", f"edge     = {_quoted(row['edge'])}",
                  f"length_um = {float(row['length_um']):g}",
                  f"reason   = {_quoted('; '.join(picked[key]))}",
                  f"error_pct = {float(row['error_pct']):.6g}", ""]
    lines += ["[cells]", f"arcs    = {_quoted(CELL_ARCS)}", f"windows = {_quoted(CELL_WINDOWS)}",
              f"arcs_in_full_run = {arcs}",
              '# CI runs every grid point and every cell centre of each committed grid, so it holds every',
              '# case of cells_between; the arcs below stand above half of that row\'s bound', ""]
    high = grids[grids["between_worst"].astype(float) > BETWEEN_BOUND / 2]
    for row in high.sort_values("between_worst", ascending=False).to_dict("records"):
        lines += ["[[cells.case]]",
                  f"corner = {_quoted(row['corner'])}", f"cell   = {_quoted(row['cell'])}",
                  f"pin    = {_quoted(row['pin'])}",
                  f"between_worst = {float(row['between_worst']):.6g}",
                  f"at     = {_quoted(row['between_at'])}", ""]
    path = folder / CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# ---------------------------------------------------------------------------
# CI's run against the configuration
# ---------------------------------------------------------------------------

def _same(value, recorded):
    return f"{float(value):.6g}" == f"{float(recorded):.6g}"


def check_run(kit, build, path=CONFIG):
    """Problems of a CI build against the configuration: every listed case must have run,
    and where its inputs kept their digest, with the full run's figure. Returns
    (problems, lines of what was compared)."""
    import pandas as pd

    config = load(path)
    build = Path(build)
    problems, said = [], []

    def held(label, entries, rows, key_of, columns, compare, what):
        for entry in entries:
            key = key_of(entry)
            row = rows.get(key)
            name = f"{label} {' '.join(map(str, key))}"
            if row is None:
                problems.append(f"{name} was not {what}")
                continue
            for column in columns:
                if compare and not _same(row[column], entry[column]):
                    problems.append(f"{name}: {column} {float(row[column]):.6g}, the full run's "
                                    f"{float(entry[column]):.6g}")
        said.append(f"{label}: {len(entries)} listed, "
                    + ("each with the full run's figures" if compare else "each run; inputs changed, not compared"))

    solver_part = section(config, "solver", path)
    columns = ("ground_unseen_worst_pct", "coupling_unseen_worst_pct")
    summary = _read(build / "model" / "tt" / "solver_summary.csv", ("family",) + columns)
    held("solver family", solver_part.get("family", []), {(row["family"],): row for row in summary.to_dict("records")},
         lambda entry: (entry["name"],), columns, solver_part.get("digest") == solver_digest(kit), "solved")

    accuracy_part = section(config, "accuracy", path)
    columns = ("worst_pct", "c_ground_pct")
    accuracy = _read(build / "solver" / "tt" / "accuracy.csv", ("family", "check", "bus") + columns)
    held("accuracy case", accuracy_part.get("case", []),
         {(row["family"], row["check"], row["bus"]): row for row in accuracy.to_dict("records")},
         lambda entry: (entry["family"], entry["check"], entry["bus"]), columns,
         accuracy_part.get("digest") == accuracy_digest(kit), "checked")

    stage_part = section(config, "stages", path)
    stages = _read(build / "stage" / "stages.csv", STAGE_KEY + ("edge", "error_pct"))
    recorded = _read(build / DIGESTS, ("item", "digest"))
    ran = recorded[recorded["item"] == "stages"]["digest"].tolist()
    held("stage", stage_part.get("case", []),
         {tuple(row[name] for name in STAGE_KEY) + (row["edge"],): row for row in stages.to_dict("records")},
         lambda entry: tuple(entry[name] for name in STAGE_KEY) + (entry["edge"],), ("error_pct",),
         ran == [stage_part.get("digest")], "timed")

    cells_part = section(config, "cells", path)
    from enfringe.cells import final_grid
    from enfringe.cells.flow import CORNERS
    committed = final_grid.read(cells_part["arcs"], cells_part["windows"])
    grids = pd.concat([_read(build / "cells" / corner / "grid.csv", ("corner", "cell", "pin", "source"))
                       for corner in CORNERS])
    ran = {(row["corner"], row["cell"], row["pin"]): row for row in grids.to_dict("records")}
    refined = 0
    for key in committed:
        row = ran.get(key)
        if row is None:
            problems.append(f"arc {' '.join(key)} was not characterised")
        elif row["source"] != "committed grid":
            refined += 1
    # an arc on its committed grid has already met the full run's worst centre and cell file in the cell flow
    said.append(f"cells: {len(committed) - refined} of {len(committed)} arcs on their committed grids, "
                f"{refined} refined whole because their inputs changed")
    return problems, said


def _read(path, columns):
    import pandas as pd
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    frame = pd.read_csv(path, keep_default_na=False)
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise SampleError(f"{path}: no column {', '.join(missing)}")
    return frame
