"""Device placement"""

from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from rutile.modules import Frame, Rules
from rutile.place.bstar import Block, band_span
from rutile.place.genetic import Problem, needs_contact, optimise
from rutile.place.spacing import PlaceError, Spacing, guard as spacing_guard
from rutile.tech import Tech, load
from rutile.template import Template, TemplateError, cell_of, read

__all__ = ["Placement", "PlaceError", "place", "command", "needs_contact"]


@dataclass
class Placement:
    cell: str
    modules: dict      # device -> chosen Module
    x: dict            # device -> box left, nm
    level: dict        # device -> level in its band, nm
    order: list        # preorder
    width: int         # packed width, nm
    sites: int         # width in whole sites
    shared: list       # (left device, right device, net, contacted)
    history: list      # best fitness per generation
    candidates: int
    cpu_seconds: float
    operations: int    # contour operations of the best packing
    nested: dict = field(default_factory=dict)     # instance -> Nested layout
    spacing: Spacing | None = None                 # copy spacing, None below two copies


def place(template: Template, tech: Tech, seed: int | None = None, nested: dict | None = None,
          limits: Path | None = None) -> Placement:
    """Choose a module per device and pack the template's tree.

    Each nested instance is one node of the tree, as wide as its own
    layout and spanning both bands. Where two or more copies have critical
    shapes, their spacing must meet the limit in the limits file, which
    defaults to signoff/rutile.limits.toml of the template's project.
    """
    nested = nested or {}
    missing = [i.name for i in template.instances if i.name not in nested]
    if missing:
        raise TemplateError(f"{template.path}: instance {', '.join(missing)} has no nested layout")
    counts = template.genetic
    missing = [key for key in ("population", "generations") if key not in counts]
    if missing:
        raise TemplateError(f"{template.path}: [genetic] has no {' or '.join(missing)}")

    frame = Frame.from_tech(tech)
    room = max(frame.band_room("n"), frame.band_room("p"))
    blocks = {i.name: Block("np", nested[i.name].width, room) for i in template.instances}
    guard = spacing_guard(template, nested, limits)
    problem = Problem(template, Rules.from_tech(tech), frame, blocks, guard)
    search = optimise(problem, counts["population"], counts["generations"],
                      template.seed if seed is None else seed)
    best = search.best
    packing = best.packing

    # stop on a copy spacing under the limit
    spacing = guard.measure(packing.x) if guard else None
    if spacing and not spacing.met:
        raise PlaceError(f"{template.path}: {spacing.figure} is {spacing.value:.3f} um, under the limit of "
                         f"{spacing.limit} um, between {spacing.nearest.first} (copy {spacing.nearest.first_copy}) "
                         f"and {spacing.nearest.second} (copy {spacing.nearest.second_copy}); "
                         "change the instances' order or orientation")
    # shift the packing past the free sites at the left edge
    site = tech.row.site
    left = template.left_sites * site
    x = {name: value + left for name, value in packing.x.items()}
    return Placement(cell=template.cell, modules=best.modules, x=x, level=packing.level,
                     order=packing.order, width=packing.width + left, sites=-(-(packing.width + left) // site),
                     shared=best.shared, history=search.history, candidates=search.candidates,
                     cpu_seconds=search.cpu_seconds, operations=packing.operations,
                     nested={i.name: nested[i.name] for i in template.instances}, spacing=spacing)


def write_json(placement: Placement, seed: int, path: Path):
    data = {
        "cell": placement.cell,
        "seed": seed,
        "modules": {name: {"name": m.name, "fingers": m.fingers, "flip": m.flip, "band": m.band}
                    for name, m in placement.modules.items()},
        "x": placement.x,
        "level": placement.level,
        "order": placement.order,
        "width": placement.width,
        "sites": placement.sites,
        "shared": [list(joint) for joint in placement.shared],
        "history": placement.history,
        "candidates": placement.candidates,
        "cpu_seconds": placement.cpu_seconds,
        "operations": placement.operations,
    }
    path.write_text(json.dumps(data, indent=2) + "\n")


def write_report(placement: Placement, tech: Tech, seed: int, path: Path):
    row = tech.row
    cell_width = placement.sites * row.site
    area = cell_width * row.height / 1e6
    lines = [
        f"# {placement.cell} placement",
        "",
        f"The devices of {placement.cell} are packed into {placement.width / 1000:.3f} um, which "
        f"rounds up to {placement.sites} sites of {row.site / 1000:.2f} um. "
        f"The cell is {cell_width / 1000:.2f} um wide and {row.height / 1000:.2f} um high.",
        "",
        "| quantity | value |",
        "| --- | --- |",
        f"| packed width | {placement.width / 1000:.3f} um |",
        f"| cell width | {cell_width / 1000:.2f} um ({placement.sites} sites) |",
        f"| cell area | {area:.2f} um2 |",
        f"| shared columns | {len(placement.shared)} |",
        f"| seed | {seed} |",
        f"| candidates evaluated | {placement.candidates} |",
        f"| CPU time | {placement.cpu_seconds:.3f} s |",
        f"| contour operations | {placement.operations} |",
        f"| copy spacing | {spacing_text(placement.spacing)} |",
        "",
        "## Modules",
        "",
        "| device | module | band | x (um) | level (um) |",
        "| --- | --- | --- | --- | --- |",
    ]
    for name in placement.order:
        if name in placement.nested:
            lines.append(f"| {name} | {placement.nested[name].cell} (nested) | np | {placement.x[name] / 1000:.3f} | "
                         f"{placement.level[name] / 1000:.3f} |")
            continue
        module = placement.modules[name]
        lines.append(f"| {name} | {module.name} | {module.band} | {placement.x[name] / 1000:.3f} | "
                     f"{placement.level[name] / 1000:.3f} |")
    lines += ["", "## Shared columns", ""]
    if placement.shared:
        lines += ["| left | right | net | contact |", "| --- | --- | --- | --- |"]
        lines += [f"| {left} | {right} | {net} | {'yes' if contacted else 'no'} |"
                  for left, right, net, contacted in placement.shared]
    else:
        lines.append("No two neighbours share a diffusion column.")
    lines += ["", "## Best fitness per generation", "",
              "Fitness is the packed width in nm plus the penalties for band overflow, "
              "gate misalignment, wire length and any copy spacing shortfall. Generation 0 is the random first population.",
              "", "| generation | best fitness |", "| --- | --- |"]
    lines += [f"| {number} | {fitness:.1f} |" for number, fitness in enumerate(placement.history)]
    path.write_text("\n".join(lines) + "\n")


def spacing_text(spacing: Spacing | None) -> str:
    if spacing is None:
        return "none (fewer than two copies)"
    nearest = spacing.nearest
    return (f"{spacing.value:.3f} um ({spacing.figure}, limit {spacing.limit} um), {nearest.first} copy "
            f"{nearest.first_copy} to {nearest.second} copy {nearest.second_copy}")


def draw(placement: Placement, tech: Tech, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    frame = Frame.from_tech(tech)
    margin = Rules.from_tech(tech).margin
    row = tech.row
    scale = 1e-3
    cell_width = placement.sites * row.site
    figure, axes = plt.subplots(figsize=(max(4.0, cell_width / 600), 6))

    # draw the row frame and the well edge
    axes.add_patch(Rectangle((0, 0), cell_width * scale, row.height * scale, fill=False, color="black"))
    axes.axhline(row.nwell_bottom * scale, color="gray", linestyle="--", linewidth=0.8)
    axes.axhspan(row.nwell_bottom * scale, row.height * scale, color="khaki", alpha=0.25)

    # draw modules, actives and gates
    colours = {"n": "tab:green", "p": "tab:orange"}
    for name in placement.order:
        if name in placement.nested:
            x, width = placement.x[name], placement.nested[name].width
            axes.add_patch(Rectangle((x * scale, 0), width * scale, row.height * scale, fill=False,
                                     edgecolor="tab:blue", linestyle="--"))
            axes.text((x + width / 2) * scale, row.height * scale / 2, f"{name}\n{placement.nested[name].cell}",
                      ha="center", va="center", fontsize=7)
            continue
        module = placement.modules[name]
        x, level = placement.x[name], placement.level[name]
        bottom, top = band_span(frame, module.band, level, module.height, module.anchor)
        axes.add_patch(Rectangle((x * scale, bottom * scale), module.width * scale, (top - bottom) * scale,
                                 fill=False, edgecolor=colours[module.band], linestyle=":"))
        axes.add_patch(Rectangle(((x + margin) * scale, bottom * scale), (module.width - 2 * margin) * scale,
                                 (top - bottom) * scale, color=colours[module.band], alpha=0.35))
        for gate in module.gates:
            axes.plot([(x + gate) * scale] * 2, [(bottom - 180) * scale, (top + 180) * scale],
                      color="red", linewidth=1.0)
        label_y = bottom - 350 if module.band == "n" else top + 250
        axes.text((x + module.width / 2) * scale, label_y * scale, f"{name}\n{module.gate_net}",
                  ha="center", va="center", fontsize=7)

    axes.set_xlim(-0.3, cell_width * scale + 0.3)
    axes.set_ylim(-0.3, row.height * scale + 0.3)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{placement.cell}: {placement.sites} sites, {len(placement.shared)} shared columns")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
