# ---------------------------------------------------------------------------
# test_doctables.py: heights and error bands of the results tables
# ---------------------------------------------------------------------------

import pandas as pd
import pytest

from enfringe import doctables
from enfringe.rc.structures import Family


def test_heights_by_hand(sky130):
    # met2 bottom 2.0061 um; met1 bottom 1.3761 + 0.36 thick; met3 bottom 2.7861 um
    assert doctables.heights(sky130, Family("met2", "met1")) == "0.270"
    assert doctables.heights(sky130, Family("met2", "sub")) == "2.006"
    assert doctables.heights(sky130, Family("met2", "met1", "met3")) == "0.270 / 0.420"


def write_errors(folder, values):
    for corner in doctables.CORNERS:
        path = folder / "model" / corner / "heldout_errors.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        pd.DataFrame({"error": values}).to_csv(path, index=False)


def test_error_bands_hold_their_lower_edge(tmp_path):
    # 0.05 is exactly the 5% limit, so it belongs to the band past it; 0.0499 does not
    write_errors(tmp_path, [0.0499, 0.05, -0.05, 0.0])
    text = doctables.histogram_table(tmp_path)
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in text.splitlines()
             if line.strip().startswith(("* - ", "- "))]
    rows = [cells[i:i + 4] for i in range(0, len(cells), 4)]
    bands = {row[0]: row[1] for row in rows[1:]}
    assert bands["1 to 5"] == "1" and bands["5 and above"] == "2" and bands["0 to 0.001"] == "1"
    assert bands["all"] == "4"


def test_garbled_or_missing_errors_fail(tmp_path):
    with pytest.raises(doctables.TableError, match="missing"):
        doctables.histogram_table(tmp_path)
    write_errors(tmp_path, ["x", 0.01])
    with pytest.raises((doctables.TableError, TypeError)):
        doctables.histogram_table(tmp_path)
