"""Timing arcs of a Liberty cell and the side states that exercise them."""

import csv
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .liberty.function import Function
from .liberty.table import LOAD_VARIABLES, SLEW_VARIABLES

# timing types
# A clear arc has fall tables only, so Ceff and the audit take the other three.
AUDITED_TYPES = ("rising_edge", "falling_edge", "combinational")
DELAY_TYPES = AUDITED_TYPES + ("clear",)
CHECK_TYPES = {
    "setup_rising": "setup", "setup_falling": "setup", "recovery_rising": "setup",
    "hold_rising": "hold", "hold_falling": "hold", "removal_rising": "hold",
    "min_pulse_width": "pulse",
}

# tables
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CONSTRAINT_TABLES = {"rise_constraint": True, "fall_constraint": False}

TABLE_FIELDS = ("cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "kind",
                "table", "data_pin", "clock_pin", "levels", "prior", "stored", "passing")


class ArcError(Exception):
    pass


@dataclass
class SideState:
    """The input that Q follows through a delay arc, and the levels of the other inputs."""

    data_pin: str
    levels: dict
    label: str = ""


@dataclass
class CheckState:
    """Levels of the other inputs while the constrained pin moves, the levels that store
    the starting value, and the output before the edge and on the passing side."""

    levels: dict
    prior: dict
    before: int
    after_pass: int
    label: str = ""
    table: str = ""


@dataclass
class Arc:
    """One timing group: a delay arc ends at an output, a check constrains an input. The
    kind names the stimulus that exercises it."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: dict
    kind: str = ""
    clock_pin: str = ""
    states: list = field(default_factory=list)

    @property
    def name(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}{condition}"

    @property
    def table_names(self):
        return tuple(name for name in DELAY_TABLES if name in self.tables)

    def in_states(self):
        """The arc once per side state, on the grid of its first delay table."""
        names = self.table_names
        if not names:
            raise ArcError(f"{self.name}: no delay table")
        table = self.tables[names[0]]
        slews = list(table.indices[table.axis(SLEW_VARIABLES)])
        loads = list(table.indices[table.axis(LOAD_VARIABLES)])
        single = len(self.states) == 1
        return [ArcState(self.cell, self.pin, self.related_pin, self.timing_type,
                         self.timing_sense, self.when, self.kind, state.data_pin, slews, loads,
                         state.levels, "" if single else state.label, names, self.clock_pin)
                for state in self.states]


@dataclass
class ArcState:
    """A delay arc in one side state, on the grid of its table."""

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    kind: str
    data_pin: str
    slews: list
    loads: list
    ties: dict = field(default_factory=dict)
    state: str = ""
    table_names: tuple = DELAY_TABLES
    clock_pin: str = ""

    @property
    def name(self):
        suffix = f" [{self.state}]" if self.state else ""
        return f"{self.cell}/{self.related_pin}_to_{self.pin}{suffix}"

    @property
    def group(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.when)

    @property
    def edges(self):
        return tuple(edge for edge, (delay, _) in EDGE_TABLES.items() if delay in self.table_names)


# pins
def strip_bar(name):
    name = (name or "").strip()
    return name[1:] if name.startswith("!") else name


def input_pins(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "input"]


def output_pins(cell):
    return [name for name, pin in cell.pins.items() if pin.direction == "output"]


def gate_pins(cell):
    """The clock gate's pins by role: clock_gate_clock_pin, clock_gate_enable_pin and so on."""
    return {key: name for name, pin in cell.pins.items() for key in pin.attributes
            if key.startswith("clock_gate_") and pin.attributes[key] == "true"}


def assignments(names):
    """Every level assignment of NAMES, fewest high pins first."""
    combos = sorted(itertools.product((0, 1), repeat=len(names)), key=lambda combo: (sum(combo), combo))
    return [dict(zip(names, combo)) for combo in combos]


# delay arcs
def inactive_levels(cell):
    """Levels of the clear and preset pins at which neither is asserted."""
    attributes = cell.sequential.attributes
    functions = [Function(attributes[key]) for key in ("clear", "preset") if key in attributes]
    names = sorted(set().union(*(function.names() for function in functions))) if functions else []
    for levels in assignments(names):
        if not any(function(levels) for function in functions):
            return levels
    raise ArcError(f"{cell.name}: no levels leave clear and preset inactive")


