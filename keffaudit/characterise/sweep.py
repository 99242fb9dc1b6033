"""A second method for one constraint point: the constrained edge stepped by 1 ps across the
written value, each step its own ngspice batch run judged by its own .measure lines."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, field
from pathlib import Path

import numpy as np

from .. import spice
from ..kit import device_models, subcircuit_ports
from .constraint import STOP_FRACTION, STOP_S
from .jobs import worker_count

STEP_S = 1e-12
# the dfxtp_1 points agree within this either way
AGREE_S = 2e-12
PUSH_OUT = 0.10
MEASURE = re.compile(r"^([a-z_]+)\s+=\s+(\S+)")

# steps swept past each limit of the comparison, then blocks added below or above while
# every step passes or every step fails, up to a count either side of the written value
MARGIN_STEPS = 1
BLOCK_STEPS = 8
MAX_STEPS = 40
# ngspice finds no value at exactly the last timepoint, so the transient runs a few steps
# past the judged window
PAD_STEPS = 5


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Waits:
    """The sweep's own schedule, in ns. The prior clock (or the opening gate) starts at
    START and stays high for HIGH, the edges that set the measured levels follow SETTLE
    later, and the earlier measured edge starts LEAD after them. The run ends TAIL after
    the last measured edge, and the reference run puts the constrained edge REFERENCE on
    the passing side (a pulse: REFERENCE long)."""

    start: float = 0.5
    high: float = 2.0
    settle: float = 2.0
    lead: float = 3.0
    tail: float = 2.0
    reference: float = 2.0

    def scaled(self, factor):
        return Waits(*(factor * value for value in astuple(self)))


@dataclass(frozen=True)
class Solver:
    max_step_s: float = 2e-12
    method: str = "gear"


WAITS = Waits()
SOLVER = Solver()

@dataclass
class Setting:
    """One check at one point, with the value stored before its measured edges."""

    cell: str
    pin: str
    related: str
    output: str
    kind: str
    rising: bool
    stored: int
    related_slew: float
    constrained_slew: float
    load: float
    ties: dict = field(default_factory=dict)
    # a clear's flop clock and data pins
    clock: str = ""
    data: str = ""

    @property
    def before(self):
        """Output level before the measured edges; a latch stores its data's old level."""
        return 0 if self.kind == "removal" else self.stored

    @property
    def expected(self):
        """Output level after the measured edges when the check passes."""
        if self.kind.endswith("setup"):
            return int(self.rising)
        if self.kind.endswith("hold"):
            return int(not self.rising)
        return 0

    @property
    def stays(self):
        return self.before == self.expected

    @property
    def sign(self):
        """+1 where the constrained edge follows the related one as the value grows."""
        return -1 if self.kind in ("flop_setup", "latch_setup") else 1


# edges from the library's driver waveform

def shape(header, slew):
    """Times (ns, from the edge's start) and rising fractions of the library's normalized
    driver waveform at SLEW."""
    table = header.driver_waveform
    voltage = table.variables[table.axis(("normalized_voltage",))]
    slew_name = table.variables[table.axis(("input_net_transition",))]
    fractions = [float(v) for v in table.indices[table.axis(("normalized_voltage",))]]
    times = [table.lookup(**{slew_name: slew, voltage: fraction}).value for fraction in fractions]
    return [time - times[0] for time in times], fractions


def fastest_slew(header):
    table = header.driver_waveform
    return float(min(table.indices[table.axis(("input_net_transition",))]))


def ramp(header, slew):
    """Start to end of an edge of the given Liberty slew (ns)."""
    return shape(header, slew)[0][-1]


def crossing(header, slew, level):
    """Start of an edge to LEVEL to its input-threshold crossing (ns)."""
    times, fractions = shape(header, slew)
    threshold = header.threshold("input", "rise" if level else "fall")
    if level == 0:
        fractions = [1 - fraction for fraction in fractions]
    pairs = list(zip(fractions, times)) if level else list(zip(reversed(fractions), reversed(times)))
    for (low_level, low_time), (high_level, high_time) in zip(pairs, pairs[1:]):
        if low_level <= threshold <= high_level:
            share = (threshold - low_level) / (high_level - low_level)
            return low_time + share * (high_time - low_time)
    raise SweepError(f"the driver waveform at slew {slew} never crosses {threshold}")


