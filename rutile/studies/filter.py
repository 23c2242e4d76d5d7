"""Filter bench: widest suppressed and narrowest passed pulse"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from rutile.char.runs import Run, execute
from rutile.errors import RutileError

# Pulses have the kit's second slew index between 20% and 80%, and Y drives
# the second load index, as the specification's other benches do.
SLEW = 96.6e-12
LOAD = 23.4e-15

# The delay from A to the guard-gate node, which flips when a pulse gets
# through, sets the guess. Each search starts from this bracket around it,
# and eight halvings of one guess resolve about 2 ps.
BRACKET = (0.5, 1.5)
HALVINGS = 8
START = 1e-9
STEP = 5e-12

# The step run lasts this long. The searches stop three guesses after the
# start, rounded up to 0.1 ns, because ngspice failed with a time step too
# small at some stop times that were not round.
STEP_STOP = 12e-9
SHARE = 0.1
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7"

POLARITIES = ("high", "low")
KINDS = ("suppressed", "passed")


class FilterError(RutileError):
    """The bench can't bracket a threshold, or its output is cut short or garbled."""


@dataclass
class Search:
    polarity: str           # high: A rests low and pulses high; low: the reverse
    kind: str               # suppressed or passed
    low: float              # s, the widest pulse found on the suppressed side
    high: float             # s, the narrowest pulse found on the passed side

    @property
    def width(self) -> float:
        """The end the search proved: the widest suppressed, or the narrowest passed pulse."""
        return self.low if self.kind == "suppressed" else self.high


@dataclass
class Figures:
    guess: float
    searches: list

    def of(self, kind: str) -> float:
        """The smaller suppressed width of the two polarities, or the larger passed width."""
        widths = [s.width for s in self.searches if s.kind == kind]
        if len(widths) != len(POLARITIES):
            raise FilterError(f"{len(widths)} {kind} searches, not {len(POLARITIES)}")
        return min(widths) if kind == "suppressed" else max(widths)


def _pulse(variable: str, peak: str, moved: str) -> list[str]:
    return [f"alterparam width = ${variable}", "reset", f"tran 1p $stop 0 {STEP:g}",
            f"meas tran peak {peak} v(y) from={START:g} to=$stop", f"let moved = {moved}"]


def deck(cell: str, ports: list, header: str, netlist: Path, vdd: float, guard: str) -> str:
    """One ngspice run: a step for the guess, then a bisection for each polarity and kind."""
    rise = SLEW / 0.6
    lines = [f"* {cell} filter bench", header.rstrip(), f".include {netlist}", OPTIONS,
             f".param vdd={vdd:g} width=5n lo=0 hi={vdd:g}",
             f"xdut {' '.join(ports)} {cell}",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
             f"va A 0 pwl(0 {{lo}} {START:g} {{lo}} {START + rise:g} {{hi}} {{{START:g}+width}} {{hi}} "
             f"{{{START + rise:g}+width}} {{lo}})",
             f"cload Y 0 {LOAD:g}",
             ".control", "set num_threads=1"]

    # delay to the guard-gate node in both senses; the slower one is the guess
    lines += [f"tran 1p {STEP_STOP:g} 0 {STEP:g}",
              f"meas tran up trig v(a) val={vdd / 2:g} rise=1 targ v(xdut.{guard}) val={vdd / 2:g} fall=1",
              f"meas tran down trig v(a) val={vdd / 2:g} fall=1 targ v(xdut.{guard}) val={vdd / 2:g} rise=1",
              "let guess = up", "if down > up", "  let guess = down", "end",
              "echo guess $&up $&down", 'set guess = "$&guess"',
              f"let stop = ceil((guess * 3 + {START:g}) * 1e10) / 1e10", 'set stop = "$&stop"',
              "echo stop $stop", "destroy all"]

    for polarity in POLARITIES:
        rest, pulse = (0.0, vdd) if polarity == "high" else (vdd, 0.0)
        peak, moved = ("max", "peak") if polarity == "high" else ("min", f"{vdd:g} - peak")
        for kind in KINDS:
            limit = SHARE * vdd if kind == "suppressed" else (1 - SHARE) * vdd
            # A pulse narrower than its ramp would give the source's corners out of order, which stops
            # ngspice with a time step too small, so the bracket starts at one ramp at least.
            lines += [f"alterparam lo = {rest:g}", f"alterparam hi = {pulse:g}",
                      f"let bound = $guess * {BRACKET[0]:g}", f"if bound < {rise:g}", f"  let bound = {rise:g}",
                      "end", 'set low = "$&bound"',
                      f"let bound = $guess * {BRACKET[1]:g}", 'set high = "$&bound"']

            # both ends of the bracket
            for end in ("low", "high"):
                lines += _pulse(end, peak, moved)
                lines += [f"echo bracket {polarity} {kind} {end} $&moved", "destroy all"]

            # halvings, a fixed count
            lines += ["let count = 0", f"while count < {HALVINGS}",
                      "  let middle = ($low + $high) / 2", '  set middle = "$&middle"']
            lines += ["  " + line for line in _pulse("middle", peak, moved)]
            lines += [f"  if moved > {limit:g}", '    set high = "$middle"', "  else", '    set low = "$middle"',
                      "  end", "  destroy all", "  let count = count + 1", "end",
                      f"echo result {polarity} {kind} $low $high"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log: str, vdd: float) -> Figures:
    """Check the brackets and collect the four searches from the run's log."""
    guess, brackets, searches = None, {}, []
    for line in log.splitlines():
        words = line.split()
        try:
            if words[:1] == ["guess"] and len(words) == 3:
                guess = max(float(words[1]), float(words[2]))
            elif words[:1] == ["bracket"] and len(words) == 5:
                brackets[tuple(words[1:4])] = float(words[4])
            elif words[:1] == ["result"] and len(words) == 5:
                searches.append(Search(words[1], words[2], float(words[3]), float(words[4])))
        except ValueError:
            raise FilterError(f"garbled line {line.strip()!r}") from None
    if guess is None or guess <= 0:
        raise FilterError("no step delay for the guess")
    if guess * 2 > STEP_STOP - START:
        raise FilterError(f"a step delay of {guess * 1e12:.0f} ps does not fit the {STEP_STOP:g} s step run")
    if len(searches) != len(POLARITIES) * len(KINDS) or len(brackets) != 2 * len(searches):
        raise FilterError(f"{len(searches)} searches and {len(brackets)} bracket ends in the log, "
                          f"not {len(POLARITIES) * len(KINDS)} and {2 * len(POLARITIES) * len(KINDS)}")

    # the bracket must hold the threshold, or the bisection means nothing
    for search in searches:
        limit = SHARE * vdd if search.kind == "suppressed" else (1 - SHARE) * vdd
        low = brackets[(search.polarity, search.kind, "low")]
        high = brackets[(search.polarity, search.kind, "high")]
        if not (low <= limit < high):
            raise FilterError(f"{search.polarity} pulses, {search.kind}: Y moves {low:.3g} V at "
                              f"{BRACKET[0]} guesses and {high:.3g} V at {BRACKET[1]} guesses, "
                              f"so the bracket does not hold the {limit:.3g} V threshold")
    return Figures(guess, searches)


def run(cell: str, ports: list, header: str, netlist: Path, vdd: float, folder: Path, pdk_root: Path,
        guard: str) -> Figures:
    done = execute(Run(f"filter {cell}", folder, deck(cell, ports, header, netlist, vdd, guard)), pdk_root)
    return read(done.log, vdd)
