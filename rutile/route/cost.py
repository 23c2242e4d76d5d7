"""Routing cost"""

from __future__ import annotations

from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as kdb

# weights of the cost terms
WEIGHTS = {"violation": 1000.0, "deficit": 10.0, "open": 3000.0, "short": 10000.0, "length": 0.01,
           "separation": 0.05, "contacts": 20.0}

# layers whose nets are kept apart
SEPARATED = ("metal1", "metal2")

# separation weight by net class pair
CLASS_WEIGHTS = {
    frozenset(("sensitive", "generating")): 10.0,
    frozenset(("sensitive",)): 4.0,
    frozenset(("generating",)): 2.0,
}


@dataclass(frozen=True)
class Limits:
    """Rule values the router checks, in nm (areas in nm2)."""

    m1_width: int
    m1_space: int
    m1_area: int
    m1_wide_space: int
    m1_wide_width: int
    m1_wide_run: int
    poly_width: int
    poly_space: int
    poly_area: int
    poly_active: int
    cont_space: int
    cont_gate: int
    gate_cont_active: int
    active_space: int
    m2_width: int
    m2_space: int
    m2_area: int
    via1_space: int
    m2_keep: int              # Metal2 to the top and bottom cell edges

    @classmethod
    def from_tech(cls, tech) -> "Limits":
        return cls(
            m2_width=tech.nm("m2_width"), m2_space=tech.nm("m2_space"),
            m2_area=int(round(tech.um("m2_area") * 1e6)), via1_space=tech.nm("via1_space"),
            m2_keep=tech.row.m2_grid_pad + tech.nm("m2_space"),
            m1_width=tech.nm("m1_width"), m1_space=tech.nm("m1_space"),
            m1_area=int(round(tech.um("m1_area") * 1e6)),
            m1_wide_space=tech.nm("m1_wide_space"), m1_wide_width=tech.nm("m1_wide_width"),
            m1_wide_run=tech.nm("m1_wide_run"),
            poly_width=tech.nm("poly_width"), poly_space=tech.nm("poly_space"),
            poly_area=int(round(tech.um("poly_area") * 1e6)), poly_active=tech.nm("poly_active_space"),
            cont_space=tech.nm("cont_space"), cont_gate=tech.nm("active_cont_poly_space"),
            gate_cont_active=tech.nm("poly_cont_active_space"), active_space=tech.nm("active_space"),
        )

    @property
    def reach(self) -> int:
        """Farthest distance any check looks."""
        return max(self.m1_wide_space, self.active_space, self.poly_space, self.m1_space, self.m2_space,
                   self.via1_space) + 2 * self.m1_space


@dataclass
class Marker:
    rule: str
    box: kdb.Box
    deficit: int = 0          # nm short of the rule, where it is a distance


@dataclass
class Score:
    violations: list = field(default_factory=list)
    opens: int = 0
    shorts: int = 0
    length: int = 0
    separation: float = 0.0
    shortfall: int = 0
    pairs: dict = field(default_factory=dict)     # (layer, net, net) -> separation penalty

    @property
    def total(self) -> float:
        shorts = sum(1 for m in self.violations if m.rule.endswith("short"))
        rules = len(self.violations) - shorts
        deficit = sum(m.deficit for m in self.violations)
        return (WEIGHTS["violation"] * rules + WEIGHTS["deficit"] * deficit
                + WEIGHTS["short"] * shorts + WEIGHTS["open"] * self.opens
                + WEIGHTS["length"] * self.length + WEIGHTS["separation"] * self.separation
                + WEIGHTS["contacts"] * self.shortfall)

    @property
    def clean(self) -> bool:
        return not self.violations and not self.opens


def _edge_markers(rule: str, pairs: kdb.EdgePairs, out: list, limit: int = 0):
    for pair in pairs.each():
        out.append(Marker(rule, pair.bbox(), max(0, limit - pair.distance())))


def _shorts(rule: str, geometry, layer: str, window, out: list):
    regions = {net: geometry.region(layer, net, window) for net in geometry.nets(layer)}
    regions = {net: region for net, region in regions.items() if not region.is_empty()}
    for first, second in combinations(sorted(regions), 2):
        touching = regions[first].sized(1) & regions[second]
        for polygon in touching.each():
            out.append(Marker(f"{rule} {first}/{second}", polygon.bbox()))


