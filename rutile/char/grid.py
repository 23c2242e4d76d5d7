"""Table index growth between grid points"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from rutile.errors import RutileError

# A point between the grid points misses when bilinear interpolation is this
# far from ngspice, inside sign-off's 5% or 2 ps, so that a check there holds.
SHARE = 0.04
FLOOR_S = 1.6e-12

# Growth rounds after the first run, and the most points an axis may hold.
ROUNDS = 3
MOST_POINTS = 12


class GridError(RutileError):
    """A table or an index can't be read between its points."""


def middles(values: list) -> list:
    """The mid point of every pair of neighbours."""
    return [(first + second) / 2 for first, second in zip(values, values[1:])]


def check_grids(slews: list, loads: list) -> tuple[tuple[list, list], tuple[list, list]]:
    """Two grids of check points: every slew (grid and mid) by the mid loads, and the mid slews by the grid loads.

    Together they hold the middle of every edge and of every cell of the grid.
    """
    return (sorted(slews + middles(slews)), middles(loads)), (middles(slews), list(loads))


def interpolate(table, slews: list, loads: list, slew: float, load: float) -> float:
    """Bilinear interpolation in a table whose rows are slews and columns loads, as OpenSTA reads it."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise GridError(f"a {table.shape} table does not fit {len(slews)} slews by {len(loads)} loads")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise GridError(f"{slew:.4g} s, {load:.4g} F lies outside the table")
    column = np.array([np.interp(load, loads, row) for row in table])
    return float(np.interp(slew, slews, column))


@dataclass(frozen=True)
class Miss:
    table: str          # arc and table name
    slew: float         # s
    load: float         # F
    simulated: float    # s
    interpolated: float

    @property
    def error(self) -> float:
        return self.interpolated - self.simulated

    @property
    def share(self) -> float:
        return self.error / self.simulated if self.simulated else float("inf")


def misses(value: float, interpolated: float) -> bool:
    """Whether interpolation misses a simulated figure by more than 4% or 1.6 ps."""
    if not (np.isfinite(value) and np.isfinite(interpolated)):
        raise GridError(f"no figure to compare ({value!r}, {interpolated!r})")
    return abs(interpolated - value) > max(SHARE * abs(value), FLOOR_S)


def band(value: float) -> tuple[float, float]:
    """The simulated figures that an interpolated value does not miss: within 4% of them or 1.6 ps."""
    if not np.isfinite(value):
        raise GridError(f"no figure to compare ({value!r})")
    low, high = value - FLOOR_S, value + FLOOR_S
    if value > 0:
        low, high = min(low, value / (1 + SHARE)), max(high, value / (1 - SHARE))
    elif value < 0:
        low, high = min(low, value / (1 - SHARE)), max(high, value / (1 + SHARE))
    return low, high


def compare(name: str, table, slews: list, loads: list, checked, check_slews: list, check_loads: list) -> list:
    """Every check point of one table, as (Miss, missed)."""
    checked = np.asarray(checked, dtype=float)
    if checked.shape != (len(check_slews), len(check_loads)):
        raise GridError(f"{name}: {checked.shape} check figures for {len(check_slews)} by {len(check_loads)} points")
    found = []
    for i, slew in enumerate(check_slews):
        for j, load in enumerate(check_loads):
            guess = interpolate(table, slews, loads, slew, load)
            found.append((Miss(name, slew, load, float(checked[i, j]), guess), misses(checked[i, j], guess)))
    return found


def grow(slews: list, loads: list, missed: list, most: int = MOST_POINTS) -> tuple[list, list]:
    """The index with a point added on the axis that misses: a load where the miss lies on a grid slew,
    a slew where it lies on a grid load, and both inside a cell. An axis holds at most `most` points.
    """
    new_slews, new_loads = set(slews), set(loads)
    for miss in missed:
        on_slew = any(np.isclose(miss.slew, s, rtol=1e-9, atol=0) for s in slews)
        on_load = any(np.isclose(miss.load, c, rtol=1e-9, atol=0) for c in loads)
        if on_slew and on_load:
            raise GridError(f"{miss.table}: a check point at {miss.slew:.4g} s, {miss.load:.4g} F lies on the grid")
        if not on_slew and len(new_slews) < most:
            new_slews.add(miss.slew)
        if not on_load and len(new_loads) < most:
            new_loads.add(miss.load)
    return sorted(new_slews), sorted(new_loads)


def worst(found: list) -> Miss | None:
    """The check point with the largest error against its own limit."""
    if not found:
        return None
    return max((miss for miss, _ in found), key=lambda miss: abs(miss.error) / max(SHARE * abs(miss.simulated),
                                                                                     FLOOR_S))
