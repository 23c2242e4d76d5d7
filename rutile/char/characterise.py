"""Cell characterisation"""

from __future__ import annotations

import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.cells import Cell, cell as read_cell, read_cells
from rutile.char import decks, grid, sequential
from rutile.char.liberty import Groups, group_text, head_text, header_difference, join_library, read_groups
from rutile.char.logic import sense, sensitising, states, three_state_events
from rutile.char.measure import (MeasureError, Thresholds, check_levels, edge, input_charge, read_wrdata,
                                 release, slowest)
from rutile.char.records import Arc, PinCap
from rutile.char.runs import Progress, Run, RunError, run_all, workers
from rutile.errors import RutileError
from rutile.lef import macro_size
from rutile.libread import LibertyError
from rutile.schem import subckt_ports
from rutile.tech import load
from rutile.template import nesting, schematic_of, template_path

THRESHOLDS = Thresholds()
SUPPLIES = ("VDD", "VSS")
EXTRACT_TIMEOUT_S = 600
SOURCE = "the netlists of signoff extract"

CAP_SLEW, CAP_LOAD = decks.CAP_SLEW, decks.CAP_LOAD

# A disabled output's driver is timed while a source holds the output this
# share of the supply off the driven rail, so that the driver gives current.
FORCE_SHARE = 0.1


class CharError(RutileError):
    """Characterisation can't start or a run gave no figure."""


@dataclass
class Result:
    cell: Cell
    corner: decks.Corner
    area_um2: float
    inputs: list
    loads: list                         # F, scaled by drive
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    output_capacitance: dict = field(default_factory=dict)     # three-state outputs, driver off
    leakage: list = field(default_factory=list)   # (state, W)
    slews_ns: list | None = None                  # the tables' own slew index, when it is not the library's


