"""ngspice decks for characterisation"""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rutile.char.measure import Thresholds
from rutile.errors import RutileError

KIT = "ihp-sg13g2"

# input ramps start here; the DC state before it is the operating point
START = 50e-12

# Each half of a run holds the ramp, then this long plus a time per farad of
# load before the next ramp, so that the output settles within its share.
SETTLE_BASE = 1.5e-9
SETTLE_PER_FARAD = 6e4

# Largest and smallest time step. Between them the step is a share of the
# ramp plus the load's time constant through a nominal output resistance.
STEP_MAX = 50e-12
STEP_MIN = 1e-12
STEP_SHARE = 0.03
STEP_SHARE_FORCED = 0.01
STEP_OHMS = 5e3

# the charge integrator's capacitance: 100 fC of supply charge reads as 1 V
CHARGE_FARAD = 100e-15

# the capacitance runs take the second slew and the first load of the index
CAP_SLEW, CAP_LOAD = 1, 0

# Flip-flop constraint tables: four data slews by four clock slews from the delay
# index, and a cell's own points between them. They stop at 1.263 ns, because a
# 2.5 ns ramp alone would fill a 3 ns deck, and the flip-flop's inputs take that
# as their max_transition.
CONSTRAINT_DATA = (0, 2, 4, 5)
CONSTRAINT_CLOCK = (0, 1, 3, 5)

# Flip-flop pulse widths, at the three fastest slews of the delay index.
PULSE_INDEX = (0, 1, 2)

OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17"


class DeckError(RutileError):
    """A corner or an index can't be found."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def short(self) -> str:
        return self.name.split("_", 1)[0]


def corners(limits: Path) -> list[Corner]:
    """The specification's corners."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except FileNotFoundError:
        raise DeckError(f"missing specification {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{limits}: garbled TOML: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise DeckError(f"{limits}: a [[corner]] has no {error.args[0]}") from None
    if not found:
        raise DeckError(f"{limits}: no [[corner]]")
    return found


def pick(available: list[Corner], wanted: str) -> list[Corner]:
    """Corners by full name or by the word before the first underscore."""
    chosen = []
    for word in [w.strip() for w in wanted.split(",") if w.strip()]:
        match = [c for c in available if word in (c.name, c.short)]
        if len(match) != 1:
            names = ", ".join(c.name for c in available)
            raise DeckError(f"corner {word!r} names {len(match)} of the specification's corners ({names})")
        chosen.append(match[0])
    if not chosen:
        raise DeckError("no corner given")
    return chosen


def kit_indices(pdk_root: Path, corner: Corner) -> tuple[list, list]:
    """Slew and load indices (ns, pF) of the kit's 7 by 7 delay template at this corner."""
    path = pdk_root / KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.name}.lib"
    if not path.is_file():
        raise DeckError(f"no kit Liberty for corner {corner.name}: {path}")
    text = path.read_text()
    match = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7ds1\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise DeckError(f"{path}: no TIMING_DELAY_7x7ds1 template")
    indices = []
    for key in ("index_1", "index_2"):
        found = re.search(rf'{key}\s*\(\s*"([^"]*)"\s*\)', match.group(1))
        if not found:
            raise DeckError(f"{path}: TIMING_DELAY_7x7ds1 has no {key}")
        indices.append([float(word) for word in found.group(1).split(",")])
    if len(indices[0]) != 7 or len(indices[1]) != 7:
        raise DeckError(f"{path}: TIMING_DELAY_7x7ds1 is not 7 by 7")
    return indices[0], indices[1]


def ramp(slew: float, thresholds: Thresholds) -> float:
    """Full time of a straight ramp whose threshold-to-threshold time is the slew."""
    return slew / (thresholds.slew_high - thresholds.slew_low)


def hold(ramp_s: float, load_f: float, drive: int) -> float:
    return ramp_s + SETTLE_BASE + load_f / drive * SETTLE_PER_FARAD


