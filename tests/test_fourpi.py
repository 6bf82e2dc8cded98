"""4-pi closed form, its derivation and the predict command."""

import math
from dataclasses import replace

import numpy
import pytest
from scipy.optimize import brentq

from deltanoise import predict
from deltanoise.fourpi import circuit, derive, evaluate, expressions, reduce
from deltanoise.fourpi.evaluate import FourPiError, Rational
from deltanoise.fourpi.reduce import FourPi, Line, Quiet, Section

F, P = 1e-15, 1e-12


# Generated file

def test_expressions_equal_a_fresh_derivation():
    print("deriving the closed form again with sympy")
    assert derive.generate() == derive.OUTPUT.read_text()


# Hand calculations

def two_exponentials(scale, first, second):
    """scale (e^-t/first - e^-t/second) / (first - second), the response of scale / ((1 + s first)(1 + s second))."""
    def value(time):
        return scale * (math.exp(-time / first) - math.exp(-time / second)) / (first - second)
    peak_time = math.log(first / second) * first * second / (first - second)
    return value, peak_time


def single_node():
    """Ideal aggressor node, and a victim that is one node held by Rd."""
    aggressor = Line(driver=0.0, r1=0.0, l1=0.0, c_up=20 * F, r2=0.0, l2=0.0, c_down=20 * F, load=5 * F)
    victim = Line(driver=2000.0, r1=0.0, l1=0.0, c_up=8 * F, r2=0.0, l2=0.0, c_down=12 * F, load=4 * F)
    return FourPi(aggressor=aggressor, victim=victim, cc=15 * F, tr=60 * P)


def test_closed_form_against_a_hand_calculation():
    template = single_node()
    victim = template.victim
    tau = victim.driver * (victim.c_up + victim.c_down + victim.load + template.cc)
    value, peak_time = two_exponentials(template.cc * victim.driver, template.tr, tau)
    peak = value(peak_time)
    rise = brentq(lambda time: value(time) - peak / 2, 0, peak_time, xtol=1e-18)
    fall = brentq(lambda time: value(time) - peak / 2, peak_time, 50 * tau, xtol=1e-18)
    print(f"hand: peak {peak:.6f} V at {peak_time * 1e12:.3f} ps, width {(fall - rise) * 1e12:.3f} ps")

    found = reduce.closed_form(template)
    assert found.tx == pytest.approx(template.tr, rel=1e-12)
    assert found.peak == pytest.approx(peak, rel=1e-6)
    assert found.peak_time == pytest.approx(peak_time, rel=1e-6)
    assert found.width == pytest.approx(fall - rise, rel=1e-6)


def test_area_time_constant_adds_the_first_moment():
    rth, r1a, c1a, c, tr = 1000.0, 200.0, 10 * F, 40 * F, 30 * P
    first_moment = rth * (c1a + c) + r1a * c
    assert expressions.area_time_constant(tr, rth, r1a, 1e-9, c1a, c) == pytest.approx(tr + first_moment)


def test_quiet_capacitance_of_a_lumped_line():
    line = Line(driver=3000.0, r1=0.0, l1=0.0, c_up=10 * F, r2=0.0, l2=0.0, c_down=10 * F, load=2 * F)
    cc, tau = 15 * F, 40 * P
    total = line.c_up + line.c_down + line.load
    value, _ = two_exponentials(cc * line.driver, tau, line.driver * (cc + total))
    window = 1 - math.exp(-5)
    expected = cc * (1 - value(5 * tau) / window)
    assert reduce.quiet_capacitance(line, cc, tau) == pytest.approx(expected, rel=1e-9)
    assert reduce.quiet_capacitance(line, cc, tau) < cc


def test_downstream_capacitance_of_one_resistor_and_capacitor():
    line = Line(driver=1.0, r1=0.0, l1=0.0, c_up=10 * F, r2=500.0, l2=0.0, c_down=20 * F, load=3 * F)
    tau = 25 * P
    far = line.c_down / 2 + line.load
    shield = line.r2 * far
    level = 1 - (tau * math.exp(-5) - shield * math.exp(-5 * tau / shield)) / (tau - shield)
    expected = far * level / (1 - math.exp(-5))
    assert reduce.downstream_capacitance(line, (), tau) == pytest.approx(expected, rel=1e-9)


def test_pi_from_moments_recovers_the_pi():
    near, resistance, far = 7 * F, 350.0, 11 * F
    moments = (near + far, -resistance * far ** 2, resistance ** 2 * far ** 3)
    assert expressions.pi_from_moments(*moments) == pytest.approx((near, resistance, far), rel=1e-12)


