# ---------------------------------------------------------------------------
# test_openrcx.py: kit OpenRCX rules tables against an OpenRCX run
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from enfringe.kit import ROUTING_LAYERS
from enfringe.rc.openrcx import RulesError, parse_rules, read_rules, rules_path
from enfringe.rc.structures import FIT_SPACINGS

CASES = Path(__file__).with_name("cases")
SMALL = CASES / "openrcx_small.calibre"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"


@pytest.fixture(scope="module")
def small():
    return read_rules(SMALL)


@pytest.fixture(scope="module")
def variants(sky130):
    return {variant: read_rules(rules_path(sky130, variant)) for variant in ("min", "max")}


# ---------------------------------------------------------------------------
# Kit file
# ---------------------------------------------------------------------------

def test_met2_over_met1_entry(nom):
    # read from the kit file: block "Metal 3 OVER 2", row "0.14 9.94973e-05 2.29245e-05 0.000618813"
    values = nom.line_values("met2", "OVER", "met1", 0.14, 0.14)
    assert nom.block("met2", "OVER", "met1").title == "Metal 3 OVER 2"
    assert values.coupling == pytest.approx(0.0994973, rel=1e-9)
    assert values.ground == pytest.approx(2 * 0.0229245, rel=1e-9)


def test_met2_between_met1_met3_entry(nom):
    # nom file, block "Metal 3 OVER 2 UNDER 4" on line 832, row on line 835:
    # "0.28 6.79252e-05 3.80803e-05 0.000618813" (spacing, coupling, fringe, resistance)
    block = nom.block("met2", "OVERUNDER", ("met1", "met3"))
    assert (block.title, block.line) == ("Metal 3 OVER 2 UNDER 4", 832)
    assert block.tables[0].rows[1].line == 835
    values = nom.line_values("met2", "OVERUNDER", ("met1", "met3"), 0.14, 0.28)
    assert values.coupling == pytest.approx(0.0679252, rel=1e-9)
    assert values.ground == pytest.approx(2 * 0.0380803, rel=1e-9)


def test_met2_over_met1_entry_min_max(variants):
    # block "Metal 3 OVER 2" on line 660 of both files, row on line 663:
    # max "0.28 7.89221e-05 3.80116e-05 0.000832338"
    # min "0.28 6.53841e-05 2.21511e-05 0.000468355"
    expected = {"max": (0.0789221, 0.0380116), "min": (0.0653841, 0.0221511)}
    for variant, (coupling, fringe) in expected.items():
        values = variants[variant].line_values("met2", "OVER", "met1", 0.14, 0.28)
        assert variants[variant].block("met2", "OVER", "met1").line == 660
        assert values.coupling == pytest.approx(coupling, rel=1e-9), variant
        assert values.ground == pytest.approx(2 * fringe, rel=1e-9), variant


def _kit_lookups():
    """Lookup of every one-plane and two-plane family of the kit."""
    lookups = []
    for index, layer in enumerate(ROUTING_LAYERS):
        lookups += [(layer, "OVER", plane) for plane in ("substrate",) + ROUTING_LAYERS[:index]]
    lookups += [(ROUTING_LAYERS[index], "OVERUNDER", (ROUTING_LAYERS[index - 1], ROUTING_LAYERS[index + 1]))
                for index in range(1, len(ROUTING_LAYERS) - 1)]
    return lookups


def test_max_holds_the_higher_rc(sky130, variants):
    low, high = variants["min"], variants["max"]
    lookups = _kit_lookups()
    assert len(lookups) == 25
    for layer, kind, plane in lookups:
        rules = sky130.layer(layer)
        for multiple in FIT_SPACINGS:
            spacing = round(multiple * rules.min_spacing, 4)
            if spacing >= sky130.sidehalo:
                continue
            small = low.line_values(layer, kind, plane, rules.min_width, spacing)
            large = high.line_values(layer, kind, plane, rules.min_width, spacing)
            assert large.ground + 2 * large.coupling > small.ground + 2 * small.coupling, (layer, plane, spacing)
        rows = zip(low.block(layer, kind, plane).tables[0].rows, high.block(layer, kind, plane).tables[0].rows)
        assert all(b.resistance > a.resistance for a, b in rows), (layer, plane)


