"""Cell characterisation"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.cells import Cell, cell as read_cell
from rutile.char import decks
from rutile.char.liberty import write_library
from rutile.char.logic import sense, sensitising, states
from rutile.char.measure import MeasureError, Thresholds, check_levels, edge, input_charge, read_wrdata, slowest
from rutile.char.runs import Progress, Run, RunError, run_all, workers
from rutile.schem import subckt_ports

THRESHOLDS = Thresholds()
SUPPLIES = ("VDD", "VSS")
EXTRACT_TIMEOUT_S = 600

# the capacitance runs take the second slew and the first load of the index
CAP_SLEW, CAP_LOAD = 1, 0


class CharError(Exception):
    """Characterisation can't start or a run gave no figure."""


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_energy: np.ndarray
    fall_energy: np.ndarray


@dataclass
class PinCap:
    rises: list
    falls: list

    @property
    def rise(self):
        return float(np.mean(self.rises))

    @property
    def fall(self):
        return float(np.mean(self.falls))

    @property
    def mean(self):
        return float(np.mean(self.rises + self.falls))

    rise_low = property(lambda self: min(self.rises))
    rise_high = property(lambda self: max(self.rises))
    fall_low = property(lambda self: min(self.falls))
    fall_high = property(lambda self: max(self.falls))


@dataclass
class Result:
    cell: Cell
    corner: decks.Corner
    area_um2: float
    inputs: list
    loads: list                         # F, scaled by drive
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)   # (state, W)


