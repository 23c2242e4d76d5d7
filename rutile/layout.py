"""GDS writer"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from rutile.errors import BuildError

# GDS property attributes: a shape's net name, and the copy of a critical net
NET_PROPERTY = 1
COPY_PROPERTY = 2

DRAWN = ("activ", "gatpoly", "cont", "metal1", "via1", "metal2")
ROUTE_LAYERS = {"Metal1": "metal1", "GatPoly": "gatpoly", "Metal2": "metal2"}


@dataclass
class Geometry:
    """Shapes of a cell by layer, each with its net."""

    shapes: dict = field(default_factory=lambda: defaultdict(list))
    opens: list = field(default_factory=list)
    contact_shortfall: int = 0       # contacts a column could hold but lacks
    gate_areas: list = field(default_factory=list)     # intended poly over active
    width: int = 0                   # cell width and height, for the edge checks; 0 skips them
    height: int = 0
    pin_pads: list = field(default_factory=list)       # (kdb.Box, net) at each template pin

    def add(self, layer: str, box: kdb.Box, net: str | None):
        self.shapes[layer].append((box, net))

    def region(self, layer: str, net: str | None = None, window: kdb.Box | None = None) -> kdb.Region:
        region = kdb.Region()
        for box, owner in self.shapes.get(layer, ()):
            if net is not None and owner != net:
                continue
            if window is not None and not box.touches(window):
                continue
            region.insert(box)
        return region

    def nets(self, layer: str) -> set:
        return {net for _, net in self.shapes.get(layer, ()) if net is not None}


def segment_boxes(points, width: int) -> list:
    half = width // 2
    boxes = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        boxes.append(kdb.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    if len(points) == 1:
        x, y = points[0]
        boxes.append(kdb.Box(x - half, y - half, x + half, y + half))
    return boxes


def _intervals(boxes, x0: int, x1: int):
    """y intervals where the boxes cover [x0, x1] fully, merged."""
    spans = sorted((b.bottom, b.top) for b in boxes if b.left <= x0 and b.right >= x1)
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def frame_shapes(geometry: Geometry, plan, rules, row):
    width, height = plan.width, plan.height
    half_rail, half_tie = row.rail_width // 2, row.tie_width // 2
    for net, y in (("VSS", 0), ("VDD", height)):
        geometry.add("metal1", kdb.Box(0, y - half_rail, width, y + half_rail), net)
        geometry.add("activ", kdb.Box(0, y - half_tie, width, y + half_tie), net)
        for x in range(row.tie_cont_offset, width - row.tie_cont_offset + 1, row.tie_cont_pitch):
            geometry.add("cont", kdb.Box(x, y - rules.cont // 2, x + rules.cont, y + rules.cont // 2), net)


def assemble(plan, routes, rules, row, frame: bool = True) -> Geometry:
    """Every drawn shape of a placed and routed cell, with or without its row frame."""
    geometry = Geometry(width=plan.width, height=plan.height)
    if frame:
        frame_shapes(geometry, plan, rules, row)
    half_cont = rules.cont // 2

    # nested layouts
    for layer, box, net in plan.fixed:
        geometry.add(layer, box, net)
    geometry.gate_areas += plan.fixed_gates

    # actives, a piece for each source, drain and channel
    for x0, y0, x1, y1, net in plan.regions:
        geometry.add("activ", kdb.Box(x0, y0, x1, y1), net)

    # route bodies and the points where they land
    gate_reach = defaultdict(list)
    stacked = {}
    for route in routes:
        points = route.points()
        layer = ROUTE_LAYERS[route.layer]
        for box in segment_boxes(points, route.width):
            geometry.add(layer, box, route.net)
        for key, point in ((route.start, points[0]), (route.end, points[-1])):
            terminal = plan.terminals[key]

            # A Metal2 end and another end close by on one gate share one contact, because two
            # contacts or vias that overlap have the wrong size
            if terminal.kind == "gate" and layer in ("metal1", "metal2"):
                for earlier, earlier_layer in stacked.get(key, ()):
                    if "metal2" not in (layer, earlier_layer):
                        continue
                    both = layer == earlier_layer
                    reach = rules.via1 + rules.via1_space if both else rules.cont + rules.cont_space
                    if max(abs(earlier[0] - point[0]), abs(earlier[1] - point[1])) < reach:
                        for box in segment_boxes([point, earlier], route.width):
                            geometry.add(layer, box, route.net)
                        point = earlier
                        break
                stacked.setdefault(key, []).append((point, layer))
            if layer == "metal2":
                for via_layer, box in via_stack(rules, *point):
                    geometry.add(via_layer, box, route.net)
                if terminal.kind != "gate":
                    continue
            if terminal.kind == "gate":
                gate_reach[key].append((route.layer, point))
                if route.layer in ("Metal1", "Metal2"):
                    x, y = point
                    geometry.add("cont", kdb.Box(x - half_cont, y - half_cont, x + half_cont, y + half_cont), route.net)
                    pad = half_cont + rules.cont_poly
                    geometry.add("gatpoly", kdb.Box(x - pad, y - pad, x + pad, y + pad), route.net)
                    geometry.add("metal1", pad_box(rules, x, y, route.tags.get(key, 0)), route.net)
            elif terminal.kind == "pin":
                if terminal.pad:
                    half_w, half_h = terminal.pad[0] // 2, terminal.pad[1] // 2
                    pad = kdb.Box(point[0] - half_w, point[1] - half_h, point[0] + half_w, point[1] + half_h)
                else:
                    pad = pad_box(rules, *point, route.tags.get(key, 0))
                geometry.add("metal1", pad, route.net)
                geometry.pin_pads.append((pad, route.net))

    # gates, stretched to every point that reaches them
    for key, net, x, y0, y1, length in plan.gates:
        low, high = y0 - rules.endcap, y1 + rules.endcap
        for layer, (px, py) in gate_reach.get(key, ()):
            reach = rules.poly_width // 2 if layer == "GatPoly" else 0
            low, high = min(low, py - reach), max(high, py + reach)
        geometry.add("gatpoly", kdb.Box(x - length // 2, low, x + length // 2, high), net)
        geometry.gate_areas.append(kdb.Box(x - length // 2, y0, x + length // 2, y1))

    # diffusion contacts under the metal that crosses each column
    metal_by_net = defaultdict(list)
    for box, net in geometry.shapes["metal1"]:
        metal_by_net[net].append(box)
    pitch = rules.cont + rules.cont_space
    used = {k for r in routes for k in (r.start, r.end)}
    for terminal in plan.terminals.values():
        if terminal.kind != "diff" or terminal.key not in used:
            continue
        area = terminal.area("Metal1")
        x = terminal.x
        placed = 0
        for low, high in _intervals(metal_by_net[terminal.net], x - half_cont, x + half_cont):
            first = max(area.y0, low + half_cont)
            last = min(area.y1, high - half_cont)
            y = -(-first // rules.grid) * rules.grid
            while y <= last:
                geometry.add("cont", kdb.Box(x - half_cont, y - half_cont, x + half_cont, y + half_cont), terminal.net)
                geometry.add("metal1", kdb.Box(x - half_cont - rules.m1_endcap, y - half_cont,
                                               x + half_cont + rules.m1_endcap, y + half_cont), terminal.net)
                placed += 1
                y += pitch
        if not placed:
            geometry.opens.append(f"{terminal.key} ({terminal.net}) has no contact")
        room = (area.y1 - area.y0) // pitch + 1
        geometry.contact_shortfall += max(0, room - placed)
    return geometry


def via_stack(rules, x: int, y: int) -> list:
    """Via1 with its Metal1 landing and Metal2 pad.

    The Metal1 landing carries its endcap up and down, the Metal2 pad
    sideways, which meets both enclosure rules on one pair of sides each.
    """
    half = rules.via1 // 2
    via = kdb.Box(x - half, y - half, x + half, y + half)
    return [("via1", via),
            ("metal1", via.enlarged(rules.m1_via1, rules.m1_via1_end)),
            ("metal2", via.enlarged(rules.m2_via1_end, rules.m2_via1))]


# pad shapes: how far the pad reaches past the contact sideways, in units of
# the Metal1 endcap; the pad grows in height to keep the area rule
PAD_SHAPES = (1.0, 0.6, 0.4, 0.2)


def pad_box(rules, x: int, y: int, shape: int = 0) -> kdb.Box:
    """Metal1 pad over a gate contact or at a pin, large enough for the area rule.

    A wide pad carries its endcap sideways; a narrow one carries it above and
    below, which the endcap rule allows on one pair of opposite sides.
    """
    grid = rules.grid
    side = int(round(rules.m1_endcap * PAD_SHAPES[shape] / grid)) * grid
    half_w = rules.cont // 2 + side
    height = max(-(-rules.m1_area // (2 * half_w)), rules.cont + 2 * rules.m1_endcap)
    half_h = -(-(-(-height // 2)) // grid) * grid
    return kdb.Box(x - half_w, y - half_h, x + half_w, y + half_h)


def write_gds(plan, routes, rules, tech, path: str | Path) -> Path:
    """Draw the cell: row frame, devices, wires, pins and labels."""
    geometry = assemble(plan, routes, rules, tech.row)
    row = tech.row
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(plan.cell)

    def layer(name):
        number, datatype = tech.layer(name)
        return layout.layer(number, datatype)

    # drawn shapes with their nets, and the copy of each critical net
    for name in DRAWN:
        boxes = geometry.shapes.get(name, ())
        if not boxes:
            continue
        target = top.shapes(layer(name))
        for box, net in boxes:
            shape = target.insert(box)
            if net is not None:
                shape.set_property(NET_PROPERTY, net)
                if net in plan.copies:
                    shape.set_property(COPY_PROPERTY, plan.copies[net])

    # wells, implants and boundary
    width, height = plan.width, plan.height
    top.shapes(layer("nwell")).insert(kdb.Box(-row.nwell_overhang, row.nwell_bottom,
                                              width + row.nwell_overhang, row.nwell_top))
    for y0, y1 in ((row.psd_tie_bottom, row.psd_tie_top), (row.psd_band_bottom, row.psd_band_top)):
        top.shapes(layer("psd")).insert(kdb.Box(-row.psd_overhang, y0, width + row.psd_overhang, y1))
    top.shapes(layer("boundary")).insert(kdb.Box(0, 0, width, height))

    # pins and labels on Metal1
    pins = top.shapes(layer("metal1_pin"))
    texts = top.shapes(layer("metal1_text"))
    for port in plan.ports:
        region = geometry.region("metal1", port).merged()
        if region.is_empty():
            continue
        region = access_pad(plan, port, region)
        for polygon in region.each():
            shape = pins.insert(polygon)
            shape.set_property(NET_PROPERTY, port)
        anchor = label_point(plan, port, region)
        texts.insert(kdb.Text(port, kdb.Trans(anchor)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


def access_pad(plan, port: str, region: kdb.Region) -> kdb.Region:
    """The piece of a port's Metal1 that the block router reaches.

    A port in one piece is its own access pad. A port whose Metal1 lies in
    several pieces, joined through Metal2, takes the whole piece at its
    template pin, and its other pieces go under OBS in LEF. The piece keeps
    the Metal1 under its own vias, because Metal1 of the pin's net listed as
    OBS beside the pin would block the router's landings next to it.
    """
    if port in ("VDD", "VSS") or region.count() == 1:
        return region
    pin = plan.terminals.get(f"pin.{port}")
    if pin is None:
        raise BuildError(f"{plan.cell}: port {port} has Metal1 in {region.count()} pieces, "
                         "and no [[pin]] to choose its access pad")
    area = pin.areas["Metal1"]
    chosen = region.interacting(kdb.Region(kdb.Box(area.x0, area.y0, area.x1, area.y1)))
    if chosen.count() != 1:
        raise BuildError(f"{plan.cell}: the [[pin]] of {port} touches {chosen.count()} of its Metal1 pieces, "
                         "so its access pad is not one piece")
    return chosen


def label_point(plan, port: str, region: kdb.Region) -> kdb.Point:
    if port in ("VDD", "VSS"):
        return kdb.Point(plan.width // 2, 0 if port == "VSS" else plan.height)
    pin = plan.terminals.get(f"pin.{port}")
    if pin is not None:
        point = kdb.Point(*pin.areas["Metal1"].centre)
        if region.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count():
            return point
    centre = next(region.each()).bbox().center()
    if region.interacting(kdb.Region(kdb.Box(centre, centre).enlarged(1, 1))).count():
        return centre

    # take the largest piece of a bent wire, whose box centre can lie off the metal
    pieces = region.decompose_trapezoids_to_region()
    return max(pieces.each(), key=lambda piece: piece.area()).bbox().center()
