# ---------------------------------------------------------------------------
# report.py: plots and the short run report
# ---------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from enfringe.rc.structures import Structure  # noqa: E402

AF_PER_FF = 1000.0


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _buses(per_length, family):
    parsed = {bus: Structure.parse(bus + "_l0") for bus in per_length["bus"].unique()}
    return {bus: s for bus, s in parsed.items() if s.family.name == family}


def plot_position(per_length, family, width, count, folder):
    """c_ground and c_couple_1 (aF/um) against line position, one curve per spacing."""
    buses = {b: s for b, s in _buses(per_length, family).items() if s.width == width and s.count == count}
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for bus, structure in sorted(buses.items(), key=lambda item: item[1].spacing):
        rows = per_length[per_length["bus"] == bus].sort_values("line")
        label = f"S = {structure.spacing:g} um"
        axes[0].plot(rows["line"], rows["c_ground"] * AF_PER_FF, marker="o", label=label)
        couple = rows[rows["c_couple_1"].notna()]
        axes[1].plot(couple["line"] + 0.5, couple["c_couple_1"] * AF_PER_FF, marker="o", label=label)
    titles = (f"{family}, W = {width:g} um, N = {count}: c_ground", "c_couple_1 (plotted between the pair)")
    return _finish(figure, axes, titles, "line position", Path(folder) / f"{family}_w{width:g}_position.png")


def plot_bus_width(per_length, family, width, folder):
    """Middle-line c_ground and c_couple_1 (aF/um) against N, one curve per spacing."""
    buses = {b: s for b, s in _buses(per_length, family).items() if s.width == width and s.count % 2 == 1}
    spacings = sorted({s.spacing for s in buses.values()})
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for spacing in spacings:
        points = []
        for bus, structure in buses.items():
            if structure.spacing != spacing:
                continue
            row = per_length[(per_length["bus"] == bus) & (per_length["line"] == structure.count // 2)]
            points.append((structure.count, float(row["c_ground"].iloc[0]), float(row["c_couple_1"].iloc[0])))
        points.sort()
        counts = [p[0] for p in points]
        axes[0].plot(counts, [p[1] * AF_PER_FF for p in points], marker="o", label=f"S = {spacing:g} um")
        axes[1].plot(counts, [p[2] * AF_PER_FF for p in points], marker="o", label=f"S = {spacing:g} um")
    titles = (f"{family}, W = {width:g} um: middle-line c_ground", "middle-line c_couple_1")
    return _finish(figure, axes, titles, "lines in the bus (N)", Path(folder) / f"{family}_w{width:g}_bus_width.png")


def _finish(figure, axes, titles, xlabel, path):
    for axis, title in zip(axes, titles):
        axis.set_title(title)
        axis.set_xlabel(xlabel)
        axis.set_ylabel("aF/um")
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def plot_error_histogram(errors, title, path):
    """Histogram of the held-out relative errors (percent), ground and coupling."""
    figure, axis = plt.subplots(figsize=(6, 4))
    finite = errors[np.isfinite(errors["error"])]
    ground = 100.0 * finite[finite["quantity"] == "c_ground"]["error"]
    couple = 100.0 * finite[finite["quantity"] != "c_ground"]["error"]
    bins = np.linspace(min(-5.0, ground.min(), couple.min()), max(5.0, ground.max(), couple.max()), 41)
    axis.hist([ground, couple], bins=bins, label=["c_ground", "c_couple_k"], stacked=True)
    for limit in (-5.0, 5.0):
        axis.axvline(limit, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("model - Magic (% of Magic)")
    axis.set_ylabel("line values")
    axis.set_title(title)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def markdown_table(frame, float_format="{:.4g}"):
    header = "| " + " | ".join(frame.columns) + " |"
    rule = "|" + "|".join("---" for _ in frame.columns) + "|"
    lines = [header, rule]
    for _, row in frame.iterrows():
        cells = [float_format.format(v) if isinstance(v, float) else str(v) for v in row]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)
