"""Liberty reader"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rutile.errors import RutileError


# Views take a table at the kit's second slew and second load. The smallest
# load of every table is the kit's first, 1 fF, times the cell's drive.
REFERENCE_SLEW_NS = 0.0966
REFERENCE_LOAD_PF = 0.0234
KIT_FIRST_LOAD_PF = 0.001


class LibertyError(RutileError):
    """A Liberty file can't be read or lacks what a view needs."""


def text(value) -> str:
    """A Liberty attribute as plain text, without its quotes."""
    return str(getattr(value, "value", value)).strip().strip('"')


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")

# timing types by the tables they hold
WHOLE_DELAY_KINDS = {"combinational", "three_state_enable", "three_state_disable", "rising_edge", "falling_edge"}
EDGE_DELAY_KINDS = {"combinational_rise", "combinational_fall", "three_state_enable_rise", "three_state_enable_fall",
                    "three_state_disable_rise", "three_state_disable_fall", "clear", "preset"}
DATA_CONSTRAINT_KINDS = {"setup_rising", "setup_falling", "hold_rising", "hold_falling"}
EDGE_CONSTRAINT_KINDS = {"recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                         "min_pulse_width", "minimum_period", "non_seq_setup_rising", "non_seq_setup_falling",
                         "non_seq_hold_rising", "non_seq_hold_falling", "nochange_high_high", "nochange_high_low",
                         "nochange_low_high", "nochange_low_low", "skew_rising", "skew_falling"}
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
EDGE_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))


@dataclass
class Table:
    """A lookup table: a scalar, a row along index_1, or rows of index_1 by columns of index_2."""

    name: str                   # cell_rise, rise_constraint, rise_power and so on
    template: str
    variables: tuple            # the template's variable_1 and variable_2
    index_1: list
    index_2: list
    values: np.ndarray          # as many dimensions as variables
    where: str

    def at(self, *point: float) -> float:
        """The value at a point of the indices, linear between entries.

        A point outside an index fails, because the tables are never extrapolated.
        """
        if len(point) != self.values.ndim:
            raise LibertyError(f"{self.where}: {self.name} takes {self.values.ndim} index values, not {len(point)}")
        values = self.values
        for axis, (index, value) in enumerate(zip((self.index_1, self.index_2), point)):
            if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
                raise LibertyError(f"{self.where}: {self.name} index_{axis + 1} runs from {index[0]:g} to "
                                   f"{index[-1]:g}, so {value:g} is outside it")
            values = np.apply_along_axis(lambda line, x=value, xs=index: np.interp(x, xs, line), 0, values)
        return float(values)

    def lookup(self, **point: float) -> float:
        """The value at a point given by variable name, in either order."""
        if set(point) != set(self.variables):
            raise LibertyError(f"{self.where}: {self.name} varies with {', '.join(self.variables) or 'nothing'}, "
                               f"not {', '.join(point) or 'nothing'}")
        return self.at(*(point[name] for name in self.variables))


@dataclass
class Timing:
    pin: str                # related pin
    sense: str
    kind: str = "combinational"
    delays: dict = field(default_factory=dict)          # cell_rise, cell_fall, rise_transition, fall_transition
    constraints: dict = field(default_factory=dict)     # rise_constraint, fall_constraint
    when: str = ""
    where: str = ""

    @property
    def tables(self) -> dict:
        """The delay tables as arrays (ns), rows slews and columns loads."""
        return {name: table.values for name, table in self.delays.items()}

    def _grid(self) -> tuple[list, list]:
        grids = {(tuple(table.index_1), tuple(table.index_2)) for table in self.delays.values()}
        if len(grids) != 1:
            raise LibertyError(f"{self.where}: " + ("its delay tables differ in index, so each must be read with "
                                                    "its own" if grids else "no delay table"))
        slews, loads = grids.pop()
        return list(slews), list(loads)

    @property
    def slews(self) -> list:
        """ns, shared by every delay table of the arc"""
        return self._grid()[0]

    @property
    def loads(self) -> list:
        """pF, shared by every delay table of the arc"""
        return self._grid()[1]

    def drive(self) -> int:
        """The drive strength, from the smallest load of the delay tables."""
        smallest = {table.index_2[0] for table in self.delays.values() if table.index_2}
        if len(smallest) != 1:
            raise LibertyError(f"{self.where}: its delay tables start at {len(smallest)} different loads")
        drive = round(smallest.pop() / KIT_FIRST_LOAD_PF)
        if drive < 1:
            raise LibertyError(f"{self.where}: its smallest load is under the kit's {KIT_FIRST_LOAD_PF} pF")
        return drive

    def reference(self, name: str) -> float:
        """A delay table at the views' slew and load, linear between its entries."""
        return self.table(name).at(REFERENCE_SLEW_NS, REFERENCE_LOAD_PF * self.drive())

    def table(self, name: str) -> Table:
        """A delay or constraint table of the arc."""
        found = self.delays.get(name) or self.constraints.get(name)
        if found is None:
            raise LibertyError(f"{self.where} has no {name}")
        return found


