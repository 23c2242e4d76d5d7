"""Technology tables"""

from __future__ import annotations

import json
import os
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from rutile.errors import RutileError

HERE = Path(__file__).resolve().parent

# kit name -> (role table, row table)
KITS = {"ihp-sg13g2": ("sg13g2.toml", "sg13g2_row.toml")}


class TechError(RutileError):
    """A kit table is missing, unreadable or incomplete."""


def nm(value_um: float) -> int:
    return int(round(value_um * 1000.0))


@dataclass(frozen=True)
class Row:
    """Row frame in nm, with where each value was read."""

    height: int
    site: int
    site_name: str
    m1_pitch: int
    rail_width: int
    tie_width: int
    tie_cont_pitch: int
    tie_cont_offset: int
    nwell_bottom: int
    nwell_top: int
    nwell_overhang: int
    psd_tie_bottom: int
    psd_tie_top: int
    psd_band_bottom: int
    psd_band_top: int
    psd_overhang: int
    m2_grid_pad: int
    sources: dict = field(default_factory=dict, compare=False)


@dataclass
class Tech:
    kit: str
    pdk_root: Path
    rule_file: Path
    rules: dict
    roles: dict
    layers: dict
    row: Row
    kit_layers: dict = field(default_factory=dict)    # kit name (Name.purpose) -> (layer, datatype)

    def um(self, role: str) -> float:
        try:
            key = self.roles[role]
        except KeyError:
            raise TechError(f"no generator role '{role}' in the role table of {self.kit}") from None
        return self.rules[key]

    def nm(self, role: str) -> int:
        return nm(self.um(role))

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"no layer '{name}' in the layer table of {self.kit}") from None

    def snap_up(self, value: int) -> int:
        grid = self.nm("grid")
        return -(-value // grid) * grid


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TechError(f"missing table {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise TechError(f"garbled table {path}: {error}") from None


def read_rules(path: Path) -> dict:
    """The kit's rule table, as a flat dict of values in um."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TechError(f"missing rule table {path}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TechError(f"garbled rule table {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise TechError(f"rule table {path} has no 'drc_rules' section")
    return data["drc_rules"]


def read_layer_props(path: Path) -> dict:
    """Kit layer names (Name.purpose) to (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise TechError(f"missing layer properties {path}") from None
    except ElementTree.ParseError as error:
        raise TechError(f"garbled layer properties {path}: {error}") from None
    table = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(layer), int(datatype))
    return table


def load(kit: str = "ihp-sg13g2", pdk_root: str | os.PathLike | None = None,
         rule_file: str | os.PathLike | None = None) -> Tech:
    """Read the kit's rule table and layer map through the project's role table."""
    if kit not in KITS:
        raise TechError(f"no technology tables for kit '{kit}' (known: {', '.join(KITS)})")
    role_name, row_name = KITS[kit]
    role_table = _read_toml(HERE / role_name)
    row_table = _read_toml(HERE / row_name)

    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise TechError(f"kit '{kit}' not found under {root.parent} (set PDK_ROOT)")
    rules_path = Path(rule_file) if rule_file else root / role_table["rule_table"]
    rules = read_rules(rules_path)

    # every role must name a numeric kit rule
    roles = role_table.get("roles", {})
    for role, key in roles.items():
        if key not in rules:
            raise TechError(f"rule table {rules_path} has no key '{key}' (role '{role}')")
        if not isinstance(rules[key], (int, float)) or isinstance(rules[key], bool):
            raise TechError(f"rule '{key}' (role '{role}') in {rules_path} is not a number: {rules[key]!r}")

    # layers by kit name
    props = read_layer_props(root / role_table["layer_props"])
    layers, kit_layers = {}, {}
    for name, kit_name in role_table.get("layers", {}).items():
        if kit_name not in props:
            raise TechError(f"layer '{kit_name}' is not in the kit's layer properties")
        layers[name] = kit_layers[kit_name] = props[kit_name]

    # row frame
    values, sources = {}, {}
    for key, entry in row_table.items():
        if not isinstance(entry, dict) or "value" not in entry or "source" not in entry:
            raise TechError(f"row table entry '{key}' needs a value and a source")
        values[key] = entry["value"]
        sources[key] = entry["source"]
        if key == "site":
            values["site_name"] = entry.get("name", "CoreSite")
    try:
        row = Row(**{k: (v if isinstance(v, str) else nm(v)) for k, v in values.items()}, sources=sources)
    except TypeError as error:
        raise TechError(f"row table is incomplete: {error}") from None

    return Tech(kit=kit, pdk_root=root, rule_file=rules_path, rules=rules, roles=roles, layers=layers, row=row,
                kit_layers=kit_layers)
