"""Input edges shaped by the library's normalized driver waveform."""

from dataclasses import dataclass, field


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
