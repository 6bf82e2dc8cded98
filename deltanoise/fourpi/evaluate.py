"""Time response, peak and width of the closed form."""

import math
from dataclasses import dataclass

import numpy
from scipy.linalg import expm
from scipy.optimize import brentq

PICO = 1e12
MAX_ITERATIONS = 50
NEWTON_STOP_PS = 1e-3
GRID_PER_OCTAVE = 8
GRID_LIMIT = 4000


class FourPiError(Exception):
    pass


class Rational:
    """v(t) whose Laplace transform is numerator/denominator, coefficients ascending in s (SI units)."""

    def __init__(self, numerator, denominator):
        numerator = [float(value) for value in numerator]
        denominator = [float(value) for value in denominator]
        if not all(math.isfinite(value) for value in numerator + denominator):
            raise FourPiError("a coefficient of the response is not finite")

        # Work in picoseconds, so that the companion matrix holds numbers near one
        numerator = [value * PICO ** (power + 1) for power, value in enumerate(numerator)]
        denominator = [value * PICO ** power for power, value in enumerate(denominator)]
        while denominator and denominator[-1] == 0:
            denominator.pop()
        while numerator and numerator[-1] == 0:
            numerator.pop()
        order = len(denominator) - 1
        if order < 1 or len(numerator) > order:
            raise FourPiError("the response must be a strictly proper rational function")
        lead = denominator[-1]
        self.matrix = numpy.zeros((order, order))
        self.matrix[:-1, 1:] = numpy.eye(order - 1)
        self.matrix[-1, :] = [-value / lead for value in denominator[:-1]]
        self.input = numpy.zeros(order)
        self.input[-1] = 1.0
        self.output = numpy.zeros(order)
        self.output[:len(numerator)] = [value / lead for value in numerator]
        self.denominator = denominator

    def poles(self):
        """Poles in 1/s."""
        return numpy.roots(self.denominator[::-1]) * PICO

    def _state(self, time_ps):
        return expm(self.matrix * time_ps) @ self.input

    def value(self, time):
        return float(self.output @ self._state(time * PICO))

    def slope(self, time):
        return float(self.output @ self.matrix @ self._state(time * PICO)) * PICO

    def _value_ps(self, time_ps):
        return float(self.output @ self._state(time_ps))

    def _slope_ps(self, time_ps):
        return float(self.output @ self.matrix @ self._state(time_ps))

    def grid_ps(self):
        """Geometric grid of times from a sixteenth of the fastest to 40 times the slowest time constant."""
        rates = numpy.abs(self.poles()[numpy.abs(self.poles()) > 0]) / PICO
        if not rates.size:
            raise FourPiError("the response has no time constant")
        fastest, slowest = 1 / rates.max(), 1 / rates.min()
        count = int(math.ceil(GRID_PER_OCTAVE * math.log2(640 * slowest / fastest))) + 1
        if count > GRID_LIMIT:
            raise FourPiError("the time constants of the response spread too far to search")
        return fastest / 16 * 2.0 ** (numpy.arange(count) / GRID_PER_OCTAVE)


@dataclass(frozen=True)
class Glitch:
    peak: float
    peak_time: float
    width: float


def newton(function, derivative, start, low, high, rising):
    """Root of function between low and high, by Newton steps that fall back to halving outside the bracket."""
    point = start if low < start < high else 0.5 * (low + high)
    for _ in range(MAX_ITERATIONS):
        value = function(point)
        if value == 0:
            return point
        if (value < 0) == rising:
            low = point
        else:
            high = point
        slope = derivative(point)
        candidate = point - value / slope if slope != 0 else math.inf
        if not low < candidate < high:
            candidate = 0.5 * (low + high)
        if abs(candidate - point) < NEWTON_STOP_PS:
            return candidate
        point = candidate
    raise FourPiError(f"the width search stopped on its count of {MAX_ITERATIONS} iterations")


def glitch(response):
    """Peak, time of peak and width at half the peak of the largest extremum, in volts and seconds."""
    grid = response.grid_ps()
    slopes = numpy.array([response._slope_ps(time) for time in grid])
    signs = numpy.sign(slopes)
    if not numpy.any(signs):
        raise FourPiError("the response does not move")

    # Refine every turn of the slope and keep the largest extremum
    turns = [index for index in range(1, len(grid)) if signs[index] * signs[index - 1] < 0]
    if not turns:
        raise FourPiError("the response has no peak inside its search window")
    extrema = []
    for index in turns:
        try:
            time = brentq(response._slope_ps, grid[index - 1], grid[index], xtol=1e-6, maxiter=MAX_ITERATIONS)
        except RuntimeError as error:
            raise FourPiError(f"the peak search stopped: {error}") from error
        extrema.append((abs(response._value_ps(time)), time))
    _, peak_ps = max(extrema)
    peak = response._value_ps(peak_ps)
    sense = 1.0 if peak > 0 else -1.0
    half = abs(peak) / 2

    def above(time_ps):
        return sense * response._value_ps(time_ps) - half

    def slope(time_ps):
        return sense * response._slope_ps(time_ps)

    # Bracket the crossings of half the peak either side of it
    earlier = [time for time in grid if time < peak_ps and above(time) < 0]
    later = [time for time in grid if time > peak_ps and above(time) < 0]
    if not later:
        raise FourPiError("the response does not fall to half its peak inside its search window")
    rise = newton(above, slope, peak_ps / 4, earlier[-1] if earlier else 0.0, peak_ps, rising=True)
    fall = newton(above, slope, 4 * peak_ps, peak_ps, later[0], rising=False)
    return Glitch(peak=peak, peak_time=peak_ps / PICO, width=(fall - rise) / PICO)