@dataclass
class InternalPower:
    related: str            # related_pin, empty when the group gives none
    when: str
    rise: Table | None      # pJ
    fall: Table | None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    capacitance: float | None = None
    max_capacitance: float | None = None      # pF
    max_transition: float | None = None       # ns
    timings: list = field(default_factory=list)
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    nextstate_type: str = ""
    power: list = field(default_factory=list)  # InternalPower


@dataclass
class Flop:
    state: str              # IQ
    inverse: str            # IQN
    clocked_on: str
    next_state: str
    clear: str = ""
    preset: str = ""


@dataclass
class LibCell:
    name: str
    area: float
    leakage: float
    leakage_states: dict
    pins: dict
    ff: Flop | None = None
    where: str = ""

    @property
    def inputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "output"]

    @property
    def sequential(self) -> bool:
        return self.ff is not None

    def timing(self, pin: str, kind: str, related: str | None = None) -> Timing:
        """The one arc of a kind on a pin, from the related pin when one is named."""
        if pin not in self.pins:
            raise LibertyError(f"{self.where} has no pin {pin}")
        found = [t for t in self.pins[pin].timings if t.kind == kind and related in (None, t.pin)]
        source = f" from {related}" if related else ""
        if not found:
            raise LibertyError(f"{self.where} pin {pin} has no {kind} timing{source}")
        if len(found) > 1:
            raise LibertyError(f"{self.where} pin {pin} has {len(found)} {kind} timings{source}")
        return found[0]


@dataclass
class Library:
    path: Path
    name: str
    voltage: float
    temperature: float
    cells: dict
    default_max_transition: float | None = None     # ns


def _attribute(group, name: str, where: str):
    """An attribute's value, None when absent; a repeated one fails."""
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where} gives {name} {len(values)} times")
    return values[0] if values else None


def _group(group, name: str, where: str):
    """The one subgroup of a kind, None when absent; a repeated one fails."""
    found = group.get_groups(name)
    if len(found) > 1:
        raise LibertyError(f"{where} has {len(found)} {name} groups")
    return found[0] if found else None


def number(group, name: str, where: str, required: bool = False) -> float | None:
    """A numeric attribute, None when absent and not required."""
    value = _attribute(group, name, where)
    if value is None:
        if required:
            raise LibertyError(f"{where} has no {name}")
        return None
    # Read the whole value, because the parser takes 0.4x for 0.4 with a unit x.
    try:
        figure = float(str(value))
    except ValueError:
        raise LibertyError(f"{where}: garbled {name} '{value}'") from None
    if not np.isfinite(figure):
        raise LibertyError(f"{where}: {name} is {figure}")
    return figure


def _string(group, name: str, where: str) -> str:
    value = _attribute(group, name, where)
    return "" if value is None else text(value)


def _rows(value, name: str, where: str) -> list[list[float]]:
    """The numbers of a complex attribute, one list per quoted string."""
    strings = value if isinstance(value, list) else [value]
    rows = []
    for string in strings:
        try:
            row = [float(item) for item in text(string).replace("\\\n", "").split(",")]
        except ValueError:
            raise LibertyError(f"{where}: garbled {name}") from None
        if not all(np.isfinite(row)):
            raise LibertyError(f"{where}: {name} holds a figure that is not finite")
        rows.append(row)
    return rows


def _index(group, name: str, where: str) -> list[float] | None:
    value = _attribute(group, name, where)
    if value is None:
        return None
    rows = _rows(value, name, where)
    if len(rows) != 1:
        raise LibertyError(f"{where}: garbled {name}, in {len(rows)} strings")
    index = rows[0]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: {name} is not increasing")
    return index


