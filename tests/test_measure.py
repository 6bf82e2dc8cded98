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


# Measure a two-exponential glitch

TAU = 100e-12


def pulse(time, start, height):
    """height * 4 (x - x^2) with x = exp(-(t - start) / TAU), so exp(-t / (TAU / 2)) is x^2."""
    x = numpy.exp(-numpy.maximum(time - start, 0.0) / TAU)
    return numpy.where(time > start, 4 * height * (x - x * x), 0.0)


def pulse_figures(start, height):
    """Peak at x = 1/2, half height at x = (1 +- sqrt(1/2)) / 2."""
    return {"peak": height, "peak_time": start + TAU * math.log(2), "width": 2 * TAU * math.log(1 + math.sqrt(2))}


def window(stop, step=0.5e-12):
    return numpy.arange(0.0, stop + step / 2, step)


def test_glitch_of_a_pulse_matches_its_analytic_figures():
    time = window(1450e-12)
    found = measure.glitch(time, pulse(time, 50e-12, 0.12), 0.0)
    expected = pulse_figures(50e-12, 0.12)
    print(f"pulse: width {expected['width'] * 1e12:.3f} ps")
    assert found["peak"] == pytest.approx(0.12, rel=1e-6)
    assert found["peak_time"] == pytest.approx(expected["peak_time"], abs=0.01e-12)
    assert found["width"] == pytest.approx(expected["width"], rel=1e-5)
    assert expected["width"] == pytest.approx(176.275e-12, rel=1e-5)


def test_glitch_below_a_high_rail_has_a_negative_peak():
    time = window(1450e-12)
    found = measure.glitch(time, 1.8 - pulse(time, 50e-12, 0.12), 1.8)
    expected = pulse_figures(50e-12, 0.12)
    assert found["peak"] == pytest.approx(-0.12, rel=1e-6)
    assert found["peak_time"] == pytest.approx(expected["peak_time"], abs=0.01e-12)
    assert found["width"] == pytest.approx(expected["width"], rel=1e-5)


@pytest.mark.parametrize("first, second, peak, start", [
    (0.12, -0.08, 0.12, 100e-12),
    (-0.08, 0.12, 0.12, 2500e-12),
    (0.08, -0.12, -0.12, 2500e-12),
    (-0.12, 0.08, -0.12, 100e-12),
], ids=["larger-high-first", "larger-high-second", "larger-low-second", "larger-low-first"])
def test_glitch_takes_the_larger_excursion_in_either_order(first, second, peak, start):
    time = window(4000e-12)
    found = measure.glitch(time, pulse(time, 100e-12, first) + pulse(time, 2500e-12, second), 0.0)
    assert found["peak"] == pytest.approx(peak, rel=1e-6)
    assert found["peak_time"] == pytest.approx(pulse_figures(start, peak)["peak_time"], abs=0.01e-12)


def test_glitch_width_uses_the_crossings_next_to_the_peak():
    time = window(6500e-12)
    bumps = pulse(time, 100e-12, 0.08) + pulse(time, 2000e-12, 0.12) + pulse(time, 4000e-12, 0.08)
    found = measure.glitch(time, bumps, 0.0)
    assert found["width"] == pytest.approx(pulse_figures(2000e-12, 0.12)["width"], rel=1e-5)


def tail(time, level, start=800e-12, ramp=200e-12):
    return level * numpy.clip((time - start) / ramp, 0.0, 1.0)


def test_glitch_that_stays_just_inside_a_tenth_of_its_peak_passes():
    time = window(1450e-12)
    found = measure.glitch(time, pulse(time, 50e-12, 0.12) + tail(time, 0.095 * 0.12), 0.0)
    assert found["peak"] == pytest.approx(0.12, rel=1e-6)


def test_glitch_that_does_not_return_fails():
    time = window(1450e-12)
    with pytest.raises(SpiceError, match="does not return"):
        measure.glitch(time, pulse(time, 50e-12, 0.12) + tail(time, 0.105 * 0.12), 0.0)
    with pytest.raises(SpiceError, match="does not return"):
        measure.glitch(time, 1.8 - pulse(time, 50e-12, 0.12) - tail(time, 0.105 * 0.12), 1.8)


