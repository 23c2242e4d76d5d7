"""Cell build: schematic to GDS and LEF"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from rutile.errors import BuildError
from rutile.lef import write_lef
from rutile.modules import Frame, Rules
from rutile.route import initial_routes
from rutile.route.cost import Limits
from rutile.route.optimise import Router
from rutile.route.wires import build_plan
from rutile.tech import load
from rutile.template import read

# routing grid: slides and translations move in these steps
STEP_NM = 5

DECK_TIMEOUT_S = 600


def port_table(netlist) -> list:
    """LEF direction and use of each port, from what it connects to."""
    table = []
    for port in netlist.ports:
        if port == "VDD":
            table.append((port, "INOUT", "POWER"))
        elif port == "VSS":
            table.append((port, "INOUT", "GROUND"))
        elif any(port in (d.d, d.s) for d in netlist.devices.values()):
            table.append((port, "OUTPUT", "SIGNAL"))
        else:
            table.append((port, "INPUT", "SIGNAL"))
    return table


def lvs_netlist(source: Path, target: Path) -> Path:
    """Copy of the schematic netlist with MOS instances as M devices.

    xschem writes kit transistors as X instances of the model subcircuit; the
    kit's KLayout LVS reader takes those for calls of an undefined
    subcircuit, so its copy names them as devices.
    """
    from rutile.netlist import MOS_MODELS
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Xx" and any(w in MOS_MODELS for w in words):
            line = "M" + line[1:]
        lines.append(line)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


def _deck(command: list, log: Path) -> tuple[int, str]:
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except FileNotFoundError as error:
        raise BuildError(f"can't run {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BuildError(f"{' '.join(command[:2])} ran past {DECK_TIMEOUT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


def run_decks(cell: str, gds: Path, schematic: Path, folder: Path, tech) -> bool:
    """The kit's DRC and LVS decks, with their verdicts as they print them."""
    kit = tech.pdk_root / "libs.tech" / "klayout" / "tech"
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")

    # DRC
    drc_dir = folder / "drc"
    shutil.rmtree(drc_dir, ignore_errors=True)
    code, text = _deck([python, str(kit / "drc" / "run_drc.py"), f"--path={gds}", f"--topcell={cell}",
                        f"--run_dir={drc_dir}", "--no_density"], folder / "drc.log")
    verdict = [l for l in text.splitlines() if re.search(r"Number of DRC errors|Violated rules|DRC Check", l)]
    print("\n".join(f"drc: {l.strip()}" for l in verdict) or "drc: the deck printed no verdict")
    counts = [int(m) for m in re.findall(r"Number of DRC errors for [\w ]+: (\d+)", text)]
    drc_clean = code == 0 and bool(counts) and not any(counts)

    # LVS
    lvs_dir = folder / "lvs"
    shutil.rmtree(lvs_dir, ignore_errors=True)
    reference = lvs_netlist(schematic, folder / f"{cell}.lvs.spice")
    code, text = _deck([python, str(kit / "lvs" / "run_lvs.py"), f"--layout={gds}", f"--netlist={reference}",
                        f"--topcell={cell}", f"--run_dir={lvs_dir}"], folder / "lvs.log")
    verdict = [l for l in text.splitlines() if "Outcome" in l]
    print("\n".join(f"lvs: {l.split('|', 2)[-1].strip(' |')}" for l in verdict) or "lvs: the deck printed no verdict")
    lvs_clean = code == 0 and any("PASS" in l for l in verdict)
    return drc_clean and lvs_clean


def current_netlist(cell: str, root: Path, template_path: Path) -> Path:
    """The netlist of the schematic that the template names, exported again when it is older."""
    from rutile.schem import export
    from rutile.template import schematic_of

    sheet = root / schematic_of(template_path)
    if not sheet.is_file():
        raise BuildError(f"{template_path.relative_to(root)} names the schematic {sheet.relative_to(root)}, "
                         "which is missing")
    netlist = root / "build" / "schem" / f"{cell}.spice"
    sources = [sheet] + [path for path in [sheet.with_suffix(".sym")] if path.is_file()]
    if not netlist.is_file() or max(path.stat().st_mtime for path in sources) > netlist.stat().st_mtime:
        export(cell, root, sheet)
    return netlist


