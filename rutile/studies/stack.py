"""Power grid via stack over the rails"""

from __future__ import annotations

import math
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from rutile.build import drc_errors, run_drc
from rutile.errors import BuildError, RutileError
from rutile.gds import open_cell
from rutile.project import cores, flow_platform
from rutile.tech import HERE, KITS, TechError, load, read_layer_props

# the grid's rails, the stripes that cross them and the layer whose tracks set the positions
RAIL_LAYER = "Metal1"
STRIPE_LAYER = "TopMetal1"
TRACK_LAYER = "Metal2"

OPENROAD_TIMEOUT_S = 300

# Stacks of one layout, and the instances that hold them, stand 5 um apart, three times
# TopMetal1's space (TM1.b), so that no rule acts between two stacks.
GAP_NM = 5000

# markers listed one by one for each layout before the rest are only counted
LISTED = 40

TOKEN = re.compile(r"[();]|[^\s();]+")


class StackError(RutileError):
    """The stack check can't run or can't read what it ran."""


@dataclass(frozen=True)
class Via:
    """A via of the grid's DEF, its shapes around its origin in nm."""

    name: str
    bottom: str
    cut: str
    top: str
    shapes: tuple          # (layer, kdb.Box)


@dataclass(frozen=True)
class Stack:
    """The grid's stack at a stripe crossing a rail, shapes around the crossing in nm."""

    vias: tuple            # names, from the rail up
    shapes: tuple          # (layer, kdb.Box)
    rail_width: int
    stripe_width: int
    pitch: int             # step of the Metal2 tracks across x
    crossing: tuple        # (net, x, y) of the crossing that the shapes were taken from

    def box(self, layer: str | None = None) -> kdb.Box:
        box = kdb.Box()
        for name, shape in self.shapes:
            if layer is None or name == layer:
                box += shape
        return box

    def outline(self) -> kdb.Box:
        """The stack with the stripe over its height."""
        box = self.box()
        return box + kdb.Box(-self.stripe_width // 2, box.bottom, self.stripe_width // 2, box.top)


# grid run
def platform_folder(kit: str) -> Path:
    """The flow's platform of the kit, under $FLOW_HOME/platforms."""
    folder = flow_platform(kit)
    if not folder.is_dir():
        raise StackError(f"no flow platform {folder} (set FLOW_HOME to the flow's folder)")
    return folder


def grid_script(platform: Path, folder: Path, site: str) -> str:
    return "\n".join([
        "# Written by rutile stack: the platform's power grid on a tiny floorplan",
        f"read_lef {{{platform / 'lef' / 'sg13g2_tech.lef'}}}",
        f"read_lef {{{platform / 'lef' / 'sg13g2_stdcell.lef'}}}",
        f"read_verilog {{{folder / 'grid.v'}}}",
        "link_design grid",
        f"initialize_floorplan -die_area {{0 0 120 120}} -core_area {{20 20 100 100}} -site {site}",
        f"source {{{platform / 'make_tracks.tcl'}}}",
        f"source {{{platform / 'pdn.tcl'}}}",
        "pdngen",
        f"write_def {{{folder / 'grid.def'}}}",
    ]) + "\n"


def run_grid(folder: Path, platform: Path, site: str) -> Path:
    """Run pdngen with the platform's pdn.tcl on one inverter and return the DEF it wrote."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise StackError("openroad is not on PATH, so the platform's via stack can't be built")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "grid.v").write_text("// Written by rutile stack: one kit inverter for the grid run\n"
                                   "module grid (input a, output y);\n"
                                   "  sg13g2_inv_1 inverter (.A(a), .Y(y));\n"
                                   "endmodule\n")
    script = folder / "grid.tcl"
    script.write_text(grid_script(platform, folder, site))
    log = folder / "grid.log"
    try:
        run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                             capture_output=True, text=True, timeout=OPENROAD_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StackError(f"openroad ran past {OPENROAD_TIMEOUT_S} s on {script}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = " | ".join((run.stdout + run.stderr).strip().splitlines()[-3:])
        raise StackError(f"openroad stopped with status {run.returncode} on {script} ({tail}); see {log}")
    definition = folder / "grid.def"
    if not definition.is_file():
        raise StackError(f"openroad wrote no {definition}; see {log}")
    return definition


# DEF reading
def _integer(text: str, what: str, source: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise StackError(f"{source}: {what} is not a whole number: {text!r}") from None


def _section(text: str, name: str, source: str) -> list:
    """The statements of a DEF section, each a list of tokens."""
    found = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if found is None:
        raise StackError(f"{source} has no complete {name} section")
    statements, current = [], []
    for token in TOKEN.findall(found.group(1)):
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current:
        raise StackError(f"{source}: the {name} section ends inside a statement ({' '.join(current[:6])} ...)")
    for statement in statements:
        if len(statement) < 2 or statement[0] != "-":
            raise StackError(f"{source}: can't read {name} statement {' '.join(statement[:6])!r}")
    return statements


def _groups(tokens: list) -> list:
    """Tokens split at '+' into (keyword, arguments)."""
    groups = []
    for token in tokens:
        if token == "+":
            groups.append([])
        elif groups:
            groups[-1].append(token)
        else:
            return []
    return [(group[0], group[1:]) for group in groups if group] if all(groups) else []


def _point(tokens: list, start: int, source: str) -> tuple:
    if tokens[start + 3:start + 4] != [")"] or tokens[start] != "(":
        raise StackError(f"{source}: can't read a point at {' '.join(tokens[start:start + 4])!r}")
    return tokens[start + 1], tokens[start + 2]


def read_vias(statements: list, scale, source: str) -> dict:
    """Vias of the VIAS section by name, built from their via rule or rectangles."""
    counts = {"VIARULE": 1, "CUTSIZE": 2, "LAYERS": 3, "CUTSPACING": 2, "ENCLOSURE": 4, "ROWCOL": 2,
              "ORIGIN": 2, "OFFSET": 4}
    vias = {}
    for statement in statements:
        name, groups = statement[1], _groups(statement[2:])
        if not groups:
            raise StackError(f"{source}: can't read via {name}")
        values, rects = {}, []
        for keyword, arguments in groups:
            if keyword == "RECT":
                if len(arguments) != 9:
                    raise StackError(f"{source}: via {name} has a garbled RECT")
                (x0, y0), (x1, y1) = _point(arguments, 1, source), _point(arguments, 5, source)
                numbers = [scale(value, f"via {name} RECT") for value in (x0, y0, x1, y1)]
                rects.append((arguments[0], kdb.Box(*numbers)))
            elif keyword in counts:
                if len(arguments) != counts[keyword]:
                    raise StackError(f"{source}: via {name} {keyword} takes {counts[keyword]} values, "
                                     f"not {len(arguments)}")
                values[keyword] = arguments
            else:
                raise StackError(f"{source}: via {name} has {keyword}, which this check does not read")
        if rects:
            if values:
                raise StackError(f"{source}: via {name} mixes rectangles with a via rule")
            layers = list(dict.fromkeys(layer for layer, _ in rects))
            if len(layers) != 3:
                raise StackError(f"{source}: via {name} has shapes on {len(layers)} layers, not 3")
            vias[name] = Via(name, layers[0], layers[1], layers[2], tuple(rects))
        else:
            vias[name] = _rule_via(name, values, scale, source)
    return vias


def _rule_via(name: str, values: dict, scale, source: str) -> Via:
    missing = [key for key in ("CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE") if key not in values]
    if missing:
        raise StackError(f"{source}: via {name} has no {', '.join(missing)}")
    width, height = (scale(v, f"via {name} CUTSIZE") for v in values["CUTSIZE"])
    across, up = (scale(v, f"via {name} CUTSPACING") for v in values["CUTSPACING"])
    bottom_x, bottom_y, top_x, top_y = (scale(v, f"via {name} ENCLOSURE") for v in values["ENCLOSURE"])
    rows, columns = (_integer(v, f"via {name} ROWCOL", source) for v in values.get("ROWCOL", ("1", "1")))
    origin_x, origin_y = (scale(v, f"via {name} ORIGIN") for v in values.get("ORIGIN", ("0", "0")))
    offsets = [scale(v, f"via {name} OFFSET") for v in values.get("OFFSET", ("0",) * 4)]
    if rows < 1 or columns < 1:
        raise StackError(f"{source}: via {name} has {rows} rows and {columns} columns")

    # cut array centred on the origin
    array_width = columns * width + (columns - 1) * across
    array_height = rows * height + (rows - 1) * up
    if array_width % 2 or array_height % 2:
        raise StackError(f"{source}: via {name}'s cut array ({array_width} x {array_height} nm) has no centre "
                         "on the nm grid")
    left, bottom = -array_width // 2, -array_height // 2
    bottom_layer, cut_layer, top_layer = values["LAYERS"]
    shapes = []
    for row in range(rows):
        for column in range(columns):
            x, y = left + column * (width + across), bottom + row * (height + up)
            shapes.append((cut_layer, kdb.Box(x, y, x + width, y + height)))
    array = kdb.Box(left, bottom, left + array_width, bottom + array_height)
    shapes.append((bottom_layer, array.enlarged(bottom_x, bottom_y).moved(offsets[0], offsets[1])))
    shapes.append((top_layer, array.enlarged(top_x, top_y).moved(offsets[2], offsets[3])))
    moved = tuple((layer, box.moved(origin_x, origin_y)) for layer, box in shapes)
    return Via(name, bottom_layer, cut_layer, top_layer, moved)


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    width: int
    shape: str
    points: tuple          # ((x, y), ...) nm


@dataclass(frozen=True)
class Placed:
    net: str
    via: str
    x: int
    y: int


def read_wiring(statements: list, scale, source: str) -> tuple[list, list]:
    """Wires and placed vias of every special net."""
    wires, placed = [], []
    for statement in statements:
        net, tokens = statement[1], statement[2:]
        index = 0
        while index < len(tokens):
            token = tokens[index]
            if token == "+" and tokens[index + 1:index + 2] and tokens[index + 1] in ("ROUTED", "FIXED", "COVER"):
                index = _read_route(net, tokens, index + 2, scale, source, wires, placed)
            elif token == "+" and tokens[index + 1:index + 2] and tokens[index + 1] in ("RECT", "POLYGON", "VIA",
                                                                                         "SHIELD"):
                raise StackError(f"{source}: net {net} has a {tokens[index + 1]} shape, which this check does "
                                 "not read")
            else:
                index += 1
    return wires, placed


def _read_route(net, tokens, index, scale, source, wires, placed) -> int:
    """Read one net's routed wiring from index; return where it ends."""
    while True:
        if index + 1 >= len(tokens):
            raise StackError(f"{source}: net {net}'s wiring ends early")
        layer = tokens[index]
        width = scale(tokens[index + 1], f"net {net} {layer} width")
        index += 2
        shape = ""
        while tokens[index:index + 1] == ["+"] and tokens[index + 1:index + 2] and \
                tokens[index + 1] in ("SHAPE", "STYLE", "MASK"):
            if index + 2 >= len(tokens):
                raise StackError(f"{source}: net {net}'s wiring ends after + {tokens[index + 1]}")
            if tokens[index + 1] == "SHAPE":
                shape = tokens[index + 2]
            elif tokens[index + 1] == "MASK":
                raise StackError(f"{source}: net {net} has a masked wire, which this check does not read")
            index += 3
        points = []
        while index < len(tokens) and tokens[index] not in ("NEW", "+"):
            if tokens[index] == "(":
                if tokens[index + 3:index + 4] != [")"]:
                    raise StackError(f"{source}: net {net} has a point with an extension or a garbled point "
                                     f"({' '.join(tokens[index:index + 5])})")
                x, y = tokens[index + 1], tokens[index + 2]
                previous = points[-1] if points else None
                if previous is None and "*" in (x, y):
                    raise StackError(f"{source}: net {net} starts a wire with '*'")
                point = (previous[0] if x == "*" else scale(x, f"net {net} point"),
                         previous[1] if y == "*" else scale(y, f"net {net} point"))
                points.append(point)
                index += 4
            else:
                if not points:
                    raise StackError(f"{source}: net {net} places via {tokens[index]} before any point")
                following = tokens[index + 1:index + 2]
                if following and following[0] in ("N", "S", "E", "W", "FN", "FS", "FE", "FW", "DO"):
                    raise StackError(f"{source}: net {net} rotates or repeats via {tokens[index]}, which this "
                                     "check does not read")
                placed.append(Placed(net, tokens[index], *points[-1]))
                index += 1
        if len(points) > 1:
            wires.append(Wire(net, layer, width, shape, tuple(points)))
        if index < len(tokens) and tokens[index] == "NEW":
            index += 1
            continue
        return index


def _scale(units: int, source: str):
    def scale(text: str, what: str) -> int:
        value = _integer(text, what, source)
        if (value * 1000) % units:
            raise StackError(f"{source}: {what} {value} is off the nm grid at {units} units a micron")
        return value * 1000 // units
    return scale


def _track_step(text: str, layer: str, scale, source: str) -> int:
    for found in re.finditer(r"^\s*TRACKS\s+X\s+(.*?);", text, re.M):
        words = found.group(1).split()
        if "LAYER" in words and layer in words[words.index("LAYER") + 1:]:
            if "STEP" not in words or words.index("STEP") + 1 >= len(words):
                raise StackError(f"{source}: can't read the {layer} tracks ({found.group(0).strip()})")
            return scale(words[words.index("STEP") + 1], f"{layer} track step")
    raise StackError(f"{source} has no TRACKS X for {layer}, so the track positions are unknown")


def read_stack(text: str, source: str) -> Stack:
    """The stack that the grid drops where a TopMetal1 stripe crosses a Metal1 follow-pin rail."""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\S+)\s*;", text, re.M)
    if units is None:
        raise StackError(f"{source} has no UNITS DISTANCE MICRONS")
    count = _integer(units.group(1), "UNITS DISTANCE MICRONS", source)
    if count <= 0:
        raise StackError(f"{source}: UNITS DISTANCE MICRONS is {count}")
    scale = _scale(count, source)
    vias = read_vias(_section(text, "VIAS", source), scale, source)
    wires, placed = read_wiring(_section(text, "SPECIALNETS", source), scale, source)
    pitch = _track_step(text, TRACK_LAYER, scale, source)

    # crossings of a vertical stripe and a horizontal follow-pin rail of one net
    stripes = [w for w in wires if w.layer == STRIPE_LAYER and w.shape == "STRIPE" and len(w.points) == 2
               and w.points[0][0] == w.points[1][0]]
    rails = [w for w in wires if w.layer == RAIL_LAYER and w.shape == "FOLLOWPIN" and len(w.points) == 2
             and w.points[0][1] == w.points[1][1]]
    crossings = []
    for stripe in stripes:
        x = stripe.points[0][0]
        low, high = sorted(y for _, y in stripe.points)
        for rail in rails:
            y = rail.points[0][1]
            left, right = sorted(x for x, _ in rail.points)
            if rail.net == stripe.net and left <= x <= right and low <= y <= high:
                crossings.append((stripe.net, x, y, rail.width, stripe.width))
    if not crossings:
        raise StackError(f"{source}: no {STRIPE_LAYER} stripe crosses a {RAIL_LAYER} follow-pin rail of its net")

    # the shapes at every crossing must agree
    found = {}
    for net, x, y, width, stripe in sorted(crossings):
        names = tuple(sorted(p.via for p in placed if p.net == net and (p.x, p.y) == (x, y)))
        unknown = [name for name in names if name not in vias]
        if unknown:
            raise StackError(f"{source}: via {unknown[0]} is placed in net {net} but not defined in VIAS")
        fills = fills_at(wires, net, x, y, source)
        key = (names, tuple(sorted((layer, box.left, box.bottom, box.right, box.top) for layer, box in fills)), width,
               stripe)
        found.setdefault(key, []).append((net, x, y, fills))
    if len(found) > 1:
        first, second = (f"{net} ({x / 1000:.3f}, {y / 1000:.3f}) um"
                         for net, x, y, _ in (places[0] for places in list(found.values())[:2]))
        raise StackError(f"{source}: the stacks differ between the crossings of {first} and {second}")
    (names, _, width, stripe), places = next(iter(found.items()))
    net, x, y, fills = places[0]

    # the vias must climb from the rail to the stripe
    chain, layer = [], RAIL_LAYER
    by_bottom = {vias[name].bottom: vias[name] for name in names}
    while layer != STRIPE_LAYER:
        via = by_bottom.get(layer)
        if via is None:
            have = ", ".join(names) or "none"
            raise StackError(f"{source}: the crossing of net {net} at ({x / 1000:.3f}, {y / 1000:.3f}) um has no "
                             f"via from {layer} up (vias there: {have}), so the stack does not reach "
                             f"{STRIPE_LAYER}")
        chain.append(via.name)
        layer = via.top
        if len(chain) > len(names):
            raise StackError(f"{source}: the vias at net {net}'s crossing loop between layers")
    shapes = [shape for name in chain for shape in vias[name].shapes] + fills
    return Stack(tuple(chain), tuple(sorted(shapes, key=lambda s: (s[0], s[1].left, s[1].bottom))), width, stripe,
                 pitch, (net, x, y))