def stop(ramp_s: float, hold_s: float, edges: int = 2) -> float:
    return START + edges * (ramp_s + hold_s)


def models(corner: Corner, pdk_root: Path) -> list[str]:
    """The kit's model libraries for the corner, and its temperature."""
    folder = pdk_root / KIT / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
        f".lib {folder}/cornerRES.lib res_{corner.res}",
        f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ]


def header(title: str, corner: Corner, pdk_root: Path, netlist: Path) -> list[str]:
    return [f"* {title}", *models(corner, pdk_root), f".include {netlist}", OPTIONS]


def fixture(cell: str, ports: list, inputs: list, outputs: list, corner: Corner, levels: dict,
            integrator: bool = True) -> list[str]:
    """The cell, its supplies, a two-edge source on every input and a load on every output.

    levels gives each input's (low, high) pair: equal for a steady input. The
    charge integrator has no DC path, so an operating-point deck leaves it out.
    """
    params = [f"vdd={corner.vdd:g}", "ramp=100p", "hold=1n", "cload=1f"]
    for pin in inputs:
        low, high = levels[pin]
        params += [f"lo_{pin}={low:g}", f"hi_{pin}={high:g}"]
    lines = [f".param {' '.join(params)}", f"xdut {' '.join(ports)} {cell}",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    edge1, edge2 = f"{START:g}", f"{START:g}+ramp+hold"
    for pin in inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 {{lo_{pin}}} {edge1} {{lo_{pin}}} {{{edge1}+ramp}} {{hi_{pin}}} "
                     f"{{{edge2}}} {{hi_{pin}}} {{{edge2}+ramp}} {{lo_{pin}}})")
    for pin in outputs:
        lines.append(f"cload_{pin} {pin} 0 {{cload}}")

    # The supply's charge is integrated on a capacitor by the simulator itself,
    # because a sum over the written current samples does not conserve charge
    # under its integration rule and misses the internal energy at large loads.
    if integrator:
        lines += ["fcharge charge 0 vvdd 1", f"ccharge charge 0 {CHARGE_FARAD:g}", ".ic v(charge)=0"]
    return lines


def _transient(drive: int, vectors: list[str], indent: str, edges: int = 2, forced: bool = False) -> list[str]:
    # A forced output has no time constant of its own, so the ramp alone sets the step.
    ohms, share = (0, STEP_SHARE_FORCED) if forced else (STEP_OHMS, STEP_SHARE)
    body = [
        f"let hold = $ramp + {SETTLE_BASE:g} + $load / {drive} * {SETTLE_PER_FARAD:g}",
        f"let tmax = ($ramp + $load / {drive} * {ohms:g}) * {share:g}",
        f"if tmax > {STEP_MAX:g}",
        f"  let tmax = {STEP_MAX:g}",
        "end",
        f"if tmax < {STEP_MIN:g}",
        f"  let tmax = {STEP_MIN:g}",
        "end",
        f"let tstop = {START:g} + {edges} * ($ramp + hold)",
        "alterparam ramp = $ramp",
        "alterparam cload = $load",
        "alterparam hold = $&hold",
        "reset",
        f"tran {STEP_MIN:g} $&tstop 0 $&tmax",
        f"wrdata point{{$point}}.txt {' '.join(vectors)}",
        "let next = $point + 1",
        'set point = "$&next"',
        "destroy all",
    ]
    return [indent + line for line in body]


def _variable(pin: str) -> str:
    # ngspice loses control variables whose names hold capitals
    return f"level_{pin.lower()}"


