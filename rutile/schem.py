"""Schematic export through xschem"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from rutile.errors import BuildError
from rutile.template import schematic_of

KIT = "ihp-sg13g2"
TIMEOUT = 120


def symbol_pins(path: Path) -> list[str]:
    """Pin names of an xschem symbol in file order."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 ") and "dir=" in line:
            match = re.search(r"\bname=([^\s}]+)", line)
            if match:
                pins.append(match.group(1))
    return pins


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Ports of the first uncommented .subckt CELL line, or None."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                words += follow[1:].split()
            return [word for word in words[2:] if "=" not in word]
    return None


def _tail(text: str, count: int = 10) -> str:
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return "\n".join(lines[-count:])


def export(cell: str, root: Path, sheet: Path | None = None) -> Path:
    """Write build/schem/CELL.spice from the cell's schematic (xschem/CELL.sch unless given) and return its path."""
    root = Path(root).resolve()
    sheet = Path(sheet).resolve() if sheet is not None else root / "xschem" / f"{cell}.sch"
    symbol = sheet.with_suffix(".sym")
    folder = root / "build" / "schem"
    output = folder / f"{cell}.spice"

    # check tool, kit and inputs
    xschem = shutil.which("xschem")
    if xschem is None:
        raise BuildError("xschem is not on PATH, so the schematic can't be exported")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = pdk_root / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise BuildError(f"no xschemrc for kit '{KIT}' under {pdk_root} (set PDK_ROOT)")
    if not sheet.is_file():
        raise BuildError(f"missing schematic {sheet}")
    if not symbol.is_file():
        raise BuildError(f"missing symbol {symbol}, so the port order can't be checked")
    pins = symbol_pins(symbol)
    if not pins:
        raise BuildError(f"{symbol}: no pins")

    # prepare the output folder
    folder.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)

    # The kit rc file picks the kit from PDK, which names another kit on this
    # machine, so both variables are set here. PWD is pointed at build/ to keep
    # the rc file's default netlist folder out of the source tree.
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), PWD=str(folder))

    # xschem looks for a bare symbol name on the library path and in its working
    # folder, never beside the schematic, so the schematic's folder goes on the path.
    environment["XSCHEM_USER_LIBRARY_PATH"] = str(sheet.parent)

    # xschem keeps only the last --tcl option, so both settings share one.
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), str(sheet)]

    # run xschem
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BuildError(f"xschem did not finish {cell} within {TIMEOUT} s") from None
    if result.returncode != 0:
        raise BuildError(f"xschem exited with code {result.returncode} on {sheet}\n"
                         f"{_tail(result.stderr + result.stdout)}")
    if not output.is_file():
        raise BuildError(f"xschem wrote no netlist {output}\n{_tail(result.stderr + result.stdout)}")

    # check the subcircuit and its port order
    ports = subckt_ports(output.read_text(), cell)
    if ports is None:
        raise BuildError(f"{output}: no uncommented .subckt {cell} line "
                         "(is top_is_subckt set?)")
    if ports != pins:
        raise BuildError(f"{output}: .subckt ports {' '.join(ports)} differ from "
                         f"the symbol's pins {' '.join(pins)}")
    return output


def current_netlist(cell: str, root: Path, template_path: Path) -> Path:
    """The netlist of the schematic that the template names, exported again when it is older."""
    sheet = root / schematic_of(template_path)
    if not sheet.is_file():
        raise BuildError(f"{template_path.relative_to(root)} names the schematic {sheet.relative_to(root)}, "
                         "which is missing")
    netlist = root / "build" / "schem" / f"{cell}.spice"
    sources = [sheet] + [path for path in [sheet.with_suffix(".sym")] if path.is_file()]
    if not netlist.is_file() or max(path.stat().st_mtime for path in sources) > netlist.stat().st_mtime:
        export(cell, root, sheet)
    return netlist
