# ---------------------------------------------------------------------------
# test_extract.py: Magic bus parsing, per-length values, one live run
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from enfringe.kit import KitError
from enfringe.rc import extract
from enfringe.rc.extract import ExtractionError, LineTable, parse_spice, per_length
from enfringe.rc.structures import Structure

CASES = Path(__file__).with_name("cases")
GOOD = CASES / "magic_met2_over_met1_n3.spice"
L0_PLANE = "C1 l0 plane_m1 9.92856f"
L2_GROUND = 9.92856 + 0.82699


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_ground_and_coupling():
    ground, matrix = parse_spice(GOOD, 3)

    assert ground == pytest.approx([9.92856 + 0.82699, 4.95357 + 0.00231, 9.92856 + 0.82699], rel=1e-12)
    expected = np.array([[0.0,     11.3636, 0.0],
                         [11.3636, 0.0,     11.3636],
                         [0.0,     11.3636, 0.0]])
    assert np.array_equal(matrix, expected)


@pytest.mark.parametrize("name, count, reason", [
    ("magic_met2_over_met1_n3_garbled.spice",      3, "unreadable value abcf"),
    ("magic_met2_over_met1_n3_unknown_node.spice", 3, "unknown node net7"),
    ("magic_met2_over_met1_n3_negative.spice",     3, "negative capacitance"),
    ("magic_met2_over_met1_n3.spice",              4, "no capacitance on line.*l3"),
    ("magic_met2_over_met1_n3_cut_off.spice",      3, "no .end line"),
    ("magic_met2_over_met1_n3_asymmetric.spice",   3, "asymmetric extraction, c_ground of l0"),
])
def test_rejected(name, count, reason):
    with pytest.raises(ExtractionError, match=reason) as caught:
        parse_spice(CASES / name, count)
    assert name in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(ExtractionError, match="absent.spice: extraction file missing"):
        parse_spice(path, 3)


def test_short_line_rejected(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(GOOD.read_text().replace(L0_PLANE, "C1 l0 plane_m1"))
    with pytest.raises(ExtractionError, match="short.spice:7: unparsed line"):
        parse_spice(path, 3)


# ---------------------------------------------------------------------------
# Mirror tolerance
# ---------------------------------------------------------------------------

def _skewed_l0(tmp_path, ratio):
    """Copy of the good case whose l0 ground is ratio times that of l2."""
    plane = ratio * L2_GROUND - 0.82699
    path = tmp_path / f"skew_{ratio:g}.spice"
    path.write_text(GOOD.read_text().replace(L0_PLANE, f"C1 l0 plane_m1 {plane:.9g}f"))
    return path


def test_mirror_within_tolerance(tmp_path):
    ground, _ = parse_spice(_skewed_l0(tmp_path, 1.00001), 3)
    assert ground[0] / ground[2] == pytest.approx(1.00001, rel=1e-9)


def test_mirror_beyond_tolerance(tmp_path):
    path = _skewed_l0(tmp_path, 1.01)
    with pytest.raises(ExtractionError, match="asymmetric") as caught:
        parse_spice(path, 3)
    assert path.name in str(caught.value)


# ---------------------------------------------------------------------------
# Per-length values
# ---------------------------------------------------------------------------

BUS = "met2_over_met1_w0p14_s0p14_n3"


def _rows(length, ground, couple, r_line):
    # Values are powers of two, so slope and end term come out exact.
    rows = []
    for line in range(3):
        rows.append({"structure": f"{BUS}_l{length}", "corner": "tt", "line": line,
                     "c_ground": ground[line],
                     "c_couple_1": couple if line < 2 else np.nan,
                     "c_couple_2": 0.0 if line == 0 else np.nan,
                     "r_line": r_line})
    return rows


def test_per_length_slope_and_end():
    # c_ground = 0.0625 L + 0.5 (outer) and 0.03125 L + 0.25 (middle)
    short = _rows(100, [6.75, 3.375, 6.75], 12.5, 100.0)
    long = _rows(200, [13.0, 6.5, 13.0], 25.0, 200.0)
    table = per_length(LineTable.from_rows(short + long))

    assert list(table["bus"]) == [BUS] * 3
    assert list(table["c_ground"]) == [0.0625, 0.03125, 0.0625]
    assert list(table["c_ground_end"]) == [0.5, 0.25, 0.5]
    assert list(table["c_couple_1"][:2]) == [0.125, 0.125]
    assert list(table["c_couple_1_end"][:2]) == [0.0, 0.0]
    assert list(table["r_per_um"]) == [1.0, 1.0, 1.0]


def test_per_length_needs_both_lengths():
    table = LineTable.from_rows(_rows(100, [6.75, 3.375, 6.75], 12.5, 100.0))
    with pytest.raises(ExtractionError, match="200 um"):
        per_length(table)


# ---------------------------------------------------------------------------
# Magic against hand values
# ---------------------------------------------------------------------------

def test_unknown_corner_before_magic(sky130, tmp_path):
    with pytest.raises(KitError, match="xx"):
        extract.extract([Structure.parse(f"{BUS}_l100")], "xx", sky130, tmp_path)
    assert not any(tmp_path.iterdir())


def test_magic_middle_line(sky130, tmp_path):
    structures = [Structure.parse(f"{BUS}_l100"), Structure.parse(f"{BUS}_l200")]
    table = per_length(extract.extract(structures, "tt", sky130, tmp_path))
    middle = table[table["line"] == 1].iloc[0]

    # hand values in aF/um
    rules = sky130.caps("ngspice()")
    width = spacing = 0.14
    overlap = rules.overlap[("met2", "met1")]
    fringe = rules.sideoverlap[("met2", "met1")] * (2 / math.pi) * math.atan(0.02 * overlap * spacing)
    ground = overlap * width + 2 * fringe
    sidewall, offset = rules.sidewall["met2"]
    couple = sidewall / (spacing + offset)

    assert middle["c_ground"] == pytest.approx(ground / 1000, rel=0.01)
    assert middle["c_couple_1"] == pytest.approx(couple / 1000, rel=0.01)


def test_magic_long_line_on_the_grid(sky130, tmp_path):
    """5,990 um is 1,198,000 grid steps; Magic's single-precision grid put it 0.13 nm off,
    past the drawing check, until the grid was rounded."""
    structure = Structure.parse(f"{BUS}_l5990")
    table = extract.extract([structure], "tt", sky130, tmp_path)
    assert len(table.frame) == structure.count
