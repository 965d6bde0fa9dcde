# ---------------------------------------------------------------------------
# nearest.py: nearest-neighbour model misses by line position
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

from enfringe.rc.structures import Family, Structure  # noqa: E402

EDGE = "edge"
MIDDLE = "middle"

ERROR_COLUMNS = ("family", "structure", "line", "quantity", "error")
TABLE_COLUMNS = ("family", "position", "order", "ground_worst_pct", "ground_worst_structure",
                 "coupling_worst_pct", "coupling_worst_structure", "rows")


class NearestError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Line position
# ---------------------------------------------------------------------------

def position(line, count):
    """Lines between a line and the nearer bus edge; 0 for an edge line."""
    if count < 1:
        raise ValueError(f"a bus needs one or more lines, got {count}")
    if not 0 <= line < count:
        raise ValueError(f"line {line} is outside a bus of {count} lines")
    return min(line, count - 1 - line)


def position_label(line, count):
    """'edge', 'middle' for the middle line of an odd bus, else the position as text."""
    steps = position(line, count)
    if steps == 0:
        return EDGE
    if line == count - 1 - line:
        return MIDDLE
    return str(steps)


def _order(labels):
    """Sort key per label: edge 0, numbered positions as themselves, middle after the last."""
    numbered = [int(label) for label in labels if label not in (EDGE, MIDDLE)]
    middle = max(numbered, default=0) + 1
    return {label: 0 if label == EDGE else middle if label == MIDDLE else int(label) for label in labels}


# ---------------------------------------------------------------------------
# Worst error by position
# ---------------------------------------------------------------------------

def _parsed(names):
    out = {}
    for name in names:
        if not isinstance(name, str):
            raise NearestError(f"not a structure name: {name!r}")
        try:
            out[name] = Structure.parse(name)
        except ValueError as error:
            raise NearestError(str(error)) from None
    return out


def _line_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number) or number != int(number):
        raise NearestError(f"{name}: line {value!r} is not a line number")
    return int(number)


def _worst(magnitude, names):
    if len(magnitude) == 0:
        return math.nan, None
    index = int(np.argmax(magnitude))
    return 100.0 * float(magnitude[index]), names[index]


def by_position(errors):
    """Worst ground and coupling |error| (percent) per family and line position.

    errors is a structure_errors frame with a family column. A coupling row
    counts at its first line. An inf error is a coupling the model lacks and is
    kept; a NaN error fails.
    """
    missing = [column for column in ERROR_COLUMNS if column not in errors.columns]
    if missing:
        raise NearestError(f"error frame lacks column {', '.join(missing)}")
    if errors.empty:
        raise NearestError("no error rows to judge")

    frame = errors.reset_index(drop=True)
    try:
        magnitude = frame["error"].astype(float).abs().to_numpy()
    except (TypeError, ValueError):
        raise NearestError("error column is not numeric") from None
    if np.isnan(magnitude).any():
        row = frame.loc[int(np.flatnonzero(np.isnan(magnitude))[0])]
        raise NearestError(f"{row['structure']} line {row['line']} {row['quantity']}: error is NaN")

    # position of every row
    parsed = _parsed(frame["structure"].unique())
    labels = []
    for family, name, value in zip(frame["family"], frame["structure"], frame["line"]):
        structure = parsed[name]
        if structure.family.name != family:
            raise NearestError(f"{name}: listed under family {family!r}")
        line = _line_number(value, name)
        try:
            labels.append(position_label(line, structure.count))
        except ValueError as error:
            raise NearestError(f"{name}: {error}") from None
    order = _order(set(labels))

    # worst per family and position
    work = pd.DataFrame({"family": frame["family"], "position": labels, "structure": frame["structure"],
                         "ground": (frame["quantity"] == "c_ground").to_numpy(), "magnitude": magnitude})
    rows = []
    for (family, label), group in work.groupby(["family", "position"], sort=False):
        ground, coupling = group[group["ground"]], group[~group["ground"]]
        ground_pct, ground_structure = _worst(ground["magnitude"].to_numpy(), ground["structure"].to_numpy())
        coupling_pct, coupling_structure = _worst(coupling["magnitude"].to_numpy(),
                                                  coupling["structure"].to_numpy())
        rows.append({"family": family, "position": label, "order": order[label],
                     "ground_worst_pct": ground_pct, "ground_worst_structure": ground_structure,
                     "coupling_worst_pct": coupling_pct, "coupling_worst_structure": coupling_structure,
                     "rows": len(group)})
    table = pd.DataFrame(rows, columns=list(TABLE_COLUMNS))
    return table.sort_values(["family", "order"]).reset_index(drop=True)


