# ---------------------------------------------------------------------------
# kit.py: process facts read from the installed PDK
# ---------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

# Magic type names of each routing layer in the extract section
MAGIC_TYPES = {
    "li1":  ("allli", "locali"),
    "met1": ("allm1", "metal1"),
    "met2": ("allm2", "metal2"),
    "met3": ("allm3", "metal3"),
    "met4": ("allm4", "metal4"),
    "met5": ("allm5", "metal5"),
}

# Magic paint names, for the deck template
MAGIC_PAINT = {"li1": "li", "met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}

# corner: (cell Liberty corner, Magic extraction style, signoff res/cap)
CORNERS = {
    "tt": ("tt_025C_1v80", "ngspice()",     "typ"),
    "ss": ("ss_100C_1v60", "ngspice(hrhc)", "high"),
    "ff": ("ff_n40C_1v95", "ngspice(lrlc)", "low"),
}

CELL_LIBRARY = "sky130_fd_sc_hd"

# kit file variant (OpenRCX rules, tech LEF) of each corner's res/cap setting
RC_VARIANTS = {"typ": "nom", "high": "max", "low": "min"}
CORNER_VARIANTS = {corner: RC_VARIANTS[rc] for corner, (_, _, rc) in CORNERS.items()}


# ---------------------------------------------------------------------------
# Data
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    min_width: float        # um, tech LEF
    min_spacing: float      # um, tech LEF
    bottom: float           # um, Magic height
    thickness: float        # um, Magic height
    pitch: float            # um, tech LEF, across the preferred direction
    direction: str          # HORIZONTAL or VERTICAL, tech LEF


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: Path
    magic_style: str
    rc: str


@dataclass
class CapRules:
    """Capacitance coefficients of one Magic extraction variant (aF/um^2, aF/um)."""
    area: dict = field(default_factory=dict)          # layer -> to substrate
    perimeter: dict = field(default_factory=dict)     # layer -> fringe to substrate
    sidewall: dict = field(default_factory=dict)      # layer -> (cap, offset)
    overlap: dict = field(default_factory=dict)       # (top, bottom) -> area cap
    sideoverlap: dict = field(default_factory=dict)   # (edge layer, other layer) -> fringe


@dataclass
class Kit:
    name: str
    root: Path
    tech_lef: Path
    magic_tech: Path
    cell_spice: Path
    spinit: Path             # the kit's ngspice start-up file, which sets its simulator mode
    layers: dict
    sidehalo: float
    fringeshieldhalo: float
    sheet_res: dict          # style -> layer -> mohm/sq
    cap_rules: dict          # style -> CapRules
    corners: dict

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name}: no routing layer {name!r}")
        return self.layers[name]

    def corner(self, name):
        if name not in self.corners:
            known = ", ".join(self.corners)
            raise KitError(f"kit {self.name}: no corner {name!r} (known: {known})")
        return self.corners[name]

    def sheet_resistance(self, layer, style):
        """Sheet resistance in ohm/sq of a layer at a Magic style such as 'ngspice()'."""
        variant = _variant_of(style)
        try:
            return self.sheet_res[variant][layer] / 1000.0
        except KeyError:
            raise KitError(f"kit {self.name}: no sheet resistance of {layer} at style {style}") from None

    def caps(self, style):
        variant = _variant_of(style)
        if variant not in self.cap_rules:
            raise KitError(f"kit {self.name}: no capacitance rules at style {style}")
        return self.cap_rules[variant]

    def cell_subckt(self, cell):
        """Text of one cell's subcircuit from the kit SPICE netlist."""
        text = self.cell_spice.read_text()
        match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b.*?$", text, re.S | re.M | re.I)
        if not match:
            raise KitError(f"{self.cell_spice}: no subckt {cell}")
        return match.group(0) + "\n"

    def spice_start(self):
        """Text of the start-up file of every ngspice run of cells: the kit's own set
        lines (sky130A: ngbehavior=hsa and ng_nomodcheck) and one thread."""
        return spice_start(self.spinit.read_text(), self.spinit)


def spice_start(text, source):
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines or any(not line.startswith("set ") for line in lines):
        raise KitError(f"{source}: a start-up file of set lines alone is expected, found {lines!r}")
    return "\n".join([f"* written by enfringe from {source}", *lines, "set num_threads=1"]) + "\n"


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------

