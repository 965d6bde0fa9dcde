# ---------------------------------------------------------------------------
# test_final_grid.py: committed final grids and their digests
# ---------------------------------------------------------------------------

import gzip

import pandas as pd
import pytest

from enfringe.cells import final_grid
from enfringe.cells.characterise import Point, Window

ARCS = ("corner,cell,pin,digest,index_1,index_2,added_1,added_2,capped_1,capped_2,worst_left,checked,"
        "between_added_1,between_added_2,between_checked,between_worst,between_at,cell_json\n"
        "tt,sky130_fd_sc_hd__inv_1,A,abc,0.01 0.5,0.001 0.1,1,0,False,True,0.5,12,0,0,1,0.5,0.255 0.0505,sha\n")
WINDOWS = ("corner,cell,pin,slew,load,state,first,first_step,second,second_step\n"
           "tt,sky130_fd_sc_hd__inv_1,A,0.01,0.001,always,1.0000000000000001e-10,1e-13,2e-10,2e-13\n")


def files(tmp_path, arcs=ARCS, windows=WINDOWS):
    (tmp_path / "arcs.csv").write_text(arcs)
    (tmp_path / "windows.csv").write_text(windows)
    return tmp_path / "arcs.csv", tmp_path / "windows.csv"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_read_keeps_every_value_exactly(tmp_path):
    grids = final_grid.read(*files(tmp_path))
    grid = grids[("tt", "sky130_fd_sc_hd__inv_1", "A")]
    assert grid.index_1 == [0.01, 0.5] and grid.index_2 == [0.001, 0.1]
    assert grid.refinement == {"added_1": 1, "added_2": 0, "capped_1": False, "capped_2": True, "worst_left": 0.5,
                               "checked": 12}
    assert grid.between["worst"] == 0.5 and grid.between["at"] == "0.255 0.0505"
    window = grid.windows[(Point(0.01, 0.001), "always")]
    assert window == Window(1.0000000000000001e-10, 1e-13, 2e-10, 2e-13)


@pytest.mark.parametrize("arcs, windows, message", [
    (ARCS.replace("digest,", "hash,"), WINDOWS, "no column digest"),
    (ARCS.replace(",12,", ",twelve,"), WINDOWS, "unreadable value"),
    (ARCS.replace(",False,True,", ",no,True,"), WINDOWS, "'no' is not True or False"),
    (ARCS + ARCS.splitlines()[1] + "\n", WINDOWS, "appears twice"),
    (ARCS, WINDOWS.replace("inv_1,A", "inv_1,B"), "which .* lacks"),
    (ARCS, WINDOWS.splitlines()[0] + "\n", "no window of tt sky130_fd_sc_hd__inv_1 A"),
], ids=["column", "count", "flag", "twice", "unknown arc", "no window"])
def test_read_refuses_garbled_files(tmp_path, arcs, windows, message):
    with pytest.raises(final_grid.FinalGridError, match=message):
        final_grid.read(*files(tmp_path, arcs, windows))


def test_read_refuses_a_missing_file(tmp_path):
    arcs, _ = files(tmp_path)
    with pytest.raises(final_grid.FinalGridError, match="committed final grid missing"):
        final_grid.read(arcs, tmp_path / "none.csv")


# ---------------------------------------------------------------------------
# Writing from a full run
# ---------------------------------------------------------------------------

def full_build(tmp_path, source="refined"):
    folder = tmp_path / "build" / "cells" / "tt"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__inv_1.json").write_text("{}")
    pd.DataFrame([{"corner": "tt", "cell": "sky130_fd_sc_hd__inv_1", "pin": "A", "digest": "0123", "added_1": 1,
                   "added_2": 0, "capped_1": False, "capped_2": True, "worst_left": 0.5, "checked": 12,
                   "between_added_1": 0, "between_added_2": 0, "between_checked": 1, "between_worst": 0.5,
                   "between_at": "0.255 0.0505", "source": source, "index_1_values": "0.01 0.5",
                   "index_2_values": "0.001 0.1"}]).to_csv(folder / "grid.csv", index=False)
    (folder / "windows.csv").write_text(WINDOWS)
    return tmp_path / "build"


def test_write_then_read_gives_the_same_grid(tmp_path):
    arcs, windows = tmp_path / "ci" / "arcs.csv", tmp_path / "ci" / "windows.csv.gz"
    assert final_grid.write(full_build(tmp_path), arcs, windows, ("tt",)) == 1
    first = windows.read_bytes()
    final_grid.write(tmp_path / "build", arcs, windows, ("tt",))
    assert windows.read_bytes() == first
    assert gzip.decompress(first).decode().startswith("# written by python -m enfringe.cli ci-samples")
    grid = final_grid.read(arcs, windows)[("tt", "sky130_fd_sc_hd__inv_1", "A")]
    assert grid.digest == "0123"
    assert grid.cell_json == final_grid.file_sha(tmp_path / "build" / "cells" / "tt" / "sky130_fd_sc_hd__inv_1.json")
    assert grid.windows[(Point(0.01, 0.001), "always")].first == 1.0000000000000001e-10


def test_write_refuses_a_build_of_committed_grids(tmp_path):
    with pytest.raises(final_grid.FinalGridError, match="no full run"):
        final_grid.write(full_build(tmp_path, "committed grid"), tmp_path / "a.csv", tmp_path / "w.csv", ("tt",))


# ---------------------------------------------------------------------------
# Digests
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change", ["code", "corner", "cell", "arc", "subckt", "index"])
def test_arc_digest_follows_each_input(change):
    inputs = {"code": [("characterise.py", "a")], "corner": [("header", "tt")], "cell": "inv_1", "arc": "A",
              "subckt": ".subckt inv_1 A Y\n.ends", "index": ([0.01, 0.5], [0.001, 0.1])}
    before = final_grid.arc_digest(*inputs.values())
    inputs[change] = {"code": [("characterise.py", "b")], "corner": [("header", "ss")], "cell": "inv_2",
                      "arc": "B", "subckt": ".subckt inv_1 A Y\n* more\n.ends",
                      "index": ([0.01, 0.6], [0.001, 0.1])}[change]
    assert final_grid.arc_digest(*inputs.values()) != before


def test_corner_digest_reads_every_included_model_file(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* models\n")
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.include "{model}"\n')
    parts = final_grid.corner_parts("conditions", header)
    assert (str(model), b"* models\n") in parts
    header.write_text(f'* tt\n.include "{tmp_path / "none.spice"}"\n')
    with pytest.raises(Exception, match="none.spice is missing"):
        final_grid.corner_parts("conditions", header)