def edge(points, header, at, slew, level):
    """Append a driver-waveform edge to LEVEL whose input-threshold crossing is at AT."""
    times, fractions = shape(header, slew)
    if level == 0:
        fractions = [1 - fraction for fraction in fractions]
    start = at - crossing(header, slew, level)
    if start <= points[-1][0]:
        raise SweepError(f"an edge at {at:.4f} ns overlaps the one before")
    points += [(start + time, fraction) for time, fraction in zip(times, fractions)]


def pulse(header, falls_at, rises_at, slew):
    """A low pulse from high whose edges cross the input threshold at FALLS_AT and RISES_AT
    (ns). A pulse narrower than its edges is the larger of the two edges at every time, so
    a runt pulse keeps the waveform's shape."""
    falling, rising = [(0.0, 1)], [(0.0, 0)]
    edge(falling, header, falls_at, slew, 0)
    edge(rising, header, rises_at, slew, 1)
    if falling[-1][0] < rising[1][0]:
        return falling + rising[1:]

    def level(points, time):
        times = [t for t, _ in points]
        return float(np.interp(time, times, [v for _, v in points]))

    times = sorted({t for t, _ in falling} | {t for t, _ in rising})
    points = []
    for time in times:
        if points:
            last = points[-1][0]
            before = level(falling, last) - level(rising, last)
            after = level(falling, time) - level(rising, time)
            if before * after < 0:
                cross = last + before / (before - after) * (time - last)
                points.append((cross, level(falling, cross)))
        points.append((time, max(level(falling, time), level(rising, time))))
    return points


def pwl(points, vdd, scale):
    return " ".join(f"{time * scale:.6e} {level * vdd:.6g}" for time, level in points)


# the schedule of one run

@dataclass
class Stimulus:
    """Every driven input's PWL points (ns, fraction of the supply) and the times the
    judgement needs (ns): where the output window opens, the crossing that starts the
    delay, and the end of the run."""

    sources: dict
    window: float
    trigger: float
    stop: float


def stimulus(header, setting, value, waits=WAITS):
    """Inputs of one run with the constrained edge at VALUE (ns) from the related one."""
    fast = fastest_slew(header)
    switch = waits.start + waits.high + waits.settle
    first = switch + waits.lead
    kind = setting.kind
    sources = {}

    if kind == "clear_pulse":
        slew = setting.related_slew
        asserted_at = first + crossing(header, slew, 0)
        released_at = asserted_at + value
        clock = [(0.0, 0)]
        edge(clock, header, waits.start, fast, 1)
        edge(clock, header, waits.start + waits.high, fast, 0)
        clear = pulse(header, asserted_at, released_at, slew)
        sources = {setting.clock: clock, setting.pin: clear, setting.data: [(0.0, setting.stored)]}
        end = released_at - crossing(header, slew, 1) + ramp(header, slew)
        return Stimulus(sources, first, asserted_at, end + waits.tail)

    related_level = 0 if kind.startswith("latch") else 1
    constrained_level = int(setting.rising)
    related_offset = crossing(header, setting.related_slew, related_level)
    constrained_offset = crossing(header, setting.constrained_slew, constrained_level)
    shift = setting.sign * value
    related_at = first + max(related_offset, constrained_offset - shift)
    constrained_at = related_at + shift
    end = max(related_at - related_offset + ramp(header, setting.related_slew),
              constrained_at - constrained_offset + ramp(header, setting.constrained_slew))

    related = [(0.0, 0)]
    edge(related, header, waits.start, fast, 1)
    if kind.startswith("latch"):
        # transparent from the start, closed by the measured edge
        edge(related, header, related_at, setting.related_slew, 0)
    else:
        edge(related, header, waits.start + waits.high, fast, 0)
        edge(related, header, related_at, setting.related_slew, 1)
    sources[setting.related] = related

    if kind == "removal":
        data = [(0.0, setting.stored)]
        if setting.stored != 1:
            edge(data, header, switch, fast, 1)
        sources[setting.data] = data
        constrained = [(0.0, 1)]
        edge(constrained, header, switch, fast, 0)
    else:
        old = 1 - constrained_level
        constrained = [(0.0, setting.stored)]
        if setting.stored != old:
            edge(constrained, header, switch, fast, old)
    edge(constrained, header, constrained_at, setting.constrained_slew, constrained_level)
    sources[setting.pin] = constrained

    trigger = constrained_at if kind == "latch_setup" else related_at
    return Stimulus(sources, first, trigger, end + waits.tail)


