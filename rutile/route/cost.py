"""Routing cost"""

from __future__ import annotations

from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as kdb

# weights of the cost terms
WEIGHTS = {"violation": 1000.0, "deficit": 10.0, "open": 3000.0, "short": 10000.0, "length": 0.01,
           "separation": 0.05, "contacts": 20.0}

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

    @classmethod
    def from_tech(cls, tech) -> "Limits":
        return cls(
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
        return max(self.m1_wide_space, self.active_space, self.poly_space, self.m1_space) + 2 * self.m1_space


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


def separation(geometry, classes: dict, distance: int, copies: dict | None = None, pairs: list | None = None) -> float:
    """Penalty for Metal1 of different nets closer than a distance, by net class.

    With a list given, each net pair's closest approach and penalty go in it,
    closest first.
    """
    copies = copies or {}
    nets = sorted(n for n in geometry.nets("metal1") if n not in ("VDD", "VSS"))
    regions = {net: geometry.region("metal1", net).merged() for net in nets}
    total = 0.0
    for first, second in combinations(nets, 2):
        pair = frozenset((classes.get(first, "immune"), classes.get(second, "immune")))
        weight = CLASS_WEIGHTS.get(pair, 1.0)
        if copies.get(first) is not None and copies.get(second) is not None and copies[first] != copies[second]:
            weight = max(weight, 20.0)
        found = regions[first].separation_check(regions[second], distance)
        penalty, nearest = 0.0, None
        for pair_edges in found.each():
            penalty += weight * (distance - pair_edges.distance())
            nearest = pair_edges.distance() if nearest is None else min(nearest, pair_edges.distance())
        total += penalty
        if pairs is not None and nearest is not None:
            pairs.append((first, second, nearest, penalty))
    if pairs is not None:
        pairs.sort(key=lambda entry: entry[2])
    return total


def score(geometry, routes, limits: Limits, classes: dict, copies: dict | None = None,
          markers: list | None = None) -> Score:
    """The cell's cost; rule markers are checked on the whole cell unless given."""
    if markers is None:
        markers = violations(geometry, limits)
    return Score(violations=markers, opens=len(geometry.opens),
                 shortfall=geometry.contact_shortfall,
                 length=sum(route.length() for route in routes),
                 separation=separation(geometry, classes, 2 * limits.m1_space, copies))
