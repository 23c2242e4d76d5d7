"""Datasheet writer"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from rutile.cells import Cell
from rutile.char.logic import states
from rutile.lef import macro_size
from rutile.libread import LibertyError, read_library

KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# the timing table takes this slew and load index, as the Verilog model does
SLEW_INDEX, LOAD_INDEX = 1, 1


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


def drive_loads(loads: list) -> list[int]:
    """Indices of the smallest, a middle and the largest load of a table."""
    return [0, len(loads) // 2, len(loads) - 1]


def _index(views: list) -> tuple[list, list]:
    """The slews and loads that every timing table of the page shares."""
    found = None
    for library, view in views:
        for pin in view.outputs:
            for arc in pin.timings:
                if found is None:
                    found = (arc.slews, arc.loads)
                elif (arc.slews, arc.loads) != found:
                    raise LibertyError(f"{library.path}: {view.name} {arc.pin} to {pin.name} has other slews or "
                                       "loads than the page's first table")
    if found is None:
        raise LibertyError(f"{views[0][0].path}: {views[0][1].name} has no timing arc")
    return found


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
    slews, loads = _index(views)
    slew, load = slews[SLEW_INDEX], loads[LOAD_INDEX]
    lines += ["", "## Timing", "",
              f"Delays are taken from 50% of the input to 50% of the output, and transitions from 20% to 80%, "
              f"with a straight input ramp of {_ps(slew)} ps (20% to 80%) and a load of {_ff(load)} fF.", "",
              "| corner | arc | rise delay (ps) | fall delay (ps) | rise transition (ps) | fall transition (ps) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for corner, (_, view) in zip(corners, views):
        for name in outputs:
            for arc in view.pins[name].timings:
                cells = [arc.tables[k][SLEW_INDEX, LOAD_INDEX]
                         for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                kind = f" ({KINDS[arc.kind]})" if KINDS.get(arc.kind) else ""
                lines.append(f"| {corner} | {arc.pin} to {name}{kind} | " + " | ".join(_ps(v) for v in cells) + " |")
    if any(arc.kind == "three_state_disable" for pin in first.outputs for arc in pin.timings):
        lines += ["", "A disable arc is timed while a source holds the output 10% of the supply off its driven "
                  "rail. Its delay runs to the fall of the driver's current to 20% of its steady value, and its "
                  "transition is that current's fall from 80% to 20%."]

    # drive
    picked = drive_loads(loads)
    lines += ["", "## Drive", "",
              f"The drive of an output is given by its delay at three loads of the timing tables, with the same "
              f"{_ps(slew)} ps input ramp, and by the slope of delay with load. The slope is a least-squares straight "
              f"line through the delays at all {len(loads)} loads of the table at that ramp. It is given in kohm, "
              "which is also ps per fF.", "",
              "| corner | arc | edge | " + " | ".join(f"delay at {_ff(loads[n])} fF (ps)" for n in picked)
              + " | slope (kohm) |", "| --- | --- | --- |" + " --- |" * (len(picked) + 1)]
    for corner, (_, view) in zip(corners, views):
        for name in outputs:
            for arc in view.pins[name].timings:
                if arc.kind == "three_state_disable":
                    continue
                for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
                    row = arc.tables[kind][SLEW_INDEX]
                    if arc.kind == "three_state_enable":
                        edge += ", Z to 1" if edge == "rise" else ", Z to 0"
                    lines.append(f"| {corner} | {arc.pin} to {name} | {edge} | "
                                 + " | ".join(_ps(row[n]) for n in picked) + f" | {slope(loads, row):.2f} |")
    if any(arc.kind == "three_state_disable" for pin in first.outputs for arc in pin.timings):
        lines += ["", "The disable arcs are left out because their delay does not depend on the load."]

    # limits
    lines += ["", "## Limits", "",
              "These are the limits that Liberty gives: the largest load on an output (max_capacitance) and the "
              "slowest transition at a pin (max_transition). A pin without a max_transition of its own takes the "
              "library's default_max_transition, marked default. The timing tables run to a load of "
              f"{_ff(max(loads))} fF and an input ramp of {_ps(max(slews))} ps.", "",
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
    written = {}
    for name in names:
        cell = read_cell(root / "cells.toml", name)
        written[name] = render(cell, libraries, root, pdk_root, tech.row.height / 1000, tech.row.site / 1000,
                               studies_for(cell, root, pdk_root, corners))
    return written
