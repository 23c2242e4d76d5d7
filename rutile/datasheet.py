"""Datasheet writer"""

from __future__ import annotations

import hashlib
import math
import tomllib
from pathlib import Path

import numpy as np

from rutile.cells import Cell
from rutile.char.logic import Function, LogicError, states
from rutile.lef import macro_size
from rutile.libread import REFERENCE_LOAD_PF, REFERENCE_SLEW_NS, LibertyError, read_library

KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"

# the drive table's middle load: the kit index's middle one, times the drive
DRIVE_MIDDLE_PF = 0.0648


def kit_widths(pdk_root: Path, names: list[str]) -> dict:
    """Widths in um of kit cells, from the kit's LEF."""
    path = pdk_root / KIT_LEF
    if not path.is_file():
        raise LibertyError(f"missing kit LEF {path}")
    text = path.read_text()
    widths = {}
    for name in set(names):
        size = macro_size(text, name)
        if size is None:
            raise LibertyError(f"{path}: no cell {name}")
        widths[name] = size[0]
    return widths


def _ff(value_pf: float) -> str:
    return f"{value_pf * 1000:.2f}"


def _ps(value_ns: float) -> str:
    return f"{value_ns * 1000:.1f}"


KINDS = {"combinational": "", "three_state_enable": "enable, rise Z to 1, fall Z to 0",
         "three_state_disable": "disable, rise 0 to Z, fall 1 to Z"}

# relative difference allowed between cell_leakage_power and the mean of its states, both written to 6 digits
LEAKAGE_ROUNDING = 1e-4


def slope(loads: list, delays) -> float:
    """Least-squares slope of delay (ns) on load (pF), in kohm."""
    return float(np.polyfit(loads, delays, 1)[0])


def _reach(views: list) -> tuple[float, float, int]:
    """The largest slew (ns) and load (pF) that every timing table of the page reaches, and the drive."""
    found = set()
    for library, view in views:
        for pin in view.outputs:
            for arc in pin.timings:
                for table in arc.delays.values():
                    found.add((table.index_1[-1], table.index_2[-1], arc.drive()))
    if not found:
        raise LibertyError(f"{views[0][0].path}: {views[0][1].name} has no timing arc")
    if len(found) != 1:
        raise LibertyError(f"{views[0][0].path}: the timing tables of {views[0][1].name} end at other slews or "
                           "loads, or start at other loads, from arc to arc or corner to corner")
    return found.pop()


def _limit(library, pin, name: str) -> str:
    """A pin's max_capacitance (fF) or max_transition (ps), or the library's default."""
    value = getattr(pin, name)
    if value is not None:
        return _ff(value) if name == "max_capacitance" else _ps(value)
    if name == "max_transition" and library.default_max_transition is not None:
        return f"{_ps(library.default_max_transition)} (default)"
    raise LibertyError(f"{library.path}: pin {pin.name} has no {name}" +
                       (" and the library no default_max_transition" if name == "max_transition" else ""))


