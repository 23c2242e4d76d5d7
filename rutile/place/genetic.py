"""Genetic module choice"""

from __future__ import annotations

import random
import time
from dataclasses import dataclass, field

from rutile.modules import Frame, Rules, modules_for, overlap
from rutile.netlist import Subckt
from rutile.place.bstar import Packing, band_span, pack
from rutile.template import Template, TemplateError

# fitness weights, per nm
OVERFLOW_WEIGHT = 10000.0
GATE_WEIGHT = 0.1
WIRE_WEIGHT = 0.05
SPACING_WEIGHT = 10000.0

# selection and mutation
TOURNAMENT = 4
ELITE = 2
MUTATION_RATE = 0.5
RETRIES = 8


def needs_contact(netlist: Subckt, net: str, left: str, right: str) -> bool:
    """Whether a column that left and right share on net needs a contact.

    Only an internal net that joins exactly one source or drain of each
    of the two devices can go without one.
    """
    if net in netlist.ports:
        return True
    terminals = []
    for device in netlist.devices.values():
        for terminal in ("d", "g", "s", "b"):
            if getattr(device, terminal) == net:
                terminals.append((device.name, terminal))
    for name, (_, pins) in netlist.instances.items():
        terminals += [(name, "pin") for pin in pins if pin == net]
    if len(terminals) != 2 or any(terminal not in ("d", "s") for _, terminal in terminals):
        return True
    return sorted(name for name, _ in terminals) != sorted((left, right))


@dataclass
class Arrangement:
    """One candidate: a module per device and its packing."""

    genes: tuple
    modules: dict
    packing: Packing
    shared: list                # (left, right, net, contacted)
    fitness: float
    short: float = 0.0          # nm under the copy spacing limit

    @property
    def rank(self) -> tuple:
        # Rank every arrangement that breaks the copy spacing behind every one that
        # meets it, because the limit is hard and no width gain may buy it off.
        return self.short > 0, self.fitness


@dataclass
class Search:
    best: Arrangement
    history: list = field(default_factory=list)
    candidates: int = 0
    cpu_seconds: float = 0.0


