#!/usr/bin/env python3
"""Flip-flop timing benches for sign-off"""

import os
import subprocess
import sys
from pathlib import Path

from rutile.studies import flop

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("clk2q", "setup", "toggle")


def extract_kit(folder: Path) -> dict:
    """The kit flop and inverter, extracted into the bench's own folder."""
    command = ["signoff", "extract", "signoff/rutile.toml", flop.KIT_FLOP, flop.KIT_INVERTER,
               "--out", str(folder / "out"), "--to", str(folder)]
    print(f"flop: {' '.join(command)}", file=sys.stderr, flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise flop.FlopError(f"signoff extract failed ({result.returncode}):\n{(result.stdout + result.stderr).strip()}")
    return {name: folder / f"{name}.spice" for name in (flop.KIT_FLOP, flop.KIT_INVERTER)}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[0] not in KINDS:
        print(f"usage: flop.py {{{','.join(KINDS)}}} CELL (run by signoff, which sets SIGNOFF_NETLIST, "
              "SIGNOFF_HEADER, SIGNOFF_VDD and SIGNOFF_DIR)", file=sys.stderr)
        return 2
    kind, cell = argv
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / kind
    except (KeyError, OSError, ValueError) as error:
        print(f"flop: sign-off's environment is incomplete: {error}", file=sys.stderr)
        return 2
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # both flops in every deck, the kit's extracted in this run
    print(f"flop: {kind} of {cell} at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)
    try:
        kit = extract_kit(folder / "kit")
        bench = flop.prepare(netlist, cell, kit[flop.KIT_FLOP], header, vdd, folder, pdk_root,
                             kit[flop.KIT_INVERTER] if kind == "toggle" else None)
        found = flop.lines(kind, bench)
    except Exception as error:  # noqa: BLE001 - any failure must fail the bench
        print(f"flop: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(flop.formatted(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
