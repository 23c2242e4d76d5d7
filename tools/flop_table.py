#!/usr/bin/env python3
"""Flip-flop timing row for the table of tries"""

# Runs clock-to-Q, setup, hold and pin load of one flip-flop netlist beside the
# extracted sg13g2_dfrbp_1 at each corner, and prints one row of the table in
# doc/templates.md. The netlist may be a scaled copy of an extraction.

import argparse
import os
import sys
from pathlib import Path

from rutile.char.characterise import extract
from rutile.char.decks import corners, pick
from rutile.errors import RutileError
from rutile.studies import flop

ROOT = Path(__file__).resolve().parent.parent


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def coupling(netlist: Path, cell: str, first: str, second: str) -> float:
    """Sum of the capacitors between two nets of the cell's extracted subcircuit, F."""
    from rutile.studies.keeper import flatten
    total = 0.0
    for line in flatten(netlist.read_text(), cell):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1], words[2]} == {first, second}:
            value = words[3].lower()
            total += float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value)
    return total


def measure(netlist: Path, cell: str, kit: Path, corner, folder: Path) -> dict:
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    bench = flop.prepare(netlist, cell, kit, flop.header(corner, pdk_root), corner.vdd, folder, pdk_root)
    clk2q = flop.clk2q_figures(bench)
    found = {"clk2q": {key: value[2] for key, value in clk2q.items()}}
    for kind in ("setup", "hold"):
        edges = flop.constraint_figures(bench, kind, clk2q)
        found[kind] = {key: flop.larger(value["rise"].result()[0], value["fall"].result()[0])
                       for key, value in edges.items()}
    found["pins"] = flop.pin_capacitance(bench)
    found["coupling"] = coupling(netlist, cell, "CLK", "D")
    found["cost"] = bench.cost
    return found


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="rut_tmrdff_1")
    parser.add_argument("--netlist", type=Path, help="flip-flop netlist (default: extract the built layout)")
    parser.add_argument("--kit", type=Path, help="extracted kit flop netlist (default: extract it)")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "flop_table")
    args = parser.parse_args(argv)

    try:
        chosen = pick(corners(ROOT / "signoff" / "rutile.limits.toml"), args.corner)
        netlist = args.netlist or extract(ROOT, [args.cell])[args.cell]
        kit = args.kit or extract(ROOT, [flop.KIT_FLOP], kit=True)[flop.KIT_FLOP]
        rows = {}
        for corner in chosen:
            print(f"flop_table: {args.cell} at {corner.name}", flush=True)
            rows[corner.short] = measure(netlist, args.cell, kit, corner, args.folder / corner.name)
    except RutileError as error:
        print(f"flop_table: {error}", file=sys.stderr)
        return 1

    # one line a corner, then the row
    for short, found in rows.items():
        pins = found["pins"]["r"]
        print(f"{short}: clock to Q {found['clk2q']['r'] * 1e12:.1f} ps "
              f"({found['clk2q']['r'] / found['clk2q']['k']:.3f} of the kit), "
              f"setup {found['setup']['r'] * 1e12:.1f} ps ({found['setup']['r'] / found['setup']['k']:.2f}), "
              f"hold {found['hold']['r'] * 1e12:+.1f} ps (kit {found['hold']['k'] * 1e12:+.1f}), "
              f"CLK {pins['CLK'][0] * 1e15:.1f}/{pins['CLK'][1] * 1e15:.1f} fF, "
              f"D {pins['D'][0] * 1e15:.1f}/{pins['D'][1] * 1e15:.1f} fF, "
              f"CLK to D {found['coupling'] * 1e15:.2f} fF, "
              f"{found['cost'].runs} runs, {found['cost'].cpu_seconds:.0f} CPU s")
    cells = []
    for short in ("typ", "slow"):
        if short in rows:
            value = rows[short]["clk2q"]
            cells.append(f"{value['r'] * 1e12:.1f} ({value['r'] / value['k']:.2f})")
    typ = rows.get("typ")
    if typ:
        pins = typ["pins"]["r"]
        cells += [f"{typ['setup']['r'] * 1e12:.1f}", f"{typ['hold']['r'] * 1e12:+.1f}",
                  f"{max(pins['CLK']) * 1e15:.1f}", f"{max(pins['D']) * 1e15:.1f}"]
    print("row: | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