def fills_at(wires: list, net: str, x: int, y: int, source: str) -> list:
    """DRCFILL wires of a net centred on a crossing, as shapes around it."""
    shapes = []
    for wire in wires:
        if wire.net != net or wire.shape != "DRCFILL" or len(wire.points) != 2:
            continue
        (x0, y0), (x1, y1) = wire.points
        if wire.width % 2:
            raise StackError(f"{source}: net {net} has a {wire.layer} fill {wire.width} nm wide, with no centre "
                             "on the nm grid")
        half = wire.width // 2
        if y0 == y1 == y and x0 + x1 == 2 * x:
            shapes.append((wire.layer, kdb.Box(min(x0, x1) - x, -half, max(x0, x1) - x, half)))
        elif x0 == x1 == x and y0 + y1 == 2 * y:
            shapes.append((wire.layer, kdb.Box(-half, min(y0, y1) - y, half, max(y0, y1) - y)))
    return shapes


def platform_stack(folder: Path, platform: Path, tech) -> Stack:
    """Build the platform's grid in folder and read its stack."""
    definition = run_grid(folder, platform, tech.row.site_name)
    return read_stack(definition.read_text(), str(definition))


# layouts
def drawing_layers(tech) -> dict:
    """GDS layer and datatype of each kit layer's drawing purpose, by LEF layer name."""
    try:
        with open(HERE / KITS[tech.kit][0], "rb") as handle:
            props = tech.pdk_root / tomllib.load(handle)["layer_props"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StackError(f"can't find the kit's layer properties: {error}") from None
    try:
        table = read_layer_props(props)
    except TechError as error:
        raise StackError(str(error)) from None
    return {name.removesuffix(".drawing"): number for name, number in table.items() if name.endswith(".drawing")}


@dataclass
class Source:
    """A built cell, with its boundary in its own coordinates."""

    name: str
    layout: kdb.Layout
    cell: kdb.Cell
    boundary: kdb.Box

    @property
    def width(self) -> int:
        return self.boundary.width()


def read_cell(gds: Path, cell: str, tech) -> Source:
    layout, top = open_cell(gds, cell, StackError)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise StackError(f"{gds} has a database unit of {layout.dbu} um, not 1 nm")
    boundary = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer("boundary")))).bbox()
    if boundary.empty():
        raise StackError(f"{gds}: {cell} has no boundary shape, so its edges are unknown")
    if boundary.height() != tech.row.height:
        raise StackError(f"{gds}: {cell}'s boundary is {boundary.height()} nm high, not the row's "
                         f"{tech.row.height} nm")
    return Source(cell, layout, top, boundary)