def deck_text(header, setting, value, kit, netlist, measures, push_s=0.0, waits=WAITS,
              solver=SOLVER):
    scale = header.time_scale
    vdd = header.vdd
    driven = stimulus(header, setting, value, waits)
    ports = subcircuit_ports(netlist)
    supplies = kit_supplies(header, setting, netlist)
    inputs = [port for port in ports if port not in supplies and port != setting.output]
    undriven = sorted(set(inputs) - set(driven.sources) - set(setting.ties))
    if undriven:
        raise SweepError(f"{setting.cell}: inputs {undriven} have no source")

    sources = "\n".join(f"v_{pin.lower()} {pin} 0 pwl({pwl(points, vdd, scale)})"
                        for pin, points in sorted(driven.sources.items()))
    ties = "\n".join(f"vtie_{pin.lower()} {pin} 0 {level * vdd:g}"
                     for pin, level in sorted(setting.ties.items()))
    fields = {"stop_s": driven.stop * scale, "window_s": driven.window * scale,
              "trigger_s": driven.trigger * scale, "push_s": push_s,
              "output": setting.output.lower()}
    values = {
        "cell": setting.cell,
        "title": f"{setting.pin} {setting.kind.replace('_', ' ')} "
                 f"{'rising' if setting.rising else 'falling'}, stored {setting.stored}, "
                 f"{value * 1e3:.2f} ps",
        "models": device_models(kit.models, kit.model_section, [netlist]),
        "temperature": f"{header.temperature:g}",
        "supplies": "\n".join(f"v{name.lower()} {name} 0 {volts:g}"
                              for name, volts in sorted(supplies.items())),
        "sources": "\n".join(line for line in (sources, ties) if line),
        "ports": " ".join(ports), "output": setting.output,
        "load": f"{setting.load * header.capacitance_scale:.6e}",
        "measures": "\n".join(line.format(**fields) for line in measures),
        "method": solver.method, "step": f"{solver.max_step_s:.3e}",
        "stop": f"{driven.stop * scale + PAD_STEPS * solver.max_step_s:.9e}",
    }
    return spice.render(spice.template("constraint_sweep.sp"), values), driven


def kit_supplies(header, setting, netlist):
    """Rail voltages of the subcircuit's supply ports, by the kit's port names."""
    ports = subcircuit_ports(netlist)
    found = {}
    for port in ports:
        if port.upper() in ("VPWR", "VPB"):
            found[port] = header.vdd
        elif port.upper() in ("VGND", "VNB"):
            found[port] = 0.0
    if len(found) != 4:
        raise SweepError(f"{setting.cell}: supply ports {sorted(found)} of {ports}")
    return found


# one batch run

