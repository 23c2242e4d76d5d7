#!/usr/bin/env python3
"""Filter bench for sign-off"""

import os
import sys
from pathlib import Path

from rutile.cells import cell as read_cell
from rutile.schem import subckt_ports
from rutile.studies.filter import run

ROOT = Path(__file__).resolve().parent.parent


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: filter.py CELL (run by signoff, which sets SIGNOFF_NETLIST, SIGNOFF_HEADER, "
              "SIGNOFF_VDD and SIGNOFF_DIR)", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "filter"
    except (KeyError, OSError, ValueError) as error:
        print(f"filter: sign-off's environment is incomplete: {error}", file=sys.stderr)
        return 2
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # search, then print the figures that the specification rows read
    ports = subckt_ports(netlist.read_text(), cell)
    if ports is None:
        print(f"filter: {netlist} has no .subckt {cell}", file=sys.stderr)
        return 1
    print(f"filter: {cell} at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    try:
        guard = read_cell(ROOT / "cells.toml", cell).nodes["guard"]
        figures = run(cell, ports, header, netlist, vdd, folder, pdk_root, guard)
    except Exception as error:  # noqa: BLE001 - any failure must fail the bench
        print(f"filter: {error}", file=sys.stderr)
        return 1
    for search in figures.searches:
        print(f"{cell}_{search.polarity}_{search.kind}_ps = {search.width * 1e12:.1f}")
    print(f"{cell}_suppressed_ps = {figures.of('suppressed') * 1e12:.1f}")
    print(f"{cell}_passed_ps = {figures.of('passed') * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