def positions(width: int, stack: Stack) -> list:
    """Every k that puts part of a stack centred at k tracks from the left edge over the cell."""
    box = stack.box()
    first = -box.right // stack.pitch + 1
    last = -((box.left - width) // stack.pitch) - 1
    return list(range(first, last + 1))


def stride(stack: Stack) -> int:
    """Tracks between two stacks of one instance, the fewest that keep GAP_NM between them."""
    return -(-(stack.outline().width() + GAP_NM) // stack.pitch)


def arrange(ks: list, stack: Stack) -> list:
    """Positions by instance: every stride-th position goes to one instance."""
    step = stride(stack)
    return [ks[start::step] for start in range(min(step, len(ks)))]


@dataclass(frozen=True)
class Spot:
    """One drawn stack: where it lies in the layout, and over which cell and position."""

    region: str
    instance: int
    k: int
    rail: str
    x: int                 # stack centre from the cell's left edge, nm
    box: kdb.Box           # in the layout, nm


@dataclass
class Drawn:
    layout: kdb.Layout
    spots: list
    frames: list           # (region, instance, origin, kdb.Box)
    positions: dict        # region -> [k]
    instances: dict        # region -> count


@dataclass(frozen=True)
class Region:
    """A cell, or bare rails of a cell's width when source is None, with stacks at every position."""

    name: str
    width: int
    source: Source | None = None


def draw(regions: list, stack: Stack, layers: dict, height: int, top_name: str) -> Drawn:
    """The stacks over both rails of every region's instances, in one flat layout."""
    used = {layer for layer, _ in stack.shapes} | {RAIL_LAYER, STRIPE_LAYER}
    missing = sorted(used - set(layers))
    if missing:
        raise StackError(f"the kit's layer properties have no drawing layer for {', '.join(missing)}")
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    index = {name: layout.layer(*layers[name]) for name in used}
    drawn = Drawn(layout, [], [], {}, {})
    around = stack.outline()
    rails = (("VSS", 0), ("VDD", height))
    rail_half, stripe_half = stack.rail_width // 2, stack.stripe_width // 2

    x_offset = 0
    for region in regions:
        ks = positions(region.width, stack)
        groups = arrange(ks, stack)
        drawn.positions[region.name] = ks
        drawn.instances[region.name] = len(groups)
        left = min(0, ks[0] * stack.pitch + around.left)
        right = max(region.width, ks[-1] * stack.pitch + around.right)
        low, high = around.bottom, height + around.top
        child = None
        if region.source is not None:
            child = layout.create_cell(f"{region.name}_copy")
            child.copy_tree(region.source.cell)
            shift = kdb.Trans(-region.source.boundary.left, -region.source.boundary.bottom)
            child.transform(shift)
            outline = child.bbox()
            low, high = min(low, outline.bottom), max(high, outline.top)
            left, right = min(left, outline.left), max(right, outline.right)

        # instances in a column, each with its own rails and stacks
        for number, group in enumerate(groups):
            x, y = x_offset - left, number * (high - low + GAP_NM) - low
            if child is not None:
                top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))
            for rail, level in rails:
                top.shapes(index[RAIL_LAYER]).insert(kdb.Box(x + left, y + level - rail_half, x + right,
                                                             y + level + rail_half))
                for k in group:
                    centre = kdb.Vector(x + k * stack.pitch, y + level)
                    for layer, box in stack.shapes:
                        top.shapes(index[layer]).insert(box.moved(centre))
                    drawn.spots.append(Spot(region.name, number, k, rail, k * stack.pitch, around.moved(centre)))

            # The stripe runs across the row as the grid has it, because the via's TopMetal1 pad alone
            # is narrower than TopMetal1's least width (TM1.a).
            for k in group:
                centre = x + k * stack.pitch
                top.shapes(index[STRIPE_LAYER]).insert(kdb.Box(centre - stripe_half, y + around.bottom,
                                                               centre + stripe_half, y + height + around.top))
            drawn.frames.append((region.name, number, (x, y), kdb.Box(x + left, y + low, x + right, y + high)))
        x_offset += right - left + GAP_NM

    # flatten, so that every marker of the deck lies in the top cell
    top.flatten(-1, True)
    return drawn


