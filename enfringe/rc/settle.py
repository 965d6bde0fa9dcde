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


def settling_count(series, threshold=THRESHOLD):
    """Settling count of one middle-line series {N: value} with odd N.

    K = (N - 1) / 2 is the smallest count such that every N at or above 2K + 1
    lies within the threshold of the largest N. Where the two largest N still
    differ by the threshold or more, the answer is 'more than' the largest K.
    """
    counts = sorted(series)
    if len(counts) < 2:
        raise SettleError(f"a settling series needs two or more bus widths, got {counts}")
    for count in counts:
        if count < 3 or count % 2 == 0:
            raise SettleError(f"bus width {count} has no middle line with neighbours on both sides")
    largest = series[counts[-1]]
    if largest == 0:
        raise SettleError("the value at the largest bus width is zero")

    def change(count):
        return abs(series[count] - largest) / abs(largest)

    if change(counts[-2]) >= threshold:
        return Settling((counts[-1] - 1) // 2, True)
    settled = counts[-1]
    for count in reversed(counts[:-1]):
        if change(count) >= threshold:
            break
        settled = count
    return Settling((settled - 1) // 2, False)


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


def settling_table(per_length, extractor):
    """Settling count per family, width and spacing from c_ground and c_couple_1."""
    ground = middle_series(per_length, "c_ground")
    couple = middle_series(per_length, "c_couple_1")
    rows = []
    for key in sorted(ground):
        family, width, spacing = key
        k_ground = settling_count(ground[key])
        k_couple = settling_count(couple[key]) if any(couple[key].values()) else k_ground
        both = combined(k_ground, k_couple)
        rows.append({"family": family, "width": width, "spacing": spacing, "extractor": extractor,
                     "largest_n": max(ground[key]), "k_ground": str(k_ground),
                     "k_couple_1": str(k_couple), "settling": str(both)})
    return pd.DataFrame(rows)
