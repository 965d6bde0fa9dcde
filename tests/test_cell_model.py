# ---------------------------------------------------------------------------
# test_cell_model.py: completeness of a characterised cell file
# ---------------------------------------------------------------------------

import copy

import pytest

from enfringe.cells import model
from test_liberty import hand_inverter


def test_complete_cell_reads_back(tmp_path):
    path = model.write(hand_inverter(), tmp_path / "inv.json")
    assert model.read(path).leakage == hand_inverter().leakage


@pytest.mark.parametrize("damage", ["no timing", "no power", "one leakage state", "leakage twice",
                                    "stray pin", "no table"])
def test_incomplete_cell_fails(damage):
    cell = copy.deepcopy(hand_inverter())
    if damage == "no timing":
        cell.timing = []
    elif damage == "no power":
        cell.power = []
    elif damage == "one leakage state":
        cell.leakage = cell.leakage[:1]
    elif damage == "leakage twice":
        cell.leakage = [cell.leakage[0], cell.leakage[0]]
    elif damage == "stray pin":
        cell.timing[0].related_pin = "B"
    else:
        del cell.timing[0].tables["cell_rise"]
    with pytest.raises(model.ModelError):
        cell.check()


@pytest.mark.parametrize("edge", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("value, fails", [(0.0, True), (-1e-6, True), (1e-6, False)])
def test_input_capacitance_must_be_above_zero(edge, value, fails):
    cell = copy.deepcopy(hand_inverter())
    setattr(cell.pin("A"), edge, value)
    if fails:
        with pytest.raises(model.ModelError, match="no positive capacitance"):
            cell.check()
    else:
        cell.check()


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no characterised cell file"):
        model.read(tmp_path / "nokit.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "inv.json"
    path.write_text('{"name": "x", "corner": "tt"}')
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read(path)


# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------

# corners all differ: value = 1 + 10 i + 100 j at index i, j
TABLE = model.Table([0.01, 0.2, 1.0], [0.002, 0.02, 0.1],
                    [[1 + 10 * i + 100 * j for j in range(3)] for i in range(3)])


def test_lookup_off_the_grid_in_the_last_intervals():
    # 0.6 ns is halfway from 0.2 to 1.0 (i = 1.5); 0.07 pF is 0.625 of the way from 0.02 to 0.1 (j = 1.625)
    assert TABLE.interpolate(0.6, 0.07) == pytest.approx(1 + 15 + 162.5)


def test_lookup_off_the_grid_in_the_first_intervals():
    # 0.105 ns: i = 0.5; 0.0056 pF: j = 0.2
    assert TABLE.interpolate(0.105, 0.0056) == pytest.approx(1 + 5 + 20)


@pytest.mark.parametrize("x1, x2, value", [(0.01, 0.002, 1), (1.0, 0.1, 221), (0.2, 0.1, 211), (1.0, 0.002, 21)])
def test_lookup_on_the_grid_and_at_the_ends(x1, x2, value):
    assert TABLE.interpolate(x1, x2) == pytest.approx(value)


@pytest.mark.parametrize("x1, x2", [(1.0001, 0.05), (0.5, 0.0019), (0.009, 0.05)])
def test_lookup_outside_the_table_fails(x1, x2):
    with pytest.raises(model.ModelError, match="outside"):
        TABLE.interpolate(x1, x2)
