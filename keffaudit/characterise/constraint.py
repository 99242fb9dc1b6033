"""Setup, hold, recovery, removal and minimum pulse width by bisection in ngspice sessions."""

import itertools
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass, field, replace

import numpy as np

from .. import spice
from ..arcs import CHECK_TYPES, CONSTRAINT_TABLES, check_arcs, input_pins, output_pins, strip_bar
from ..kit import device_models, subcircuit_ports
from ..liberty.table import Table
from . import levels
from .jobs import Progress, longest_first, worker_count
from .session import Session
from .stimulus import Signal, crossing_offset, full_swing, supplies

RELATED = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"

# criteria
PUSH_OUT = 0.10
STOP_S = 1e-12
STOP_FRACTION = 0.01
MAX_STEPS = 14

# timeline, in ns
START_NS = 0.1
SETTLE_NS = 0.5
MARGIN_NS = 0.5
WINDOW_NS = 1.0
# At 10 ps the dlxtp_1 setup of a rising D under a 1.4375 ns gate edge scattered by 1.5 ps
# between neighbouring constrained slews (34.57, 33.91, 33.45 and 34.87 ps from 0.01 to
# 0.0215 ns), more than refinement to 1 ps can follow; at 5 ps it rises smoothly (33.22,
# 34.12, 35.12 and 36.24 ps).
MAX_STEP_S = 5e-12

# the transient runs past the observed window by a few steps
STOP_PAD_STEPS = 5
TOO_SMALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")

# the observer's version enters every probe's cache key
OBSERVER_VERSION = "constraint observer 1"

# The tables that CI characterises and the bench searches again: a setup and a hold of a
# flop and of the latch, and the reset's removal and pulse width. The other tables of these
# pins cost about as much again with four levels and are built by make full only.
CI_SAMPLE = (
    ("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "fall_constraint"),
    ("sky130_fd_sc_hd__dfxtp_1", "D", "hold_rising", "fall_constraint"),
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "removal_rising", "rise_constraint"),
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "min_pulse_width", "fall_constraint"),
    ("sky130_fd_sc_hd__dlxtp_1", "D", "setup_falling", "rise_constraint"),
    ("sky130_fd_sc_hd__dlxtp_1", "D", "hold_falling", "rise_constraint"),
)


def in_sample(check):
    return (check.cell, check.pin, check.timing_type, check.table) in CI_SAMPLE


def sample_pins():
    """Constrained pins of the CI sample per cell."""
    pins = {}
    for cell, pin, *_ in CI_SAMPLE:
        if pin not in pins.setdefault(cell, []):
            pins[cell].append(pin)
    return pins


# A job opens one session per side state, which loads the models (about 0.4 CPU s), and a
# point takes one to two CPU s over its states. Jobs of at most eight points keep the loads
# a small share, and two jobs per worker keep every worker busy to a round's end.
MAX_POINTS_PER_JOB = 8
JOBS_PER_WORKER = 2

STAGE = "constraints"
CPU_LOCK = threading.Lock()


class ConstraintError(Exception):
    pass


@dataclass
class Check:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str
    template: str
    variables: tuple
    indices: tuple
    output: str
    role: str
    states: list = field(default_factory=list)

    @property
    def kind(self):
        return CHECK_TYPES[self.timing_type]

    @property
    def rising(self):
        return CONSTRAINT_TABLES[self.table]

    @property
    def name(self):
        return f"{self.cell}/{self.pin} {self.timing_type} {self.table} to {self.related_pin}"

    @property
    def group(self):
        return (self.cell, self.pin, self.related_pin, self.timing_type, self.when)

    def slews(self, point):
        """Related and constrained slews at a grid point, or at index values given directly."""
        values = {variable: self.indices[axis][point[axis]] if isinstance(point[axis], int)
                  else point[axis] for axis, variable in enumerate(self.variables)}
        related = values[RELATED]
        return related, values.get(CONSTRAINED, related)


def fast_slews_and_loads(arcs, names):
    """Per cell, the smallest input slew and load of its delay arcs, which every constraint
    probe uses for the edges that set the state and for the output load."""
    slews = {name: min(arc.slews[0] for arc in arcs if arc.cell == name) for name in names}
    loads = {name: min(arc.loads[0] for arc in arcs if arc.cell == name) for name in names}
    return slews, loads


