"""Copy spacing study"""

from __future__ import annotations

import math
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from rutile.errors import RutileError
from rutile.gds import open_cell
from rutile.layout import COPY_PROPERTY, NET_PROPERTY
from rutile.nest import parent_net
from rutile.netlist import NetlistError, parse
from rutile.place.spacing import LIMITS, PlaceError, figure_name, spacing_rows
from rutile.template import TemplateError, read, template_path


class SpacingError(RutileError):
    """The spacing study can't measure a cell."""


@dataclass(frozen=True)
class Shape:
    """A drawn shape of a critical net."""

    polygon: kdb.Polygon
    layer: str
    net: str
    copy: int


@dataclass(frozen=True)
class Pair:
    """The closest two shapes of different copies, and where they come closest."""

    distance: float          # nm, edge to edge
    first: Shape
    second: Shape
    near: tuple              # closest point on the first shape, nm
    far: tuple               # closest point on the second shape, nm

    @property
    def um(self) -> float:
        """The distance in um, rounded down to the nm, so a figure never reads above the layout."""
        return math.floor(self.distance + 1e-9) / 1000


@dataclass
class Study:
    cell: str
    gds: Path
    nets: dict               # critical net -> copy, from the templates
    shapes: list
    nearest: Pair
    by_copies: dict          # (copy, copy) -> Pair
    limit: float | None      # um
    source: str              # where the limit came from

    @property
    def met(self) -> bool | None:
        return None if self.limit is None else self.nearest.um >= self.limit


# distance between shapes
def _point_segment(point: tuple, start: tuple, end: tuple) -> tuple:
    """Distance from a point to a segment, with the segment's closest point."""
    (px, py), (ax, ay), (bx, by) = point, start, end
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    x, y = ax + t * dx, ay + t * dy
    return math.hypot(px - x, py - y), (x, y)


def gap(first: kdb.Polygon, second: kdb.Polygon) -> tuple:
    """Euclidean edge-to-edge distance of two polygons, with the closest points.

    Polygons that touch, overlap or hold one another are 0 apart.
    """
    if first.touches(second):
        point = (first.bbox() & second.bbox()).center()
        return 0.0, (point.x, point.y), (point.x, point.y)
    best = (math.inf, None, None)
    for edge in first.each_edge():
        a, b = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
        for other in second.each_edge():
            c, d = (other.p1.x, other.p1.y), (other.p2.x, other.p2.y)
            for point, start, end, ours in ((a, c, d, True), (b, c, d, True), (c, a, b, False), (d, a, b, False)):
                distance, foot = _point_segment(point, start, end)
                if distance < best[0]:
                    best = (distance, point, foot) if ours else (distance, foot, point)
    return best


def nearest(shapes: list) -> Pair | None:
    """The closest pair of shapes of different copies, or None with fewer than two copies.

    Ties go to the pair whose shapes come first by place, layer and net, so
    the answer does not hang on the order of the list.
    """
    def order(shape):
        box = shape.polygon.bbox()
        return box.left, box.bottom, box.right, box.top, shape.layer, shape.net, shape.copy

    shapes = sorted(shapes, key=order)
    best = None
    for index, shape in enumerate(shapes):
        box = shape.polygon.bbox()
        for other in shapes[index + 1:]:
            # stop once every later shape starts too far right to beat the best
            if best is not None and other.polygon.bbox().left - box.right > best.distance:
                break
            if other.copy == shape.copy:
                continue
            distance, near, far = gap(shape.polygon, other.polygon)
            if best is None or distance < best.distance:
                first, second = (shape, other) if shape.copy < other.copy else (other, shape)
                if first is not shape:
                    near, far = far, near
                best = Pair(distance, first, second, near, far)
    return best


# critical nets from the templates
def critical_nets(root: Path, cell: str) -> dict:
    """Every net of a cell that belongs to a copy, by parent net, from its templates."""
    netlist = root / "build" / "schem" / f"{cell}.spice"
    try:
        subckts = parse(netlist.read_text(), str(netlist))
    except FileNotFoundError:
        raise SpacingError(f"missing netlist {netlist} (run 'rutile build {cell}' first)") from None
    except NetlistError as error:
        raise SpacingError(str(error)) from None
    return _copies(root, cell, subckts)[1]


def _copies(root: Path, cell: str, subckts: dict) -> tuple:
    """A template's critical nets and the copy of each net that has one."""
    if cell not in subckts:
        raise SpacingError(f"the schematic netlist of the cell has no .subckt {cell}")
    try:
        template = read(template_path(root, cell), subckts[cell])
    except TemplateError as error:
        raise SpacingError(str(error)) from None
    found = {name: spec.copy for name, spec in template.nets.items() if spec.copy is not None}

    # nested templates: their own copies, and their critical nets in this instance's copy
    for spec in template.instances:
        _, pins = template.netlist.instances[spec.name]
        critical, deeper = _copies(root, spec.template, subckts)
        ports = dict(zip(subckts[spec.template].ports, pins))
        found.update({parent_net(spec.name, ports, net): copy for net, copy in deeper.items()})
        if spec.copy is not None:
            found.update({parent_net(spec.name, ports, net): spec.copy for net in critical})
    return template.critical, found


# shapes from the GDS
def read_shapes(gds: Path, cell: str, layers: dict) -> list:
    """(polygon, layer, net, copy) of every shape of a cell with a net property.

    The copy is None where the shape carries no copy property.
    """
    layout, top = open_cell(gds, cell, SpacingError)
    names = {number: name for name, number in layers.items()}

    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            net = shape.property(NET_PROPERTY)
            if net is not None and (shape.is_box() or shape.is_polygon() or shape.is_path()):
                copy = shape.property(COPY_PROPERTY)
                found.append((shape.polygon.transformed(shapes.trans()), layer, str(net),
                              None if copy is None else str(copy)))
            shapes.next()
    return found


