"""Our driver model: a Thevenin ramp behind a resistance fitted to an arc's NLDM tables, its
waveform on the pi in closed form, and the arrival at each load through the RC tree.

Times are in the library's time unit, capacitances in its capacitance unit and resistances
in their quotient, so that R times C is a time. A waveform is written as the share of the
swing that the edge has covered, 0 before and 1 after, for a rise and a fall alike.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

from .ceff import edge_tables, lookup, scale_pi
from .reduce.moments import node_capacitances, reduce_net, tree

EDGES = ("rise", "fall")
# steps allowed to each bracketed unknown
STEPS = 100
# relative width at which a bracket is solved: the inner unknowns finest, so that the outer
# ones see a smooth function
TOLERANCE = 1e-10
RESISTANCE_TOLERANCE = 1e-9
CEFF_TOLERANCE = 1e-7
# least spread of the two fitting loads, as a share of the effective load
SPAN = 0.05
# the specification's reproduction of the table into C1 + C2
TOTAL_FIT_BOUND = 0.02


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class Shares:
    """Delay and slew thresholds as shares of the edge's swing, and the slew derate."""

    delay: float
    lower: float
    upper: float
    derate: float

    @property
    def step_slew(self):
        """Slew of a step through R into C, in units of R times C."""
        return math.log((1.0 - self.lower) / (1.0 - self.upper))


def shares(header, edge):
    if edge not in EDGES:
        raise DriverError(f"edge {edge!r} is neither rise nor fall")
    delay = header.threshold("output", edge)
    lower = header.threshold("slew_lower", edge)
    upper = header.threshold("slew_upper", edge)
    if edge == "fall":
        delay, lower, upper = 1.0 - delay, 1.0 - upper, 1.0 - lower
    if not 0.0 < lower < upper < 1.0 or not 0.0 < delay < 1.0:
        raise DriverError(f"{edge} thresholds {lower}, {delay}, {upper} are not shares inside 0 to 1")
    if not header.slew_derate > 0:
        raise DriverError(f"slew derate {header.slew_derate} is not above 0")
    return Shares(delay, lower, upper, header.slew_derate)


# bracketed roots

class Steps:
    """The count of steps allowed to each unknown, and the most that one of them took."""

    def __init__(self, count=STEPS):
        self.count = count
        self.most = 0


def bracketed(function, low, high, where, steps, tolerance=TOLERANCE):
    """Root of FUNCTION inside [LOW, HIGH] by Brent's method. No sign change, or no
    convergence to TOLERANCE of the root within the count of STEPS, raises an error naming
    WHERE."""
    f_low, f_high = function(low), function(high)
    if f_low == 0.0:
        return low
    if f_high == 0.0:
        return high
    if (f_low > 0.0) == (f_high > 0.0):
        raise DriverError(f"{where}: no root between {low:.9g} and {high:.9g} "
                          f"(values {f_low:.6g} and {f_high:.6g})")
    try:
        root, result = brentq(function, low, high, xtol=1e-300, rtol=tolerance,
                              maxiter=steps.count, full_output=True, disp=False)
    except (RuntimeError, ValueError) as error:
        raise DriverError(f"{where}: {error}") from None
    if not result.converged:
        raise DriverError(f"{where}: not solved to {tolerance:g} in {steps.count} steps "
                          f"(bracket {low:.9g} to {high:.9g})")
    steps.most = max(steps.most, result.iterations)
    return root


# a saturated ramp through R into C