def violations(geometry, limits: Limits, window: kdb.Box | None = None) -> list:
    """Rule markers of the cell, or of the shapes near a window.

    With a window, only shapes that reach into it (grown by the longest check
    distance) are checked, and only markers that touch it are kept.
    """
    grown = window.enlarged(limits.reach, limits.reach) if window is not None else None
    metal = geometry.region("metal1", window=grown).merged()
    poly = geometry.region("gatpoly", window=grown).merged()
    active = geometry.region("activ", window=grown).merged()
    contacts = geometry.region("cont", window=grown).merged()
    markers = []

    # Metal1
    _edge_markers("M1.a", metal.width_check(limits.m1_width), markers, limits.m1_width)
    _edge_markers("M1.b", metal.space_check(limits.m1_space), markers, limits.m1_space)
    for polygon in metal.each():
        if polygon.area() < limits.m1_area:
            markers.append(Marker("M1.d", polygon.bbox()))
    wide = metal.sized(-(limits.m1_wide_width // 2)).sized(limits.m1_wide_width // 2)
    if not wide.is_empty():
        narrow = metal - wide
        _edge_markers("M1.e", wide.separation_check(narrow, limits.m1_wide_space, False, kdb.Metrics.Projection,
                                                    None, limits.m1_wide_run), markers, limits.m1_wide_space)
    _shorts("M1 short", geometry, "metal1", grown, markers)

    # Metal1 at the cell edges
    # Keep everything but the rails half a space inside the boundary, because
    # the router can't see the neighbour that the row will put there.
    if geometry.width:
        keep, width = limits.m1_space // 2, geometry.width
        rails = kdb.Region([box for box, _ in geometry.shapes.get("metal1", ())
                            if box.left <= 0 and box.right >= width])
        signal = metal - rails
        if not signal.is_empty():
            bounds = signal.bbox()
            low, high = min(bounds.left, 0), max(bounds.right, width)
            strips = kdb.Region([kdb.Box(low, bounds.bottom, keep, bounds.top),
                                 kdb.Box(width - keep, bounds.bottom, high, bounds.top)])
            for polygon in (signal & strips).each():
                box = polygon.bbox()
                markers.append(Marker("M1.b edge", box, max(keep - box.left, box.right - width + keep)))

    # Metal2 and Via1
    metal2 = geometry.region("metal2", window=grown).merged()
    if not metal2.is_empty():
        vias = geometry.region("via1", window=grown).merged()
        _edge_markers("Mn.a", metal2.width_check(limits.m2_width), markers, limits.m2_width)
        _edge_markers("Mn.b", metal2.space_check(limits.m2_space), markers, limits.m2_space)
        for polygon in metal2.each():
            if polygon.area() < limits.m2_area:
                markers.append(Marker("Mn.d", polygon.bbox()))
        _edge_markers("V1.b", vias.space_check(limits.via1_space), markers, limits.via1_space)
        _shorts("M2 short", geometry, "metal2", grown, markers)
        _metal2_edges(geometry, metal2, limits, markers)
        _metal2_over_pins(geometry, metal2, markers)

    # GatPoly
    _edge_markers("Gat.a", poly.width_check(limits.poly_width), markers, limits.poly_width)
    _edge_markers("Gat.b", poly.space_check(limits.poly_space), markers, limits.poly_space)
    for polygon in poly.each():
        if polygon.area() < limits.poly_area:
            markers.append(Marker("Gat.e", polygon.bbox()))
    _edge_markers("Gat.d", poly.separation_check(active, limits.poly_active), markers, limits.poly_active)
    gates = kdb.Region([b for b in geometry.gate_areas if grown is None or b.touches(grown)])
    for polygon in ((poly & active) - gates).each():
        markers.append(Marker("stray gate", polygon.bbox()))
    _shorts("GatPoly short", geometry, "gatpoly", grown, markers)

    # Cont
    on_active = contacts & active
    on_poly = contacts - active
    _edge_markers("Cnt.b", contacts.space_check(limits.cont_space), markers, limits.cont_space)
    _edge_markers("Cnt.f", on_active.separation_check(poly, limits.cont_gate), markers, limits.cont_gate)
    _edge_markers("Cnt.e", on_poly.separation_check(active, limits.gate_cont_active), markers, limits.gate_cont_active)
    for polygon in (contacts & poly & active).each():
        markers.append(Marker("Cnt.j", polygon.bbox()))

    # Activ
    _edge_markers("Act.b", active.space_check(limits.active_space), markers, limits.active_space)

    if window is not None:
        markers = [m for m in markers if m.box.touches(window)]
    return markers


def _metal2_edges(geometry, metal2, limits: Limits, markers: list):
    """Metal2 clear of the power grid's via pads and of the neighbours.

    The block's power grid puts a Metal2 pad on the rails wherever a
    TopMetal1 stripe crosses the row, so Metal2 keeps its distance from the
    top and bottom edges. At the left and right edges half a space is enough.
    """
    if not geometry.width or not geometry.height:
        return
    bounds = metal2.bbox()
    keep, side = limits.m2_keep, limits.m2_space // 2
    width, height = geometry.width, geometry.height
    low, high = min(bounds.left, 0), max(bounds.right, width)
    bottom, top = min(bounds.bottom, 0), max(bounds.top, height)
    strips = [(kdb.Box(low, bottom, high, keep), lambda b: keep - b.bottom),
              (kdb.Box(low, height - keep, high, top), lambda b: b.top - height + keep),
              (kdb.Box(low, bottom, side, top), lambda b: side - b.left),
              (kdb.Box(width - side, bottom, high, top), lambda b: b.right - width + side)]
    for strip, depth in strips:
        for polygon in (metal2 & kdb.Region(strip)).each():
            box = polygon.bbox()
            markers.append(Marker("Mn.b edge", box, max(0, depth(box))))


def _metal2_over_pins(geometry, metal2, markers: list):
    for box, net in geometry.pin_pads:
        for polygon in (metal2 & kdb.Region(box)).each():
            markers.append(Marker(f"M2 over pin {net}", polygon.bbox()))


def _pair_weight(first: str, second: str, classes: dict, copies: dict) -> float:
    weight = CLASS_WEIGHTS.get(frozenset((classes.get(first, "immune"), classes.get(second, "immune"))), 1.0)
    if copies.get(first) is not None and copies.get(second) is not None and copies[first] != copies[second]:
        weight = max(weight, 20.0)
    return weight


def pair_penalties(geometry, classes: dict, distance: int, copies: dict | None = None,
                   nets: set | None = None, nearest: dict | None = None) -> dict:
    """Separation penalty of every pair of nets closer than a distance.

    With nets given, only the pairs that hold one of them are computed, and
    only against nets whose shapes come within the distance. Each pair's
    figure is the same as in a whole-cell pass.
    """
    copies = copies or {}
    found = {}
    for layer in SEPARATED:
        names = sorted(n for n in geometry.nets(layer) if n not in ("VDD", "VSS"))
        if nets is None:
            wanted = list(combinations(names, 2))
            regions = {net: geometry.region(layer, net).merged() for net in names}
        else:
            bounds = {}
            for box, owner in geometry.shapes.get(layer, ()):
                if owner in ("VDD", "VSS") or owner is None:
                    continue
                bounds[owner] = bounds[owner] + box if owner in bounds else box
            wanted = set()
            for net in nets & set(names):
                near = bounds[net].enlarged(distance, distance)
                wanted |= {tuple(sorted((net, other))) for other in names
                           if other != net and bounds[other].touches(near)}
            wanted = sorted(wanted)
            regions = {net: geometry.region(layer, net).merged() for net in {n for pair in wanted for n in pair}}
        for first, second in wanted:
            weight = _pair_weight(first, second, classes, copies)
            penalty, closest = 0.0, None
            for edges in regions[first].separation_check(regions[second], distance).each():
                penalty += weight * (distance - edges.distance())
                closest = edges.distance() if closest is None else min(closest, edges.distance())
            if closest is not None:
                found[(layer, first, second)] = penalty
                if nearest is not None:
                    nearest[(layer, first, second)] = closest
    return found


def separation(geometry, classes: dict, distance: int, copies: dict | None = None, pairs: list | None = None) -> float:
    """Penalty for metal of different nets closer than a distance, by net class.

    With a list given, each net pair's closest approach and penalty go in it,
    closest first.
    """
    nearest = {}
    found = pair_penalties(geometry, classes, distance, copies, nearest=nearest)
    if pairs is not None:
        entries = [(first, second, nearest[(layer, first, second)], penalty)
                   for (layer, first, second), penalty in found.items()]
        pairs += sorted(entries, key=lambda entry: entry[2])
    return total(found)


def total(found: dict) -> float:
    return sum(found[key] for key in sorted(found))


def score(geometry, routes, limits: Limits, classes: dict, copies: dict | None = None,
          markers: list | None = None, pairs: dict | None = None) -> Score:
    """The cell's cost; rule markers and separation pairs are found on the whole cell unless given."""
    if markers is None:
        markers = violations(geometry, limits)
    if pairs is None:
        pairs = pair_penalties(geometry, classes, separation_distance(limits), copies)
    return Score(violations=markers, opens=len(geometry.opens),
                 shortfall=geometry.contact_shortfall,
                 length=sum(route.length() for route in routes),
                 separation=total(pairs), pairs=pairs)


def separation_distance(limits: Limits) -> int:
    return 2 * limits.m1_space
