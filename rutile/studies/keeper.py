"""Keeper check: the guard gate overdrives the keeper, and the keeper holds"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from rutile.char.decks import Corner, models
from rutile.char.runs import Run, run_all
from rutile.errors import RutileError

OPTIONS = ".option reltol=1e-4 abstol=1e-13 vntol=1e-7"

# While the keeper alone holds the guard node, the node must stay within
# this share of the supply from its rail.
HOLD_SHARE = 0.1


class KeeperError(RutileError):
    """The check can't run, or the cell fails it."""


@dataclass
class Nodes:
    guard: str          # the guard gate's output, which the output inverter reads
    feedback: str       # the keeper's input
    delayed: str        # the delay chain's output, the guard gate's second input


@dataclass
class Margins:
    vdd: float
    threshold: float            # V, the output inverter's switching point on the guard node
    overdrive_low: float        # V, guard node while the guard gate pulls down against the keeper
    overdrive_high: float       # V, guard node while the guard gate pulls up against the keeper
    hold_high: float            # V, guard node held high by the keeper alone
    hold_low: float             # V, guard node held low by the keeper alone

    @property
    def overdrive(self) -> float:
        """How far past the switching point the guard gate drives the node, the smaller side."""
        return min(self.threshold - self.overdrive_low, self.overdrive_high - self.threshold)

    @property
    def droop(self) -> float:
        """How far from its rail the keeper lets the node sit, the larger side."""
        return max(self.vdd - self.hold_high, self.hold_low)

    def check(self):
        if self.overdrive <= 0:
            raise KeeperError(f"the guard gate leaves its node {-self.overdrive * 1000:.0f} mV short of the "
                              f"output inverter's switching point at {self.threshold:.3f} V")
        if self.droop > HOLD_SHARE * self.vdd:
            raise KeeperError(f"the keeper lets its node sit {self.droop * 1000:.0f} mV from the rail, "
                              f"over {HOLD_SHARE:.0%} of the supply")


def flatten(text: str, cell: str) -> list[str]:
    """The cell's body, to be placed at the top level so that its inner nodes can be driven.

    The ports keep their names, so the top level connects to them by name.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            body = []
            for follow in lines[index + 1:]:
                if follow.split()[:1] and follow.split()[0].lower() == ".ends":
                    if body and body[0].startswith("+"):
                        raise KeeperError(f"the .subckt line of {cell} goes on, which the check can't flatten")
                    return body
                body.append(follow)
            raise KeeperError(f"no .ends for {cell}")
    raise KeeperError(f"no .subckt {cell}")


def cases(nodes: Nodes, vdd: float) -> dict:
    """Each case's sources and nodesets, and what it measures."""
    return {
        # the output inverter's switching point, with the guard node swept
        "threshold": (["va A 0 0", f"vguard {nodes.guard} 0 0"], [],
                      [f"dc vguard 0 {vdd:g} 0.001", f"meas dc figure when v(Y)={vdd / 2:g}"]),
        # the guard gate drives, the keeper's input is held against it
        "overdrive_low": ([f"va A 0 {vdd:g}", f"vfeedback {nodes.feedback} 0 0"], [], _op(nodes.guard)),
        "overdrive_high": (["va A 0 0", f"vfeedback {nodes.feedback} 0 {vdd:g}"], [], _op(nodes.guard)),
        # the chain's output is held against A, so the guard gate floats and the keeper alone holds
        "hold_high": ([f"va A 0 {vdd:g}", f"vdelayed {nodes.delayed} 0 0"],
                      [f".nodeset v({nodes.guard})={vdd:g} v({nodes.feedback})=0"], _op(nodes.guard)),
        "hold_low": (["va A 0 0", f"vdelayed {nodes.delayed} 0 {vdd:g}"],
                     [f".nodeset v({nodes.guard})=0 v({nodes.feedback})={vdd:g}"], _op(nodes.guard)),
    }


def _op(node: str) -> list[str]:
    return ["op", f"let figure = v({node})"]


def deck(name: str, cell: str, body: list, corner: Corner, pdk_root: Path, sources: list, nodesets: list,
         control: list) -> str:
    lines = [f"* {cell} keeper check: {name}", *models(corner, pdk_root), OPTIONS]
    lines += [f"* {cell}, flattened", *body, f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0",
              *sources, *nodesets, ".control", "set num_threads=1", *control, f"echo figure {name} $&figure",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check(cell: str, netlist: Path, corner: Corner, nodes: Nodes, folder: Path, pdk_root: Path) -> Margins:
    """Run the five cases at the corner and return the margins; raises if the cell fails."""
    if not netlist.is_file():
        raise KeeperError(f"missing netlist {netlist}")
    body = flatten(netlist.read_text(), cell)
    runs = [Run(f"keeper {cell} {name}", folder / name,
                deck(name, cell, body, corner, pdk_root, sources, nodesets, control), meta={"case": name})
            for name, (sources, nodesets, control) in cases(nodes, corner.vdd).items()]
    run_all(runs, pdk_root)

    figures = {}
    for run in runs:
        found = [words for words in (line.split() for line in run.log.splitlines())
                 if len(words) == 3 and words[0] == "figure" and words[1] != "="]
        if len(found) != 1:
            raise KeeperError(f"{run.name}: no figure in {run.folder}/ngspice.log")
        try:
            figures[found[0][1]] = float(found[0][2])
        except ValueError:
            raise KeeperError(f"{run.name}: garbled figure {' '.join(found[0])}") from None
    margins = Margins(corner.vdd, **figures)
    margins.check()
    return margins
