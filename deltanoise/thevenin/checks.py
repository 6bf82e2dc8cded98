"""Check windows and worst points."""

import math

from . import grid
from .grid import TheveninError


def worst_ratio(ratios, pick):
    """Least (pick=min) or greatest (pick=max) of a list of agreement ratios."""
    if not ratios or any(not math.isfinite(ratio) for ratio in ratios):
        raise TheveninError("no agreement ratio to pick from")
    return pick(ratios)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values or any(not math.isfinite(value) for value in values):
        raise TheveninError("no value to pick from")
    return max(values, key=abs)


def worst_point(points):
    """The point of largest peak error in magnitude, keeping its sign."""
    worst = worst_magnitude([point["error_pct"] for point in points])
    return next(point for point in points if point["error_pct"] == worst)


def within(ratio, window):
    return window[0] <= ratio <= window[1]


def agreement(fitted, second, window):
    """Ratio of a fitted value to its second calculation, and whether it lies in the window."""
    if not (math.isfinite(fitted) and math.isfinite(second)) or fitted <= 0 or second <= 0:
        raise TheveninError(f"cannot compare {fitted!r} with {second!r}")
    ratio = fitted / second
    return {"ratio": ratio, "pass": bool(within(ratio, window))}


# Checks that miss

def peak_limit(check):
    """Bound of a peak check in percent: its own where it states one, the fit's otherwise."""
    return check.get("limit_pct", grid.PEAK_LIMIT_PCT)


def failed_checks(data):
    """Names of the checks of a set that miss their bound or window."""
    failed = []
    for name, check in data["checks"].items():
        if "worst" in check:
            if not abs(check["worst"]["error_pct"]) <= peak_limit(check):
                failed.append(name)
        elif name.startswith("averaged_slope_"):
            if not (within(check["least"], grid.AVERAGED_SLOPE_WINDOW) and within(check["greatest"], grid.AVERAGED_SLOPE_WINDOW)):
                failed.append(name)
        elif name.startswith("delay_"):
            if not check["ratio"] <= 1:
                failed.append(name)
        elif check.get("status") != "not run" and not check["pass"]:
            failed.append(name)
    if "linear_model_error_ps" in data and not data["linear_model_error_ps"] <= data["linear_limit_ps"]:
        failed.append("linear_model")
    return failed


def misses(data):
    """One line for each check of a set that misses, with its figure and its bound or window."""
    lines = []
    for name in failed_checks(data):
        if name == "linear_model":
            lines.append(f"linear_model: {data['linear_model_error_ps']:.3g} ps, at most {data['linear_limit_ps']:g} ps")
            continue
        check = data["checks"][name]
        if "worst" in check:
            worst = check["worst"]
            lines.append(f"{name}: {worst['error_pct']:+.2f}%, within {peak_limit(check):g}%")
        elif name.startswith("averaged_slope_"):
            low, high = grid.AVERAGED_SLOPE_WINDOW
            lines.append(f"{name}: {check['least']:.4f} to {check['greatest']:.4f}, window {low:g} to {high:g}")
        elif name.startswith("delay_"):
            lines.append(f"{name}: {check['ratio']:.3f} of its allowance ({grid.DELAY_LIMIT_PCT:g}% or {grid.DELAY_FLOOR_PS:g} ps), at most 1")
        else:
            low, high = grid.SLOPE_WINDOW if name.startswith("slope_") else grid.RD_WINDOW
            lines.append(f"{name}: {check['ratio']:.4f}, window {low:g} to {high:g}")
    return lines
