"""Sign-off bench: each reduction step of the closed form on its own circuit."""

import os
import sys
from pathlib import Path

from .. import measure, network, spice
from ..fourpi import evaluate, expressions, reduce
from ..fourpi.circuit import DELAY, RECEIVER, add_line
from ..fourpi.circuit import network as template_network
from ..fourpi.reduce import FourPi, Line, Quiet, Section
from ..network import Branch, Capacitor, Exponential, Network, Piecewise, Resistor, VoltageSource

PERCENT = 5.0
FLOOR = 2e-12
F, P, N = 1e-15, 1e-12, 1e-9
TIMES = ("tx", "peak_time", "width")


def met1(driver, upstream_um, downstream_um, load=2 * F):
    """A line of minimum-width met1: about 0.9 ohm, 0.1 fF and 1.5 pH per micron."""
    return Line(driver, 0.9 * upstream_um, 1.5e-12 * upstream_um, 0.1 * upstream_um * F,
                0.9 * downstream_um, 1.5e-12 * downstream_um, 0.1 * downstream_um * F, load)


# Lines of 100 um to 2 mm of met1, with either side of the coupling node the longer
AREA_CASES = [
    # rth, r1a, l1a, c1a, c, tr
    (1500.0, 90.0, 0.15 * N, 10 * F, 40 * F, 40 * P),
    (200.0, 270.0, 0.45 * N, 25 * F, 120 * F, 20 * P),
    (5000.0, 450.0, 0.75 * N, 40 * F, 150 * F, 300 * P),
]
QUIET_CASES = [
    # line, cc, victim time constant
    (met1(2000.0, 100, 100), 8 * F, 50 * P),
    (met1(8000.0, 1000, 1000), 40 * F, 30 * P),
    (met1(300.0, 300, 300), 25 * F, 100 * P),
    (met1(3000.0, 330, 330), 25 * F, 20 * P),
    (met1(3000.0, 1000, 100), 30 * F, 30 * P),
    (met1(3000.0, 100, 1000), 30 * F, 30 * P),
]
# A long resistive quiet line at a fast edge, where two moments no longer describe it
QUIET_LIMIT_CASE = (Line(10000.0, 2000.0, 3 * N, 200 * F, 2000.0, 3 * N, 200 * F, 2 * F), 60 * F, 20 * P)
BRANCH_CASES = [
    # downstream r2, l2, c_down, load; branch sections; time constant
    ((90.0, 0.15 * N, 10 * F, 2 * F), (Section(30.0, 0.05 * N, 4 * F),) * 8, 40 * P),
    ((450.0, 0.75 * N, 50 * F, 2 * F), (Section(100.0, 0.15 * N, 12 * F),) * 8, 30 * P),
    ((900.0, 1.5 * N, 100 * F, 5 * F), (), 20 * P),
]
VICTIM_CASES = [
    # victim line, cc, coupling-node time constant
    (met1(3000.0, 67, 67, 3 * F), 12 * F, 110 * P),
    (met1(3000.0, 67, 67, 3 * F), 12 * F, 20 * P),
    (met1(1000.0, 330, 330, 3 * F), 30 * F, 50 * P),
    (met1(8000.0, 200, 200), 20 * F, 400 * P),
    (met1(300.0, 500, 500), 80 * F, 10 * P),
    (met1(1000.0, 1000, 1000), 160 * F, 20 * P),
    (met1(2000.0, 1500, 1500), 100 * F, 20 * P),
    (met1(2000.0, 1500, 500), 100 * F, 20 * P),
    (met1(2000.0, 500, 1500), 100 * F, 20 * P),
]
TEMPLATE_CASES = [
    FourPi(Line(1500.0, 60.0, 0.0, 15 * F, 60.0, 0.0, 15 * F, 3 * F),
           Line(3000.0, 60.0, 0.0, 15 * F, 60.0, 0.0, 15 * F, 3 * F), cc=12 * F, tr=40 * P),
    FourPi(met1(200.0, 250, 250), met1(200.0, 250, 250), cc=40 * F, tr=10 * P, m1=0.3 * N, m2=0.3 * N),
    FourPi(met1(1000.0, 1000, 1000), met1(3000.0, 1000, 1000), cc=160 * F, tr=400 * P, m1=1.2 * N, m2=1.2 * N),
    FourPi(met1(1000.0, 500, 500), met1(3000.0, 500, 500), cc=80 * F, tr=100 * P, m1=0.6 * N, m2=0.6 * N),
    FourPi(met1(300.0, 100, 100), met1(2000.0, 1500, 500), cc=16 * F, tr=20 * P,
           quiet=(Quiet(met1(5000.0, 300, 300), 20 * F),), branch=(Section(27.0, 0.045 * N, 3 * F),) * 8),
    FourPi(met1(600.0, 200, 800), met1(1500.0, 800, 200), cc=50 * F, tr=60 * P, m1=0.2 * N, m2=0.5 * N,
           quiet=(Quiet(met1(2000.0, 400, 600), 40 * F),)),
]

