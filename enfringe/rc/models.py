# ---------------------------------------------------------------------------
# models.py: written layer RC models by extractor name
# ---------------------------------------------------------------------------

from pathlib import Path

from enfringe.rc import fit, neighbourhood

# Later stages compare with Magic's netlists, so they take Magic's model unless told otherwise
DEFAULT_EXTRACTOR = "magic"
SOLVER_CORNERS = ("tt",)

FILES = {"magic": "layer_rc_params.csv", "solver": "solver_params.csv"}


class ModelsError(Exception):
    pass


def load(build, corner, extractor=DEFAULT_EXTRACTOR):
    """{family name: model} of every written family; each model has predict(structure)."""
    if extractor not in FILES:
        raise ModelsError(f"unknown extractor {extractor!r} (known: {', '.join(FILES)})")
    if extractor == "solver" and corner not in SOLVER_CORNERS:
        raise ModelsError(f"the solver model is fitted at {', '.join(SOLVER_CORNERS)} only, not at {corner}")
    path = Path(build) / "model" / corner / FILES[extractor]
    reader = fit.read_parameters if extractor == "magic" else neighbourhood.read_parameters
    models = {model.family: model for model in reader(path)}
    if not models:
        raise ModelsError(f"{path}: no written family")
    return models