def extract(root: Path, cells: list[str], kit: bool = False) -> dict:
    """Run `signoff extract` and return each cell's extracted netlist.

    A kit cell's layout comes from the PDK, so only a drawn cell's netlist is held against build/gds.
    """
    signoff = shutil.which("signoff")
    if signoff is None:
        raise CharError("signoff is not on PATH, so the cells can't be extracted")
    command = [signoff, "extract", "signoff/rutile.toml", *cells]
    print(f"extract: {' '.join(command[2:])}", flush=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharError(f"signoff extract ran past {EXTRACT_TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise CharError(f"signoff extract failed ({result.returncode}):\n{(result.stdout + result.stderr).strip()}")
    return {name: extracted(root, name, kit) for name in cells}


def extracted(root: Path, name: str, kit: bool = False) -> Path:
    """The netlist that signoff extract wrote, which must not be older than a drawn cell's GDS."""
    path = root / "build" / "extracted" / f"{name}.spice"
    layout = root / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        raise CharError(f"signoff extract wrote no {path}")
    if kit:
        return path
    if not layout.is_file():
        raise CharError(f"missing {layout}")
    if path.stat().st_mtime_ns < layout.stat().st_mtime_ns:
        raise CharError(f"signoff extract left {path} older than {layout}")
    return path


def lef_area(path: Path, name: str) -> float:
    if not path.is_file():
        raise CharError(f"missing LEF {path} (run 'rutile build' first)")
    size = macro_size(path.read_text(), name)
    if size is None:
        raise CharError(f"{path}: no SIZE for {name}")
    return size[0] * size[1]


def _label(side: dict) -> str:
    return "".join(f"{pin}{level}" for pin, level in side.items()) or "none"


def table_deck(job, deck: dict, ramps: list, loads: list) -> str:
    """A table run of the job over the given ramps and loads."""
    return decks.table_deck(deck["title"], job.cell.name, job.ports, job.inputs, job.outputs, job.corner,
                            job.pdk_root, job.netlist, deck["levels"], ramps, loads, job.cell.drive,
                            edges=deck["edges"], **deck["extra"])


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
    slews_ns: list
    loads_pf: list                  # the index, before the drive scales it
    folder: Path
    pdk_root: Path
    runs: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    cap_ramp: float = 0.0
    cap_load: float = 0.0

    @property
    def slews(self) -> list:
        return [s * 1e-9 for s in self.slews_ns]


def cell_index(cell: Cell, pdk_root: Path, corner: decks.Corner) -> tuple[list, list]:
    """The kit's slew and load index with the cell's own points added, in ns and pF."""
    slews_ns, loads_pf = decks.kit_indices(pdk_root, corner)
    return sorted(set(slews_ns) | set(cell.slews_ns)), sorted(set(loads_pf) | set(cell.loads_pf))


def plan(cell: Cell, corner: decks.Corner, netlist: Path, area: float, pdk_root: Path, folder: Path,
         index: tuple | None = None) -> Job:
    """Every run of a cell at a corner, over the kit's index and the cell's own points, or over the index given."""
    ports = subckt_ports(netlist.read_text(), cell.name)
    if ports is None:
        raise CharError(f"{netlist}: no .subckt {cell.name}")
    inputs = [p for p in ports if p not in SUPPLIES and p not in cell.functions]
    used = set().union(*(set(f.pins) for f in [*cell.functions.values(), *cell.three_state.values()]))
    if set(inputs) != used or any(output not in ports for output in cell.functions) \
            or not set(SUPPLIES) <= set(ports):
        raise CharError(f"{cell.name}: ports {' '.join(ports)} do not fit the functions "
                        f"{', '.join(f'{o} = {f.text}' for o, f in cell.functions.items())}")
    slews_ns, loads_pf = index if index is not None else cell_index(cell, pdk_root, corner)
    ramps = [decks.ramp(s * 1e-9, THRESHOLDS) for s in slews_ns]
    loads = [c * 1e-12 * cell.drive for c in loads_pf]
    job = Job(cell, corner, netlist, ports, inputs, list(cell.functions), ramps, loads, area, list(slews_ns),
              list(loads_pf), folder, pdk_root)

    # capacitance is taken at the kit's second slew and first load, whatever points the index gains
    kit_slews, kit_loads = decks.kit_indices(pdk_root, corner)
    job.cap_ramp = decks.ramp(kit_slews[CAP_SLEW] * 1e-9, THRESHOLDS)
    job.cap_load = kit_loads[CAP_LOAD] * 1e-12 * cell.drive
    title = f"{cell.name} at {corner.name}"
    common = (cell.name, ports, inputs, job.outputs, corner, pdk_root, netlist)

    # one table a pin and sensitising side state, between enabled states
    for pin in inputs:
        for output, function in cell.functions.items():
            disabled = cell.three_state.get(output)
            for side in sensitising(function, pin, inputs):
                if disabled and (disabled({**side, pin: 0}) or disabled({**side, pin: 1})):
                    continue
                levels = {p: (side[p] * corner.vdd,) * 2 for p in side}
                levels[pin] = (0.0, corner.vdd)
                name = f"{corner.short}.{cell.name}.arc_{pin}_{output}_{_label(side)}"
                deck = {"title": f"{title}: {pin} to {output} with {_label(side)}", "levels": levels,
                        "edges": 2, "extra": {}}
                job.runs.append(Run(name, folder / name, table_deck(job, deck, ramps, loads),
                                    meta={"kind": "arc", "pin": pin, "output": output, "side": side, "deck": deck}))

            # one single-edge table an edge that enables or disables a three-state output
            if disabled is None:
                continue
            for event in three_state_events(function, disabled, pin, inputs):
                levels = {p: (event.side[p] * corner.vdd,) * 2 for p in event.side}
                levels[pin] = (0.0, corner.vdd) if event.input_rises else (corner.vdd, 0.0)
                edge_word = "rise" if event.input_rises else "fall"
                if event.kind == "three_state_enable":
                    extra = {"preset": {output: 0.0 if event.output_rises else corner.vdd}}
                else:
                    held = FORCE_SHARE if event.output_rises else 1 - FORCE_SHARE
                    extra = {"force": {output: held * corner.vdd}}
                name = f"{corner.short}.{cell.name}.{event.kind.split('_')[-1]}_{pin}{edge_word}_{output}_{_label(event.side)}"
                deck = {"title": f"{title}: {pin} {edge_word} {event.kind} {output} with {_label(event.side)}",
                        "levels": levels, "edges": 1, "extra": extra}
                job.runs.append(Run(name, folder / name, table_deck(job, deck, ramps, loads),
                                    meta={"kind": "event", "event": event, "output": output, "deck": deck}))

    # one capacitance run a pin, over every side state
    for pin in inputs:
        name = f"{corner.short}.{cell.name}.cap_{pin}"
        deck = decks.sides_deck(f"{title}: capacitance of {pin}", *common, pin, job.cap_ramp, job.cap_load,
                                cell.drive)
        job.runs.append(Run(name, folder / name, deck, meta={"kind": "cap", "pin": pin}))

    # a three-state output's capacitance, driven from outside in every input state
    for output in cell.three_state:
        name = f"{corner.short}.{cell.name}.cap_{output}"
        deck = decks.sides_deck(f"{title}: capacitance of {output} with the driver off", cell.name, ports,
                                inputs + [output], [], corner, pdk_root, netlist, output,
                                job.cap_ramp, job.cap_load, cell.drive)
        job.runs.append(Run(name, folder / name, deck, meta={"kind": "floating", "pin": output}))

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


def arc_tables(run: Run, job: Job, ramps: list | None = None, loads: list | None = None) -> dict:
    """The tables of one arc run, over the job's grid or the ramps and loads that the run was written for."""
    ramps, loads = ramps or job.ramps, loads or job.loads
    pin, output, side = run.meta["pin"], run.meta["output"], run.meta["side"]
    tables = {key: np.zeros((len(ramps), len(loads))) for key in ("rise", "fall", "rise_slew", "fall_slew",
                                                                    "rise_energy", "fall_energy")}
    for i, ramp_s in enumerate(ramps):
        for j, load in enumerate(loads):
            up, down = read_point(run, job, i * len(loads) + j, ramp_s, load, pin, output, side)
            rising, falling = (up, down) if job.cell.functions[output]({**side, pin: 1}) else (down, up)
            tables["rise"][i, j], tables["rise_slew"][i, j] = rising.delay, rising.slew
            tables["fall"][i, j], tables["fall_slew"][i, j] = falling.delay, falling.slew
            tables["rise_energy"][i, j], tables["fall_energy"][i, j] = rising.energy, falling.energy
    return tables


def _event_tables(run: Run, job: Job, ramps: list | None = None, loads: list | None = None) -> dict:
    """Delay, transition and, for an enable, energy of one single-edge table."""
    ramps, loads = ramps or job.ramps, loads or job.loads
    event, output = run.meta["event"], run.meta["output"]
    forced = (output,) if event.kind == "three_state_disable" else ()
    columns = decks.vectors(job.inputs, job.outputs, forced)
    tables = {key: np.zeros((len(ramps), len(loads))) for key in ("delay", "slew", "energy")}
    for i, ramp_s in enumerate(ramps):
        for j, load in enumerate(loads):
            hold = decks.hold(ramp_s, load, job.cell.drive)
            wave = read_wrdata(run.folder / f"point{i * len(loads) + j}.txt", columns,
                               decks.stop(ramp_s, hold, edges=1))
            window = (decks.START, float(wave["time"][-1]))
            check_levels(wave, event.side, job.corner.vdd)
            if forced:
                found = release(wave, event.pin, output, job.corner.vdd, window, event.input_rises, THRESHOLDS)
            else:
                found = edge(wave, event.pin, output, "vvdd", job.corner.vdd, window, event.input_rises,
                             event.output_rises, load, THRESHOLDS, decks.CHARGE_FARAD)
            tables["delay"][i, j], tables["slew"][i, j], tables["energy"][i, j] = found.delay, found.slew, found.energy
    return tables


def _charges(run: Run, job: Job, pin: str, others: list, inputs: list, outputs: list, wanted) -> PinCap:
    """Charge over swing of a pin driven by its own source, in the side states that `wanted` keeps."""
    cap = PinCap([], [])
    ramp_s, load = job.cap_ramp, job.cap_load
    for index, side in enumerate(states(others)):
        if not wanted(side):
            continue
        first, second = _halves(ramp_s, load, job.cell.drive)
        wave = read_wrdata(run.folder / f"point{index}.txt", decks.vectors(inputs, outputs), second[1])
        second = (second[0], float(wave["time"][-1]))
        check_levels(wave, side, job.corner.vdd)
        cap.rises.append(input_charge(wave, pin, first, True) / job.corner.vdd)
        cap.falls.append(input_charge(wave, pin, second, False) / job.corner.vdd)
    if not cap.rises:
        raise MeasureError(f"no side state in which to measure {pin}")
    if min(cap.rises + cap.falls) <= 0:
        raise MeasureError(f"{pin} took no charge")
    return cap


def arcs_of(job: Job, runs: list, ramps: list | None = None, loads: list | None = None) -> list:
    """The arcs of the table runs: the slowest side state at each point, the mean energy."""
    by_arc, by_event = {}, {}
    for run in runs:
        try:
            if run.meta["kind"] == "arc":
                by_arc.setdefault((run.meta["pin"], run.meta["output"]), []).append(
                    arc_tables(run, job, ramps, loads))
            elif run.meta["kind"] == "event":
                event = run.meta["event"]
                key = (event.pin, run.meta["output"], event.kind)
                by_event.setdefault(key, []).append((event, _event_tables(run, job, ramps, loads)))
        except MeasureError as error:
            raise RunError(f"{run.name}: {error} (see {run.folder})") from None

    arcs = []
    for (pin, output), tables in by_arc.items():
        arcs.append(Arc(
            pin, output, sense(job.cell.functions[output], pin, job.inputs),
            slowest([t["rise"] for t in tables]), slowest([t["fall"] for t in tables]),
            slowest([t["rise_slew"] for t in tables]), slowest([t["fall_slew"] for t in tables]),
            np.mean([t["rise_energy"] for t in tables], axis=0), np.mean([t["fall_energy"] for t in tables], axis=0)))

    # enable and disable arcs: the output's rise (Z to 1, or 0 to Z) and fall from every edge that gives it
    for (pin, output, kind), found in by_event.items():
        rises = [t for event, t in found if event.output_rises]
        falls = [t for event, t in found if not event.output_rises]
        if not rises or not falls:
            raise RunError(f"{job.cell.name}: {kind} from {pin} to {output} has no "
                           f"{'rising' if not rises else 'falling'} edge")
        # the sense of an enable or disable arc follows the input edges that cause it
        edges = {event.input_rises for event, _ in found}
        arc_sense = "non_unate" if len(edges) == 2 else ("positive_unate" if edges == {True} else "negative_unate")
        energy = kind == "three_state_enable"
        arcs.append(Arc(
            pin, output, arc_sense,
            slowest([t["delay"] for t in rises]), slowest([t["delay"] for t in falls]),
            slowest([t["slew"] for t in rises]), slowest([t["slew"] for t in falls]),
            np.mean([t["energy"] for t in rises], axis=0) if energy else None,
            np.mean([t["energy"] for t in falls], axis=0) if energy else None, kind))
    order = ["combinational", "three_state_enable", "three_state_disable"]
    arcs.sort(key=lambda arc: (job.outputs.index(arc.output), order.index(arc.kind), job.inputs.index(arc.pin)))
    return arcs


def collect(job: Job) -> Result:
    """Turn a job's finished runs into tables, capacitances and leakage."""
    result = Result(job.cell, job.corner, job.area_um2, job.inputs, job.loads, slews_ns=job.slews_ns)
    result.arcs = arcs_of(job, [run for run in job.runs if run.meta["kind"] in ("arc", "event")])
    for run in job.runs:
        try:
            kind = run.meta["kind"]
            if kind == "cap":
                pin = run.meta["pin"]
                others = [p for p in job.inputs if p != pin]
                result.capacitance[pin] = _charges(run, job, pin, others, job.inputs, job.outputs, lambda side: True)
            elif kind == "floating":
                pin = run.meta["pin"]
                disabled = job.cell.three_state[pin]
                result.output_capacitance[pin] = _charges(run, job, pin, job.inputs, job.inputs + [pin], [],
                                                          lambda side: bool(disabled(side)))
            elif kind == "leakage":
                result.leakage = read_leakage(run.log, job.inputs, job.corner.vdd)
        except MeasureError as error:
            raise RunError(f"{run.name}: {error} (see {run.folder})") from None
    return result


# between the grid points

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def check_runs(job: Job) -> list:
    """Two runs a table run, over the check grids between the job's grid points."""
    runs = []
    for grid_name, (slews, loads) in zip("ab", grid.check_grids(job.slews, job.loads)):
        ramps = [decks.ramp(s, THRESHOLDS) for s in slews]
        for run in job.runs:
            if run.meta["kind"] not in ("arc", "event"):
                continue
            name = f"{run.name}.between_{grid_name}"
            deck = {**run.meta["deck"], "title": run.meta["deck"]["title"] + ", between grid points"}
            runs.append(Run(name, job.folder / name, table_deck(job, deck, ramps, loads),
                            meta={**run.meta, "grid": grid_name, "slews": slews, "loads": loads}))
    return runs


def grows(miss: grid.Miss) -> bool:
    """Whether a miss may grow the index.

    A disable arc's current falls through its threshold at the end of the input
    ramp at small slews, where the gate-drain coupling stops, so its delay jumps
    with slew. No index point removes a jump, so these misses are listed and
    leave the index to the tables that points can mend.
    """
    return "three_state_disable" not in miss.table


def check(job: Job, result: Result) -> list:
    """Every check point of every delay and transition table, as (Miss, missed)."""
    found = []
    for grid_name in "ab":
        runs = [run for run in job.checks if run.meta["grid"] == grid_name]
        if not runs:
            raise CharError(f"{job.cell.name} at {job.corner.name}: no check runs of grid {grid_name}")
        slews, loads = runs[0].meta["slews"], runs[0].meta["loads"]
        checked = arcs_of(job, runs, [decks.ramp(s, THRESHOLDS) for s in slews], loads)
        if [(a.pin, a.output, a.kind) for a in checked] != [(a.pin, a.output, a.kind) for a in result.arcs]:
            raise CharError(f"{job.cell.name} at {job.corner.name}: the check runs give other arcs than the tables")
        for arc, between in zip(result.arcs, checked):
            for name in TABLES:
                label = f"{job.corner.name} {job.cell.name} {arc.pin} to {arc.output} {arc.kind} {name}"
                found += grid.compare(label, getattr(arc, name), job.slews, job.loads, getattr(between, name),
                                      slews, loads)
    return found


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


def shown(path: Path, root: Path) -> str:
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def check_layout(root: Path, name: str):
    """Stop when the cell's template or schematic is newer than its GDS or LEF."""
    template = template_path(root, name)
    if not template.is_file():
        raise CharError(f"{name} has no template {shown(template, root)}, so its layout can't be checked "
                        "against its sources")

    # the templates, nested ones included, and their schematics and symbols
    sources = []
    for path in [*nesting(template), template]:
        sheet = root / schematic_of(path)
        if not sheet.is_file():
            raise CharError(f"{shown(path, root)} names the schematic {shown(sheet, root)}, which is missing")
        symbol = sheet.with_suffix(".sym")
        sources += [path, sheet] + ([symbol] if symbol.is_file() else [])

    layouts = [root / "build" / "gds" / f"{name}.gds", root / "build" / "lef" / f"{name}.lef"]
    for path in layouts:
        if not path.is_file():
            raise CharError(f"missing {shown(path, root)} (run 'rutile build {name}' first)")
    newest = max(sources, key=lambda path: path.stat().st_mtime_ns)
    oldest = min(layouts, key=lambda path: path.stat().st_mtime_ns)
    if newest.stat().st_mtime_ns > oldest.stat().st_mtime_ns:
        raise CharError(f"{shown(newest, root)} is newer than {shown(oldest, root)}, so the layout is stale; "
                        f"run 'rutile build {name}' again")


@dataclass
class Target:
    """One corner's Liberty file, with the library that it starts from."""

    corner: decks.Corner
    path: Path
    head: str
    slews_ns: list
    base: Groups | None


def target(root: Path, corner: decks.Corner, pdk_root: Path, names: list[str]) -> Target:
    """The corner's file in build/lib, starting from itself, else from the committed one in lib/.

    The cells that are not characterised now are kept only under the header that char writes now.
    """
    name = f"rutile_{corner.name}"
    slews_ns, loads_pf = decks.kit_indices(pdk_root, corner)
    head = head_text(name, corner, THRESHOLDS, slews_ns, loads_pf, SOURCE)
    path = root / "build" / "lib" / f"{name}.lib"
    committed = root / "lib" / f"{name}.lib"
    start = path if path.is_file() else committed if committed.is_file() else None
    if start is None:
        return Target(corner, path, head, slews_ns, None)

    try:
        base = read_groups(start)
    except LibertyError as error:
        raise CharError(f"{error}; char keeps the other cells of this file, so it stops and leaves the "
                        "file as it is (mend or remove it)") from None
    kept = [cell for cell in base.cells if cell not in names]
    difference = header_difference(base.head, head)
    if kept and difference:
        raise CharError(f"{shown(start, root)} has another header than char writes now ({difference}), so "
                        f"{', '.join(kept)} can't be kept with it; characterise every cell of it together "
                        f"(rutile char {' '.join([*kept, *names])} --corner {corner.short})")
    return Target(corner, path, head, slews_ns, base)


def write_target(target: Target, results: list, order: list[str], root: Path) -> Path:
    """Replace the characterised cells' groups, keep the others, add new cells in cells.toml order."""
    fresh = {result.cell.name: group_text(result, target.slews_ns) for result in results}
    cells = dict(target.base.cells) if target.base else {}
    replaced = [name for name in cells if name in fresh]
    kept = [name for name in cells if name not in fresh]
    added = sorted((name for name in fresh if name not in cells), key=order.index)
    for name in [*replaced, *added]:
        cells[name] = fresh[name]

    # write beside the file and rename, so that a stopped command leaves the old file whole
    target.path.parent.mkdir(parents=True, exist_ok=True)
    partial = target.path.with_name(target.path.name + ".partial")
    partial.write_text(join_library(target.head, cells))
    os.replace(partial, target.path)

    start = f" from {shown(target.base.path, root)}" if target.base else ""
    print(f"char: wrote {shown(target.path, root)}{start}: replaced {' '.join(replaced) or 'none'}, "
          f"added {' '.join(added) or 'none'}, kept {' '.join(kept) or 'none'}", flush=True)
    return target.path


def combinational(jobs: list, pdk_root: Path, flop_count: int = 0) -> tuple[dict, dict]:
    """Simulate the tables and the points between them, growing an index where interpolation misses.

    Returns each (corner, cell)'s last job, result and check points, and each one's rounds.
    """
    pending, results, history = list(jobs), {}, {}
    for attempt in range(grid.ROUNDS + 1):
        for job in pending:
            job.checks = check_runs(job)
        runs = [run for job in pending for run in job.runs + job.checks]
        print(f"char: {len(runs)} ngspice runs on {workers()} workers"
              + (f", beside the flip-flop runs of {flop_count} cell corners" if flop_count and attempt == 0 else ""),
              flush=True)
        with Progress(len(runs)) as progress:
            run_all(runs, pdk_root, progress)

        grown = []
        for job in pending:
            key = (job.corner.name, job.cell.name)
            result = collect(job)
            found = check(job, result)
            missed = [miss for miss, bad in found if bad and grows(miss)]
            results[key] = (job, result, found)
            spent = job.runs + job.checks
            history.setdefault(key, []).append((len(job.slews_ns), len(job.loads_pf), len(found),
                                                sum(bad for _, bad in found),
                                                len(spent), sum(run.cpu_seconds for run in spent)))
            if not missed or attempt == grid.ROUNDS:
                continue
            slews, loads = grid.grow(job.slews, job.loads, sorted(missed, key=lambda m: -abs(m.share)))
            index = ([round(s * 1e9, 6) for s in slews], [round(c * 1e12 / job.cell.drive, 6) for c in loads])
            if index == (job.slews_ns, job.loads_pf):
                continue
            print(f"char: {job.cell.name} at {job.corner.name} misses {len(missed)} of {len(found)} points between "
                  f"its grid points; its index grows to {len(index[0])} slews by {len(index[1])} loads", flush=True)
            grown.append(plan(job.cell, job.corner, job.netlist, job.area_um2, pdk_root, job.folder, index))
        pending = grown
        if not pending:
            break
    return results, history


def characterise(names: list[str], corner_words: str, root: Path) -> list[Path]:
    """Extract, simulate and write each corner's Liberty file with the new cell groups."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    names = list(dict.fromkeys(names))

    # Read the kit as rutile build does, so that a missing kit stops with build's message
    # and not with a failed extraction.
    load(pdk_root=pdk_root)
    cells = [read_cell(root / "cells.toml", name) for name in names]
    order = list(read_cells(root / "cells.toml"))
    chosen = decks.pick(decks.corners(root / "signoff" / "rutile.limits.toml"), corner_words)

    # stop before any run on a stale layout or a library that can't be kept
    for name in names:
        check_layout(root, name)
    targets = [target(root, corner, pdk_root, names) for corner in chosen]
    for found in targets:
        if found.base:
            print(f"char: {shown(found.path, root)} starts from {shown(found.base.path, root)}", flush=True)

    started = time.perf_counter()
    netlists = extract(root, names)

    # plan every run of every cell and corner
    jobs, flops = [], []
    for corner in chosen:
        for cell in cells:
            area = lef_area(root / "build" / "lef" / f"{cell.name}.lef", cell.name)
            folder = root / "build" / "char" / "runs" / corner.name / cell.name
            if cell.sequential:
                flops.append(sequential.prepare(cell, corner, netlists[cell.name], area, pdk_root, folder))
            else:
                jobs.append(plan(cell, corner, netlists[cell.name], area, pdk_root, folder))
    # The flip-flops run beside the combinational cells, each part on a pool of its own, so
    # that the cores stay busy while the slowest table runs of either part finish.
    beside = ThreadPoolExecutor(max_workers=1)
    flop_future = beside.submit(sequential.characterise_flops, flops) if flops else None
    try:
        results, history = combinational(jobs, pdk_root, len(flops))
        try:
            flop_results = flop_future.result() if flop_future is not None else []
        except sequential.SequentialError as error:
            raise CharError(str(error)) from None
    finally:
        beside.shutdown(wait=True)
    jobs = [results[key][0] for key in results]

    # tables and Liberty
    written = []
    for found in targets:
        corner_results = [result for job, result, _ in results.values() if job.corner == found.corner]
        corner_results += [result for result in flop_results if result.corner == found.corner]
        written.append(write_target(found, corner_results, order, root))

    for (corner, name), (job, _, found) in results.items():
        if (job.slews_ns, job.loads_pf) != cell_index(job.cell, pdk_root, job.corner):
            print(f"char: {name} at {corner} took the index slews_ns = {job.slews_ns}, loads_pf = {job.loads_pf}; "
                  "give cells.toml its new points so that the next run starts from it", flush=True)
        missed = [miss for miss, bad in found if bad]
        if missed:
            print(f"char: listed miss: {len(missed)} points of {name} at {corner} still miss with "
                  f"{len(job.slews_ns)} slews by {len(job.loads_pf)} loads, the worst {grid.worst(found).table} at "
                  f"{grid.worst(found).slew * 1e12:.1f} ps, {grid.worst(found).load * 1e15:.1f} fF", flush=True)

    for job in flops:
        base = sequential.constraint_slews(job.slews)
        added = [[round(s * 1e9, 6) for s in points if s not in start]
                 for points, start in zip((job.data_slews, job.clock_slews), base)]
        if added != [job.cell.constraint_data_ns, job.cell.constraint_clock_ns]:
            print(f"char: {job.cell.name} at {job.corner.name} took the constraint points constraint_data_ns = "
                  f"{added[0]}, constraint_clock_ns = {added[1]}; give cells.toml these points so that the next run "
                  "starts from them", flush=True)
        missed = [check for check in job.result.checks if check.missed]
        if missed:
            print(f"char: listed miss: {len(missed)} constraint points of {job.cell.name} at {job.corner.name} still "
                  f"miss with {len(job.data_slews)} data slews by {len(job.clock_slews)} clock slews", flush=True)

    write_report(root / "build" / "char" / "report.md", jobs, flops, time.perf_counter() - started,
                 results, history)
    return written


def write_report(path: Path, jobs: list[Job], flops: list, wall: float, results: dict | None = None,
                 history: dict | None = None):
    results, history = results or {}, history or {}
    rows = [(job.corner.name, job.cell.name, sum(h[4] for h in history.get((job.corner.name, job.cell.name), [])),
             sum(h[5] for h in history.get((job.corner.name, job.cell.name), []))) for job in jobs]
    rows += [(job.corner.name, job.cell.name, sum(c[0] for c in job.result.cost.values()),
              sum(c[1] for c in job.result.cost.values())) for job in flops]
    lines = ["# Characterisation report", "",
             "Written by `rutile char`. CPU time is ngspice's own, summed over its runs.", "",
             "| corner | cell | runs | CPU s |", "| --- | --- | --- | --- |"]
    lines += [f"| {corner} | {cell} | {count} | {cpu:.1f} |" for corner, cell, count, cpu in rows]
    lines += [f"| all | | {sum(r[2] for r in rows)} | {sum(r[3] for r in rows):.1f} |", "",
              f"Wall time: {wall:.1f} s on {workers()} workers."]

    # between the grid points
    if history:
        lines += ["", "## Between grid points", "",
                  f"A check point misses where bilinear interpolation is more than {grid.SHARE:.0%} or "
                  f"{grid.FLOOR_S * 1e12:g} ps from ngspice. Each round is one pass of table and check runs.", "",
                  "| corner | cell | round | slews | loads | points checked | missed | runs | CPU s |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for (corner, name), rounds in history.items():
            for number, (slews, loads, checked, missed, count, cpu) in enumerate(rounds):
                lines.append(f"| {corner} | {name} | {number} | {slews} | {loads} | {checked} | {missed} | {count} | "
                             f"{cpu:.1f} |")
        lines += ["", "| corner | cell | worst point | slew, ps | load, fF | ngspice, ps | Liberty, ps | error |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        for (corner, name), (_, _, found) in results.items():
            miss = grid.worst(found)
            if miss is not None:
                lines.append(f"| {corner} | {name} | {miss.table.split(' ', 2)[2]} | {miss.slew * 1e12:.1f} | "
                             f"{miss.load * 1e15:.2f} | {miss.simulated * 1e12:.2f} | {miss.interpolated * 1e12:.2f} | "
                             f"{miss.share:+.1%} |")

        # the tables that still miss, each with its worst point
        tables = {}
        for (_, _, found) in results.values():
            for miss, bad in found:
                if bad:
                    tables.setdefault(miss.table, []).append((miss, bad))
        if tables:
            lines += ["", "Tables with points that still miss:", "",
                      "| table | points missed | worst slew, ps | load, fF | ngspice, ps | Liberty, ps | error |",
                      "| --- | --- | --- | --- | --- | --- | --- |"]
            for table, missed in tables.items():
                miss = grid.worst(missed)
                lines.append(f"| {table} | {len(missed)} | {miss.slew * 1e12:.1f} | {miss.load * 1e15:.2f} | "
                             f"{miss.simulated * 1e12:.2f} | {miss.interpolated * 1e12:.2f} | {miss.share:+.1%} |")

    # flip-flop runs by part, the constraint tables against their budget
    if flops:
        lines += ["", "## Flip-flop runs", "",
                  f"The constraint tables may take {sequential.SEARCH_RUNS} runs an entry, "
                  + ", ".join(f"{sequential.budget(job.data_slews, job.clock_slews)} at {job.corner.name}"
                              for job in flops)
                  + " over their last index. The long-setup references are counted apart.", "",
                  "| corner | cell | part | runs | CPU s |", "| --- | --- | --- | --- | --- |"]
        for job in flops:
            for part, (count, cpu) in job.result.cost.items():
                lines.append(f"| {job.corner.name} | {job.cell.name} | {part} | {count} | {cpu:.1f} |")
        lines += ["", "### Constraints between grid points", "",
                  "Each check point is run at both ends of the band that interpolation may miss by "
                  f"({grid.SHARE:.0%} or {grid.FLOOR_S * 1e12:g} ps): the flop must fail at the low end and pass at "
                  "the high end. A point that misses is searched on for its figure. Each round is one pass of "
                  "table and check runs.", "",
                  "| corner | cell | round | data slews | clock slews | points checked | missed | runs | CPU s |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for job in flops:
            for number, (data, clock, checked, missed, count, cpu) in enumerate(job.result.rounds):
                lines.append(f"| {job.corner.name} | {job.cell.name} | {number} | {data} | {clock} | {checked} | "
                             f"{missed} | {count} | {cpu:.1f} |")
        missed = [(job, check) for job in flops for check in job.result.checks if check.missed]
        if missed:
            lines += ["", "Constraint points that still miss:", "",
                      "| corner | cell | table | data slew, ps | clock slew, ps | ngspice, ps | Liberty, ps |",
                      "| --- | --- | --- | --- | --- | --- | --- |"]
            for job, check in missed:
                lines.append(f"| {job.corner.name} | {job.cell.name} | {check.table} | {check.data_slew * 1e12:.1f} | "
                             f"{check.clock_slew * 1e12:.1f} | {check.simulated * 1e12:.2f} | "
                             f"{check.interpolated * 1e12:.2f} |")
        lines += ["", "Each entry is the passing end of its last bracket, rounded up to 0.1 ps.", "",
                  "| corner | cell | entry | runs | bracket, ps |", "| --- | --- | --- | --- | --- |"]
        for job in flops:
            for table in job.result.constraints:
                for (edge_word, row, column), (count, width) in sorted(table.runs.items()):
                    lines.append(f"| {job.corner.name} | {job.cell.name} | {table.kind} D {edge_word}, data slew "
                                 f"{table.data_slews[row] * 1e12:.1f} ps, clock slew "
                                 f"{table.clock_slews[column] * 1e12:.1f} ps | {count} | {width * 1e12:.1f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"char: {sum(r[2] for r in rows)} runs, {sum(r[3] for r in rows):.1f} s CPU, {wall:.1f} s wall "
          f"(report in {path})", flush=True)