def load(name="sky130A", pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit_dir = root / name
    if not kit_dir.is_dir():
        raise KitError(f"no kit named {name!r} under {root} (PDK_ROOT)")

    cells = kit_dir / "libs.ref" / CELL_LIBRARY
    tech_lef = cells / "techlef" / f"{CELL_LIBRARY}__nom.tlef"
    magic_tech = kit_dir / "libs.tech" / "magic" / f"{name}.tech"
    cell_spice = cells / "spice" / f"{CELL_LIBRARY}.spice"
    spinit = kit_dir / "libs.tech" / "ngspice" / "spinit"
    for path in (tech_lef, magic_tech, cell_spice, spinit):
        if not path.is_file():
            raise KitError(f"kit {name}: missing {path}")

    lef_text = tech_lef.read_text()
    rules = parse_tech_lef(lef_text, str(tech_lef))
    tracks = parse_tech_lef_tracks(lef_text, str(tech_lef))
    extract = parse_magic_extract(magic_tech.read_text(), str(magic_tech))

    layers = {}
    for layer in ROUTING_LAYERS:
        if layer not in rules:
            raise KitError(f"{tech_lef}: no routing layer {layer}")
        magic_type = MAGIC_TYPES[layer][0]
        if magic_type not in extract["heights"]:
            raise KitError(f"{magic_tech}: no height of {magic_type}")
        bottom, thickness = extract["heights"][magic_type]
        if layer not in tracks:
            raise KitError(f"{tech_lef}: no PITCH or DIRECTION of {layer}")
        width, spacing = rules[layer]
        pitch, direction = tracks[layer]
        layers[layer] = Layer(layer, width, spacing, bottom, thickness, pitch, direction)

    corners = {}
    for corner, (lib_corner, style, rc) in CORNERS.items():
        liberty = cells / "lib" / f"{CELL_LIBRARY}__{lib_corner}.lib"
        if not liberty.is_file():
            raise KitError(f"kit {name}: missing {liberty}")
        vdd, temp = parse_liberty_conditions(liberty)
        if _variant_of(style) not in extract["sheet_res"]:
            raise KitError(f"{magic_tech}: no extraction variant for style {style}")
        corners[corner] = Corner(corner, lib_corner[:2], vdd, temp, liberty, style, rc)

    return Kit(name, kit_dir, tech_lef, magic_tech, cell_spice, spinit, layers,
               extract["sidehalo"], extract["fringeshieldhalo"],
               extract["sheet_res"], extract["caps"], corners)


# ---------------------------------------------------------------------------
# Tech LEF
# ---------------------------------------------------------------------------

def parse_tech_lef(text, source="tech LEF"):
    """Min width and spacing (um) of each routing layer."""
    rules = {}
    for name, body in tech_lef_routing_layers(text).items():
        width = re.search(r"^\s*WIDTH\s+([0-9.]+)\s*;", body, re.M)
        spacing = re.search(r"^\s*SPACING\s+([0-9.]+)\s*;", body, re.M)
        if not spacing:
            # first entry of a parallel-run-length table: WIDTH 0 <spacing>
            spacing = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+[0-9.]+\s+WIDTH\s+0\s+([0-9.]+)", body)
        if not width or not spacing:
            raise KitError(f"{source}: layer {name} has no readable WIDTH or SPACING")
        rules[name] = (float(width.group(1)), float(spacing.group(1)))
    if not rules:
        raise KitError(f"{source}: no routing layer found")
    return rules


def tech_lef_routing_layers(text):
    """Body of each routing layer, comments removed."""
    layers = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.S | re.M):
        body = _strip_lef_comments(match.group(2))
        if re.search(r"\bTYPE\s+ROUTING\s*;", body):
            layers[match.group(1)] = body
    return layers


def parse_tech_lef_tracks(text, source="tech LEF"):
    """Routing pitch (um) across the preferred direction and that direction, per routing layer."""
    tracks = {}
    for name, body in tech_lef_routing_layers(text).items():
        direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", body, re.M)
        pitch = re.search(r"^\s*PITCH\s+([^;]*);", body, re.M)
        if not direction or not pitch:
            raise KitError(f"{source}: layer {name} has no readable DIRECTION or PITCH")
        direction = direction.group(1)
        if direction not in ("HORIZONTAL", "VERTICAL"):
            raise KitError(f"{source}: layer {name} has direction {direction}, not HORIZONTAL or VERTICAL")
        try:
            values = [float(word) for word in pitch.group(1).split()]
        except ValueError:
            raise KitError(f"{source}: layer {name} has an unreadable PITCH: {pitch.group(1).strip()}") from None
        if len(values) not in (1, 2) or min(values) <= 0:
            raise KitError(f"{source}: layer {name} has an unreadable PITCH: {pitch.group(1).strip()}")

        # PITCH x y: vertical tracks repeat along x, horizontal ones along y
        if len(values) == 2:
            pitch = values[0] if direction == "VERTICAL" else values[1]
        else:
            pitch = values[0]
        tracks[name] = (pitch, direction)
    if not tracks:
        raise KitError(f"{source}: no routing layer found")
    return tracks


