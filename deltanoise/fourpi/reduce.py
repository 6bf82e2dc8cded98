"""Reduction of the 4-pi template to the closed form."""

import math
from dataclasses import dataclass, field, fields, replace

import numpy

from . import expressions
from .evaluate import MAX_ITERATIONS, FourPiError, Rational, glitch

SERIES_ORDER = 3
REAL_POLE_SHARE = 1e-9
FIXED_POINT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Line:
    """One wire of the template: its driver, the pi sections either side of the coupling node, its load."""

    driver: float
    r1: float
    l1: float
    c_up: float
    r2: float
    l2: float
    c_down: float
    load: float

    @property
    def c1(self):
        return self.c_up / 2

    @property
    def c2(self):
        return (self.c_up + self.c_down) / 2

    @property
    def c3(self):
        return self.c_down / 2 + self.load


@dataclass(frozen=True)
class Section:
    """One lumped section of a branch: series r and l, then c to ground."""

    r: float
    l: float
    c: float


@dataclass(frozen=True)
class FourPi:
    """The template: an aggressor driven by an exponential of time constant tr, a held victim, Cc between
    their coupling nodes, mutuals m1 upstream and m2 downstream, quiet lines coupled to the victim's
    coupling node, and a branch hanging from the aggressor's far node."""

    aggressor: Line
    victim: Line
    cc: float
    tr: float
    m1: float = 0.0
    m2: float = 0.0
    quiet: tuple = ()
    branch: tuple = ()


@dataclass(frozen=True)
class Quiet:
    line: Line
    cc: float


@dataclass
class Prediction:
    tx: float
    peak: float
    peak_time: float
    width: float
    c_victim: float
    c_downstream: float
    c_quiet: list = field(default_factory=list)
    c_node: float = 0.0
    iterations: int = 0
    inductive_shift: float = 0.0


# Domain

def check(template):
    """Refuse a template outside the model's domain with the name of the value."""
    problems = []

    def look(name, value, positive):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{name} is {value!r}")
        elif positive and value <= 0:
            problems.append(f"{name} is {value:g}, and it must be positive")
        elif value < 0:
            problems.append(f"{name} is {value:g}, and it must not be negative")

    def look_line(prefix, line):
        for item in fields(Line):
            look(f"{prefix}.{item.name}", getattr(line, item.name), item.name == "driver" and prefix != "aggressor")

        # A coupling window may end at either end of a line, but its nodes must hold some capacitance
        if not problems:
            look(f"{prefix}.c2", line.c2, True)
            look(f"{prefix}.c3", line.c3, True)

    look_line("aggressor", template.aggressor)
    look_line("victim", template.victim)
    look("cc", template.cc, True)
    look("tr", template.tr, True)
    for index, quiet in enumerate(template.quiet):
        look_line(f"quiet[{index}]", quiet.line)
        look(f"quiet[{index}].cc", quiet.cc, True)
    for index, section in enumerate(template.branch):
        look(f"branch[{index}].r", section.r, False)
        look(f"branch[{index}].l", section.l, False)
        look(f"branch[{index}].c", section.c, True)
    for name, mutual, first, second in (("m1", template.m1, template.aggressor.l1, template.victim.l1),
                                        ("m2", template.m2, template.aggressor.l2, template.victim.l2)):
        if not math.isfinite(mutual):
            problems.append(f"{name} is {mutual!r}")
        elif abs(mutual) > math.sqrt(first * second) * (1 + 1e-12):
            problems.append(f"{name} is {mutual:g}, more than the geometric mean of its inductances")
    if problems:
        raise FourPiError("outside the model's domain: " + "; ".join(problems))
    return template


# Power series of driving-point admittances

def _product(first, second):
    return numpy.convolve(first, second)[:SERIES_ORDER + 1]


def _quotient(numerator, denominator):
    if denominator[0] == 0:
        raise FourPiError("a series division by a term that starts at zero")
    result = numpy.zeros(SERIES_ORDER + 1)
    remainder = numpy.array(numerator, float)
    for power in range(SERIES_ORDER + 1):
        result[power] = remainder[power] / denominator[0]
        remainder[power:] -= result[power] * denominator[:SERIES_ORDER + 1 - power]
    return result


def _term(*values):
    series = numpy.zeros(SERIES_ORDER + 1)
    series[:len(values)] = values
    return series


def _through(r, l, load):
    """Admittance of a series r + sl in front of a load admittance."""
    return _quotient(load, _term(1.0) + _product(_term(r, l), load))


