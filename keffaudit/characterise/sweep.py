"""A second method for one constraint point: the data edge swept in fixed steps across the
written value, each step its own ngspice batch run judged by its own .measure lines."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import spice
from ..kit import device_models, subcircuit_ports
from .jobs import worker_count

STEP_S = 1e-12
# steps either side of the written value
SPAN = 5
# the two methods agree within this
AGREE_S = 2e-12
MAX_STEP_S = 5e-12
PUSH_OUT = 0.10
# the pass end of the reference run, data this far on the passing side of the clock
REFERENCE_NS = 1.0
# timeline, in ns
PRIOR_NS = 0.2
PRIOR_HIGH_NS = 0.8
OLD_DATA_NS = 1.5
LEAD_NS = 1.0
TAIL_NS = 1.5
MEASURE = re.compile(r"^([a-z_]+)\s+=\s+(\S+)")


class SweepError(Exception):
    pass


@dataclass
class Setting:
    """One flop data check at one point, with the value stored before its clock edge."""

    cell: str
    pin: str
    clock: str
    output: str
    kind: str
    rising: bool
    stored: int
    related_slew: float
    constrained_slew: float
    load: float
    ties: dict

    @property
    def old_data(self):
        return 0 if self.rising else 1

    @property
    def expected(self):
        """Q after the measured clock edge when the check passes."""
        return 1 - self.old_data if self.kind == "setup" else self.old_data


def shape(header, slew):
    """Times (ns, from the edge's start) and rising fractions of the library's normalized
    driver waveform at SLEW."""
    table = header.driver_waveform
    voltage = table.variables[table.axis(("normalized_voltage",))]
    slew_name = table.variables[table.axis(("input_net_transition",))]
    fractions = [float(v) for v in table.indices[table.axis(("normalized_voltage",))]]
    times = [table.lookup(**{slew_name: slew, voltage: fraction}).value for fraction in fractions]
    return [time - times[0] for time in times], fractions


def ramp(header, slew):
    """Start to end of an edge of the given Liberty slew (ns)."""
    return shape(header, slew)[0][-1]


def edge_times(header, setting, offset):
    """Clock 50% time and the data edge's 50% time (ns) at OFFSET (ns)."""
    clock_ramp = ramp(header, setting.related_slew)
    data_ramp = ramp(header, setting.constrained_slew)
    clock_at = OLD_DATA_NS + LEAD_NS + abs(offset) + data_ramp + clock_ramp
    data_at = clock_at - offset if setting.kind == "setup" else clock_at + offset
    return clock_at, data_at, clock_ramp, data_ramp


def pwl(points, vdd, scale):
    return " ".join(f"{time * scale:.6e} {level * vdd:.6g}" for time, level in points)


def edge(points, header, at, slew, level):
    """Append a driver-waveform edge to LEVEL whose input-threshold crossing is at AT."""
    times, fractions = shape(header, slew)
    if level == 0:
        fractions = [1 - fraction for fraction in fractions]
    threshold = header.threshold("input", "rise" if level else "fall")
    pairs = list(zip(fractions, times)) if level else list(zip(reversed(fractions), reversed(times)))
    crossing = None
    for (low_level, low_time), (high_level, high_time) in zip(pairs, pairs[1:]):
        if low_level <= threshold <= high_level:
            share = (threshold - low_level) / (high_level - low_level)
            crossing = low_time + share * (high_time - low_time)
            break
    if crossing is None:
        raise SweepError(f"the driver waveform at slew {slew} never crosses {threshold}")
    points += [(at - crossing + time, fraction) for time, fraction in zip(times, fractions)]


def deck_text(header, setting, offset, kit, netlist, measures, push_s=0.0):
    scale = header.time_scale
    vdd = header.vdd
    clock_at, data_at, clock_ramp, data_ramp = edge_times(header, setting, offset)

    clock = [(0.0, 0)]
    edge(clock, header, PRIOR_NS, 0.01, 1)
    edge(clock, header, PRIOR_NS + PRIOR_HIGH_NS, 0.01, 0)
    edge(clock, header, clock_at, setting.related_slew, 1)

    data = [(0.0, setting.stored)]
    if setting.old_data != setting.stored:
        edge(data, header, OLD_DATA_NS, 0.01, setting.old_data)
    edge(data, header, data_at, setting.constrained_slew, 1 - setting.old_data)

    stop = max(clock_at, data_at + data_ramp) + TAIL_NS
    ties = "\n".join(f"vtie_{pin.lower()} {pin} 0 {level * vdd:g}"
                     for pin, level in sorted(setting.ties.items()))
    supplies = "\n".join(f"v{name.lower()} {name} 0 {volts:g}" for name, volts in
                         sorted(kit_supplies(header, setting, netlist).items()))
    values = {
        "cell": setting.cell,
        "title": f"{setting.pin} {setting.kind} of a {'rising' if setting.rising else 'falling'} "
                 f"edge, stored {setting.stored}, data {offset * 1e3:.1f} ps from the clock",
        "models": device_models(kit.models, kit.model_section, [netlist]),
        "temperature": f"{header.temperature:g}", "supplies": supplies,
        "clock": setting.clock, "clock_pwl": pwl(clock, vdd, scale),
        "pin": setting.pin, "data_pwl": pwl(data, vdd, scale), "ties": ties,
        "ports": " ".join(subcircuit_ports(netlist)), "output": setting.output,
        "load": f"{setting.load * header.capacitance_scale:.6e}",
        "measures": "\n".join(line.format(clock_s=clock_at * scale, stop_s=stop * scale,
                                          window_s=(clock_at - clock_ramp / 2) * scale,
                                          output=setting.output.lower(),
                                          clock=setting.clock.lower(),
                                          half=vdd / 2, push_s=push_s) for line in measures),
        "step": f"{MAX_STEP_S:.3e}", "stop": f"{stop * scale:.6e}",
    }
    return spice.render(spice.template("constraint_sweep.sp"), values)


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


def run_deck(text, netlist, run_dir, names, timeout=600):
    """The .measure values that one batch run prints; every name once, none failed."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "cell.sp").write_text(netlist)
    (run_dir / "sweep.sp").write_text(text)
    log_path = run_dir / "sweep.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    code, _, timed_out = spice.run_child(["ngspice", "-b", "sweep.sp"], run_dir, environment,
                                         log_path, timeout)
    if timed_out or code != 0:
        raise SweepError(f"{run_dir}: ngspice {'timed out' if timed_out else f'exited {code}'}")
    log = log_path.read_text(errors="replace")
    spice.check_log(log)
    return measured(log, names, run_dir)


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
JUDGED = ["q_push", "q_after_min", "q_after_max", "q_min", "q_max", "q_end"]


def reference_delay(header, setting, kit, netlist, run_dir):
    """Clock-to-output delay (s) with the data edge far on the passing side."""
    direction = "rise" if setting.expected else "fall"
    lines = [".measure tran q_delay trig v({clock}) val={half} rise=2 "
             f"targ v({{output}}) val={{half}} {direction}=1"]
    text = deck_text(header, setting, REFERENCE_NS, kit, netlist, lines)
    return run_deck(text, netlist, run_dir, REFERENCE)["q_delay"]


def judge_step(header, setting, kit, netlist, run_dir, offset, delay_s):
    """True when the check passes with the data edge OFFSET (ns) from the clock."""
    vdd = header.vdd
    lower = header.threshold("slew_lower", "rise") * vdd
    upper = header.threshold("slew_upper", "rise") * vdd
    push = (1 + PUSH_OUT) * delay_s if delay_s is not None else 0.0
    lines = [
        ".measure tran q_min min v({output}) from={window_s:.6e} to={stop_s:.6e}",
        ".measure tran q_max max v({output}) from={window_s:.6e} to={stop_s:.6e}",
        ".measure tran q_end find v({output}) at={stop_s:.6e}",
        ".measure tran q_push find v({output}) at={push_s:.6e}",
        ".measure tran q_after_min min v({output}) from={push_s:.6e} to={stop_s:.6e}",
        ".measure tran q_after_max max v({output}) from={push_s:.6e} to={stop_s:.6e}",
    ]
    clock_at, _, _, _ = edge_times(header, setting, offset)
    text = deck_text(header, setting, offset, kit, netlist, lines,
                     push_s=clock_at * header.time_scale + push)
    found = run_deck(text, netlist, run_dir, JUDGED)
    before = setting.stored
    if before == setting.expected:
        # the stored value must hold over the whole window
        return found["q_max"] < lower if before == 0 else found["q_min"] > upper
    if setting.expected == 1:
        return found["q_push"] > vdd / 2 and found["q_after_min"] > vdd / 2 and found["q_end"] > upper
    return found["q_push"] < vdd / 2 and found["q_after_max"] < vdd / 2 and found["q_end"] < lower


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


def compare(found_s, written_s, where, agree_s=AGREE_S):
    """The flip (s) against the written value (s), within AGREE_S."""
    difference = found_s - written_s
    if abs(difference) > agree_s:
        raise SweepError(f"{where}: the sweep flips at {found_s * 1e12:.2f} ps, the table says "
                         f"{written_s * 1e12:.2f} ps ({difference * 1e12:+.2f} ps)")
    return difference


def sweep(header, settings, written, kit, netlist, run_root, span=SPAN, workers=0):
    """The latest flip (library time units) over the side states, each swept in STEP_S
    steps across the written value; one ngspice run per step, WORKERS at a time."""
    step = STEP_S / header.time_scale
    offsets = [written + k * step for k in range(-span, span + 1)]
    flips = {}
    with ThreadPoolExecutor(max_workers=workers or worker_count()) as pool:
        for setting in settings:
            label = f"stored{setting.stored}"
            state_dir = Path(run_root) / label
            delay_s = None
            if setting.stored != setting.expected:
                delay_s = reference_delay(header, setting, kit, netlist, state_dir / "reference")
            passed = list(pool.map(
                lambda pair: judge_step(header, setting, kit, netlist,
                                        state_dir / f"step{pair[0]}", pair[1], delay_s),
                enumerate(offsets)))
            flips[label] = flip(offsets, passed, f"{setting.cell}/{setting.pin} {setting.kind} {label}")
    latest = [value for value in flips.values() if value is not None]
    if not latest:
        raise SweepError(f"{settings[0].cell}/{settings[0].pin}: every state passes the whole "
                         "sweep, the flip lies below it")
    return max(latest), flips


@dataclass
class Agreement:
    check: str
    related_slew: float
    constrained_slew: float
    written: float
    flip: float
    flips: dict
    difference_ps: float
    time_scale: float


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
    return header, cell, timing, float(table.lookup(**values).value)


def run_point(library_path, cell_name, pin, timing_type, table_name, related, constrained,
              build_dir, ties=None, written=None):
    """Sweep one point of one flop data check of our Liberty; WRITTEN replaces the table's
    value in the comparison, for the tests that plant a wrong one."""
    from ..kit import open_kit
    from ..liberty.table import LOAD_VARIABLES
    from .bound import first_index

    kind = timing_type.split("_")[0]
    if kind not in ("setup", "hold") or not timing_type.endswith("_rising"):
        raise SweepError(f"{timing_type}: the sweep covers a flop's setup_rising and hold_rising")
    build_dir = Path(build_dir)
    header, cell, timing, value = table_value(library_path, cell_name, pin, timing_type,
                                              table_name, related, constrained,
                                              build_dir / "cache" / "liberty")
    kit = open_kit()
    netlist = kit.cell_netlist(cell_name)
    outputs = [name for name, p in cell.pins.items() if p.direction == "output"]
    if len(outputs) != 1:
        raise SweepError(f"{cell_name}: outputs {outputs}")
    settings = [Setting(cell_name, pin, timing.related_pin, outputs[0], kind,
                        table_name == "rise_constraint", stored, related, constrained,
                        first_index(cell, LOAD_VARIABLES), dict(ties or {}))
                for stored in (0, 1)]
    run_root = build_dir / "runs" / f"sweep.{cell_name}.{pin}.{timing_type}.{table_name}"
    flipped, flips = sweep(header, settings, value, kit, netlist, run_root)
    compared = value if written is None else written
    where = f"{cell_name}/{pin} {timing_type} {table_name} at {related:g}, {constrained:g}"
    difference = compare(flipped * header.time_scale, compared * header.time_scale, where)
    return Agreement(where, related, constrained, compared, flipped, flips, difference * 1e12,
                     header.time_scale)
