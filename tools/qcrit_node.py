#!/usr/bin/env python3
"""Critical charge of a flip-flop node"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from rutile.char import decks
from rutile.char.runs import Run, RunError, execute
from rutile.studies.keeper import KeeperError, flatten

ROOT = Path(__file__).resolve().parent.parent
CELL = "rut_tmrdff_copy"
FLOP = "rut_tmrdff_1"
COPIES = ("x1", "x2", "x3")
CORNER = "typ"

TAU_RISE = 5e-12
TAU_FALL = 50e-12

# The strike comes once the operating point has settled. The run ends 1 ns
# later, when the pulse is long gone and a node that flipped has reached the
# other rail.
STRIKE = 100e-12
STOP = 1.1e-9
STEP = 1e-12

RUNS = 12
CEILING = 100.0

# clock level at which each node's latch holds
HOLDING_CLOCK = {"m1": 1, "m2": 1, "s1": 0, "s2": 0}


class QcritError(Exception):
    """The search can't run, can't read a run or can't bracket the critical charge."""


def hold_state(node: str, value: int) -> tuple[dict, int, int]:
    """Levels of the four storage nodes, CLK and D while the node's latch holds the value.

    D is set so that the open transmission gate in front of the holding latch
    has the opposite level across it, as when D moves while the flop holds.
    """
    if node not in HOLDING_CLOCK:
        raise QcritError(f"{node} is not a storage node ({', '.join(HOLDING_CLOCK)})")
    if value not in (0, 1):
        raise QcritError(f"a stored value is 0 or 1, not {value}")
    clock = HOLDING_CLOCK[node]

    # master holds with CLK high while the slave follows it
    if clock:
        first = value if node == "m1" else 1 - value
        return {"m1": first, "m2": 1 - first, "s1": 1 - first, "s2": first}, clock, first

    # slave holds with CLK low while the master follows D
    first = value if node == "s1" else 1 - value
    return {"m1": first, "m2": 1 - first, "s1": first, "s2": 1 - first}, clock, 1 - first


def amplitude(charge_fc: float) -> float:
    """I0 in A of the double exponential that carries the charge."""
    return charge_fc * 1e-15 / (TAU_FALL - TAU_RISE)


def pulse(current: float, start: float = STRIKE) -> str:
    """The double-exponential current as an ngspice expression, zero before the start."""
    elapsed = f"max(time-{start:g},0)"
    return f"{current:.6g}*(exp(-{elapsed}/{TAU_FALL:g})-exp(-{elapsed}/{TAU_RISE:g}))"