def test_units_against_magic(sky130, nom):
    # Magic's own met2 rules give 114 aF/um coupling and 49 aF/um ground here, so a unit
    # slip of 1000 in either direction lands far outside this band.
    values = nom.line_values("met2", "OVER", "met1", 0.14, 0.14)
    sidewall, offset = sky130.caps("ngspice()").sidewall["met2"]
    magic_couple = sidewall / (0.14 + offset) / 1000
    assert 0.5 < values.coupling / magic_couple < 2.0
    assert 0.02 < values.ground < 0.1


def test_unknown_layer_and_block(nom):
    with pytest.raises(RulesError, match=r"nom\.calibre:5: no layer 'met9'"):
        nom.line_values("met9", "OVER", "met1", 0.14, 0.14)
    with pytest.raises(RulesError, match=r"nom\.calibre:\d+: section 'Metal 3 OVER' has no block 'Metal 3 OVER 3'"):
        nom.line_values("met2", "OVER", "met2", 0.14, 0.14)


def test_width_outside_table(nom):
    with pytest.raises(RulesError, match=r"nom\.calibre:\d+: width 0.3 um is outside the table of 'Metal 3 OVER 2'"):
        nom.line_values("met2", "OVER", "met1", 0.3, 0.14)


# ---------------------------------------------------------------------------
# Interpolation on the small table
# ---------------------------------------------------------------------------

# width 0.2 table rows of the case file: spacing -> (coupling, fringe), fF/um
ROWS = {0.2: (0.120, 0.011), 0.502: (0.072, 0.017), 1.0: (0.040, 0.023), 1.5: (0.0, 0.061)}


def _between(low, high, spacing):
    share = (spacing - low) / (high - low)
    return [a + share * (b - a) for a, b in zip(ROWS[low], ROWS[high])]


@pytest.mark.parametrize("spacing, at, low, high", [
    (0.35,  0.348, 0.2, 0.502),     # 4 nm grid point below
    (0.501, 0.502, 0.2, 0.502),     # grid slot taken by the next row
    (1.3,   1.3,   1.0, 1.5),
    (1.495, 1.492, 1.0, 1.5),
])
def test_openrcx_grid(small, spacing, at, low, high):
    coupling, fringe = _between(low, high, at)
    values = small.line_values(2, "OVER", 0, 0.2, spacing)
    assert values.coupling == pytest.approx(coupling, rel=1e-12)
    assert values.ground == pytest.approx(2 * fringe, rel=1e-12)


def test_last_row_and_beyond(small):
    for spacing in (1.496, 1.5, 4.0):
        values = small.line_values(2, "OVER", 0, 0.2, spacing)
        assert values.coupling == 0.0
        assert values.fringe == pytest.approx(0.061, rel=1e-12)
    with pytest.raises(RulesError, match=r"openrcx_small\.calibre:14: spacing 0.15 um is below the first row"):
        small.line_values(2, "OVER", 0, 0.2, 0.15)


def test_width(small):
    assert small.line_values(2, "OVER", 0, 0.4, 1.0).coupling == pytest.approx(0.040)
    assert small.line_values(2, "OVER", 0, 0.6, 1.0).fringe == pytest.approx(0.043)
    with pytest.raises(RulesError, match=r"openrcx_small\.calibre:13: width 0.7 um is outside"):
        small.line_values(2, "OVER", 0, 0.7, 1.0)


# ---------------------------------------------------------------------------
# Rejected files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("openrcx_garbled.calibre",   r":16: unreadable number 'l\.7e-05'"),
    ("openrcx_truncated.calibre", r":16: file ends inside the DIST table of line 14 \(truncated\)"),
])
def test_rejected(name, reason):
    with pytest.raises(RulesError, match=reason) as caught:
        read_rules(CASES / name)
    assert name in str(caught.value)


# Small file with an OVERUNDER section after its OVER section
OVERUNDER_HEAD = SMALL.read_text().replace("""Metal 2 UNDER
WIDTH Table 0 entries: 
END DensityModel 0""", """Metal 2 OVERUNDER
WIDTH Table 1 entries:  0.2

Metal 2 OVER 1 UNDER 3
DIST count 3 width 0.2
0.2 0.0001 2e-05 0.0009
0.4 6e-05 3e-05 0.0009
0.8 0 5e-05 0.0009""")
OVERUNDER_END = "\nEND DIST\nEND DensityModel 0\n"


