"""Two-axis table lookup with the interpolation and extrapolation rule of OpenSTA."""

import math
from bisect import bisect_right
from collections.abc import Sequence

from impedance_audit.liberty.read import CAPACITANCE_VARIABLES, TRANSITION_VARIABLES, Table


def lookup(index_1: Sequence[float], index_2: Sequence[float],
           values: Sequence[Sequence[float]], x1: float, x2: float) -> float:
    """Interpolate values[i][j], given at index_1[i] and index_2[j], at (x1, x2).

    Outside an index the first or last interval is extended linearly; an index
    of one point makes the table constant along that axis.
    """
    _check_index("index_1", index_1)
    _check_index("index_2", index_2)

    # Check the shape and contents of values
    if len(values) != len(index_1):
        raise ValueError(f"values have {len(values)} rows, index_1 has {len(index_1)} points")
    for row_number, row in enumerate(values):
        if len(row) != len(index_2):
            raise ValueError(f"values row {row_number} has {len(row)} entries, "
                             f"index_2 has {len(index_2)} points")
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"values row {row_number} holds a value that is not finite")

    # Reject inputs that are not finite
    for name, value in (("x1", x1), ("x2", x2)):
        if not math.isfinite(value):
            raise ValueError(f"lookup point {name} is {value}")

    lower_1, upper_1, fraction_1 = _interval(index_1, x1)
    lower_2, upper_2, fraction_2 = _interval(index_2, x2)

    # Blend the four corners of the interval
    return ((1.0 - fraction_1) * (1.0 - fraction_2) * values[lower_1][lower_2]
            + fraction_1 * (1.0 - fraction_2) * values[upper_1][lower_2]
            + fraction_1 * fraction_2 * values[upper_1][upper_2]
            + (1.0 - fraction_1) * fraction_2 * values[lower_1][upper_2])


def lookup_table(table: Table, slew: float, load: float) -> float:
    """Look up a delay or transition table at an input slew and an output load."""
    if len(table.variables) != 2:
        raise ValueError(f"table {table.template} has {len(table.variables)} variables, not 2")

    # Map slew and load to the axes by variable name
    points = []
    for variable in table.variables:
        if variable in TRANSITION_VARIABLES:
            points.append(("slew", slew))
        elif variable in CAPACITANCE_VARIABLES:
            points.append(("load", load))
        else:
            raise ValueError(f"table {table.template} has unknown variable {variable!r}")
    if points[0][0] == points[1][0]:
        raise ValueError(f"table {table.template} has two {points[0][0]} axes")

    return lookup(table.index_1, table.index_2, table.values, points[0][1], points[1][1])


def _check_index(name: str, index: Sequence[float]) -> None:
    if len(index) == 0:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in index):
        raise ValueError(f"{name} holds a value that is not finite")
    for position in range(1, len(index)):
        if index[position] <= index[position - 1]:
            raise ValueError(f"{name} is not strictly increasing at point {position}: "
                             f"{index[position - 1]!r} then {index[position]!r}")


def _interval(index: Sequence[float], point: float) -> tuple[int, int, float]:
    """Return the bounding points and the fraction of the way from lower to upper."""
    if len(index) == 1:
        return 0, 0, 0.0

    # Clamp to the first or last interval, so points outside extrapolate
    lower = min(max(bisect_right(index, point) - 1, 0), len(index) - 2)
    fraction = (point - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, fraction
