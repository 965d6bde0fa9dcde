# ---------------------------------------------------------------------------
# settle.py: neighbour settling count of the middle line
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import pandas as pd

from enfringe.rc.structures import Structure

THRESHOLD = 0.01


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Settling:
    neighbours: int          # K, neighbours each side
    more_than: bool          # True: still moving at the largest N, so K is a lower bound

    def __str__(self):
        return f"more than {self.neighbours}" if self.more_than else str(self.neighbours)


def _changes(series, limit):
    counts = sorted(series)
    if len(counts) < 2:
        raise SettleError(f"a settling series needs two or more bus widths, got {counts}")
    for count in counts:
        if count < 3 or count % 2 == 0:
            raise SettleError(f"bus width {count} has no middle line with neighbours on both sides")
    reference = series[counts[-1]] if limit is None else limit
    if reference == 0:
        raise SettleError("the reference value of the series is zero")
    changes = {count: abs(series[count] - reference) / abs(reference) for count in counts}
    # against its own largest N, the largest N proves nothing
    judged = counts[:-1] if limit is None else counts
    return counts, changes, judged


def _count(counts, changes, judged, threshold):
    if changes[judged[-1]] >= threshold:
        return Settling((counts[-1] - 1) // 2, True)
    settled = counts[-1]
    for count in reversed(judged):
        if changes[count] >= threshold:
            break
        settled = count
    return Settling((settled - 1) // 2, False)


def settling_count(series, threshold=THRESHOLD, limit=None):
    """Settling count of one middle-line series {N: value} with odd N.

    Each N is compared with `limit`, the value of an endless bus, or without one
    with the largest N. K = (N - 1) / 2 is the smallest count such that every N
    at or above 2K + 1 lies within the threshold. Where the largest N judged is
    still the threshold or more away, the answer is 'more than' the largest K.
    """
    return _count(*_changes(series, limit), threshold)


def margin(series, threshold=THRESHOLD, limit=None):
    """How far the deciding N lie from the threshold, as a share of the reference.

    The count turns on the smallest N inside the threshold and the N below it, or
    for a 'more than' count on the largest N judged; a change of the series by
    this much would move the count.
    """
    counts, changes, judged = _changes(series, limit)
    result = _count(counts, changes, judged, threshold)
    if result.more_than:
        return changes[judged[-1]] - threshold
    settled = 2 * result.neighbours + 1
    gaps = [threshold - changes[settled]] if settled in judged else []
    below = [count for count in judged if count < settled]
    if below:
        gaps.append(changes[below[-1]] - threshold)
    return min(gaps) if gaps else threshold


def combined(first, second):
    """The later of two settling counts (c_ground and c_couple_1 together)."""
    if first.more_than or second.more_than:
        return Settling(max(first.neighbours, second.neighbours), True)
    return Settling(max(first.neighbours, second.neighbours), False)


def middle_series(per_length, quantity):
    """{(family, width, spacing): {N: value}} of the middle line of odd-N buses."""
    out = {}
    for bus, group in per_length.groupby("bus"):
        structure = Structure.parse(bus + "_l0")
        if structure.count % 2 == 0:
            continue
        middle = group[group["line"] == structure.count // 2]
        if len(middle) != 1:
            raise SettleError(f"{bus}: no single middle line in the per-length table")
        key = (structure.family.name, structure.width, structure.spacing)
        out.setdefault(key, {})[structure.count] = float(middle[quantity].iloc[0])
    return out


def settling_table(per_length, extractor, ground_limits=None):
    """Settling count per family, width and spacing from c_ground and c_couple_1.

    ground_limits {(family, width, spacing): c_ground} holds the endless-bus values
    that c_ground is judged against; without them each series is judged against
    its largest N. The margins are in percent of the reference.
    """
    ground = middle_series(per_length, "c_ground")
    couple = middle_series(per_length, "c_couple_1")
    rows = []
    for key in sorted(ground):
        family, width, spacing = key
        limit = None
        if ground_limits is not None:
            if key not in ground_limits:
                raise SettleError(f"{family} W {width:g} S {spacing:g}: no endless-bus value to judge against")
            limit = ground_limits[key]
        k_ground = settling_count(ground[key], limit=limit)
        margins = {k_ground: margin(ground[key], limit=limit)}
        k_couple = k_ground
        if any(couple[key].values()):
            k_couple = settling_count(couple[key])
            coupling_margin = margin(couple[key])
            margins[k_couple] = min(coupling_margin, margins.get(k_couple, coupling_margin))
        both = combined(k_ground, k_couple)
        rows.append({"family": family, "width": width, "spacing": spacing, "extractor": extractor,
                     "largest_n": max(ground[key]), "ground_reference": "largest N" if limit is None else "endless bus",
                     "k_ground": str(k_ground), "k_couple_1": str(k_couple), "settling": str(both),
                     "margin_pct": 100.0 * margins[both]})
    return pd.DataFrame(rows)