def _overunder_line(text, line):
    return next(n for n, raw in enumerate(text.splitlines(), 1) if raw == line)


def test_overunder_table():
    rules = parse_rules(OVERUNDER_HEAD + OVERUNDER_END, "overunder.calibre")
    values = rules.line_values(2, "OVERUNDER", (1, 3), 0.2, 0.3)
    assert values.coupling == pytest.approx(0.08, rel=1e-12)
    assert values.ground == pytest.approx(2 * 0.025, rel=1e-12)
    block = rules.find_block(2, "OVERUNDER", (1, 3))
    assert block.covers(0.2) and block.covers(0.2 + 0.5e-6) and block.covers(0.2 - 0.5e-6)
    assert not block.covers(0.2 + 2e-6) and not block.covers(0.2 - 2e-6)
    assert rules.find_block(2, "OVERUNDER", (0, 3)) is None
    assert rules.find_block(2, "UNDER", 3) is None
    assert rules.title(2, "OVERUNDER", (0, 3)) == "Metal 2 OVER 0 UNDER 3"


@pytest.mark.parametrize("cut, reason", [
    # file ends inside the OVERUNDER table
    (lambda text: text.rsplit("\n", 1)[0] + "\n", "file ends inside the DIST table of line {dist} \\(truncated\\)"),
    # block line, then the end of the model
    (lambda text: text.split("DIST count 3")[0] + "END DensityModel 0\n",
     "expected a DIST line, found 'END DensityModel 0'"),
    # block line, then the end of the file
    (lambda text: text.split("DIST count 3")[0], "file ends before the block's DIST table \\(truncated\\)"),
    # fewer rows than counted
    (lambda text: text.replace("0.4 6e-05 3e-05 0.0009\n", "") + OVERUNDER_END, "DIST count 3, but 2 rows follow"),
    # a row with three numbers
    (lambda text: text.replace("0.4 6e-05 3e-05 0.0009", "0.4 6e-05 3e-05") + OVERUNDER_END,
     "unparsed line '0.4 6e-05 3e-05' \\(a row has 4 numbers\\)"),
    # UNDER twice on the block line
    (lambda text: text.replace("Metal 2 OVER 1 UNDER 3", "Metal 2 UNDER 1 UNDER 3") + OVERUNDER_END,
     "unreadable block line 'Metal 2 UNDER 1 UNDER 3'"),
    # block without its section
    (lambda text: text.replace("Metal 2 OVERUNDER\nWIDTH Table 1 entries:  0.2\n", "") + OVERUNDER_END,
     "'Metal 2 OVER 1 UNDER 3' before its 'Metal 2 OVERUNDER' section"),
    # plane above LayerCount
    (lambda text: text.replace("Metal 2 OVER 1 UNDER 3", "Metal 2 OVER 1 UNDER 4") + OVERUNDER_END,
     "plane 4 beyond LayerCount 3"),
])
def test_rejected_overunder(cut, reason):
    text = cut(OVERUNDER_HEAD)
    dist = _overunder_line(OVERUNDER_HEAD, "DIST count 3 width 0.2")
    with pytest.raises(RulesError, match=r"overunder\.calibre:\d+: " + reason.format(dist=dist)):
        parse_rules(text, "overunder.calibre")


def test_missing_file(tmp_path):
    with pytest.raises(RulesError, match="absent.calibre: cannot read OpenRCX rules"):
        read_rules(tmp_path / "absent.calibre")


# ---------------------------------------------------------------------------
# OpenRCX run on met2 buses
# ---------------------------------------------------------------------------

LENGTH    = 100.0       # um, drawn without end extension
WIDTH     = 0.14        # um
TOLERANCE = 1e-5        # relative; SPEF values carry six digits

# name: spacing (um), plane below, plane above
BUSES = {
    "over_met1_s0p14":  (0.14, "met1", None),
    "over_met1_s0p21":  (0.21, "met1", None),
    "over_met1_s1p54":  (1.54, "met1", None),
    "over_sub_s0p35":   (0.35, None,   None),
    "under_met3_s0p42": (0.42, None,   "met3"),
    "between_s0p56":    (0.56, "met1", "met3"),
}


