"""Lookup in two-dimensional tables."""

import bisect


class TableError(Exception):
    pass


def _interval(index, value, name):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{name} index must rise strictly and hold two points or more")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{name} {value:.6g} lies outside the table ({index[0]:.6g} to {index[-1]:.6g})")
    position = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def bilinear(first, second, rows, x, y):
    """Value at (x, y) of a table with rows over first and columns over second. No extrapolation."""
    return multilinear((first, second), rows, (x, y))


def multilinear(axes, values, point):
    """Value at point of a table over any number of axes, linear in each axis. No extrapolation.

    values is nested lists, the first axis outermost. Each axis may be given in its own coordinate
    (a logarithm, say) as long as point is given in the same one.
    """
    if len(axes) != len(point) or not axes:
        raise TableError(f"a point of {len(point)} values for a table of {len(axes)} axes")
    places = [_interval(axis, value, f"axis {number + 1}") for number, (axis, value) in enumerate(zip(axes, point))]

    def corner(block, depth):
        if depth == len(places):
            return float(block)
        position, share = places[depth]
        if len(block) != len(axes[depth]):
            raise TableError(f"axis {depth + 1} has {len(axes[depth])} points and its values {len(block)}")
        low, high = corner(block[position], depth + 1), corner(block[position + 1], depth + 1)
        return low * (1 - share) + high * share

    return corner(values, 0)
