# Table lookup as OpenSTA does it

import bisect
import math

from .errors import InputError


def interval(axis, value, name):
    """Index i of the interval axis[i] <= value <= axis[i + 1]; a value outside the axis is refused."""
    if len(axis) < 2:
        raise InputError(f"{name} has {len(axis)} value(s), and a lookup needs at least two")
    if any(not math.isfinite(item) for item in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
        raise InputError(f"{name} is not strictly ascending: {axis}")
    if not math.isfinite(value) or value < axis[0] or value > axis[-1]:
        raise InputError(f"{value:g} lies outside {name} ({axis[0]:g} to {axis[-1]:g}), and the checker never extrapolates")

    # The last point belongs to the last interval, as in OpenSTA's axis search
    return min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] at index_1[i] and index_2[j], interpolated at (x, y) within the table."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise InputError(f"a table of {len(values)} rows does not match its indexes of {len(index_1)} by {len(index_2)}")
    i = interval(index_1, x, "index_1")
    j = interval(index_2, y, "index_2")
    dx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    dy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])
