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
from enfringe.rc import neighbourhood, recompute  # noqa: E402
from enfringe.rc.structures import Family, Structure  # noqa: E402

# Magic's values are the corner's own extraction. The met2 families over one plane are
# solved at tt only, so the solver figures pair the tt wire values with each corner's
# transistor models.
SOLVER_CORNER = "tt"


def per_length_tables(corner):
    """extractor: (figure prefix, per-length table)"""
    return {"magic":  ("",        ROOT / "build" / "extract" / corner / "per_length.csv"),
            "solver": ("solver_", ROOT / "build" / "solver" / SOLVER_CORNER / "per_length.csv")}


# the neighbourhood model of every fitted family, written or left out
MODEL_PARAMETERS = ROOT / "build" / "model" / SOLVER_CORNER / "solver_all_params.csv"
MODEL_SUMMARY = ROOT / "build" / "model" / SOLVER_CORNER / "solver_summary.csv"


def model_table(solver_per_length, width, spacing):
    """Per-length rows of the paper's buses from the neighbourhood model, with the
    solver table's resistance; a family left out of the written model is named."""
    models = {m.family: m for m in neighbourhood.read_parameters(MODEL_PARAMETERS)}
    summary = pd.read_csv(MODEL_SUMMARY)
    frames = []
    for family in (recompute.NEAR_FAMILY, recompute.FAR_FAMILY):
        if family not in models:
            raise BenchError(f"{MODEL_PARAMETERS}: no neighbourhood model of {family}")
        if not summary[summary["family"] == family]["written"].astype(bool).all():
            print(f"* {family}: its neighbourhood model misses a held-out limit and is left out of layer_rc.csv; "
                  "the model_ figures still use it")
        buses = [Structure(Family.parse(family), width, spacing, count, 0)
                 for count in (recompute.NARROW, recompute.WIDE)]
        resistance = {}
        for structure in buses:
            rows = solver_per_length[solver_per_length["bus"] == structure.bus]
            if rows.empty:
                raise BenchError(f"solver per-length table has no bus {structure.bus}")
            resistance[structure.bus] = float(rows["r_per_um"].iloc[0])
        frames.append(neighbourhood.per_length_frame(models[family], buses, SOLVER_CORNER, resistance))
    return pd.concat(frames, ignore_index=True)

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
    sources = {extractor: (prefix, pd.read_csv(path)) for extractor, (prefix, path) in tables.items()}
    sources["model"] = ("model_", model_table(sources["solver"][1], met2.min_width, met2.min_spacing))

    # the decks of all three sources share one job pool
    decks = {}
    for extractor, (_, per_length) in sources.items():
        for key, deck in recompute.write_decks(per_length, header, netlist, inv, folder / extractor,
                                               met2.min_width, met2.min_spacing).items():
            decks[(extractor, *key)] = deck
    delays = dict(zip(decks, recompute.simulate_all(list(decks.values()), vdd)))

    for extractor, (prefix, per_length) in sources.items():
        own = {key[1:]: value for key, value in delays.items() if key[0] == extractor}
        figures = recompute.figures(per_length, own, met2.min_width, met2.min_spacing)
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
