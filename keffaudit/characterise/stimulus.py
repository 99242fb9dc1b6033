"""Input edges from the normalized driver waveform, and the schedule of a delay arc."""

from dataclasses import dataclass, field, replace

import numpy as np

from ..arcs import ArcError

# schedule: the first edge, the gap after an edge that moves no measured output, and the
# longer gap between a data edge and the clock or gate edge that captures it. The operating
# point holds at time zero, so the first edge needs no more than a few steps before it.
START_NS = 0.02
GAP_NS = 0.2
SETUP_NS = 0.5
# an output has settled TAIL_SLEWS of its own slews after its delay threshold; the three
# constants come from `python -m keffaudit settling`
TAIL_SLEWS = 3.0
# ngspice 45 can end a transient early, without a message, when the maximum step is 1 ps,
# so the floor stays at 2 ps and every point's end time is checked
MAX_STEP_FLOOR_S = 2e-12
MAX_STEP_CEILING_S = 10e-12
# maximum step as a share of the fastest output slew and of the smallest delay, from
# `python -m keffaudit convergence tables`
MAX_STEP_PER_SLEW = 1 / 30
MAX_STEP_PER_DELAY = 1 / 80


class StimulusError(Exception):
    pass


def edge_times(header, slew):
    """Times (library time unit) and normalized voltages of one edge of a given slew."""
    waveform = header.driver_waveform
    voltages = waveform.indices[waveform.axis(("normalized_voltage",))]
    slew_variable = waveform.variables[waveform.axis(("input_net_transition",))]
    times = []
    for voltage in voltages:
        found = waveform.lookup(**{slew_variable: slew, "normalized_voltage": voltage})
        times.append(found.value)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StimulusError(f"driver waveform at slew {slew} is not increasing in time")
    return [t - times[0] for t in times], list(voltages)


def full_swing(header, slew):
    times, _ = edge_times(header, slew)
    return times[-1]


@dataclass
class Source:
    """A piecewise-linear input: a start level and edges (start time, direction, slew)."""

    start_level: int
    edges: list = field(default_factory=list)

    def add(self, start, rising, slew):
        self.edges.append((start, rising, slew))
        return self

    def points(self, header, vdd):
        """(time in seconds, volts) pairs; edges must not overlap."""
        scale = header.time_scale
        level = self.start_level
        result = [(0.0, level * vdd)]
        for start, rising, slew in sorted(self.edges):
            if rising == bool(level):
                raise StimulusError(f"edge at {start} does not change the level")
            times, voltages = edge_times(header, slew)
            for time, fraction in zip(times, voltages):
                volts = fraction * vdd if rising else (1.0 - fraction) * vdd
                point = ((start + time) * scale, volts)
                if point[0] <= result[-1][0]:
                    raise StimulusError(f"edge at {start} overlaps the one before")
                result.append(point)
            level = int(rising)
        return result

    def pwl(self, header, vdd):
        return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in self.points(header, vdd))


def crossing_offset(header, slew, rising, kind="input"):
    """Time from an edge's start to its crossing of the header's threshold."""
    times, voltages = edge_times(header, slew)
    fraction = header.threshold(kind, "rise" if rising else "fall")
    if not rising:
        fraction = 1.0 - fraction
    return float(np.interp(fraction, voltages, times))


def edge_points(start, rising, slew, header, vdd):
    times, voltages = edge_times(header, slew)
    return [(start + t, (f if rising else 1.0 - f) * vdd) for t, f in zip(times, voltages)]


def pwl_value(points, time):
    """A PWL held constant outside its points."""
    if time <= points[0][0]:
        return points[0][1]
    if time >= points[-1][0]:
        return points[-1][1]
    times = [t for t, _ in points]
    return float(np.interp(time, times, [v for _, v in points]))