# A 100 ps ramp at the coupling node into one-pole victims of 0.4, 1.6 and 6.4 times its area-matched tx
RAMP_PS = 100.0
RAMP_SHARES = (0.4, 1.6, 6.4)
RAMP_COUPLING = 20 * F
RAMP_GROUND = 20 * F


def _source(circuit, node, tau):
    circuit.add(VoltageSource("drive", node, Exponential(0.0, 1.0, tau, DELAY)))


# Circuits of each step

def area_circuit(rth, r1a, l1a, c1a, c, tr):
    circuit = Network("reduced aggressor to its coupling node")
    _source(circuit, "in", tr)
    circuit.add(Resistor("th", "in", "a1", rth))
    circuit.add(Capacitor("a1", "a1", "0", c1a))
    circuit.add(Branch("a1", "a1", "a2", r1a, l1a))
    circuit.add(Capacitor("a2", "a2", "0", c))
    return circuit


def coupled_line(title, line, cc, tau, prefix):
    """A held line whose coupling node is driven through cc by an exponential."""
    circuit = Network(title)
    _source(circuit, "x", tau)
    circuit.add(Capacitor("c", "x", f"{prefix}2", cc))
    add_line(circuit, prefix, line, held=True)
    return circuit


def branch_circuit(downstream, sections, tau):
    r2, l2, c_down, load = downstream
    circuit = Network("downstream part of the aggressor with its branch")
    _source(circuit, "x", tau)
    circuit.add(Branch("d", "x", "d3", r2, l2))
    circuit.add(Capacitor("d3", "d3", "0", c_down / 2 + load))
    previous = "d3"
    for index, section in enumerate(sections, 1):
        circuit.add(Branch(f"b{index}", previous, f"b{index}", section.r, section.l))
        circuit.add(Capacitor(f"b{index}", f"b{index}", "0", section.c))
        previous = f"b{index}"
    return circuit


def ramp_circuit(share):
    circuit = Network("ramp at the coupling node into a one-pole victim")
    circuit.add(VoltageSource("drive", "x", Piecewise(((0.0, 0.0), (DELAY, 0.0), (DELAY + RAMP_PS * P, 1.0)))))
    circuit.add(Capacitor("c", "x", RECEIVER, RAMP_COUPLING))
    circuit.add(Capacitor("v", RECEIVER, "0", RAMP_GROUND))
    circuit.add(Resistor("hold", RECEIVER, "0", ramp_hold(share)))
    return circuit


def ramp_hold(share):
    return share * RAMP_PS * P / 2 / (RAMP_COUPLING + RAMP_GROUND)


# Measurements

def _area(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["node"])
    return {"tx": measure.settled_area(wave["time"], wave["node"], 1.0, start=DELAY, name="coupling node")}


def _charge(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["current"])
    tau = parameters["tau"]
    inside = wave["time"] >= DELAY
    delivered = -measure.charge(wave["time"][inside], wave["current"][inside], DELAY + 5 * tau)
    return {"capacitance": delivered / expressions.window_level()}


def _glitch(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["receiver"])
    found = measure.glitch(wave["time"], wave["receiver"], 0.0, name="victim receiver")
    found["peak_time"] -= DELAY
    return found


