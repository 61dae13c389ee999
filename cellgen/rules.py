# ----------------------------------------------------------------------------
# rules.py  rule values and layer numbers from the kit
# ----------------------------------------------------------------------------

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

KITS = {
    "ihp-sg13g2": {
        "rule_table": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
        "layer_map":  "libs.tech/klayout/tech/sg13g2.lyp",
        "tech_lef":   "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    },
}

# ---------------------------------------------------------------- names used
# Every rule the generator reads, in the rule table's spelling.
RULE_NAMES = (
    "grid",
    "NW_c1", "NW_d1", "NW_e1", "NW_f1",
    "Act_a", "Act_b",
    "TGO_a", "TGO_b", "TGO_c", "TGO_e", "TGO_f",
    "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Gat_c", "Gat_d",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i1", "pSD_j1",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Vn_c1",
    "LU_a", "LU_b",
)

LAYER_NAMES = (
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing",
    "Metal1.pin", "Metal1.text", "Via1.drawing", "Metal2.drawing",
    "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing", "prBoundary.boundary",
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rules:
    kit:    str
    values: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.values[name]

    def nm(self, name):
        return int(round(self.values[name] * 1000))

    def layer(self, name, purpose="drawing"):
        return self.layers[f"{name}.{purpose}"]


# ---------------------------------------------------------------- readers
def kit_root(kit, pdk_root=None):
    if kit not in KITS:
        raise RuleError(f"unknown kit {kit}: this generator knows {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"kit {kit} is not installed under {pdk_root}")
    return root


def read_rule_values(path, names=RULE_NAMES):
    try:
        table = json.loads(Path(path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the rule table {path}: {error}") from error
    values = {}
    for name in names:
        if name not in table:
            raise RuleError(f"rule {name} is missing from {path}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule {name} is not a number in {path}: {value!r}")
        values[name] = float(value)
    return values


def read_layer_map(path, names=LAYER_NAMES):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the layer map {path}: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = (entry.findtext("source") or "").split("@")[0].strip()
        if "." not in name or "/" not in source:
            continue
        layer, datatype = source.split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    for name in names:
        if name not in layers:
            raise RuleError(f"layer {name} is missing from {path}")
    return layers


def read_track_pitches(path, names=("Metal1", "Metal2")):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the technology LEF {path}: {error}") from error
    pitches = {}
    for name in names:
        block = re.search(rf"^LAYER\s+{name}\s*$(.*?)^END\s+{name}\s*$", text, re.M | re.S)
        pitch = block and re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", block.group(1), re.M)
        if not pitch:
            raise RuleError(f"track pitch of {name} is missing from {path}")
        pitches[f"{name}_pitch"] = float(pitch.group(1))
    return pitches


def load_rules(kit="ihp-sg13g2", pdk_root=None):
    root = kit_root(kit, pdk_root)
    values = read_rule_values(root / KITS[kit]["rule_table"])
    values.update(read_track_pitches(root / KITS[kit]["tech_lef"]))
    layers = read_layer_map(root / KITS[kit]["layer_map"])
    return Rules(kit=kit, values=values, layers=layers)