def test_branch_admittance_of_one_section():
    section = Section(r=200.0, l=0.0, c=5 * F)
    moments = reduce.branch_admittance((section,))
    assert moments[1] == pytest.approx(5 * F)
    assert moments[2] == pytest.approx(-200.0 * (5 * F) ** 2)
    assert moments[3] == pytest.approx(200.0 ** 2 * (5 * F) ** 3)


# Time response

def test_rational_step_of_an_exponential():
    tau = 30 * P
    response = Rational([1.0], [0.0, 1.0, tau])
    assert response.value(tau) == pytest.approx(1 - math.exp(-1), rel=1e-12)
    assert response.slope(tau) == pytest.approx(math.exp(-1) / tau, rel=1e-10)


def test_monotonic_response_has_no_peak():
    with pytest.raises(FourPiError, match="no peak"):
        evaluate.glitch(Rational([1.0], [0.0, 1.0, 30 * P]))


def test_improper_or_garbled_response_fails():
    with pytest.raises(FourPiError, match="strictly proper"):
        Rational([1.0, 1.0], [1.0, 1.0])
    with pytest.raises(FourPiError, match="not finite"):
        Rational([float("nan")], [1.0, 1.0])


def test_newton_converges_and_stops_on_its_count(monkeypatch):
    assert evaluate.newton(lambda x: x - 3.0, lambda x: 1.0, 1.0, 0.0, 10.0, rising=True) == pytest.approx(3.0)
    monkeypatch.setattr(evaluate, "MAX_ITERATIONS", 3)
    with pytest.raises(FourPiError, match="count"):
        evaluate.newton(lambda x: x - 3.0, lambda x: 1e-9, 1.0, 0.0, 1e6, rising=True)


def test_fixed_point_stops_on_its_count(monkeypatch):
    monkeypatch.setattr(reduce, "MAX_ITERATIONS", 1)
    with pytest.raises(FourPiError, match="did not settle"):
        reduce.closed_form(reduce.EXAMPLE)


# Domain

@pytest.mark.parametrize("change, named", [
    (lambda t: replace(t, victim=replace(t.victim, r1=-1.0)), "victim.r1"),
    (lambda t: replace(t, aggressor=replace(t.aggressor, driver=-10.0)), "aggressor.driver"),
    (lambda t: replace(t, cc=0.0), "cc"),
    (lambda t: replace(t, victim=replace(t.victim, c_up=-1 * F)), "victim.c_up"),
    (lambda t: replace(t, aggressor=replace(t.aggressor, load=-1 * F)), "aggressor.load"),
    (lambda t: replace(t, aggressor=replace(t.aggressor, load=0.0, c_down=0.0)), "aggressor.c3"),
    (lambda t: replace(t, victim=replace(t.victim, c_up=0.0, c_down=0.0)), "victim.c2"),
    (lambda t: replace(t, tr=0.0), "tr"),
    (lambda t: replace(t, victim=replace(t.victim, driver=0.0)), "victim.driver"),
    (lambda t: replace(t, m1=1.01 * t.aggressor.l1), "m1"),
    (lambda t: replace(t, quiet=(Quiet(t.victim, float("nan")),)), "quiet[0].cc"),
])
def test_outside_the_domain_fails(change, named):
    with pytest.raises(FourPiError, match=rf"{named.replace('[', '.').replace(']', '.')} is"):
        reduce.closed_form(change(reduce.EXAMPLE))


def test_example_template_matches_the_document():
    example = reduce.EXAMPLE
    assert (example.aggressor.driver, example.aggressor.r1, example.aggressor.r2) == (200.0, 120.0, 120.0)
    assert (example.victim.driver, example.victim.r1, example.victim.r2) == (250.0, 100.0, 100.0)
    assert (example.cc, example.tr) == pytest.approx((150 * F, 150 * P))
    assert (example.aggressor.c1, example.aggressor.c2, example.aggressor.c3) == pytest.approx((50 * F, 100 * F, 100 * F))
    assert example.m1 == example.aggressor.l1 == 100e-9
    net = circuit.network(example)
    assert len(net.of(circuit.Mutual)) == 2 and len(net.of(circuit.Capacitor)) == 7


# Predict command

def test_value_suffixes():
    assert predict.value_of("150f", "cc") == pytest.approx(150e-15)
    assert predict.value_of("100n", "l1") == pytest.approx(100e-9)
    assert predict.value_of("2meg", "r") == pytest.approx(2e6)
    assert predict.value_of(250, "rd") == 250.0
    assert predict.value_of("1a", "tr") == pytest.approx(1e-18)
    assert predict.value_of("150fF", "cc") == pytest.approx(150e-15)
    assert predict.value_of("2kohm", "rd") == pytest.approx(2e3)
    for garbled in ("fast", "1.2.3p", True, "", "1x", "150fX", "3 k"):
        with pytest.raises(predict.PredictError):
            predict.value_of(garbled, "x")


