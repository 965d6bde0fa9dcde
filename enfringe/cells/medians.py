# ---------------------------------------------------------------------------
# medians.py: per-cell median against the kit tables
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pandas as pd


CORNERS = ("tt", "ss", "ff")
PLAIN_BOUND_PCT = 25.0      # plain netlists against the kit's tables
COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")


class MediansError(Exception):
    pass


def read_reference(path):
    """One corner's reference table from a signoff run: our value and the kit's per point."""
    path = Path(path)
    if not path.is_file():
        raise MediansError(f"{path}: no reference table; run signoff with the reference check first")
    try:
        table = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MediansError(f"{path}: unreadable reference table ({error})") from None
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise MediansError(f"{path}: no column {', '.join(missing)}")
    if table.empty:
        raise MediansError(f"{path}: the reference table is empty")
    for column in ("own_ps", "kit_ps"):
        values = pd.to_numeric(table[column], errors="coerce")
        bad = values.isna() | ~values.map(lambda v: math.isfinite(v) if v == v else False)
        if bad.any():
            row = int(bad.idxmax()) + 2
            raise MediansError(f"{path}: line {row}: {column} is not a number ({table[column].iloc[row - 2]!r})")
        table[column] = values
    return table


def cell_medians(report, corners=CORNERS):
    """Median |own - kit| / |kit| in percent per cell and corner, and of each corner as a whole.

    A kit value of zero gives an endless error for that point, so it counts against
    the cell rather than dropping out.
    """
    rows = []
    for corner in corners:
        table = read_reference(Path(report) / "models" / f"reference.{corner}.csv")
        error = [abs(own - kit) / abs(kit) * 100 if kit else math.inf
                 for own, kit in zip(table["own_ps"], table["kit_ps"])]
        table = table.assign(error_pct=error)
        for cell, group in table.groupby("cell", sort=False):
            rows.append({"corner": corner, "cell": cell, "points": len(group),
                         "median_pct": float(group["error_pct"].median())})
        rows.append({"corner": corner, "cell": "all", "points": len(table),
                     "median_pct": float(table["error_pct"].median())})
    out = pd.DataFrame(rows)
    out["over_bound"] = out["median_pct"] > PLAIN_BOUND_PCT
    return out


def format_table(table):
    lines = [f"{'corner':<7}{'cell':<28}{'points':>7}{'median %':>10}"]
    for _, row in table.iterrows():
        mark = f"   over {PLAIN_BOUND_PCT:g}%" if row["over_bound"] else ""
        lines.append(f"{row['corner']:<7}{row['cell']:<28}{row['points']:>7}{row['median_pct']:>10.2f}{mark}")
    return "\n".join(lines)
