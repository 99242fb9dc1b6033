"""NLDM tables and their lookup."""

from dataclasses import dataclass

import numpy as np

SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class TableError(Exception):
    pass


@dataclass
class Lookup:
    value: float
    extrapolated: bool


@dataclass
class Table:
    """A table in its template's variable order; index values and values in library units."""

    variables: tuple
    indices: tuple
    values: np.ndarray
    template: str = ""

    def __post_init__(self):
        if len(self.variables) != len(self.indices):
            raise TableError(f"table {self.template}: {len(self.variables)} variables, "
                             f"{len(self.indices)} indices")
        self.indices = tuple(np.asarray(index, dtype=float) for index in self.indices)
        shape = tuple(len(index) for index in self.indices)
        values = np.asarray(self.values, dtype=float)
        if values.size != int(np.prod(shape)):
            raise TableError(f"table {self.template}: {values.size} values for indices {shape}")
        self.values = values.reshape(shape)
        for variable, index in zip(self.variables, self.indices):
            if len(index) < 2 or np.any(np.diff(index) <= 0):
                raise TableError(f"table {self.template}: index of {variable} is not increasing")

    def axis(self, names):
        for position, variable in enumerate(self.variables):
            if variable in names:
                return position
        raise TableError(f"table {self.template}: none of {names} among {self.variables}")

    def lookup(self, **by_variable):
        """Bilinear inside the grid, linear from the last interval outside it."""
        if set(by_variable) != set(self.variables):
            raise TableError(f"lookup needs {self.variables}, got {tuple(by_variable)}")
        point = [float(by_variable[variable]) for variable in self.variables]
        extrapolated = False
        weights = []
        for index, x in zip(self.indices, point):
            if x < index[0] or x > index[-1]:
                extrapolated = True
            lower = int(np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2))
            fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
            weights.append((lower, fraction))
        value = 0.0
        for corner in range(2 ** len(point)):
            weight = 1.0
            position = []
            for axis, (lower, fraction) in enumerate(weights):
                upper = (corner >> axis) & 1
                weight *= fraction if upper else 1.0 - fraction
                position.append(lower + upper)
            value += weight * self.values[tuple(position)]
        return Lookup(float(value), extrapolated)

    def lookup_slew_load(self, slew, load):
        names = {self.variables[self.axis(SLEW_VARIABLES)]: slew,
                 self.variables[self.axis(LOAD_VARIABLES)]: load}
        return self.lookup(**names)
