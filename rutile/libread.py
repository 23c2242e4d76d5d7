"""Liberty reader for the views that follow from it"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.errors import RutileError


class LibertyError(RutileError):
    """A Liberty file can't be read or lacks what a view needs."""


def text(value) -> str:
    """A Liberty attribute as plain text, without its quotes."""
    return str(getattr(value, "value", value)).strip().strip('"')


@dataclass
class Timing:
    pin: str
    sense: str
    tables: dict            # cell_rise, cell_fall, rise_transition, fall_transition -> array (ns)
    slews: list             # ns
    loads: list             # pF
    kind: str = "combinational"


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    capacitance: float | None = None
    max_capacitance: float | None = None      # pF
    max_transition: float | None = None       # ns
    timings: list = field(default_factory=list)


@dataclass
class LibCell:
    name: str
    area: float
    leakage: float
    leakage_states: dict
    pins: dict

    @property
    def inputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "output"]


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    temperature: float
    cells: dict
    default_max_transition: float | None = None     # ns


def number(group, name: str, where: str, required: bool = False) -> float | None:
    """A numeric attribute, None when absent and not required."""
    value = group.get(name)
    if value is None:
        if required:
            raise LibertyError(f"{where} has no {name}")
        return None
    # Read the whole value, because the parser takes 0.4x for 0.4 with a unit x.
    try:
        figure = float(str(value))
    except ValueError:
        raise LibertyError(f"{where}: garbled {name} '{value}'") from None
    if not np.isfinite(figure):
        raise LibertyError(f"{where}: {name} is {figure}")
    return figure


def _array(group, kind: str, where: str):
    table = group.get_group(kind)
    if table is None:
        raise LibertyError(f"{where} has no {kind}")
    try:
        values = np.array(table.get_array("values"), dtype=float)
        slews = [float(v) for v in table.get_array("index_1").flatten()]
        loads = [float(v) for v in table.get_array("index_2").flatten()]
    except (ValueError, TypeError, AttributeError):
        raise LibertyError(f"{where}: garbled {kind}") from None
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: {kind} is {values.shape}, not {len(slews)} by {len(loads)}")
    for name, index in (("index_1", slews), ("index_2", loads)):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {kind} {name} is not increasing")
    return values, slews, loads


def read_library(path: Path) -> Library:
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # noqa: BLE001 - the parser raises lark's own errors
        raise LibertyError(f"{path}: garbled Liberty: {str(error).splitlines()[0]}") from None

    cells = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        where = f"{path.name}: cell {name}"
        area = number(group, "area", where, required=True)
        leakage = number(group, "cell_leakage_power", where, required=True)
        states = {text(g["when"]): number(g, "value", f"{where} leakage_power", required=True)
                  for g in group.get_groups("leakage_power")}
        pins = {}
        for pin_group in group.get_groups("pin"):
            pin = Pin(text(pin_group.args[0]), text(pin_group["direction"]))
            if pin_group.get("function") is not None:
                pin.function = text(pin_group["function"])
            if pin_group.get("three_state") is not None:
                pin.three_state = text(pin_group["three_state"])
            for attribute in ("capacitance", "max_capacitance", "max_transition"):
                setattr(pin, attribute, number(pin_group, attribute, f"{where} pin {pin.name}"))
            for timing in pin_group.get_groups("timing"):
                related = text(timing["related_pin"])
                tables, slews, loads = {}, None, None
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    tables[kind], slews, loads = _array(timing, kind, f"{where} {pin.name} from {related}")
                kind = text(timing.get("timing_type", "combinational"))
                pin.timings.append(Timing(related, text(timing.get("timing_sense", "")), tables, slews, loads, kind))
            pins[pin.name] = pin
        if not any(p.direction == "output" for p in pins.values()):
            raise LibertyError(f"{where} has no output pin")
        cells[name] = LibCell(name, area, leakage, states, pins)
    if not cells:
        raise LibertyError(f"{path}: no cell")
    voltage = number(library, "nom_voltage", str(path), required=True)
    temperature = number(library, "nom_temperature", str(path), required=True)
    return Library(path, text(library.args[0]), voltage, temperature, cells,
                   number(library, "default_max_transition", str(path)))
