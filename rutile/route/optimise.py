"""Evolutionary routing optimiser"""

from __future__ import annotations

import random
import time
from dataclasses import dataclass, field

import klayout.db as kdb

from rutile.layout import PAD_SHAPES, assemble, segment_boxes
from rutile.route import cost

MUTATIONS = (("slide", 0.60), ("translate", 0.35), ("move", 0.05))

# share of mutations that go to a wire in or next to a violation, while there is one
NEAR_RATE = 0.8


@dataclass
class Candidate:
    routes: list
    score: cost.Score

    @property
    def total(self) -> float:
        return self.score.total


@dataclass
class Result:
    best: Candidate
    history: list = field(default_factory=list)     # (generation, best total, violations, opens)
    candidates: int = 0
    full_checks: int = 0
    window_checks: int = 0
    cpu_seconds: float = 0.0


class Router:
    def __init__(self, plan, rules, row, limits, step: int, seed: int, copies=None):
        self.plan, self.rules, self.row, self.limits = plan, rules, row, limits
        self.step = step
        self.random = random.Random(seed)
        self.copies = copies or {}
        self.full_checks = 0
        self.window_checks = 0

    # evaluation
    def geometry(self, routes):
        return assemble(self.plan, routes, self.rules, self.row)

    def full(self, routes) -> Candidate:
        self.full_checks += 1
        geometry = self.geometry(routes)
        return Candidate(routes, cost.score(geometry, routes, self.limits, self.plan.net_classes, self.copies))

    def windowed(self, parent: Candidate, routes, changed: list) -> Candidate:
        """Cost of a mutated child, checking rules only around the changed wires."""
        self.window_checks += 1
        window = None
        for index in changed:
            for route in (parent.routes[index], routes[index]):
                for box in segment_boxes(route.points(), route.width):
                    window = box if window is None else window + box
        window = window.enlarged(400, 400)
        geometry = self.geometry(routes)
        kept = [m for m in parent.score.violations if not m.box.touches(window)]
        fresh = cost.violations(geometry, self.limits, window)

        # separation of the pairs that hold a changed net
        nets = {routes[index].net for index in changed}
        pairs = {key: penalty for key, penalty in parent.score.pairs.items() if not nets & set(key[1:])}
        pairs.update(cost.pair_penalties(geometry, self.plan.net_classes, cost.separation_distance(self.limits),
                                         self.copies, nets))
        return Candidate(routes, cost.score(geometry, routes, self.limits, self.plan.net_classes, self.copies,
                                            kept + fresh, pairs))

    # mutations
    def _padded(self, route, key: str) -> bool:
        return self.plan.terminals[key].kind in ("gate", "pin") and route.layer == "Metal1"

    def _slide(self, route, end: str, far: bool):
        area = self.plan.terminals[route.key(end)].area(route.layer)
        x, y = route.point(end)
        if far:
            x = self.random.randrange(area.x0, area.x1 + 1) if area.x1 > area.x0 else area.x0
            y = self.random.randrange(area.y0, area.y1 + 1) if area.y1 > area.y0 else area.y0
            x, y = self._snap(x), self._snap(y)
        else:
            steps = self.random.randint(1, 8) * self.random.choice((-1, 1)) * self.step
            free = [axis for axis, span in (("x", area.x1 - area.x0), ("y", area.y1 - area.y0)) if span > 0]
            if not free:
                return
            if self.random.choice(free) == "x":
                x += steps
            else:
                y += steps
        route.place(end, area.clamp(x, y))

    def _snap(self, value):
        return int(round(value / self.step)) * self.step

    def mutate(self, route):
        roll, total = self.random.random(), 0.0
        for kind, chance in MUTATIONS:
            total += chance
            if roll <= total:
                break
        if kind == "slide":
            end = self.random.choice(("head", "tail"))
            key = route.key(end)
            padded = self._padded(route, key)
            if padded and self.random.random() < 0.5:
                route.tags[key] = self.random.randrange(len(PAD_SHAPES))
            if not padded or self.random.random() < 0.7:
                self._slide(route, end, far=False)
        elif kind == "move":
            self._slide(route, self.random.choice(("head", "tail")), far=True)
        else:
            steps = self.random.randint(1, 6) * self.random.choice((-1, 1)) * self.step
            dx, dy = route.shift
            if self.random.random() < 0.5:
                route.shift = (dx + steps, dy)
            else:
                route.shift = (dx, dy + steps)
            if not route.inner:
                # a straight wire moves as a whole: both ends slide together
                for end in ("head", "tail"):
                    area = self.plan.terminals[route.key(end)].area(route.layer)
                    x, y = route.point(end)
                    route.place(end, area.clamp(x + route.shift[0] - dx, y + route.shift[1] - dy))
                route.shift = (0, 0)

    def near(self, parent: Candidate, margin: int = 0) -> list:
        """Wires that lie in a violation of the parent, or within the margin of one."""
        marks = [m.box.enlarged(margin, margin) for m in parent.score.violations]
        found = []
        for index, route in enumerate(parent.routes):
            boxes = segment_boxes(route.points(), route.width)
            if any(mark.touches(box) for mark in marks for box in boxes):
                found.append(index)
        return found

    def pick(self, parent: Candidate) -> int:
        """The wire to mutate: mostly one at a violation while the parent has any."""
        if parent.score.violations and self.random.random() < NEAR_RATE:
            near = self.near(parent, self.limits.m1_space)
            if near:
                return self.random.choice(near)
        return self.random.randrange(len(parent.routes))

    def local(self, parent: Candidate) -> Candidate:
        """Local search on one end of a wire near a violation.

        Every pad shape and every slide within a few grid steps is tried on
        that end and the best child is kept, much as the local optimiser of
        LAYGEN (section V) improves one net at a time.
        """
        index = self.random.choice(self.near(parent) or range(len(parent.routes)))
        end = self.random.choice(("head", "tail"))
        route = parent.routes[index]
        key = route.key(end)
        padded = self._padded(route, key)
        area = self.plan.terminals[key].area(route.layer)
        axes = [axis for axis, span in (("x", area.x1 - area.x0), ("y", area.y1 - area.y0)) if span > 0]
        axis = self.random.choice(axes) if axes else None
        best = None
        for shape in (range(len(PAD_SHAPES)) if padded else (None,)):
            for offset in range(-4, 5):
                if axis is None and offset:
                    continue
                child = [r.copy() for r in parent.routes]
                target = child[index]
                if shape is not None:
                    target.tags[key] = shape
                x, y = target.point(end)
                if axis == "x":
                    x += offset * self.step
                elif axis == "y":
                    y += offset * self.step
                target.place(end, area.clamp(x, y))
                candidate = self.windowed(parent, child, [index])
                if best is None or candidate.total < best.total:
                    best = candidate
        return best

    def tournament(self, population):
        picks = self.random.sample(population, min(3, len(population)))
        return min(picks, key=lambda c: c.total)

    def crossover(self, first: Candidate, second: Candidate) -> list:
        nets = sorted({r.net for r in first.routes})
        take = {net: self.random.random() < 0.5 for net in nets}
        return [(b if take[a.net] else a).copy() for a, b in zip(first.routes, second.routes)]

    def run(self, routes, population: int, generations: int, crossover_rate: float = 0.2,
            local_rate: float = 0.1) -> Result:
        started = time.process_time()
        first = self.full(routes)
        pool = [first]
        for _ in range(population - 1):
            child = [r.copy() for r in routes]
            index = self.random.randrange(len(child))
            self.mutate(child[index])
            pool.append(self.windowed(first, child, [index]))
        result = Result(best=min(pool, key=lambda c: c.total))

        for generation in range(generations):
            children = []
            for _ in range(population):
                parent = self.tournament(pool)
                if parent.score.violations and self.random.random() < local_rate:
                    children.append(self.local(parent))
                    continue
                if self.random.random() < crossover_rate:
                    other = self.tournament(pool)
                    children.append(self.full(self.crossover(parent, other)))
                    continue
                child = [r.copy() for r in parent.routes]
                changed = sorted({self.pick(parent) for _ in range(self.random.randint(1, 2))})
                for index in changed:
                    self.mutate(child[index])
                children.append(self.windowed(parent, child, changed))
            pool = sorted(pool + children, key=lambda c: c.total)[:population]

            # whole-cell check of the best candidate once per generation
            pool[0] = self.full(pool[0].routes)
            pool.sort(key=lambda c: c.total)
            leader = pool[0]
            result.history.append((generation, round(leader.total, 1), len(leader.score.violations), leader.score.opens))

        result.best = self.full(pool[0].routes)
        # every candidate costs one check, whole-cell or windowed
        result.full_checks, result.window_checks = self.full_checks, self.window_checks
        result.candidates = self.full_checks + self.window_checks
        result.cpu_seconds = time.process_time() - started
        return result
