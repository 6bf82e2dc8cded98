#!/usr/bin/env python3
"""Derivation of the 4-pi closed form."""

import argparse
import sys
from pathlib import Path

import sympy as sp

OUTPUT = Path(__file__).with_name("expressions.py")

s, t = sp.symbols("s t")
positive = {"positive": True}
rth, r1a, l1a, c1a, c = sp.symbols("rth r1a l1a c1a c", **positive)
tr, tau, tx = sp.symbols("tr tau tx", **positive)
cc, c_line, r_line, l_line = sp.symbols("cc c_line r_line l_line", **positive)
y0, y1, y2, y3 = sp.symbols("y0 y1 y2 y3", real=True)
c_near, c_far, r_pi = sp.symbols("c_near c_far r_pi", **positive)
rd, r1v, l1v, c1v, c2v, r2v, l2v, c3v = sp.symbols("rd r1v l1v c1v c2v r2v l2v c3v", **positive)
n0, n1, p1, p2 = sp.symbols("n0 n1 p1 p2", real=True)
va, vv = sp.symbols("va vv", real=True)


def exponential(time_constant):
    """Laplace transform of 1 - exp(-t/time_constant)."""
    return 1 / (s * (1 + s * time_constant))


def ascending(polynomial):
    return list(reversed(sp.Poly(sp.expand(polynomial), s).all_coeffs()))


def rational(expression):
    """Ascending numerator and denominator coefficients, the denominator's lowest term scaled to 1."""
    numerator, denominator = sp.fraction(sp.factor_terms(sp.cancel(sp.together(expression))))
    numerator, denominator = ascending(numerator), ascending(denominator)
    lowest = next(value for value in denominator if value != 0)
    return [sp.simplify(value / lowest) for value in numerator], [sp.simplify(value / lowest) for value in denominator]


def series(expression, order):
    expansion = sp.series(expression, s, 0, order + 1).removeO()
    return [sp.simplify(expansion.coeff(s, power)) for power in range(order + 1)]


# Aggressor coupling node of the reduced aggressor (Rth, C1a, R1a + sL1a, C)

def derive_coupling_node():
    vin, v1, v2 = sp.symbols("vin v1 v2")
    upstream = r1a + s * l1a
    equations = [sp.Eq((vin - v1) / rth, s * c1a * v1 + (v1 - v2) / upstream),
                 sp.Eq((v1 - v2) / upstream, s * c * v2)]
    solution = sp.solve(equations, [v1, v2], dict=True)[0]
    transfer = sp.simplify(solution[v2] / vin)
    numerator, denominator = rational(transfer)
    assert numerator == [1], numerator
    area = sp.simplify(sp.limit(1 / s - transfer * exponential(tr), s, 0))
    return denominator, area


# Quiet line: the reduced form sC' + 1/(R' + sL') matched to the line's first two moments

def derive_quiet_line():
    r_reduced, c_reduced = sp.symbols("r_reduced c_reduced", positive=True)
    reduced = s * c_reduced + 1 / (r_reduced + s * l_line)
    moments = series(reduced, 1)
    solution = sp.solve([sp.Eq(moments[0], y0), sp.Eq(moments[1], y1)], [r_reduced, c_reduced], dict=True)[0]
    return solution[r_reduced], solution[c_reduced]


# Quiet line's coupling node, driven through Cc by an exponential victim waveform

def derive_quiet_node():
    node = sp.symbols("node")
    victim = exponential(tau)
    equation = sp.Eq(s * cc * (victim - node), s * c_line * node + node / (r_line + s * l_line))
    response = sp.solve(equation, node)[0]
    return rational(response)


def derive_charge_capacitance():
    """Ceq from the charge through Cc over the window, Cc (Vv - VA) = Ceq Vv at its end."""
    equivalent = sp.symbols("equivalent")
    solution = sp.solve(sp.Eq(cc * (vv - va), equivalent * vv), equivalent)[0]
    window = (1 - sp.exp(-t / tau)).subs(t, 5 * tau)
    return solution, sp.simplify(window)


# Pi model of a driving-point admittance from its first three moments

def derive_pi():
    pi = s * c_near + 1 / (r_pi + 1 / (s * c_far))
    moments = series(pi, 3)
    solution = sp.solve([sp.Eq(moments[1], y1), sp.Eq(moments[2], y2), sp.Eq(moments[3], y3)],
                        [c_near, r_pi, c_far], dict=True)
    if len(solution) != 1:
        raise SystemExit(f"derive: the pi match has {len(solution)} solutions")
    return solution[0][c_near], solution[0][r_pi], solution[0][c_far]


