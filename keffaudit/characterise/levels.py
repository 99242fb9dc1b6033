"""Constraint grids refined by levels until interpolation holds between the points."""

import itertools
from dataclasses import dataclass, field

# half the specification's bound, as for the delay tables
REFINE_FRACTION = 0.025
REFINE_S = 1e-12

# Six levels reach a sixty-fourth of each kit interval. Once misses within the bracket
# widths were decided by narrower searches, four levels left three tables of the CI sample
# missing by up to 1.51 times their allowance, each within 0.01 to 0.07 ns of a slew axis,
# and five levels left the dlxtp_1 setup missing by 1.05 times at 0.025 ns.
LEVELS = 6

# A miss between the margin and the margin plus the bracket widths is undecided. Its three
# points are searched again with the bisection's stop divided by NARROW_FACTOR each round,
# and after NARROW_ROUNDS rounds what is still undecided counts as a miss.
NARROW_FACTOR = 4
NARROW_ROUNDS = 2


class LevelError(Exception):
    pass


@dataclass
class Found:
    """A searched point, merged over the side states: the worst state's smallest passing
    value and the width of its last bracket."""

    value: float
    width: float
    state: str = ""
    steps: int = 0


@dataclass
class Judged:
    point: tuple
    axis: int
    value: float
    interpolated: float
    allowed: float
    margin: float = 0.0
    neighbours: tuple = ()
    # after the last narrowing round the margin alone decides
    strict: bool = False

    @property
    def error(self):
        return abs(self.interpolated - self.value)

    @property
    def ratio(self):
        return self.error / self.allowed

    @property
    def missed(self):
        return self.error > (self.margin if self.strict else self.allowed)

    @property
    def undecided(self):
        """Past the margin but within the bracket widths, so narrower brackets decide it."""
        return not self.strict and self.margin < self.error <= self.allowed


@dataclass
class Level:
    number: int
    searched: int
    judged: list = field(default_factory=list)
    # searches at narrower brackets, per round
    narrowed: list = field(default_factory=list)

    @property
    def missed(self):
        return [judged for judged in self.judged if judged.missed]

    def kept(self, axes):
        """Index values kept on each of AXES axes."""
        return [sorted({judged.point[axis] for judged in self.missed if judged.axis == axis})
                for axis in range(axes)]

    def worst(self, axis=None):
        mine = [judged for judged in self.judged if axis is None or judged.axis == axis]
        return max(mine, key=lambda judged: (judged.ratio, judged.point), default=None)


def margin(value, time_scale):
    return max(REFINE_S / time_scale, REFINE_FRACTION * abs(value))


def enclosing(axis_values, x):
    """The kept interval around X, or None where X is kept."""
    if x in axis_values:
        return None
    for low, high in zip(axis_values, axis_values[1:]):
        if low < x < high:
            return low, high
    raise LevelError(f"{x} lies outside {axis_values[0]} to {axis_values[-1]}")


def corners(axes, point):
    """Kept grid points around POINT with their bilinear weights."""
    spans = []
    for axis, x in enumerate(point):
        interval = enclosing(axes[axis], x)
        if interval is None:
            spans.append(((x, 1.0),))
            continue
        low, high = interval
        share = (x - low) / (high - low)
        spans.append(((low, 1.0 - share), (high, share)))
    result = []
    for combination in itertools.product(*spans):
        weight = 1.0
        for _, part in combination:
            weight *= part
        result.append((tuple(x for x, _ in combination), weight))
    return result


def interpolate(axes, found, point):
    """Bilinear lookup in the kept grid, the guess of a new point."""
    total = 0.0
    for corner, weight in corners(axes, point):
        if corner not in found:
            raise LevelError(f"grid point {corner} has no value")
        total += weight * found[corner].value
    return total


def judge(axes, found, point, axis, time_scale, strict=False):
    """Interpolation along one axis between the point's two kept neighbours, against its
    searched value. The allowance adds the bracket widths of the three points, so that the
    bisection's resolution alone cannot keep a point."""
    interval = enclosing(axes[axis], point[axis])
    if interval is None:
        raise LevelError(f"{point} is kept on axis {axis}, not a midpoint")
    low, high = interval
    share = (point[axis] - low) / (high - low)
    ends, neighbours = [], []
    for x in (low, high):
        neighbour = point[:axis] + (x,) + point[axis + 1:]
        if neighbour not in found:
            raise LevelError(f"neighbour {neighbour} of {point} has no value")
        ends.append(found[neighbour])
        neighbours.append(neighbour)
    interpolated = (1 - share) * ends[0].value + share * ends[1].value
    widths = (1 - share) * ends[0].width + share * ends[1].width
    value = found[point].value
    least = margin(value, time_scale)
    allowed = least + found[point].width + 2 * widths
    return Judged(point, axis, value, interpolated, allowed, least, tuple(neighbours), strict)


def judge_all(axes, found, point, time_scale, strict=False):
    """One judgement on each axis where the point is a midpoint."""
    between = [axis for axis, x in enumerate(point) if x not in axes[axis]]
    if not between:
        raise LevelError(f"{point} is a kept grid point, not a midpoint")
    return [judge(axes, found, point, axis, time_scale, strict) for axis in between]


