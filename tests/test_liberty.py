# ---------------------------------------------------------------------------
# test_liberty.py: Liberty writer, read back by OpenSTA and Yosys
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from enfringe.cells.model import CellModel, Pin, PowerGroup, Table, TimingGroup
from enfringe.write.liberty import LibertyError, library_text, number, read_header, write_library, write_sample

INDEX_1 = [0.01, 0.2, 1.0]        # input transition, ns
INDEX_2 = [0.002, 0.02, 0.1]      # output load, pF

# table: scale of value = 1 + 10 i + 100 j, in ns or pJ
SCALES = {
    "cell_rise":       1e-3,
    "cell_fall":       2e-3,
    "rise_transition": 3e-3,
    "fall_transition": 4e-3,
    "rise_power":      5e-4,
    "fall_power":      6e-4,
}

# Off the grid in the last interval of each axis: 0.6 ns lies halfway from 0.2 to 1.0 and
# 0.07 pF lies 0.625 of the way from 0.02 to 0.1. The tables are bilinear in i and j, so
#   value = scale * (1 + 10 * 1.5 + 100 * 1.625) = 178.5 * scale
SLEW_NS = 0.6
LOAD_PF = 0.07
AT_POINT = 178.5

# Small header of made-up values, with the copied attributes only
FAKE_HEADER = """\
library ("fake_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, "pf");
    bus_naming_style : "%s[%d]";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1;
        temperature : 25;
    }
    default_max_transition : 1.5;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
}
"""


def table(name):
    scale = SCALES[name]
    return Table(INDEX_1, INDEX_2, [[scale * (1 + 10 * i + 100 * j) for j in range(3)] for i in range(3)])


def hand_inverter(corner="tt"):
    timing = TimingGroup("A", "negative_unate", "",
                         {name: table(name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")})
    power = PowerGroup("A", "", {name: table(name) for name in ("rise_power", "fall_power")})
    pins = [Pin("A", "input", rise_capacitance=0.0021, fall_capacitance=0.0019),
            Pin("Y", "output", function="(!A)", max_capacitance=0.1)]
    return CellModel("sky130_fd_sc_hd__inv_1", corner, 3.75, pins, [timing], [power],
                     [("A", 0.012), ("!A", 0.0025)])


def kit_header(sky130, corner):
    return read_header(sky130.corner(corner).liberty)


def fake_header(tmp_path, old="", new=""):
    assert old in FAKE_HEADER
    path = tmp_path / "fake_tt.lib"
    path.write_text(FAKE_HEADER.replace(old, new))
    return path


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH, so the written file cannot be read back")
    return path


@pytest.fixture
def tt_library(sky130, tmp_path):
    path = tmp_path / "enfringe_sky130_fd_sc_hd__tt.lib"
    write_library([hand_inverter()], kit_header(sky130, "tt"), path, "enfringe_sky130_fd_sc_hd__tt")
    return path


# ---------------------------------------------------------------------------
# Kit header
# ---------------------------------------------------------------------------

def test_fake_header_reads(tmp_path):
    header = read_header(fake_header(tmp_path))
    assert header.number("nom_voltage") == 1.8
    assert header.waveform == ""


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns"',               'time_unit : "1ps"'),
    ('capacitive_load_unit(1, "pf")',   'capacitive_load_unit(1, "ff")'),
    ('leakage_power_unit : "1nW"',      'leakage_power_unit : "1pW"'),
    ('voltage_unit : "1V"',             'voltage_unit : "1mV"'),
])
def test_other_units_refused(tmp_path, old, new):
    path = fake_header(tmp_path, old, new)
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: \w+ is .*stored in"):
        read_header(path)


def test_missing_attribute_refused(tmp_path):
    path = fake_header(tmp_path, "    nom_voltage : 1.8;\n")
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: the library header lacks nom_voltage"):
        read_header(path)


def test_missing_file_refused(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib: kit Liberty file is missing"):
        read_header(tmp_path / "nokit.lib")


def test_ss_header_copied(sky130, tmp_path):
    kit = kit_header(sky130, "ss")
    assert kit.number("nom_voltage") == 1.6
    assert kit.condition("temperature") == 100.0

    path = write_library([hand_inverter("ss")], kit, tmp_path / "ss.lib", "enfringe_sky130_fd_sc_hd__ss")
    written = read_header(path)
    assert written.statements == kit.statements
    assert written.number("nom_voltage") == 1.6
    assert written.condition("temperature") == 100.0

    text = path.read_text()
    assert "wire_load" not in text
    assert "define(" not in text
    templates = re.findall(r"(?:lu_table|power_lut)_template \(\"([^\"]+)\"\)", text)
    assert templates == ["driver_waveform_template", "delay_3x3", "power_3x3"]


def test_corner_must_match_header(sky130):
    with pytest.raises(LibertyError, match="ss models under the tt_025C_1v80 header"):
        library_text([hand_inverter("ss")], kit_header(sky130, "tt"), "enfringe_sky130_fd_sc_hd__tt")


# ---------------------------------------------------------------------------
# Written text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [1.00000049, 9.9999995e-4, 0.123456789, -3.14159265e-5, 123456.789])
def test_number_keeps_seven_digits(value):
    assert float(number(value)) == pytest.approx(value, rel=1e-7)


def test_sample_names_generator_and_command(sky130, tmp_path):
    command = "pytest tests/test_liberty.py"
    path = write_sample(hand_inverter(), kit_header(sky130, "tt"), tmp_path / "inv_1.lib",
                        "enfringe_sky130_fd_sc_hd__tt", command)
    head = "\n".join(path.read_text().splitlines()[:5])
    assert "Generated by enfringe/write/liberty.py" in head
    assert str(sky130.corner("tt").liberty) in head
    assert command in head
    assert len(re.findall(r"^\s*cell \(", path.read_text(), re.M)) == 1


# ---------------------------------------------------------------------------
# OpenSTA and Yosys read the library
# ---------------------------------------------------------------------------

def test_opensta_interpolates(tt_library, tmp_path):
    (tmp_path / "inv.v").write_text("module top (A, Y);\n  input A;\n  output Y;\n"
                                    "  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(Y));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {tt_library}\n"
                      "puts READ_DONE\n"
                      "read_verilog inv.v\n"
                      "link_design top\n"
                      f"set_input_transition {SLEW_NS} [get_ports A]\n"
                      f"set_load {LOAD_PF} [get_ports Y]\n"
                      "report_dcalc -from u1/A -to u1/Y -digits 7\n")
    result = subprocess.run([require("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=300, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "READ_DONE" in output, output
    assert not re.search(r"warning|error", output.split("READ_DONE")[0], re.I), output

    arcs = {(start, end): (float(delay), float(slew)) for start, end, delay, slew in re.findall(
        r"^A ([v^]) -> Y ([v^])$.*?^Delay = (\S+)$.*?^Slew = (\S+)$", output, re.M | re.S)}
    expected = {
        ("^", "v"): (AT_POINT * SCALES["cell_fall"], AT_POINT * SCALES["fall_transition"]),
        ("v", "^"): (AT_POINT * SCALES["cell_rise"], AT_POINT * SCALES["rise_transition"]),
    }
    assert arcs.keys() == expected.keys(), output
    for arc, values in expected.items():
        assert arcs[arc] == pytest.approx(values, abs=1e-6), arc


def test_yosys_reads(tt_library):
    result = subprocess.run([require("yosys"), "-q", "-p", f"read_liberty -lib {tt_library}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|error", result.stdout + result.stderr, re.I)