def sample_checks(cells):
    """The CI sample's checks of CELLS ({name: Liberty cell})."""
    return [check for name, pins in sample_pins().items() if name in cells
            for check in find_checks(cells[name], pins) if in_sample(check)]


def find_checks(cell, pins=None):
    """Constraint groups of a cell from its Liberty, one check per table, with their
    side states; PINS limits them to some constrained pins."""
    outputs = output_pins(cell)
    if len(outputs) != 1:
        raise ConstraintError(f"{cell.name}: constraints need one output, found {outputs}")
    output = outputs[0]
    checks = []
    for arc in check_arcs(cell):
        if pins is not None and arc.pin not in pins:
            continue
        for table_name in CONSTRAINT_TABLES:
            if table_name not in arc.tables:
                continue
            table = arc.tables[table_name]
            check = Check(arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when,
                          table_name, table.template, tuple(table.variables),
                          tuple(list(index) for index in table.indices), output, arc.kind)
            if RELATED not in check.variables:
                raise ConstraintError(f"{check.name}: template {table.template} has no {RELATED}")
            check.states = [state for state in arc.states if state.table == table_name]
            checks.append(check)
    return checks


# stimulus
@dataclass
class Plan:
    """One probe: every input's signal, what the output must do, and when (ns)."""

    signals: dict
    before: int
    after_pass: int
    window_start: float
    delay_from: float
    stop: float
    needed: float = None

    @property
    def stays(self):
        return self.before == self.after_pass


@dataclass
class Timing:
    """Slews and bracket of one search point."""

    related_slew: float
    constrained_slew: float
    fast: float
    bracket: tuple


def bracket(check, related_slew, constrained_slew, header):
    """Fail and pass ends: the two edges a margin apart beyond their full swings, or for a
    pulse, from a pulse that only touches the threshold to one a margin longer than its
    edge."""
    if check.kind == "pulse":
        return 0.0, full_swing(header, related_slew) + MARGIN_NS
    half = (full_swing(header, related_slew) + full_swing(header, constrained_slew)) / 2
    return -(half + MARGIN_NS), half + MARGIN_NS


def point_timing(check, point, header, fast):
    related_slew, constrained_slew = check.slews(point)
    return Timing(related_slew, constrained_slew, fast,
                  bracket(check, related_slew, constrained_slew, header))


