"""Nested templates"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from rutile.errors import RutileError
from rutile.geometry import SUPPLIES, Box

# layers a nested layout hands to its parent
LAYERS = ("activ", "gatpoly", "cont", "metal1", "via1", "metal2")


class NestError(RutileError):
    """A nested layout can't be placed in its parent."""


@dataclass
class Nested:
    """A template placed and routed on its own, without the row frame."""

    cell: str
    seed: int
    width: int
    shapes: list                  # (layer, kdb.Box, net), nested coordinates
    gate_areas: list              # kdb.Box
    ports: list                   # schematic port order
    pads: dict                    # port -> (x, y) of its pin pad, where it has one
    classes: dict                 # net -> class
    critical: set
    copies: dict = field(default_factory=dict)   # net -> copy, from deeper nesting
    figures: dict = field(default_factory=dict)


def port_area(nested: Nested, port: str, landing: int) -> Box:
    """Where a parent wire may end on a nested port, nested coordinates.

    A port with a pin pad takes its pad centre. Any other port takes the
    centre line of its largest Metal1 shape, kept half a landing pad from
    the ends so that a Via1 landing fits on it.
    """
    if port in nested.pads:
        x, y = nested.pads[port]
        return Box(x, y, x, y)
    boxes = [box for layer, box, net in nested.shapes if layer == "metal1" and net == port]
    if not boxes:
        raise NestError(f"{nested.cell}: port {port} has no Metal1 for the parent to land on")
    box = max(boxes, key=lambda b: (b.area(), b.left, b.bottom))
    half = landing // 2
    if box.height() >= box.width():
        x = box.center().x
        low, high = box.bottom + half, box.top - half
        if low > high:
            low = high = box.center().y
        return Box(x, low, x, high)
    y = box.center().y
    low, high = box.left + half, box.right - half
    if low > high:
        low = high = box.center().x
    return Box(low, y, high, y)


@dataclass
class Placed:
    """A nested layout at its place in the parent."""

    name: str
    nested: Nested
    x: int
    orientation: str
    nets: dict                    # nested net -> parent net
    copy: int | None = None

    @property
    def trans(self) -> kdb.Trans:
        if self.orientation == "MY":
            return kdb.Trans(kdb.Trans.M90, self.x + self.nested.width, 0)
        return kdb.Trans(self.x, 0)

    def net(self, net: str) -> str:
        return parent_net(self.name, self.nets, net)

    def shapes(self) -> list:
        trans = self.trans
        return [(layer, box.transformed(trans), self.net(net) if net is not None else None)
                for layer, box, net in self.nested.shapes]

    def gate_areas(self) -> list:
        return [box.transformed(self.trans) for box in self.nested.gate_areas]

    def area(self, port: str, landing: int) -> Box:
        box = kdb.Box(*_corners(port_area(self.nested, port, landing))).transformed(self.trans)
        return Box(box.left, box.bottom, box.right, box.top)

    def copies(self) -> dict:
        """Parent nets of the nested critical nets, with this instance's copy."""
        found = {self.net(net): copy for net, copy in self.nested.copies.items()}
        if self.copy is not None:
            found.update({self.net(net): self.copy for net in self.nested.critical})
        return found


def parent_net(instance: str, ports: dict, net: str) -> str:
    """A nested net's name in the parent: the net on its port, else prefixed by the instance."""
    return ports.get(net, f"{instance}_{net}")


def _corners(box: Box) -> tuple:
    return box.x0, box.y0, box.x1, box.y1


def placed(name: str, nested: Nested, x: int, orientation: str, pins: list, copy: int | None) -> Placed:
    """Map a nested layout's ports onto the parent's nets."""
    if len(pins) != len(nested.ports):
        raise NestError(f"instance {name} joins {len(pins)} nets, but {nested.cell} has "
                        f"{len(nested.ports)} ports")
    nets = dict(zip(nested.ports, pins))
    for supply in SUPPLIES:
        if nets.get(supply, supply) != supply:
            raise NestError(f"instance {name} ties its {supply} to {nets[supply]}; nested supplies "
                            "must be the parent's rails")
    return Placed(name, nested, x, orientation, nets, copy)