# markers
@dataclass(frozen=True)
class Finding:
    """One marker of the deck and the stack nearest to it."""

    rule: str
    region: str | None
    spot: Spot | None
    distance: float | None     # nm from the stack's outline
    where: tuple | None        # marker centre in the cell's coordinates, or the layout's outside every cell, nm


def markers(run_dir: Path, layout: str, cell: str) -> list:
    """(rule, kdb.DBox or None) of every item in the deck's merged result database."""
    merged = run_dir / f"{layout}_{cell}_full.lyrdb"
    database = rdb.ReportDatabase("")
    try:
        database.load(str(merged))
    except RuntimeError as error:
        raise StackError(f"can't read {merged.name}: {error}") from None
    found = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        owner = database.cell_by_id(item.cell_id())
        if owner is not None and owner.name() not in ("", cell):
            raise StackError(f"{merged.name}: a {rule} marker lies in cell {owner.name()}, not in the flat top "
                             f"cell {cell}")
        box = kdb.DBox()
        for value in item.each_value():
            for kind in ("box", "polygon", "edge_pair", "edge", "path", "text"):
                if getattr(value, f"is_{kind}")():
                    box += getattr(value, kind)().bbox()
                    break
        found.append((rule, None if box.empty() else box))
    return found


def _gap(first: kdb.Box, second: kdb.Box) -> float:
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)


