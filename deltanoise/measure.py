"""Waveform measurements."""

import math

import numpy

from .spice import SpiceError


def crossings(time, values, level, direction=0):
    """Times at which values cross level, by linear interpolation. direction +1 rising, -1 falling, 0 either."""
    time = numpy.asarray(time, float)
    shifted = numpy.asarray(values, float) - level
    found = []
    for index in numpy.nonzero(numpy.sign(shifted[:-1]) != numpy.sign(shifted[1:]))[0]:
        before, after = shifted[index], shifted[index + 1]
        if before == 0 and index > 0:
            continue
        sense = 1 if after > before else -1
        if direction and sense != direction:
            continue
        fraction = before / (before - after)
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return found


def first_crossing(time, values, level, direction=0, after=None, name="waveform"):
    found = [moment for moment in crossings(time, values, level, direction) if after is None or moment >= after]
    if not found:
        raise SpiceError(f"{name} never crosses {level:.4g} V" + (f" after {after:.4g} s" if after is not None else ""))
    return found[0]


def last_crossing(time, values, level, direction=0, after=None, before=None, name="waveform"):
    found = [moment for moment in crossings(time, values, level, direction)
             if (after is None or moment >= after) and (before is None or moment <= before)]
    if not found:
        raise SpiceError(f"{name} never crosses {level:.4g} V in its window")
    return found[-1]


def edge_times(time, values, low, high, rising, after, name="output"):
    """Times of the 20%, 50% and 80% points of one edge between the rails low and high."""
    swing = high - low
    direction = 1 if rising else -1
    levels = (0.2, 0.5, 0.8) if rising else (0.8, 0.5, 0.2)
    times = [last_crossing(time, values, low + share * swing, direction, after=after, name=name) for share in levels]
    settled = values[-1] if numpy.ndim(values) else values
    target = high if rising else low
    if abs(settled - target) > 0.1 * abs(swing):
        raise SpiceError(f"{name} does not return within 10% of its rail by the end of the window")
    return times


def area_delay(time, values, low, high, rising, reference):
    """First-moment delay of an edge after reference: the area still to go, over the swing, from the window's start."""
    time = numpy.asarray(time, float)
    share = (numpy.asarray(values, float) - low) / (high - low)
    remaining = 1 - share if rising else share
    if abs(remaining[0] - 1) > 0.1 or abs(remaining[-1]) > 0.1:
        raise SpiceError("the edge does not run from rail to rail inside its window")
    area = float(numpy.sum(0.5 * (remaining[1:] + remaining[:-1]) * numpy.diff(time)))
    return area - (reference - time[0])


# ngspice at most doubles its step from one point to the next, so a larger ratio marks a step cut at a
# breakpoint or a rejected point, where the slope can jump and a parabola overshoots the samples
EVEN_STEP_RATIO = 2.0


def vertex(times, values):
    """Time and value at the top of the parabola through three samples, or the middle sample where the two
    steps differ by more than EVEN_STEP_RATIO."""
    before, after = times[1] - times[0], times[2] - times[1]
    if not before > 0 or not after > 0 or max(before, after) > EVEN_STEP_RATIO * min(before, after):
        return times[1], values[1]
    coefficients = numpy.polyfit(numpy.asarray(times, float) - times[1], numpy.asarray(values, float), 2)
    if coefficients[0] >= 0:
        return times[1], values[1]
    offset = -coefficients[1] / (2 * coefficients[0])
    if not times[0] - times[1] <= offset <= times[2] - times[1]:
        return times[1], values[1]
    return times[1] + offset, float(numpy.polyval(coefficients, offset))


def glitch(time, values, rail, settle_share=0.1, name="victim"):
    """Peak distance from the rail with its sign, its time, and the width at half of it."""
    time = numpy.asarray(time, float)
    distance = numpy.asarray(values, float) - rail
    if time.size < 3 or time.size != distance.size or not numpy.all(numpy.isfinite(distance)):
        raise SpiceError(f"{name} has no usable waveform")
    index = int(numpy.argmax(numpy.abs(distance)))
    if index in (0, time.size - 1):
        raise SpiceError(f"{name} peaks at the edge of its window")
    sense = 1.0 if distance[index] > 0 else -1.0
    away = sense * distance

    # Refine the peak between samples
    peak_time, peak = vertex(time[index - 1:index + 2], away[index - 1:index + 2])
    half = peak / 2
    rise = last_crossing(time[:index + 1], away[:index + 1], half, 1, name=name)
    fall = first_crossing(time[index:], away[index:], half, -1, name=name)
    if abs(away[-1]) > settle_share * peak:
        raise SpiceError(f"{name} does not return within {settle_share:.0%} of its peak by the end of the window")
    return {"peak": sense * peak, "peak_time": peak_time, "width": fall - rise}


def settled_area(time, values, final, tolerance=1e-3, name="waveform", start=None):
    """Area between a rising waveform and its final value, from start, which it must reach within tolerance."""
    time = numpy.asarray(time, float)
    share = numpy.asarray(values, float) / final
    if time.size < 2 or not numpy.all(numpy.isfinite(share)):
        raise SpiceError(f"{name} has no usable waveform")

    # Begin exactly at start
    if start is not None:
        if not time[0] <= start < time[-1]:
            raise SpiceError(f"{name} does not cover its start at {start:.4g} s")
        inside = time > start
        share = numpy.concatenate([[numpy.interp(start, time, share)], share[inside]])
        time = numpy.concatenate([[start], time[inside]])
    if abs(1 - share[-1]) > tolerance:
        raise SpiceError(f"{name} ends at {share[-1]:.4g} of its final value, not within {tolerance:g}")
    return float(numpy.sum(0.5 * ((1 - share[1:]) + (1 - share[:-1])) * numpy.diff(time)))


def charge(time, current, until):
    """Integral of current from the start of the window to until."""
    time = numpy.asarray(time, float)
    current = numpy.asarray(current, float)
    if time.size < 2 or not time[0] <= until <= time[-1] or not numpy.all(numpy.isfinite(current)):
        raise SpiceError(f"cannot integrate the current up to {until:.4g} s")
    inside = time < until
    times = numpy.append(time[inside], until)
    values = numpy.append(current[inside], numpy.interp(until, time, current))
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)))


def error_pct(value, reference):
    """Signed error of value against reference, in percent of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise SpiceError(f"cannot compare {value!r} with {reference!r}")
    return 100.0 * (value / reference - 1)


def allowance_ratio(value, reference, percent=5.0, floor=0.0):
    """Error over its allowance, the larger of percent of the reference and an absolute floor."""
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise SpiceError(f"cannot compare {value!r} with {reference!r}")
    allowance = max(abs(reference) * percent / 100, floor)
    if allowance <= 0:
        raise SpiceError("the allowance is zero")
    return abs(value - reference) / allowance


def worst(values):
    """Greatest of a list of error ratios."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SpiceError("no ratio to pick from")
    return max(values)