def midpoints(intervals):
    return sorted({(low + high) / 2 for low, high in intervals})


def level_points(axes, candidates):
    """Each candidate interval's midpoint on its axis, at every kept position of the other
    axes and at the midpoints of their candidate intervals."""
    middles = [midpoints(intervals) for intervals in candidates]
    points = set()
    for axis in range(len(axes)):
        if not middles[axis]:
            continue
        options = [middles[axis] if other == axis else sorted(set(axes[other]) | set(middles[other]))
                   for other in range(len(axes))]
        points.update(itertools.product(*options))
    return sorted(points)


def adjacent(axis_values, added):
    """Intervals of the new axis on either side of each added value."""
    intervals = set()
    for x in added:
        position = axis_values.index(x)
        if position > 0:
            intervals.add((axis_values[position - 1], x))
        if position < len(axis_values) - 1:
            intervals.add((x, axis_values[position + 1]))
    return sorted(intervals)


class Refinement:
    """The kit's grid first, then up to LEVELS levels of midpoints, each kept where it
    misses; a kept midpoint's two new intervals are searched at the next level. An
    undecided miss holds its level open until narrower brackets decide it."""

    def __init__(self, indices, time_scale, levels=LEVELS, rounds=NARROW_ROUNDS):
        self.axes = [sorted(float(x) for x in index) for index in indices]
        self.time_scale = time_scale
        self.count = levels
        self.rounds = rounds
        self.found = {}
        self.levels = []
        self.candidates = [list(zip(axis, axis[1:])) for axis in self.axes]
        self.waiting = list(itertools.product(*self.axes))
        self.base = len(self.waiting)
        self.undecided = []
        self.done = False

    def points(self):
        """Points to search next with their guesses (None on the kit's grid); empty while a
        level waits for narrower brackets and once refinement has ended."""
        if self.done or self.undecided:
            return [], {}
        if not self.found:
            return list(self.waiting), {}
        return list(self.waiting), {point: interpolate(self.axes, self.found, point)
                                    for point in self.waiting}

    def narrowing(self):
        """Points to search again and the factor by which their stop is divided."""
        if not self.undecided:
            return [], None
        return list(self.undecided), NARROW_FACTOR ** (len(self.levels[-1].narrowed) + 1)

    def add(self, found):
        if self.undecided:
            raise LevelError("the level waits for narrower brackets")
        missing = [point for point in self.waiting if point not in found]
        if missing:
            raise LevelError(f"no search result at {missing[0]}")
        first = not self.found
        self.found.update({point: found[point] for point in self.waiting})
        if first:
            self.advance([[] for _ in self.axes])
            return
        self.levels.append(Level(len(self.levels) + 1, len(self.waiting), self.judged()))
        self.decide()

    def narrow(self, found):
        """Results of the undecided points at narrower brackets; judges the level again."""
        missing = [point for point in self.undecided if point not in found]
        if missing:
            raise LevelError(f"no narrower search result at {missing[0]}")
        level = self.levels[-1]
        self.found.update({point: found[point] for point in self.undecided})
        level.narrowed.append(len(self.undecided))
        level.judged = self.judged(strict=len(level.narrowed) == self.rounds)
        self.decide()

    def judged(self, strict=False):
        return [judged for point in self.waiting
                for judged in judge_all(self.axes, self.found, point, self.time_scale, strict)]

    def decide(self):
        level = self.levels[-1]
        points = set()
        if len(level.narrowed) < self.rounds:
            for judged in level.judged:
                if judged.undecided:
                    points.update((judged.point,) + judged.neighbours)
        self.undecided = sorted(points)
        if not self.undecided:
            self.advance(level.kept(len(self.axes)))

    def advance(self, added):
        if self.levels:
            self.axes = [sorted(set(axis) | set(new)) for axis, new in zip(self.axes, added)]
            unknown = [point for point in itertools.product(*self.axes) if point not in self.found]
            if unknown:
                raise LevelError(f"kept grid point {unknown[0]} was never searched")
            self.candidates = [adjacent(axis, new) for axis, new in zip(self.axes, added)]
        self.waiting = ([] if len(self.levels) == self.count
                        else level_points(self.axes, self.candidates))
        self.done = not self.waiting

    @property
    def converged(self):
        """True once a level kept nothing; a table whose last level still kept a point
        is not known to hold between its new points."""
        return self.done and bool(self.levels) and not self.levels[-1].missed

    def last_worst(self, axis=None):
        """Worst judgement of the last level, or on AXIS of the last level that judged it."""
        for level in reversed(self.levels):
            worst = level.worst(axis)
            if worst is not None:
                return worst
        return None

    @property
    def steps(self):
        return {point: found.steps for point, found in self.found.items()}

    def grid(self):
        return [list(axis) for axis in self.axes]

    def added(self, base):
        return [[x for x in axis if x not in set(float(b) for b in index)]
                for axis, index in zip(self.axes, base)]