def locate(rule: str, marker: kdb.DBox | None, drawn: Drawn, dbu: float = 0.001) -> Finding:
    """Name the instance that holds a marker and the stack nearest to it.

    Of stacks at the same distance, the one first by rail and position is named, so the answer does
    not hang on the order in which they were drawn.
    """
    if marker is None:
        return Finding(rule, None, None, None, None)
    box = marker.to_itype(dbu)
    centre = box.center()
    for region, number, origin, frame in drawn.frames:
        if not frame.enlarged(GAP_NM // 2, GAP_NM // 2).contains(centre):
            continue
        near = [spot for spot in drawn.spots if spot.region == region and spot.instance == number]
        if not near:
            return Finding(rule, region, None, None, (centre.x - origin[0], centre.y - origin[1]))
        spot = min(near, key=lambda s: (_gap(box, s.box), s.rail, s.k))
        return Finding(rule, region, spot, _gap(box, spot.box), (centre.x - origin[0], centre.y - origin[1]))
    return Finding(rule, None, None, None, (centre.x, centre.y))


# runs
@dataclass
class Result:
    name: str
    drawn: Drawn
    findings: list
    sets: list
    seconds: float
    gds: Path | None = None

    def errors(self, region: str | None = None) -> Counter:
        return Counter(f.rule for f in self.findings if region is None or f.region == region)


def check_layout(name: str, regions: list, stack: Stack, tech, folder: Path) -> Result:
    """Draw the regions with their stacks, run the kit's DRC deck on them and place every marker."""
    started = time.perf_counter()
    drawn = draw(regions, stack, drawing_layers(tech), tech.row.height, name)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{name}.gds"
    drawn.layout.write(str(gds))
    run_dir = folder / "drc"
    try:
        code, _ = run_drc(gds, name, run_dir, folder / "drc.log", tech)
        errors, sets = drc_errors(run_dir, gds.stem, name)
    except BuildError as error:
        raise StackError(f"{name}: {error}") from None
    found = markers(run_dir, gds.stem, name)
    if Counter(rule for rule, _ in found) != errors:
        raise StackError(f"{name}: the deck's result database gave two different counts")
    if code != 0 and not found:
        raise StackError(f"{name}: the kit's DRC deck stopped with status {code} and no marker; "
                         f"see {folder / 'drc.log'}")
    findings = [locate(rule, box, drawn) for rule, box in found]
    return Result(name, drawn, findings, sets, time.perf_counter() - started, gds)


def _ranges(values: list) -> str:
    values = sorted(set(values))
    parts, start = [], None
    for index, value in enumerate(values):
        if start is None:
            start = value
        if index + 1 == len(values) or values[index + 1] != value + 1:
            parts.append(str(start) if start == value else f"{start} to {value}")
            start = None
    return ", ".join(parts)


def where(finding: Finding) -> str:
    if finding.where is None:
        return "no place, because the marker holds no shape"
    if finding.region is None:
        x, y = finding.where
        return f"({x / 1000:.3f}, {y / 1000:.3f}) um in the layout, outside every instance"
    if finding.spot is None:
        return f"{finding.region}, away from every stack"
    spot = finding.spot
    return (f"{finding.region}, {spot.rail} stack k = {spot.k} (x = {spot.x / 1000:.2f} um), "
            f"marker at ({finding.where[0] / 1000:.3f}, {finding.where[1] / 1000:.3f}) um, "
            f"{finding.distance / 1000:.3f} um from the stack")


def table(results: list, regions: dict) -> list:
    """Rows of the summary: positions tried and errors by rule, for each cell and the control."""
    lines = ["| layout | region | positions a rail | instances | errors by rule | where |",
             "| --- | --- | --- | --- | --- | --- |"]
    for result in results:
        for region in regions[result.name]:
            ks = result.drawn.positions[region]
            errors = result.errors(region)
            rules = ", ".join(f"{rule} {count}" for rule, count in sorted(errors.items())) or "none"
            places = []
            for rule in sorted(errors):
                for rail in ("VDD", "VSS"):
                    hits = [f.spot.k for f in result.findings
                            if f.region == region and f.rule == rule and f.spot and f.spot.rail == rail]
                    if hits:
                        places.append(f"{rule} {rail} k = {_ranges(hits)}")
            lines.append(f"| {result.name} | {region} | {len(ks)} (k = {ks[0]} to {ks[-1]}) | "
                         f"{result.drawn.instances[region]} | {rules} | {'; '.join(places)} |")
        stray = [f for f in result.findings if f.region is None]
        if stray:
            counts = Counter(f.rule for f in stray)
            lines.append(f"| {result.name} | outside every instance | | | "
                         f"{', '.join(f'{r} {n}' for r, n in sorted(counts.items()))} | |")
    return lines


def run(root: Path, cells: list) -> int:
    """Check each cell with the platform's stack over its rails; 1 when the deck finds any error."""
    tech = load()
    sources = {cell: read_cell(root / "build" / "gds" / f"{cell}.gds", cell, tech) for cell in cells}
    folder = root / "build" / "stack"
    stack = platform_stack(folder / "grid", platform_folder(tech.kit), tech)
    pad = stack.box(TRACK_LAYER)
    net, x, y = stack.crossing
    print(f"stack: {' '.join(stack.vias)}, read at the crossing of {net} at ({x / 1000:.3f}, {y / 1000:.3f}) um "
          f"in {folder / 'grid' / 'grid.def'}")
    print(f"stack: {stack.box().width() / 1000:.3f} x {stack.box().height() / 1000:.3f} um, Metal2 pad "
          f"{pad.width() / 1000:.3f} x {pad.height() / 1000:.3f} um reaching {pad.top / 1000:.3f} um into the row, "
          f"rail {stack.rail_width / 1000:.3f} um, stripe {stack.stripe_width / 1000:.3f} um, positions every "
          f"{stack.pitch / 1000:.3f} um")

    # one layout a cell, and the control with every cell's bare rails
    jobs = [(f"{cell}_stack", [Region(cell, source.width, source)]) for cell, source in sources.items()]
    jobs.append(("stack_control", [Region(cell, source.width) for cell, source in sources.items()]))
    workers = min(len(jobs), cores())
    started, before = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)

    def one(job):
        name, regions = job
        print(f"stack: {name}: running the kit's DRC deck", flush=True)
        result = check_layout(name, regions, stack, tech, folder / name)
        print(f"stack: {name}: {len(result.drawn.spots)} stacks, {len(result.findings)} errors, "
              f"{result.seconds:.0f} s", flush=True)
        return result

    sys.stdout.flush()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # report
    regions = {name: [region.name for region in job] for name, job in jobs}
    print("\n".join(table(results, regions)))
    for result in results:
        for rule in sorted(result.errors()):
            hits = [f for f in result.findings if f.rule == rule]
            for finding in hits[:LISTED]:
                print(f"stack: {result.name}: {rule} at {where(finding)}")
            if len(hits) > LISTED:
                print(f"stack: {result.name}: {rule} at {len(hits) - LISTED} more places")
    print(f"stack: {len(jobs)} DRC runs, {time.perf_counter() - started:.0f} s wall, {cpu:.0f} s CPU")
    control = results[-1]
    if control.findings:
        rules = ", ".join(f"{r} {n}" for r, n in sorted(control.errors().items()))
        print(f"stack: the stacks over bare rails alone raise errors ({rules})")
    failed = [result.name for result in results if result.findings]
    if failed:
        print(f"stack: errors in {', '.join(failed)}")
        return 1
    print("stack: every cell is clean with the stack at every position")
    return 0