def plan(check, state, timing, x, header, sequential, extra=0.0):
    """Signals of one probe at searched value X (ns); EXTRA (ns) lengthens every wait before
    the measured edges, for the settling study."""
    fast = timing.fast
    fast_swing = full_swing(header, fast)
    prior_clock = START_NS
    prior_clock_fall = prior_clock + fast_swing + SETTLE_NS + extra
    switch = prior_clock_fall + fast_swing + MARGIN_NS + extra
    phase = switch + fast_swing + MARGIN_NS + extra

    # the earlier measured edge starts at the phase, so a probe simulates no idle time
    related_slew, constrained_slew = timing.related_slew, timing.constrained_slew
    if check.kind == "pulse":
        related_at = phase + crossing_offset(header, related_slew, check.rising)
        last_end = (related_at + x - crossing_offset(header, related_slew, not check.rising)
                    + full_swing(header, related_slew))
    else:
        related_rising = not check.timing_type.endswith("_falling")
        offset = -x if check.kind == "setup" else x
        related_offset = crossing_offset(header, related_slew, related_rising)
        constrained_offset = crossing_offset(header, constrained_slew, check.rising)
        related_at = phase + max(related_offset, constrained_offset - offset)
        last_end = max(related_at - related_offset + full_swing(header, related_slew),
                       related_at + offset - constrained_offset + full_swing(header, constrained_slew))

    def edge_at(crossing, rising, slew):
        return crossing - crossing_offset(header, slew, rising)

    pins = sorted(set(state.prior) | set(state.levels) | {check.pin, check.related_pin})
    signals = {}
    role = check.role
    clock = check.related_pin if not role.startswith("pulse") else check.pin

    # other inputs: prior levels, then the measured levels after the prior cycle
    for pin in pins:
        if pin in (check.pin, check.related_pin):
            continue
        start = state.prior.get(pin, state.levels.get(pin, 0))
        signal = Signal(start)
        if pin in state.levels and state.levels[pin] != start:
            signal.add(switch, bool(state.levels[pin]), fast)
        signals[pin] = signal

    delay_from = related_at
    window_start = phase
    if role in ("flop_data", "flop_async", "gate_enable"):
        # clock low, one prior cycle, then the measured rising edge
        signals[clock] = (Signal(0).add(prior_clock, True, fast).add(prior_clock_fall, False, fast)
                          .add(edge_at(related_at, True, timing.related_slew), True,
                               timing.related_slew))
        old = state.prior.get(check.pin, int(not check.rising))
        data = Signal(old)
        if old != int(not check.rising):
            data.add(switch, not check.rising, fast)
        crossing = related_at - x if check.kind == "setup" else related_at + x
        data.add(edge_at(crossing, check.rising, timing.constrained_slew), check.rising,
                 timing.constrained_slew)
        signals[check.pin] = data
    elif role == "latch_data":
        # transparent from the start, closed by the measured falling edge
        signals[clock] = (Signal(0).add(prior_clock, True, fast)
                          .add(edge_at(related_at, False, timing.related_slew), False,
                               timing.related_slew))
        crossing = related_at - x if check.kind == "setup" else related_at + x
        signals[check.pin] = Signal(int(not check.rising)).add(
            edge_at(crossing, check.rising, timing.constrained_slew), check.rising,
            timing.constrained_slew)
        delay_from = crossing
    elif role in ("pulse_clock", "pulse_enable", "pulse_clear", "pulse_gate_clock"):
        slew = timing.related_slew
        high = check.rising
        if role == "pulse_clear":
            # clock stores the prior value; the clear pulse follows
            signals[sequential_clock(sequential)] = (Signal(0).add(prior_clock, True, fast)
                                                     .add(prior_clock_fall, False, fast))
            pulse = Signal(1)
        elif role == "pulse_gate_clock" or (role == "pulse_clock" and not high):
            # the prior edge stores the value and the clock stays high until the pulse
            pulse = Signal(0).add(prior_clock, True, fast)
        else:
            pulse = Signal(0).add(prior_clock, True, fast).add(prior_clock_fall, False, fast)
        pulse.add(edge_at(related_at, high, slew), high, slew)
        pulse.add(edge_at(related_at + x, not high, slew), not high, slew)
        signals[check.pin] = pulse
        # the output moves after the opening edge, or for a low clock pulse after its end
        ends_pulse = role == "pulse_gate_clock" or (role == "pulse_clock" and not high)
        delay_from = related_at + x if ends_pulse else related_at
        if role == "pulse_gate_clock":
            window_start = related_at + x - crossing_offset(header, slew, True)
    else:
        raise ConstraintError(f"{check.name}: role {role} has no stimulus")
    needed = last_end + WINDOW_NS
    return Plan(signals, state.before, state.after_pass, window_start, delay_from,
                needed + STOP_PAD_STEPS * MAX_STEP_S / header.time_scale, needed)


def tolerated(line, needed_s):
    """ngspice 45 can stop with 'Timestep too small' within a step of the stop time, a few
    probes in ten thousand. The transient runs a few steps past the window, and only that
    message at a time past the window is let through; the waveform up to it is whole."""
    match = TOO_SMALL.search(line)
    return bool(match) and float(match.group(1)) >= needed_s


def sequential_clock(sequential):
    return strip_bar(sequential.attributes.get("clocked_on"))


# observation and criteria
def read_output(run_dir, output):
    from spicelib import RawRead

    raw = RawRead(str(run_dir / "probe.raw"), dialect="ngspice", verbose=False)
    time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    volts = np.asarray(raw.get_wave(f"v({output.lower()})"), dtype=float)
    return time, volts


def first_crossing(time, volts, level, rising, after):
    """Time of the first crossing of LEVEL in the given direction at or after AFTER."""
    beyond = volts >= level if rising else volts <= level
    for index in np.nonzero(beyond[1:] & ~beyond[:-1])[0] + 1:
        share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
        crossing = time[index - 1] + share * (time[index] - time[index - 1])
        if crossing >= after:
            return float(crossing)
    return None


