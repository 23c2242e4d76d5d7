"""Comparison with a kit netlist of the same function"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rutile.char.decks import OPTIONS, Corner, models
from rutile.char.logic import sensitising, states
from rutile.char.measure import MeasureError, crossing, integral, read_wrdata, value_at
from rutile.char.runs import Run, execute
from rutile.errors import RutileError

# Both netlists see the same inputs, with the kit's second slew between 20%
# and 80%, and drive the same load, the kit's second load index.
SLEW = 96.6e-12
LOAD = 23.4e-15
STEP = 2e-9


class KitError(RutileError):
    """The comparison can't be set up or its run gave no figure."""


@dataclass
class Side:
    worst_delay: float          # s
    mean_delay: float           # s
    energy: float               # J a full output cycle, load included
    leakage: float              # W from VDD, the mean over every input state at its operating point


def sequence(function, inputs: list) -> tuple[list, list]:
    """Input states, one a step, and the steps at which a pin switches the output.

    Each pin is switched up and down in every side state that sensitises it,
    and every input state is visited at least once for the leakage.
    """
    steps, marks = [], []
    for pin in inputs:
        for side in sensitising(function, pin, inputs):
            steps.append({**side, pin: 0})
            steps.append({**side, pin: 1})
            marks.append(len(steps) - 1)
            steps.append({**side, pin: 0})
            marks.append(len(steps) - 1)
    for state in states(inputs):
        if state not in steps:
            steps.append(state)
    return steps, marks


def _pwl(pin: str, steps: list, vdd: float) -> str:
    ramp = SLEW / 0.6
    points = [(0.0, steps[0][pin] * vdd)]
    for index in range(1, len(steps)):
        if steps[index][pin] != steps[index - 1][pin]:
            start = index * STEP
            points += [(start, steps[index - 1][pin] * vdd), (start + ramp, steps[index][pin] * vdd)]
    return f"v{pin} {pin} 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def deck(cell: str, ports: list, kit_lines: list, netlists: list, inputs: list, steps: list, corner: Corner,
         pdk_root: Path) -> str:
    lines = [f"* {cell} against its kit netlist", *models(corner, pdk_root)]
    lines += [f".include {path}" for path in dict.fromkeys(netlists)] + [OPTIONS]
    lines += [f"vddr VDDR 0 {corner.vdd:g}", f"vddk VDDK 0 {corner.vdd:g}", "vvss VSS 0 0",
              *[_pwl(pin, steps, corner.vdd) for pin in inputs],
              f"xrutile {' '.join('VDDR' if p == 'VDD' else ('Y_R' if p == 'Y' else p) for p in ports)} {cell}",
              *kit_lines, f"cr Y_R 0 {LOAD:g}", f"ck Y_K 0 {LOAD:g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {len(steps) * STEP:g} 0 5p",
              "wrdata compare.txt " + " ".join([f"v({p})" for p in inputs] + ["v(Y_R)", "v(Y_K)", "i(vddr)", "i(vddk)"])]

    # leakage by operating point in every input state, after the transient
    for state in states(inputs):
        lines += [f"alter @v{pin}[pwl] = [ 0 {state[pin] * corner.vdd:g} ]" for pin in inputs]
        lines += ["op", "let rutile = i(vddr)", "let kit = i(vddk)",
                  f"echo leakage {''.join(str(state[p]) for p in inputs)} $&rutile $&kit", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_instances(instances: list, subckts: dict, ports: list) -> list:
    """Instance lines of the kit netlist: the cell's inputs by name, its output as Y_K, inner nets
    prefixed k_, and its own supply VDDK."""
    lines = []
    for number, instance in enumerate(instances):
        nets = []
        for port in subckts[instance["cell"]]:
            if port == "VDD":
                nets.append("VDDK")
            elif port == "VSS":
                nets.append("VSS")
            elif port not in instance["pins"]:
                raise KitError(f"{instance['cell']} pin {port} is not connected")
            else:
                net = instance["pins"][port]
                nets.append("Y_K" if net == "Y" else (net if net in ports else f"k_{net}"))
        lines.append(f"xkit{number} {' '.join(nets)} {instance['cell']}")
    return lines


def measure(wave: dict, inputs: list, steps: list, marks: list, vdd: float, output: str, supply: str) -> Side:
    time = wave["time"]
    delays = []
    for index in marks:
        start = index * STEP
        pin = next(p for p in inputs if steps[index][p] != steps[index - 1][p])
        rises = bool(steps[index][pin])
        t_in = crossing(time, wave[f"v({pin})".lower()], vdd / 2, rises, start)
        level = wave[f"v({output})".lower()]
        out_rises = value_at(time, level, start) < vdd / 2
        delays.append(crossing(time, level, vdd / 2, out_rises, start) - t_in)

    # a full output cycle is one rise and one fall
    swings = sum(1 for index in range(1, len(steps))
                 if abs(value_at(time, wave[f"v({output})".lower()], (index + 1) * STEP - 1e-12)
                        - value_at(time, wave[f"v({output})".lower()], index * STEP)) > vdd / 2)
    if swings < 2:
        raise MeasureError(f"{output} switched {swings} times")
    current = wave[f"i({supply})".lower()]
    energy = -vdd * integral(time, current, 0.0, float(time[-1])) / (swings / 2)

    return Side(max(delays), float(np.mean(delays)), energy, float("nan"))


def compare(cell, ports: list, netlist: Path, kit_netlists: dict, instances: list, corner: Corner, folder: Path,
            pdk_root: Path) -> dict:
    """One ngspice run with both netlists at the corner; figures of each side."""
    from rutile.schem import subckt_ports

    subckts = {}
    for name, path in kit_netlists.items():
        found = subckt_ports(path.read_text(), name)
        if found is None:
            raise KitError(f"{path}: no .subckt {name}")
        subckts[name] = found
    output, function = next(iter(cell.functions.items()))
    inputs = [p for p in ports if p not in ("VDD", "VSS", output)]
    steps, marks = sequence(function, inputs)
    kit_lines = kit_instances(instances, subckts, ports)
    text = deck(cell.name, ports, kit_lines, [netlist, *kit_netlists.values()], inputs, steps, corner, pdk_root)
    run = execute(Run(f"kit comparison {cell.name} {corner.name}", folder, text), pdk_root)
    columns = [f"v({p})" for p in inputs] + ["v(Y_R)", "v(Y_K)", "i(vddr)", "i(vddk)"]
    try:
        wave = read_wrdata(run.folder / "compare.txt", columns, len(steps) * STEP)
        found = {"rutile": measure(wave, inputs, steps, marks, corner.vdd, "Y_R", "vddr"),
                 "kit": measure(wave, inputs, steps, marks, corner.vdd, "Y_K", "vddk")}
    except MeasureError as error:
        raise KitError(f"{run.name}: {error} (see {run.folder})") from None

    # leakage from VDD, the mean over the input states
    rows = [line.split() for line in run.log.splitlines() if line.startswith("leakage ")]
    if len(rows) != 2 ** len(inputs) or any(len(row) != 4 for row in rows):
        raise KitError(f"{run.name}: {len(rows)} leakage lines, not {2 ** len(inputs)} (see {run.folder})")
    for column, side in ((2, "rutile"), (3, "kit")):
        found[side].leakage = float(np.mean([-corner.vdd * float(row[column]) for row in rows]))
    return found