def run_deck(text, netlist, run_dir, names, timeout=600):
    """The .measure values that one batch run prints, every name once and none failed,
    and the run's CPU seconds."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cell.sp").write_text(netlist)
    (run_dir / "sweep.sp").write_text(text)
    log_path = run_dir / "sweep.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    code, cpu_s, timed_out = spice.run_child(["ngspice", "-b", "sweep.sp"], run_dir,
                                             environment, log_path, timeout)
    if timed_out or code != 0:
        raise SweepError(f"{run_dir}: ngspice {'timed out' if timed_out else f'exited {code}'}")
    log = log_path.read_text(errors="replace")
    spice.check_log(log)
    return measured(log, names, run_dir), cpu_s


def measured(log, names, where):
    """The values of NAMES that .measure printed in LOG, each exactly once."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SweepError(f"{where}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SweepError(f"{where}: {line.strip()!r} has no number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"{where}: no value of {missing}")
    return found


REFERENCE = ["q_delay"]
STAYS = ["q_min", "q_max", "q_end"]
SWITCHES = ["q_push", "q_after_min", "q_after_max", "q_end"]


def reference_delay(header, setting, kit, netlist, run_dir, waits=WAITS, solver=SOLVER):
    """Delay (s) from the triggering edge to the output with the constrained edge far on
    the passing side, and the run's CPU seconds."""
    direction = "rise" if setting.expected else "fall"
    level = header.threshold("output", direction) * header.vdd
    lines = [f".measure tran q_delay trig at={{trigger_s:.9e}} targ v({{output}}) val={level:.6g} "
             f"{direction}=1 td={{window_s:.9e}}"]
    text, _ = deck_text(header, setting, waits.reference, kit, netlist, lines, waits=waits,
                        solver=solver)
    found, cpu_s = run_deck(text, netlist, run_dir, REFERENCE)
    if found["q_delay"] <= 0:
        raise SweepError(f"{run_dir}: reference delay {found['q_delay']:.4e} s")
    return found["q_delay"], cpu_s


def judged(found, setting, header):
    """Pass or fail of one run from its measured values (volts)."""
    vdd = header.vdd
    if setting.stays:
        # the stored value must hold over the whole window
        if setting.expected == 0:
            return found["q_max"] < header.threshold("slew_lower", "rise") * vdd
        return found["q_min"] > header.threshold("slew_upper", "fall") * vdd
    if setting.expected == 1:
        middle = header.threshold("output", "rise") * vdd
        return (found["q_push"] > middle and found["q_after_min"] > middle
                and found["q_end"] > header.threshold("slew_upper", "rise") * vdd)
    middle = header.threshold("output", "fall") * vdd
    return (found["q_push"] < middle and found["q_after_max"] < middle
            and found["q_end"] < header.threshold("slew_lower", "fall") * vdd)


def judge_step(header, setting, kit, netlist, run_dir, value, delay_s, waits=WAITS,
               solver=SOLVER):
    """Pass or fail with the constrained edge VALUE (ns) from the related one, and the
    run's CPU seconds."""
    if setting.stays:
        names = STAYS
        lines = [".measure tran q_min min v({output}) from={window_s:.9e} to={stop_s:.9e}",
                 ".measure tran q_max max v({output}) from={window_s:.9e} to={stop_s:.9e}"]
    else:
        names = SWITCHES
        lines = [".measure tran q_push find v({output}) at={push_s:.9e}",
                 ".measure tran q_after_min min v({output}) from={push_s:.9e} to={stop_s:.9e}",
                 ".measure tran q_after_max max v({output}) from={push_s:.9e} to={stop_s:.9e}"]
    # an early end of the transient leaves this one without a value
    lines.append(".measure tran q_end find v({output}) at={stop_s:.9e}")
    push_s = 0.0
    if not setting.stays:
        trigger = stimulus(header, setting, value, waits).trigger
        push_s = trigger * header.time_scale + (1 + PUSH_OUT) * delay_s
    text, _ = deck_text(header, setting, value, kit, netlist, lines, push_s=push_s, waits=waits,
                        solver=solver)
    found, cpu_s = run_deck(text, netlist, run_dir, names)
    return judged(found, setting, header), cpu_s


# the flip and the comparison

def flip(offsets, passed, where):
    """Smallest passing offset with every larger one passing and the next smaller one
    failing; None where every offset passes. A sweep that never passes, or passes and
    fails again, has no single flip and is an error."""
    pairs = sorted(zip(offsets, passed))
    if not any(passed):
        raise SweepError(f"{where}: every step fails, the flip lies above the sweep")
    first = next(position for position, (_, ok) in enumerate(pairs) if ok)
    if not all(ok for _, ok in pairs[first:]):
        raise SweepError(f"{where}: passes and fails again, no single flip")
    return None if first == 0 else pairs[first][0]


def latest_flip(flips, where):
    """The latest flip over the stored values. A state that passes the whole sweep flips
    below it and counts only where no state flips inside it, which is an error."""
    found = [value for value in flips.values() if value is not None]
    if not found:
        raise SweepError(f"{where}: every state passes the whole sweep, the flip lies below it")
    return max(found)


def stop_of(written_s):
    """The bisection's stop at a written value (s)."""
    return max(STOP_S, STOP_FRACTION * abs(written_s))


def checked(found_s, written_s, where):
    for name, value in (("flip", found_s), ("written value", written_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{where}: the {name} is {value!r}, not a time")


def compare(found_s, written_s, where, agree_s=AGREE_S):
    """The flip (s) against the written value (s), within AGREE_S either way."""
    checked(found_s, written_s, where)
    difference = found_s - written_s
    if abs(difference) > agree_s:
        raise SweepError(f"{where}: the sweep flips at {found_s * 1e12:.2f} ps, the table says "
                         f"{written_s * 1e12:.2f} ps ({difference * 1e12:+.2f} ps)")
    return difference


def compare_below(found_s, written_s, where, step_s=STEP_S):
    """The flip (s) at or below the written value (s), and below it by no more than the
    bisection's stop plus one step."""
    checked(found_s, written_s, where)
    difference = found_s - written_s
    allowed = stop_of(written_s) + step_s
    # the flip is the written value plus whole steps, and a thousandth of a step absorbs
    # the rounding of the library's time unit
    slack = 1e-3 * step_s
    if difference > slack:
        raise SweepError(f"{where}: the sweep flips at {found_s * 1e12:.2f} ps, above the "
                         f"table's {written_s * 1e12:.2f} ps ({difference * 1e12:+.2f} ps)")
    if difference < -(allowed + slack):
        raise SweepError(f"{where}: the sweep flips at {found_s * 1e12:.2f} ps, the table says "
                         f"{written_s * 1e12:.2f} ps ({difference * 1e12:+.2f} ps, more than the "
                         f"bisection's stop and a step, {allowed * 1e12:.2f} ps)")
    return difference


# the sweep

def extend(states, bounds, written_s, where, max_steps=MAX_STEPS):
    """Widen the sweep of a state that fails at every step by a block above, or of every
    state by a block below where each passes at every step; an error past MAX_STEPS."""
    outcomes = {state.label: [state.results[k] for k in range(bounds[state.label][0],
                                                              bounds[state.label][1] + 1)]
                for state in states}
    written_ps = written_s * 1e12
    for state in states:
        low, high = bounds[state.label]
        if not any(outcomes[state.label]):
            if high + BLOCK_STEPS > max_steps:
                raise SweepError(f"{where} {state.label}: every step fails up to "
                                 f"{written_ps + high * STEP_S * 1e12:.2f} ps, the table says "
                                 f"{written_ps:.2f} ps")
            bounds[state.label] = [low, high + BLOCK_STEPS]
    if all(all(values) for values in outcomes.values()):
        for state in states:
            low, high = bounds[state.label]
            if BLOCK_STEPS - low > max_steps:
                raise SweepError(f"{where}: every step passes down to "
                                 f"{written_ps + low * STEP_S * 1e12:.2f} ps, the table says "
                                 f"{written_ps:.2f} ps")
            bounds[state.label] = [low - BLOCK_STEPS, high]


@dataclass
class StateSweep:
    setting: Setting
    label: str
    delay_s: float = None
    results: dict = field(default_factory=dict)

    def pending(self, low, high):
        return [k for k in range(low, high + 1) if k not in self.results]


def sweep(header, settings, written, kit, netlist, run_root, low_steps, high_steps=MARGIN_STEPS,
          workers=0, waits=WAITS, solver=SOLVER, max_steps=MAX_STEPS):
    """The latest flip (library time units) over the stored values, each swept in STEP_S
    steps from LOW_STEPS below the written value to HIGH_STEPS above it, and further out
    in blocks while every step passes or fails; one ngspice run per step, WORKERS at a
    time. Returns the flip, the flip per state and the CPU seconds of ngspice."""
    step = STEP_S / header.time_scale
    states = [StateSweep(setting, f"stored{setting.stored}") for setting in settings]
    cpu = []
    where = f"{settings[0].cell}/{settings[0].pin} {settings[0].kind.replace('_', ' ')}"

    def reference(state):
        delay_s, cpu_s = reference_delay(header, state.setting, kit, netlist,
                                         Path(run_root) / state.label / "reference", waits, solver)
        state.delay_s = delay_s
        cpu.append(cpu_s)

    def judge(job):
        state, k = job
        passed, cpu_s = judge_step(header, state.setting, kit, netlist,
                                   Path(run_root) / state.label / f"step{k:+d}", written + k * step,
                                   state.delay_s, waits, solver)
        cpu.append(cpu_s)
        return passed

    with ThreadPoolExecutor(max_workers=workers or worker_count()) as pool:
        list(pool.map(reference, [state for state in states if not state.setting.stays]))
        bounds = {state.label: [-low_steps, high_steps] for state in states}
        while True:
            jobs = [(state, k) for state in states for k in state.pending(*bounds[state.label])]
            if not jobs:
                break
            for (state, k), passed in zip(jobs, pool.map(judge, jobs)):
                state.results[k] = passed
            extend(states, bounds, written * header.time_scale, where, max_steps)

    flips = {}
    for state in states:
        ks = sorted(state.results)
        flips[state.label] = flip([written + k * step for k in ks],
                                  [state.results[k] for k in ks], f"{where} {state.label}")
    return latest_flip(flips, where), flips, sum(cpu)


@dataclass
class Agreement:
    check: str
    related_slew: float
    constrained_slew: float
    written: float
    flip: float
    flips: dict
    time_scale: float
    rule: str
    cpu_s: float

    def judge(self, written=None):
        """The flip against WRITTEN (library units, by default the table's value) by the
        point's rule; the difference in ps, or an error past either limit."""
        scale = self.time_scale
        value = self.written if written is None else written
        if self.rule == "either way":
            return compare(self.flip * scale, value * scale, self.check) * 1e12
        return compare_below(self.flip * scale, value * scale, self.check) * 1e12


def table_value(library_path, cell_name, pin, timing_type, table_name, related, constrained,
                cache_dir):
    """Header, cell and the written value of one constraint table at one point."""
    from ..liberty.read import read_liberty

    header, cells = read_liberty(Path(library_path), [cell_name], Path(cache_dir))
    cell = cells[cell_name]
    groups = [t for t in cell.timings if t.pin == pin and t.timing_type == timing_type]
    if len(groups) != 1 or table_name not in groups[0].tables:
        raise SweepError(f"{library_path}: no {cell_name}/{pin} {timing_type} {table_name}")
    timing = groups[0]
    table = timing.tables[table_name]
    values = {"related_pin_transition": related, "constrained_pin_transition": constrained}
    missing = [variable for variable in table.variables if variable not in values]
    if missing:
        raise SweepError(f"{cell_name}/{pin} {timing_type} {table_name}: no value for {missing}")
    found = table.lookup(**{variable: values[variable] for variable in table.variables})
    return header, cell, timing, float(found.value)


def check_kind(cell, pin, timing, table_name):
    """The kind of check and, for a clear, its flop's clock and data pins."""
    sequential = cell.sequential
    attributes = sequential.attributes if sequential else {}
    rising = table_name == "rise_constraint"
    clear = attributes.get("clear", "")
    clocked_on = attributes.get("clocked_on", "")
    data = attributes.get("next_state", "")
    if sequential and sequential.kind == "ff" and timing.related_pin == clocked_on:
        if timing.timing_type in ("setup_rising", "hold_rising") and clear.lstrip("!") != pin:
            return f"flop_{timing.timing_type.split('_')[0]}", "", ""
        # an active-low clear is released by a rise
        if timing.timing_type == "removal_rising" and clear == f"!{pin}" and rising:
            return "removal", clocked_on, data
    if (sequential and sequential.kind == "ff" and timing.timing_type == "min_pulse_width"
            and clear == f"!{pin}" and not rising and data):
        return "clear_pulse", clocked_on, data
    if (sequential and sequential.kind == "latch" and attributes.get("enable") == timing.related_pin
            and attributes.get("data_in") == pin
            and timing.timing_type in ("setup_falling", "hold_falling")):
        return f"latch_{timing.timing_type.split('_')[0]}", "", ""
    raise SweepError(f"{cell.name}/{pin} {timing.timing_type} {table_name}: the sweep covers a "
                     "flop's setup and hold, the removal and low pulse of an active-low clear, "
                     "and a latch's setup and hold")


def stored_values(kind, rising):
    """Values stored before the measured edges, of which the latest flip counts."""
    if kind == "clear_pulse":
        return (1,)
    return (int(not rising),) if kind.startswith("latch") else (0, 1)


def run_point(library_path, cell_name, pin, timing_type, table_name, related, constrained,
              build_dir, ties=None, workers=0, waits=WAITS, solver=SOLVER):
    """The flip of one point of one check of our Liberty, swept across its written value."""
    from ..kit import open_kit
    from ..liberty.table import LOAD_VARIABLES
    from .bound import first_index

    build_dir = Path(build_dir)
    header, cell, timing, value = table_value(library_path, cell_name, pin, timing_type,
                                              table_name, related, constrained,
                                              build_dir / "cache" / "liberty")
    kind, clock, data = check_kind(cell, pin, timing, table_name)
    kit = open_kit()
    netlist = kit.cell_netlist(cell_name)
    outputs = [name for name, p in cell.pins.items() if p.direction == "output"]
    if len(outputs) != 1 or cell.pins[outputs[0]].function != cell.sequential.variables[0]:
        raise SweepError(f"{cell_name}: the sweep needs one output of the stored value, "
                         f"found {outputs}")
    rising = table_name == "rise_constraint"
    if kind == "clear_pulse":
        constrained = related
    settings = [Setting(cell_name, pin, timing.related_pin, outputs[0], kind, rising, stored,
                        related, constrained, first_index(cell, LOAD_VARIABLES),
                        dict(ties or {}), clock, data)
                for stored in stored_values(kind, rising)]
    scale = header.time_scale
    either_way = kind.startswith("flop")
    below_s = AGREE_S if either_way else stop_of(value * scale) + STEP_S
    low_steps = math.ceil(below_s / STEP_S - 1e-6) + MARGIN_STEPS
    run_root = build_dir / "runs" / f"sweep.{cell_name}.{pin}.{timing_type}.{table_name}"
    flipped, flips, cpu_s = sweep(header, settings, value, kit, netlist, run_root, low_steps,
                                  MARGIN_STEPS, workers, waits, solver)
    where = f"{cell_name}/{pin} {timing_type} {table_name} at {related:g}, {constrained:g}"
    return Agreement(where, related, constrained, value, flipped, flips, scale,
                     "either way" if either_way else "below", cpu_s)


# one point of each table of the CI sample, at related and constrained slew 0.5 ns
POINTS = (
    ("sky130_fd_sc_hd__dfxtp_1", "D", "setup_rising", "fall_constraint", 0.5, 0.5),
    ("sky130_fd_sc_hd__dfxtp_1", "D", "hold_rising", "fall_constraint", 0.5, 0.5),
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "removal_rising", "rise_constraint", 0.5, 0.5),
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B", "min_pulse_width", "fall_constraint", 0.5, 0.5),
    ("sky130_fd_sc_hd__dlxtp_1", "D", "setup_falling", "rise_constraint", 0.5, 0.5),
    ("sky130_fd_sc_hd__dlxtp_1", "D", "hold_falling", "rise_constraint", 0.5, 0.5),
)
