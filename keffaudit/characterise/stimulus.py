"""Input edges from the normalized driver waveform, and the schedule of a delay arc."""

from dataclasses import dataclass, field

import numpy as np

from ..arcs import ArcError

# schedule: the first edge, settling after an edge, and per farad of load
START_NS = 0.1
MARGIN_NS = 1.0
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
# ngspice 45 can end a transient early, without a message, when the maximum step is 1 ps,
# so the floor stays at 2 ps and every point's end time is checked
MAX_STEP_FLOOR_S = 2e-12
MAX_STEP_CEILING_S = 20e-12
MAX_STEP_PER_PF = 60e-12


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
@dataclass
class Schedule:
    related: Source
    data: Source
    rise_from: float
    fall_from: float
    trigger_edges: tuple
    stop: float
    window: float
    others: dict = field(default_factory=dict)
    # the output has settled at its first level by ready, and every later edge starts there or after
    ready: float = None


def settle(load):
    return SETTLE_NS + SETTLE_NS_PER_PF * load


def schedule(arc, header, slew, load):
    """Sources (ns) of the related, data and other driven pins; only the measured edges
    have the table's slew, every edge that sets the state has the fastest."""
    measured = full_swing(header, slew)
    fast_slew = arc.slews[0]
    fast = full_swing(header, fast_slew)
    window = measured + settle(load)
    a = START_NS
    if arc.kind in ("clock_to_q", "gate_to_q"):
        if arc.timing_type != "rising_edge":
            raise ArcError(f"{arc.name}: {arc.timing_type} is not built yet")
        related = Source(0).add(a, True, fast_slew)
        fall_1 = a + fast + settle(load)
        data_rise = fall_1 + fast + MARGIN_NS
        rise_from = data_rise + fast + MARGIN_NS
        fall_2 = rise_from + window
        data_fall = fall_2 + fast + MARGIN_NS
        fall_from = data_fall + fast + MARGIN_NS
        related.add(fall_1, False, fast_slew).add(rise_from, True, slew)
        related.add(fall_2, False, fast_slew).add(fall_from, True, slew)
        data = Source(0).add(data_rise, True, fast_slew).add(data_fall, False, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "rise"),
                        fall_from + window, window, ready=fall_1)
    if arc.kind == "data_to_q":
        if arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: {arc.timing_sense} is not built yet")
        rise_from = a + fast + settle(load)
        fall_from = rise_from + window
        related = Source(0).add(rise_from, True, slew).add(fall_from, False, slew)
        data = Source(0).add(a, True, fast_slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "fall"),
                        fall_from + window, window, ready=rise_from)
    if arc.kind == "clear":
        if arc.edges != ("fall",) or arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: only a clear that drives Q low on a falling pin is built")
        # store a 1 with a clock cycle, then assert the clear
        data = Source(0).add(a, True, fast_slew)
        clock_rise = a + fast + MARGIN_NS
        clock_fall = clock_rise + fast + settle(load)
        clock = Source(0).add(clock_rise, True, fast_slew).add(clock_fall, False, fast_slew)
        fall_from = clock_fall + fast + MARGIN_NS
        related = Source(1).add(fall_from, False, slew)
        return Schedule(related, data, None, fall_from, (None, "fall"), fall_from + window, window,
                        {arc.clock_pin: clock}, ready=clock_fall)
    if arc.kind == "clock_gate":
        if arc.timing_sense != "positive_unate":
            raise ArcError(f"{arc.name}: {arc.timing_sense} is not built yet")
        # the enable is captured high while the clock is low
        data = Source(0).add(a, True, fast_slew)
        rise_from = a + fast + settle(load)
        fall_from = rise_from + window
        related = Source(0).add(rise_from, True, slew).add(fall_from, False, slew)
        return Schedule(related, data, rise_from, fall_from, ("rise", "fall"),
                        fall_from + window, window, ready=rise_from)
    raise ArcError(f"{arc.name}: kind {arc.kind} has no schedule")


def supplies(cell, header):
    lines = []
    for name, pg in sorted(cell.pg_pins.items()):
        volts = header.voltage_map.get(pg["voltage_name"])
        if volts is None:
            raise StimulusError(f"{cell.name}: pg_pin {name} voltage {pg['voltage_name']} not in voltage_map")
        lines.append(f"v{name.lower()} {name} 0 {volts:g}")
    return "\n".join(lines)


def max_step(load):
    return min(MAX_STEP_CEILING_S, max(MAX_STEP_FLOOR_S, MAX_STEP_PER_PF * load))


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
