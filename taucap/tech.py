"""SG13G2 layers, rules and device names, read from the kit under $PDK_ROOT."""
import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

NMOS_HV = "sg13_hv_nmos"
PMOS_HV = "sg13_hv_pmos"
CAP_MIM = "cap_cmim"

DBU = 0.001

LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CAP_MODEL_FILE = "libs.tech/ngspice/models/capacitors_mod.lib"
CAP_MISMATCH_FILE = "libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
CAP_CORNER_FILE = "libs.tech/ngspice/models/cornerCAP.lib"
MOS_HV_PARM_FILE = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
MOS_HV_CORNER_FILE = "libs.tech/ngspice/models/cornerMOShv.lib"
SPICEINIT_FILE = "libs.tech/ngspice/.spiceinit"

# Metal stack from Metal1 up, each with the via that lands on it from below.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4",
        "TopMetal1": "TopVia1", "TopMetal2": "TopVia2"}


class KitError(RuntimeError):
    """The process kit or one of its files is missing or cannot be read."""


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(relative, kit=KIT):
    """Path of a kit file; raises KitError when the kit or the file is absent."""
    root = pdk_root() / kit
    if not root.is_dir():
        raise KitError(f"process kit '{kit}' not found under {pdk_root()} (set PDK_ROOT)")
    path = root / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Map 'Name.purpose' to (layer, datatype), from the kit's KLayout layer properties."""
    path = kit_path(LAYER_FILE, kit)
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise KitError(f"cannot read the layer table {path}: {error}") from None
    found = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)@?\d*</source>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    if "Activ.drawing" not in found or "TopMetal2.drawing" not in found:
        raise KitError(f"no layer table could be read from {kit_path(LAYER_FILE, kit)}")
    return found


def layer(name, purpose="drawing", kit=KIT):
    key = f"{name}.{purpose}"
    table = layers(kit)
    if key not in table:
        raise KitError(f"layer {key} is not in the {kit} layer table")
    return table[key]


@lru_cache(maxsize=None)
def rules(kit=KIT):
    path = kit_path(RULE_FILE, kit)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError, OSError) as error:
        raise KitError(f"cannot read the rule table {path}: {error}") from None
    if not isinstance(table, dict):
        raise KitError(f"cannot read the rule table {path}: drc_rules is not a table")
    return {name: float(value) for name, value in table.items() if isinstance(value, (int, float))}


def rule(name, kit=KIT):
    """A rule value in um, named as in the kit's deck (TM1_b, Mim_c)."""
    table = rules(kit)
    if name not in table:
        raise KitError(f"rule {name} is not in the {kit} rule table")
    return table[name]


def snap(value):
    """Round a length in um to the manufacturing grid."""
    grid = rule("grid")
    return round(round(value / grid) * grid, 6)


def via_array_space(via, columns, rows):
    """Cut space for an array; large arrays need the wider space of rule *.b1."""
    names = {"Cont": ("Cnt_b", "Cnt_b1", "Cnt_b1_nr"), "Via1": ("V1_b", "V1_b1", "V1_b1_nr")}
    space, wide, count = names.get(via, ("Vn_b", "Vn_b1", "Vn_b1_nr") if via.startswith("Via") else (None, None, None))
    if space is None:
        return via_rules(via)[1]
    if columns > rule(count) and rows > rule(count):
        return rule(wide)
    return rule(space)


def via_rules(via):
    """Width, space, lower and upper metal enclosure of a via, in um."""
    table = {
        "Cont": ("Cnt_a", "Cnt_b", "Cnt_c", "M1_c1"),
        "Via1": ("V1_a", "V1_b", "V1_c1", "Mn_c1"),
        "Via2": ("Vn_a", "Vn_b", "Vn_c1", "Mn_c1"),
        "Via3": ("Vn_a", "Vn_b", "Vn_c1", "Mn_c1"),
        "Via4": ("Vn_a", "Vn_b", "Vn_c1", "Mn_c1"),
        "TopVia1": ("TV1_a", "TV1_b", "TV1_c", "TV1_d"),
        "TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d"),
    }[via]
    return tuple(rule(name) if name in rules() else OWN_RULES[name] for name in table)


# Endcap enclosure of a via by Metal2 to Metal5, which the kit's rule table lacks. The kit's
# maximal deck checks it as M2.c1 to M5.c1 with 0.05 um.
OWN_RULES = {"Mn_c1": 0.05}


def metal_rules(metal):
    """Minimum width and space of a metal layer, in um."""
    names = {"Metal1": ("M1_a", "M1_b"), "TopMetal1": ("TM1_a", "TM1_b"), "TopMetal2": ("TM2_a", "TM2_b")}
    width, space = names.get(metal, ("Mn_a", "Mn_b"))
    return rule(width), rule(space)