def ramp_rc_time(share, duration, tau):
    """Time after the ramp starts at which a ramp of DURATION through a time constant TAU
    reaches SHARE of the swing."""
    if not 0.0 < share < 1.0 or duration < 0.0 or tau < 0.0:
        raise DriverError(f"share {share}, duration {duration} and tau {tau} are out of range")
    if tau == 0.0:
        return share * duration
    if duration == 0.0:
        return -tau * math.log1p(-share)
    ratio = duration / tau
    # share reached as the ramp ends
    at_end = 1.0 - (-math.expm1(-ratio)) / ratio
    if share <= at_end:
        # u - 1 + exp(-u) = a on the ramp, solved by the principal Lambert W branch
        a = share * ratio
        if a < 1e-6:
            u = math.sqrt(2.0 * a)
        else:
            u = a + 1.0 + lambertw(-math.exp(-(a + 1.0))).real
        for _ in range(2):
            slope = -math.expm1(-u)
            if slope <= 0.0:
                break
            u -= (u - 1.0 + math.exp(-u) - a) / slope
        return u * tau
    # after the ramp: 1 - (tau / duration) (exp(ratio) - 1) exp(-t / tau) = share
    log_growth = ratio + math.log(-math.expm1(-ratio))
    return tau * (math.log(tau / duration) + log_growth - math.log1p(-share))


def lumped_response(duration, tau, levels):
    """Delay from the ramp's start and slew (threshold to threshold) into a lumped load."""
    return ramp_rc_time(levels.delay, duration, tau), lumped_slew(duration, tau, levels)


def lumped_slew(duration, tau, levels):
    return ramp_rc_time(levels.upper, duration, tau) - ramp_rc_time(levels.lower, duration, tau)


# the source

@dataclass
class Source:
    """A ramp from START lasting DURATION behind RESISTANCE. FLAGGED where the table's slew
    at the effective load lies below the step slew of the resistance that the slews ask for,
    so the resistance was lowered to that bound."""

    start: float
    duration: float
    resistance: float
    flagged: bool
    loads: tuple


def duration_for(resistance, load, slew, levels, where, steps):
    """Ramp duration whose slew through RESISTANCE into LOAD is SLEW (threshold to threshold);
    zero where the step slew already reaches it."""
    tau = resistance * load
    span = levels.upper - levels.lower
    if tau == 0.0:
        return slew / span
    if slew <= levels.step_slew * tau:
        return 0.0
    # the output never rises faster than the ramp, so the duration lies below slew / span
    high = slew / span * (1.0 + 1e-9)
    # a ramp that ends before the lower threshold gives the step's slew, so the bracket
    # starts where it ends there
    low = min(tau * flat_ratio(levels.lower, steps), high)

    def residual(duration):
        return lumped_slew(duration, tau, levels) - slew

    # the step's slew meets SLEW to rounding
    if residual(low) >= 0.0:
        return 0.0
    return bracketed(residual, low, high, f"{where}: ramp duration", steps)


def flat_ratio(share, steps):
    """Duration over tau at which the output stands at SHARE as the ramp ends."""
    def at_end(ratio):
        return 1.0 - (-math.expm1(-ratio)) / ratio - share if ratio > 0.0 else -share

    # at_end is at least 1 - 1 / ratio
    return bracketed(at_end, 0.0, 1.0 / (1.0 - share), f"ramp end at share {share:g}", steps)


def fit_source(delay_table, slew_table, input_slew, ceff, total, levels, where, steps):
    """The source that gives the table's delay and slew into CEFF and its slew into the
    second load, C1 + C2 or SPAN above CEFF where the two lie closer."""
    second = max(total, ceff * (1.0 + SPAN))
    delay_first = lookup(delay_table, input_slew, ceff).value
    slew_first = lookup(slew_table, input_slew, ceff).value * levels.derate
    slew_second = lookup(slew_table, input_slew, second).value * levels.derate
    where = f"{where} (fit at {ceff:.6g} and {second:.6g})"
    if not (slew_first > 0.0 and slew_second > 0.0 and delay_first > 0.0):
        raise DriverError(f"{where}: table delay {delay_first:.6g} or slews {slew_first:.6g}, "
                          f"{slew_second:.6g} not above 0")
    if not slew_second > slew_first:
        raise DriverError(f"{where}: the table slew does not grow from {slew_first:.6g} to "
                          f"{slew_second:.6g}, so no resistance fits")

    def duration(resistance):
        return duration_for(resistance, ceff, slew_first, levels, where, steps)

    def residual(resistance):
        return lumped_slew(duration(resistance), resistance * second, levels) - slew_second

    # above this resistance no ramp gives the slew at Ceff
    bound = slew_first / (levels.step_slew * ceff)
    flagged = residual(bound) < 0.0
    resistance = bound if flagged else bracketed(
        residual, 0.0, bound, f"{where}: source resistance", steps, RESISTANCE_TOLERANCE)
    length = duration(resistance)
    start = delay_first - ramp_rc_time(levels.delay, length, resistance * ceff)
    return Source(start, length, resistance, flagged, (ceff, second))