def extract(root: Path, cells: list[str]) -> dict:
    """Run `signoff extract` and return each cell's extracted netlist."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CharError("signoff is not on PATH, so the cells can't be extracted")
    command = [signoff, "extract", "signoff/rutile.toml", *cells]
    print(f"char: {' '.join(command[1:])}", flush=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharError(f"signoff extract ran past {EXTRACT_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise CharError(f"signoff extract failed ({result.returncode}):\n{(result.stdout + result.stderr).strip()}")
    netlists = {}
    for name in cells:
        path = root / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise CharError(f"signoff extract wrote no {path}")
        netlists[name] = path
    return netlists


def lef_area(path: Path, name: str) -> float:
    if not path.is_file():
        raise CharError(f"missing LEF {path} (run 'rutile build' first)")
    text = path.read_text()
    macro = re.search(rf"MACRO\s+{re.escape(name)}\b(.*?)END\s+{re.escape(name)}\b", text, re.S)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1)) if macro else None
    if not size:
        raise CharError(f"{path}: no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


def _label(side: dict) -> str:
    return "".join(f"{pin}{level}" for pin, level in side.items()) or "none"


@dataclass
class Job:
    """What a cell needs at one corner: its runs and how to read them."""

    cell: Cell
    corner: decks.Corner
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    ramps: list
    loads: list
    area_um2: float
    runs: list = field(default_factory=list)


def plan(cell: Cell, corner: decks.Corner, netlist: Path, area: float, pdk_root: Path, folder: Path) -> Job:
    ports = subckt_ports(netlist.read_text(), cell.name)
    if ports is None:
        raise CharError(f"{netlist}: no .subckt {cell.name}")
    inputs = [p for p in ports if p not in SUPPLIES and p not in cell.functions]
    used = set().union(*(set(f.pins) for f in cell.functions.values()))
    if set(inputs) != used or any(output not in ports for output in cell.functions) \
            or not set(SUPPLIES) <= set(ports):
        raise CharError(f"{cell.name}: ports {' '.join(ports)} do not fit the functions "
                        f"{', '.join(f'{o} = {f.text}' for o, f in cell.functions.items())}")
    slews_ns, loads_pf = decks.kit_indices(pdk_root, corner)
    ramps = [decks.ramp(s * 1e-9, THRESHOLDS) for s in slews_ns]
    loads = [c * 1e-12 * cell.drive for c in loads_pf]
    job = Job(cell, corner, netlist, ports, inputs, list(cell.functions), ramps, loads, area)
    title = f"{cell.name} at {corner.name}"
    common = (cell.name, ports, inputs, job.outputs, corner, pdk_root, netlist)

    # one table a pin and sensitising side state
    for pin in inputs:
        for output, function in cell.functions.items():
            for side in sensitising(function, pin, inputs):
                levels = {p: (side[p] * corner.vdd,) * 2 for p in side}
                levels[pin] = (0.0, corner.vdd)
                name = f"{corner.short}.{cell.name}.arc_{pin}_{output}_{_label(side)}"
                deck = decks.table_deck(f"{title}: {pin} to {output} with {_label(side)}", *common,
                                        levels, ramps, loads, cell.drive)
                job.runs.append(Run(name, folder / name, deck, meta={"kind": "arc", "pin": pin,
                                                                      "output": output, "side": side}))

    # one capacitance run a pin, over every side state
    for pin in inputs:
        name = f"{corner.short}.{cell.name}.cap_{pin}"
        deck = decks.sides_deck(f"{title}: capacitance of {pin}", *common, pin,
                                ramps[CAP_SLEW], loads[CAP_LOAD], cell.drive)
        job.runs.append(Run(name, folder / name, deck, meta={"kind": "cap", "pin": pin}))

    # one leakage run over every input state
    name = f"{corner.short}.{cell.name}.leakage"
    job.runs.append(Run(name, folder / name, decks.leakage_deck(f"{title}: leakage", *common),
                        meta={"kind": "leakage"}))
    return job


def _halves(ramp_s: float, load: float, drive: int) -> tuple:
    hold = decks.hold(ramp_s, load, drive)
    middle = decks.START + ramp_s + hold
    return (decks.START, middle), (middle, decks.stop(ramp_s, hold))


def read_point(run: Run, job: Job, index: int, ramp_s: float, load: float, pin: str, output: str,
               side: dict) -> tuple:
    """Both edges of one transient: the pin rises, then falls."""
    function = job.cell.functions[output]
    columns = decks.vectors(job.inputs, job.outputs)
    first, second = _halves(ramp_s, load, job.cell.drive)
    wave = read_wrdata(run.folder / f"point{index}.txt", columns, second[1])
    second = (second[0], float(wave["time"][-1]))
    check_levels(wave, side, job.corner.vdd)
    output_rises = bool(function({**side, pin: 1}))
    vdd, farad = job.corner.vdd, decks.CHARGE_FARAD
    up = edge(wave, pin, output, "vvdd", vdd, first, True, output_rises, load, THRESHOLDS, farad)
    down = edge(wave, pin, output, "vvdd", vdd, second, False, not output_rises, load, THRESHOLDS, farad)
    return up, down


def collect(job: Job) -> Result:
    """Turn a job's finished runs into tables, capacitances and leakage."""
    result = Result(job.cell, job.corner, job.area_um2, job.inputs, job.loads)
    shape = (len(job.ramps), len(job.loads))
    by_arc = {}
    for run in job.runs:
        try:
            kind = run.meta["kind"]
            if kind == "arc":
                pin, output, side = run.meta["pin"], run.meta["output"], run.meta["side"]
                tables = {key: np.zeros(shape) for key in ("rise", "fall", "rise_slew", "fall_slew",
                                                             "rise_energy", "fall_energy")}
                for i, ramp_s in enumerate(job.ramps):
                    for j, load in enumerate(job.loads):
                        up, down = read_point(run, job, i * len(job.loads) + j, ramp_s, load, pin, output, side)
                        rising, falling = (up, down) if job.cell.functions[output]({**side, pin: 1}) else (down, up)
                        tables["rise"][i, j], tables["rise_slew"][i, j] = rising.delay, rising.slew
                        tables["fall"][i, j], tables["fall_slew"][i, j] = falling.delay, falling.slew
                        tables["rise_energy"][i, j], tables["fall_energy"][i, j] = rising.energy, falling.energy
                by_arc.setdefault((pin, output), []).append(tables)
            elif kind == "cap":
                pin = run.meta["pin"]
                others = [p for p in job.inputs if p != pin]
                cap = PinCap([], [])
                ramp_s, load = job.ramps[CAP_SLEW], job.loads[CAP_LOAD]
                for index, side in enumerate(states(others)):
                    first, second = _halves(ramp_s, load, job.cell.drive)
                    wave = read_wrdata(run.folder / f"point{index}.txt", decks.vectors(job.inputs, job.outputs),
                                       second[1])
                    second = (second[0], float(wave["time"][-1]))
                    check_levels(wave, side, job.corner.vdd)
                    cap.rises.append(input_charge(wave, pin, first, True) / job.corner.vdd)
                    cap.falls.append(input_charge(wave, pin, second, False) / job.corner.vdd)
                if min(cap.rises + cap.falls) <= 0:
                    raise MeasureError(f"{pin} took no charge")
                result.capacitance[pin] = cap
            else:
                result.leakage = read_leakage(run.log, job.inputs, job.corner.vdd)
        except MeasureError as error:
            raise RunError(f"{run.name}: {error} (see {run.folder})") from None

    # the slowest side state at each grid point, the mean energy
    for (pin, output), tables in by_arc.items():
        result.arcs.append(Arc(
            pin, output, sense(job.cell.functions[output], pin, job.inputs),
            slowest([t["rise"] for t in tables]), slowest([t["fall"] for t in tables]),
            slowest([t["rise_slew"] for t in tables]), slowest([t["fall_slew"] for t in tables]),
            np.mean([t["rise_energy"] for t in tables], axis=0), np.mean([t["fall_energy"] for t in tables], axis=0)))
    result.arcs.sort(key=lambda arc: (job.outputs.index(arc.output), job.inputs.index(arc.pin)))
    return result


