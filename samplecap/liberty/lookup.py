import math
import numbers

import numpy as np

from samplecap.errors import ProjectError


class TableError(ProjectError, ValueError):
    pass


def checked_axis(index, name):
    try:
        index = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"{name} is not a list of numbers: {index!r}") from error
    if index.ndim != 1 or len(index) < 2:
        raise TableError(f"{name} must be a list of two or more points, found shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds a value that is not finite: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise TableError(f"{name} is not strictly increasing: {index.tolist()}")
    return index


def interval(index, value, name):
    """The lower point of the interval that holds value; the last interval holds the last point."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TableError(f"{name} value {value!r} is not a finite number")
    if value < index[0] or value > index[-1]:
        raise TableError(f"{name} value {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    return min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)


def bilinear(index_1, index_2, values, x, y):
    """An NLDM table's value at (x, y) inside its index, linear in both axes between the four
    points around it, as OpenSTA looks up a two-axis table. A point outside the index is refused,
    never extrapolated."""
    index_1 = checked_axis(index_1, "index_1")
    index_2 = checked_axis(index_2, "index_2")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise TableError(f"values are not a table of numbers: {values!r}") from error
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"values of shape {values.shape} do not fit an index of "
                          f"{len(index_1)} by {len(index_2)} points")
    if not np.all(np.isfinite(values)):
        raise TableError("values hold an entry that is not finite")

    row = interval(index_1, x, "index_1")
    column = interval(index_2, y, "index_2")
    dx = (x - index_1[row]) / (index_1[row + 1] - index_1[row])
    dy = (y - index_2[column]) / (index_2[column + 1] - index_2[column])
    return float((1 - dx) * (1 - dy) * values[row, column]
                 + dx * (1 - dy) * values[row + 1, column]
                 + dx * dy * values[row + 1, column + 1]
                 + (1 - dx) * dy * values[row, column + 1])