def test_glitch_peaking_at_the_window_edge_fails():
    time = window(1450e-12)
    values = pulse(time, 50e-12, 0.12)
    rising = time < 100e-12
    with pytest.raises(SpiceError, match="edge of its window"):
        measure.glitch(time[rising], values[rising], 0.0)
    falling = time >= 50e-12 + TAU * math.log(2)
    with pytest.raises(SpiceError, match="edge of its window"):
        measure.glitch(time[falling], values[falling], 0.0)


def test_glitch_of_a_garbled_waveform_fails():
    time = window(1450e-12)
    values = pulse(time, 50e-12, 0.12)
    values[1000] = math.nan
    with pytest.raises(SpiceError, match="no usable waveform"):
        measure.glitch(time, values, 0.0)
    with pytest.raises(SpiceError, match="no usable waveform"):
        measure.glitch(time[:-1], pulse(time, 50e-12, 0.12), 0.0)
    with pytest.raises(SpiceError, match="no usable waveform"):
        measure.glitch(time[:2], values[:2], 0.0)


# Fit a vertex to three samples

def test_vertex_of_a_parabola_is_its_top():
    times = [-1.0, 0.0, 1.0]
    values = [-2 * (t - 0.3) ** 2 + 5 for t in times]
    assert measure.vertex(times, values) == pytest.approx((0.3, 5.0))


def test_vertex_outside_the_samples_or_of_a_valley_is_the_middle_sample():
    times = [-1.0, 0.0, 1.0]
    assert measure.vertex(times, [-2 * (t - 1.5) ** 2 for t in times]) == (0.0, -4.5)
    assert measure.vertex(times, [t * t for t in times]) == (0.0, 0.0)


# Integrate the settled area

@pytest.mark.parametrize("ratio, refined", [(1.99, True), (2.01, False), (1 / 2.01, False)])
def test_vertex_is_taken_only_between_steps_of_like_size(ratio, refined):
    times = [-1.0, 0.0, ratio]
    values = [5.0 - (t - 0.3) ** 2 for t in times]
    found = measure.vertex(times, values)
    assert found == (pytest.approx((0.3, 5.0)) if refined else (0.0, values[1]))


def test_peak_at_a_ramp_corner_is_its_sample():
    """A held output under a 30 ps ramp, as ngspice samples it at 0.5 ps up to the ramp's end and then cuts
    its step: the parabola through the corner would read 1.4% high."""
    times = [129.29368e-12, 129.79368e-12, 130.0e-12, 130.01437e-12, 130.04312e-12, 130.10062e-12, 160e-12, 400e-12]
    values = [0.112128, 0.112177, 0.112197, 0.111715, 0.110801, 0.109179, 0.03, 0.0]
    times, values = [0.0, 100e-12] + times, [0.0, 0.0] + values
    found = measure.glitch(times, values, 0.0)
    assert found["peak"] == 0.112197 and found["peak_time"] == 130.0e-12


def test_settled_area_of_an_rc_rise_is_its_time_constant():
    tau = 80e-12
    time = numpy.linspace(0.0, 12 * tau, 12001)
    area = measure.settled_area(time, 1.8 * (1 - numpy.exp(-time / tau)), 1.8)
    assert area == pytest.approx(tau * (1 - math.exp(-12)), rel=1e-5)


def test_settled_area_just_inside_and_past_its_tolerance():
    tau = 80e-12
    inside = numpy.linspace(0.0, tau * math.log(1 / 0.9e-3), 5001)
    assert measure.settled_area(inside, 1 - numpy.exp(-inside / tau), 1.0) == pytest.approx(tau * (1 - 0.9e-3), rel=1e-5)
    past = numpy.linspace(0.0, tau * math.log(1 / 1.1e-3), 5001)
    with pytest.raises(SpiceError, match="final value"):
        measure.settled_area(past, 1 - numpy.exp(-past / tau), 1.0)


