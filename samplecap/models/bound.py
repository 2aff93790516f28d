import bisect

BOUND_FRACTION = 0.05              # interpolation bound: 5 percent ...
BOUND_FF = 0.1                     # ... or 0.1 fF, whichever is larger


def within_bound(measured, predicted):
    return abs(predicted - measured) <= max(BOUND_FRACTION * abs(measured), BOUND_FF)


def bound_error(measured, predicted):
    """Error as a share of the bound: at most 1 passes."""
    return abs(predicted - measured) / max(BOUND_FRACTION * abs(measured), BOUND_FF)


def interpolate(index, values, x):
    if len(index) != len(values) or not index:
        raise ValueError(f"{len(index)} index points for {len(values)} values")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ValueError("index is not strictly increasing")
    if not index[0] <= x <= index[-1]:
        raise ValueError(f"{x} is outside the index {index[0]} to {index[-1]}")

    upper = bisect.bisect_left(index, x)
    if index[upper] == x:
        return float(values[upper])
    lower = upper - 1
    fraction = (x - index[lower]) / (index[upper] - index[lower])
    return float(values[lower] + fraction * (values[upper] - values[lower]))
