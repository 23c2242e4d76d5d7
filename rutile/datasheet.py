"""Datasheet writer"""

from __future__ import annotations

import re
from pathlib import Path

from rutile.cells import Cell
from rutile.char.logic import states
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
        match = re.search(rf"MACRO\s+{re.escape(name)}\s.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
        if not match:
            raise LibertyError(f"{path}: no cell {name}")
        widths[name] = float(match.group(1))
    return widths


def _ff(value_pf: float) -> str:
    return f"{value_pf * 1000:.2f}"


def _ps(value_ns: float) -> str:
    return f"{value_ns * 1000:.1f}"


def render(cell: Cell, libraries: list[Path], root: Path, pdk_root: Path, row_height_um: float,
           site_um: float) -> str:
    """The page, from the committed Liberty files of every corner."""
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
             f"Every figure on this page is read from {sources}, which `rutile char {cell.name} --corner typ,slow` "
             "wrote from ngspice runs on the netlist that `signoff extract` draws from the layout. "
             f"`rutile datasheet {cell.name}` wrote this page from them.", ""]

    # function
    lines += ["## Function", ""]
    lines += [f"{output} = {pin.function}" for output in outputs for pin in [first.pins[output]]]
    lines += ["", "| " + " | ".join(inputs + outputs) + " |", "|" + " --- |" * (len(inputs) + len(outputs))]
    for state in states(inputs):
        values = [str(state[p]) for p in inputs] + [str(cell.functions[o](state)) for o in outputs]
        lines.append("| " + " | ".join(values) + " |")

    # ports
    lines += ["", "## Ports", "",
              "| port | direction | " + " | ".join(f"capacitance at {c} (fF)" for c in corners) + " |",
              "| --- | --- |" + " --- |" * len(corners)]
    for name in inputs:
        caps = [_ff(view.pins[name].capacitance) for _, view in views]
        lines.append(f"| {name} | input | " + " | ".join(caps) + " |")
    for name in outputs:
        lines.append(f"| {name} | output | " + " | ".join("" for _ in corners) + " |")
    lines += ["| VDD | supply | " + " | ".join("" for _ in corners) + " |",
              "| VSS | ground | " + " | ".join("" for _ in corners) + " |"]

    # area against the kit
    width = first.area / row_height_um
    lines += ["", "## Area", "",
              "The first kit netlist is the smallest that the kit's cells give for this function. "
              "The cells of a kit netlist are placed side by side in one row.", "",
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
        lines += ["", f"{cell.name} takes {width / min(totals):.0%} of the width of the smallest kit netlist."]

    # timing
    timing = views[0][1].pins[outputs[0]].timings[0]
    slew, load = timing.slews[SLEW_INDEX], timing.loads[LOAD_INDEX]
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
                lines.append(f"| {corner} | {arc.pin} to {name} | " + " | ".join(_ps(v) for v in cells) + " |")

    # leakage
    lines += ["", "## Leakage", "",
              "Leakage is the power that every source gives in a steady state, inputs included.", "",
              "| state | " + " | ".join(f"{c} (pW)" for c in corners) + " |",
              "| --- |" + " --- |" * len(corners)]
    for when in first.leakage_states:
        lines.append(f"| {when} | " + " | ".join(f"{view.leakage_states[when]:.1f}" for _, view in views) + " |")
    lines.append("| mean | " + " | ".join(f"{view.leakage:.1f}" for _, view in views) + " |")
    return "\n".join(lines) + "\n"
