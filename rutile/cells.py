"""Cell table reader"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rutile.char.logic import Function, LogicError

KEYS = {"description", "drive", "function", "kit"}


class CellError(Exception):
    """The cell table can't be read or lacks a cell."""


@dataclass
class KitNetlist:
    netlist: str
    cells: list


@dataclass
class Cell:
    name: str
    description: str
    drive: int
    functions: dict                 # output -> Function
    kit: list = field(default_factory=list)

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
        kit = []
        for item in entry.get("kit", []):
            if set(item) != {"netlist", "cells"} or not item["cells"]:
                raise CellError(f"{path}: {name}: a [[kit]] entry needs a netlist and its cells")
            kit.append(KitNetlist(item["netlist"], list(item["cells"])))
        cells[name] = Cell(name, entry.get("description", ""), drive, parsed, kit)
    return cells


def cell(path: Path, name: str) -> Cell:
    cells = read_cells(path)
    if name not in cells:
        raise CellError(f"{path}: no cell {name}")
    return cells[name]
