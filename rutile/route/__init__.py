"""Template-based router"""

from __future__ import annotations

from rutile.errors import RutileError
from rutile.route.adapt import Route, adapt
from rutile.route.wires import Plan, spanning_wires

WIDTHS = {"Metal1": "m1_width", "GatPoly": "poly_width", "Metal2": "m2_width"}


class RouteError(RutileError):
    """A template path names a terminal that the placed cell lacks."""


def _terminal_key(plan: Plan, net: str, name: str | None, point, layer: str) -> str:
    if name is not None:
        key = plan.by_name.get(name) or plan.by_name.get(f"{name}.g") or (f"pin.{net}" if name == "pin" else None)
        if name == "pin" and (key is None or key not in plan.terminals):
            raise RouteError(f"path of {net}: port {net} has no [[pin]] in the template, so the path can't end on it")
        if key is None or key not in plan.terminals:
            raise RouteError(f"path of {net}: no terminal {name} in the placed cell")
        if plan.terminals[key].net != net:
            raise RouteError(f"path of {net}: terminal {name} is on net {plan.terminals[key].net}")
        return key
    x, y = point[0] * plan.width, point[1] * plan.height
    best = None
    for terminal in plan.net_terminals(net):
        if layer not in terminal.areas:
            continue
        bx, by = terminal.areas[layer].clamp(int(x), int(y))
        distance = abs(bx - x) + abs(by - y)
        if best is None or distance < best[0]:
            best = (distance, terminal.key)
    if best is None:
        raise RouteError(f"path of {net}: no {layer} terminal near {point}")
    return best[1]


def initial_routes(plan: Plan, template, tech, step: int) -> list:
    """Two-pin wires for every net, shaped by the template's paths where it has them."""
    paths = {}
    for spec in template.paths:
        start = _terminal_key(plan, spec.net, spec.start, spec.points[0], spec.layer)
        end = _terminal_key(plan, spec.net, spec.end, spec.points[-1], spec.layer)
        if start == end:
            raise RouteError(f"path of {spec.net} starts and ends on {start}")
        for key in (start, end):
            if spec.layer not in plan.terminals[key].areas:
                raise RouteError(f"path of {spec.net}: terminal {key} takes no {spec.layer} wire "
                                 f"(it takes {', '.join(plan.terminals[key].areas)})")
        paths.setdefault(spec.net, []).append((start, end, spec))

    lengths = {key: length for key, _, _, _, _, length in plan.gates}
    routes = []
    nets = sorted({t.net for t in plan.terminals.values()})
    for net in nets:
        preferred = {frozenset((a, b)) for a, b, _ in paths.get(net, ())}
        for a, b in spanning_wires(plan, net, preferred):
            match = None
            for start, end, spec in paths.get(net, ()):
                if (start, end) == (a, b):
                    match = (start, end, spec.points, spec)
                elif (start, end) == (b, a):
                    match = (end, start, list(reversed(spec.points)), spec)
            if match:
                start, end, fractions, spec = match
                layer = spec.layer
                width = int(round(spec.width * 1000)) if spec.width else tech.nm(WIDTHS[layer])

                # Draw a link between two long gates at the shorter gate length. A
                # narrower link leaves notches under poly spacing beside a gate contact.
                if layer == "GatPoly" and not spec.width and start in lengths and end in lengths:
                    width = max(width, min(lengths[start], lengths[end]))
            else:
                start, end, fractions, layer = a, b, None, "Metal1"
                width = tech.nm(WIDTHS[layer])
            try:
                routes.append(adapt(plan, net, layer, plan.terminals[start], plan.terminals[end], width, fractions,
                                    step))
            except KeyError as error:
                raise RouteError(f"net {net}: {error.args[0]}, as a gate between two actives too close for a contact")
    return routes


__all__ = ["Route", "RouteError", "initial_routes"]