def pwl_extreme(first, second, pick):
    """The pointwise max or min of two PWLs, exact at every crossing."""
    times = sorted({t for t, _ in first} | {t for t, _ in second})
    result = []
    previous = None
    for time in times:
        a, b = pwl_value(first, time), pwl_value(second, time)
        if previous is not None:
            last_time, last_a, last_b = previous
            before, after = last_a - last_b, a - b
            if before * after < 0:
                share = before / (before - after)
                cross = last_time + share * (time - last_time)
                result.append((cross, last_a + share * (a - last_a)))
        result.append((time, pick(a, b)))
        previous = (time, a, b)
    return result


class Signal(Source):
    """A piecewise-linear input whose edges may overlap, as in a pulse narrower than its
    edges: each rising edge is combined by max and each falling edge by min, so a runt
    pulse keeps the waveform's shape."""

    def points(self, header, vdd):
        scale = header.time_scale
        level = self.start_level
        points = [(0.0, level * vdd)]
        # a pulse of zero width starts both edges together, so equal starts keep their order
        for start, rising, slew in sorted(self.edges, key=lambda edge: edge[0]):
            if rising == bool(level):
                raise StimulusError(f"edge at {start} does not change the level")
            if start <= 0:
                raise StimulusError(f"edge at {start} starts before time zero")
            edge = [(0.0, (0.0 if rising else vdd))] + edge_points(start, rising, slew, header, vdd)
            points = pwl_extreme(points, edge, max if rising else min)
            level = int(rising)
        merged = []
        for time, volts in points:
            if merged and time - merged[-1][0] <= 1e-9 * max(1.0, abs(time)):
                merged[-1] = (merged[-1][0], volts)
                continue
            merged.append((time, volts))
        return [(time * scale, volts) for time, volts in merged]


# schedule of a delay arc
@dataclass(frozen=True)
class Response:
    """Output delay and slew (library time unit) of each output edge, at the table slew
    (measured) and at the fast slew of the edges that set the state (fast), that size the
    waits, and the smallest output slew and delay expected, that set the time step."""

    measured: dict
    fast: dict
    step_slew: float
    step_delay: float = None

    def scaled(self, factor):
        """Every wait FACTOR times longer, at the same time step."""
        def scale(values):
            return {edge: (delay * factor, slew * factor) for edge, (delay, slew) in values.items()}
        return replace(self, measured=scale(self.measured), fast=scale(self.fast))


@dataclass(frozen=True)
class Settle:
    """An input edge that may move the output, and the start of the edge after it."""

    start: float
    slew: float
    rising: bool
    edges: tuple
    kind: str
    next_start: float


@dataclass
class Schedule:
    related: Source
    data: Source
    rise_from: float
    fall_from: float
    trigger_edges: tuple
    stop: float
    settles: list = field(default_factory=list)
    others: dict = field(default_factory=dict)
    # the output has settled at its first level by ready, and every later edge starts there or after
    ready: float = None
    # (pin, start, rising, output edge) of the edge that sets the state, which moves the output
    # that way or, where the operating point already holds that level, not at all
    state: tuple = None


def settled_at(header, start, slew, rising, delay, output_slew, tail_slews=TAIL_SLEWS):
    """When an output moved by an input edge at START has settled."""
    return start + crossing_offset(header, slew, rising) + delay + tail_slews * output_slew


@dataclass(frozen=True)
class Rule:
    """How long each wait lasts; EXTRA (library time unit) lengthens every wait, for the
    settling study."""

    tail_slews: float = TAIL_SLEWS
    gap: float = GAP_NS
    setup: float = SETUP_NS
    extra: float = 0.0


RULE = Rule()


class Waits:
    """Start times of the edges of one schedule, each after the one before has settled."""

    def __init__(self, header, response, rule=RULE):
        self.header = header
        self.response = response
        self.rule = rule
        self.settles = []

    def after(self, start, slew, rising, edges=(), kind="measured", setup=False):
        """The earliest start of the next edge: past this edge's ramp and the gap (the setup
        gap where the next edge captures this one), and past the settling of every output
        edge in EDGES."""
        gap = self.rule.setup if setup else self.rule.gap
        times = [start + full_swing(self.header, slew) + gap]
        values = getattr(self.response, kind)
        for edge in edges:
            # the state-setting edges may move no output
            if kind == "fast" and edge not in values:
                continue
            delay, output_slew = values[edge]
            times.append(settled_at(self.header, start, slew, rising, delay, output_slew,
                                    self.rule.tail_slews))
        next_start = max(times) + self.rule.extra
        if edges:
            self.settles.append(Settle(start, slew, rising, tuple(edges), kind, next_start))
        return next_start