class Problem:
    """The devices of a template, their modules and the rules to pack them."""

    def __init__(self, template: Template, rules: Rules, frame: Frame, blocks: dict | None = None, guard=None):
        self.template, self.rules, self.frame = template, rules, frame
        self.blocks = blocks or {}
        self.guard = guard
        self.netlist = template.netlist
        self.names = list(template.devices)

        # list the modules of every device
        self.options = []
        for name in self.names:
            spec = template.devices[name]
            try:
                self.options.append(modules_for(rules, self.netlist.devices[name], spec.fingers, spec.flips, spec.anchor,
                                                spec.split))
            except ValueError as error:
                raise TemplateError(f"{template.path}: {error}") from None

        # join grouped devices into units that take one (fingers, flip)
        index = {name: i for i, name in enumerate(self.names)}
        owner = list(range(len(self.names)))

        def find(i):
            while owner[i] != i:
                owner[i] = owner[owner[i]]
                i = owner[i]
            return i

        for group in template.groups:
            members = [index[name] for name in group.devices]
            for member in members[1:]:
                owner[find(member)] = find(members[0])
        units = {}
        for i in range(len(self.names)):
            units.setdefault(find(i), []).append(i)
        self.units = list(units.values())
        self.choices = []
        for unit in self.units:
            keys = [(m.fingers, m.flip) for m in self.options[unit[0]]]
            for member in unit[1:]:
                if [(m.fingers, m.flip) for m in self.options[member]] != keys:
                    raise TemplateError(f"{template.path}: grouped devices {self.names[unit[0]]} and "
                                        f"{self.names[member]} must list the same fingers and flips")
            self.choices.append(len(keys))

        # collect right edges that may share a column; nested instances share none
        self.edges = [(node, links["right"]) for node, links in template.tree.items()
                      if links.get("right") and node not in self.blocks and links["right"] not in self.blocks]
        self.supplies = {device.b for device in self.netlist.devices.values()}
        self._contacts = {}

    def contacted(self, net: str, left: str, right: str) -> bool:
        key = (net, left, right)
        if key not in self._contacts:
            self._contacts[key] = needs_contact(self.netlist, net, left, right)
        return self._contacts[key]

    def random_genes(self, rng: random.Random) -> tuple:
        genes = [0] * len(self.names)
        for unit, count in zip(self.units, self.choices):
            choice = rng.randrange(count)
            for member in unit:
                genes[member] = choice
        return tuple(genes)

    def mutate(self, genes: tuple, rng: random.Random) -> tuple:
        """Pick another module for one device, and for its group."""
        movable = [u for u, count in enumerate(self.choices) if count > 1]
        if not movable:
            return genes
        u = rng.choice(movable)
        unit = self.units[u]
        current = genes[unit[0]]
        choice = rng.randrange(self.choices[u] - 1)
        choice += choice >= current
        genes = list(genes)
        for member in unit:
            genes[member] = choice
        return tuple(genes)

    def cross(self, mother: tuple, father: tuple, rng: random.Random) -> tuple:
        """Take each device, or group, from either parent."""
        genes = list(mother)
        for unit in self.units:
            if rng.random() < 0.5:
                for member in unit:
                    genes[member] = father[member]
        return tuple(genes)

    def arrange(self, genes: tuple) -> Arrangement:
        modules = {name: self.options[i][gene] for i, (name, gene) in enumerate(zip(self.names, genes))}

        # share columns on right edges with one net
        joints, nets = {}, {}
        for left, right in self.edges:
            first, second = modules[left], modules[right]
            if first.band != second.band or first.anchor != second.anchor or first.right_net != second.left_net:
                continue
            contacted = self.contacted(first.right_net, left, right) or first.split or second.split
            joints[(left, right)] = overlap(self.rules, first, second, contacted)
            nets[(left, right)] = (first.right_net, contacted)
        packing = pack(self.template.tree, self.template.root, {**modules, **self.blocks}, joints)
        shared = [(left, right, *nets[(left, right)]) for left, right in packing.shared]

        # weigh the copy spacing shortfall
        short = self.guard.shortfall(packing.x) if self.guard else 0.0
        fitness = self.fitness(modules, packing) + SPACING_WEIGHT * short
        return Arrangement(genes, modules, packing, shared, fitness, short)

    def fitness(self, modules: dict, packing: Packing) -> float:
        """Packed width in nm plus penalties, lower is better."""
        frame = self.frame
        overflow = 0
        gates = {}
        terminals = {}
        for name, module in modules.items():
            x, level = packing.x[name], packing.level[name]

            # find modules past their band
            overflow += max(0, level + module.height - frame.band_room(module.band))

            # collect gate and column positions
            bottom, top = band_span(frame, module.band, level, module.height, module.anchor)
            y = (bottom + top) / 2
            for gate in module.gates:
                gates.setdefault(module.gate_net, {}).setdefault(module.band, []).append(x + gate)
                terminals.setdefault(module.gate_net, []).append((x + gate, y))
            for net, column in zip(module.column_nets, module.columns):
                terminals.setdefault(net, []).append((x + column, y))

        # find nested instances lifted off the band floors
        for name in self.blocks:
            overflow += packing.level[name]

        # sum gate misalignment across the bands
        misalignment = 0
        for bands in gates.values():
            if "n" in bands and "p" in bands:
                for here, there in (("n", "p"), ("p", "n")):
                    for position in bands[here]:
                        misalignment += min(abs(position - other) for other in bands[there])

        # estimate wire length, leaving out the rails
        wire = 0.0
        for net, points in terminals.items():
            if net in self.supplies or len(points) < 2:
                continue
            xs, ys = [p[0] for p in points], [p[1] for p in points]
            wire += max(xs) - min(xs) + max(ys) - min(ys)

        return (packing.width + OVERFLOW_WEIGHT * overflow + GATE_WEIGHT * misalignment
                + WIRE_WEIGHT * wire)


def optimise(problem: Problem, population: int, generations: int, seed: int) -> Search:
    """Evolve module choices with elitism and tournament selection."""
    rng = random.Random(seed)
    start = time.process_time()
    seen = {}

    def evaluate(genes):
        if genes not in seen:
            seen[genes] = problem.arrange(genes)
        return seen[genes]

    def pick(ranked):
        contenders = [rng.randrange(len(ranked)) for _ in range(TOURNAMENT)]
        return ranked[min(contenders)].genes

    # rank the first population
    ranked = sorted((evaluate(problem.random_genes(rng)) for _ in range(population)),
                    key=lambda a: a.rank)
    history = [ranked[0].fitness]

    for _ in range(generations):
        # keep the elite, breed the rest
        children = [a.genes for a in ranked[:ELITE]]
        while len(children) < population:
            genes = problem.cross(pick(ranked), pick(ranked), rng)
            if rng.random() < MUTATION_RATE:
                genes = problem.mutate(genes, rng)

            # mutate repeats again so that the budget goes to new candidates
            for _ in range(RETRIES):
                if genes not in seen and genes not in children:
                    break
                genes = problem.mutate(genes, rng)
            children.append(genes)
        ranked = sorted((evaluate(genes) for genes in children), key=lambda a: a.rank)
        history.append(ranked[0].fitness)

    return Search(best=ranked[0], history=history, candidates=len(seen),
                  cpu_seconds=time.process_time() - start)