@dataclass
class Template:
    variables: tuple
    indices: tuple          # index_1 and index_2 as given, None where not


def read_templates(library, where: str) -> dict:
    templates = {"scalar": Template((), ())}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            name = text(group.args[0]) if group.args else ""
            here = f"{where}: {kind} {name}"
            if name in templates:
                raise LibertyError(f"{here} is defined twice")
            variables = tuple(_string(group, f"variable_{n}", here) for n in (1, 2, 3))
            count = len([v for v in variables if v])
            if variables[:count] != tuple(v for v in variables if v):
                raise LibertyError(f"{here} skips a variable")
            if count > 2:
                raise LibertyError(f"{here} has {count} variables, and tables of more than two are not read")
            templates[name] = Template(variables[:count],
                                       tuple(_index(group, f"index_{n}", here) for n in range(1, count + 1)))
    return templates


def read_table(group, name: str, where: str, templates: dict) -> Table:
    """A table subgroup, with the template's index where the table gives none."""
    table = _group(group, name, where)
    if table is None:
        raise LibertyError(f"{where} has no {name}")
    template = text(table.args[0]) if table.args else ""
    if template not in templates:
        raise LibertyError(f"{where}: {name} names template '{template}', which the library does not define")
    shape = templates[template]

    # indices: the table's own, else the template's
    indices = []
    for n, given in enumerate(shape.indices, 1):
        own = _index(table, f"index_{n}", f"{where} {name}")
        index = own if own is not None else given
        if index is None:
            raise LibertyError(f"{where}: {name} has no index_{n}, and neither has template {template}")
        indices.append(index)
    for n in range(len(indices) + 1, 3):
        if _attribute(table, f"index_{n}", where) is not None:
            raise LibertyError(f"{where}: {name} gives index_{n}, which template {template} lacks")

    # values, as many dimensions as the template's variables
    raw = _attribute(table, "values", f"{where} {name}")
    if raw is None:
        raise LibertyError(f"{where}: {name} has no values")
    rows = _rows(raw, name, where)
    if len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{where}: garbled {name}, rows of unequal length")
    values = np.array(rows, dtype=float)
    wanted = tuple(len(index) for index in indices)
    if len(wanted) < 2 and values.size == int(np.prod(wanted)) and 1 in values.shape:
        values = values.reshape(wanted)
    if values.shape != wanted:
        size = " by ".join(str(n) for n in wanted) or "one value"
        raise LibertyError(f"{where}: {name} is {' by '.join(str(n) for n in values.shape)}, not {size}")
    return Table(name, template, shape.variables, indices[0] if indices else [],
                 indices[1] if len(indices) > 1 else [], values, where)


def read_timing(group, where: str, templates: dict) -> Timing:
    related = _string(group, "related_pin", where)
    kind = _string(group, "timing_type", where) or "combinational"
    here = f"{where} {kind} from {related}"
    if not related:
        raise LibertyError(f"{where}: a {kind} timing has no related_pin")
    timing = Timing(related, _string(group, "timing_sense", here), kind, when=_string(group, "when", here),
                    where=here)

    # delay arcs: slews by loads
    if kind in WHOLE_DELAY_KINDS or kind in EDGE_DELAY_KINDS:
        names = [n for n in DELAY_TABLES if group.get_groups(n)]
        if kind in WHOLE_DELAY_KINDS:
            names = list(DELAY_TABLES)
        elif not names or any(len(set(pair) & set(names)) == 1 for pair in EDGE_PAIRS):
            raise LibertyError(f"{here} needs a delay and a transition table for each edge it gives")
        for name in names:
            table = read_table(group, name, here, templates)
            if table.variables != DELAY_VARIABLES:
                raise LibertyError(f"{here}: {name} varies with {', '.join(table.variables) or 'nothing'}, "
                                   f"not {', '.join(DELAY_VARIABLES)}")
            timing.delays[name] = table
        return timing

    # constraint arcs: data pins need both edges, the others at least one
    if kind in DATA_CONSTRAINT_KINDS or kind in EDGE_CONSTRAINT_KINDS:
        names = [n for n in CONSTRAINT_TABLES if group.get_groups(n)]
        if kind in DATA_CONSTRAINT_KINDS:
            names = list(CONSTRAINT_TABLES)
        elif not names:
            raise LibertyError(f"{here} has no rise_constraint or fall_constraint")
        for name in names:
            timing.constraints[name] = read_table(group, name, here, templates)
        return timing
    raise LibertyError(f"{where}: timing_type {kind} is not read")


