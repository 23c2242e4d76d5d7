"""Template paths moved onto placed pins"""

from __future__ import annotations

from dataclasses import dataclass, field

from rutile.route.wires import Plan, Terminal


@dataclass
class Route:
    """One two-pin wire with its free parameters."""

    net: str
    layer: str
    start: str                     # terminal keys
    end: str
    inner: list                    # template inner points, nm
    orient: list                   # per segment: h, v or free
    width: int
    head: tuple = (0, 0)           # start point
    tail: tuple = (0, 0)           # end point
    shift: tuple = (0, 0)          # wire translation
    template: bool = False
    tags: dict = field(default_factory=dict)

    def key(self, end: str) -> str:
        return self.start if end == "head" else self.end

    def point(self, end: str) -> tuple:
        return self.head if end == "head" else self.tail

    def place(self, end: str, point: tuple):
        if end == "head":
            self.head = point
        else:
            self.tail = point

    def copy(self) -> "Route":
        return Route(self.net, self.layer, self.start, self.end, list(self.inner), list(self.orient),
                     self.width, self.head, self.tail, self.shift, self.template, dict(self.tags))

    def points(self) -> list:
        """Rectilinear point list from head to tail."""
        inner = [[x + self.shift[0], y + self.shift[1]] for x, y in self.inner]
        if inner:
            first, last = self.orient[0], self.orient[-1]
            if first == "v":
                inner[0][0] = self.head[0]
            elif first == "h":
                inner[0][1] = self.head[1]
            if last == "v":
                inner[-1][0] = self.tail[0]
            elif last == "h":
                inner[-1][1] = self.tail[1]
        raw = [tuple(self.head)] + [tuple(p) for p in inner] + [tuple(self.tail)]
        orient = self.orient if len(self.orient) == len(raw) - 1 else ["free"] * (len(raw) - 1)

        # corners where two points don't line up
        points = [raw[0]]
        for index in range(1, len(raw)):
            (x0, y0), (x1, y1) = points[-1], raw[index]
            if x0 != x1 and y0 != y1:
                if orient[index - 1] == "h":
                    points.append((x1, y0))
                else:
                    points.append((x0, y1))
            points.append((x1, y1))

        # drop repeats and collinear middles
        clean = [points[0]]
        for point in points[1:]:
            if point != clean[-1]:
                clean.append(point)
        result = [clean[0]]
        for index in range(1, len(clean) - 1):
            (xa, ya), (xb, yb), (xc, yc) = result[-1], clean[index], clean[index + 1]
            if (xa == xb == xc) or (ya == yb == yc):
                continue
            result.append(clean[index])
        if len(clean) > 1:
            result.append(clean[-1])
        return result

    def length(self) -> int:
        pts = self.points()
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))


def snap(value: float, step: int) -> int:
    return int(round(value / step)) * step


def orientation(a, b) -> str:
    if a[0] == b[0]:
        return "v"
    if a[1] == b[1]:
        return "h"
    return "free"


def adapt(plan: Plan, net: str, layer: str, start: Terminal, end: Terminal, width: int,
          fractions: list | None, step: int) -> Route:
    """Scale a template path to the cell and move its ends onto the new pins.

    Without a template path the wire is an L from the start pin to the end pin.
    """
    area_start, area_end = start.area(layer), end.area(layer)
    if fractions:
        scaled = [(snap(fx * plan.width, step), snap(fy * plan.height, step)) for fx, fy in fractions]
        head = area_start.clamp(*scaled[0])
        tail = area_end.clamp(*scaled[-1])
        inner = [list(p) for p in scaled[1:-1]]
        orient = [orientation(a, b) for a, b in zip(scaled, scaled[1:])]
        return Route(net, layer, start.key, end.key, inner, orient, width, head, tail, template=True)

    # plain L between the nearest points of the two pin areas
    cx, cy = area_end.centre
    head = area_start.clamp(cx, cy)
    tail = area_end.clamp(*head)
    head = area_start.clamp(*tail)
    return Route(net, layer, start.key, end.key, [], ["v"], width, head, tail)