def flop_states(cell):
    """Side states in which Q follows one data pin: one per data pin, other pins low where free."""
    sequential = cell.sequential
    next_state = Function(sequential.attributes["next_state"])
    stored, stored_bar = sequential.variables
    clock = strip_bar(sequential.attributes.get("clocked_on"))
    held = inactive_levels(cell)
    others = [name for name in input_pins(cell) if name != clock and name not in held]
    states = []
    for data in others:
        rest = [name for name in others if name != data]
        for levels in assignments(rest):
            follows = all(next_state({**levels, **held, data: value, stored: q, stored_bar: 1 - q}) == value
                          for value in (0, 1) for q in (0, 1))
            if follows:
                states.append((data, {**levels, **held}))
                break
    if not states:
        raise ArcError(f"{cell.name}: Q follows no input in any side state")
    return states


def describe_state(data, levels):
    fixed = " ".join(f"{name}={level}" for name, level in sorted(levels.items()))
    return f"{data} with {fixed}" if fixed else data


def delay_kind(cell, timing):
    """The stimulus kind of a delay group, its side states and the clock that sets them."""
    sequential = cell.sequential
    attributes = sequential.attributes
    if sequential.kind == "ff" and timing.related_pin == strip_bar(attributes.get("clocked_on")):
        return "clock_to_q", flop_states(cell), ""
    if sequential.kind == "ff" and timing.timing_type == "clear":
        data, levels = flop_states(cell)[0]
        return ("clear", [(data, {k: v for k, v in levels.items() if k != timing.related_pin})],
                strip_bar(attributes.get("clocked_on")))
    if sequential.kind == "latch" and timing.related_pin == strip_bar(attributes.get("enable")):
        return "gate_to_q", [(attributes.get("data_in"), {})], ""
    if (sequential.kind == "latch" and timing.timing_type == "combinational"
            and timing.related_pin == attributes.get("data_in")):
        return "data_to_q", [(strip_bar(attributes.get("enable")), {})], ""
    if sequential.kind == "statetable" and cell.attributes.get("clock_gating_integrated_cell"):
        role = gate_pins(cell)
        if timing.related_pin != role.get("clock_gate_clock_pin"):
            raise ArcError(f"{cell.name}: arc from {timing.related_pin} is not from the gated clock")
        return "clock_gate", [(role.get("clock_gate_enable_pin"), {})], ""
    raise ArcError(f"{cell.name}: arc {timing.related_pin} to {timing.pin} "
                   f"{timing.timing_type} is not built yet")


def delay_arcs(cell, types=DELAY_TYPES):
    """Timing groups of TYPES that end at an output, each with its side states."""
    arcs = []
    for timing in cell.timings:
        pin = cell.pins.get(timing.pin)
        if timing.timing_type not in types or pin is None or pin.direction != "output":
            continue
        if cell.sequential is None:
            raise ArcError(f"{cell.name}: combinational cells are not built yet")
        if timing.when:
            raise ArcError(f"{cell.name}: conditional arc when {timing.when} is not built yet")
        kind, found, clock = delay_kind(cell, timing)
        states = []
        for data_pin, levels in found:
            if data_pin not in cell.pins:
                raise ArcError(f"{cell.name}: data pin {data_pin!r} of {kind} is not a pin")
            driven = {timing.related_pin, data_pin, clock} - {""}
            side = sorted(set(input_pins(cell)) - driven - set(levels))
            if side:
                raise ArcError(f"{cell.name}: side inputs {side} have no level")
            states.append(SideState(data_pin, levels, describe_state(data_pin, levels)))
        arcs.append(Arc(cell.name, timing.pin, timing.related_pin, timing.timing_type,
                        timing.timing_sense, timing.when or "", timing.tables, kind, clock, states))
    return arcs


def arc_states(cell):
    """Every delay arc of a cell once per side state."""
    return [state for arc in delay_arcs(cell) for state in arc.in_states()]


# checks
def value_function(cell):
    """Q after the active edge as a function of the input levels and the stored value,
    with clear and preset taking precedence."""
    sequential = cell.sequential
    attributes = sequential.attributes
    next_state = Function(attributes["next_state"])
    stored, stored_bar = sequential.variables
    clear = Function(attributes["clear"]) if "clear" in attributes else None
    preset = Function(attributes["preset"]) if "preset" in attributes else None

    def value(levels, q):
        if clear is not None and clear(levels):
            return 0
        if preset is not None and preset(levels):
            return 1
        return int(next_state({**levels, stored: q, stored_bar: 1 - q}))
    return value


