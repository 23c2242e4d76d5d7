"""Boolean functions in Liberty syntax"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from rutile.errors import RutileError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(RutileError):
    """A function can't be read."""


@dataclass(frozen=True)
class Node:
    op: str                 # "pin", "const", "not", "and", "or", "xor"
    args: tuple = ()
    name: str = ""


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text.strip()):
            name, constant, symbol = match.groups()
            if name:
                self.tokens.append(("pin", name))
            elif constant:
                self.tokens.append(("const", constant))
            elif symbol and not symbol.isspace():
                self.tokens.append(("op", symbol))
        self.position = 0

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def parse(self) -> Node:
        if not self.tokens:
            raise LogicError("empty function")
        node = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"unexpected {self._peek()[1]!r} in {self.text!r}")
        return node

    def _or(self):
        terms = [self._xor()]
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            terms.append(self._xor())
        return terms[0] if len(terms) == 1 else Node("or", tuple(terms))

    def _xor(self):
        terms = [self._and()]
        while self._peek() == ("op", "^"):
            self._take()
            terms.append(self._and())
        return terms[0] if len(terms) == 1 else Node("xor", tuple(terms))

    def _and(self):
        terms = [self._unary()]
        while self._peek() in (("op", "&"), ("op", "*")):
            self._take()
            terms.append(self._unary())
        return terms[0] if len(terms) == 1 else Node("and", tuple(terms))

    def _unary(self):
        kind, text = self._take()
        if (kind, text) == ("op", "!"):
            return Node("not", (self._unary(),))
        if (kind, text) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"missing ')' in {self.text!r}")
            return node
        if kind == "pin":
            return Node("pin", name=text)
        if kind == "const":
            return Node("const", name=text)
        raise LogicError(f"unexpected {text!r} in {self.text!r}" if text else f"{self.text!r} ends early")


class Function:
    """One output's function, as Liberty writes it."""

    def __init__(self, text: str):
        self.text = text.strip().strip('"')
        self.tree = _Parser(self.text).parse()
        self.pins = sorted(self._pins(self.tree))

    def _pins(self, node):
        if node.op == "pin":
            return {node.name}
        return set().union(*(self._pins(arg) for arg in node.args)) if node.args else set()

    def __call__(self, values: dict) -> int:
        return self._eval(self.tree, values)

    def _eval(self, node, values):
        if node.op == "pin":
            if node.name not in values:
                raise LogicError(f"no value for {node.name} in {self.text!r}")
            return 1 if values[node.name] else 0
        if node.op == "const":
            return int(node.name)
        results = [self._eval(arg, values) for arg in node.args]
        if node.op == "not":
            return 1 - results[0]
        if node.op == "and":
            return int(all(results))
        if node.op == "or":
            return int(any(results))
        return sum(results) % 2

    def verilog(self) -> str:
        return self._verilog(self.tree, top=True)

    def _verilog(self, node, top=False):
        if node.op == "pin":
            return node.name
        if node.op == "const":
            return f"1'b{node.name}"
        if node.op == "not":
            return f"~{self._verilog(node.args[0])}"
        joiner = {"and": " & ", "or": " | ", "xor": " ^ "}[node.op]
        text = joiner.join(self._verilog(arg) for arg in node.args)
        return text if top else f"({text})"


def states(pins: list) -> list[dict]:
    """Every assignment of the pins, the first pin as the most significant bit."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def condition(state: dict) -> str:
    """A Liberty `when` string for one state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sensitising(function: Function, pin: str, inputs: list) -> list[dict]:
    """Side states in which a change on the pin changes the output."""
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        if function({**side, pin: 0}) != function({**side, pin: 1}):
            found.append(side)
    return found


def sense(function: Function, pin: str, inputs: list) -> str:
    """positive_unate, negative_unate or non_unate, from the truth table."""
    rises = falls = False
    for side in sensitising(function, pin, inputs):
        if function({**side, pin: 1}):
            rises = True
        else:
            falls = True
    if rises and not falls:
        return "positive_unate"
    if falls and not rises:
        return "negative_unate"
    return "non_unate"


@dataclass(frozen=True)
class Event:
    """One edge of one input in one side state, and what it does to a three-state output."""

    pin: str
    side: dict
    input_rises: bool
    kind: str                   # three_state_enable or three_state_disable
    output_rises: bool          # enable: the output's edge; disable: True for 0 to Z, False for 1 to Z

    def __hash__(self):
        return hash((self.pin, tuple(self.side.items()), self.input_rises, self.kind))


def three_state_events(function: Function, disabled: Function, pin: str, inputs: list) -> list[Event]:
    """Every edge of the pin that enables or disables the output.

    An edge between two enabled states that changes the output is a plain
    arc and is left to the combinational tables.
    """
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        for rises in (True, False):
            before, after = {**side, pin: 0 if rises else 1}, {**side, pin: 1 if rises else 0}
            off_before, off_after = disabled(before), disabled(after)
            if off_before and not off_after:
                found.append(Event(pin, side, rises, "three_state_enable", bool(function(after))))
            elif off_after and not off_before:
                found.append(Event(pin, side, rises, "three_state_disable", not function(before)))
    return found
