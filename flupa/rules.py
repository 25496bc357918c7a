import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KITS = {"ihp-sg13g2": "ihp-sg13g2"}


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


class Kit:
    """Rule values, layer numbers and routing pitches of one process kit, read from its files."""

    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})")
        self.name = name
        self.path = Path(root) if root else pdk_root() / KITS[name]
        tech = self.path / "libs.tech" / "klayout" / "tech"
        self.rule_file = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
        self.layer_file = tech / "sg13g2.lyp"
        self.lef_file = self.path / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
        self.rules = read_rules(self.rule_file)
        self.layers = read_layers(self.layer_file)
        self.pitches = read_pitches(self.lef_file)
        self.grid = self.rule("grid")

    def rule(self, name):
        key = name.replace(".", "_")
        if key not in self.rules:
            raise KitError(f"rule {name} is not in {self.rule_file}")
        value = self.rules[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule {name} in {self.rule_file} is not a number: {value!r}")
        return float(value)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in {self.layer_file}")
        return self.layers[key]

    def pitch(self, metal):
        if metal not in self.pitches:
            raise KitError(f"no pitch for {metal} in {self.lef_file}")
        return self.pitches[metal]


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    return path.read_text()


def read_rules(path):
    text = _read(path)
    try:
        values = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"garbled rule table {path}: {error}") from None
    if not isinstance(values, dict) or "grid" not in values:
        raise KitError(f"garbled rule table {path}: no grid value")
    return values


def read_layers(path):
    text = _read(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise KitError(f"garbled layer map {path}: {error}") from None
    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if name and match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise KitError(f"garbled layer map {path}: no layers")
    return layers


def read_pitches(path):
    text = _read(path)
    pitches = {}
    for name, body in re.findall(r"(?s)^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.M):
        match = re.search(r"^\s*PITCH\s+([\d.]+)\s*;", body, re.M)
        if match:
            pitches[name] = float(match.group(1))
    if "Metal2" not in pitches:
        raise KitError(f"garbled technology LEF {path}: no Metal2 pitch")
    return pitches