def test_predict_prints_the_closed_form(capsys):
    assert predict.main(["--example", "--swing", "1.8"]) == 0
    printed = capsys.readouterr().out
    found = reduce.closed_form(reduce.EXAMPLE)
    assert f"{found.peak * 1.8:.5g} V" in printed
    assert f"{found.tx * 1e12:.2f} ps" in printed
    assert f"note: the victim's inductance moves the peak of its full function by {100 * found.inductive_shift:+.1f}%" in printed


def test_predict_reads_a_parameter_file(tmp_path, capsys):
    path = tmp_path / "point.yaml"
    path.write_text("aggressor: {driver: 0, r1: 0, l1: 0, c_up: 20f, r2: 0, l2: 0, c_down: 20f, load: 5f}\n"
                    "victim: {driver: 2k, r1: 0, l1: 0, c_up: 8f, r2: 0, l2: 0, c_down: 12f, load: 4f}\n"
                    "cc: 15f\ntr: 60p\n")
    assert predict.main([str(path)]) == 0
    assert f"{reduce.closed_form(single_node()).peak:.5g} V" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [
    ("aggressor: [1, 2\n", "not valid YAML"),
    ("victim: {}\ncc: 1f\ntr: 1p\n", "aggressor is missing"),
    ("nokit: 1\n", "unknown parameter nokit"),
])
def test_predict_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "bad.yaml"
    path.write_text(text)
    with pytest.raises(predict.PredictError, match=message):
        predict.main([str(path)])


def test_predict_refuses_a_missing_file_and_an_unknown_override(tmp_path):
    with pytest.raises(predict.PredictError, match="No such file"):
        predict.main([str(tmp_path / "missing.yaml")])
    with pytest.raises(predict.PredictError, match="unknown parameter victim.nokit"):
        predict.main(["--example", "victim.nokit=3"])


# Assembly of the steps

def test_closed_form_assembly_against_a_hand_calculation():
    aggressor = Line(driver=1000.0, r1=200.0, l1=0.0, c_up=20 * F, r2=0.0, l2=0.0, c_down=20 * F, load=4 * F)
    victim = Line(driver=2000.0, r1=0.0, l1=0.0, c_up=10 * F, r2=0.0, l2=0.0, c_down=14 * F, load=3 * F)
    quiet = Line(driver=4000.0, r1=0.0, l1=0.0, c_up=6 * F, r2=0.0, l2=0.0, c_down=6 * F, load=2 * F)
    template = FourPi(aggressor=aggressor, victim=victim, cc=15 * F, tr=50 * P, quiet=(Quiet(quiet, 9 * F),))
    window = 1 - math.exp(-5)

    def held(cc, hold, ground, tau):
        value, _ = two_exponentials(cc * hold, tau, hold * (cc + ground))
        return cc * (1 - value(5 * tau) / window)

    victim_ground = victim.c_up + victim.c_down + victim.load
    quiet_ground = quiet.c_up + quiet.c_down + quiet.load
    near, far = aggressor.c_up / 2, aggressor.c_down / 2 + aggressor.load

    # Iterate the coupling-node edge by hand
    tau = template.tr
    for _ in range(200):
        c_quiet = held(9 * F, quiet.driver, quiet_ground, tau)
        c_victim = held(template.cc, victim.driver, victim_ground + c_quiet, tau)
        node = (aggressor.c_up + aggressor.c_down) / 2 + far + c_victim
        tx = template.tr + (near + node) * aggressor.driver + aggressor.r1 * node
        if abs(tx - tau) < 1e-18:
            break
        tau = tx

    # Noise of the one-node victim behind the exponential
    victim_tau = victim.driver * (victim_ground + c_quiet + template.cc)
    value, peak_time = two_exponentials(template.cc * victim.driver, tx, victim_tau)
    peak = value(peak_time)
    rise = brentq(lambda time: value(time) - peak / 2, 0, peak_time, xtol=1e-18)
    fall = brentq(lambda time: value(time) - peak / 2, peak_time, 50 * victim_tau, xtol=1e-18)
    print(f"hand: tx {tx * 1e12:.3f} ps, peak {peak:.6f} V")

    found = reduce.closed_form(template)
    assert found.tx == pytest.approx(tx, rel=1e-6)
    assert (found.c_quiet[0], found.c_victim) == pytest.approx((c_quiet, c_victim), rel=1e-6)
    assert found.peak == pytest.approx(peak, rel=1e-6)
    assert found.peak_time == pytest.approx(peak_time, rel=1e-6)
    assert found.width == pytest.approx(fall - rise, rel=1e-6)


