# ---------------------------------------------------------------------------
# report.py: plots and the short run report
# ---------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from enfringe.rc.structures import Family, Structure  # noqa: E402

AF_PER_FF = 1000.0


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def _buses(per_length, family):
    parsed = {bus: Structure.parse(bus + "_l0") for bus in per_length["bus"].unique()}
    return {bus: s for bus, s in parsed.items() if s.family.name == family}


# solid for the field solver, dashed for Magic
LINE_STYLES = {"solver": "-", "magic": "--"}


def plot_position(extractors, family, width, spacings, count, folder):
    """c_ground and c_couple_1 (aF/um) against line position, per spacing and extractor."""
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for colour, spacing in enumerate(spacings):
        for extractor, per_length in extractors.items():
            bus = Structure(Family.parse(family), width, spacing, count, 0).bus
            rows = per_length[per_length["bus"] == bus].sort_values("line")
            if rows.empty:
                raise ValueError(f"{extractor}: no bus {bus} to plot")
            style = dict(color=f"C{colour}", linestyle=LINE_STYLES[extractor], marker="o", markersize=3,
                         label=f"S = {spacing:g} um, {extractor}")
            axes[0].plot(rows["line"], rows["c_ground"] * AF_PER_FF, **style)
            couple = rows[rows["c_couple_1"].notna()]
            axes[1].plot(couple["line"] + 0.5, couple["c_couple_1"] * AF_PER_FF, **style)
    titles = (f"{family}, W = {width:g} um, N = {count}: c_ground", "c_couple_1 (plotted between the pair)")
    return _finish(figure, axes, titles, "line position", Path(folder) / f"{family}_w{width:g}_position.png")


def plot_bus_width(extractors, family, width, spacings, folder, endless=None):
    """Middle-line c_ground and c_couple_1 (aF/um) against N, per spacing and extractor.

    endless {(family, width, spacing): c_ground} adds the endless bus as a dotted line.
    """
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for colour, spacing in enumerate(spacings):
        for extractor, per_length in extractors.items():
            points = []
            for bus, structure in _buses(per_length, family).items():
                if structure.width != width or structure.spacing != spacing or structure.count % 2 == 0:
                    continue
                row = per_length[(per_length["bus"] == bus) & (per_length["line"] == structure.count // 2)]
                points.append((structure.count, float(row["c_ground"].iloc[0]), float(row["c_couple_1"].iloc[0])))
            if not points:
                raise ValueError(f"{extractor}: no bus of {family} at W {width:g} um, S {spacing:g} um to plot")
            points.sort()
            counts = [p[0] for p in points]
            style = dict(color=f"C{colour}", linestyle=LINE_STYLES[extractor], marker="o", markersize=3,
                         label=f"S = {spacing:g} um, {extractor}")
            axes[0].plot(counts, [p[1] * AF_PER_FF for p in points], **style)
            axes[1].plot(counts, [p[2] * AF_PER_FF for p in points], **style)
        if endless is not None and (family, width, spacing) in endless:
            axes[0].axhline(endless[(family, width, spacing)] * AF_PER_FF, color=f"C{colour}", linestyle=":",
                            linewidth=1)
    titles = (f"{family}, W = {width:g} um: middle-line c_ground\n(dotted: endless bus, field solver)",
              "middle-line c_couple_1")
    return _finish(figure, axes, titles, "lines in the bus (N)", Path(folder) / f"{family}_w{width:g}_bus_width.png")


def plot_couple_k(extractors, family, width, spacings, folder):
    """c_couple_k / c_couple_1 of the middle line of the widest bus, against k."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for colour, spacing in enumerate(spacings):
        for extractor, per_length in extractors.items():
            buses = {b: s for b, s in _buses(per_length, family).items()
                     if s.width == width and s.spacing == spacing and s.count % 2 == 1}
            if not buses:
                raise ValueError(f"{extractor}: no bus of {family} at W {width:g} um, S {spacing:g} um to plot")
            bus, structure = max(buses.items(), key=lambda item: item[1].count)
            row = per_length[(per_length["bus"] == bus) & (per_length["line"] == structure.count // 2)].iloc[0]
            ks = range(1, structure.count // 2 + 1)
            ratios = [float(row[f"c_couple_{k}"]) / float(row["c_couple_1"]) for k in ks]
            shown = [(k, r) for k, r in zip(ks, ratios) if r > 0]
            axis.semilogy([k for k, _ in shown], [r for _, r in shown], color=f"C{colour}",
                          linestyle=LINE_STYLES[extractor], marker="o", markersize=3,
                          label=f"S = {spacing:g} um, {extractor} (N = {structure.count})")
    axis.set_title(f"{family}, W = {width:g} um: middle line\n(Magic has no term beyond k = 1)")
    axis.set_xlabel("neighbour distance k")
    axis.set_ylabel("c_couple_k / c_couple_1")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    path = Path(folder) / f"{family}_w{width:g}_couple_k.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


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