def forcing_function(cell):
    """Whether clear or preset is asserted at some levels."""
    attributes = cell.sequential.attributes
    functions = [Function(attributes[key]) for key in ("clear", "preset") if key in attributes]
    return lambda levels: any(function(levels) for function in functions)


def storing_levels(cell, value, names, q, preferred):
    """Levels of NAMES at which an active edge stores Q whatever was stored, through the
    data path where possible (clear and preset inactive), then nearest to the preferred
    levels. A clock edge under an asserted clear leaves the latches in a state that needs a
    shorter removal than a clear asserted after a stored value."""
    forcing = forcing_function(cell)
    choices = []
    for combo in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, combo))
        if all(value(levels, stored) == q for stored in (0, 1)):
            changes = sum(levels[n] != preferred.get(n, levels[n]) for n in names)
            choices.append((forcing(levels), changes, combo, levels))
    if not choices:
        raise ArcError(f"{cell.name}: no input levels store {q}")
    return min(choices, key=lambda choice: choice[:3])[3]


def flop_data_states(cell, pin, rising, kind):
    """Every state in which the constrained edge changes what the clock stores, from either
    stored value; the table keeps the worst. Under an asserted clear or preset the stored
    value is forced, and the value stored before it was asserted still matters: a removal
    over a stored 1 is longer than over a stored 0."""
    value = value_function(cell)
    forcing = forcing_function(cell)
    clock = strip_bar(cell.sequential.attributes.get("clocked_on"))
    names = [name for name in input_pins(cell) if name != clock]
    held = {} if pin in inactive_levels(cell) else inactive_levels(cell)
    others = [name for name in names if name != pin and name not in held]
    old, new = int(not rising), int(rising)
    states = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        levels = {**dict(zip(others, combo)), **held}
        for q in (0, 1):
            before, after = value({**levels, pin: old}, q), value({**levels, pin: new}, q)
            if before == after:
                continue
            passing = after if kind == "setup" else before
            label = " ".join(f"{n}={v}" for n, v in sorted(levels.items()) if n in others)
            preferred = {**levels, pin: old}
            if not forcing(preferred):
                prior = storing_levels(cell, value, names, q, preferred)
                states.append(CheckState(levels, prior, q, passing, f"{label} Q={q}".strip()))
            elif q == before:
                # either value stored first, then the clear or preset asserted over it
                for stored in (0, 1):
                    prior = storing_levels(cell, value, names, stored, preferred)
                    states.append(CheckState(levels, prior, q, passing,
                                             f"{label} Q={q} over {stored}".strip()))
    if not states:
        raise ArcError(f"{cell.name}: the {pin} edge never changes what is stored")
    return states


def check_role(cell, timing, kind):
    sequential = cell.sequential
    if sequential is None:
        raise ArcError(f"{cell.name}: constraints of combinational cells are not built")
    attributes = sequential.attributes
    clears = set()
    for key in ("clear", "preset"):
        if key in attributes:
            clears |= Function(attributes[key]).names()
    if sequential.kind == "ff":
        clock = strip_bar(attributes.get("clocked_on"))
        if kind == "pulse":
            if timing.pin == clock:
                return "pulse_clock"
            if timing.pin in clears:
                return "pulse_clear"
        elif timing.related_pin == clock and timing.timing_type.endswith("_rising"):
            return "flop_async" if timing.pin in clears else "flop_data"
    elif sequential.kind == "latch":
        enable = strip_bar(attributes.get("enable"))
        if kind == "pulse" and timing.pin == enable:
            return "pulse_enable"
        if (timing.pin == attributes.get("data_in") and timing.related_pin == enable
                and timing.timing_type.endswith("_falling")):
            return "latch_data"
    elif sequential.kind == "statetable" and cell.attributes.get("clock_gating_integrated_cell"):
        role = gate_pins(cell)
        clock = role.get("clock_gate_clock_pin")
        if kind == "pulse" and timing.pin == clock:
            return "pulse_gate_clock"
        if (timing.pin == role.get("clock_gate_enable_pin") and timing.related_pin == clock
                and timing.timing_type.endswith("_rising")):
            return "gate_enable"
    raise ArcError(f"{cell.name}: {timing.timing_type} of {timing.pin} against "
                   f"{timing.related_pin} is not built yet")