def read_leakage(log: str, inputs: list, vdd: float) -> list:
    """Leakage power of every input state from the 'leakage' lines of a run's log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "leakage":
            continue
        if len(words) != len(inputs) + 2:
            raise MeasureError(f"garbled leakage line {line.strip()!r}")
        try:
            levels = tuple(1 if float(w) > vdd / 2 else 0 for w in words[1:-1])
            power = float(words[-1])
        except ValueError:
            raise MeasureError(f"garbled leakage line {line.strip()!r}") from None
        found[levels] = power
    wanted = [tuple(state.values()) for state in states(inputs)]
    missing = [levels for levels in wanted if levels not in found]
    if missing:
        raise MeasureError(f"no leakage for {len(missing)} of {len(wanted)} input states")
    table = []
    for levels in wanted:
        if found[levels] <= 0:
            raise MeasureError(f"leakage of state {levels} is {found[levels]:.3g} W, not above zero")
        table.append((dict(zip(inputs, levels)), found[levels]))
    return table


def characterise(names: list[str], corner_words: str, root: Path) -> list[Path]:
    """Extract, simulate and write one Liberty file per corner."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = [read_cell(root / "cells.toml", name) for name in names]
    chosen = decks.pick(decks.corners(root / "signoff" / "rutile.limits.toml"), corner_words)
    started = time.perf_counter()
    netlists = extract(root, names)

    # plan every run of every cell and corner
    jobs = []
    for corner in chosen:
        for cell in cells:
            area = lef_area(root / "build" / "lef" / f"{cell.name}.lef", cell.name)
            folder = root / "build" / "char" / "runs" / corner.name / cell.name
            jobs.append(plan(cell, corner, netlists[cell.name], area, pdk_root, folder))
    runs = [run for job in jobs for run in job.runs]
    print(f"char: {len(runs)} ngspice runs on {workers()} workers", flush=True)

    # simulate
    with Progress(len(runs)) as progress:
        run_all(runs, pdk_root, progress)

    # tables and Liberty
    written = []
    for corner in chosen:
        results = [collect(job) for job in jobs if job.corner == corner]
        slews_ns, loads_pf = decks.kit_indices(pdk_root, corner)
        name = f"rutile_{corner.name}"
        source = "the netlists of signoff extract"
        path = write_library(root / "build" / "lib" / f"{name}.lib", name, corner, THRESHOLDS,
                             slews_ns, loads_pf, results, source)
        print(f"char: wrote {path}", flush=True)
        written.append(path)

    write_report(root / "build" / "char" / "report.md", jobs, time.perf_counter() - started)
    return written


def write_report(path: Path, jobs: list[Job], wall: float):
    rows = []
    for job in jobs:
        rows.append((job.corner.name, job.cell.name, len(job.runs), sum(r.cpu_seconds for r in job.runs)))
    lines = ["# Characterisation report", "",
             "Written by `rutile char`. CPU time is ngspice's own, summed over its runs.", "",
             "| corner | cell | runs | CPU s |", "| --- | --- | --- | --- |"]
    lines += [f"| {corner} | {cell} | {count} | {cpu:.1f} |" for corner, cell, count, cpu in rows]
    lines += [f"| all | | {sum(r[2] for r in rows)} | {sum(r[3] for r in rows):.1f} |", "",
              f"Wall time: {wall:.1f} s on {workers()} workers."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"char: {sum(r[2] for r in rows)} runs, {sum(r[3] for r in rows):.1f} s CPU, {wall:.1f} s wall "
          f"(report in {path})", flush=True)
