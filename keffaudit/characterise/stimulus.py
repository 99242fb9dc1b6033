"""Input edges shaped by the library's normalized driver waveform."""

from dataclasses import dataclass, field

import numpy as np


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
