"""Cell build: schematic to GDS and LEF"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from rutile.errors import BuildError
from rutile.lef import write_lef
from rutile.modules import Frame, Rules
from rutile.netlist import parse, port_directions
from rutile.route import initial_routes
from rutile.route.cost import Limits
from rutile.route.optimise import Router
from rutile.route.wires import build_plan
from rutile.schem import current_netlist
from rutile.tech import load
from rutile.template import TemplateError, cell_of, nesting, read, template_path

# routing grid: slides and translations move in these steps
STEP_NM = 5

DECK_TIMEOUT_S = 600

# LEF use of the supply ports
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


def port_table(cells: dict, cell: str) -> list:
    """LEF direction and use of each port, from the schematic's pins."""
    table = []
    for port, direction in port_directions(cells, cell).items():
        use = SUPPLY_USE.get(port, "SIGNAL")
        if use != "SIGNAL" and direction != "INOUT":
            raise BuildError(f"{cell}: supply {port} is an {direction.lower()} in the schematic; use an iopin")
        table.append((port, direction, use))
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


def drc_errors(run_dir: Path, layout: str, cell: str) -> tuple[Counter, list[str]]:
    """Errors by rule in the DRC deck's merged result database, and the rule sets that it ran."""
    import klayout.rdb as rdb

    prefix = f"{layout}_{cell}_"
    merged = run_dir / f"{prefix}full.lyrdb"
    sets = sorted(path.stem.removeprefix(prefix) for path in run_dir.glob(f"{prefix}*.log"))
    if not merged.is_file():
        raise BuildError(f"the deck wrote no merged result database {merged.name}, so its errors can't be counted")
    if not sets:
        raise BuildError(f"the deck left no rule set log in {run_dir}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(merged))
    except RuntimeError as error:
        raise BuildError(f"can't read {merged.name}: {error}") from None
    errors = Counter(database.category_by_id(item.category_id()).name() for item in database.each_item())
    return errors, sets


def _kit_python() -> str:
    return os.environ.get("PYTHON_EXE") or shutil.which("python3")


def run_drc(gds: Path, cell: str, run_dir: Path, log: Path, tech) -> tuple[int, str]:
    """The kit's DRC deck without the density rules, in a fresh run folder."""
    deck = tech.pdk_root / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    return _deck([_kit_python(), str(deck), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
                  "--no_density"], log)


def run_decks(cell: str, gds: Path, schematic: Path, folder: Path, tech) -> bool:
    """The kit's DRC and LVS decks, with their verdicts as they print them."""
    kit = tech.pdk_root / "libs.tech" / "klayout" / "tech"
    python = _kit_python()

    # DRC
    drc_dir = folder / "drc"
    code, text = run_drc(gds, cell, drc_dir, folder / "drc.log", tech)
    verdict = [l for l in text.splitlines() if re.search(r"Violated rules|DRC Check", l)]
    print("\n".join(f"drc: {l.strip()}" for l in verdict) or "drc: the deck printed no verdict")
    try:
        errors, sets = drc_errors(drc_dir, gds.stem, cell)
    except BuildError as error:
        print(f"drc: {error}")
        drc_clean = False
    else:
        summary = f"drc: {sum(errors.values())} errors over the rule sets {', '.join(sets)}"
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(errors.items()))
        print(f"{summary} ({rules})" if rules else summary)
        drc_clean = code == 0 and not errors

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


@dataclass
class Laid:
    """A template placed and routed."""

    template: object
    placement: object
    plan: object
    result: object
    seed: int
    nested: dict = field(default_factory=dict)      # (template, seed) -> Nested
    tracks: dict = field(default_factory=dict)      # instance -> (nets over it, tracks it takes)


def lay_out(template_path: Path, seed: int | None, root: Path, tech) -> Laid:
    """Place and route one template, after its nested templates."""
    from rutile.place import place

    rules, frame, limits = Rules.from_tech(tech), Frame.from_tech(tech), Limits.from_tech(tech)
    cell = cell_of(template_path)
    template = read(template_path, current_netlist(cell, root, template_path))
    used_seed = template.seed if seed is None else seed

    layouts, nested = nested_layouts(template, root, tech)

    # placement
    placement = place(template, tech, used_seed, nested)
    print(f"build: {cell} placed in {placement.sites} sites, {placement.candidates} candidates, "
          f"{placement.cpu_seconds:.2f} s CPU")

    # routing
    plan = build_plan(placement, template.netlist, template, rules, frame, tech.row.site, template.pins)
    tracks = check_tracks(plan, limits) if template.instances else {}
    routes = initial_routes(plan, template, tech, STEP_NM)
    counts = template.routing
    for key in ("population", "generations"):
        if key not in counts:
            raise BuildError(f"{template_path}: [routing] has no {key}")
    router = Router(plan, rules, tech.row, limits, STEP_NM, used_seed, plan.copies)
    result = router.run(routes, counts["population"], counts["generations"])
    best = result.best
    print(f"build: {cell} routed, {result.candidates} candidates ({result.window_checks} window and "
          f"{result.full_checks} whole-cell checks), {result.cpu_seconds:.2f} s CPU, "
          f"{len(best.score.violations)} violations, {best.score.opens} opens")
    return Laid(template, placement, plan, result, used_seed, layouts, tracks)