def state_edge(arc):
    """The output edge that the state-setting cycle drives, if any: a flop or latch stores
    the 0 that D holds, a clear arc's cycle stores a 1, and a clock gate's leaves GCLK low."""
    return {"clear": "rise", "clock_gate": None}.get(arc.kind, "fall")


def schedule(arc, header, slew, response, rule=RULE):
    """Sources (ns) of the related, data and other driven pins; only the measured edges
    have the table's slew, every edge that sets the state has the fastest. Each wait after
    an edge that moves the output follows RESPONSE."""
    fast_slew = arc.slews[0]
    waits = Waits(header, response, rule)
    either = ("rise", "fall")
    a = START_NS
    if arc.kind in ("clock_to_q", "gate_to_q"):
        if arc.timing_type != "rising_edge":
            raise ArcError(f"{arc.name}: {arc.timing_type} is not built yet")
        related = Source(0).add(a, True, fast_slew)
        fall_1 = waits.after(a, fast_slew, True, either, "fast")
        # a flop's D may move as its clock falls, which a latch's D may not
        if arc.kind == "clock_to_q":
            data_rise = fall_1
        else:
            data_rise = waits.after(fall_1, fast_slew, False)
        rise_from = waits.after(data_rise, fast_slew, True, setup=True)
        fall_2 = waits.after(rise_from, slew, True, ("rise",))
        data_fall = fall_2 if arc.kind == "clock_to_q" else waits.after(fall_2, fast_slew, False)
        fall_from = waits.after(data_fall, fast_slew, False, setup=True)
        stop = waits.after(fall_from, slew, True, ("fall",))
        related.add(fall_1, False, fast_slew).add(rise_from, True, slew)
        related.add(fall_2, False, fast_slew).add(fall_from, True, slew)
        data = Source(0).add(data_rise, True, fast_slew).add(data_fall, False, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "rise"), stop,
                        waits.settles, ready=fall_1, state=(arc.related_pin, a, True, state_edge(arc)))
    if arc.kind == "data_to_q":
        if arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: {arc.timing_sense} is not built yet")
        rise_from = waits.after(a, fast_slew, True, either, "fast")
        fall_from = waits.after(rise_from, slew, True, ("rise",))
        stop = waits.after(fall_from, slew, False, ("fall",))
        related = Source(0).add(rise_from, True, slew).add(fall_from, False, slew)
        data = Source(0).add(a, True, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "fall"), stop,
                        waits.settles, ready=rise_from, state=(arc.data_pin, a, True, state_edge(arc)))
    if arc.kind == "clear":
        if arc.edges != ("fall",) or arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: only a clear that drives Q low on a falling pin is built")
        # store a 1 with a clock cycle, then assert the clear
        data = Source(0).add(a, True, fast_slew)
        clock_rise = waits.after(a, fast_slew, True, setup=True)
        clock_fall = waits.after(clock_rise, fast_slew, True, either, "fast")
        fall_from = waits.after(clock_fall, fast_slew, False)
        stop = waits.after(fall_from, slew, False, ("fall",))
        clock = Source(0).add(clock_rise, True, fast_slew).add(clock_fall, False, fast_slew)
        related = Source(1).add(fall_from, False, slew)
        return Schedule(related, data, None, fall_from, (None, "fall"), stop, waits.settles,
                        {arc.clock_pin: clock}, ready=clock_fall,
                        state=(arc.clock_pin, clock_rise, True, state_edge(arc)))
    if arc.kind == "clock_gate":
        if arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: {arc.timing_sense} is not built yet")
        # the enable is captured high while the clock is low, which leaves the output low
        data = Source(0).add(a, True, fast_slew)
        rise_from = waits.after(a, fast_slew, True, setup=True)
        fall_from = waits.after(rise_from, slew, True, ("rise",))
        stop = waits.after(fall_from, slew, False, ("fall",))
        related = Source(0).add(rise_from, True, slew).add(fall_from, False, slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "fall"), stop,
                        waits.settles, ready=rise_from)
    raise ArcError(f"{arc.name}: kind {arc.kind} has no schedule")