def test_settled_area_of_a_garbled_waveform_fails():
    time = numpy.linspace(0.0, 1e-9, 101)
    values = 1 - numpy.exp(-time / 50e-12)
    values[10] = math.nan
    with pytest.raises(SpiceError, match="no usable waveform"):
        measure.settled_area(time, values, 1.0)
    with pytest.raises(SpiceError, match="no usable waveform"):
        measure.settled_area(time[:1], values[:1], 1.0)


# Integrate the charge

def test_charge_of_a_decaying_current_up_to_a_time_between_samples():
    tau, until = 50e-12, 123.45e-12
    time = numpy.linspace(0.0, 500e-12, 5001)
    found = measure.charge(time, 2e-3 * numpy.exp(-time / tau), until)
    assert found == pytest.approx(2e-3 * tau * (1 - math.exp(-until / tau)), rel=1e-5)
    assert measure.charge(time, numpy.full(time.size, 1e-3), until) == pytest.approx(1e-3 * until, rel=1e-12)


def test_charge_outside_the_window_or_of_a_garbled_current_fails():
    time = numpy.linspace(0.0, 500e-12, 501)
    current = numpy.full(time.size, 1e-3)
    with pytest.raises(SpiceError):
        measure.charge(time, current, 501e-12)
    with pytest.raises(SpiceError):
        measure.charge(time, current, -1e-12)
    current[3] = math.nan
    with pytest.raises(SpiceError):
        measure.charge(time, current, 100e-12)


# Compare errors and allowances

def test_error_pct_is_signed_against_the_reference():
    assert measure.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert measure.error_pct(100.0, 105.0) == pytest.approx(-500 / 105)
    assert measure.error_pct(-0.3, -0.2) == pytest.approx(50.0)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)],
                         ids=["zero-reference", "nan-value", "infinite-reference"])
def test_error_pct_without_a_usable_reference_fails(value, reference):
    with pytest.raises(SpiceError):
        measure.error_pct(value, reference)


@pytest.mark.parametrize("value, ratio", [(105.1, 1.02), (104.9, 0.98), (94.9, 1.02), (95.1, 0.98)])
def test_allowance_ratio_around_five_percent(value, ratio):
    assert measure.allowance_ratio(value * 1e-15, 100e-15, 5.0) == pytest.approx(ratio)


@pytest.mark.parametrize("value, ratio", [(22.1, 1.05), (21.9, 0.95), (17.9, 1.05), (18.1, 0.95)])
def test_allowance_ratio_around_the_two_picosecond_floor(value, ratio):
    # Allow 2 ps, because 5% of 20 ps is only 1 ps
    assert measure.allowance_ratio(value * 1e-12, 20e-12, 5.0, 2e-12) == pytest.approx(ratio)


@pytest.mark.parametrize("value, ratio", [(105.1, 1.02), (104.9, 0.98)])
def test_allowance_ratio_above_the_floor_uses_five_percent(value, ratio):
    assert measure.allowance_ratio(value * 1e-12, 100e-12, 5.0, 2e-12) == pytest.approx(ratio)


def test_allowance_ratio_without_an_allowance_or_with_garbled_values_fails():
    with pytest.raises(SpiceError, match="allowance is zero"):
        measure.allowance_ratio(1.0, 0.0, 5.0, 0.0)
    with pytest.raises(SpiceError):
        measure.allowance_ratio(math.nan, 1.0)
    with pytest.raises(SpiceError):
        measure.allowance_ratio(1.0, math.nan)


# Pick the worst ratio

@pytest.mark.parametrize("ratios", [[0.5, 1.2], [1.2, 0.5], [0.98, 1.02, 0.3]])
def test_worst_picks_the_greatest_ratio(ratios):
    assert measure.worst(ratios) == max(ratios)


@pytest.mark.parametrize("ratios", [[], [0.5, math.nan], [math.nan, 0.5], [math.inf]],
                         ids=["empty", "nan-last", "nan-first", "infinite"])
def test_worst_of_nothing_or_garbled_ratios_fails(ratios):
    with pytest.raises(SpiceError):
        measure.worst(ratios)
