"""Cell table reader"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rutile.char.logic import Function, LogicError
from rutile.errors import RutileError

KEYS = {"description", "drive", "function", "three_state", "dont_use", "nodes", "kit", "ff", "index"}
INDEX_KEYS = {"slews_ns", "loads_pf", "constraint_data_ns", "constraint_clock_ns"}
FF_KEYS = {"clocked_on", "next_state"}
NODES = {"guard", "feedback", "delayed"}


class CellError(RutileError):
    """The cell table can't be read or lacks a cell."""


@dataclass
class KitNetlist:
    netlist: str
    cells: list
    instances: list = field(default_factory=list)     # {cell, pins}, for the simulated comparison


@dataclass
class Cell:
    name: str
    description: str
    drive: int
    functions: dict                 # output -> Function
    kit: list = field(default_factory=list)
    three_state: dict = field(default_factory=dict)   # output -> Function, true while it floats
    dont_use: bool = False
    nodes: dict = field(default_factory=dict)         # a filter's inner nodes by role
    ff: dict = field(default_factory=dict)            # a flip-flop's clocked_on and next_state pins
    slews_ns: list = field(default_factory=list)      # table points beside the kit's index
    loads_pf: list = field(default_factory=list)
    constraint_data_ns: list = field(default_factory=list)    # a flip-flop's constraint points beside its base
    constraint_clock_ns: list = field(default_factory=list)

    @property
    def sequential(self) -> bool:
        return bool(self.ff)

    @property
    def outputs(self) -> list:
        return list(self.functions)


def read_cells(path: Path) -> dict:
    """Read cells.toml into Cell records by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CellError(f"missing cell table {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: garbled TOML: {error}") from None

    cells = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise CellError(f"{path}: {name} must be a table")
        unknown = sorted(set(entry) - KEYS)
        if unknown:
            raise CellError(f"{path}: {name}: unknown key {', '.join(unknown)}")
        drive = entry.get("drive")
        if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
            raise CellError(f"{path}: {name}: drive must be a whole count of 1 or more")
        functions = entry.get("function")
        if not isinstance(functions, dict) or not functions:
            raise CellError(f"{path}: {name}: no function")
        parsed = {}
        for output, text in functions.items():
            try:
                parsed[output] = Function(text)
            except LogicError as error:
                raise CellError(f"{path}: {name}: function of {output}: {error}") from None
        three_state = {}
        for output, text in entry.get("three_state", {}).items():
            if output not in parsed:
                raise CellError(f"{path}: {name}: three_state names {output}, which has no function")
            try:
                three_state[output] = Function(text)
            except LogicError as error:
                raise CellError(f"{path}: {name}: three_state of {output}: {error}") from None
        dont_use = entry.get("dont_use", False)
        if not isinstance(dont_use, bool):
            raise CellError(f"{path}: {name}: dont_use must be true or false")
        nodes = entry.get("nodes", {})
        if nodes and set(nodes) != NODES:
            raise CellError(f"{path}: {name}: nodes must name {', '.join(sorted(NODES))}")
        ff = entry.get("ff", {})
        if ff:
            if not isinstance(ff, dict) or set(ff) != FF_KEYS or not all(isinstance(v, str) for v in ff.values()):
                raise CellError(f"{path}: {name}: ff must give clocked_on and next_state as pin names")
            stored = [output for output, function in parsed.items() if function.pins != ["IQ"]]
            if stored:
                raise CellError(f"{path}: {name}: a flip-flop's outputs must read IQ, not {', '.join(stored)}")
        index = entry.get("index", {})
        if not isinstance(index, dict) or not set(index) <= INDEX_KEYS or not all(
                isinstance(values, list) and values and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                            and v > 0 for v in values) for values in index.values()):
            raise CellError(f"{path}: {name}: index must give slews_ns, loads_pf, constraint_data_ns and "
                            "constraint_clock_ns as lists of positive figures")
        if not ff and {"constraint_data_ns", "constraint_clock_ns"} & set(index):
            raise CellError(f"{path}: {name}: only a flip-flop takes constraint points")
        kit = []
        for item in entry.get("kit", []):
            if not {"netlist", "cells"} <= set(item) <= {"netlist", "cells", "instances"} or not item["cells"]:
                raise CellError(f"{path}: {name}: a [[kit]] entry needs a netlist and its cells")
            instances = item.get("instances", [])
            if instances and sorted(i.get("cell", "") for i in instances) != sorted(item["cells"]):
                raise CellError(f"{path}: {name}: the instances of {item['netlist']} are not its cells")
            kit.append(KitNetlist(item["netlist"], list(item["cells"]), list(instances)))
        cells[name] = Cell(name, entry.get("description", ""), drive, parsed, kit, three_state, dont_use, dict(nodes),
                           dict(ff), [float(v) for v in index.get("slews_ns", [])],
                           [float(v) for v in index.get("loads_pf", [])],
                           [float(v) for v in index.get("constraint_data_ns", [])],
                           [float(v) for v in index.get("constraint_clock_ns", [])])
    return cells


def cell(path: Path, name: str) -> Cell:
    cells = read_cells(path)
    if name in cells:
        return cells[name]

    # a drawn cell has a template before it has an entry
    template = Path(path).parent / "templates" / f"{name}.toml"
    if template.is_file():
        raise CellError(f"{name} has no characterisation entry yet: it is drawn (templates/{name}.toml), "
                        f"but {path} does not give its function and drive")
    raise CellError(f"{path}: no cell {name}, and no template templates/{name}.toml")
