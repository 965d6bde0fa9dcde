# ---------------------------------------------------------------------------
# mapping.py: a design mapped onto a Liberty and proved
# ---------------------------------------------------------------------------

import json
import os
import re
import string
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent

SCRIPT  = HERE / "map.ys"
DESIGN  = HERE / "map_design.v"
TECHMAP = HERE / "map_techmap.v"

TOP     = "map_sample"    # the mapped top module, whatever the design calls it
TIMEOUT = 300             # s, one Yosys run
PREFIX  = "sky130_fd_sc_hd__"

# Each chain of the techmap ends in an inverter and an OR or NOR, made from one
# of these cells.
NEEDED = {"an inverter":    ("inv_1", "nor3_1", "a21oi_2"),
          "an OR or a NOR": ("mux2_4", "nor3_1", "a21oi_2")}

# files of one run in its folder
OUTPUTS = {"library_script": "library.ys",
           "library_log":    "library.log",
           "library_json":   "library.json",
           "script":         "map.ys",
           "log":            "yosys.log",
           "netlist_json":   "mapped.json",
           "netlist":        "mapped.v",
           "proof_log":      "proof.log"}

MISSING_CELL = re.compile(r"Module `\\?(\S+?)' referenced in module .* is not part of the design")
VERDICT      = re.compile(r"SAT proof finished - (no model found: SUCCESS|model found: FAIL)!")
DEFINE_NAME  = re.compile(r"[A-Za-z0-9_]+")


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    cells: dict              # {cell type: count} of the mapped top module
    library: frozenset       # cell names that the Liberty defines
    equivalent: bool         # the netlist, read through the Liberty's functions, equals the design
    folder: Path

    @property
    def total(self):
        return sum(self.cells.values())

    @property
    def unmapped(self):
        """Cells of a type that the Liberty does not define."""
        return sum(count for kind, count in self.cells.items() if kind not in self.library)


class _Template(string.Template):
    delimiter = "@"


# ---------------------------------------------------------------------------
# Yosys run
# ---------------------------------------------------------------------------

def _fill(template, target, values):
    target.write_text(_Template(template.read_text()).substitute(values))


def _first_error(text):
    errors = re.findall(r"(?m)^ERROR: .*", text)
    return errors[0] if errors else ""


def _run(yosys, script, log):
    # TMPDIR is kept short, since Yosys's abc hangs on a long one where TERM is
    # unset or dumb.
    environment = os.environ | {"TMPDIR": "/tmp"}
    command = [yosys, "-q", "-l", str(log), "-s", str(script)]
    try:
        done = subprocess.run(command, cwd=script.parent, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MappingError(f"yosys not found: {yosys}") from None
    except OSError as error:
        raise MappingError(f"yosys can't be started: {error}") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys ran past {TIMEOUT} s; see {log}") from None
    if done.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else ""
        reason = _first_error(done.stderr + done.stdout) or _first_error(text) or f"exit status {done.returncode}"
        missing = MISSING_CELL.search(reason)
        if missing:
            raise MappingError(f"neither the design nor the Liberty defines {missing[1]}; see {log}")
        raise MappingError(f"yosys failed: {reason}; see {log}")


# ---------------------------------------------------------------------------
# Reading the results
# ---------------------------------------------------------------------------

def _modules(path):
    try:
        modules = json.loads(path.read_text())["modules"]
    except FileNotFoundError:
        raise MappingError(f"yosys wrote no {path}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{path} is not a Yosys JSON netlist: {error!r}") from None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: its modules are not a table")
    return modules


def _cell_counts(path):
    modules = _modules(path)
    if TOP not in modules:
        raise MappingError(f"{path} has no module {TOP}")
    try:
        return Counter(cell["type"] for cell in modules[TOP].get("cells", {}).values())
    except (AttributeError, KeyError, TypeError) as error:
        raise MappingError(f"{path}: a cell of {TOP} can't be read: {error!r}") from None


def _proved(path):
    if not path.is_file():
        raise MappingError(f"yosys wrote no {path}")
    verdicts = VERDICT.findall(path.read_text(errors="replace"))
    if len(verdicts) != 1:
        raise MappingError(f"{path}: {len(verdicts)} SAT verdicts, one expected")
    return verdicts[0].startswith("no model")


# ---------------------------------------------------------------------------
# Library cells
# ---------------------------------------------------------------------------

def _library(yosys, liberty, files):
    files["library_script"].write_text(f"read_liberty -lib {liberty}\nwrite_json {files['library_json']}\n")
    _run(yosys, files["library_script"], files["library_log"])
    return frozenset(_modules(files["library_json"]))


def _defines(liberty, library):
    """Techmap options naming the cells at hand, HAVE_INV_1 for inv_1."""
    short = {name.removeprefix(PREFIX) for name in library if name.startswith(PREFIX)}
    missing = [f"{role} (one of {', '.join(PREFIX + cell for cell in cells)})"
               for role, cells in NEEDED.items() if short.isdisjoint(cells)]
    if missing:
        raise MappingError(f"{liberty} has no cell to make {' or '.join(missing)}")
    return " ".join(f"-D HAVE_{name.upper()}" for name in sorted(short) if DEFINE_NAME.fullmatch(name))


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

def map_design(liberty, folder, yosys="yosys", design=DESIGN):
    """Map a design onto the cells of one Liberty and prove it equal.

    The run's files go to `folder`, and the design's top module is found by
    Yosys. A cell of the mapped netlist counts as unmapped unless the Liberty
    defines it, so a cell that the design instantiates from elsewhere is
    counted there. The proof reads each cell's behaviour from its Liberty
    function, so a wrong function shows as equivalent False. A Liberty with
    too few cells to build every gate raises MappingError naming them.
    """
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise MappingError(f"no Liberty file {liberty}")
    design = Path(design).resolve()
    if not design.is_file():
        raise MappingError(f"no design file {design}")
    folder = Path(folder).resolve()
    files = {key: folder / name for key, name in OUTPUTS.items()}
    paths = {"liberty": liberty, "design": design, "techmap": TECHMAP, **files}
    for path in paths.values():
        if re.search(r"[\s\"]", str(path)):
            raise MappingError(f"Yosys can't take the path {path}: it holds a blank or a quote")

    # Old outputs go first, so that a run that writes nothing can't pass on them.
    folder.mkdir(parents=True, exist_ok=True)
    for path in files.values():
        path.unlink(missing_ok=True)

    library = _library(yosys, liberty, files)
    values = {key: str(path) for key, path in paths.items()}
    _fill(SCRIPT, files["script"], values | {"top": TOP, "defines": _defines(liberty, library)})
    _run(yosys, files["script"], files["log"])

    cells = _cell_counts(files["netlist_json"])
    return Mapping(dict(sorted(cells.items())), library, _proved(files["proof_log"]), folder)