def branch_admittance(sections, inductive=True):
    """Admittance series at the near end of a chain of sections."""
    load = _term()
    for section in reversed(sections):
        load = _term(0.0, section.c) + load
        load = _through(section.r, section.l if inductive else 0.0, load)
    return load


def downstream_admittance(line, branch=(), inductive=True):
    """Admittance series of the part of a line beyond its coupling node, branch included."""
    far = _term(0.0, line.c3) + branch_admittance(branch, inductive)
    return _through(line.r2, line.l2 if inductive else 0.0, far)


def line_admittance(line, extra=0.0):
    """Admittance series of a held line at its coupling node, with extra capacitance on that node."""
    near = _term(1.0 / line.driver, line.c1)
    upstream = _through(line.r1, line.l1, near)
    return _term(0.0, line.c2 + extra) + upstream + downstream_admittance(line)


# Reduction steps

def quiet_capacitance(line, cc, tau, extra=0.0):
    """Equivalent capacitance of a held line behind cc, by its charge over five time constants of tau."""
    return held_capacitance(line_admittance(line, extra), line.l1, cc, tau)


def held_capacitance(moments, inductance, cc, tau):
    """Equivalent capacitance behind cc of a held network with the given admittance series, reduced to a
    resistance, an inductance and a capacitance, by its charge over five time constants of tau."""
    r_line, c_line = expressions.quiet_line(moments[0], moments[1], inductance)
    numerator, denominator = expressions.quiet_node(cc, c_line, r_line, inductance, tau)
    node = Rational(numerator, denominator).value(5 * tau)
    return expressions.charge_capacitance(cc, node, expressions.window_level())


def downstream_capacitance(line, branch, tau):
    """Equivalent capacitance of the part beyond the coupling node, from its pi and its charge over 5 tau."""
    return pi_capacitance(downstream_admittance(line, branch, inductive=False), tau)


def pi_capacitance(moments, tau):
    """Equivalent capacitance of a floating RC network from the pi of its admittance series and its charge
    over five time constants of tau."""
    if moments[2] == 0:
        return float(moments[1])
    c_near, r_pi, c_far = expressions.pi_from_moments(moments[1], moments[2], moments[3])
    if not (c_near >= 0 and r_pi > 0 and c_far > 0):
        raise FourPiError(f"the pi of the part beyond the coupling node is not an RC network: {c_near:.4g} F, "
                          f"{r_pi:.4g} ohm, {c_far:.4g} F")
    numerator, denominator = expressions.far_node(r_pi, c_far, tau)
    far = Rational(numerator, denominator).value(5 * tau)
    return expressions.branch_capacitance(c_near, c_far, expressions.window_level(), far)


def dominant(numerator, denominator):
    """n0, n1, d1, d2 of the victim function cut to its two dominant poles, with its first two moments.

    A function of two poles or fewer is kept as it is.
    """
    if len(numerator) < 2 or numerator[0] != 0 or denominator[0] != 1:
        raise FourPiError("the victim function is not of the form s N(s) / D(s) with D(0) = 1")
    inner = [float(value) for value in numerator[1:]] + [0.0, 0.0]
    lowered = [float(value) for value in denominator]
    while len(lowered) > 1 and lowered[-1] == 0:
        lowered.pop()
    if len(lowered) <= 3:
        lowered += [0.0] * (3 - len(lowered))
        return inner[0], inner[1], lowered[1], lowered[2]

    d1, d2 = dominant_poles(numpy.roots(lowered[::-1]))
    n0, n1 = expressions.dominant_numerator(inner[0], inner[1], lowered[1], d1, d2)
    return n0, n1, d1, d2


def dominant_poles(poles):
    """d1 and d2 of the denominator 1 + d1 s + d2 s^2 of the two poles that are kept.

    The slowest pole is kept with its conjugate or with the next pole.
    """
    poles = sorted(poles, key=abs)
    if len(poles) < 2:
        raise FourPiError("the victim function has fewer than two poles")
    if any(not pole.real < 0 for pole in poles):
        raise FourPiError("the victim function has a pole that is not in the left half plane")
    slowest, following = poles[0], poles[1]
    if abs(slowest.imag) > REAL_POLE_SHARE * abs(slowest):
        kept = [slowest, slowest.conjugate()]
    else:
        # Put a complex pair behind a real pole on the real axis at its modulus. A pair that turns
        # real passes through that point, so the prediction stays continuous, and two poles keep
        # the response from jumping at its start.
        kept = [slowest.real, -abs(following)]
    d1 = float(numpy.real(-(1 / kept[0] + 1 / kept[1])))
    d2 = float(numpy.real(1 / (kept[0] * kept[1])))
    return d1, d2