def plot_by_position(table, path):
    """Worst c_ground and coupling error (percent) against line position, per family."""
    missing = [column for column in ("family", "position", "order", "ground_worst_pct", "coupling_worst_pct")
               if column not in table.columns]
    if missing:
        raise NearestError(f"position table lacks column {', '.join(missing)}")
    if table.empty:
        raise NearestError("no positions to plot")

    slots = table[["order", "position"]].drop_duplicates().sort_values("order")
    x_of = {label: x for x, label in enumerate(slots["position"])}
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for colour, (family, rows) in enumerate(table.groupby("family", sort=True)):
        rows = rows.sort_values("order")
        x = np.array([x_of[label] for label in rows["position"]])
        for axis, column in zip(axes, ("ground_worst_pct", "coupling_worst_pct")):
            values = rows[column].to_numpy(dtype=float)
            finite = np.where(np.isfinite(values), values, np.nan)
            axis.plot(x, finite, color=f"C{colour}", marker="o", markersize=3, label=family)

            # an inf miss has no place on a log axis, so mark it at the panel top
            lacking = x[np.isinf(values)]
            if len(lacking):
                top = blended_transform_factory(axis.transData, axis.transAxes)
                axis.plot(lacking, np.full(len(lacking), 0.97), transform=top, color=f"C{colour}",
                          linestyle="none", marker="^", clip_on=False)

    titles = ("worst c_ground error", "worst coupling error\n(triangle: a coupling the model lacks)")
    for axis, title in zip(axes, titles):
        axis.set_yscale("log", nonpositive="mask")
        axis.set_xticks(range(len(x_of)), list(x_of))
        axis.set_title(title)
        axis.set_xlabel("line position (lines from the nearer edge)")
        axis.set_ylabel("|model - solver| (% of solver)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return Path(path)


# ---------------------------------------------------------------------------
# Far couplings of the middle line
# ---------------------------------------------------------------------------

def couple_ratio(per_length, family, width, spacing, count, corner=None):
    """c_couple_k of the middle line of an odd bus against its c_couple_1 and c_ground.

    Returns k, c_couple_k (fF/um), ratio (c_couple_k / c_couple_1) and share_pct
    (percent of c_ground) for k = 1 .. (count - 1) / 2. A frame of several corners
    needs corner.
    """
    if count < 3 or count % 2 == 0:
        raise NearestError(f"bus width {count} has no middle line with neighbours on both sides")
    name = family.name if isinstance(family, Family) else family
    bus = Structure(Family.parse(name), width, spacing, count, 0).bus

    middle = count // 2
    rows = per_length[(per_length["bus"] == bus) & (per_length["line"] == middle)]
    if corner is not None:
        rows = rows[rows["corner"] == corner]
    if rows.empty:
        raise NearestError(f"no bus {bus} in the per-length table")
    if len(rows) > 1:
        raise NearestError(f"{bus}: {len(rows)} middle-line rows, one corner is needed")
    row = rows.iloc[0]

    ks = range(1, (count - 1) // 2 + 1)
    columns = [f"c_couple_{k}" for k in ks]
    absent = [column for column in columns if column not in per_length.columns]
    if absent:
        raise NearestError(f"{bus}: per-length table lacks {', '.join(absent)}")
    values = np.array([float(row[column]) for column in columns])
    if np.isnan(values).any():
        raise NearestError(f"{bus}: middle line has no value for {columns[int(np.argmax(np.isnan(values)))]}")
    ground = float(row["c_ground"])
    if not values[0] > 0:
        raise NearestError(f"{bus}: c_couple_1 of the middle line is {values[0]:g}, not positive")
    if not ground > 0:
        raise NearestError(f"{bus}: c_ground of the middle line is {ground:g}, not positive")

    return pd.DataFrame({"k":          list(ks),
                         "c_couple_k": values,
                         "ratio":      values / values[0],
                         "share_pct":  100.0 * values / ground})


def plot_couple_ratio(frames, path):
    """c_couple_k / c_couple_1 against k, one line per {label: couple_ratio frame}."""
    if not frames:
        raise NearestError("no coupling ratios to plot")
    figure, axis = plt.subplots(figsize=(6, 4))
    largest = 1
    for colour, (label, frame) in enumerate(frames.items()):
        if "k" not in frame.columns or "ratio" not in frame.columns or frame.empty:
            raise NearestError(f"{label}: no k and ratio to plot")
        axis.plot(frame["k"], frame["ratio"], color=f"C{colour}", marker="o", markersize=3, label=str(label))
        largest = max(largest, int(frame["k"].max()))
    axis.set_yscale("log", nonpositive="mask")
    axis.set_xticks(range(1, largest + 1))
    axis.set_title("middle line: coupling to the k-th neighbour")
    axis.set_xlabel("neighbour distance k")
    axis.set_ylabel("c_couple_k / c_couple_1")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return Path(path)