def derive_far_node():
    """Far node of the pi when its near node follows 1 - exp(-t/tau)."""
    return rational(exponential(tau) / (1 + s * r_pi * c_far))


def derive_branch_capacitance():
    equivalent = sp.symbols("equivalent")
    vb = sp.symbols("vb", real=True)
    # Currents into the pi equal those into one capacitor, integrated over the window
    solution = sp.solve(sp.Eq(equivalent * va, c_near * va + c_far * vb), equivalent)[0]
    return solution, vb


# Victim from the aggressor coupling node to the receiver

def derive_victim():
    aggressor, v1, v2, v3 = sp.symbols("aggressor v1 v2 v3")
    upstream, downstream = r1v + s * l1v, r2v + s * l2v
    equations = [
        sp.Eq(s * cc * (aggressor - v2), s * c2v * v2 + (v2 - v1) / upstream + (v2 - v3) / downstream),
        sp.Eq((v2 - v1) / upstream, v1 / rd + s * c1v * v1),
        sp.Eq((v2 - v3) / downstream, s * c3v * v3),
    ]
    solution = sp.solve(equations, [v1, v2, v3], dict=True)[0]
    return rational(solution[v3] / aggressor)


def derive_dominant_numerator():
    """Numerator of (n0 + n1 s)/(1 + d1 s + d2 s^2) with the first two moments of N(s)/D(s)."""
    f0, f1, e1, d1, d2, k0, k1 = sp.symbols("f0 f1 e1 d1 d2 k0 k1", real=True)
    full = series((f0 + f1 * s) / (1 + e1 * s), 1)
    reduced = series((k0 + k1 * s) / (1 + d1 * s + d2 * s ** 2), 1)
    solution = sp.solve([sp.Eq(full[0], reduced[0]), sp.Eq(full[1], reduced[1])], [k0, k1], dict=True)[0]
    return solution[k0], solution[k1]


def derive_noise():
    """Victim receiver for a coupling node at 1 - exp(-t/tx), through the two-pole victim function."""
    victim = s * (n0 + n1 * s) / (1 + p1 * s + p2 * s ** 2)
    return rational(victim * exponential(tx))


# Coupling-node edge as a delayed exponential with the mean and variance of its slope

def derive_edge_moments():
    """Mean and variance of the slope of the driver's exponential of tx0 through a wire whose normalised
    transfer to the coupling node is 1 + h1 s + h2 s^2 + ..., with the driver's output shielded by rd from a
    wire whose admittance there is y1 s + y2 s^2 + ...

    The shielding is the driver's output through rd over the same output on the wire's lumped total, which the
    exponential of tx0 stands for. Its first moment is zero, so y1 drops out."""
    tx0 = sp.symbols("tx0", positive=True)
    h1, h2 = sp.symbols("h1 h2", real=True)
    shielding = (1 + rd * y1 * s) / (1 + rd * (y1 * s + y2 * s ** 2))
    moments = series((1 + h1 * s + h2 * s ** 2) * shielding / (1 + s * tx0), 2)
    mean, second = -moments[1], 2 * moments[2]
    return sp.simplify(mean), sp.simplify(second - mean ** 2)


def derive_delayed_exponential():
    """Delay and time constant of 1 - exp(-(t - delay)/tau) whose slope has the given mean and variance."""
    delay, tau_edge = sp.symbols("delay tau_edge", positive=True)
    mean, variance = sp.symbols("mean variance", positive=True)
    moments = series(sp.exp(-s * delay) / (1 + s * tau_edge), 2)
    found_mean, found_second = -moments[1], 2 * moments[2]
    solution = sp.solve([sp.Eq(found_mean, mean), sp.Eq(sp.expand(found_second - found_mean ** 2), variance)], [delay, tau_edge],
                        dict=True)
    if len(solution) != 1:
        raise SystemExit(f"derive: the delayed exponential has {len(solution)} solutions")
    return solution[0][delay], solution[0][tau_edge]


# Writing

def code(expression):
    return sp.pycode(sp.simplify(expression))


def function(name, arguments, doc, body):
    lines = [f"def {name}({', '.join(arguments)}):", f'    """{doc}"""']
    lines += [f"    {line}" for line in body]
    return "\n".join(lines)


def coefficient_list(values):
    return "[" + ", ".join(code(value) for value in values) + "]"