def critical_shapes(found: list, nets: dict, gds: Path) -> list:
    """The shapes of the critical nets, each with its copy; every net must have one."""
    if not found:
        raise SpacingError(f"no shape of {gds} carries a net property (GDS attribute {NET_PROPERTY}), "
                           "so its nets can't be told apart")
    shapes = []
    for polygon, layer, net, copy in found:
        if net not in nets:
            continue
        if copy is not None and copy != str(nets[net]):
            raise SpacingError(f"a {layer} shape of {net} in {gds} carries copy {copy}, but the templates "
                               f"give copy {nets[net]}")
        shapes.append(Shape(polygon, layer, net, nets[net]))
    missing = sorted(set(nets) - {shape.net for shape in shapes})
    if missing:
        raise SpacingError(f"critical net {', '.join(missing)} has no shape in {gds}")
    return shapes


def project_limit(root: Path, cell: str) -> tuple:
    """The specification's least spacing for a cell, um, and its source; None without a row."""
    path = root / LIMITS
    if not path.is_file():
        return None, "no limits file"
    try:
        rows = spacing_rows(path)
    except PlaceError as error:
        raise SpacingError(str(error)) from None
    figure = figure_name(cell)
    if figure not in rows:
        return None, f"no row for {figure} in {LIMITS}"
    return rows[figure], f"specification row of {figure}"


def measure(root: Path, cell: str, layers: dict, limit: float | None = None) -> Study:
    """Measure the least distance between critical shapes of different copies."""
    nets = critical_nets(root, cell)
    if not nets:
        raise SpacingError(f"{cell} has no critical net with a copy in its templates, so there is no spacing "
                           "to measure")
    if len(set(nets.values())) < 2:
        raise SpacingError(f"the critical nets of {cell} all belong to copy {next(iter(nets.values()))}")
    gds = root / "build" / "gds" / f"{cell}.gds"
    shapes = critical_shapes(read_shapes(gds, cell, layers), nets, gds)

    # the closest pair overall and for each pair of copies
    by_copies = {}
    for first, second in combinations(sorted(set(nets.values())), 2):
        pair = nearest([s for s in shapes if s.copy in (first, second)])
        by_copies[(first, second)] = pair
    best = min(by_copies.values(), key=lambda pair: pair.distance)
    source = "--limit"
    if limit is None:
        limit, source = project_limit(root, cell)
    return Study(cell, gds, nets, shapes, best, by_copies, limit, source)


def _place(pair: Pair) -> str:
    (x0, y0), (x1, y1) = pair.near, pair.far
    return f"({x0 / 1000:.3f}, {y0 / 1000:.3f}) to ({x1 / 1000:.3f}, {y1 / 1000:.3f}) um"


def report(study: Study, root: Path) -> str:
    """The study's page, build/spacing/CELL.md."""
    pair = study.nearest
    if study.limit is None:
        verdict = f"none ({study.source})"
    else:
        verdict = f"{study.limit:.3f} um ({study.source}), {'met' if study.met else 'NOT met'}"
    gds = study.gds.relative_to(root) if study.gds.is_relative_to(root) else study.gds
    lines = [f"# {study.cell} copy spacing", "",
             f"Written by `rutile spacing {study.cell}` from {gds}. The figure is the least Euclidean "
             "distance, edge to edge and on any layers, between drawn shapes of critical nets of different "
             "copies. A shape's net is its GDS net property, and the templates say which nets are critical "
             "and which copy each belongs to.", "",
             "| item | value |", "| --- | --- |",
             f"| least distance | {pair.um:.3f} um |",
             f"| limit | {verdict} |",
             f"| first | {pair.first.net} (copy {pair.first.copy}) on {pair.first.layer} |",
             f"| second | {pair.second.net} (copy {pair.second.copy}) on {pair.second.layer} |",
             f"| place | {_place(pair)} |", "",
             "## By pair of copies", "",
             "| copies | least distance | nets | layers |", "| --- | --- | --- | --- |"]
    for (first, second), found in sorted(study.by_copies.items()):
        lines.append(f"| {first} and {second} | {found.um:.3f} um | {found.first.net}, {found.second.net} "
                     f"| {found.first.layer}, {found.second.layer} |")
    lines += ["", "## Critical nets", "", "| net | copy | shapes | layers |", "| --- | --- | --- | --- |"]
    for net, copy in sorted(study.nets.items(), key=lambda item: (item[1], item[0])):
        own = [s for s in study.shapes if s.net == net]
        layers = sorted({s.layer for s in own})
        lines.append(f"| {net} | {copy} | {len(own)} | {', '.join(layers)} |")
    return "\n".join(lines) + "\n"


def run(root: Path, cell: str, layers: dict, limit: float | None = None) -> int:
    """Measure a cell, write its page and print its figure; 1 when it is under the limit."""
    study = measure(root, cell, layers, limit)
    path = root / "build" / "spacing" / f"{cell}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(study, root))
    pair = study.nearest
    print(f"spacing: {len(study.shapes)} shapes of {len(study.nets)} critical nets in "
          f"{len(set(study.nets.values()))} copies")
    print(f"spacing: closest {pair.first.net} (copy {pair.first.copy}, {pair.first.layer}) and "
          f"{pair.second.net} (copy {pair.second.copy}, {pair.second.layer}), {_place(pair)}")
    print(f"spacing: wrote {path}")
    print(f"{cell}_min_um = {pair.um:.3f}")
    if study.met is False:
        print(f"spacing: {cell} is under the limit: {pair.um:.3f} um against {study.limit:.3f} um "
              f"({study.source})")
        return 1
    return 0