# the source on the pi

class PiResponse:
    """Closed-form waveform of a SOURCE driving the pi (C2 at the driver, RPI, C1 behind it)
    at the driver pin and at C1."""

    def __init__(self, source, c2, rpi, c1):
        self.source = source
        self.pi = (c2, rpi, c1)
        r = source.resistance
        zero = rpi * c1
        total = r * (c1 + c2) + zero
        product = r * c2 * rpi * c1
        root = math.sqrt(max(total * total - 4.0 * product, 0.0))
        # time constants of the two poles, the second from their product for its digits
        self.slow = (total + root) / 2.0
        self.fast = product / self.slow if self.slow > 0.0 else 0.0
        self.driver = self.residues(zero)
        self.far = self.residues(0.0)
        terms, jumps = self.derivative_terms()
        self.terms = tuple(np.array([term[index] for term in terms], dtype=float)
                           for index in range(3)) + (jumps,)

    def residues(self, zero):
        """Weights of the two exponentials in the step response (1 + s zero) / poles."""
        slow, fast = self.slow, self.fast
        if slow == 0.0:
            return 0.0, 0.0
        if fast == 0.0:
            return (slow - zero) / slow, 0.0
        return (slow - zero) / (slow - fast), (fast - zero) / (fast - slow)

    def step(self, time, weights):
        if time < 0.0:
            return 0.0
        value = 1.0
        for weight, constant in zip(weights, (self.slow, self.fast)):
            if constant > 0.0:
                value -= weight * math.exp(-time / constant)
        return value

    def ramp(self, time, weights):
        """Response to a unit-slope ramp from time 0."""
        if time <= 0.0:
            return 0.0
        value = time
        for weight, constant in zip(weights, (self.slow, self.fast)):
            if constant > 0.0:
                value -= weight * constant * -math.expm1(-time / constant)
        return value

    def share(self, time, node="driver"):
        weights = self.driver if node == "driver" else self.far
        start, duration = self.source.start, self.source.duration
        if duration == 0.0:
            return self.step(time - start, weights)
        return (self.ramp(time - start, weights) - self.ramp(time - start - duration, weights)) / duration

    def settle_time(self):
        return self.source.duration + 40.0 * (self.slow + self.fast)

    def crossing(self, level, node, where, steps):
        start = self.source.start
        return bracketed(lambda time: self.share(time, node) - level, start,
                         start + self.settle_time(), f"{where}: {node} crossing of {level:g}", steps)

    def derivative_terms(self):
        """The driver pin's slope as a sum of weight * exp(-rate (t - at)) from AT on, and of
        impulses (weight, at) where the waveform jumps."""
        (slow_weight, fast_weight), terms, jumps = self.driver, [], []
        start, duration = self.source.start, self.source.duration
        poles = [(weight, constant) for weight, constant in
                 ((slow_weight, self.slow), (fast_weight, self.fast)) if constant > 0.0]
        if duration == 0.0:
            terms += [(weight / constant, 1.0 / constant, start) for weight, constant in poles]
            jump = 1.0 - sum(weight for weight, _ in poles)
            if jump != 0.0:
                jumps.append((jump, start))
            return terms, jumps
        for sign, at in ((1.0, start), (-1.0, start + duration)):
            terms.append((sign / duration, 0.0, at))
            terms += [(-sign * weight / duration, 1.0 / constant, at) for weight, constant in poles]
        return terms, jumps