def observe(time, volts, plan, header, time_scale):
    """The figures the criteria need, from the output waveform (seconds, volts)."""
    vdd = header.vdd
    stop = (plan.needed if plan.needed is not None else plan.stop) * time_scale
    if len(time) < 2 or time[-1] < stop * (1 - 1e-4):
        end = time[-1] if len(time) else 0.0
        raise ConstraintError(f"transient ended at {end:.4e} s, before {stop:.4e} s")
    start = plan.window_start * time_scale
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise ConstraintError("no output samples in the window")
    if plan.stays:
        extreme = volts[window].max() if plan.after_pass == 0 else volts[window].min()
        return {"extreme": float(extreme)}
    rising = plan.after_pass == 1
    direction = "rise" if rising else "fall"
    level = header.threshold("output", direction) * vdd
    crossing = first_crossing(time, volts, level, rising, start)
    observation = {"crossing": crossing, "delay": None, "settled": None, "final": float(volts[-1])}
    if crossing is None:
        return observation
    observation["delay"] = crossing - plan.delay_from * time_scale
    far = header.threshold("slew_upper" if rising else "slew_lower", direction) * vdd
    reached = first_crossing(time, volts, far, rising, crossing)
    if reached is not None:
        after = volts[time >= reached]
        observation["settled"] = float(after.min() if rising else after.max())
    return observation


def passes(observation, plan, header, reference=None):
    """Stay: the output's extreme over the whole window stays beyond the slew threshold on
    its own side. Switch: the output crosses, reaches the far slew threshold, never comes
    back past it, and is pushed out by less than PUSH_OUT against the reference delay."""
    vdd = header.vdd
    if plan.stays:
        if plan.after_pass == 0:
            return observation["extreme"] < header.threshold("slew_lower", "rise") * vdd
        return observation["extreme"] > header.threshold("slew_upper", "fall") * vdd
    rising = plan.after_pass == 1
    direction = "rise" if rising else "fall"
    settled = observation.get("settled")
    if observation.get("delay") is None or settled is None:
        return False
    if rising and settled < header.threshold("slew_upper", direction) * vdd:
        return False
    if not rising and settled > header.threshold("slew_lower", direction) * vdd:
        return False
    if reference is None:
        return True
    return observation["delay"] <= (1 + PUSH_OUT) * reference


def resolution(value, time_scale, stop_s=STOP_S, stop_fraction=STOP_FRACTION):
    return max(stop_s / time_scale, stop_fraction * abs(value))


def bisect(test, ends, time_scale, where, max_steps=MAX_STEPS, stop_s=STOP_S,
           stop_fraction=STOP_FRACTION, guess=None, margin=None):
    """Smallest passing value between the fail and pass ends, and the halvings it took."""
    low, high, steps = bracket_search(test, ends, time_scale, where, max_steps, stop_s,
                                      stop_fraction, guess, margin)
    return high, steps


def bracket_search(test, ends, time_scale, where, max_steps=MAX_STEPS, stop_s=STOP_S,
                   stop_fraction=STOP_FRACTION, guess=None, margin=None):
    """Last failing and passing values between the fail and pass ends, which must disagree.
    The pass end runs first. With a guess, the first probes fall a margin either side of
    it and then further out, only the halvings after them count against MAX_STEPS, and the
    fail end runs only once the search reaches down to it, since any failing probe already
    shows that the two sides disagree."""
    fail_end, pass_end = ends
    if not fail_end < pass_end:
        raise ConstraintError(f"{where}: fail end {fail_end} is not below pass end {pass_end}")
    if not test(pass_end):
        raise ConstraintError(f"{where}: bracket ends agree, both fail ({fail_end}, {pass_end})")
    failed = False

    def check_fail_end():
        if test(fail_end):
            raise ConstraintError(f"{where}: bracket ends agree, both pass ({fail_end}, {pass_end})")
        return True

    if guess is None:
        failed = check_fail_end()
    low, high = fail_end, pass_end

    # splits a margin either side of the guess, then doubling steps away from it while
    # both splits fell on one side, so a guess that misses costs a few probes and not a
    # halving of the whole bracket
    if guess is not None:
        for x in (guess + margin, guess - margin):
            if low < x < high:
                if test(x):
                    high = x
                else:
                    low, failed = x, True
        distance = 2 * margin
        while high == pass_end and low < guess + distance < high:
            x = guess + distance
            if test(x):
                high = x
            else:
                low, failed = x, True
            distance *= 2
        while low == fail_end and low < guess - distance < high:
            x = guess - distance
            if test(x):
                high = x
            else:
                low, failed = x, True
            distance *= 2

    steps = 0
    while high - low > resolution(high, time_scale, stop_s, stop_fraction):
        if not failed:
            failed = check_fail_end()
        if steps == max_steps:
            raise ConstraintError(f"{where}: no result within {max_steps} steps "
                                  f"(left {low:.6g} to {high:.6g})")
        middle = (low + high) / 2
        steps += 1
        if test(middle):
            high = middle
        else:
            low = middle
            failed = True
    if not failed:
        failed = check_fail_end()
    return low, high, steps