def generate():
    denominator, area = derive_coupling_node()
    dominant_first, dominant_second = derive_dominant_numerator()
    r_reduced, c_reduced = derive_quiet_line()
    quiet_numerator, quiet_denominator = derive_quiet_node()
    charge, window = derive_charge_capacitance()
    near, resistance, far = derive_pi()
    far_numerator, far_denominator = derive_far_node()
    branch, _ = derive_branch_capacitance()
    victim_numerator, victim_denominator = derive_victim()
    noise_numerator, noise_denominator = derive_noise()
    edge_mean, edge_variance = derive_edge_moments()
    edge_delay, edge_tau = derive_delayed_exponential()

    functions = [
        function("coupling_node", ["rth", "r1a", "l1a", "c1a", "c"],
                 "Ascending denominator of V2/Vin; the numerator is 1.",
                 [f"return {coefficient_list(denominator)}"]),
        function("area_time_constant", ["tr", "rth", "r1a", "l1a", "c1a", "c"],
                 "Time constant of the exponential with the same area above it as V2.",
                 [f"return {code(area)}"]),
        function("quiet_line", ["y0", "y1", "l_line"],
                 "Series resistance and shunt capacitance of the reduced quiet line.",
                 [f"return {code(r_reduced)}, {code(c_reduced)}"]),
        function("quiet_node", ["cc", "c_line", "r_line", "l_line", "tau"],
                 "Ascending numerator and denominator of the quiet line's coupling node.",
                 [f"return {coefficient_list(quiet_numerator)}, {coefficient_list(quiet_denominator)}"]),
        function("charge_capacitance", ["cc", "va", "vv"],
                 "Capacitance that draws the charge of Cc at the end of the window.",
                 [f"return {code(charge)}"]),
        function("window_level", [], "Level of the exponential at five time constants.",
                 [f"return {code(window)}"]),
        function("pi_from_moments", ["y1", "y2", "y3"],
                 "Near capacitance, resistance and far capacitance of the pi.",
                 [f"return {code(near)}, {code(resistance)}, {code(far)}"]),
        function("far_node", ["r_pi", "c_far", "tau"],
                 "Ascending numerator and denominator of the pi's far node.",
                 [f"return {coefficient_list(far_numerator)}, {coefficient_list(far_denominator)}"]),
        function("branch_capacitance", ["c_near", "c_far", "va", "vb"],
                 "Capacitance that draws the charge of the pi at the end of the window.",
                 [f"return {code(branch)}"]),
        function("victim_function", ["cc", "rd", "r1v", "l1v", "c1v", "c2v", "r2v", "l2v", "c3v"],
                 "Ascending numerator and denominator of the receiver over the aggressor coupling node.",
                 [f"return {coefficient_list(victim_numerator)}, {coefficient_list(victim_denominator)}"]),
        function("dominant_numerator", ["f0", "f1", "e1", "d1", "d2"],
                 "Numerator of the two-pole function with the first two moments of (f0 + f1 s)/(1 + e1 s + ...).",
                 [f"return {code(dominant_first)}, {code(dominant_second)}"]),
        function("noise", ["n0", "n1", "p1", "p2", "tx"],
                 "Ascending numerator and denominator of the receiver noise.",
                 [f"return {coefficient_list(noise_numerator)}, {coefficient_list(noise_denominator)}"]),
        function("edge_moments", ["tx0", "rd", "y2", "h1", "h2"],
                 "Mean and variance of the coupling-node edge's slope, the driver's exponential shielded by rd and through the wire.",
                 [f"return {code(edge_mean)}, {code(edge_variance)}"]),
        function("delayed_exponential", ["mean", "variance"],
                 "Delay and time constant of the exponential edge with that mean and variance of its slope.",
                 [f"return {code(edge_delay)}, {code(edge_tau)}"]),
    ]
    header = '"""4-pi expressions, generated by deltanoise/fourpi/derive.py with sympy; do not edit."""\n\nimport math\n\n\n'
    return header + "\n\n\n".join(functions) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="derive")
    parser.add_argument("--check", action="store_true", help="compare with the committed file instead of writing it")
    options = parser.parse_args(argv)
    text = generate()
    if options.check:
        if OUTPUT.read_text() != text:
            print(f"derive: {OUTPUT} differs from a fresh derivation", file=sys.stderr)
            return 1
        print(f"derive: {OUTPUT} equals a fresh derivation")
        return 0
    OUTPUT.write_text(text)
    print(f"derive: wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
