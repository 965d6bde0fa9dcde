# ---------------------------------------------------------------------------
# test_mapping.py: Yosys mapping onto a hand-written Liberty
# ---------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

from enfringe.prove.mapping import MappingError, map_design

CASES = Path(__file__).with_name("cases")
LIBRARY = CASES / "map_cells.lib"
FOREIGN = CASES / "map_foreign_cell.v"

CELLS = {"sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1",
         "sky130_fd_sc_hd__mux2_4", "sky130_fd_sc_hd__nor3_1"}
MUX_FUNCTION = '"(A0&!S) | (A1&S)"'
NOR_FUNCTION = '"!(A | B | C)"'

# Each fake stands in for yosys and exits cleanly, with the error it must cause.
FAKE_YOSYS = {
    "writes nothing": ("", "yosys wrote no"),
    "writes no JSON": ("for path in re.findall(r'\\S+[.]json', open(sys.argv[-1]).read()):\n"
                       "    open(path, 'w').write('not json')\n", "not a Yosys JSON netlist"),
}


@pytest.fixture(autouse=True)
def yosys_on_path():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH, so no design can be mapped")


def written(tmp_path, text):
    path = tmp_path / "cells.lib"
    path.write_text(text)
    return path


def without(*cells):
    text = LIBRARY.read_text()
    for cell in cells:
        text, removed = re.subn(rf'(?s)\n    cell \("{cell}"\) \{{.*?\n    \}}\n', "\n", text)
        assert removed == 1
    return text


# ---------------------------------------------------------------------------
# Mapping and proof
# ---------------------------------------------------------------------------

def test_every_cell_used_and_proved(tmp_path):
    result = map_design(LIBRARY, tmp_path)
    assert set(result.cells) == CELLS
    assert result.unmapped == 0
    assert result.equivalent


@pytest.mark.parametrize("removed", [(cell,) for cell in sorted(CELLS)]
                         + [("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__mux2_4")])
def test_library_short_of_cells_maps(tmp_path, removed):
    result = map_design(written(tmp_path, without(*removed)), tmp_path / "run")
    assert result.total > 0
    assert result.unmapped == 0
    assert result.equivalent


def test_library_of_buffers_fails(tmp_path):
    text = without(*(CELLS - {"sky130_fd_sc_hd__buf_8"}))
    with pytest.raises(MappingError, match=r"no cell to make an inverter \(one of .*inv_1.*\) or an OR or a NOR"):
        map_design(written(tmp_path, text), tmp_path / "run")


def test_swapped_mux_inputs_fail_the_proof(tmp_path):
    text = LIBRARY.read_text()
    assert text.count(MUX_FUNCTION) == 1
    result = map_design(written(tmp_path, text.replace(MUX_FUNCTION, '"(A1&!S) | (A0&S)"')), tmp_path / "run")
    assert result.unmapped == 0
    assert not result.equivalent


@pytest.mark.parametrize("pin", "ABC")
def test_nor_ignoring_a_pin_fails_the_proof(tmp_path, pin):
    text = LIBRARY.read_text()
    assert text.count(NOR_FUNCTION) == 1
    function = '"!(' + " | ".join(sorted(set("ABC") - {pin})) + ')"'
    result = map_design(written(tmp_path, text.replace(NOR_FUNCTION, function)), tmp_path / "run")
    assert result.unmapped == 0
    assert not result.equivalent


def test_cell_outside_the_library_counts_unmapped(tmp_path):
    result = map_design(LIBRARY, tmp_path, design=FOREIGN)
    assert result.cells["sky130_fd_sc_hd__nand2_1"] == 1
    assert result.unmapped == 1
    assert not result.equivalent


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

def test_undeclared_cell_raises(tmp_path):
    text, removed = re.subn(r"(?s)\(\* blackbox \*\).*?endmodule\n", "", FOREIGN.read_text())
    assert removed == 1
    design = tmp_path / "design.v"
    design.write_text(text)
    with pytest.raises(MappingError, match="neither the design nor the Liberty defines sky130_fd_sc_hd__nand2_1"):
        map_design(LIBRARY, tmp_path / "run", design=design)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(MappingError, match="no Liberty file"):
        map_design(tmp_path / "nokit.lib", tmp_path)


def test_missing_yosys_raises(tmp_path):
    with pytest.raises(MappingError, match="yosys not found"):
        map_design(LIBRARY, tmp_path, yosys=str(tmp_path / "no_yosys"))


@pytest.mark.parametrize("fake", FAKE_YOSYS)
def test_unreadable_output_raises(tmp_path, fake):
    body, error = FAKE_YOSYS[fake]
    yosys = tmp_path / "yosys"
    yosys.write_text(f"#!{sys.executable}\nimport re\nimport sys\n{body}")
    yosys.chmod(0o755)
    with pytest.raises(MappingError, match=error):
        map_design(LIBRARY, tmp_path / "run", yosys=str(yosys))
