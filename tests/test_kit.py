# ---------------------------------------------------------------------------
# test_kit.py: sky130A facts read from the installed PDK
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from enfringe.kit import KitError, load, parse_magic_extract, parse_tech_lef, parse_tech_lef_tracks, spice_start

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

def test_spice_start_is_the_kits_mode_with_one_thread(sky130):
    lines = sky130.spice_start().splitlines()
    assert lines[0].startswith("* written by enfringe from ")
    assert lines[1:] == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


@pytest.mark.parametrize("text", ["* only a comment\n", "set ngbehavior=hsa\nsource nokit.spice\n"])
def test_spice_start_of_no_set_line_or_another_command_fails(text):
    with pytest.raises(KitError, match="set lines alone"):
        spice_start(text, "spinit")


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


# ---------------------------------------------------------------------------
# Routing pitch and direction
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, pitch, direction", [
    # read from the nom tech LEF: li1 "PITCH 0.46 0.34" and VERTICAL, met2 "PITCH 0.46",
    # met1 "PITCH 0.34" and HORIZONTAL
    ("li1",  0.46, "VERTICAL"),
    ("met1", 0.34, "HORIZONTAL"),
    ("met2", 0.46, "VERTICAL"),
])
def test_tracks(sky130, name, pitch, direction):
    layer = sky130.layer(name)
    assert layer.pitch == pytest.approx(pitch)
    assert layer.direction == direction


def _lef_layer(direction, pitch):
    return (f"LAYER m9\n  TYPE ROUTING ;\n  DIRECTION {direction} ;\n  PITCH {pitch} ;\n"
            f"  WIDTH 0.1 ;\nEND m9\n")


@pytest.mark.parametrize("direction, pitch, expected", [
    ("VERTICAL",   "0.5 0.3", 0.5),
    ("VERTICAL",   "0.3 0.5", 0.3),
    ("HORIZONTAL", "0.5 0.3", 0.3),
    ("HORIZONTAL", "0.3 0.5", 0.5),
    ("HORIZONTAL", "0.4",     0.4),
])
def test_pitch_follows_direction(direction, pitch, expected):
    assert parse_tech_lef_tracks(_lef_layer(direction, pitch)) == {"m9": (expected, direction)}


@pytest.mark.parametrize("direction, pitch, message", [
    ("DIAG45",   "0.4",         "direction DIAG45"),
    ("VERTICAL", "0.4 wide",    "unreadable PITCH: 0.4 wide"),
    ("VERTICAL", "0.4 0.4 0.4", "unreadable PITCH"),
    ("VERTICAL", "0",           "unreadable PITCH: 0"),
    ("VERTICAL", "",            "unreadable PITCH"),
])
def test_garbled_tracks(direction, pitch, message):
    with pytest.raises(KitError, match=rf"small\.lef: layer m9 .*{message}"):
        parse_tech_lef_tracks(_lef_layer(direction, pitch), "small.lef")


def test_lef_layer_without_pitch():
    path = CASES / "tech_lef_commented_spacing.lef"
    with pytest.raises(KitError, match=r"tech_lef_commented_spacing\.lef: layer met2 has no readable DIRECTION or PITCH"):
        parse_tech_lef_tracks(path.read_text(), str(path))


def test_commented_pitch_ignored():
    text = _lef_layer("VERTICAL", "0.4").replace("  PITCH 0.4 ;\n", "  # PITCH 0.4 ;\n")
    with pytest.raises(KitError, match="no readable DIRECTION or PITCH"):
        parse_tech_lef_tracks(text)


# ---------------------------------------------------------------------------
# Overlap rules
# ---------------------------------------------------------------------------

def _extract_section(*rules):
    lines = ["extract", " style ngspice variants (si)", " sidehalo 8", " fringeshieldhalo 8"]
    return "\n".join(lines + [f" {rule}" for rule in rules] + ["end"]) + "\n"


def test_overlap_between_two_routing_layers():
    text = _extract_section("defaultoverlap allm1 metal1 allli locali 114.20")
    caps = parse_magic_extract(text)["caps"]["si"]
    assert caps.overlap == {("met1", "li1"): pytest.approx(114.20)}


@pytest.mark.parametrize("rule", [
    # the kit's own lines to well and from poly, where one side is no routing layer
    "defaultoverlap allm1 metal1 nwell,pwell well 25.78",
    "defaultoverlap *poly active allm1 metal1 16.69",
    # one type list left out, so the line has too few fields to be a rule
    "defaultoverlap allm1 metal1 locali 114.20",
], ids=["no_bottom_layer", "no_top_layer", "one_list_left_out"])
def test_overlap_needs_both_routing_layers(rule):
    caps = parse_magic_extract(_extract_section(rule))["caps"]["si"]
    assert caps.overlap == {}


def test_installed_overlaps_are_routing_pairs(sky130):
    for style in ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"):
        for top, bottom in sky130.caps(style).overlap:
            assert top in sky130.layers and bottom in sky130.layers, (style, top, bottom)
