"""Our SDF of one path design: the driving arc's IOPATH and an INTERCONNECT to each load."""

import re

from .opensta import StaError

EDGES = ("rise", "fall")
CONDITIONS = {"rising_edge": "posedge", "falling_edge": "negedge"}


def port_spec(arc):
    """The IOPATH's input port, with its edge where the arc is clocked."""
    if arc.timing_type in CONDITIONS:
        return f"({CONDITIONS[arc.timing_type]} {arc.related_pin})"
    if arc.timing_type != "combinational":
        raise StaError(f"{arc.name}: no SDF IOPATH for timing_type {arc.timing_type}")
    return arc.related_pin


def timescale(time_unit):
    match = re.fullmatch(r"\s*(1|10|100)(\.0*)?\s*(s|ms|us|ns|ps|fs)\s*", str(time_unit))
    if not match:
        raise StaError(f"time unit {time_unit!r} is not an SDF timescale")
    return f"{match.group(1)}{match.group(3)}"


def value(number):
    if not number == number or number < 0:
        raise StaError(f"SDF delay {number!r} is not a number at least 0")
    return f"({number:.9g}:{number:.9g}:{number:.9g})"


def pair(delays, where):
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise StaError(f"{where}: no {' '.join(missing)} delay")
    return " ".join(value(delays[edge]) for edge in EDGES)


def write_sdf(top, instance, arc, iopath, interconnects, time_unit):
    """SDF 3.0 text. IOPATH holds the output's rise and fall delays, INTERCONNECT the wire
    delays per load pin (instance/pin); values in TIME_UNIT."""
    driver = f"{instance}/{arc.pin}"
    lines = ["(DELAYFILE",
             '  (SDFVERSION "3.0")',
             f'  (DESIGN "{top}")',
             '  (VENDOR "keffaudit")',
             '  (PROGRAM "python -m keffaudit paths")',
             '  (VERSION "0.1.0")',
             "  (DIVIDER /)",
             f"  (TIMESCALE {timescale(time_unit)})"]
    if not interconnects:
        raise StaError(f"{top}: no load to write an INTERCONNECT to")
    lines += [f'  (CELL (CELLTYPE "{top}") (INSTANCE)',
              "    (DELAY (ABSOLUTE"]
    for load, delays in interconnects.items():
        lines.append(f"      (INTERCONNECT {driver} {load} {pair(delays, f'{top} {load}')})")
    lines += ["    ))", "  )",
              f'  (CELL (CELLTYPE "{arc.cell}") (INSTANCE {instance})',
              "    (DELAY (ABSOLUTE",
              f"      (IOPATH {port_spec(arc)} {arc.pin} {pair(iopath, f'{top} {arc.name}')})",
              "    ))", "  )", ")"]
    return "\n".join(lines) + "\n"