def jobs():
    """(step, case, deck, measure, parameters) of every case."""
    found = []
    for index, case in enumerate(AREA_CASES):
        area = expressions.area_time_constant(case[5], *case[:5])
        deck = network.deck(area_circuit(*case), DELAY + 20 * area, min(case[5], case[0] * case[3], case[1] * case[4]) / 200, ["v(a2)"])
        found.append(("area", index, deck, _area, {}))
    for index, (line, cc, tau) in enumerate([*QUIET_CASES, QUIET_LIMIT_CASE]):
        deck = network.deck(coupled_line("quiet line driven through its coupling capacitance", line, cc, tau, "q"),
                            DELAY + 6 * tau, tau / 500, ["i(vdrive)"])
        found.append(("quiet", index, deck, _charge, {"tau": tau}))
    for index, (downstream, sections, tau) in enumerate(BRANCH_CASES):
        deck = network.deck(branch_circuit(downstream, sections, tau), DELAY + 6 * tau, tau / 500, ["i(vdrive)"])
        found.append(("branch", index, deck, _charge, {"tau": tau}))
    for index, (line, cc, tx) in enumerate(VICTIM_CASES):
        slowest = (line.driver + line.r1 + line.r2) * (line.c_up + line.c_down + line.load + cc)
        deck = network.deck(coupled_line("victim driven through cc from an exponential coupling node", line, cc, tx, "v"),
                            DELAY + 20 * (tx + slowest), min(tx, line.r1 * line.c1) / 100, ["v(v3)"])
        found.append(("victim", index, deck, _glitch, {}))
    for index, template in enumerate(TEMPLATE_CASES):
        victim = template.victim
        slowest = (victim.driver + victim.r1 + victim.r2) * (victim.c_up + victim.c_down + victim.load + template.cc)
        tx = reduce.closed_form(template).tx
        deck = network.deck(template_network(template, "whole template"), DELAY + 20 * (tx + slowest), 0.1 * P, [f"v({RECEIVER})"])
        found.append(("template", index, deck, _glitch, {}))
    for index, share in enumerate(RAMP_SHARES):
        deck = network.deck(ramp_circuit(share), DELAY + RAMP_PS * P + 20 * share * RAMP_PS * P, 0.1 * P, [f"v({RECEIVER})"])
        found.append(("ramp", index, deck, _glitch, {}))
    return found


def _ramp_peak(share):
    """Peak of the one-pole victim behind the ramp's area-matched exponential."""
    tau = share * RAMP_PS * P / 2
    numerator, denominator = expressions.noise(RAMP_COUPLING * ramp_hold(share), 0.0, tau, 0.0, RAMP_PS * P / 2)
    return {"peak": evaluate.glitch(evaluate.Rational(numerator, denominator)).peak}


def predicted(step, index):
    """The closed form's value of one case."""
    if step == "area":
        case = AREA_CASES[index]
        return {"tx": expressions.area_time_constant(case[5], *case[:5])}
    if step == "quiet":
        line, cc, tau = [*QUIET_CASES, QUIET_LIMIT_CASE][index]
        return {"capacitance": reduce.quiet_capacitance(line, cc, tau)}
    if step == "branch":
        (r2, l2, c_down, load), sections, tau = BRANCH_CASES[index]
        line = Line(1.0, 0.0, 0.0, c_down, r2, l2, c_down, load)
        return {"capacitance": reduce.downstream_capacitance(line, sections, tau)}
    if step == "template":
        found = reduce.closed_form(TEMPLATE_CASES[index])
        return {"peak": found.peak, "peak_time": found.peak_time, "width": found.width}
    if step == "ramp":
        return _ramp_peak(RAMP_SHARES[index])
    line, cc, tx = VICTIM_CASES[index]
    numerator, denominator = expressions.victim_function(cc, line.driver, line.r1, line.l1, line.c1, line.c2, line.r2, line.l2, line.c3)
    found = evaluate.glitch(evaluate.Rational(*expressions.noise(*reduce.dominant(numerator, denominator), tx)))
    return {"peak": found.peak, "peak_time": found.peak_time, "width": found.width}


def figures(results):
    """Worst ratio of error to allowance per gated figure, and each case's error in percent."""
    ratios = {}
    lines = {}
    limit_index = len(QUIET_CASES)
    for (step, index), measured in results.items():
        expected = predicted(step, index)
        if step == "ramp":
            lines[f"ramp_{RAMP_SHARES[index]:g}_peak_error_pct"] = measure.error_pct(expected["peak"], measured["peak"])
            continue
        for name, value in expected.items():
            error = measure.error_pct(value, measured[name])
            if step == "quiet" and index == limit_index:
                lines["quiet_limit_error_pct"] = error
                continue
            lines[f"{step}_{index + 1}_{name}_error_pct"] = error

            # Print whole templates without a bound, because step 4 changes the edge's shape
            if step == "template":
                continue
            floor = FLOOR if name in TIMES else 0.0
            ratio = measure.allowance_ratio(value, measured[name], PERCENT, floor)
            key = f"victim_{index + 1}" if step == "victim" else f"{step}_{name}"
            ratios.setdefault(key, []).append(ratio)
    for key, values in ratios.items():
        lines[f"{key}_ratio"] = measure.worst(values)
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.environ["DELTANOISE_WORK"] = str(Path(folder) / "work")
    found = jobs()
    print(f"steps: {len(found)} decks", file=sys.stderr)
    outcomes = spice.run_many([(deck, measure_function, parameters) for _, _, deck, measure_function, parameters in found],
                              int(os.environ.get("DELTANOISE_JOBS", "0")) or None)
    results = {(step, index): outcome.need(f"step {step}, case {index + 1}")
               for (step, index, *_), outcome in zip(found, outcomes)}
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