# ngspice
def session_deck(check, state, cell, header, kit, load, seed=1, netlist=None):
    netlist = netlist or kit.cell_netlist(cell.name)
    ports = subcircuit_ports(netlist)
    inputs = input_pins(cell)
    values = {
        "cell": cell.name,
        "check": f"{check.pin} {check.timing_type} {check.table} to {check.related_pin}"
                 + (f", {state.label}" if state.label else ""),
        "models": device_models(kit.models, kit.model_section, [netlist]),
        "temperature": f"{header.temperature:g}", "seed": seed,
        "supplies": supplies(cell, header),
        "sources": "\n".join(f"vsrc_{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in inputs),
        "ports": " ".join(ports), "output_pin": check.output,
        "load": f"{load * header.capacitance_scale:.6e}",
    }
    text = spice.render(spice.template("constraint.sp"), values)
    suffix = "_".join(state.label.replace("=", "").split()) if state.label else "only"
    name = f"{cell.name}.{check.pin}.{check.timing_type}.{check.table}.{suffix}"
    return spice.Deck(name, text, {"cell.sp": netlist}, [], str(kit.models), kit.model_section)


def probe_commands(plan, header, inputs, output):
    missing = sorted(set(inputs) - set(plan.signals))
    if missing:
        raise ConstraintError(f"inputs {missing} have no signal")
    alters = "\n".join(f"alter @vsrc_{pin.lower()}[pwl] = [ {plan.signals[pin].pwl(header, header.vdd)} ]"
                       for pin in inputs)
    return spice.render(spice.template("constraint_probe.sp"), {
        "alters": alters, "step": f"{MAX_STEP_S:.3e}", "max_step": f"{MAX_STEP_S:.3e}",
        "stop": f"{plan.stop * header.time_scale:.6e}", "vectors": f"v({output.lower()})",
    })


@dataclass
class PointResult:
    value: float
    steps: int
    reference_s: float
    width: float = 0.0
    state: str = ""


class Prober:
    """The pass end first, for the reference delay, then any probe at one point."""

    def __init__(self, session, check, state, timing, cell, header, extra=0.0):
        self.session = session
        self.extra = extra
        self.check = check
        self.state = state
        self.timing = timing
        self.cell = cell
        self.header = header
        self.inputs = input_pins(cell)
        self.reference = None

    def observe(self, x):
        probe = plan(self.check, self.state, self.timing, x, self.header, self.cell.sequential,
                     self.extra)
        commands = probe_commands(probe, self.header, self.inputs, self.check.output)

        def measure(run_dir):
            time, volts = read_output(run_dir, self.check.output)
            return observe(time, volts, probe, self.header, self.header.time_scale)
        needed = probe.needed * self.header.time_scale
        return probe, self.session.probe(commands, measure,
                                         lambda line: tolerated(line, needed))

    def start(self):
        probe, observation = self.observe(self.timing.bracket[1])
        if not passes(observation, probe, self.header):
            return False
        if not probe.stays:
            self.reference = observation["delay"]
        return True

    def __call__(self, x):
        if x == self.timing.bracket[1]:
            return self.start()
        if self.reference is None and not plan(self.check, self.state, self.timing, x,
                                               self.header, self.cell.sequential).stays:
            raise ConstraintError(f"{self.check.name}: probe before the reference run")
        probe, observation = self.observe(x)
        return passes(observation, probe, self.header, self.reference)


def worst_of_states(probers, ends, time_scale, where, guess=None, stop_s=STOP_S,
                    stop_fraction=STOP_FRACTION, max_steps=MAX_STEPS):
    """The largest smallest-passing value over the side states, each (label, prober) in
    turn: the first is searched in full, and every later one only above the value found so
    far, where it fails there."""
    best = None
    for label, prober in probers:
        here = f"{where} [{label}]"
        if best is None:
            margin = levels.margin(guess, time_scale) if guess is not None else None
            low, high, steps = bracket_search(prober, ends, time_scale, here, max_steps,
                                              guess=guess, margin=margin, stop_s=stop_s,
                                              stop_fraction=stop_fraction)
            best = PointResult(high, steps, prober.reference, high - low, label)
            continue
        if not prober.start():
            raise ConstraintError(f"{here}: bracket ends agree, both fail {ends}")
        if prober(best.value):
            continue
        low, high, steps = bracket_search(prober, (best.value, ends[1]), time_scale, here,
                                          max_steps, guess=best.value,
                                          margin=levels.margin(best.value, time_scale),
                                          stop_s=stop_s, stop_fraction=stop_fraction)
        best = PointResult(high, max(steps, best.steps), prober.reference, high - low, label)
    if best is None:
        raise ConstraintError(f"{where}: no side state")
    return best


def search_check(check, cell, header, kit, load, runner, points, fast, guesses=None,
                 leaders=None, extra=0.0, part="", narrow=None, factor=1):
    """The worst side state's value at each point (index values), one session per state.
    The state that led around a point is searched first, from the guess where there is
    one; every other state is probed at the value found so far and searched above it only
    where it fails there, since a state that passes there cannot be the worst. PART names
    the run folders of one job among several of the same table. NARROW ({point: Found})
    searches points again inside their last bracket with the stop divided by FACTOR."""
    guesses = guesses or {}
    leaders = leaders or {}
    labels = [state.label or "one state" for state in check.states]
    results = {}
    with ExitStack() as stack:
        sessions = {}
        for label, state in zip(labels, check.states):
            deck = session_deck(check, state, cell, header, kit, load)
            folder = f"{deck.name}.{part}" if part else deck.name
            sessions[label] = stack.enter_context(Session(
                deck, runner.run_root / folder, runner.cache_dir, runner.timeout,
                version=OBSERVER_VERSION))
        for point in points:
            timing = point_timing(check, point, header, fast)
            ends, guess, leader = timing.bracket, guesses.get(point), leaders.get(point)
            if narrow:
                found = narrow[point]
                ends, guess, leader = (found.value - found.width, found.value), None, found.state
            order = sorted(zip(labels, check.states), key=lambda item: item[0] != leader)
            probers = [(label, Prober(sessions[label], check, state, timing, cell, header, extra))
                       for label, state in order]
            where = (f"{check.name} at {RELATED} {timing.related_slew:g}, "
                     f"{CONSTRAINED} {timing.constrained_slew:g}")

            # the push-out reference stays the one of the whole bracket's pass end
            if narrow and not probers[0][1].start():
                raise ConstraintError(f"{where}: the pass end fails on a narrower search")
            # a finer stop takes as many more halvings as it divides the stop by two
            results[point] = worst_of_states(probers, ends, header.time_scale, where, guess,
                                             STOP_S / factor, STOP_FRACTION / factor,
                                             MAX_STEPS + math.ceil(math.log2(factor)))
    with CPU_LOCK:
        runner.cpu[STAGE] = runner.cpu.get(STAGE, 0.0) + sum(
            session.cpu_seconds for session in sessions.values())
    return results


@dataclass
class CheckResult:
    check: Check
    table: Table
    states: dict
    steps: int
    refinement: levels.Refinement = None
    added: list = field(default_factory=list)

    @property
    def converged(self):
        return self.refinement.converged


def merge_points(check, found, points):
    """The searched points as refinement takes them; a missing or garbled result is an
    error that names the check and the point."""
    merged = {}
    for point in points:
        result = found.get(point)
        if result is None:
            raise ConstraintError(f"{check.name}: no search result at {point}")
        if not (math.isfinite(result.value) and math.isfinite(result.width) and result.width >= 0):
            raise ConstraintError(f"{check.name} [{result.state}]: garbled result at {point} "
                                  f"(value {result.value}, bracket {result.width})")
        merged[point] = levels.Found(result.value, result.width, result.state, result.steps)
    return merged


def run_jobs(runner, function, jobs, stage="constraints", unit="sessions"):
    workers = runner.workers or worker_count()
    progress = Progress(stage, len(jobs), unit)

    def run(job):
        try:
            return function(*job)
        finally:
            progress.step()

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job) for job in jobs]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def job_size(total, workers):
    """Points per job for a round of TOTAL points on WORKERS."""
    return max(1, min(MAX_POINTS_PER_JOB, math.ceil(total / (JOBS_PER_WORKER * workers))))