def deck(body: list, corner: decks.Corner, pdk_root: Path, node: str, value: int, charge_fc: float,
         copy: str | None = None) -> str:
    """One strike. With a copy named, the body is the extracted flip-flop, whose copies' nets are named
    x1_m1 and so on; every copy starts from the same state and only the named one is struck."""
    state, clock, data = hold_state(node, value)
    vdd = corner.vdd
    cell = CELL if copy is None else FLOP
    struck = node if copy is None else f"{copy}_{node}"
    prefixes = [""] if copy is None else [f"{name}_" for name in COPIES]

    # pull a high node low, or a low node high
    ends = f"{struck} 0" if value else f"0 {struck}"

    lines = [f"* {cell} critical charge: {struck} holding {value}, {charge_fc:.4g} fC",
             *decks.models(corner, pdk_root), decks.OPTIONS,
             f"* {cell}, flattened", *body,
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0", f"vclk CLK 0 {clock * vdd:g}", f"vd D 0 {data * vdd:g}",
             f"bstrike {ends} i={pulse(amplitude(charge_fc))}",
             ".ic " + " ".join(f"v({prefix}{name})={level * vdd:g}" for prefix in prefixes
                               for name, level in state.items()),
             ".control", "set num_threads=1",
             f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
             f"meas tran final find v({struck}) at={STOP:g}",
             "echo final $&final",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def final_level(log: str, where: str) -> float:
    """The struck node's level at the end of a run, from its log."""
    found = [words for words in (line.split() for line in log.splitlines())
             if words[:1] == ["final"] and words[1:2] != ["="]]
    if not found:
        raise QcritError(f"no final level in {where}/ngspice.log")
    if len(found) > 1 or len(found[0]) != 2:
        raise QcritError(f"garbled final level in {where}/ngspice.log")
    try:
        level = float(found[0][1])
    except ValueError:
        level = math.nan
    if not math.isfinite(level):
        raise QcritError(f"garbled final level {found[0][1]!r} in {where}/ngspice.log")
    return level


def search(netlist: Path, node: str, value: int, folder: Path, pdk_root: Path,
           ceiling: float = CEILING, copy: str | None = None) -> tuple[float, float]:
    """Bisect the charge and return the largest held and the smallest flipping charge in fC."""
    hold_state(node, value)
    if copy is not None and copy not in COPIES:
        raise QcritError(f"{copy} is not a copy of {FLOP} ({', '.join(COPIES)})")
    cell = CELL if copy is None else FLOP
    if not netlist.is_file():
        raise QcritError(f"missing netlist {netlist} (run rutile schem {CELL}, or signoff extract for {FLOP})")
    try:
        body = flatten(netlist.read_text(), cell)
    except KeeperError as error:
        raise QcritError(f"{netlist}: {error}") from None
    struck = node if copy is None else f"{copy}_{node}"
    if not any(struck in line.split() for line in body):
        raise QcritError(f"{netlist}: {cell} has no net {struck}")
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), CORNER)[0]
    count = 0

    def flips(charge: float) -> bool:
        nonlocal count
        count += 1
        run = execute(Run(f"{node} holding {value}, run {count}", folder / f"run{count:02d}",
                          deck(body, corner, pdk_root, node, value, charge, copy)), pdk_root)
        final = final_level(run.log, str(run.folder))
        flipped = final < corner.vdd / 2 if value else final > corner.vdd / 2
        print(f"qcrit: run {count}/{RUNS}, {node} holding {value}, {charge:.2f} fC: ends at {final:.3f} V, "
              f"{'flipped' if flipped else 'held'}", file=sys.stderr, flush=True)
        return flipped

    # check both ends of the bracket
    if flips(0.0):
        raise QcritError(f"{node} does not keep {value} without a strike")
    if not flips(ceiling):
        raise QcritError(f"{node} keeps {value} through {ceiling:g} fC, so there is no upper end to search "
                         "(raise --ceiling)")

    # halve the bracket with the remaining runs
    low, high = 0.0, ceiling
    while count < RUNS:
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return low, high


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=f"critical charge of one storage node of {CELL} at typ, "
                                                 "by bisection on the strike's charge")
    parser.add_argument("node", choices=sorted(HOLDING_CLOCK))
    parser.add_argument("value", type=int, choices=(0, 1), help="the level that the node holds")
    parser.add_argument("--copy", choices=COPIES,
                        help=f"strike this copy of the extracted {FLOP} (default: the copy's schematic netlist)")
    parser.add_argument("--netlist", type=Path, help=f"netlist (default build/schem/{CELL}.spice, or with --copy "
                                                      f"build/extracted/{FLOP}.spice)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/qcrit/NODE_VALUE)")
    parser.add_argument("--ceiling", type=float, default=CEILING, help="upper end of the search in fC")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "qcrit" / f"{args.copy or 'copy'}_{args.node}_{args.value}"
    netlist = args.netlist
    if netlist is None:
        netlist = ROOT / "build" / ("schem" if args.copy is None else "extracted") / \
            f"{CELL if args.copy is None else FLOP}.spice"
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    try:
        low, high = search(netlist, args.node, args.value, folder, pdk_root, args.ceiling, args.copy)
    except (QcritError, RunError, decks.DeckError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print(f"qcrit: {args.node} holding {args.value} keeps {low:.2f} fC and flips at {high:.2f} fC",
          file=sys.stderr)
    print(f"{args.node} {args.value} {high:.1f} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