def shielded_ceff(delay_table, slew_table, input_slew, pi, levels, where, steps):
    """Effective load: the capacitance holding the pi's charge when the driver pin crosses the
    delay threshold, with the source fitted at that capacitance. Returns it, the source and
    the pi's response."""
    c2, rpi, c1 = pi
    total = c1 + c2
    if not (c2 >= 0.0 and rpi >= 0.0 and c1 >= 0.0 and total > 0.0):
        raise DriverError(f"{where}: pi model {pi} is not physical")

    def solved(ceff):
        source = fit_source(delay_table, slew_table, input_slew, ceff, total, levels, where, steps)
        return source, PiResponse(source, c2, rpi, c1)

    def residual(ceff):
        _, response = solved(ceff)
        crossing = response.crossing(levels.delay, "driver", where, steps)
        return c2 + c1 * response.share(crossing, "far") / levels.delay - ceff

    ceff = total if rpi * c1 == 0.0 else bracketed(
        residual, max(c2, total * 1e-6), total, f"{where}: Ceff", steps, CEFF_TOLERANCE)
    source, response = solved(ceff)
    return ceff, source, response


# the RC tree from the driver pin

def phi(values):
    """(1 - exp(-z)) / z for z at least 0, 1 at 0."""
    safe = np.where(values < 1e-12, 1.0, values)
    return np.where(values < 1e-12, 1.0 - values / 2.0, -np.expm1(-safe) / safe)


class Tree:
    """The net's RC tree with the driver pin as an ideal source, solved by its modes.

    Node capacitances are C, conductances G; with the driver pin at u(t), every node is
    u + C^-1/2 Q w, where Q holds the eigenvectors of C^-1/2 G C^-1/2 and each mode w_k
    follows w_k' = -lambda_k w_k - b_k u', b = Q^T C^1/2 1. Nodes without capacitance are
    removed first by eliminating them from G."""

    def __init__(self, merged, order, parents, capacitance, load_nodes, resistance_scale,
                 capacitance_scale):
        root = order[0]
        nodes = order[1:]
        if not nodes:
            raise DriverError(f"net {merged.name}: no node past the driver")
        index = {name: position for position, name in enumerate(nodes)}
        size = len(nodes)
        # the driver pin's own row and column drop out, as it is the source
        conductance = np.zeros((size, size))
        for child in nodes:
            parent, ohms = parents[child]
            value = 1.0 / (ohms * resistance_scale)
            i = index[child]
            conductance[i, i] += value
            if parent != root:
                j = index[parent]
                conductance[j, j] += value
                conductance[i, j] -= value
                conductance[j, i] -= value
        held = np.array([capacitance[name] / capacitance_scale for name in nodes])
        keep = held > 0.0
        if not keep.any():
            raise DriverError(f"net {merged.name}: no capacitance past the driver")
        if not keep.all():
            kept, dropped = np.where(keep)[0], np.where(~keep)[0]
            across = conductance[np.ix_(kept, dropped)]
            inner = conductance[np.ix_(dropped, dropped)]
            conductance = conductance[np.ix_(kept, kept)] - across @ np.linalg.solve(inner, across.T)
        kept_nodes = [name for name, flag in zip(nodes, keep) if flag]
        held = held[keep]
        scale = 1.0 / np.sqrt(held)
        rates, vectors = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        if not rates.min() > 0.0:
            raise DriverError(f"net {merged.name}: a mode of rate {rates.min():.6g} does not decay")
        self.rates = rates
        weights = vectors.T @ np.sqrt(held)
        self.rows = {}
        for pin, node in load_nodes.items():
            if node == root:
                self.rows[pin] = None
            elif node not in kept_nodes:
                raise DriverError(f"net {merged.name}: load {pin} sits on a node without capacitance")
            else:
                i = kept_nodes.index(node)
                self.rows[pin] = -scale[i] * vectors[i, :] * weights

    def share(self, pin, time, response):
        row = self.rows[pin]
        value = response.share(time)
        if row is None:
            return value
        weights, rates, starts, jumps = response.terms
        elapsed = time - starts
        on = elapsed > 0.0
        modes = np.zeros_like(self.rates)
        if on.any():
            elapsed, weights, rates = elapsed[on], weights[on], rates[on]
            # convolution of each exponential of the slope with each mode's decay
            gap = (self.rates[None, :] - rates[:, None]) * elapsed[:, None]
            lead = np.where(gap >= 0.0, np.exp(-rates * elapsed)[:, None],
                            np.exp(-self.rates[None, :] * elapsed[:, None]))
            modes = (weights[:, None] * lead * elapsed[:, None] * phi(np.abs(gap))).sum(axis=0)
        for weight, at in jumps:
            if time >= at:
                modes = modes + weight * np.exp(-self.rates * (time - at))
        return value + float(row @ modes)

    def crossing(self, pin, level, response, where, steps):
        start = response.source.start
        end = start + response.settle_time() + 40.0 / self.rates.min()
        return bracketed(lambda time: self.share(pin, time, response) - level, start, end,
                         f"{where}: {pin} crossing of {level:g}", steps)