def point_jobs(points, size):
    """A round's points of one table in jobs of SIZE, in order."""
    return [points[start:start + size] for start in range(0, len(points), size)]


def leading_states(refinement, points):
    """Per point, the state that won most of the kept grid points around it."""
    leaders = {}
    for point in points:
        votes = {}
        for corner, weight in levels.corners(refinement.axes, point):
            state = refinement.found[corner].state
            votes[state] = votes.get(state, 0.0) + weight
        leaders[point] = max(sorted(votes), key=lambda state: votes[state])
    return leaders


def characterise_checks(checks, cells, header, kit, runner, loads, fast):
    """Search every check on the kit's grid, then level by level on the midpoints that
    refinement asks for, each point at its worst side state. A level with an undecided miss
    searches its points again at narrower brackets before the table goes on, and each round
    splits every table's points into jobs of a size that gives each worker two."""
    refinements = {id(check): levels.Refinement(check.indices, header.time_scale)
                   for check in checks}
    workers = runner.workers or worker_count()
    rounds = 0
    while True:
        # tables with an undecided miss search its points again, the others go on
        wanted = {id(check): refinements[id(check)].narrowing() for check in checks}
        size = job_size(sum(len(refinements[id(check)].points()[0] or wanted[id(check)][0])
                            for check in checks), workers)
        jobs, owners, searches, narrowed = [], [], 0, 0
        for check in checks:
            refinement = refinements[id(check)]
            undecided, factor = wanted[id(check)]
            if undecided:
                narrowed += len(undecided)
                narrow = {point: refinement.found[point] for point in undecided}
                parts = [(part, {}, {}, narrow, factor) for part in point_jobs(undecided, size)]
            else:
                points, guesses = refinement.points()
                searches += len(points)
                leaders = leading_states(refinement, points) if guesses else {}
                parts = [(part, guesses, leaders, None, 1) for part in point_jobs(points, size)]
            for number, (part, part_guesses, leaders, narrow, factor) in enumerate(parts):
                jobs.append((check, cells[check.cell], header, kit, loads[check.cell], runner,
                             part, fast[check.cell], part_guesses, leaders, 0.0,
                             f"round{rounds}.part{number}", narrow, factor))
                owners.append(check)
        if not jobs:
            break
        print(f"constraints: round {rounds}, {searches} new points and {narrowed} at narrower "
              f"brackets in {len(set(map(id, owners)))} tables", flush=True)

        # the most probes first, so no worker waits on a long job at the end
        order = longest_first([len(job[6]) * len(job[0].states) for job in jobs])
        results = run_jobs(runner, search_check, [jobs[position] for position in order],
                           stage=f"constraints round {rounds}", unit="jobs")
        found = {}
        for position, result in zip(order, results):
            found.setdefault(id(owners[position]), {}).update(result)
        for check in checks:
            if id(check) not in found:
                continue
            refinement = refinements[id(check)]
            undecided, _ = wanted[id(check)]
            if undecided:
                refinement.narrow(merge_points(check, found[id(check)], undecided))
            else:
                refinement.add(merge_points(check, found[id(check)], refinement.points()[0]))
        rounds += 1

    done = []
    for check in checks:
        refinement = refinements[id(check)]
        final = replace(check, indices=tuple(refinement.grid()))
        grid = list(itertools.product(*refinement.axes))
        values = np.array([refinement.found[point].value for point in grid]).reshape(
            tuple(len(axis) for axis in refinement.axes))
        won = {}
        for point in grid:
            state = refinement.found[point].state
            won[state] = won.get(state, 0) + 1
        steps = max(refinement.steps[point] for point in grid)
        done.append(CheckResult(final, Table(final.variables, final.indices, values,
                                             final.template), won, steps, refinement,
                                refinement.added(check.indices)))
    return done
