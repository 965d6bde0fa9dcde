# ---------------------------------------------------------------------------
# test_kit.py: sky130A facts read from the installed PDK
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from enfringe.kit import KitError, load, parse_magic_extract, parse_tech_lef

CASES = Path(__file__).with_name("cases")


# ---------------------------------------------------------------------------
# Installed kit
# ---------------------------------------------------------------------------

def test_met2_rules(sky130):
    met2 = sky130.layer("met2")
    assert met2.min_width == pytest.approx(0.14)
    assert met2.min_spacing == pytest.approx(0.14)
    assert met2.bottom == pytest.approx(2.0061)
    assert met2.thickness == pytest.approx(0.36)


def test_halos(sky130):
    assert sky130.sidehalo == pytest.approx(8.0)
    assert sky130.fringeshieldhalo == pytest.approx(8.0)


@pytest.mark.parametrize("style, ohm_per_square", [
    ("ngspice()",     0.125),
    ("ngspice(hrhc)", 0.145),
    ("ngspice(lrlc)", 0.105),
])
def test_met2_sheet_resistance(sky130, style, ohm_per_square):
    assert sky130.sheet_resistance("met2", style) == pytest.approx(ohm_per_square)


@pytest.mark.parametrize("name, vdd, temp, style", [
    ("tt", 1.8,  25.0,  "ngspice()"),
    ("ss", 1.6,  100.0, "ngspice(hrhc)"),
    ("ff", 1.95, -40.0, "ngspice(lrlc)"),
])
def test_corners(sky130, name, vdd, temp, style):
    corner = sky130.corner(name)
    assert corner.vdd == pytest.approx(vdd)
    assert corner.temp == pytest.approx(temp)
    assert corner.magic_style == style
    assert corner.liberty.is_file()


def test_three_corners(sky130):
    assert sorted(sky130.corners) == ["ff", "ss", "tt"]


# ---------------------------------------------------------------------------
# Rejections
# ---------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        load("nokit")


def test_unknown_corner(sky130):
    with pytest.raises(KitError, match=r"no corner 'xx'.*tt"):
        sky130.corner("xx")


def test_unknown_style(sky130):
    with pytest.raises(KitError, match="bogus"):
        sky130.sheet_resistance("met2", "bogus")


def test_unknown_variant(sky130):
    with pytest.raises(KitError, match="nokit"):
        sky130.sheet_resistance("met2", "ngspice(nokit)")


def test_lef_layer_without_width():
    path = CASES / "tech_lef_no_width.lef"
    with pytest.raises(KitError, match=r"tech_lef_no_width\.lef: layer met2"):
        parse_tech_lef(path.read_text(), str(path))


def test_magic_tech_without_extract():
    path = CASES / "magic_tech_no_extract.tech"
    with pytest.raises(KitError, match=r"magic_tech_no_extract\.tech: no extract section"):
        parse_magic_extract(path.read_text(), str(path))


# ---------------------------------------------------------------------------
# Small LEF
# ---------------------------------------------------------------------------

def test_lef_comments_and_cut_layers_ignored():
    path = CASES / "tech_lef_commented_spacing.lef"
    rules = parse_tech_lef(path.read_text(), str(path))
    assert rules == {"met2": (0.14, 0.14)}