def _bus_def():
    """Three-line met2 buses 200 um apart, each over or under VSS planes."""
    pins, nets, planes = [], [], []
    for k, (name, (spacing, below, above)) in enumerate(BUSES.items()):
        x0, y0 = 10000 + 200000 * k, 20000
        pitch = round((WIDTH + spacing) * 1000)
        for line in range(3):
            net, y = f"{name}_l{line}", y0 + line * pitch
            pins.append(f"- {net}_a + NET {net} + DIRECTION INOUT + USE SIGNAL\n"
                        f"  + LAYER met2 ( -70 -70 ) ( 70 70 ) + PLACED ( {x0} {y} ) N ;")
            nets.append(f"- {net} ( PIN {net}_a )\n  + ROUTED met2 ( {x0} {y} 0 ) ( {x0 + 100000} * 0 ) ;")
        for layer in (below, above):
            if layer:
                planes.append(f"  + ROUTED {layer} 30000 ( {x0 - 10000} {y0 + pitch} ) ( {x0 + 110000} * )")

    return "\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN buses ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {200000 * len(BUSES)} 60000 ) ;",
        f"PINS {len(pins)} ;", *pins, "END PINS",
        "SPECIALNETS 1 ;", "- VSS + USE GROUND", *planes, " ;", "END SPECIALNETS",
        f"NETS {len(nets)} ;", *nets, "END NETS",
        "END DESIGN", ""])


def _spef_caps(text):
    """Ground (fF) and coupling per other net (fF) of every net."""
    assert "*C_UNIT 1 PF" in text, "SPEF capacitance unit is not 1 PF"
    names = dict(line.split() for line in text.split("*NAME_MAP")[1].split("*PORTS")[0].strip().splitlines())

    def net_of(node):
        base = names.get(node.split(":")[0], node.split(":")[0])
        return base[:-2] if base.endswith("_a") else base

    caps = {}
    for chunk in text.split("*D_NET ")[1:]:
        net = names[chunk.split()[0]]
        ground, coupling = 0.0, {}
        section = chunk.split("*CAP")[1].split("*RES")[0]
        for line in section.strip().splitlines():
            words = line.split()
            if len(words) == 3:
                ground += 1000 * float(words[2])
            elif len(words) == 4:
                other = next(n for n in map(net_of, words[1:3]) if n != net)
                coupling[other] = coupling.get(other, 0.0) + 1000 * float(words[3])
            else:
                pytest.fail(f"unparsed SPEF line in {net}: {line!r}")
        caps[net] = (ground, coupling)
    return caps


def test_openrcx_middle_line(sky130, nom, tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"missing {TECH_LEF}"

    (tmp_path / "buses.def").write_text(_bus_def())
    (tmp_path / "run.tcl").write_text(
        f"read_lef {TECH_LEF}\n"
        "read_def buses.def\n"
        f"extract_parasitics -ext_model_file {rules_path(sky130, 'nom')}\n"
        "write_spef buses.spef\n")
    result = subprocess.run([openroad, "-no_init", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "[ERROR" not in result.stdout, result.stdout + result.stderr
    caps = _spef_caps((tmp_path / "buses.spef").read_text())

    for name, (spacing, below, above) in BUSES.items():
        if below and above:
            kind, plane = "OVERUNDER", (below, above)
        elif above:
            kind, plane = "UNDER", above
        else:
            kind, plane = "OVER", below or "substrate"
        expected = nom.line_values("met2", kind, plane, WIDTH, spacing)

        ground, coupling = caps[f"{name}_l1"]
        assert sorted(coupling) == [f"{name}_l0", f"{name}_l2"], name
        assert ground / LENGTH == pytest.approx(expected.ground, rel=TOLERANCE), name
        for value in coupling.values():
            assert value / LENGTH == pytest.approx(expected.coupling, rel=TOLERANCE), name

        # edge line: one side at spacing, the open side on the last row
        edge_ground, _ = caps[f"{name}_l0"]
        open_side = nom.open_side("met2", kind, plane, WIDTH)
        assert edge_ground / LENGTH == pytest.approx(expected.fringe + open_side, rel=TOLERANCE), name