def either_edge(values, factor=1.0):
    """Both output edges at the larger delay and the larger slew of VALUES."""
    delay = factor * max(delay for delay, _ in values.values())
    slew = factor * max(slew for _, slew in values.values())
    return {"rise": (delay, slew), "fall": (delay, slew)}


def unsettled(header, plan, measured, fast, tail_slews=TAIL_SLEWS):
    """The first wait of PLAN that ends before the output settled, judged on the measured
    delay and slew of each output edge ({edge: (delay, slew)} at the table slew, and at the fast
    slew where the state-setting edges moved the output), as (edge, settled time, next start),
    or None. The last wait only sets the stop time."""
    values = {"measured": measured, "fast": fast}
    for settle in plan.settles[:-1]:
        for edge in settle.edges:
            if settle.kind == "fast" and edge not in fast:
                continue
            delay, output_slew = values[settle.kind][edge]
            done = settled_at(header, settle.start, settle.slew, settle.rising, delay, output_slew,
                              tail_slews)
            if settle.next_start < done:
                return edge, done, settle.next_start
    return None


def supplies(cell, header):
    lines = []
    for name, pg in sorted(cell.pg_pins.items()):
        volts = header.voltage_map.get(pg["voltage_name"])
        if volts is None:
            raise StimulusError(f"{cell.name}: pg_pin {name} voltage {pg['voltage_name']} not in voltage_map")
        lines.append(f"v{name.lower()} {name} 0 {volts:g}")
    return "\n".join(lines)


def max_step(response, time_scale, scale=1.0):
    """Maximum time step (seconds) from the fastest expected output slew and the smallest
    delay; SCALE halves it for the convergence run."""
    step = MAX_STEP_PER_SLEW * response.step_slew * time_scale
    if response.step_delay is not None:
        step = min(step, MAX_STEP_PER_DELAY * response.step_delay * time_scale)
    return scale * min(MAX_STEP_CEILING_S, max(MAX_STEP_FLOOR_S, step))


def driven_pins(arc):
    return [pin for pin in (arc.related_pin, arc.data_pin, arc.clock_pin) if pin]


def last_edge(edges, plan):
    """The measured output edge that starts last, and its start."""
    starts = {edge: plan.rise_from if edge == "rise" else plan.fall_from for edge in edges}
    edge = max(edges, key=lambda name: starts[name])
    return edge, starts[edge]


def far_threshold(header, edge):
    """Volts of the slew threshold that an output edge crosses last."""
    kind = "slew_upper" if edge == "rise" else "slew_lower"
    return f"{header.threshold(kind, edge) * header.vdd:.6g}"


def stop_line(header, plan, edges, nodes):
    """Stops the transient at the first timepoint past the far slew threshold of the last
    measured edge at every node. The time condition sits on that edge's own PWL corner, so
    it adds no breakpoint of its own."""
    edge, start = last_edge(edges, plan)
    relation = ">" if edge == "rise" else "<"
    conditions = " ".join(f"when v({node}) {relation} {far_threshold(header, edge)}" for node in nodes)
    return f"stop when time > {start * header.time_scale:.6e} {conditions}"


def last_crossing_line(header, plan, edges, node, name):
    """The time of the last measured crossing, which the end-time check compares."""
    edge, start = last_edge(edges, plan)
    return (f"meas tran {name} when v({node})={far_threshold(header, edge)} "
            f"td={start * header.time_scale:.6e} {edge}=1")
