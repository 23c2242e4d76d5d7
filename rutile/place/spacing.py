"""Copy spacing"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from rutile.errors import RutileError
from rutile.nest import placed

LIMITS = Path("signoff") / "rutile.limits.toml"
CHECKOUT = Path(__file__).resolve().parents[2]


class PlaceError(RutileError):
    """A placement breaks a hard limit, or the limit can't be read."""


@dataclass(frozen=True)
class Nearest:
    """The closest two critical shapes of different copies."""

    distance: float         # nm, edge to edge
    first: str              # parent net
    first_copy: int
    second: str
    second_copy: int

    def __str__(self) -> str:
        return (f"{self.first} (copy {self.first_copy}) and {self.second} (copy {self.second_copy}) "
                f"at {self.distance / 1000:.3f} um")


@dataclass(frozen=True)
class Spacing:
    """The copy spacing figure of a placement and its limit."""

    figure: str
    limit: float            # um
    nearest: Nearest

    @property
    def value(self) -> float:
        return self.nearest.distance / 1000

    @property
    def met(self) -> bool:
        return self.nearest.distance >= self.limit * 1000


def figure_name(cell: str) -> str:
    return f"spacing.{cell}_min_um"


def gap(first: kdb.Box, second: kdb.Box) -> float:
    """Euclidean edge-to-edge distance of two boxes, 0 where they touch or overlap."""
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def critical_shapes(instances: list) -> list:
    """(box, parent net, copy) of every shape that carries a copy's critical net."""
    found = []
    for here in instances:
        nested, trans = here.nested, here.trans
        for _, box, net in nested.shapes:
            if net is None:
                continue
            if here.copy is not None and net in nested.critical:
                copy = here.copy
            else:
                copy = nested.copies.get(net)
            if copy is not None:
                found.append((box.transformed(trans), here.net(net), copy))
    return found


def nearest(shapes: list) -> Nearest | None:
    """The closest pair of shapes of different copies, or None with fewer than two copies."""
    shapes = sorted(shapes, key=lambda s: (s[0].left, s[0].bottom, s[0].right, s[0].top, s[1], s[2]))
    best, best_distance = None, math.inf
    for index, (box, net, copy) in enumerate(shapes):
        for other, other_net, other_copy in shapes[index + 1:]:
            # stop once every later shape starts too far right to beat the best
            if other.left - box.right >= best_distance:
                break
            if other_copy == copy:
                continue
            distance = gap(box, other)
            if distance < best_distance:
                best, best_distance = ((net, copy), (other_net, other_copy)), distance
    if best is None:
        return None
    (first, first_copy), (second, second_copy) = sorted(best, key=lambda end: (end[1], end[0]))
    return Nearest(best_distance, first, first_copy, second, second_copy)


def limits_path(template_path: Path) -> Path:
    """The limits file of the template's project, else the one of this checkout.

    A test project copies only templates/ and xschem/, so it falls back to
    the checkout's own signoff file.
    """
    own = Path(template_path).resolve().parent.parent / LIMITS
    return own if own.is_file() else CHECKOUT / LIMITS


def spacing_rows(path: Path) -> dict:
    """The least copy spacing of every spacing row of a limits file, um, by figure."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlaceError(f"can't read the spacing limit from {path}: {error}") from None

    # collect the spacing rows
    limits = {}
    for row in data.get("spec", []):
        figure = row.get("figure", "") if isinstance(row, dict) else ""
        if not (isinstance(figure, str) and figure.startswith("spacing.") and figure.endswith("_min_um")):
            continue
        limit = row.get("min")
        if not isinstance(limit, (int, float)) or isinstance(limit, bool):
            raise PlaceError(f"{path}: spec row {row.get('name', figure)} has no numeric min")
        limits[figure] = float(limit)
    return limits


def spacing_limit(cell: str, path: Path) -> float:
    """The least copy spacing allowed for a cell, um.

    A cell without a row of its own, such as a test cell, takes the
    smallest limit of all spacing rows.
    """
    limits = spacing_rows(path)
    if not limits:
        raise PlaceError(f"{path} has no spacing row (figure spacing.<cell>_min_um)")
    return limits.get(figure_name(cell), min(limits.values()))


class Guard:
    """Critical shapes of a template's nested instances, measured at any placement."""

    def __init__(self, figure: str, limit: float, shapes: dict):
        self.figure, self.limit, self.shapes = figure, limit, shapes
        self._seen = {}

    def measure(self, x: dict) -> Spacing | None:
        key = tuple(x[name] for name in self.shapes)
        if key not in self._seen:
            shapes = [(box.moved(x[name], 0), net, copy)
                      for name, found in self.shapes.items() for box, net, copy in found]
            found = nearest(shapes)
            self._seen[key] = None if found is None else Spacing(self.figure, self.limit, found)
        return self._seen[key]

    def shortfall(self, x: dict) -> float:
        """How far the nearest pair falls short of the limit, nm."""
        spacing = self.measure(x)
        return 0.0 if spacing is None else max(0.0, spacing.limit * 1000 - spacing.nearest.distance)


def guard(template, nested: dict, path: Path | None = None) -> Guard | None:
    """A guard on the copy spacing, or None where fewer than two copies have critical shapes."""
    shapes = {}
    for spec in template.instances:
        _, pins = template.netlist.instances[spec.name]
        here = placed(spec.name, nested[spec.name], 0, spec.orientation, pins, spec.copy)
        shapes[spec.name] = critical_shapes([here])
    if len({copy for found in shapes.values() for _, _, copy in found}) < 2:
        return None
    limit = spacing_limit(template.cell, path or limits_path(template.path))
    return Guard(figure_name(template.cell), limit, shapes)