def check_states(cell, pin, role, kind, rising, where):
    """Side states of one constraint table; RISING is the constrained edge."""
    attributes = cell.sequential.attributes
    if role in ("flop_data", "flop_async"):
        return flop_data_states(cell, pin, rising, kind)
    if role == "latch_data":
        old, new = int(not rising), int(rising)
        return [CheckState({}, {pin: old}, old, new if kind == "setup" else old)]
    if role == "gate_enable":
        old, new = int(not rising), int(rising)
        return [CheckState({}, {pin: old}, 0, new if kind == "setup" else old)]
    if role in ("pulse_clock", "pulse_enable"):
        data, ties = (flop_states(cell)[0] if role == "pulse_clock"
                      else (attributes.get("data_in"), {}))
        return [CheckState({**ties, data: 1 - q}, {**ties, data: q}, q, 1 - q, f"Q={q}")
                for q in (0, 1)]
    if role == "pulse_clear":
        if rising:
            raise ArcError(f"{where}: a high pulse on a clear pin is not built")
        data, ties = flop_states(cell)[0]
        levels = {**ties, data: 1}
        if Function(attributes["clear"])({**levels, pin: 0}) != 1:
            raise ArcError(f"{where}: the clear is not asserted low")
        return [CheckState(levels, levels, 1, 0, "Q=1")]
    if role == "pulse_gate_clock":
        if rising:
            raise ArcError(f"{where}: a high clock pulse on a clock gate is not built")
        enable = gate_pins(cell).get("clock_gate_enable_pin")
        return [CheckState({enable: 1 - q}, {enable: q}, 0, 1 - q, f"{enable}={1 - q}")
                for q in (0, 1)]
    raise ArcError(f"{where}: role {role} has no states")


def check_arcs(cell):
    """Setup, hold, recovery, removal and pulse-width groups, each with the side states of
    its rise_constraint and fall_constraint tables."""
    arcs = []
    for timing in cell.timings:
        if timing.timing_type not in CHECK_TYPES:
            continue
        if timing.when:
            raise ArcError(f"{cell.name}: conditional check when {timing.when} is not built yet")
        kind = CHECK_TYPES[timing.timing_type]
        role = check_role(cell, timing, kind)
        states = []
        for table, rising in CONSTRAINT_TABLES.items():
            if table not in timing.tables:
                continue
            where = f"{cell.name}/{timing.pin} {timing.timing_type} {table} to {timing.related_pin}"
            for state in check_states(cell, timing.pin, role, kind, rising, where):
                state.table = table
                states.append(state)
        arcs.append(Arc(cell.name, timing.pin, timing.related_pin, timing.timing_type,
                        timing.timing_sense, timing.when or "", timing.tables, role,
                        states=states))
    return arcs


# the table of arcs and side states
def levels_text(levels):
    return " ".join(f"{name}={level}" for name, level in sorted(levels.items()))


def table_rows(cells):
    """One row per delay arc and side state, and per check, table and side state."""
    rows = []
    for cell in cells.values():
        for arc in delay_arcs(cell) + check_arcs(cell):
            common = {"cell": arc.cell, "pin": arc.pin, "related_pin": arc.related_pin,
                      "timing_type": arc.timing_type, "timing_sense": arc.timing_sense or "",
                      "when": arc.when, "kind": arc.kind}
            for state in arc.states:
                if isinstance(state, SideState):
                    rows.append({**common, "table": "", "data_pin": state.data_pin,
                                 "clock_pin": arc.clock_pin, "levels": levels_text(state.levels),
                                 "prior": "", "stored": "", "passing": ""})
                else:
                    rows.append({**common, "table": state.table, "data_pin": "", "clock_pin": "",
                                 "levels": levels_text(state.levels),
                                 "prior": levels_text(state.prior), "stored": str(state.before),
                                 "passing": str(state.after_pass)})
    return rows


def write_table(rows, path, source):
    """The rows as CSV under a first line that names the command and SOURCE."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by python -m keffaudit arcs (keffaudit.arcs.table_rows) "
                     f"from {source}\n")
        writer = csv.DictWriter(handle, fieldnames=TABLE_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return path
