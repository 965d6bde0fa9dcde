# ---------------------------------------------------------------------------
# pending.py: the open-items list and its accuracy-row rule
# ---------------------------------------------------------------------------

import fnmatch
import re
from pathlib import Path

# Accuracy gates: they must pass or their part be left out, never wait on the list
ACCURACY_CHECKS = ("arcs", "reference")

CELL_PREFIX = "sky130_fd_sc_hd__"
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a21oi_2",
         "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__ebufn_2")

SPEC_ROWS   = ("fit_ground_unseen", "fit_coupling_unseen", "solver_ground_unseen", "solver_coupling_unseen",
               "xtalk_glitch", "xtalk_solver_glitch", "xtalk_paper_glitch", "wireload_median", "cells_between",
               "ladder_replay", "solver_ladder_replay", "paper_ladder_replay", "spef_warnings", "spef_total",
               "spef_wire")
SOLVER_ROWS = ("solver_pitch_error", "solver_box_error")
KIT_ROWS    = ("kit_median",)

# a stage row may name its cell in full or without the library prefix
STAGE_ROWS = (tuple(f"stage_delay_{cell}" for cell in CELLS)
              + tuple(f"stage_delay_{cell.removeprefix(CELL_PREFIX)}" for cell in CELLS))

ACCURACY_ROWS = SPEC_ROWS + SOLVER_ROWS + KIT_ROWS + STAGE_ROWS

KEY = re.compile(r"[A-Za-z0-9_*./\[\]-]+(:[A-Za-z0-9_*./\[\]-]+)+")


class PendingError(Exception):
    pass


def rows(text, source="signoff/pending"):
    """(key, reason) of every row; a row without a key or a reason of three words fails."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) > 1 else ""
        if not KEY.fullmatch(key):
            raise PendingError(f"{source}:{number}: unreadable key {key!r}")
        if len(reason.split()) < 3:
            raise PendingError(f"{source}:{number}: {key} needs a reason of three words or more")
        out.append((key, reason))
    return out


def accuracy_rows(entries):
    """Rows whose key names an accuracy check or row.

    A key part counts only when it equals a gate row's name, so a near name such as
    stage_timing or wireload_median_table stays an ordinary row.
    """
    found = []
    for key, _ in entries:
        parts = key.split(":")
        names_check = any(_covers(part, ACCURACY_CHECKS) for part in parts[1:2])
        names_row = any(_covers(part, ACCURACY_ROWS) for part in parts)
        if names_check or names_row:
            found.append(key)
    return found


def _covers(part, names):
    """A part names a gate exactly, or as a signoff pattern (* or [..]) that matches one."""
    if part in names:
        return True
    if any(mark in part for mark in "*["):
        return any(fnmatch.fnmatchcase(name, part) for name in names)
    return False


def check(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: the list of open items is missing")
    entries = rows(path.read_text(), str(path))
    bad = accuracy_rows(entries)
    if bad:
        raise PendingError(f"{path}: accuracy rows must pass or their part be left out, "
                           f"never stand here: {', '.join(bad)}")
    return entries


# signoff's own keys for a cell or a corner left out of a Liberty
LEAVE_OUT = re.compile(r"liberty:([A-Za-z0-9_]+/)?[a-z]+/present")
MEASURED = re.compile(r"[-+]?\d+(\.\d+)?\s*%")


def names_this_config(key, name="enfringe"):
    """A row that signoff applies to the configuration `name`: its NAME part is the name, a
    pattern that matches it, or one of its variants (name-VARIANT)."""
    part = key.split(":", 1)[0]
    return fnmatch.fnmatchcase(name, part) or part.startswith(f"{name}-")


def acceptable(key, reason, name="enfringe"):
    """A row under which signoff may stay open: 'tool:', or a leave-out with its measured error."""
    if reason.startswith("tool:"):
        return True
    part = key.split(":", 1)[1] if ":" in key else ""
    return bool(LEAVE_OUT.fullmatch(part)) and bool(MEASURED.search(reason))


def judge_verdict(output, entries, name="enfringe"):
    """Accept signoff's last line when it is a pass, or open only through 'tool:' rows
    and leave-out rows that carry their measured error."""
    lines = [line.strip() for line in output.strip().splitlines() if line.strip()]
    if not lines:
        raise PendingError("signoff printed no verdict")
    verdict = lines[-1]
    if verdict.startswith("SIGNOFF PASS"):
        return verdict
    own = [(key, reason) for key, reason in entries if names_this_config(key, name)]
    if verdict.startswith("SIGNOFF OPEN") and own:
        others = [key for key, reason in own if not acceptable(key, reason, name)]
        if not others:
            return f"{verdict} (open only through 'tool:' and leave-out rows)"
        raise PendingError(f"signoff is open through rows that may not stand: {', '.join(others)}")
    raise PendingError(f"signoff verdict is not a pass: {verdict}")
