# ---------------------------------------------------------------------------
# between.py: written tables against runs at cell centres
# ---------------------------------------------------------------------------

from pathlib import Path

import pandas as pd

from enfringe.cells import flow, medians
from enfringe.cells.characterise import QUANTITIES, SPEC_FLOOR_NS, SPEC_SHARE

CORNERS = ("tt", "ss", "ff")
COLUMNS = ("corner", "cell", "pin", "slew", "load", "state") + QUANTITIES


class BetweenError(Exception):
    pass


def read_centres(path):
    return medians.read_checked(path, COLUMNS, ("slew", "load") + QUANTITIES, "centre runs", BetweenError)


def group_states(arc, group):
    """Side states a timing group allows: its one state where its when names one, else
    every state of its sense."""
    states = [state for state in arc.states if state.sense == group.timing_sense]
    named = [state for state in states if state.when == group.when]
    return [state.label for state in (named if group.when and named else states)]


def table_errors(model, arcs, centres):
    """Each timing table of a cell model at each centre of its arc, against the slowest
    allowed state's direct run; the transition comes from that same state."""
    rows = []
    for group in model.timing:
        labels = group_states(arcs[group.related_pin], group)
        runs = centres[centres["pin"] == group.related_pin]
        if runs.empty:
            raise BetweenError(f"{model.name} at {model.corner}: no direct runs from {group.related_pin}")
        for (slew, load), point in runs.groupby(["slew", "load"], sort=True):
            by_state = point.set_index("state")
            missing = [label for label in labels if label not in by_state.index]
            if missing:
                raise BetweenError(f"{model.name} at {model.corner}: no run of state {missing[0]} "
                                   f"at {slew} ns, {load} pF")
            for edge in ("rise", "fall"):
                slowest = max(labels, key=lambda label: by_state.loc[label, f"delay_{edge}"])
                for table, quantity in ((f"cell_{edge}", f"delay_{edge}"), (f"{edge}_transition", f"slew_{edge}")):
                    own = group.tables[table].interpolate(slew, load)
                    direct = float(by_state.loc[slowest, quantity])
                    rows.append({"corner": model.corner, "cell": model.name, "pin": group.related_pin,
                                 "when": group.when, "table": table, "slew": slew, "load": load, "own": own,
                                 "direct": direct,
                                 "ratio": abs(own - direct) / max(SPEC_SHARE * abs(direct), SPEC_FLOOR_NS)})
    return rows


def errors(kit, build, leave_out, corners=CORNERS, runs=None):
    """Every written timing table at every run point of its arc: the centres of its final
    grid that make run ran, or the rows of `runs` (the columns of COLUMNS)."""
    rows = []
    for corner in corners:
        if runs is None:
            mine = read_centres(Path(build) / "cells" / corner / "centres.csv")
        else:
            mine = runs[runs["corner"] == corner]
        for cell, _ in flow.load_cells(kit, corner):
            if (corner, cell.name) in leave_out:
                continue
            model = flow.read_models(build, [corner], [cell.name])[(corner, cell.name)]
            arcs = {arc.pin: arc for arc in cell.arcs()}
            rows += table_errors(model, arcs, mine[mine["cell"] == cell.name])
    if not rows:
        raise BetweenError(f"{build}: no written table to judge")
    return pd.DataFrame(rows)
