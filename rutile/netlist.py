"""SPICE subcircuit reader"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from rutile.errors import RutileError

# kit MOS models and their type
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}

# schematic pin directions in xschem's *.PININFO line
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RutileError):
    """A netlist can't be read or lacks what was asked for."""


@dataclass
class Device:
    name: str
    model: str
    kind: str       # n or p
    d: str
    g: str
    s: str
    b: str
    w: int          # nm
    l: int          # nm
    ng: int = 1
    m: int = 1

    def terminals(self) -> dict:
        return {"d": self.d, "g": self.g, "s": self.s}


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)   # name -> (cell, [nets])
    directions: dict = field(default_factory=dict)  # port -> I, O or B, from the schematic's pins

    @property
    def nets(self) -> set:
        nets = set(self.ports)
        for device in self.devices.values():
            nets.update((device.d, device.g, device.s, device.b))
        for _, pins in self.instances.values():
            nets.update(pins)
        return nets


def value(text: str) -> float:
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, unit = float(match.group(1)), match.group(2).lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if unit.startswith(suffix):
            return number * SUFFIX[suffix]
    if unit:
        raise NetlistError(f"unknown scale in {text!r}")
    return number


def _logical_lines(text: str):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or (line.startswith("*") and not line.upper().startswith("*.PININFO")):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text: str, source: str = "netlist") -> dict:
    """Every subcircuit in a SPICE text, by name."""
    cells, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            ports = [w for w in words[2:] if "=" not in w]
            current = Subckt(words[1], ports)
            cells[current.name] = current
        elif head == ".ends":
            current = None
        elif head == "*.pininfo":
            if current is None:
                raise NetlistError(f"{source}: *.PININFO outside a .subckt")
            for word in words[1:]:
                port, _, direction = word.rpartition(":")
                if port not in current.ports or direction not in DIRECTIONS:
                    raise NetlistError(f"{source}: {current.name}: can't read pin {word!r} in *.PININFO")
                current.directions[port] = direction
        elif head.startswith("."):
            continue
        elif current is not None and head[0] in "xm":
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                raise NetlistError(f"{source}: instance without pins: {line}")
            model = plain[-1]
            if model in MOS_MODELS:
                if len(plain) != 5:
                    raise NetlistError(f"{source}: {words[0]} needs d g s b and a model")
                name = words[0][1:] if head[0] == "x" else words[0]
                try:
                    w, l = value(params["w"]), value(params["l"])
                except KeyError as missing:
                    raise NetlistError(f"{source}: {words[0]} has no {missing.args[0]}") from None
                device = Device(name, model, MOS_MODELS[model], *plain[:4],
                                w=int(round(w * 1e9)), l=int(round(l * 1e9)),
                                ng=int(value(params.get("ng", "1"))), m=int(value(params.get("m", "1"))))
                if name in current.devices:
                    raise NetlistError(f"{source}: device {name} appears twice")
                current.devices[name] = device
            elif head[0] == "x":
                current.instances[words[0]] = (model, plain[:-1])
            else:
                raise NetlistError(f"{source}: unknown model {model} on {words[0]}")
    return cells


def read_subckt(path: str | Path, name: str | None = None) -> Subckt:
    """One subcircuit from a SPICE file; the only one when no name is given."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"missing netlist {path}") from None
    cells = parse(text, str(path))
    if name is None:
        if len(cells) != 1:
            raise NetlistError(f"{path}: expected one .subckt, found {len(cells)}")
        return next(iter(cells.values()))
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    return cells[name]


def driven_nets(cells: dict, name: str, stack: tuple = ()) -> set:
    """Nets of a subcircuit that reach a drain or source, at its own level or inside its instances."""
    if name in stack:
        raise NetlistError(f"subcircuit {name} contains itself")
    if name not in cells:
        raise NetlistError(f"no .subckt {name}")
    cell = cells[name]
    driven = {net for device in cell.devices.values() for net in (device.d, device.s)}
    for instance, (inner, pins) in cell.instances.items():
        if inner not in cells:
            raise NetlistError(f"{name}: {instance} calls {inner}, which has no .subckt in the netlist")
        inner_ports = cells[inner].ports
        if len(inner_ports) != len(pins):
            raise NetlistError(f"{name}: {instance} has {len(pins)} pins, but .subckt {inner} has "
                               f"{len(inner_ports)} ports")
        inner_driven = driven_nets(cells, inner, stack + (name,))
        driven |= {net for net, port in zip(pins, inner_ports) if port in inner_driven}
    return driven


def port_directions(cells: dict, name: str) -> dict:
    """LEF direction of each port, from the schematic's pins, with every output driven inside the cell."""
    cell = cells.get(name)
    if cell is None:
        raise NetlistError(f"no .subckt {name}")
    missing = [port for port in cell.ports if port not in cell.directions]
    if missing:
        raise NetlistError(f"{name}: the schematic gives no direction for {', '.join(missing)} "
                           "(no *.PININFO entry; use ipin, opin or iopin)")
    driven = driven_nets(cells, name)
    undriven = [port for port in cell.ports if cell.directions[port] == "O" and port not in driven]
    if undriven:
        raise NetlistError(f"{name}: {', '.join(undriven)} is an output in the schematic, but no drain or "
                           "source reaches it, in the cell or in its subcircuits")
    return {port: DIRECTIONS[cell.directions[port]] for port in cell.ports}
