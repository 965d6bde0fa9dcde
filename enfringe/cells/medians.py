# ---------------------------------------------------------------------------
# medians.py: per-cell median against the kit tables
# ---------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import pandas as pd


CORNERS = ("tt", "ss", "ff")
PLAIN_BOUND_PCT = 25.0      # plain netlists against the kit's tables
COLUMNS = ("cell", "arc", "table", "own_ps", "kit_ps")


class MediansError(Exception):
    pass


def read_checked(path, columns, numeric, what, error=None):
    """A CSV table holding `columns`, every one of `numeric` finite, with a row or more;
    anything else raises `error` naming the file and the line."""
    error = error or MediansError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no {what}")
    try:
        table = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as reason:
        raise error(f"{path}: unreadable {what} ({reason})") from None
    missing = [column for column in columns if column not in table.columns]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")
    if table.empty:
        raise error(f"{path}: the {what} is empty")
    for column in numeric:
        values = pd.to_numeric(table[column], errors="coerce")
        bad = ~values.map(lambda value: math.isfinite(value) if value == value else False)
        if bad.any():
            row = int(bad.idxmax())
            raise error(f"{path}: line {row + 2}: {column} is not a number ({table[column].iloc[row]!r})")
        table[column] = values
    return table


def read_reference(path):
    """One corner's reference table from a signoff run: our value and the kit's per point."""
    return read_checked(path, COLUMNS, ("own_ps", "kit_ps"), "reference table of signoff's reference check")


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


# ---------------------------------------------------------------------------
# Leave-out rows against the measured medians
# ---------------------------------------------------------------------------

def check_leave_outs(table, leave_out):
    """Each cell past the plain bound at a corner is left out there, and each leave-out
    row states that cell's measured median to two decimals; returns the problems."""
    problems = []
    measured = {(row.corner, row.cell): row.median_pct for row in table.itertuples() if row.cell != "all"}
    for (corner, cell), median in sorted(measured.items()):
        if median > PLAIN_BOUND_PCT and (corner, cell) not in leave_out:
            problems.append(f"{cell} at {corner}: median {median:.2f}% is past {PLAIN_BOUND_PCT:g}%, "
                            f"but the cell is not left out")
    for (corner, cell), reason in sorted(leave_out.items()):
        if (corner, cell) not in measured:
            problems.append(f"{cell} at {corner}: left out, but the run with every cell did not measure it")
            continue
        median = measured[(corner, cell)]
        if median <= PLAIN_BOUND_PCT:
            problems.append(f"{cell} at {corner}: left out, but its median {median:.2f}% is within "
                            f"{PLAIN_BOUND_PCT:g}%")
        stated = [float(value) for value in re.findall(r"median[^%]*?(\d+\.\d+)%", reason)]
        if f"{median:.2f}" not in [f"{value:.2f}" for value in stated]:
            problems.append(f"{cell} at {corner}: the row states {stated or 'no median'}, "
                            f"the run with every cell measured {median:.2f}%")
    return problems


def every_cell_config(config, out, name="enfringe_every_cell"):
    """A signoff configuration like `config` whose corners read build/lib_all, for
    measuring every characterised cell against the kit's tables."""
    config, out = Path(config), Path(out)
    if not config.is_file():
        raise MediansError(f"{config}: no signoff configuration")
    try:
        data = tomllib.loads(config.read_text())
        cells = data["library"]["cells"]
        corners = data["corner"]
        lines = [f"# generated by enfringe/cells/medians.py from {config}", f'name = "{name}"',
                 f'kind = "{data["kind"]}"', f'kit = "{data["kit"]}"', "", "[library]",
                 "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]"]
        for corner in corners:
            lines += ["", "[[corner]]", f'name = "{corner["name"]}"',
                      f'lib = ["build/lib_all/{corner["name"]}/*.lib"]']
            lines += [f'{key} = "{corner[key]}"' for key in ("process", "res", "cap")]
            lines += [f"{key} = {corner[key]}" for key in ("vdd", "temp")]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MediansError(f"{config}: unreadable signoff configuration ({error})") from None
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