def generate(cell: str, seed: int | None, root: Path) -> dict:
    """Place, route and draw one cell; return its figures."""
    from rutile.place import place

    tech = load()
    rules, frame, limits = Rules.from_tech(tech), Frame.from_tech(tech), Limits.from_tech(tech)
    template_path = root / "templates" / f"{cell}.toml"
    schematic = current_netlist(cell, root, template_path)
    template = read(template_path, schematic)

    # placement
    placement = place(template, tech, seed)
    print(f"build: {cell} placed in {placement.sites} sites, {placement.candidates} candidates, "
          f"{placement.cpu_seconds:.2f} s CPU")

    # routing
    plan = build_plan(placement, template.netlist, template, rules, frame, tech.row.site, template.pins)
    routes = initial_routes(plan, template, tech, STEP_NM)
    counts = template.routing
    for key in ("population", "generations"):
        if key not in counts:
            raise BuildError(f"{template_path}: [routing] has no {key}")
    copies = {name: spec.copy for name, spec in template.nets.items()}
    router = Router(plan, rules, tech.row, limits, STEP_NM, template.seed if seed is None else seed, copies)
    result = router.run(routes, counts["population"], counts["generations"])
    best = result.best
    print(f"build: {cell} routed, {result.candidates} candidates ({result.window_checks} window and "
          f"{result.full_checks} whole-cell checks), {result.cpu_seconds:.2f} s CPU, "
          f"{len(best.score.violations)} violations, {best.score.opens} opens")

    # views
    from rutile.layout import write_gds
    gds = write_gds(plan, best.routes, rules, tech, root / "build" / "gds" / f"{cell}.gds")
    lef = write_lef(gds, cell, port_table(template.netlist), root / "build" / "lef" / f"{cell}.lef", tech)

    figures = {
        "cell": cell, "sites": plan.width // tech.row.site, "width_um": plan.width / 1000,
        "area_um2": plan.width * plan.height / 1e6, "packed_um": placement.width / 1000,
        "place_cpu_s": placement.cpu_seconds, "place_candidates": placement.candidates,
        "route_cpu_s": result.cpu_seconds, "route_candidates": result.candidates,
        "window_checks": result.window_checks, "full_checks": result.full_checks,
        "violations": Counter(m.rule.split()[0] for m in best.score.violations),
        "open_count": best.score.opens, "length_um": best.score.length / 1000,
        "separation": best.score.separation, "history": result.history, "gds": gds, "lef": lef,
        "shared": placement.shared, "seed": template.seed if seed is None else seed,
    }
    write_report(figures, root / "build" / "cells" / cell / "report.md", tech)
    return figures


def write_report(figures: dict, path: Path, tech):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [
        ("width", f"{figures['width_um']:.2f} um ({figures['sites']} sites of {tech.row.site / 1000:.2f} um)"),
        ("area", f"{figures['area_um2']:.2f} um2"),
        ("packed width", f"{figures['packed_um']:.3f} um"),
        ("seed", str(figures["seed"])),
        ("placement", f"{figures['place_candidates']} candidates, {figures['place_cpu_s']:.2f} s CPU"),
        ("routing", f"{figures['route_candidates']} candidates, {figures['window_checks']} window checks, "
                    f"{figures['full_checks']} whole-cell checks, {figures['route_cpu_s']:.2f} s CPU"),
        ("router violations", ", ".join(f"{r} {n}" for r, n in sorted(figures["violations"].items())) or "none"),
        ("router opens", str(figures["open_count"])),
        ("wire length", f"{figures['length_um']:.2f} um"),
    ]
    lines = [f"# {figures['cell']} build report", "",
             "Written by `rutile build`. The router's own rule checks are listed here; the kit's DRC and LVS",
             "decks and sign-off judge the layout.", "",
             "| item | value |", "| --- | --- |"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    lines += ["", "## Routing cost by generation", "", "| generation | cost | violations | opens |",
              "| --- | --- | --- | --- |"]
    lines += [f"| {g} | {c} | {v} | {o} |" for g, c, v, o in figures["history"]]
    path.write_text("\n".join(lines) + "\n")


def build(cell: str, root: Path, decks: bool = True, seed: int | None = None) -> int:
    """Generate a cell and, unless told not to, run the kit's decks on it."""
    started = time.perf_counter()
    figures = generate(cell, seed, root)
    if figures["violations"] or figures["open_count"]:
        print(f"build: warning: the router left {sum(figures['violations'].values())} violations and "
              f"{figures['open_count']} opens in {cell}", file=sys.stderr)
    print(f"build: wrote {figures['gds']} and {figures['lef']} ({figures['sites']} sites)")
    if not decks:
        return 0
    tech = load()
    clean = run_decks(cell, figures["gds"], root / "build" / "schem" / f"{cell}.spice",
                      root / "build" / "cells" / cell, tech)
    print(f"build: {cell} {'clean' if clean else 'NOT clean'} in the kit's decks "
          f"({time.perf_counter() - started:.1f} s)")
    return 0 if clean else 1
