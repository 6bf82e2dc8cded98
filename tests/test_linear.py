"""State-space solve of linear networks."""

import math
from pathlib import Path

import numpy
import pytest

from deltanoise import linear, network, spice
from deltanoise.fourpi import circuit, reduce
from deltanoise.linear import LinearError
from deltanoise.network import (Branch, Capacitor, CurrentSource, Exponential, Mutual, Network, NetworkError,
                                Piecewise, Resistor, VoltageSource)

PICO, FEMTO, NANO = 1e-12, 1e-15, 1e-9


def after(time, shift):
    """Time from shift on, and zero before it."""
    return numpy.maximum(numpy.asarray(time) - shift, 0.0)


def exponential_response(time, tau, rise):
    """RC output for a unit input 1 - exp(-t / rise) that starts at t = 0."""
    return 1 - (tau * numpy.exp(-time / tau) - rise * numpy.exp(-time / rise)) / (tau - rise)


def ramp_response(time, tau, ramp):
    """RC output for a unit ramp from 0 that reaches 1 at ramp and holds."""
    def unbounded(t):
        return (t - tau * (1 - numpy.exp(-t / tau))) / ramp
    return unbounded(after(time, 0.0)) - unbounded(after(time, ramp))


def rc_network(source, ohms, farads):
    rc = Network("rc")
    rc.add(source)
    rc.add(Resistor("1", source.node, "out", ohms))
    rc.add(Capacitor("1", "out", "0", farads))
    return rc


# Drive RC with an exponential

@pytest.mark.parametrize("step", [1 * PICO, 2.5 * PICO])
def test_exponential_into_rc_follows_the_closed_form(step):
    tau, rise, delay = 100 * PICO, 40 * PICO, 10.3 * PICO
    rc = rc_network(VoltageSource("in", "in", Exponential(0.0, 1.0, rise, delay)), 1000.0, 100 * FEMTO)
    solved = linear.solve(rc, 600 * PICO, step, ["in", "out"])
    print(f"exponential into rc, step {step / PICO:g} ps, {solved['time'].size} samples")

    # Check one grid point against the written-out value
    index = int(round(150 * PICO / step))
    t = 150e-12 - 10.3e-12
    by_hand = 1 - (100e-12 * math.exp(-t / 100e-12) - 40e-12 * math.exp(-t / 40e-12)) / 60e-12
    assert solved["time"][index] == pytest.approx(150 * PICO)
    assert solved["out"][index] == pytest.approx(by_hand, abs=1e-9)

    # Check every grid point, the ones before the delay included
    expected = numpy.where(solved["time"] > delay, exponential_response(after(solved["time"], delay), tau, rise), 0.0)
    assert numpy.max(numpy.abs(solved["out"] - expected)) < 1e-9
    assert solved["in"] == pytest.approx(1 - numpy.exp(-after(solved["time"], delay) / rise), abs=1e-12)


# Drive RC with a ramp

@pytest.mark.parametrize("step", [1 * PICO, 0.7 * PICO])
def test_ramp_into_rc_follows_the_hand_formula_across_its_corner(step):
    tau, ramp = 20 * PICO, 37.3 * PICO
    rc = rc_network(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (ramp, 1.0)))), 1000.0, 20 * FEMTO)
    solved = linear.solve(rc, 200 * PICO, step, ["out"])
    print(f"ramp into rc, step {step / PICO:g} ps")
    assert not numpy.any(numpy.isclose(solved["time"], ramp, rtol=0, atol=1e-3 * step))
    assert numpy.max(numpy.abs(solved["out"] - ramp_response(solved["time"], tau, ramp))) < 1e-9

    # Check both samples beside the corner
    before = int(ramp // step)
    corner = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    for index in (before, before + 1):
        t = solved["time"][index]
        if t < ramp:
            by_hand = (t - tau * (1 - math.exp(-t / tau))) / ramp
        else:
            by_hand = 1 + (corner - 1) * math.exp(-(t - ramp) / tau)
        assert solved["out"][index] == pytest.approx(by_hand, abs=1e-9)


def test_ramp_through_a_series_capacitor_follows_the_hand_formula():
    tau, ramp, step = 20 * PICO, 37.3 * PICO, 1 * PICO
    differentiator = Network("series capacitor")
    differentiator.add(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (ramp, 1.0)))))
    differentiator.add(Capacitor("1", "in", "out", 50 * FEMTO))
    differentiator.add(Resistor("1", "out", "0", 400.0))
    solved = linear.solve(differentiator, 200 * PICO, step, ["out"])

    # Charge toward tau / ramp, then decay from the corner
    def charging(t):
        return tau / ramp * (1 - numpy.exp(-t / tau))
    expected = charging(after(solved["time"], 0.0)) - charging(after(solved["time"], ramp))
    assert numpy.max(numpy.abs(solved["out"] - expected)) < 1e-9
    assert solved["out"].max() == pytest.approx(tau / ramp * (1 - math.exp(-ramp / tau)), rel=1e-2)