def _strip_lef_comments(body):
    return "\n".join(line.split("#", 1)[0] for line in body.splitlines())


# ---------------------------------------------------------------------------
# Magic tech extract section
# ---------------------------------------------------------------------------

def parse_magic_extract(text, source="Magic tech"):
    """Heights, halos, sheet resistance and capacitance rules of the ngspice style."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "extract")
    except StopIteration:
        raise KitError(f"{source}: no extract section") from None

    style_line = None
    for i in range(start + 1, len(lines)):
        words = lines[i].split()
        if words[:2] == ["style", "ngspice"]:
            style_line = i
            variants_all = re.findall(r"\(([^)]*)\)", lines[i])
            break
    if style_line is None:
        raise KitError(f"{source}: no 'style ngspice' in the extract section")

    heights, sheet_res, caps = {}, {v: {} for v in variants_all}, {v: CapRules() for v in variants_all}
    halos = {}
    active = list(variants_all)
    for raw in lines[style_line + 1:]:
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]
        if key in ("style", "end"):
            break
        if key == "variants":
            spec = line[len("variants"):].strip()
            active = list(variants_all) if spec == "*" else re.findall(r"\(([^)]*)\)", spec)
            continue
        if key == "height" and len(words) == 4:
            for name in words[1].split(","):
                heights[name] = (float(words[2]), float(words[3]))
        elif key in ("sidehalo", "fringeshieldhalo"):
            halos[key] = float(words[1])
        elif key == "resist" and len(words) >= 3:
            match = re.fullmatch(r"\(?([^)/]+)\)?/(\S+)", words[1])
            if match:
                for layer, (magic_type, _) in MAGIC_TYPES.items():
                    if match.group(1) == magic_type:
                        for variant in active:
                            sheet_res[variant][layer] = float(words[2])
        elif key.startswith("default"):
            for variant in active:
                _add_cap_rule(caps[variant], words, source)

    for key in ("sidehalo", "fringeshieldhalo"):
        if key not in halos:
            raise KitError(f"{source}: no {key} in the ngspice style")
    for variant in variants_all:
        missing = [layer for layer in ROUTING_LAYERS if layer not in sheet_res[variant]]
        if missing and variant != "si" and variant != "orig":
            raise KitError(f"{source}: variant ({variant}) has no sheet resistance of {', '.join(missing)}")
    return {"heights": heights, "sidehalo": halos["sidehalo"],
            "fringeshieldhalo": halos["fringeshieldhalo"], "sheet_res": sheet_res, "caps": caps}


def _layer_of(magic_type):
    for layer, (type_name, _) in MAGIC_TYPES.items():
        if magic_type == type_name:
            return layer
    return None


def _add_cap_rule(rules, words, source):
    key = words[0]
    try:
        if key == "defaultareacap" and len(words) == 4:
            layer = _layer_of(words[1])
            if layer:
                rules.area[layer] = float(words[3])
        elif key == "defaultperimeter" and len(words) == 4:
            layer = _layer_of(words[1])
            if layer:
                rules.perimeter[layer] = float(words[3])
        elif key == "defaultsidewall" and len(words) in (4, 5):
            layer = _layer_of(words[1])
            if layer:
                offset = float(words[4]) if len(words) == 5 else 0.0
                rules.sidewall[layer] = (float(words[3]), offset)
        elif key == "defaultoverlap" and len(words) == 6:
            top, bottom = _layer_of(words[1]), _layer_of(words[3])
            if top and bottom:
                rules.overlap[(top, bottom)] = float(words[5])
        elif key == "defaultsideoverlap" and len(words) == 6:
            edge, other = _layer_of(words[1]), _layer_of(words[3])
            if edge and other:
                rules.sideoverlap[(edge, other)] = float(words[5])
    except ValueError:
        raise KitError(f"{source}: unreadable capacitance rule: {' '.join(words)}") from None


def _variant_of(style):
    match = re.fullmatch(r"ngspice\(([^)]*)\)", style)
    if not match:
        raise KitError(f"unknown Magic extraction style {style!r}")
    return match.group(1)


# ---------------------------------------------------------------------------
# Liberty header
# ---------------------------------------------------------------------------

def parse_liberty_conditions(path):
    """nom_voltage and nom_temperature of a kit Liberty file."""
    with open(path) as handle:
        head = handle.read(200_000)
    voltage = re.search(r"\bnom_voltage\s*:\s*([-0-9.eE+]+)\s*;", head)
    temperature = re.search(r"\bnom_temperature\s*:\s*([-0-9.eE+]+)\s*;", head)
    if not voltage or not temperature:
        raise KitError(f"{path}: no nom_voltage or nom_temperature in the header")
    return float(voltage.group(1)), float(temperature.group(1))
