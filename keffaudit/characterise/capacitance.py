"""Input pin capacitance by charge over swing, for each edge."""

from dataclasses import dataclass

from .. import spice
from ..arcs import input_pins
from ..kit import device_models, subcircuit_ports
from .stimulus import Source, full_swing, supplies

START_NS = 0.1
SETTLE_NS = 2.0
MAX_STEP_S = 2e-12


class CapacitanceError(Exception):
    pass


@dataclass
class PinCapacitance:
    pin: str
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


def pin_schedule(slew, header):
    """Rise, fall, then the measured rise and fall; other inputs stay low."""
    hold = full_swing(header, slew) + SETTLE_NS
    source = Source(0)
    for k, rising in enumerate((True, False, True, False)):
        source.add(START_NS + k * hold, rising, slew)
    edges = {"rise": (START_NS + 2 * hold, START_NS + 3 * hold),
             "fall": (START_NS + 3 * hold, START_NS + 4 * hold)}
    return source, edges, START_NS + 4 * hold


def capacitance_deck(cell, header, kit, slew, seed=1, netlist=None):
    netlist = netlist or kit.cell_netlist(cell.name)
    ports = subcircuit_ports(netlist)
    pins = input_pins(cell)
    if not pins:
        raise CapacitanceError(f"{cell.name} has no input pin")
    outputs = [name for name, pin in cell.pins.items() if pin.direction == "output"]
    scale = header.time_scale
    quiet = Source(0).pwl(header, header.vdd)
    source, edges, stop = pin_schedule(slew, header)
    points = []
    for pin in pins:
        alters = "\n".join(
            f"alter @vin_{other.lower()}[pwl] = [ "
            f"{source.pwl(header, header.vdd) if other == pin else quiet} ]" for other in pins)
        points.append({
            "tag": pin.lower(), "alters": alters, "source": f"vin_{pin.lower()}",
            "max_step": f"{MAX_STEP_S:.3e}", "stop": f"{stop * scale:.6e}",
            "rise_from": f"{edges['rise'][0] * scale:.6e}", "rise_to": f"{edges['rise'][1] * scale:.6e}",
            "fall_from": f"{edges['fall'][0] * scale:.6e}", "fall_to": f"{edges['fall'][1] * scale:.6e}",
        })
    values = {
        "cell": cell.name, "models": device_models(kit.models, kit.model_section, [netlist]),
        "temperature": f"{header.temperature:g}", "seed": seed, "supplies": supplies(cell, header),
        "input_sources": "\n".join(f"vin_{pin.lower()} {pin} 0 pwl({source.pwl(header, header.vdd)})"
                                   for pin in pins),
        "output_loads": "\n".join(f"cout_{pin.lower()} {pin} 0 1f" for pin in outputs),
        "ports": " ".join(ports),
    }
    rendered = spice.render(spice.template("pin_capacitance.sp"), values, points)
    expected = [f"{pin.lower()}_{m}" for pin in pins for m in ("charge_rise", "charge_fall", "end_time")]
    deck = spice.Deck(f"{cell.name}.pin_capacitance", rendered, {"cell.sp": netlist}, expected,
                      str(kit.models), kit.model_section)
    return deck, pins, stop * scale


def collect(results, cell_name, pins, header, stop):
    """Farads to library units; the source current is negative while it charges the pin."""
    found = {}
    for pin in pins:
        tag = pin.lower()
        if results[f"{tag}_end_time"] < stop * (1 - 1e-4):
            raise CapacitanceError(f"{cell_name} pin {pin}: transient ended early")
        rise = -results[f"{tag}_charge_rise"] / header.vdd / header.capacitance_scale
        fall = results[f"{tag}_charge_fall"] / header.vdd / header.capacitance_scale
        if not (rise > 0 and fall > 0):
            raise CapacitanceError(f"{cell_name} pin {pin}: charge has the wrong sign "
                                   f"(rise {rise}, fall {fall})")
        found[pin] = PinCapacitance(pin, rise, fall)
    return found
