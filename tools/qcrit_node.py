#!/usr/bin/env python3
"""Critical charge of a flip-flop node"""

from __future__ import annotations

import argparse
import hashlib
import math
import os
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from rutile.char import decks
from rutile.char.runs import Run, RunError, execute
from rutile.project import cores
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


class Bracket(NamedTuple):
    held: float         # fC
    flipped: float      # fC
    cpu_seconds: float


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
           ceiling: float = CEILING, copy: str | None = None) -> Bracket:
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
    count, cpu_seconds = 0, 0.0

    def flips(charge: float) -> bool:
        nonlocal count, cpu_seconds
        count += 1
        run = execute(Run(f"{struck} holding {value}, run {count}", folder / f"run{count:02d}",
                          deck(body, corner, pdk_root, node, value, charge, copy)), pdk_root)
        cpu_seconds += run.cpu_seconds
        final = final_level(run.log, str(run.folder))
        flipped = final < corner.vdd / 2 if value else final > corner.vdd / 2
        print(f"qcrit: run {count}/{RUNS}, {struck} holding {value}, {charge:.2f} fC: ends at {final:.3f} V, "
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
    return Bracket(low, high, cpu_seconds)


def default_netlist(copy: str | None) -> Path:
    if copy is None:
        return ROOT / "build" / "schem" / f"{CELL}.spice"
    return ROOT / "build" / "extracted" / f"{FLOP}.spice"


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def quoted(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def table(netlist: Path, copies: list, path: Path, command: str, pdk_root: Path, ceiling: float = CEILING,
          folder: Path | None = None) -> Path:
    """Search every storage node holding 0 and 1 in each copy, and write the brackets to a TOML file.

    Nothing is written unless every search closes.
    """
    folder = folder or ROOT / "build" / "qcrit"
    if not netlist.is_file():
        raise QcritError(f"missing netlist {netlist} (run rutile schem {CELL}, or signoff extract for {FLOP})")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()
    jobs = [(copy, node, value) for copy in copies for node in sorted(HOLDING_CLOCK) for value in (0, 1)]
    print(f"qcrit: {len(jobs)} searches of {RUNS} runs on {shown(netlist)}, {cores()} at a time", file=sys.stderr,
          flush=True)

    # one run folder a search
    def one(job):
        copy, node, value = job
        return search(netlist, node, value, folder / f"{copy or 'copy'}_{node}_{value}", pdk_root, ceiling, copy)

    # drop the searches not yet started once one fails
    with ThreadPoolExecutor(max_workers=min(len(jobs), cores())) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            brackets = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    corner = decks.pick(decks.corners(ROOT / "signoff" / "rutile.limits.toml"), CORNER)[0]

    # write the file whole, once every search has closed
    lines = [f"# Critical charge of the storage nodes of {FLOP if copies[0] else CELL}, written by "
             "tools/qcrit_node.py. Do not edit it; run the command again.",
             f"command = {quoted(command)}",
             f"netlist = {quoted(shown(netlist))}",
             f"netlist_sha256 = {quoted(digest)}",
             f"corner = {quoted(corner.name)}",
             f"runs = {RUNS}",
             f"ceiling_fc = {ceiling:g}",
             f"tau_rise_ps = {TAU_RISE * 1e12:g}",
             f"tau_fall_ps = {TAU_FALL * 1e12:g}",
             f"cpu_s = {sum(b.cpu_seconds for b in brackets):.1f}"]
    for (copy, node, value), bracket in zip(jobs, brackets):
        lines += ["", "[[search]]", f"copy = {quoted(copy or '')}", f"node = {quoted(node)}", f"value = {value}",
                  f"held_fc = {bracket.held:.4f}", f"flipped_fc = {bracket.flipped:.4f}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=f"critical charge of one storage node of {CELL} at typ, "
                                                 "by bisection on the strike's charge")
    parser.add_argument("node", nargs="?", choices=sorted(HOLDING_CLOCK))
    parser.add_argument("value", nargs="?", type=int, choices=(0, 1), help="the level that the node holds")
    parser.add_argument("--copy", action="append", choices=COPIES,
                        help=f"strike this copy of the extracted {FLOP} (default: the copy's schematic netlist); "
                             "with --table, give it once for each copy to search")
    parser.add_argument("--netlist", type=Path, help=f"netlist (default build/schem/{CELL}.spice, or with --copy "
                                                      f"build/extracted/{FLOP}.spice)")
    parser.add_argument("--folder", type=Path, help="run folder (default build/qcrit/NODE_VALUE)")
    parser.add_argument("--ceiling", type=float, default=CEILING, help="upper end of the search in fC")
    parser.add_argument("--table", type=Path, metavar="FILE",
                        help="search every node holding 0 and 1 instead of one, and write the brackets to this "
                             "TOML file")
    args = parser.parse_args(argv)
    copies = list(dict.fromkeys(args.copy or [None]))
    if args.table is None and (args.node is None or args.value is None):
        parser.error("give a NODE and a VALUE, or --table FILE")
    if args.table is not None and args.node is not None:
        parser.error("--table searches every node, so it takes no NODE or VALUE")
    if args.table is None and len(copies) > 1:
        parser.error("one search strikes one copy, so give --copy once")
    netlist = args.netlist or default_netlist(copies[0])
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # every node, in a file
    if args.table is not None:
        command = " ".join(["tools/qcrit_node.py", *(shlex.quote(word) for word in argv)])
        try:
            path = table(netlist, copies, args.table, command, pdk_root, args.ceiling, args.folder)
        except (QcritError, RunError, decks.DeckError) as error:
            print(f"qcrit: {error}", file=sys.stderr)
            return 1
        print(f"qcrit: wrote {path}", file=sys.stderr)
        return 0

    # one node
    copy = copies[0]
    folder = args.folder or ROOT / "build" / "qcrit" / f"{copy or 'copy'}_{args.node}_{args.value}"
    try:
        low, high, _ = search(netlist, args.node, args.value, folder, pdk_root, args.ceiling, copy)
    except (QcritError, RunError, decks.DeckError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    print(f"qcrit: {args.node} holding {args.value} keeps {low:.2f} fC and flips at {high:.2f} fC",
          file=sys.stderr)
    print(f"{args.node} {args.value} {high:.1f} fC")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
