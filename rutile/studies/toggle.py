"""Toggle rate from the command line"""

from __future__ import annotations

import os
from pathlib import Path

from rutile.char.characterise import extract
from rutile.char.decks import corners, pick
from rutile.studies import flop


def run(root: Path, cell: str, corner_words: str) -> Path:
    """Toggle search of the cell beside the kit flop at each corner; writes build/toggle/CELL.md."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    chosen = pick(corners(root / "signoff" / "rutile.limits.toml"), corner_words)
    netlist = extract(root, [cell])[cell]
    kit = extract(root, [flop.KIT_FLOP, flop.KIT_INVERTER], kit=True)

    rows = []
    for corner in chosen:
        print(f"toggle: {cell} at {corner.name}", flush=True)
        folder = root / "build" / "toggle" / cell / corner.name
        bench = flop.prepare(netlist, cell, kit[flop.KIT_FLOP], flop.header(corner, pdk_root), corner.vdd, folder, pdk_root,
                             kit[flop.KIT_INVERTER])
        found = dict(flop.lines("toggle", bench))
        for name, value in found.items():
            print(f"toggle: {corner.name} {flop.formatted(name, value)}", flush=True)
        rows.append((corner, found))

    path = root / "build" / "toggle" / f"{cell}.md"
    path.write_text(report(cell, rows))
    print(f"toggle: wrote {path}")
    return path


def report(cell: str, rows: list) -> str:
    kit = flop.KIT_FLOP
    lines = [f"# Toggle rate of {cell}", "",
             f"Q drives 23.4 fF and an extracted {flop.KIT_INVERTER} back to D, with {flop.SLEW * 1e12:.1f} ps clock "
             f"ramps. A period passes when Q swings to within {flop.RAIL_SHARE:.0%} of each rail on each of "
             f"{flop.TOGGLE_CYCLES} cycles. The rate is that of the shortest period that passed, beside {kit} in "
             "the same runs.", "",
             f"| corner | {cell} MHz | {kit} MHz | ratio | {cell} failed at ps | {kit} failed at ps | runs | CPU s |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for corner, found in rows:
        failed = [f"{found[name]:.1f}" if name in found else "none"
                  for name in (f"{cell}_fail_period_ps", f"{kit}_fail_period_ps")]
        lines.append(f"| {corner.name} | {found[f'{cell}_mhz']:.0f} | {found[f'{kit}_mhz']:.0f} | "
                     f"{found[f'{cell}_ratio']:.3f} | {failed[0]} | {failed[1]} | {found['runs']} | "
                     f"{found['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"