def nested_layouts(template, root: Path, tech) -> tuple[dict, dict]:
    """The layouts of a template's instances, one for each nested template and seed."""
    layouts, nested = {}, {}
    for spec in template.instances:
        key = (spec.template, spec.seed)
        if key not in layouts:
            layouts[key] = nested_layout(spec.template, spec.seed, root, tech)
            figures = layouts[key].figures
            print(f"build: {template.cell}: nested {spec.template} seed {spec.seed}, {figures['sites']} sites, "
                  f"{figures['candidates']} candidates, {figures['cpu_s']:.2f} s CPU")
        nested[spec.name] = layouts[key]
    return layouts, nested


def nested_layout(cell: str, seed: int, root: Path, tech):
    """A template laid out on its own, as its parent takes it."""
    from rutile.layout import assemble
    from rutile.nest import Nested

    laid = lay_out(template_path(root, cell), seed, root, tech)
    plan, best, result = laid.plan, laid.result.best, laid.result
    if best.score.violations or best.score.opens:
        rules = sorted({m.rule.split()[0] for m in best.score.violations})
        raise BuildError(f"nested {cell} with seed {seed} keeps {len(best.score.violations)} violations "
                         f"({', '.join(rules) or 'none'}) and {best.score.opens} opens; a parent can't mend them")
    geometry = assemble(plan, best.routes, Rules.from_tech(tech), tech.row, frame=False)
    shapes = [(layer, box, net) for layer, boxes in geometry.shapes.items() for box, net in boxes]
    pads = {}
    for route in best.routes:
        points = route.points()
        for key, point in ((route.start, points[0]), (route.end, points[-1])):
            if plan.terminals[key].kind == "pin":
                pads.setdefault(plan.terminals[key].net, point)
    inner = sum(f.figures["candidates"] for f in laid.nested.values())
    figures = {"sites": plan.width // tech.row.site, "candidates": laid.placement.candidates + result.candidates + inner,
               "cpu_s": laid.placement.cpu_seconds + result.cpu_seconds
               + sum(f.figures["cpu_s"] for f in laid.nested.values())}
    return Nested(cell=cell, seed=seed, width=plan.width, shapes=shapes, gate_areas=list(geometry.gate_areas),
                  ports=list(laid.template.netlist.ports), pads=pads, classes=dict(plan.net_classes),
                  critical=laid.template.critical, copies=dict(plan.copies), figures=figures)


def track_count(height: int, limits) -> int:
    """Metal2 tracks across a cell between the top and bottom keep-outs."""
    room = height - 2 * limits.m2_keep - limits.m2_width
    return room // (limits.m2_width + limits.m2_space) + 1 if room >= 0 else 0


def _stretches(left: int, right: int, nets: dict) -> dict:
    """Where each net with a terminal outside the span runs over it."""
    reach = {}
    for net, extents in sorted(nets.items()):
        if not any(e[1] <= left or e[0] >= right for e in extents):
            continue
        low, high = max(left, min(e[0] for e in extents)), min(right, max(e[1] for e in extents))
        if low < high or (low == high and left < low < right):
            reach[net] = (low, high)
    return reach


def crossings(spans: dict, nets: dict) -> dict:
    """The most nets that share one point over each instance in Metal2.

    A net is over an instance from the instance's edge to its farthest
    terminal inside, or across the whole span when it goes on past, as long
    as one terminal lies outside. Spans and terminal extents are (left,
    right) in nm.
    """
    found = {}
    for name, (left, right) in spans.items():
        reach = _stretches(left, right, nets)

        # take the densest point, which lies at the start of some net's stretch
        best = []
        for x in sorted({low for low, _ in reach.values()} | {high for _, high in reach.values()}):
            here = [net for net, (low, high) in reach.items() if low <= x <= high]
            if len(here) > len(best):
                best = here
        found[name] = best
    return found


def blocked_tracks(boxes: list, x: int, height: int, limits) -> int:
    """Tracks that an instance's own Metal2 takes at one point.

    A track is taken when a Metal2 shape that spans x comes within Mn.b of
    the track's wire.
    """
    reach = limits.m2_width // 2 + limits.m2_space
    pitch = limits.m2_width + limits.m2_space
    taken = 0
    for index in range(track_count(height, limits)):
        centre = limits.m2_keep + limits.m2_width // 2 + index * pitch
        if any(box.left <= x <= box.right and box.bottom < centre + reach and box.top > centre - reach
               for box in boxes):
            taken += 1
    return taken