def _over_states(pins: list, vdd: float, body: list[str]) -> list[str]:
    """Nested loops that hold each pin low and then high around the body, the first pin outermost."""
    lines, indent = [], ""
    for pin in pins:
        lines += [f"{indent}foreach {_variable(pin)} 0 {vdd:g}",
                  f"{indent}  alterparam lo_{pin} = ${_variable(pin)}",
                  f"{indent}  alterparam hi_{pin} = ${_variable(pin)}"]
        indent += "  "
    lines += [indent + line for line in body]
    for _ in pins:
        indent = indent[:-2]
        lines.append(f"{indent}end")
    return lines


def _control(lines: list[str]) -> list[str]:
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set point = 0",
            *lines, "quit", ".endc", ".end"]


def vectors(inputs: list, outputs: list, forced: tuple = ()) -> list[str]:
    """Columns that every transient writes, after time."""
    return ([f"v({p})" for p in inputs] + [f"v({p})" for p in outputs] + ["i(vvdd)", "v(charge)"]
            + [f"i(v{p})" for p in inputs] + [f"i(vforce_{p})" for p in forced])


def table_deck(title: str, cell: str, ports: list, inputs: list, outputs: list, corner: Corner,
               pdk_root: Path, netlist: Path, levels: dict, ramps: list, loads: list, drive: int,
               edges: int = 2, preset: dict | None = None, force: dict | None = None) -> str:
    """One run over a whole table: every ramp by every load, in a loop.

    With one edge the transient stops before the input returns. preset holds
    floating nodes at a level through the operating point, which is how a
    three-state output starts at the other rail before it is enabled. force
    holds a node at a level with a source, whose current the run writes.
    """
    force = force or {}
    control = [f"foreach ramp {' '.join(f'{r:.6g}' for r in ramps)}",
               f"  foreach load {' '.join(f'{c:.6g}' for c in loads)}",
               *_transient(drive, vectors(inputs, outputs, tuple(force)), "    ", edges, bool(force)),
               "  end", "end"]
    lines = header(title, corner, pdk_root, netlist) + fixture(cell, ports, inputs, outputs, corner, levels)
    lines += [f".ic v({node})={level:g}" for node, level in (preset or {}).items()]
    lines += [f"vforce_{node} {node} 0 {level:g}" for node, level in force.items()]
    return "\n".join(lines + _control(control)) + "\n"


def sides_deck(title: str, cell: str, ports: list, inputs: list, outputs: list, corner: Corner,
               pdk_root: Path, netlist: Path, pin: str, ramp_s: float, load: float, drive: int) -> str:
    """One run that toggles the pin at one ramp and load in every state of the other inputs.

    The loop nests the other inputs in their order, low before high.
    """
    others = [p for p in inputs if p != pin]
    levels = {p: (0.0, 0.0) for p in others}
    levels[pin] = (0.0, corner.vdd)
    control = [f"set ramp = {ramp_s:.6g}", f"set load = {load:.6g}"]
    control += _over_states(others, corner.vdd, _transient(drive, vectors(inputs, outputs), ""))
    lines = header(title, corner, pdk_root, netlist) + fixture(cell, ports, inputs, outputs, corner, levels)
    return "\n".join(lines + _control(control)) + "\n"


def leakage_deck(title: str, cell: str, ports: list, inputs: list, outputs: list, corner: Corner,
                 pdk_root: Path, netlist: Path) -> str:
    """An operating point in every input state, printed as 'leakage LEVELS... POWER'."""
    levels = {p: (0.0, 0.0) for p in inputs}
    # every source's power, the inputs' too, because a high input feeds gate and junction leakage
    power = " + ".join([f"{corner.vdd:g} * i(vvdd)"] + [f"${_variable(p)} * i(v{p})" for p in inputs])
    body = ["reset", "op", f"let power = -({power})",
            f"echo leakage {' '.join(f'${_variable(p)}' for p in inputs)} $&power", "destroy all"]
    control = _over_states(inputs, corner.vdd, body)
    lines = header(title, corner, pdk_root, netlist) + fixture(cell, ports, inputs, outputs, corner, levels, False)
    return "\n".join(lines + _control(control)) + "\n"
