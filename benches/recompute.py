# ---------------------------------------------------------------------------
# recompute.py: signoff bench for the neighbourhood delay figure
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# Signoff runs this file as a plain script, so the project root is put on the path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pandas as pd  # noqa: E402

from enfringe import kit as kit_module  # noqa: E402
from enfringe.rc import recompute  # noqa: E402

# Magic's values are the corner's own extraction. The met2 families over one plane are
# solved at tt only, so the solver figures pair the tt wire values with each corner's
# transistor models.
SOLVER_CORNER = "tt"


def per_length_tables(corner):
    """extractor: (figure prefix, per-length table)"""
    return {"magic":  ("",        ROOT / "build" / "extract" / corner / "per_length.csv"),
            "solver": ("solver_", ROOT / "build" / "solver" / SOLVER_CORNER / "per_length.csv")}

FIGURES = ("caf_change_near_pct", "caf_change_far_pct", "delay_change_near_pct", "delay_change_far_pct",
           "bus_delay_change_near_pct", "bus_delay_change_far_pct")
DELAYS = ("delay_3_near", "delay_15_near", "delay_3_far", "delay_15_far",
          "bus_delay_3_near", "bus_delay_15_near", "bus_delay_3_far", "bus_delay_15_far")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing_file(name):
    path = Path(environment(name))
    if not path.is_file():
        raise BenchError(f"{name}: no file {path}")
    return path


def main():
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    tables = per_length_tables(environment("SIGNOFF_CORNER"))
    for _, path in tables.values():
        if not path.is_file():
            raise BenchError(f"{path}: per-length table missing; run make run first")

    kit = kit_module.load()
    met2 = kit.layer("met2")
    inv = kit.cell_subckt("sky130_fd_sc_hd__inv_1")
    for extractor, (prefix, path) in tables.items():
        per_length = pd.read_csv(path)
        figures = recompute.recompute(per_length, header, netlist, inv, folder / extractor, vdd,
                                      met2.min_width, met2.min_spacing)
        for name in FIGURES:
            print(f"{prefix}{name} = {figures[name]:.6g}")
        for name in DELAYS:
            print(f"{prefix}{name}_ns = {figures[name + '_s'] * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"benches/recompute.py: {error}", file=sys.stderr)
        sys.exit(1)
