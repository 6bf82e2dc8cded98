"""Waveform measurements on synthetic waveforms."""

import math

import numpy
import pytest

from deltanoise import measure
from deltanoise.spice import SpiceError


def test_crossings_of_a_ramp():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert measure.crossings(time, values, 0.25) == [pytest.approx(1.25)]
    assert measure.crossings(time, values, 0.25, direction=-1) == []


def test_last_crossing_of_a_waveform_that_crosses_three_times():
    time = numpy.arange(6.0)
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 1.0, 1.0])
    assert len(measure.crossings(time, values, 0.5)) == 3
    assert measure.last_crossing(time, values, 0.5) == pytest.approx(2.5)


def test_missing_crossing_fails():
    with pytest.raises(SpiceError, match="never crosses"):
        measure.first_crossing([0.0, 1.0], [0.0, 0.1], 0.5)


def test_edge_times_of_an_rc_step():
    tau = 100e-12
    time = numpy.linspace(0, 2e-9, 20001)
    values = 1.8 * (1 - numpy.exp(-time / tau))
    t20, t50, t80 = measure.edge_times(time, values, 0.0, 1.8, True, after=0.0)
    assert t50 == pytest.approx(tau * math.log(2), rel=1e-3)
    assert t80 - t20 == pytest.approx(tau * math.log(4), rel=1e-3)


def test_edge_that_never_settles_fails():
    time = numpy.linspace(0, 1e-9, 1001)
    values = 1.8 * time / 1e-9 * 0.85
    with pytest.raises(SpiceError, match="10%"):
        measure.edge_times(time, values, 0.0, 1.8, True, after=0.0)


def test_area_delay_of_an_exponential_is_its_time_constant():
    tau = 80e-12
    time = numpy.linspace(0, 3e-9, 30001)
    start = 1e-9
    falling = numpy.where(time < start, 1.8, 1.8 * numpy.exp(-(time - start) / tau))
    assert measure.area_delay(time, falling, 0.0, 1.8, False, start) == pytest.approx(tau, rel=1e-3)


def test_area_delay_of_an_unfinished_edge_fails():
    time = numpy.linspace(0, 1e-9, 101)
    with pytest.raises(SpiceError):
        measure.area_delay(time, numpy.full(101, 0.9), 0.0, 1.8, True, 0.0)