def read_power(group, where: str, templates: dict) -> InternalPower:
    related, when = _string(group, "related_pin", where), _string(group, "when", where)
    here = f"{where} internal_power" + (f" from {related}" if related else "") + (f" when {when}" if when else "")
    tables = [read_table(group, name, here, templates) if group.get_groups(name) else None for name in POWER_TABLES]
    if tables == [None, None]:
        raise LibertyError(f"{here} has no rise_power or fall_power")
    return InternalPower(related, when, *tables)


def read_flop(group, where: str) -> Flop:
    here = f"{where} ff"
    if len(group.args) != 2:
        raise LibertyError(f"{here} must name its state and inverse, not {len(group.args)} variables")
    state, inverse = (text(a) for a in group.args)
    clocked_on, next_state = _string(group, "clocked_on", here), _string(group, "next_state", here)
    if not clocked_on or not next_state:
        raise LibertyError(f"{here} needs clocked_on and next_state")
    return Flop(state, inverse, clocked_on, next_state, _string(group, "clear", here), _string(group, "preset", here))


def read_pin(group, where: str, templates: dict) -> Pin:
    name = text(group.args[0]) if group.args else ""
    here = f"{where} pin {name}"
    direction = _string(group, "direction", here)
    if not name or not direction:
        raise LibertyError(f"{here} needs a name and a direction")
    pin = Pin(name, direction, _string(group, "function", here), _string(group, "three_state", here))
    for attribute in ("capacitance", "max_capacitance", "max_transition", "rise_capacitance", "fall_capacitance"):
        setattr(pin, attribute, number(group, attribute, here))
    clock = _string(group, "clock", here)
    if clock not in ("", "true", "false"):
        raise LibertyError(f"{here}: garbled clock '{clock}'")
    pin.clock = clock == "true"
    pin.nextstate_type = _string(group, "nextstate_type", here)
    pin.timings = [read_timing(timing, here, templates) for timing in group.get_groups("timing")]
    pin.power = [read_power(power, here, templates) for power in group.get_groups("internal_power")]
    return pin


def read_cell(name: str, group, where: str, templates: dict) -> LibCell:
    here = f"{where}: cell {name}"
    area = number(group, "area", here, required=True)
    leakage = number(group, "cell_leakage_power", here, required=True)
    states = {}
    for power in group.get_groups("leakage_power"):
        when = _string(power, "when", f"{here} leakage_power")
        if when in states:
            raise LibertyError(f"{here} gives leakage_power when '{when}' twice")
        states[when] = number(power, "value", f"{here} leakage_power", required=True)
    pins = {}
    for pin_group in group.get_groups("pin"):
        pin = read_pin(pin_group, here, templates)
        if pin.name in pins:
            raise LibertyError(f"{here} pin {pin.name} appears twice")
        pins[pin.name] = pin
    if not any(p.direction == "output" for p in pins.values()):
        raise LibertyError(f"{here} has no output pin")
    flop = _group(group, "ff", here)
    return LibCell(name, area, leakage, states, pins, read_flop(flop, here) if flop else None, here)


def read_library(path: Path, names: list | None = None) -> Library:
    """Read a Liberty file: every cell, or only the named ones, which must all be there."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"missing Liberty {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # noqa: BLE001 - the parser raises lark's own errors
        raise LibertyError(f"{path}: garbled Liberty: {str(error).splitlines()[0]}") from None

    templates = read_templates(library, path.name)
    groups = {}
    for group in library.get_groups("cell"):
        name = text(group.args[0]) if group.args else ""
        if not name:
            raise LibertyError(f"{path}: a cell group has no name")
        if name in groups:
            raise LibertyError(f"{path}: cell {name} appears twice")
        groups[name] = group
    missing = [name for name in names or [] if name not in groups]
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    cells = {name: read_cell(name, group, path.name, templates) for name, group in groups.items()
             if names is None or name in names}
    if not cells:
        raise LibertyError(f"{path}: no cell")
    voltage = number(library, "nom_voltage", str(path), required=True)
    temperature = number(library, "nom_temperature", str(path), required=True)
    return Library(path, text(library.args[0]), voltage, temperature, cells,
                   number(library, "default_max_transition", str(path)))