def track_demand(plan, limits) -> dict:
    """The point of most Metal2 demand over each instance: the parent nets there and the tracks that
    the instance's own Metal2 takes, as (nets, taken)."""
    from rutile.geometry import SUPPLIES

    nets = {}
    for terminal in plan.terminals.values():
        if terminal.net in SUPPLIES:
            continue
        area = next(iter(terminal.areas.values()))
        nets.setdefault(terminal.net, []).append((area.x0, area.x1))
    fixed = [box for layer, box, _ in getattr(plan, "fixed", ()) if layer == "metal2"]
    demand = {}
    for name, here in plan.instances.items():
        left, right = here.x, here.x + here.nested.width
        reach = _stretches(left, right, nets)
        boxes = [box for box in fixed if box.right >= left and box.left <= right]

        # find the point of most demand: parent nets there plus the tracks the instance takes
        points = {low for low, _ in reach.values()} | {high for _, high in reach.values()}
        points |= {min(max(edge, left), right) for box in boxes for edge in (box.left, box.right)}
        worst = ([], 0)
        for x in sorted(points):
            over = [net for net, (low, high) in reach.items() if low <= x <= high]
            taken = blocked_tracks(boxes, x, plan.height, limits)
            if len(over) + taken > len(worst[0]) + worst[1]:
                worst = (over, taken)
        demand[name] = worst
    return demand


def check_tracks(plan, limits) -> dict:
    """Stop before routing where the nets over an instance, with the instance's own Metal2,
    outnumber the Metal2 tracks; return the demand over each instance."""
    tracks = track_count(plan.height, limits)
    demand = track_demand(plan, limits)
    full = []
    for name, (over, taken) in demand.items():
        if len(over) + taken > tracks:
            own = f", where its own Metal2 takes {taken}" if taken else ""
            full.append(f"{len(over)} nets run over instance {name} ({', '.join(over)}){own}")
    if full:
        raise BuildError(f"{plan.cell}: {'; '.join(full)}, but only {tracks} Metal2 tracks fit between "
                         "the keep-outs")
    return demand


def generate(cell: str, seed: int | None, root: Path) -> dict:
    """Place, route and draw one cell; return its figures."""
    tech = load()
    rules = Rules.from_tech(tech)
    path = template_path(root, cell)
    nesting(path)
    laid = lay_out(path, seed, root, tech)
    template, placement, plan, result = laid.template, laid.placement, laid.plan, laid.result
    best = result.best

    # views
    from rutile.layout import write_gds
    gds = write_gds(plan, best.routes, rules, tech, root / "build" / "gds" / f"{cell}.gds")
    cells = parse(current_netlist(cell, root, path).read_text(), f"build/schem/{cell}.spice")
    lef = write_lef(gds, cell, port_table(cells, cell), root / "build" / "lef" / f"{cell}.lef", tech)

    figures = {
        "cell": cell, "sites": plan.width // tech.row.site, "width_um": plan.width / 1000,
        "area_um2": plan.width * plan.height / 1e6, "packed_um": placement.width / 1000,
        "place_cpu_s": placement.cpu_seconds, "place_candidates": placement.candidates,
        "route_cpu_s": result.cpu_seconds, "route_candidates": result.candidates,
        "window_checks": result.window_checks, "full_checks": result.full_checks,
        "violations": Counter(m.rule.split()[0] for m in best.score.violations),
        "open_count": best.score.opens, "length_um": best.score.length / 1000,
        "separation": best.score.separation, "history": result.history, "gds": gds, "lef": lef,
        "shared": placement.shared, "seed": laid.seed,
        "nested": [(name, seed, n.figures) for (name, seed), n in laid.nested.items()],
        "spacing": placement.spacing, "tracks": laid.tracks,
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
    for name, seed, nested in figures.get("nested", []):
        rows.append((f"nested {name}, seed {seed}", f"{nested['sites']} sites, {nested['candidates']} candidates, "
                                                     f"{nested['cpu_s']:.2f} s CPU"))
    spacing = figures.get("spacing")
    if spacing is not None:
        rows.append(("copy spacing", f"{spacing.value:.3f} um (limit {spacing.limit} um), {spacing.nearest.first} "
                                     f"copy {spacing.nearest.first_copy} to {spacing.nearest.second} copy "
                                     f"{spacing.nearest.second_copy}"))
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


def place_template(template_path, root: Path, seed: int | None = None):
    """Place a template and write its placement, report and picture under the project's build/."""
    from rutile.place import draw, place, write_json, write_report

    template_path = Path(template_path)
    if not template_path.is_file():
        raise TemplateError(f"missing template {template_path}")
    cell = cell_of(template_path)
    template = read(template_path, current_netlist(cell, root, template_path.resolve()))
    tech = load()
    nested = {}
    if template.instances:
        nesting(template_path)
        _, nested = nested_layouts(template, root, tech)
    placement = place(template, tech, seed, nested)
    used_seed = template.seed if seed is None else seed

    folder = root / "build" / "place" / template.cell
    folder.mkdir(parents=True, exist_ok=True)
    write_json(placement, used_seed, folder / "placement.json")
    write_report(placement, tech, used_seed, folder / "report.md")
    draw(placement, tech, folder / "placement.png")

    row = tech.row
    print(f"place: {placement.cell} packed {placement.width / 1000:.3f} um in {placement.sites} sites "
          f"({placement.sites * row.site / 1000:.2f} um), {len(placement.shared)} shared columns, "
          f"{placement.candidates} candidates, {placement.cpu_seconds:.2f} s CPU -> {folder}")
    return placement