# Drive RC with a current

def test_exponential_current_into_parallel_rc_follows_the_closed_form():
    ohms, farads, rise, delay, amps, step = 500.0, 200 * FEMTO, 30 * PICO, 7.7 * PICO, 1e-3, 1 * PICO
    parallel = Network("current into rc")
    parallel.add(CurrentSource("in", "out", Exponential(0.0, amps, rise, delay)))
    parallel.add(Resistor("1", "out", "0", ohms))
    parallel.add(Capacitor("1", "out", "0", farads))
    solved = linear.solve(parallel, 1000 * PICO, step, ["out"])
    shifted = after(solved["time"], delay)
    expected = numpy.where(solved["time"] > delay, amps * ohms * exponential_response(shifted, ohms * farads, rise), 0.0)
    assert numpy.max(numpy.abs(solved["out"] - expected)) < 1e-9
    assert solved["out"][-1] == pytest.approx(0.5, abs=1e-3)


# Compare the example with ngspice

def _receiver(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["receiver"])
    index = int(numpy.argmax(wave["receiver"]))
    return {"peak": float(wave["receiver"][index]), "peak_time": float(wave["time"][index])}


def test_example_network_peak_agrees_with_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    example = circuit.network(reduce.EXAMPLE, "example network")
    assert reduce.EXAMPLE.m1 == reduce.EXAMPLE.aggressor.l1 == reduce.EXAMPLE.victim.l1
    stop, step = 2 * NANO, 1 * PICO

    print("ngspice: example network")
    text = network.deck(example, stop, step, [f"v({circuit.RECEIVER})"])
    assert [line.split()[-1] for line in text.split("\n") if line.startswith("K")] == ["1", "1"]
    from_spice = spice.run(text, _receiver).need("example network")

    print("state-space solve: example network")
    solved = linear.solve(example, stop, step, [circuit.RECEIVER])
    index = int(numpy.argmax(solved[circuit.RECEIVER]))
    peak, peak_time = solved[circuit.RECEIVER][index], solved["time"][index]

    assert peak == pytest.approx(from_spice["peak"], rel=1e-3)
    assert peak_time == pytest.approx(from_spice["peak_time"], abs=2 * PICO)
    assert peak == pytest.approx(0.2995, rel=1e-3)
    assert peak_time == pytest.approx(795 * PICO, abs=5 * PICO)


# Refuse unusable networks

def test_node_without_capacitance_is_refused():
    divider = Network("divider")
    divider.add(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (10 * PICO, 1.0)))))
    divider.add(Resistor("1", "in", "mid", 100.0))
    divider.add(Resistor("2", "mid", "0", 100.0))
    with pytest.raises(LinearError, match="no capacitance"):
        linear.solve(divider, 100 * PICO, 1 * PICO, ["mid"])


@pytest.mark.parametrize("waveform", [
    Exponential(0.5, 1.0, 20 * PICO, 5 * PICO),
    Exponential(-1e-3, 1.0, 20 * PICO, 5 * PICO),
    Piecewise(((0.0, 0.2), (10 * PICO, 1.0))),
], ids=["exponential-from-0.5", "exponential-just-below-0", "piecewise-from-0.2"])
def test_source_that_does_not_start_at_zero_is_refused(waveform):
    with pytest.raises(LinearError, match="does not start at 0"):
        linear.solve(rc_network(VoltageSource("in", "in", waveform), 1000.0, 20 * FEMTO), 100 * PICO, 1 * PICO, ["out"])


def test_piecewise_with_a_late_first_point_at_a_nonzero_value_is_refused():
    late = VoltageSource("in", "in", Piecewise(((5 * PICO, 0.3), (10 * PICO, 1.0))))
    with pytest.raises(LinearError):
        linear.solve(rc_network(late, 1000.0, 20 * FEMTO), 40 * PICO, 1 * PICO, ["in", "out"])


def test_piecewise_with_a_late_first_point_at_zero_is_solved():
    late = VoltageSource("in", "in", Piecewise(((5 * PICO, 0.0), (10 * PICO, 1.0))))
    solved = linear.solve(rc_network(late, 1000.0, 20 * FEMTO), 40 * PICO, 1 * PICO, ["in"])
    assert solved["in"][[0, 5, 7, 10, 40]] == pytest.approx([0.0, 0.0, 0.4, 1.0, 1.0], abs=1e-12)