def render(cell: Cell, libraries: list[Path], root: Path, pdk_root: Path, row_height_um: float,
           site_um: float, studies: dict | None = None) -> str:
    """The page, from the committed Liberty files of every corner and the studies' figures.

    studies may hold "filter" (corner name to the filter bench's figures) and
    "keeper" (the keeper check's margins and its corner's name).
    """
    studies = studies or {}
    read = [read_library(path) for path in libraries]
    views = []
    for library in read:
        if cell.name not in library.cells:
            raise LibertyError(f"{library.path}: no cell {cell.name}")
        views.append((library, library.cells[cell.name]))
    first = views[0][1]
    inputs = [p.name for p in first.inputs]
    outputs = [p.name for p in first.outputs]
    sources = " and ".join(str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
                           for path in libraries)
    corners = [f"{library.name.removeprefix('rutile_')}" for library, _ in views]

    lines = [f"# {cell.name}", "",
             f"{cell.name} is a {cell.description}, with the row height, site and rails of sg13g2_stdcell. "
             f"The capacitance, timing, drive, limit and leakage figures on this page are read from {sources}, which "
             f"`rutile char {cell.name} --corner typ,slow` wrote from ngspice runs on the netlist that "
             f"`signoff extract` draws from the layout. `rutile datasheet {cell.name}` wrote this page from them"
             + (", and ran the studies whose figures close the page." if studies else "."), ""]

    # function
    lines += ["## Function", ""]
    for output in outputs:
        pin = first.pins[output]
        lines.append(f"{output} = {pin.function}" + (f", and {output} floats while {pin.three_state}"
                                                      if pin.three_state else ""))
    lines += ["", "| " + " | ".join(inputs + outputs) + " |", "|" + " --- |" * (len(inputs) + len(outputs))]
    for state in states(inputs):
        values = [str(state[p]) for p in inputs]
        values += ["Z" if o in cell.three_state and cell.three_state[o](state) else str(cell.functions[o](state))
                   for o in outputs]
        lines.append("| " + " | ".join(values) + " |")

    # ports
    lines += ["", "## Ports", "",
              "| port | direction | " + " | ".join(f"capacitance at {c} (fF)" for c in corners) + " |",
              "| --- | --- |" + " --- |" * len(corners)]
    for name in inputs:
        caps = [_ff(view.pins[name].capacitance) for _, view in views]
        lines.append(f"| {name} | input | " + " | ".join(caps) + " |")
    for name in outputs:
        caps = [_ff(view.pins[name].capacitance) if view.pins[name].capacitance is not None else ""
                for _, view in views]
        kind = "three-state output, capacitance with the driver off" if first.pins[name].three_state else "output"
        lines.append(f"| {name} | {kind} | " + " | ".join(caps) + " |")
    lines += ["| VDD | supply | " + " | ".join("" for _ in corners) + " |",
              "| VSS | ground | " + " | ".join("" for _ in corners) + " |"]

    # area against the kit
    width = first.area / row_height_um
    lines += ["", "## Area", "",
              "Each kit netlist gives the same function from the kit's cells, placed side by side in one row.", "",
              "| layout | sites | width (um) | area (um2) |", "| --- | --- | --- | --- |",
              f"| {cell.name} | {round(width / site_um)} | {width:.2f} | {first.area:.2f} |"]
    totals = []
    for kit in cell.kit:
        widths = kit_widths(pdk_root, kit.cells)
        total = sum(widths[name] for name in kit.cells)
        totals.append(total)
        lines.append(f"| {kit.netlist}: {', '.join(kit.cells)} | {round(total / site_um)} | {total:.2f} | "
                     f"{total * row_height_um:.2f} |")
    if totals:
        lines += ["", f"{cell.name} takes {width / min(totals):.0%} of the width of the narrowest kit netlist listed."]

    # timing
    last_slew, last_load, drive = _reach(views)
    slew, load = REFERENCE_SLEW_NS, REFERENCE_LOAD_PF * drive
    lines += ["", "## Timing", "",
              f"Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%, "
              f"with a straight input ramp of {_ps(slew)} ps (20% to 80%) and a load of {_ff(load)} fF.", "",
              "| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for corner, (_, view) in zip(corners, views):
        for name in outputs:
            for arc in view.pins[name].timings:
                cells = [arc.reference(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                kind = f" ({KINDS[arc.kind]})" if KINDS.get(arc.kind) else ""
                lines.append(f"| {corner} | {arc.pin} to {name}{kind} | " + " | ".join(_ps(v) for v in cells) + " |")
    if any(arc.kind == "three_state_disable" for pin in first.outputs for arc in pin.timings):
        lines += ["", "A disable arc is timed while a source holds the output 10% of the supply off its driven "
                  "rail. Its delay runs to the fall of the driver's current to 20% of its steady value, and its "
                  "transition is that current's fall from 80% to 20%."]

    # drive
    first_table = next(arc for pin in first.outputs for arc in pin.timings).table("cell_rise")
    picked = [first_table.index_2[0], DRIVE_MIDDLE_PF * drive, first_table.index_2[-1]]
    lines += ["", "## Drive", "",
              f"The drive of an output is given by its delay at three loads of the timing tables, with the same "
              f"{_ps(slew)} ps input ramp, and by the slope of delay with load. The slope is a least-squares straight "
              "line through the delays at every load of the table at that ramp. It is given in kohm, "
              "which is also ps per fF.", "",
              "| corner | arc | edge | " + " | ".join(f"delay at {_ff(value)} fF (ps)" for value in picked)
              + " | slope (kohm) |", "| --- | --- | --- |" + " --- |" * (len(picked) + 1)]
    for corner, (_, view) in zip(corners, views):
        for name in outputs:
            for arc in view.pins[name].timings:
                if arc.kind == "three_state_disable":
                    continue
                for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
                    table = arc.table(kind)
                    row = [table.at(slew, value) for value in table.index_2]
                    if arc.kind == "three_state_enable":
                        edge += ", Z to 1" if edge == "rise" else ", Z to 0"
                    lines.append(f"| {corner} | {arc.pin} to {name} | {edge} | "
                                 + " | ".join(_ps(table.at(slew, value)) for value in picked)
                                 + f" | {slope(table.index_2, row):.2f} |")
    if any(arc.kind == "three_state_disable" for pin in first.outputs for arc in pin.timings):
        lines += ["", "The disable arcs are left out because their delay does not depend on the load."]

    # limits
    lines += ["", "## Limits", "",
              "These are the limits that Liberty gives: the largest load on an output (max_capacitance) and the "
              "slowest transition at a pin (max_transition). A pin without a max_transition of its own takes the "
              "library's default_max_transition, marked default. The timing tables run to a load of "
              f"{_ff(last_load)} fF and an input ramp of {_ps(last_slew)} ps.", "",
              "| pin | limit | " + " | ".join(corners) + " |", "| --- | --- |" + " --- |" * len(corners)]
    for name in outputs:
        lines.append(f"| {name} | max_capacitance (fF) | "
                     + " | ".join(_limit(library, view.pins[name], "max_capacitance") for library, view in views)
                     + " |")
    for name in outputs + inputs:
        lines.append(f"| {name} | max_transition (ps) | "
                     + " | ".join(_limit(library, view.pins[name], "max_transition") for library, view in views)
                     + " |")

    # leakage
    for library, view in views:
        if not view.leakage_states:
            raise LibertyError(f"{library.path}: {view.name} has no leakage_power by input state")
        if set(view.leakage_states) != set(first.leakage_states):
            raise LibertyError(f"{library.path}: {view.name} gives leakage in other input states than "
                               f"{views[0][0].path.name}")
        mean = float(np.mean(list(view.leakage_states.values())))
        if abs(view.leakage - mean) > LEAKAGE_ROUNDING * abs(mean):
            raise LibertyError(f"{library.path}: {view.name} cell_leakage_power {view.leakage:g} pW is not the "
                               f"mean of its states, {mean:g} pW")
    lines += ["", "## Leakage", "",
              "The cell's leakage is its cell_leakage_power in Liberty. It is the mean over every input state of "
              "the power that every source gives at the operating point, the input sources included.", "",
              "| corner | leakage (pW) |", "| --- | --- |"]
    lines += [f"| {corner} | {view.leakage:.1f} |" for corner, (_, view) in zip(corners, views)]
    lines += ["", "Each input state gives the following, in pW.", "",
              "| state | " + " | ".join(corners) + " |",
              "| --- |" + " --- |" * len(corners)]
    for when in first.leakage_states:
        lines.append(f"| {when} | " + " | ".join(f"{view.leakage_states[when]:.1f}" for _, view in views) + " |")

    if "kit" in studies:
        lines += _kit(cell, *studies["kit"])
    if "filter" in studies:
        lines += _filter(cell, studies["filter"])
    if "keeper" in studies:
        lines += _keeper(*studies["keeper"])
    return "\n".join(lines) + "\n"


def _kit(cell: Cell, kit, figures: dict) -> list[str]:
    from rutile.studies.kit import LOAD, SLEW
    lines = ["", "## Against the kit netlist", "",
             f"`rutile datasheet {cell.name}` runs {cell.name} and the kit netlist {kit.netlist} side by side in "
             "one ngspice run a corner, on the netlists of `signoff extract`. Both see the same inputs, with "
             f"{_ps(SLEW * 1e9)} ps edges between 20% and 80%, and drive {_ff(LOAD * 1e12)} fF. Each input switches "
             "up and down in every state of the other inputs in which it moves the output. An output cycle is "
             "one rise and one fall, and its energy includes the load's. The last column is the power drawn from "
             "VDD alone, the mean over every input state, so that both netlists are measured alike. It is not the "
             "cell's leakage given above, which also counts the power that the input sources give.", "",
             "| corner | netlist | worst delay (ps) | mean delay (ps) | energy an output cycle (fJ) "
             "| power from VDD at rest (pW) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner, sides in figures.items():
        for name, side in ((cell.name, sides["rutile"]), ("kit netlist", sides["kit"])):
            lines.append(f"| {corner} | {name} | {side.worst_delay * 1e12:.1f} | {side.mean_delay * 1e12:.1f} | "
                         f"{side.energy * 1e15:.2f} | {side.leakage * 1e12:.1f} |")
    return lines


def _filter(cell: Cell, figures: dict) -> list[str]:
    from rutile.studies.filter import LOAD, SLEW
    lines = ["", "## Filtering", "",
             f"The filter bench of sign-off pulses A up from 0 (high) and down from 1 (low), with edges of "
             f"{_ps(SLEW * 1e9)} ps between 20% and 80% and a load of {_ff(LOAD * 1e12)} fF on Y. A pulse is "
             "suppressed when Y stays within 10% of its rail, and passed when Y reaches within 10% of the other "
             "rail. Widths are taken between the 50% points of the pulse. The figures below come from the same "
             f"bench, run by `rutile datasheet {cell.name}` on the netlist of `signoff extract`.", "",
             "| corner | widest suppressed, high (ps) | widest suppressed, low (ps) | narrowest passed, high (ps) "
             "| narrowest passed, low (ps) |", "| --- | --- | --- | --- | --- |"]
    for corner, found in figures.items():
        widths = {(s.polarity, s.kind): s.width for s in found.searches}
        lines.append(f"| {corner} | " + " | ".join(f"{widths[(p, k)] * 1e12:.1f}" for k in ("suppressed", "passed")
                                                    for p in ("high", "low")) + " |")
    lines += ["", "Y follows a pulse only when it is wider than the passed width. Between the two widths Y "
              "moves part of the way, and a heavier load on Y widens that band."]
    return lines


def _keeper(margins, corner: str) -> list[str]:
    return ["", "## Keeper", "",
            f"The keeper check runs at {corner} on the netlist of `signoff extract`, flattened so that inner "
            "nodes can be held. The output inverter switches when the guard node g crosses "
            f"{margins.threshold * 1000:.0f} mV.", "",
            "| case | g (mV) | margin (mV) |", "| --- | --- | --- |",
            f"| guard gate pulls g low, keeper input held low | {margins.overdrive_low * 1000:.1f} | "
            f"{(margins.threshold - margins.overdrive_low) * 1000:.0f} below the switching point |",
            f"| guard gate pulls g high, keeper input held high | {margins.overdrive_high * 1000:.1f} | "
            f"{(margins.overdrive_high - margins.threshold) * 1000:.0f} above the switching point |",
            f"| guard gate off, keeper holds g high | {margins.hold_high * 1000:.1f} | "
            f"{(margins.vdd - margins.hold_high) * 1000:.2f} from VDD |",
            f"| guard gate off, keeper holds g low | {margins.hold_low * 1000:.2f} | "
            f"{margins.hold_low * 1000:.2f} from VSS |"]


def studies_for(cell: Cell, root: Path, pdk_root: Path, corners: list) -> dict:
    """Run the comparison with a simulated kit netlist, and a filter's bench and keeper check."""
    from rutile.char.characterise import extract
    from rutile.schem import subckt_ports

    simulated = [kit for kit in cell.kit if kit.instances]
    if not cell.nodes and not simulated:
        return {}
    netlist = root / "build" / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        raise LibertyError(f"missing {netlist} (run 'rutile char {cell.name}' first)")
    ports = subckt_ports(netlist.read_text(), cell.name)
    found = {}

    # the kit netlist beside the cell, one run a corner
    if simulated:
        from rutile.studies.kit import compare
        kit = simulated[0]
        kit_netlists = extract(root, sorted(set(kit.cells)), kit=True)
        found["kit"] = (kit, {corner.name: compare(cell, ports, netlist, kit_netlists, kit.instances, corner,
                                                   root / "build" / "datasheet" / cell.name / corner.name / "kit",
                                                   pdk_root)
                              for corner in corners})
    if not cell.nodes:
        return found

    from rutile.char.decks import OPTIONS, models
    from rutile.studies import filter as bench
    from rutile.studies.keeper import Nodes, check

    found["filter"] = {}
    for corner in corners:
        lines = [*models(corner, pdk_root), OPTIONS]
        folder = root / "build" / "datasheet" / cell.name / corner.name
        found["filter"][corner.name] = bench.run(cell.name, ports, "\n".join(lines), netlist, corner.vdd,
                                                 folder / "filter", pdk_root, guard=cell.nodes["guard"])
    slow = [corner for corner in corners if corner.process == "ss"]
    if len(slow) != 1:
        raise LibertyError("the keeper check needs exactly one slow (ss) corner")
    margins = check(cell.name, netlist, slow[0], Nodes(**cell.nodes), root / "build" / "datasheet" / cell.name /
                    "keeper", pdk_root)
    found["keeper"] = (margins, slow[0].name)
    return found


def pages(names: list[str], root: Path, pdk_root: Path) -> dict:
    """Every named cell's page, from the committed Liberty and fresh study runs."""
    from rutile.cells import cell as read_cell
    from rutile.char.decks import corners as read_corners
    from rutile.tech import load

    tech = load()
    corners = read_corners(root / "signoff" / "rutile.limits.toml")
    libraries = [root / "lib" / f"rutile_{corner.name}.lib" for corner in corners]
    kit_libraries = [pdk_root / KIT_LIBERTY / f"sg13g2_stdcell_{corner.name}.lib" for corner in corners]
    written = {}
    for name in names:
        cell = read_cell(root / "cells.toml", name)
        if cell.sequential:
            written[name] = render_flop(cell, libraries, kit_libraries, root, pdk_root, tech, *flop_paths(root, name))
            continue
        written[name] = render(cell, libraries, root, pdk_root, tech.row.height / 1000, tech.row.site / 1000,
                               studies_for(cell, root, pdk_root, corners))
    return written


# flip-flop page

# what a triple-redundant flop is set against: the kit flop that the benches
# compare with, and three of the kit's smallest flop with the voter
KIT_PLAIN_FLOP = "sg13g2_dfrbpq_1"
VOTER = "rut_maj3_1"
COPIES = 3
COUNT_WORDS = {1: "one", 2: "two", 3: "three"}

SLEW_VARIABLES = {"input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition"}
LOAD_VARIABLE = "total_output_net_capacitance"
CONSTRAINTS = ("rise_constraint", "fall_constraint")

# relative difference allowed between a ratio in a run file and the ratio of its figures
RATIO_ROUNDING = 1e-3


def larger(first: float, second: float) -> float:
    """Setup and hold are each the larger of D rising and D falling."""
    return max(first, second)


def worst_state(energies: dict) -> tuple:
    """The held state of the larger clock energy, as (level, energy); the lower level on a tie."""
    if not energies:
        raise LibertyError("no held state to pick from")
    level = min(energies, key=lambda key: (-energies[key], key))
    return level, energies[level]


def least_strike(strikes: list):
    """The strike of the smallest critical charge; the first listed on a tie."""
    if not strikes:
        raise LibertyError("no critical charge to pick from")
    return min(strikes, key=lambda strike: strike.flipped)


def ratio(rutile: float, kit: float) -> str:
    """rutile over kit, or nothing where either figure is zero or below."""
    return f"{rutile / kit:.2f}" if rutile > 0 and kit > 0 else ""


def shown(path: Path, root: Path) -> str:
    path = Path(path)
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def lookup(table, slew: float, load: float) -> float:
    """A table's value at the page's ramp and load, linear between its entries."""
    point = {}
    for name in table.variables:
        if name in SLEW_VARIABLES:
            point[name] = slew
        elif name == LOAD_VARIABLE:
            point[name] = load
        else:
            raise LibertyError(f"{table.where}: {table.name} varies with {name}, which the page does not set")
    return table.lookup(**point)


def held_energies(view, clock: str, data: str, output: str, slew: float, load: float) -> dict:
    """Clock energy (pJ), rise plus fall, of each state in which D equals Q and no clear or preset acts.

    Returns {level of D and Q: energy}. A state comes from the `when` of an internal_power group
    of the clock pin; a group without a `when` or with a related pin is not a held state.
    """
    ff = view.ff
    checks = []
    for text in (ff.clear, ff.preset):
        if text:
            try:
                checks.append(Function(text))
            except LogicError as error:
                raise LibertyError(f"{view.where} ff: {error}") from None
    found = {}
    for power in view.pins[clock].power:
        if power.related or not power.when:
            continue
        try:
            condition = Function(power.when)
        except LogicError as error:
            raise LibertyError(f"{view.where} pin {clock} internal_power: {error}") from None
        if data not in condition.pins or output not in condition.pins:
            continue
        names = sorted(set(condition.pins).union(*(check.pins for check in checks)))
        matching = [state for state in states(names) if condition(state)]
        if not matching or any(state[data] != state[output] or any(check(state) for check in checks)
                               for state in matching):
            continue
        levels = {state[data] for state in matching}
        if len(levels) != 1:
            continue
        level = levels.pop()
        if level in found:
            raise LibertyError(f"{view.where} pin {clock} gives internal_power twice with {data} held at {level}")
        if power.rise is None or power.fall is None:
            raise LibertyError(f"{view.where} pin {clock} internal_power when {power.when} lacks "
                               f"{'rise_power' if power.rise is None else 'fall_power'}")
        found[level] = lookup(power.rise, slew, load) + lookup(power.fall, slew, load)
    missing = [level for level in (0, 1) if level not in found]
    if missing:
        raise LibertyError(f"{view.where} pin {clock} has no internal_power with {data} and {output} held at "
                           + " or ".join(str(level) for level in missing))
    return found


class FlopFigures:
    """One flop's figures at one corner, in Liberty units (ns, pF, pJ, pW)."""

    def __init__(self, view, slew: float, load: float):
        ff = view.ff
        if ff is None:
            raise LibertyError(f"{view.where} has no ff group")
        self.clock, self.data = ff.clocked_on, ff.next_state
        for name in (self.clock, self.data):
            if name not in view.pins or view.pins[name].direction != "input":
                raise LibertyError(f"{view.where} ff names {name!r}, which is not an input pin (only a rising "
                                   "clock and a plain data pin are read)")
        outputs = [pin.name for pin in view.outputs if pin.function == ff.state]
        if len(outputs) != 1:
            raise LibertyError(f"{view.where} has {len(outputs)} outputs of the state {ff.state}, not one")
        self.output = outputs[0]

        # clock to Q
        arc = view.timing(self.output, "rising_edge", self.clock)
        self.rise = lookup(arc.table("cell_rise"), slew, load)
        self.fall = lookup(arc.table("cell_fall"), slew, load)

        # setup and hold of D
        self.setup = larger(*(lookup(view.timing(self.data, "setup_rising", self.clock).table(name), slew, load)
                              for name in CONSTRAINTS))
        self.hold = larger(*(lookup(view.timing(self.data, "hold_rising", self.clock).table(name), slew, load)
                             for name in CONSTRAINTS))

        # pin load, clock energy and leakage
        self.capacitance = {}
        for name in (self.clock, self.data):
            if view.pins[name].capacitance is None:
                raise LibertyError(f"{view.where} pin {name} has no capacitance")
            self.capacitance[name] = view.pins[name].capacitance
        self.energy_state, self.energy = worst_state(held_energies(view, self.clock, self.data, self.output,
                                                                   slew, load))
        self.leakage = view.leakage


def flop_widths(root: Path, pdk_root: Path, names: list[str]) -> dict:
    """Widths in um, from the kit's LEF for kit cells and the committed lef/ for rutile cells."""
    kit = [name for name in names if name.startswith("sg13g2_")]
    widths = kit_widths(pdk_root, kit) if kit else {}
    for name in set(names) - set(kit):
        path = root / "lef" / f"{name}.lef"
        if not path.is_file():
            raise LibertyError(f"missing LEF {path}")
        size = macro_size(path.read_text(), name)
        if size is None:
            raise LibertyError(f"{path}: no SIZE for {name}")
        widths[name] = size[0]
    return widths


def _table(path: Path, what: str) -> dict:
    if not path.is_file():
        raise LibertyError(f"missing {what} {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: garbled TOML: {error}") from None


def _field(data: dict, key: str, kind, where: str):
    value = data.get(key)
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise LibertyError(f"{where}: " + (f"no {key}" if value is None else f"garbled {key} {value!r}"))
    if kind is float and not math.isfinite(value):
        raise LibertyError(f"{where}: {key} is {value}")
    return value


class Strike:
    def __init__(self, entry: dict, where: str, ceiling: float):
        if not isinstance(entry, dict):
            raise LibertyError(f"{where}: a [[search]] must be a table")
        self.copy = _field(entry, "copy", str, where)
        self.node = _field(entry, "node", str, where)
        self.value = _field(entry, "value", int, where)
        self.held = _field(entry, "held_fc", float, where)
        self.flipped = _field(entry, "flipped_fc", float, where)
        if self.value not in (0, 1):
            raise LibertyError(f"{where}: {self.node} holds {self.value}, not 0 or 1")
        if not 0 <= self.held < self.flipped <= ceiling:
            raise LibertyError(f"{where}: {self.copy or 'the copy'} {self.node} holding {self.value} held "
                               f"{self.held:g} fC and flipped at {self.flipped:g} fC, which is no bracket inside "
                               f"0 to {ceiling:g} fC")


def read_qcrit(path: Path) -> dict:
    """The brackets that tools/qcrit_node.py --table wrote, every copy with the same nodes at 0 and 1."""
    data = _table(path, "critical charge file")
    where = str(path)
    found = {key: _field(data, key, str, where) for key in ("command", "netlist", "netlist_sha256", "corner")}
    found.update({key: _field(data, key, float, where) for key in ("ceiling_fc", "tau_rise_ps", "tau_fall_ps",
                                                                   "cpu_s")})
    found["runs"] = _field(data, "runs", int, where)
    searches = data.get("search")
    if not isinstance(searches, list) or not searches:
        raise LibertyError(f"{where}: no [[search]]")
    strikes = [Strike(entry, f"{where} search {n + 1}", found["ceiling_fc"]) for n, entry in enumerate(searches)]

    # every copy searched alike
    keys = [(s.copy, s.node, s.value) for s in strikes]
    if len(set(keys)) != len(keys):
        raise LibertyError(f"{where}: a node is searched twice")
    copies = list(dict.fromkeys(s.copy for s in strikes))
    nodes = sorted({s.node for s in strikes})
    wanted = {(copy, node, value) for copy in copies for node in nodes for value in (0, 1)}
    if set(keys) != wanted:
        missing = sorted(wanted - set(keys))[0]
        raise LibertyError(f"{where}: no search of {missing[0] or 'the copy'} {missing[1]} holding {missing[2]}")
    found["strikes"] = strikes
    return found


def read_toggle(path: Path, cell: str, kit: str, corners: list[str]) -> dict:
    """The toggle bench's figures that `rutile datasheet --toggle` wrote, one block a corner."""
    data = _table(path, "toggle file")
    where = str(path)
    found = {key: _field(data, key, str, where) for key in ("command", "netlist", "netlist_sha256", "kit_flop",
                                                            "kit_inverter")}
    found.update({key: _field(data, key, float, where) for key in ("slew_ps", "load_ff", "rail_share")})
    found["cycles"] = _field(data, "cycles", int, where)
    if found["kit_flop"] != kit:
        raise LibertyError(f"{where}: the bench ran beside {found['kit_flop']}, not {kit}")
    blocks = data.get("corner")
    if not isinstance(blocks, list):
        raise LibertyError(f"{where}: no [[corner]]")
    rows = {}
    for n, block in enumerate(blocks):
        here = f"{where} corner {n + 1}"
        if not isinstance(block, dict):
            raise LibertyError(f"{here}: a [[corner]] must be a table")
        name = _field(block, "name", str, here)
        row = {key: _field(block, figure, float, f"{where} {name}")
               for key, figure in (("rutile_mhz", f"{cell}_mhz"), ("kit_mhz", f"{kit}_mhz"),
                                   ("rutile_ratio", f"{cell}_ratio"))}
        row["runs"] = _field(block, "runs", int, f"{where} {name}")
        row["cpu_s"] = _field(block, "cpu_s", float, f"{where} {name}")
        if row["rutile_mhz"] <= 0 or row["kit_mhz"] <= 0:
            raise LibertyError(f"{where} {name}: a toggle rate of zero or below")
        if abs(row["rutile_ratio"] - row["rutile_mhz"] / row["kit_mhz"]) > RATIO_ROUNDING * row["rutile_ratio"]:
            raise LibertyError(f"{where} {name}: ratio {row['rutile_ratio']:g} is not {row['rutile_mhz']:g} MHz "
                               f"over {row['kit_mhz']:g} MHz")
        if name in rows:
            raise LibertyError(f"{where}: corner {name} appears twice")
        rows[name] = row
    if sorted(rows) != sorted(corners):
        raise LibertyError(f"{where} gives corners {', '.join(rows) or 'none'}, and the page needs "
                           f"{', '.join(corners)}")
    found["corners"] = rows
    return found


def flop_paths(root: Path, name: str) -> tuple[Path, Path]:
    """The committed toggle and critical charge files of a flop's page."""
    folder = root / "doc" / "datasheets"
    return folder / f"{name}.toggle.toml", folder / f"{name}.qcrit.toml"


def render_flop(cell: Cell, libraries: list[Path], kit_libraries: list[Path], root: Path, pdk_root: Path, tech,
                toggle_path: Path, qcrit_path: Path) -> str:
    """A flip-flop's page, from the Liberty of every corner, the kit's Liberty of the same corners, the LEF
    views and the committed toggle and critical charge files."""
    from rutile.studies.flop import KIT_FLOP

    row_height, site = tech.row.height / 1000, tech.row.site / 1000
    if len(kit_libraries) != len(libraries):
        raise LibertyError("the page needs one kit Liberty for each corner")

    # rutile and kit groups of each corner
    views = []
    for path, kit_path in zip(libraries, kit_libraries):
        library = read_library(path, [cell.name])
        kit = read_library(kit_path, [KIT_FLOP])
        if (library.voltage, library.temperature) != (kit.voltage, kit.temperature):
            raise LibertyError(f"{path} is at {library.voltage:g} V and {library.temperature:g} C, and "
                               f"{kit_path} at {kit.voltage:g} V and {kit.temperature:g} C")
        views.append((library, library.cells[cell.name], kit.cells[KIT_FLOP]))
    corners = [library.name.removeprefix("rutile_") for library, _, _ in views]
    first = views[0][1]

    # the page's ramp and load, 96.6 ps and 23.4 fF times the drive
    points = set()
    for _, view, _ in views:
        if view.ff is None:
            raise LibertyError(f"{view.where} has no ff group")
        outputs = [pin.name for pin in view.outputs if pin.function == view.ff.state]
        if len(outputs) != 1:
            raise LibertyError(f"{view.where} has {len(outputs)} outputs of the state {view.ff.state}, not one")
        arc = view.timing(outputs[0], "rising_edge", view.ff.clocked_on)
        points.add(arc.drive())
    if len(points) != 1:
        raise LibertyError(f"the corners' clock-to-Q tables of {cell.name} start at other loads")
    slew, load = REFERENCE_SLEW_NS, REFERENCE_LOAD_PF * points.pop()

    figures = [(FlopFigures(view, slew, load), FlopFigures(kit, slew, load)) for _, view, kit in views]
    rutile = figures[0][0]
    if {"clocked_on": rutile.clock, "next_state": rutile.data} != cell.ff:
        raise LibertyError(f"{views[0][0].path}: {cell.name} is clocked on {rutile.clock} with next state "
                           f"{rutile.data}, and the cell table gives {cell.ff}")

    # files of the runs that the page does not repeat
    toggle = read_toggle(toggle_path, cell.name, KIT_FLOP, corners)
    if abs(toggle["slew_ps"] - _ps_value(slew)) > 0.05 or abs(toggle["load_ff"] - load * 1000) > 0.005:
        raise LibertyError(f"{toggle_path}: the toggle bench ran at {toggle['slew_ps']:g} ps and "
                           f"{toggle['load_ff']:g} fF, and the page reads Liberty at {_ps(slew)} ps and "
                           f"{_ff(load)} fF")
    qcrit = read_qcrit(qcrit_path)

    sources = " and ".join(shown(path, root) for path in libraries)
    kit_sources = " and ".join(shown(path, pdk_root) for path in kit_libraries)
    lines = [f"# {cell.name}", "",
             f"{cell.name} is a {cell.description}, with the row height, site and rails of sg13g2_stdcell. "
             f"Its capacitance, timing, energy and leakage figures are read from {sources}, which "
             f"`rutile char {cell.name} --corner typ,slow` wrote from ngspice runs on the netlist that "
             f"`signoff extract` draws from the layout. Those of {KIT_FLOP} are read from the kit's Liberty of the "
             f"same corners, {kit_sources} under $PDK_ROOT. `rutile datasheet {cell.name}` wrote this page from "
             "them and from the files named in each section, and runs no simulation itself.", ""]

    # function
    clock, data, output = rutile.clock, rutile.data, rutile.output
    lines += ["## Function", "",
              f"{output} takes the level that {data} has at the rising edge of {clock}, and keeps it until the next "
              "rising edge. The cell has no reset.", "",
              f"| {clock} | {data} | {output} after |", "| --- | --- | --- |",
              "| rising edge | 0 | 0 |", "| rising edge | 1 | 1 |",
              f"| 0, 1 or falling edge | any | unchanged |"]

    # ports
    roles = {clock: ("input", "clock"), data: ("input", f"data, sampled at the rising edge of {clock}"),
             output: ("output", f"the vote of the {COUNT_WORDS[COPIES]} copies")}
    lines += ["", "## Ports", "", "| port | direction | function |", "| --- | --- | --- |"]
    for pin in first.pins.values():
        if pin.name not in roles:
            raise LibertyError(f"{first.where} pin {pin.name} is not the clock, data or output of its ff group")
        lines.append(f"| {pin.name} | {roles[pin.name][0]} | {roles[pin.name][1]} |")
    lines += ["| VDD | supply | |", "| VSS | ground | |"]

    # area against the kit
    plain = [KIT_PLAIN_FLOP] * COPIES + [VOTER]
    widths = flop_widths(root, pdk_root, [cell.name, KIT_FLOP, *plain])
    width = widths[cell.name]
    layouts = [(f"{COUNT_WORDS[COPIES]} {KIT_PLAIN_FLOP} and one {VOTER}, side by side",
                sum(widths[n] for n in plain)),
               (f"one {KIT_FLOP}", widths[KIT_FLOP])]
    lines += ["", "## Area", "",
              f"The widths are those of lef/{cell.name}.lef and lef/{VOTER}.lef, and of the kit's LEF "
              f"for the kit cells. Every layout is one row high ({row_height:.2f} um). Both kit flops also have a "
              f"reset, which {cell.name} lacks, and {KIT_FLOP} also has Q_N.", "",
              f"| layout | sites | width (um) | area (um2) | {cell.name} over it |", "| --- | --- | --- | --- | --- |",
              f"| {cell.name} | {round(width / site)} | {width:.2f} | {width * row_height:.2f} | |"]
    for label, total in layouts:
        lines.append(f"| {label} | {round(total / site)} | {total:.2f} | {total * row_height:.2f} | "
                     f"{width / total:.2f} |")

    # timing, load, energy and leakage against the kit flop
    lines += ["", f"## Against {KIT_FLOP}", "",
              f"Every figure but the toggle rate is read from Liberty with a straight ramp of {_ps(slew)} ps "
              f"(20% to 80%) on {clock} and {data} and a load of {_ff(load)} fF on {output}, linear between "
              f"the entries of each table. A ratio is {cell.name}'s figure over {KIT_FLOP}'s, and it is left out "
              "where either figure is zero or below.", "",
              f"| corner | figure | {cell.name} | {KIT_FLOP} | ratio |", "| --- | --- | --- | --- | --- |"]
    for corner, (mine, theirs) in zip(corners, figures):
        rate = toggle["corners"][corner]
        rows = [(f"clock to {output} rising (ps)", _ps_value(mine.rise), _ps_value(theirs.rise), ".1f"),
                (f"clock to {output} falling (ps)", _ps_value(mine.fall), _ps_value(theirs.fall), ".1f"),
                ("setup (ps)", _ps_value(mine.setup), _ps_value(theirs.setup), ".1f"),
                ("hold (ps)", _ps_value(mine.hold), _ps_value(theirs.hold), ".1f"),
                ("toggle rate (MHz)", rate["rutile_mhz"], rate["kit_mhz"], ".0f"),
                (f"{clock} capacitance (fF)", mine.capacitance[clock] * 1000, theirs.capacitance[theirs.clock] * 1000,
                 ".2f"),
                (f"{data} capacitance (fF)", mine.capacitance[data] * 1000, theirs.capacitance[theirs.data] * 1000,
                 ".2f"),
                ("leakage (pW)", mine.leakage, theirs.leakage, ".1f")]
        for label, value, kit_value, style in rows:
            shown_ratio = f"{rate['rutile_ratio']:.2f}" if label.startswith("toggle") else ratio(value, kit_value)
            lines.append(f"| {corner} | {label} | {value:{style}} | {kit_value:{style}} | {shown_ratio} |")
            if label.startswith(f"{data} capacitance"):
                lines.append(f"| {corner} | energy a clock cycle (fJ) | {mine.energy * 1000:.2f} at {data} = "
                             f"{mine.energy_state} | {theirs.energy * 1000:.2f} at {data} = {theirs.energy_state} | "
                             f"{ratio(mine.energy, theirs.energy)} |")
    runs = ", ".join(f"{row['runs']} runs and {row['cpu_s']:.0f} CPU-s at {name}"
                     for name, row in toggle["corners"].items())
    lines += ["",
              f"Clock to {output} runs from {clock} at 50% to {output} at 50%. Setup and hold are each the larger "
              f"of {data} rising and {data} falling.",
              "",
              f"The energy of a clock cycle is the internal energy of {clock} in Liberty, rise plus fall, in the "
              f"states in which {data} equals {output} and no reset acts, so {output} stays put. Of the two such "
              f"states, {data} and {output} at 0 and at 1, the page gives the larger and names it. The ratio "
              f"compares the two figures given. For {cell.name}, `rutile char` takes this energy from VDD over "
              f"{clock}'s rise and fall, less the static draw.",
              "",
              f"Leakage is cell_leakage_power, the mean over each flop's leakage states. Those of {KIT_FLOP} "
              "include the states with RESET_B low.",
              "",
              f"The toggle rate is the highest clock rate at which {output}, fed back to {data} through an "
              f"extracted {toggle['kit_inverter']}, swings to within {toggle['rail_share']:.0%} of each rail on "
              f"each of {toggle['cycles']} cycles, with {toggle['slew_ps']:.1f} ps clock ramps and "
              f"{toggle['load_ff']:.1f} fF on {output}. It is the rate of the shortest period that passed, and "
              f"the ratio is that of the bench. The rates are read from {shown(toggle_path, root)}, which "
              f"`{toggle['command']}` wrote from the toggle bench of `rutile toggle`, run on "
              f"{toggle['netlist']} (sha256 {toggle['netlist_sha256'][:12]}) and the extracted {KIT_FLOP} side by "
              f"side ({runs})."]
    lines += _qcrit(cell, qcrit, qcrit_path, root)
    lines += _grid(cell, tech)
    return "\n".join(lines) + "\n"


def _ps_value(value_ns: float) -> float:
    return value_ns * 1000


def _qcrit(cell: Cell, qcrit: dict, path: Path, root: Path) -> list[str]:
    strikes = qcrit["strikes"]
    copies = list(dict.fromkeys(s.copy for s in strikes))
    nodes = sorted({s.node for s in strikes})
    flipped = {(s.copy, s.node, s.value): s.flipped for s in strikes}
    least = least_strike(strikes)
    step = qcrit["ceiling_fc"] / 2 ** (qcrit["runs"] - 2)
    ties = [s for s in strikes if s.flipped == least.flipped]
    where = " and ".join(f"{s.node} of {s.copy} holding {s.value}" if s.copy else f"{s.node} holding {s.value}"
                         for s in ties)
    lines = ["", "## Critical charge", "",
             f"A particle strike is taken as a double-exponential current, with time constants of "
             f"{qcrit['tau_rise_ps']:g} ps and {qcrit['tau_fall_ps']:g} ps, from a storage node to the rail "
             f"that the node does not hold. Every copy starts from the same state with {cell.ff['clocked_on']} and "
             f"{cell.ff['next_state']} held, and only the struck copy can flip. The critical charge is the "
             f"smallest charge that flipped the node in a bisection of {qcrit['runs']} runs from 0 to "
             f"{qcrit['ceiling_fc']:g} fC, {step:.2f} fC above the largest that it held. m1 and m2 are the two "
             "nodes of a copy's master latch, and s1 and s2 those of its slave latch. A copy that flips is "
             f"outvoted at Q, and the next rising edge of {cell.ff['clocked_on']} writes it again.", "",
             f"The figures come from {shown(path, root)}, which `{qcrit['command']}` wrote from runs at "
             f"{qcrit['corner']} on the netlist {qcrit['netlist']} (sha256 {qcrit['netlist_sha256'][:12]}), "
             f"{qcrit['cpu_s']:.0f} CPU-s of ngspice in all.", "",
             "| copy | node | holding 0 (fC) | holding 1 (fC) |", "| --- | --- | --- | --- |"]
    for copy in copies:
        for node in nodes:
            lines.append(f"| {copy or 'schematic'} | {node} | {flipped[(copy, node, 0)]:.2f} | "
                         f"{flipped[(copy, node, 1)]:.2f} |")
    lines += ["", f"The least is {least.flipped:.2f} fC, at {where}."]
    return lines


def _grid(cell: Cell, tech) -> list[str]:
    reach = tech.row.m2_grid_pad / 1000
    space = tech.um("m2_space")
    if "Mn_e_w" not in tech.rules:
        raise LibertyError(f"the kit's rule table {tech.rule_file} has no Mn_e_w")
    wide = tech.rules["Mn_e_w"]
    return ["", "## Power grid", "",
            f"{cell.name} keeps its Metal2 {reach + space:.3f} um from its top and bottom edges, which is the reach "
            f"of a rail via stack's Metal2 pad into the row ({reach:.3f} um) plus the Metal2 space Mn.b "
            f"({space:.2f} um) and nothing more. It therefore assumes the following of the block's power grid:", "",
            f"- a Metal2 pad of a rail via stack reaches at most {reach:.3f} um into the row,",
            f"- that pad is under {wide:.2f} um tall, so the wider space of Mn.e never applies to it,",
            "- the rails carry no Metal2 strap.", "",
            "The ihp-sg13g2 platform of the OpenROAD flow meets all three, and `rutile stack` checks the cell "
            "against that platform's own stack (see the power grid stack guide, section Grid assumption). The "
            f"reach is m2_grid_pad of the rutile row table, and {space:.2f} um and {wide:.2f} um are Mn.b and the "
            "width above which Mn.e applies in the kit's rule table."]


def _quoted(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_toggle(names: list[str], root: Path, pdk_root: Path) -> list[Path]:
    """Run the toggle bench of each named flop at every corner and write the file that its page reads."""
    from rutile.cells import cell as read_cell
    from rutile.char.characterise import extract
    from rutile.char.decks import corners as read_corners
    from rutile.studies import flop

    cells = [read_cell(root / "cells.toml", name) for name in names]
    plain = [cell.name for cell in cells if not cell.sequential]
    if plain:
        raise LibertyError(f"{', '.join(plain)} is not a flip-flop, so it has no toggle bench")
    corners = read_corners(root / "signoff" / "rutile.limits.toml")
    netlists = extract(root, names)
    kit = extract(root, [flop.KIT_FLOP, flop.KIT_INVERTER], kit=True)

    written = []
    for name in names:
        blocks = []
        for corner in corners:
            print(f"datasheet: toggle bench of {name} at {corner.name}", flush=True)
            folder = root / "build" / "datasheet" / name / corner.name / "toggle"
            bench = flop.prepare(netlists[name], name, kit[flop.KIT_FLOP], flop.header(corner, pdk_root),
                                 corner.vdd, folder, pdk_root, kit[flop.KIT_INVERTER])
            found = flop.lines("toggle", bench)
            for key, value in found:
                print(f"datasheet: {corner.name} {flop.formatted(key, value)}", flush=True)
            blocks.append((corner, found))

        # write the file whole, once every corner has run
        path = flop_paths(root, name)[0]
        lines = [f"# Toggle rate of {name} beside {flop.KIT_FLOP}, written by `rutile datasheet --toggle {name}` "
                 "from the toggle bench. Do not edit it; run the command again.",
                 f"command = {_quoted(f'rutile datasheet --toggle {name}')}",
                 f"netlist = {_quoted(shown(netlists[name], root))}",
                 f"netlist_sha256 = {_quoted(digest(netlists[name]))}",
                 f"kit_flop = {_quoted(flop.KIT_FLOP)}",
                 f"kit_inverter = {_quoted(flop.KIT_INVERTER)}",
                 f"slew_ps = {flop.SLEW * 1e12:.1f}",
                 f"load_ff = {flop.LOAD * 1e15:.1f}",
                 f"rail_share = {flop.RAIL_SHARE:g}",
                 f"cycles = {flop.TOGGLE_CYCLES}"]
        for corner, found in blocks:
            lines += ["", "[[corner]]", f"name = {_quoted(corner.name)}"]
            lines += [f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}" for key, value in found]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        print(f"datasheet: wrote {path}", flush=True)
        written.append(path)
    return written
