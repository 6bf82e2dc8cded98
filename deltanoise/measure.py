"""Waveform measurements."""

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