@pytest.mark.parametrize("points", [
    ((0.0, 0.0), (10 * PICO, 0.0), (10 * PICO, 1.0)),
    ((0.0, 0.0), (20 * PICO, 1.0), (10 * PICO, 0.0)),
], ids=["step", "backwards"])
def test_piecewise_step_or_backwards_time_is_refused(points):
    with pytest.raises(NetworkError, match="goes back"):
        linear.solve(rc_network(VoltageSource("in", "in", Piecewise(points)), 1000.0, 20 * FEMTO), 100 * PICO, 1 * PICO, ["out"])


def test_exponential_without_time_constant_is_refused():
    with pytest.raises(NetworkError, match="time constant"):
        linear.solve(rc_network(VoltageSource("in", "in", Exponential(0.0, 1.0, 0.0, 5 * PICO)), 1000.0, 20 * FEMTO),
                     100 * PICO, 1 * PICO, ["out"])


def three_lines(first_second, first_third, second_third):
    """Three coupled 1 nH lines from one source, each loaded by R and C."""
    lines = Network("three coupled lines")
    lines.add(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (20 * PICO, 1.0)))))
    for index in (1, 2, 3):
        lines.add(Branch(f"{index}", "in", f"n{index}", 10.0, 1 * NANO))
        lines.add(Capacitor(f"{index}", f"n{index}", "0", 10 * FEMTO))
        lines.add(Resistor(f"end{index}", f"n{index}", "0", 100.0))
    lines.add(Mutual("12", "1", "2", first_second * NANO))
    lines.add(Mutual("13", "1", "3", first_third * NANO))
    lines.add(Mutual("23", "2", "3", second_third * NANO))
    return lines


def test_inductance_matrix_just_past_semidefinite_is_refused():
    # With k12 = k13 = 0.9 the determinant 1 + 2 (0.81) k23 - 2 (0.81) - k23^2 is zero at k23 = 0.62.
    with pytest.raises(NetworkError, match="not passive"):
        linear.solve(three_lines(0.9, 0.9, 0.61), 100 * PICO, 1 * PICO, ["n1"])
    with pytest.raises(NetworkError, match="not passive"):
        linear.solve(three_lines(0.9, 0.9, -0.9), 100 * PICO, 1 * PICO, ["n1"])
    solved = linear.solve(three_lines(0.9, 0.9, 0.63), 100 * PICO, 1 * PICO, ["n1", "n2", "n3"])
    assert numpy.all(numpy.isfinite(solved["n1"]))
    assert solved["n2"] == pytest.approx(solved["n3"], abs=1e-12)


def test_mutual_past_the_geometric_mean_is_refused():
    with pytest.raises(NetworkError, match="geometric mean"):
        linear.solve(three_lines(1 + 1e-9, 0.0, 0.0), 100 * PICO, 1 * PICO, ["n1"])


@pytest.mark.parametrize("stop, step", [(0.0, 1 * PICO), (100 * PICO, 0.0), (100 * PICO, -1 * PICO),
                                        (math.nan, 1 * PICO), (100 * PICO, math.nan)],
                         ids=["no-stop", "no-step", "negative-step", "nan-stop", "nan-step"])
def test_garbled_window_is_refused(stop, step):
    rc = rc_network(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (10 * PICO, 1.0)))), 1000.0, 20 * FEMTO)
    with pytest.raises(LinearError, match="cannot solve"):
        linear.solve(rc, stop, step, ["out"])


def test_unknown_node_or_garbled_value_is_refused():
    rc = rc_network(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (10 * PICO, 1.0)))), 1000.0, 20 * FEMTO)
    with pytest.raises(LinearError, match="no node"):
        linear.solve(rc, 100 * PICO, 1 * PICO, ["nowhere"])
    garbled = rc_network(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (10 * PICO, 1.0)))), 1000.0, math.nan)
    with pytest.raises(NetworkError):
        linear.solve(garbled, 100 * PICO, 1 * PICO, ["out"])


def test_two_sources_on_one_node_are_refused():
    rc = rc_network(VoltageSource("in", "in", Piecewise(((0.0, 0.0), (10 * PICO, 1.0)))), 1000.0, 20 * FEMTO)
    rc.add(VoltageSource("again", "in", Piecewise(((0.0, 0.0),))))
    with pytest.raises(LinearError, match="two voltage sources"):
        linear.solve(rc, 100 * PICO, 1 * PICO, ["out"])