def _fixed_point(template):
    """Iterate the reductions at the coupling-node time constant until it settles."""
    aggressor, victim = template.aggressor, template.victim

    def step(tau):
        c_quiet = [quiet_capacitance(quiet.line, quiet.cc, tau) for quiet in template.quiet]
        c_victim = quiet_capacitance(victim, template.cc, tau, extra=sum(c_quiet))
        c_downstream = downstream_capacitance(aggressor, template.branch, tau)
        c_node = aggressor.c2 + c_downstream + c_victim
        tx = expressions.area_time_constant(template.tr, aggressor.driver, aggressor.r1, aggressor.l1, aggressor.c1, c_node)
        return tx, (c_quiet, c_victim, c_downstream, c_node)

    tx, loads, iteration = settle(template.tr, step)
    return (tx, *loads, iteration)


def settle(start, step):
    """The coupling-node time constant at which step(tau), which reduces the loads at tau and gives the
    area-matched tx with them, gives tau back: (tx, the loads, the iteration)."""
    tau = start
    for iteration in range(1, MAX_ITERATIONS + 1):
        tx, loads = step(tau)
        if abs(tx - tau) <= FIXED_POINT_TOLERANCE * tx:
            return tx, loads, iteration
        tau = tx
    raise FourPiError(f"the coupling-node time constant did not settle in {MAX_ITERATIONS} iterations")


def coupling_time_constant(template):
    """The closed form's area-matched time constant tx of the coupling-node waveform (steps 1 to 4)."""
    return _fixed_point(check(template))[0]


def closed_form(template):
    """tx, peak, peak time and width at the victim receiver for a 1 V aggressor edge."""
    check(template)
    victim = template.victim
    tx, c_quiet, c_victim, c_downstream, c_node, iteration = _fixed_point(template)

    # Victim function and the noise at the receiver
    numerator, denominator = expressions.victim_function(
        template.cc, victim.driver, victim.r1, victim.l1, victim.c1, victim.c2 + sum(c_quiet), victim.r2, victim.l2, victim.c3)
    found = glitch(Rational(*expressions.noise(*dominant(numerator, denominator), tx)))
    return Prediction(tx=tx, peak=found.peak, peak_time=found.peak_time, width=found.width, c_victim=c_victim,
                      c_downstream=c_downstream, c_quiet=c_quiet, c_node=c_node, iterations=iteration,
                      inductive_shift=inductive_shift(template, sum(c_quiet), tx))


def source_for(template, tx):
    """The source time constant tr at which the closed form's fixed point lands on tx.

    At the fixed point the reductions are taken at tau = tx, and the area-matched time constant is tr
    plus a term that does not hold tr, so tr follows from one pass. A tx that the aggressor's own RC
    alone exceeds has no source, and it is refused.
    """
    check(replace(template, tr=tx))
    aggressor = template.aggressor
    c_quiet = [quiet_capacitance(quiet.line, quiet.cc, tx) for quiet in template.quiet]
    c_victim = quiet_capacitance(template.victim, template.cc, tx, extra=sum(c_quiet))
    c_downstream = downstream_capacitance(aggressor, template.branch, tx)
    c_node = aggressor.c2 + c_downstream + c_victim
    tr = tx - expressions.area_time_constant(0.0, aggressor.driver, aggressor.r1, aggressor.l1, aggressor.c1, c_node)
    if tr <= 0:
        raise FourPiError(f"tx {tx:.4g} s is below the aggressor's own time constant {tx - tr:.4g} s")
    return tr


def inductive_shift(template, extra, tx):
    """Relative move of the full victim function's peak when the victim's inductance is put in."""
    victim = template.victim
    if victim.l1 == 0 and victim.l2 == 0:
        return 0.0
    peaks = []
    for line in (victim, replace(victim, l1=0.0, l2=0.0)):
        numerator, denominator = expressions.victim_function(
            template.cc, line.driver, line.r1, line.l1, line.c1, line.c2 + extra, line.r2, line.l2, line.c3)
        peaks.append(glitch(Rational(numerator[1:], numpy.convolve(denominator, [1.0, tx]))).peak)
    return peaks[0] / peaks[1] - 1


# The document's example

EXAMPLE = FourPi(
    aggressor=Line(driver=200.0, r1=120.0, l1=100e-9, c_up=100e-15, r2=120.0, l2=100e-9, c_down=100e-15, load=50e-15),
    victim=Line(driver=250.0, r1=100.0, l1=100e-9, c_up=100e-15, r2=100.0, l2=100e-9, c_down=100e-15, load=50e-15),
    cc=150e-15, tr=150e-12, m1=100e-9, m2=100e-9)