# one arc, edge, input slew and net

@dataclass
class Timing:
    """Driver delay and slew, and the arrival and slew at each load, in library units.
    Arrivals count from the input's threshold crossing, as the tables' delays do."""

    ceff: float
    source: Source
    pi: tuple
    delay: float
    slew: float
    arrivals: dict
    load_slews: dict
    total_fit: tuple
    steps: int


def edge_timing(arc, edge, input_slew, net, reduction, merged_tree, header, count=STEPS):
    """Our driver model of ARC's EDGE at INPUT_SLEW on NET, with its Reduction of that edge
    and its tree (merged net, order, parents) from reduce.moments.tree. Each unknown may
    take COUNT steps."""
    steps = Steps(count)
    levels = shares(header, edge)
    delay_table, slew_table = edge_tables(arc, edge)
    pi = scale_pi(reduction.pi, header)
    where = (f"{arc.name} net {net.name} {edge} input slew {input_slew:g} pi "
             f"C2={pi[0]:.6g} Rpi={pi[1]:.6g} C1={pi[2]:.6g}")
    ceff, source, response = shielded_ceff(delay_table, slew_table, input_slew, pi, levels, where,
                                           steps)

    def slew_of(crossing):
        return (crossing(levels.upper) - crossing(levels.lower)) / levels.derate

    delay = response.crossing(levels.delay, "driver", where, steps)
    slew = slew_of(lambda level: response.crossing(level, "driver", where, steps))
    merged, order, parents = merged_tree
    capacitance = node_capacitances(merged, reduction.pin_capacitance)
    load_nodes = {pin.name: node.name for node in merged.nodes.values()
                  for pin in node.subcircuit_pins if pin.direction == "input"}
    missing = sorted({pin.name for pin in net.loads} - set(load_nodes))
    if missing:
        raise DriverError(f"{where}: no tree node for {' '.join(missing)}")
    rc = Tree(merged, order, parents, capacitance, load_nodes,
              header.capacitance_scale / header.time_scale, header.capacitance_scale)
    arrivals, load_slews = {}, {}
    for pin in load_nodes:
        arrivals[pin] = rc.crossing(pin, levels.delay, response, where, steps)
        load_slews[pin] = slew_of(lambda level: rc.crossing(pin, level, response, where, steps))
    # the source into C1 + C2 against the table there
    total = pi[0] + pi[2]
    delay_total, slew_total = lumped_response(source.duration, source.resistance * total, levels)
    table_delay = lookup(delay_table, input_slew, total).value
    table_slew = lookup(slew_table, input_slew, total).value * levels.derate
    total_fit = ((source.start + delay_total - table_delay) / table_delay,
                 (slew_total - table_slew) / table_slew)
    return Timing(ceff, source, pi, delay, slew, arrivals, load_slews, total_fit, steps.most)


def net_timing(arc, net, cells, header, input_slew, edges=EDGES, count=STEPS):
    """Timing per edge of ARC driving NET; load pins take CELLS' per-edge capacitances."""
    merged, _, order, parents = tree(net)
    reductions = reduce_net(net, cells, header.capacitance_scale, edges)
    return {reduction.edge: edge_timing(arc, reduction.edge, input_slew, net, reduction,
                                        (merged, order, parents), header, count)
            for reduction in reductions}
