"""Terminals and two-pin wires"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from rutile.geometry import SUPPLIES, Box
from rutile.nest import placed as place_nested


@dataclass
class Terminal:
    """A place a wire can end: a diffusion column, a gate, a rail or a pin."""

    key: str
    net: str
    kind: str                     # diff, gate, rail, pin
    band: str = ""
    x: int = 0                    # column or gate centre
    active: tuple = (0, 0)        # active span in y (diff, gate)
    areas: dict = field(default_factory=dict)   # layer -> Box of legal end points
    names: tuple = ()             # device terminals it stands for (MN2.d, MN3.s)
    pad: tuple = ()               # access pad (width, height) in nm, for a pin that sets one

    def area(self, layer: str) -> Box:
        if layer not in self.areas:
            raise KeyError(f"terminal {self.key} takes no {layer} wire")
        return self.areas[layer]


@dataclass
class Wire:
    net: str
    layer: str
    start: str                    # terminal keys
    end: str
    points: list                  # inner points, nm
    width: int
    template: bool = False


@dataclass
class Plan:
    """Everything the router and the GDS writer need about a placed cell."""

    cell: str
    width: int
    height: int
    terminals: dict               # key -> Terminal
    by_name: dict                 # device terminal name -> key
    actives: list                 # (band, x0, y0, x1, y1)
    gates: list                   # (key, net, x, y0, y1, length)
    ports: list
    net_classes: dict
    plain_columns: list = field(default_factory=list)   # shared columns without contact
    fixed: list = field(default_factory=list)           # (layer, kdb.Box, net) of nested layouts
    fixed_gates: list = field(default_factory=list)     # kdb.Box
    instances: dict = field(default_factory=dict)       # name -> nest.Placed
    copies: dict = field(default_factory=dict)          # critical net -> copy
    regions: list = field(default_factory=list)         # (x0, y0, x1, y1, net) of the actives; no net under a gate

    def net_terminals(self, net: str) -> list:
        return [t for t in self.terminals.values() if t.net == net]


def build_plan(placement, netlist, template, rules, frame, site: int, pins=()) -> Plan:
    """Terminals, actives and gates of a placed cell, in absolute nm."""
    width = placement.sites * site
    height = frame.height
    terminals, by_name, actives, gates, sides = {}, {}, [], [], []

    # channel range for gate contacts
    chan_lo = frame.n_top + rules.gate_cont_active + rules.cont // 2
    chan_hi = frame.p_bottom - rules.gate_cont_active - rules.cont // 2
    plain = {(a, b) for a, b, net, contacted in placement.shared if not contacted}
    plain_columns = []

    for device_name, module in placement.modules.items():
        device = netlist.devices[device_name]
        x0 = placement.x[device_name]
        level = placement.level[device_name]
        span = frame.active_span(module.band, module.height, level, module.anchor)
        actives.append((module.band, x0 + rules.margin, span[0], x0 + module.width - rules.margin, span[1]))

        # mark the diffusion just beside each gate edge with its column's net
        middle, half = (span[0] + span[1]) // 2, module.gate_length // 2 + 1
        for index, gx in enumerate(module.gates):
            sides += [(x0 + gx - half, middle, module.column_nets[index]),
                      (x0 + gx + half, middle, module.column_nets[index + 1])]

        # gates; their contact areas wait until every active is known
        for index, gx in enumerate(module.gates):
            key = f"{device_name}.g{index}" if module.fingers > 1 else f"{device_name}.g"
            x = x0 + gx
            gates.append((key, device.g, x, span[0], span[1], module.gate_length))
            terminals[key] = Terminal(key=key, net=device.g, kind="gate", band=module.band, x=x, active=span,
                                      areas={"GatPoly": Box(x, 0, x, height)}, names=(key,))
            by_name[key] = key

        # diffusion columns
        last = len(module.columns) - 1
        for index, cx in enumerate(module.columns):
            net = module.column_nets[index]
            side = "s" if (index % 2 == 0) != module.flip else "d"
            name = f"{device_name}.{side}"
            left_pair = index == 0 and any(b == device_name for a, b in plain)
            right_pair = index == last and any(a == device_name for a, b in plain)
            x = x0 + cx
            if left_pair or right_pair:
                plain_columns.append((module.band, x, net))
                by_name.setdefault(name, None)
                continue
            key = f"{module.band}{x}"
            lo = span[0] + rules.cont_active + rules.cont // 2
            hi = span[1] - rules.cont_active - rules.cont // 2
            if key in terminals:
                terminal = terminals[key]
                if terminal.net != net:
                    raise ValueError(f"column {key} holds {terminal.net} and {net}")
                terminal.names = terminal.names + (name,)
            else:
                # a Via1 may also sit on the column's wire across the channel
                reach = Box(x, lo, x, chan_hi) if module.band == "n" else Box(x, chan_lo, x, hi)
                terminals[key] = Terminal(key=key, net=net, kind="diff", band=module.band, x=x, active=span,
                                          areas={"Metal1": Box(x, lo, x, hi), "Metal2": reach}, names=(name,))
            by_name[name] = key

    # gate contacts between the gate's own active and the nearest active across the channel
    reach = 150 + rules.cont // 2 + rules.gate_cont_active
    clear = rules.gate_cont_active + rules.cont // 2
    for terminal in terminals.values():
        if terminal.kind != "gate":
            continue
        x = terminal.x
        across = [(y0, y1) for band, x0, y0, x1, y1 in actives
                  if band != terminal.band and x0 < x + reach and x1 > x - reach]
        if terminal.band == "n":
            low = terminal.active[1] + clear
            high = min(y0 for y0, _ in across) - clear if across else chan_hi
        else:
            low = max(y1 for _, y1 in across) + clear if across else chan_lo
            high = terminal.active[0] - clear
        # a gate with no room for a contact takes GatPoly only
        if low <= high:
            contact = Box(x - 150, low, x + 150, high)
            terminal.areas.update({"Metal1": contact, "Metal2": contact})

    # rails
    for net, band in SUPPLIES.items():
        y = 0 if net == "VSS" else height
        terminals[net] = Terminal(key=net, net=net, kind="rail", areas={"Metal1": Box(0, y, width, y)}, names=(net,))
        by_name[net] = net

    # pins
    grid = rules.grid
    for pin in pins:
        x = int(round(pin.x * width / grid)) * grid
        y = int(round(pin.y * height / grid)) * grid
        key = f"pin.{pin.net}"
        # twice the grid, so that the pad's edges stay on the grid about its centre
        pad = tuple(int(round(value * 1000 / (2 * grid))) * 2 * grid for value in pin.size)
        terminals[key] = Terminal(key=key, net=pin.net, kind="pin", x=x,
                                  areas={"Metal1": Box(x - 300, y - 300, x + 300, y + 300)}, names=(key,), pad=pad)
        by_name[key] = key

    classes = {net: template.net_class(net) for net in netlist.nets}
    copies = {name: spec.copy for name, spec in template.nets.items() if spec.copy is not None}

    # nested layouts: fixed shapes, and a terminal on each signal port
    fixed, fixed_gates, instances = [], [], {}
    landing = rules.via1 + 2 * rules.m1_via1_end
    for spec in template.instances:
        cell, pins = netlist.instances[spec.name]
        here = place_nested(spec.name, placement.nested[spec.name], placement.x[spec.name], spec.orientation,
                            pins, spec.copy)
        instances[spec.name] = here
        fixed += here.shapes()
        fixed_gates += here.gate_areas()
        copies.update(here.copies())
        for net, kind in here.nested.classes.items():
            classes.setdefault(here.net(net), kind)
        for port, net in here.nets.items():
            if port in SUPPLIES:
                continue
            key = f"{spec.name}.{port}"
            area = here.area(port, landing)
            terminals[key] = Terminal(key=key, net=net, kind="port", x=area.centre[0],
                                      areas={"Metal1": area, "Metal2": area}, names=(key,))
            by_name[key] = key

    return Plan(cell=placement.cell, width=width, height=height, terminals=terminals, by_name=by_name,
                actives=actives, gates=gates, ports=list(netlist.ports), net_classes=classes,
                plain_columns=plain_columns, fixed=fixed, fixed_gates=fixed_gates, instances=instances,
                copies=copies, regions=active_regions(actives, gates, sides))


def active_regions(actives: list, gates: list, sides: list) -> list:
    """The actives cut at the gates, each source or drain piece with the net of the column it holds.

    The spacing study reads a diffusion's net from its GDS property, so the
    channel under each gate carries none. Neighbours that share a column
    overlap, and one device's active can reach past the other's gate, so the
    pieces are cut from the union of all actives and not device by device.
    """
    area = kdb.Region([kdb.Box(x0, y0, x1, y1) for _, x0, y0, x1, y1 in actives]).merged()
    channels = kdb.Region([kdb.Box(x - length // 2, y0, x + length // 2, y1) for _, _, x, y0, y1, length in gates])
    pieces = [(box, None) for box in _boxes(area & channels)]

    # name each source and drain piece after the gate sides it borders
    for polygon in (area - channels).merged().each():
        held = {net for x, y, net in sides if polygon.inside(kdb.Point(x, y))}
        if len(held) != 1:
            box = polygon.bbox()
            raise ValueError(f"the diffusion from x = {box.left} to {box.right} nm holds "
                             f"{', '.join(sorted(held)) if held else 'no gate side'}")
        net = held.pop()
        pieces += [(box, net) for box in _boxes(kdb.Region(polygon))]
    return sorted(((b.left, b.bottom, b.right, b.top, net) for b, net in pieces),
                  key=lambda piece: (piece[0], piece[1], piece[2], piece[3]))


def _boxes(region) -> list:
    return [piece.bbox() for piece in region.merged().decompose_trapezoids_to_region().each()]


def spanning_wires(plan: Plan, net: str, preferred: set) -> list:
    """Two-pin wires of a net from a minimum spanning tree over its terminals.

    A pair named by a template path costs nothing, so the tree takes it, and
    every supply column goes straight to its rail.
    """
    terms = plan.net_terminals(net)
    if len(terms) < 2:
        return []

    def cost(a: Terminal, b: Terminal) -> int:
        if frozenset((a.key, b.key)) in preferred:
            return 0
        if net in SUPPLIES and (a.kind == "rail" or b.kind == "rail"):
            return 0
        if net in SUPPLIES:
            return 10 ** 9
        layer_a = "Metal1" if "Metal1" in a.areas else next(iter(a.areas))
        layer_b = "Metal1" if "Metal1" in b.areas else next(iter(b.areas))
        return a.area(layer_a).distance(b.area(layer_b))

    # Prim over the terminals
    inside = {terms[0].key}
    edges = []
    by_key = {t.key: t for t in terms}
    while len(inside) < len(terms):
        best = None
        for a in inside:
            for b in by_key:
                if b in inside:
                    continue
                c = cost(by_key[a], by_key[b])
                if best is None or (c, a, b) < best:
                    best = (c, a, b)
        _, a, b = best
        inside.add(b)
        edges.append((a, b))
    return edges