def test_inductance_of_the_example_moves_its_full_victim_function():
    found = reduce.closed_form(reduce.EXAMPLE)
    assert found.inductive_shift > 1.0
    plain = replace(reduce.EXAMPLE, victim=replace(reduce.EXAMPLE.victim, l1=0.0, l2=0.0), m1=0.0, m2=0.0)
    assert reduce.closed_form(plain).inductive_shift == 0.0


# Dominant poles

def function_of(poles, zero_scale=0.0):
    """s (1 + zero_scale s) / prod(1 - s/p), as ascending numerator and denominator."""
    denominator = numpy.poly(poles)[::-1]
    denominator = list(numpy.real(denominator / denominator[0]))
    return [0.0, 1.0, zero_scale], denominator


@pytest.mark.parametrize("poles, kept", [
    ([-1e9, -1e10, -1e11], [-1e9, -1e10]),
    ([-1e10, -1e9, -1e11], [-1e9, -1e10]),
    ([-1e9 + 2e9j, -1e9 - 2e9j, -1e8 * 30], [-1e9 + 2e9j, -1e9 - 2e9j]),
    ([-1e9, -3e10 + 4e10j, -3e10 - 4e10j], [-1e9, -5e10]),
], ids=["real-in-order", "real-out-of-order", "complex-pair-first", "real-before-a-pair"])
def test_dominant_keeps_the_slowest_poles(poles, kept):
    numerator, denominator = function_of(poles, zero_scale=1e-11)
    n0, n1, d1, d2 = reduce.dominant(numerator, denominator)
    expected = numpy.real(numpy.poly(kept)[::-1] / numpy.poly(kept)[::-1][0])
    assert [1.0, d1, d2] == pytest.approx(list(expected), rel=1e-9)

    # First two moments of the kept function equal those of the full one
    full_first = numerator[2] - numerator[1] * denominator[1]
    assert n0 == pytest.approx(numerator[1])
    assert n1 - n0 * d1 == pytest.approx(full_first, rel=1e-9)


def test_dominant_refuses_an_unstable_or_garbled_function():
    numerator, denominator = function_of([1e9, -1e10, -1e11])
    with pytest.raises(FourPiError, match="left half plane"):
        reduce.dominant(numerator, denominator)
    with pytest.raises(FourPiError, match="not of the form"):
        reduce.dominant([1.0, 1.0], [1.0, 1e-9])


def damped(zeta, slowest=1e-9, natural=2e10):
    """Victim function with a real pole of time constant slowest and a pair of damping zeta behind it."""
    polynomial = numpy.polynomial.polynomial
    denominator = polynomial.polymul([1.0, slowest], [1.0, 2 * zeta / natural, 1 / natural ** 2])
    return [0.0, 1.0, 2e-11], list(denominator)


def test_dominant_is_continuous_where_a_pair_turns_real():
    below = reduce.dominant(*damped(1 - 1e-6))
    above = reduce.dominant(*damped(1 + 1e-6))
    assert below == pytest.approx(above, rel=1e-4)


@pytest.mark.parametrize("zeta", [0.3, 1.0, 3.0])
def test_noise_starts_from_zero(zeta):
    response = Rational(*expressions.noise(*reduce.dominant(*damped(zeta)), 30 * P))
    scale = max(abs(response.value(time)) for time in (10 * P, 30 * P, 100 * P, 300 * P))
    assert abs(response.value(1e-18)) < 1e-6 * scale


def pulse(first, second):
    """first/((1 + s a)(1 + s b)) + second/((1 + s 10a)(1 + s 10b)), as a response and as samples."""
    polynomial = numpy.polynomial.polynomial
    early, late = (20 * P, 10 * P), (200 * P, 100 * P)
    pair = [polynomial.polymul([1.0, a], [1.0, b]) for a, b in (early, late)]
    numerator = polynomial.polyadd(first * pair[1], second * pair[0])
    times = numpy.linspace(0.1 * P, 2000 * P, 40000)

    def shape(a, b):
        return (numpy.exp(-times / a) - numpy.exp(-times / b)) / (a - b)

    return Rational(numerator, polynomial.polymul(*pair)), first * shape(*early) + second * shape(*late)


@pytest.mark.parametrize("first, second", [(-1.0, 30.0), (1.0, -30.0), (3.0, -8.0), (-3.0, 8.0)],
                         ids=["dip-then-larger-peak", "peak-then-larger-dip", "larger-peak-then-dip", "larger-dip-then-peak"])
def test_glitch_takes_the_largest_extremum_in_either_order(first, second):
    response, sampled = pulse(first * 1e-11, second * 1e-11)
    largest = sampled[numpy.argmax(numpy.abs(sampled))]
    found = evaluate.glitch(response)
    print(f"largest sampled extremum {largest:.4f}, found {found.peak:.4f}")
    assert found.peak == pytest.approx(largest, rel=1e-4)
