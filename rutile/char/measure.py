"""Waveform measurements"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutile.errors import RutileError


class MeasureError(RutileError):
    """A waveform is missing, cut short or lacks a crossing."""


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply, as the library header gives them."""

    delay: float = 0.5
    slew_low: float = 0.2
    slew_high: float = 0.8
    settle: float = 0.02


@dataclass
class Edge:
    delay: float            # s, input at its threshold to output at its threshold
    slew: float             # s, between the slew thresholds
    energy: float           # J, internal: supply energy less leakage and load charge
    charge: float           # C, drawn from the switching input's source


def read_wrdata(path: Path, columns: list[str], stop: float) -> dict:
    """Read one ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The file must hold exactly the named vectors after time, in that order,
    and run to the stop time; anything else is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: empty")
    header = lines[0].split()
    wanted = ["time"] + [c.lower() for c in columns]
    if [h.lower() for h in header] != wanted:
        raise MeasureError(f"{path.name}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise MeasureError(f"{path.name}: a line is not numbers") from None
    if len(rows) < 2 or any(len(row) != len(wanted) for row in rows):
        raise MeasureError(f"{path.name}: cut short or ragged ({len(rows)} rows)")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path.name}: ends at {time[-1]:.4g} s, before the stop time {stop:.4g} s")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def value_at(time: np.ndarray, values: np.ndarray, when: float) -> float:
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    return float(np.interp(when, time, values))


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` at which the waveform passes the level in the given sense."""
    signed = values - level if rising else level - values
    start = int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    below = signed[start:-1] < 0
    above = signed[start + 1:] >= 0
    hits = np.nonzero(below & above)[0]
    for hit in hits:
        index = start + hit
        t0, t1 = time[index], time[index + 1]
        s0, s1 = signed[index], signed[index + 1]
        moment = t0 + (t1 - t0) * (-s0) / (s1 - s0)
        if moment >= after:
            return float(moment)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} after {after:.4g} s")


def integral(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Trapezoid integral over [start, stop], with the ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def edge(wave: dict, pin: str, output: str, supply: str, vdd: float, window: tuple,
         input_rises: bool, output_rises: bool, load: float, thresholds: Thresholds,
         charge_farad: float | None = None) -> Edge:
    """Delay, slew, internal energy and input charge of one switching event.

    The window runs from the start of the input ramp to the start of the next
    one. The output must have settled within the thresholds' share of its
    rail by the end of the window. The supply energy comes from the
    simulator's charge integrator where the wave has one (charge_farad), and
    from the sum of the supply current samples otherwise.
    """
    start, stop = window
    time = wave["time"]
    vin, vout = wave[f"v({pin})".lower()], wave[f"v({output})".lower()]
    supply_current = wave[f"i({supply})".lower()]

    # settled before the next edge
    target = vdd if output_rises else 0.0
    final = value_at(time, vout, stop)
    if abs(final - target) > thresholds.settle * vdd:
        raise MeasureError(f"{output} ends at {final:.4g} V, not within {thresholds.settle:.0%} of {target:g} V")

    # delay at the threshold
    t_in = crossing(time, vin, thresholds.delay * vdd, input_rises, start)
    t_out = crossing(time, vout, thresholds.delay * vdd, output_rises, start)

    # slew between the thresholds, in the output's own order
    low, high = thresholds.slew_low * vdd, thresholds.slew_high * vdd
    if output_rises:
        t_low = crossing(time, vout, low, True, start)
        t_high = crossing(time, vout, high, True, t_low)
        slew = t_high - t_low
    else:
        t_high = crossing(time, vout, high, False, start)
        t_low = crossing(time, vout, low, False, t_high)
        slew = t_low - t_high

    # Supply energy less leakage (mean of the static draw at both ends) and
    # less what the supply puts into the load, which is C V dV for the swing
    # that the output actually made in the window.
    if charge_farad is None:
        drawn = -vdd * integral(time, supply_current, start, stop)
    else:
        charge = wave["v(charge)"]
        drawn = vdd * charge_farad * (value_at(time, charge, stop) - value_at(time, charge, start))
    static = -vdd * 0.5 * (value_at(time, supply_current, start) + value_at(time, supply_current, stop))
    energy = drawn - static * (stop - start)
    if output_rises:
        energy -= load * vdd * (final - value_at(time, vout, start))

    return Edge(t_out - t_in, slew, energy, input_charge(wave, pin, window, input_rises))


def input_charge(wave: dict, pin: str, window: tuple, rises: bool) -> float:
    """Charge that the pin's source delivers over the window, counted along the edge."""
    charge = -integral(wave["time"], wave[f"i(v{pin})".lower()], *window)
    return charge if rises else -charge


def release(wave: dict, pin: str, node: str, vdd: float, window: tuple, input_rises: bool,
            thresholds: Thresholds) -> Edge:
    """Disable delay and transition of a driver that holds a forced node.

    The node is held off its driven rail by a source, so the driver pushes a
    steady current into it. The delay runs from the input's threshold to the
    current's fall through the lower slew threshold's share of its steady
    value, where the driver has let go, and the transition is the current's
    fall between the two slew thresholds' shares.
    """
    start, stop = window
    time = wave["time"]
    current = np.abs(wave[f"i(vforce_{node})".lower()])
    steady = value_at(time, current, start)
    if steady <= 0:
        raise MeasureError(f"no current from the driver of {node} before the edge")
    final = value_at(time, current, stop)
    if final > thresholds.slew_low * steady:
        raise MeasureError(f"the driver of {node} still gives {final / steady:.0%} of its current at the end")
    t_in = crossing(time, wave[f"v({pin})".lower()], thresholds.delay * vdd, input_rises, start)
    t_high = crossing(time, current, thresholds.slew_high * steady, False, start)
    t_low = crossing(time, current, thresholds.slew_low * steady, False, t_high)
    return Edge(t_low - t_in, t_low - t_high, 0.0, 0.0)


def check_levels(wave: dict, levels: dict, vdd: float, tolerance: float = 0.01):
    """Every steady input must sit at its level all through the run."""
    for pin, level in levels.items():
        values = wave[f"v({pin})".lower()]
        worst = float(np.max(np.abs(values - level * vdd)))
        if worst > tolerance * vdd:
            raise MeasureError(f"steady input {pin} strays {worst:.3g} V from {level * vdd:g} V")


def slowest(tables: list) -> np.ndarray:
    """Entry by entry, the largest of several equal-shaped tables."""
    if not tables:
        raise MeasureError("no table to take the slowest of")
    shapes = {np.shape(table) for table in tables}
    if len(shapes) != 1:
        raise MeasureError(f"tables of unequal shape {sorted(shapes)}")
    return np.max(np.stack([np.asarray(table, dtype=float) for table in tables]), axis=0)
