"""Closed form on sampled nets."""

import csv
import math
import types
from pathlib import Path

import numpy
import pytest

from deltanoise import closed_form, linear, measure, netfile, receivers, sample, thevenin
from deltanoise.fourpi import expressions, nets, reduce
from deltanoise.fourpi.evaluate import FourPiError
from deltanoise.fourpi.evaluate import Rational, glitch
from deltanoise.network import Branch, Capacitor, Exponential, Network, Resistor, VoltageSource

CASES = Path(__file__).parent / "cases"
VDD = 1.8
A21OI = "sky130_fd_sc_hd__a21oi_1"
BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"

# Sources and holders far apart between edges and rails, so that a swap shows
SOURCES = {"rise": (150.0, 20.0, 30.0), "fall": (600.0, 80.0, 55.0)}
HOLDERS = {"low": 1500.0, "high": 800.0}
RECEIVER_FF = {0: 4.3, 1: 3.7}

STEP_SHARE = 0.05
STEP_FLOOR = 2e-12


# Synthetic driver models

def linear_curve(ohm):
    return {"step_v": 0.001, "current_a": [index * 0.001 / ohm for index in range(round(VDD / 0.001) + 1)]}


def table(value, slews, loads, taus):
    return [[[value] * len(taus) for _ in loads] for _ in slews]


def node_times(rth, tr, loads, taus):
    """The coupling-node time constants of one source behind both couplings of the fit, on every node of a grid
    of one slew."""
    def tx(load, tau, couple):
        return reduce.coupling_time_constant(thevenin.check_template(rth, tr, load, tau, couple)) * 1e12
    return [[[tx(load, tau, couple) for tau in taus] for load in loads] for couple in thevenin.sources.COUPLES_FF]


def synthetic_set(slews=(10.0, 500.0), loads=(0.5, 2000.0), taus=(1.0, 1e4)):
    """Driver models of three cells with one source per edge and linear holders. The tables hold the time
    constants of that source at their nodes; the autouse fixture below reads the source itself."""
    data = {"set": "tt", "hash": "0" * 64, "grid": {"slews_ps": list(slews), "taus_ps": list(taus)}, "cells": {}}
    times = {edge: node_times(rth, tr, loads, taus) for edge, (rth, tr, _) in SOURCES.items()}
    for cell in (A21OI, BUF, INV):
        edges = {edge: {"rth_ohm": table(rth, slews, loads, taus), "tr_ps": table(tr, slews, loads, taus),
                        "tx_ps": [times[edge][0]] * len(slews), "light_tx_ps": [times[edge][1]] * len(slews),
                        "offset_ps": table(offset, slews, loads, taus)} for edge, (rth, tr, offset) in SOURCES.items()}
        hold = {rail: {"curve": linear_curve(ohm), "rd_ohm": ohm, "output_ff": 2.0, "step_ff": 1.5} for rail, ohm in HOLDERS.items()}
        data["cells"][cell] = {"loads_ff": list(loads), "edges": edges, "hold": hold}
    return data


@pytest.fixture(autouse=True)
def constant_sources(monkeypatch):
    """Hand the closed form the synthetic set's one source per edge wherever the lookup accepts the point.

    A source interpolated between the time constants of the grid's nodes is only near the source they came from,
    and these tests hold the closed form on nets to hand calculations with that source. The lookup itself is
    tested in tests/test_thevenin_units.py."""
    looked_up = thevenin.source

    def source(data, cell, edge, slew_ps, load_ff, tau_ps):
        found = looked_up(data, cell, edge, slew_ps, load_ff, tau_ps)
        table = data["cells"][cell]["edges"][edge]
        return found | {"rth_ohm": table["rth_ohm"][0][0][0], "tr_ps": table["tr_ps"][0][0][0], "offset_ps": table["offset_ps"][0][0][0]}

    monkeypatch.setattr(thevenin, "source", source)


def measured_pins(net):
    pins = closed_form.receiver_pins(net)
    return pins, {pin: {"ac_ff": RECEIVER_FF[pin.level], "step_ff": RECEIVER_FF[pin.level]}
                  for wire_pins in pins.values() for pin in wire_pins}


def point_of(name, values, data=None):
    net = netfile.load(CASES / f"{name}.yaml")
    drivers = sample.driver_figures(data or synthetic_set())
    return sample.prepare(net, 0, values, "nom", drivers)


ONE = {"victim.length_um": 110.0, "agg.spacing_um": 0.2, "stimulus.aggressor_slew_ps": 60.0, "stimulus.victim_slew_ps": 80.0}
TWO = {"victim.length_um": 90.0, "agg.spacing_um": 0.3, "stimulus.aggressor_slew_ps": 120.0, "stimulus.victim_slew_ps": 50.0}


# The victim function from the sections

def layout(name):
    net = netfile.load(CASES / f"{name}.yaml")
    return sample.layout(net.resolve({"stimulus.aggressor_slew_ps": 30.0}))


def state_space_glitch(found, ratio, holding_ohm, tx):
    """The victim's sections as the layout holds them, each quiet coupling capacitor put to ground at ratio,
    driven through the total coupling from an exponential at the aggressor's coupling node."""
    circuit = Network("victim sections")
    circuit.add(VoltageSource("aggressor", "a", Exponential(0.0, 1.0, tx, 1e-12)))
    circuit.add(Capacitor("cc", "a", found.coupling_nodes["victim"], nets.coupling_between(found, "victim", "agg")))
    for name, (kind, nodes, value) in found.elements.items():
        if kind == "L" and name.startswith("Lvictim_"):
            circuit.add(Branch(name[1:], found.elements[f"R{name[1:]}"][1][0], nodes[1], found.elements[f"R{name[1:]}"][2], value))
    for (node,), value in found.ground.items():
        if node.startswith("victim_"):
            circuit.add(Capacitor(f"g_{node}", node, "0", value))
    for (first, second), value in found.coupling.items():
        for mine, other in ((first, second), (second, first)):
            if mine.startswith("victim_") and other.startswith("quiet_"):
                circuit.add(Capacitor(f"q_{first}_{second}", mine, "0", ratio * value))
    circuit.add(Resistor("hold", "victim_0", "0", holding_ohm))
    circuit.add(Capacitor("out", "victim_0", "0", 5e-15))
    circuit.add(Capacitor("receiver", found.ends["victim"], "0", 4e-15))
    wave = linear.solve(circuit, 3e-9, 0.2e-12, [found.ends["victim"]])
    found_glitch = measure.glitch(wave["time"], wave[found.ends["victim"]], 0.0)
    return found_glitch["peak"], found_glitch["peak_time"] - 1e-12, found_glitch["width"]


def sectioned_glitch(found, ratio, holding_ohm, tx, reverse=False):
    ladder = nets.wire_ladder(found, "victim").added(0, capacitance=5e-15, conductance=1 / holding_ohm)
    ladder = ladder.added(len(ladder.capacitance) - 1, capacitance=4e-15)
    shares = nets.coupling_at(found, "victim", "quiet")
    ladder = ladder.spread([ratio * value for value in (shares[::-1] if reverse else shares)])
    node = nets.node_index(found, "victim", found.coupling_nodes["victim"])
    function = nets.victim_function(ladder, node, nets.coupling_between(found, "victim", "agg"))
    found_glitch = glitch(Rational(*expressions.noise(*function.receiver, tx)))
    return found_glitch.peak, found_glitch.peak_time, found_glitch.width


def step_ratio(model, solved):
    """Worst of peak, time and width errors over their allowance of 5% or 2 ps."""
    peak = abs(model[0] / solved[0] - 1) / STEP_SHARE
    times = [abs(a - b) / max(STEP_SHARE * b, STEP_FLOOR) for a, b in zip(model[1:], solved[1:])]
    return max(peak, *times)


@pytest.mark.parametrize("name", ["quiet_driver_end", "quiet_receiver_end"])
@pytest.mark.parametrize("holding_ohm", [150.0, 1500.0])
def test_victim_function_follows_its_sections(name, holding_ohm):
    found = layout(name)
    solved = state_space_glitch(found, 0.8, holding_ohm, 30e-12)
    model = sectioned_glitch(found, 0.8, holding_ohm, 30e-12)
    ratio = step_ratio(model, solved)
    print(f"{name}, held by {holding_ohm:g} ohm: peak {model[0]:.5g} against {solved[0]:.5g}, time {model[1] * 1e12:.2f} ps "
          f"against {solved[1] * 1e12:.2f} ps, width {model[2] * 1e12:.2f} ps against {solved[2] * 1e12:.2f} ps, ratio {ratio:.3f}")
    assert ratio <= 1


@pytest.mark.parametrize("name", ["quiet_driver_end", "quiet_receiver_end"])
def test_reversed_spread_misses_the_sections(name):
    found = layout(name)
    solved = state_space_glitch(found, 0.8, 150.0, 30e-12)
    ratio = step_ratio(sectioned_glitch(found, 0.8, 150.0, 30e-12, reverse=True), solved)
    print(f"{name}: a quiet line spread in reverse gives ratio {ratio:.2f}")
    assert ratio > 1


def test_quiet_coupling_lies_where_the_quiet_line_runs():
    found = layout("quiet_receiver_end")
    shares = nets.coupling_at(found, "victim", "quiet")
    count = len(shares) - 1
    assert sum(shares) == pytest.approx(nets.coupling_between(found, "victim", "quiet"), rel=1e-12)
    assert all(value == 0 for value in shares[:round(0.7 * count)])
    assert all(value > 0 for value in shares[round(0.7 * count) + 1:])


def test_spread_lies_on_the_nodes_that_the_layout_couples():
    """The capacitance added at each victim node is the ratio times the layout's own coupling there, so a
    spread shifted by one section fails."""
    point = point_of("quiet_receiver_end", {"stimulus.aggressor_slew_ps": 30.0})
    found = point.found
    template = nets.net_template(found, "agg", {}, 5e-15, {"quiet": (2000.0, 2e-15)})
    source = {"rth_ohm": 200.0, "tr_s": 20e-12, "offset_s": 0.0}
    tx, (ratios, *_, ladder), _ = nets._solve(template, 150.0, lambda tau: source)
    held = template.victim.added(0, conductance=1 / 150.0)
    for index, node in enumerate(nets.wire_nodes(found, "victim")):
        coupled = sum(value for pair, value in found.coupling.items() if node in pair and any(end.startswith("quiet_") for end in pair))
        assert ladder.capacitance[index] - held.capacitance[index] == pytest.approx(ratios[0] * coupled, rel=1e-12, abs=1e-24)
    print(f"quiet_receiver_end: ratio {ratios[0]:.3f} over {sum(value > 0 for value in template.quiet[0].at_nodes)} coupled nodes")


def test_quiet_line_is_entered_at_the_centre_of_its_coupling():
    found = layout("quiet_receiver_end")
    template = nets.net_template(found, "agg", {}, 5e-15, {"quiet": (2000.0, 2e-15)})
    count = len(nets.wire_nodes(found, "quiet")) - 1
    assert template.quiet[0].node == round(0.85 * count)
    found = layout("quiet_driver_end")
    assert nets.net_template(found, "agg", {}, 5e-15, {"quiet": (2000.0, 2e-15)}).quiet[0].node == round(0.15 * count)


# Part beyond the aggressor's coupling node

def test_part_beyond_the_coupling_node_is_the_template_downstream():
    """A plain wire beyond its coupling node against the template's own downstream reduction."""
    found = layout("quiet_receiver_end")
    node = found.coupling_nodes["agg"]
    cut = nets.node_index(found, "agg", node)
    skip = found.section_ground[("agg", cut - 1)] / 2
    series = nets.tree_admittance(found, "agg", node, {found.ends["agg"]: 3e-15}, skip_f=skip)
    line = nets.split_line(found, "agg", node, 100.0, 3e-15)
    for tau in (5e-12, 50e-12, 500e-12):
        assert reduce.pi_capacitance(series, tau) == pytest.approx(reduce.downstream_capacitance(line, (), tau), rel=0.05)


def test_short_wire_beyond_the_coupling_node_at_rc_min():
    """quiet_shielded at RC corner min, where the wire's inductance would turn the pi's third moment negative."""
    net = netfile.load(CASES / "quiet_shielded.yaml")
    data = synthetic_set()
    point = sample.prepare(net, 0, {"victim.length_um": 1300.0, "agg.spacing_um": 0.28, "stimulus.aggressor_slew_ps": 30.0}, "min",
                           sample.driver_figures(data))
    pins, measured = measured_pins(net)
    for edge in ("rise", "fall"):
        model = closed_form.glitch(point, data, measured, pins, edge, VDD)
        print(f"quiet_shielded at rc min {edge}: peak {model['peak_v'] * 1e3:.2f} mV")
        assert 0 < model["peak_v"] < VDD


def test_pi_that_is_not_an_rc_network_is_refused():
    with pytest.raises(FourPiError, match="not an RC network"):
        reduce.pi_capacitance(numpy.array([0.0, 10e-15, -2e-27, -6.2e-39]), 20e-12)


# Aggressor near the victim's receiver

@pytest.mark.parametrize("length", [300.0, 700.0, 1300.0])
def test_driver_rise_of_an_aggressor_near_the_receiver(length):
    """The rise at the victim's driver starts at zero and never dips below it, and the glitch is reduced."""
    data = synthetic_set()
    point = point_of("aggressor_receiver_end", {"victim.length_um": length, "stimulus.aggressor_slew_ps": 30.0}, data)
    pins, measured = measured_pins(point.net)
    inputs = closed_form.glitch_inputs(point, data, measured, pins, "rise")
    times, values = nets.driver_rise(inputs.template, HOLDERS["low"], inputs.source_of, VDD, 401)
    print(f"aggressor_receiver_end at {length:g} um: driver rise to {values[-1] * 1e3:.2f} mV in {times[-1] * 1e12:.1f} ps, "
          f"least {values.min() * 1e3:.3g} mV")
    # Allow round-off of the matrix exponential, which leaves about 1e-35 V before the rise starts with the
    # numpy and scipy of Python 3.13; the dip that this test guards against was 1.2 mV to 2.6 mV
    assert values[0] == 0 and values.min() >= -1e-15 and values[-1] == values.max() > 0
    for edge in ("rise", "fall"):
        assert closed_form.glitch(point, data, measured, pins, edge, VDD)["peak_v"] > 0


def test_driver_rise_against_the_state_space_solve():
    """The driver's rise in the closed form against the linear solver on the same held sections."""
    found = layout("quiet_receiver_end")
    template = nets.net_template(found, "agg", {found.ends["victim"]: 4e-15}, 5e-15, {})
    source = {"rth_ohm": 200.0, "tr_s": 20e-12, "offset_s": 0.0, "rd_ohm": 100.0}
    times, values = nets.driver_rise(template, 150.0, lambda tau: source, 1.0, 401)
    _, (_, _, _, c_victim, _, c_node, _), _ = nets._solve(template, 150.0, lambda tau: source)
    _, tx = nets.coupling_edge(template, source, c_victim, c_node)
    circuit = Network("held sections")
    circuit.add(VoltageSource("aggressor", "a", Exponential(0.0, 1.0, tx, 1e-12)))
    circuit.add(Capacitor("cc", "a", found.coupling_nodes["victim"], template.cc))
    for name, (kind, nodes, value) in found.elements.items():
        if kind == "L" and name.startswith("Lvictim_"):
            circuit.add(Branch(name[1:], found.elements[f"R{name[1:]}"][1][0], nodes[1], found.elements[f"R{name[1:]}"][2], value))
    for index, farads in enumerate(template.victim.capacitance):
        circuit.add(Capacitor(f"g{index}", f"victim_{index}", "0", farads))
    circuit.add(Resistor("hold", "victim_0", "0", 150.0))
    wave = linear.solve(circuit, times[-1] + 1e-12, 0.05e-12, ["victim_0"])
    solved = numpy.interp(times + 1e-12, wave["time"], wave["victim_0"])
    print(f"driver rise: peak {values[-1] * 1e3:.4f} mV against {solved[-1] * 1e3:.4f} mV")
    assert numpy.max(numpy.abs(values - solved)) < 1e-3 * values.max()


# One point with synthetic driver models

def reduced(name, values, edge="rise", data=None):
    data = data or synthetic_set()
    point = point_of(name, values, data)
    pins, measured = measured_pins(point.net)
    return point, data, pins, measured, closed_form.glitch(point, data, measured, pins, edge, VDD)


def test_point_without_a_quiet_line():
    point, *_, model = reduced("one_aggressor", ONE)
    print(f"one_aggressor: peak {model['peak_v'] * 1e3:.2f} mV, quiet ratios {model['quiet_ratio']!r}")
    assert model["quiet_ratio"] == "" and 0 < model["peak_v"] < VDD and model["width_ps"] > 0


def test_holder_of_a_linear_curve_is_its_own_resistance():
    for edge, rail in closed_form.RAILS.items():
        *_, model = reduced("one_aggressor", ONE, edge)
        assert model["holding_ohm"] == pytest.approx(HOLDERS[rail], rel=1e-9)


def test_reduced_circuit_by_hand():
    # Shield the aggressor by 100 ohm at its high rail, so that its edge keeps a delay
    data = synthetic_set()
    data["cells"][BUF]["hold"]["high"]["rd_ohm"] = 100.0
    point, data, pins, measured, model = reduced("one_aggressor", ONE, data=data)
    prediction, found = model["prediction"], point.found
    rth, tr_ps, offset_ps = SOURCES["rise"]

    # Coupling node and moments of the victim by hand
    node = int(found.coupling_nodes["victim"].rpartition("_")[2])
    upstream = sum(found.elements[f"Rvictim_{index}"][2] for index in range(node))
    cc = sum(value for (first, second), value in found.coupling.items() if {first[:3], second[:3]} == {"vic", "agg"})
    n0, n1, d1, d2 = prediction.function.receiver
    assert n0 == pytest.approx(cc * (HOLDERS["low"] + upstream), rel=1e-9)

    # Area-matched time constant by hand
    agg_node = int(found.coupling_nodes["agg"].rpartition("_")[2])
    r1 = sum(found.elements[f"Ragg_{index}"][2] for index in range(agg_node))
    c_up = sum(found.section_ground[("agg", index)] for index in range(agg_node))
    tx = tr_ps * 1e-12 + rth * (c_up / 2 + prediction.c_node) + r1 * prediction.c_node
    assert prediction.tx == pytest.approx(tx, rel=1e-9)

    # Walk the aggressor's tree from its driver, with the victim's equivalent at the coupling node
    parent, ohms = {}, {}
    for name, (kind, nodes, value) in found.elements.items():
        if kind == "R" and name.startswith("Ragg"):
            far = found.elements[f"L{name[1:]}"][1][1]
            parent[far], ohms[far] = nodes[0], value
    caps = {node: found.ground[(node,)] for node in parent} | {"agg_0": found.ground[("agg_0",)]}
    for node, farads in closed_form.receiver_loads(point.net, found, pins, measured, "rise").items():
        if node in caps:
            caps[node] += farads
    coupling = found.coupling_nodes["agg"]
    caps[coupling] += prediction.c_victim

    def path(node):
        return [node] + (path(parent[node]) if node in parent else [])

    def common(first, second):
        shared = next(node for node in path(first) if node in path(second))
        return sum(ohms[node] for node in path(shared) if node in ohms)

    # Delayed exponential of the edge from the two moments of its spread, by the common-path sums, with the
    # driver's output shielded
    delays = {node: sum(common(node, other) * farads for other, farads in caps.items()) for node in caps}
    second = sum(common(coupling, other) * farads * delays[other] for other, farads in caps.items())
    shielding = 2 * 100.0 * sum(farads * delays[node] for node, farads in caps.items())
    at_driver = tr_ps * 1e-12 + rth * (c_up / 2 + prediction.c_node)
    edge = math.sqrt(at_driver ** 2 + 2 * second - delays[coupling] ** 2 + shielding)
    print(f"shielding {shielding * 1e24:.2f} ps^2 of {edge ** 2 * 1e24:.2f} ps^2")
    assert 0 < edge < at_driver + delays[coupling]
    assert prediction.edge_time_constant == pytest.approx(edge, rel=1e-9)
    assert prediction.edge_delay == pytest.approx(at_driver + delays[coupling] - edge, rel=1e-9)

    # Peak of (n0 + n1 s) / ((1 + d1 s + d2 s^2)(1 + edge s)) by partial fractions on a fine grid
    poles = list(numpy.roots([d2, d1, 1.0])) + [-1 / edge]
    residues = [(n0 + n1 * pole) / (d2 * edge * numpy.prod([pole - other for other in poles if other is not pole])) for pole in poles]
    times = numpy.linspace(0.0, 20 * max(edge, *(abs(1 / pole) for pole in poles)), 400001)
    response = numpy.real(sum(residue * numpy.exp(pole * times) for residue, pole in zip(residues, poles)))
    peak = VDD * response.max()
    print(f"one_aggressor rise: peak {model['peak_v'] * 1e3:.4f} mV, by hand {peak * 1e3:.4f} mV; tx {prediction.tx * 1e12:.3f} ps, "
          f"edge {edge * 1e12:.3f} ps after {prediction.edge_delay * 1e12:.3f} ps")
    assert model["peak_v"] == pytest.approx(peak, rel=1e-4)
    assert model["peak_time_ps"] == pytest.approx(offset_ps + (prediction.edge_delay + times[response.argmax()]) * 1e12, abs=0.01)


@pytest.mark.parametrize("values", [ONE, TWO], ids=["one", "two"])
def test_closed_form_against_the_linear_network(values):
    """A second simulation of the same point, with the same driver models in a whole linear network: a
    factor of 2, a swapped edge or a swapped rail lies far outside the agreement."""
    found = {}
    for edge in ("rise", "fall"):
        point, data, pins, measured, model = reduced("one_aggressor", values, edge)
        inputs = closed_form.glitch_inputs(point, data, measured, pins, edge)
        solved = closed_form.linear_glitch(point, inputs, model["holding_ohm"], model["prediction"].source, VDD)
        error = 100 * (model["peak_v"] / solved["peak_v"] - 1)
        print(f"one_aggressor {edge}: closed form {model['peak_v'] * 1e3:.3f} mV, linear network {solved['peak_v'] * 1e3:.3f} mV, "
              f"{error:+.2f}%")
        assert abs(error) < 10
        found[edge] = model["peak_v"]
    assert found["rise"] / found["fall"] > 1.5


def test_lookup_outside_each_axis_is_refused():
    point, data, pins, measured, model = reduced("one_aggressor", ONE)
    slew, load, tau = point.slews_ps["aggressor"], model["load_ff"], model["time_constant_ps"]
    cases = {"input slew": synthetic_set(slews=(slew * (1 + 1e-6), 500.0)),
             "load": synthetic_set(loads=(load * (1 + 1e-6), 2000.0)),
             "victim time constant": synthetic_set(taus=(1.0, tau * (1 - 1e-6)))}
    for name, data in cases.items():
        with pytest.raises(closed_form.ClosedFormError, match=f"one_aggressor point 0 rise: .*{name} .* lies outside its grid"):
            closed_form.glitch(point, data, measured, pins, "rise", VDD)
        print(f"{name} just outside its axis: refused")

    # The same lookups just inside
    for name, data in {"input slew": synthetic_set(slews=(slew * (1 - 1e-6), 500.0)),
                       "load": synthetic_set(loads=(load * (1 - 1e-6), 2000.0))}.items():
        assert closed_form.glitch(point, data, measured, pins, "rise", VDD)["peak_v"] == pytest.approx(model["peak_v"], rel=1e-9)


def test_receivers_load_their_own_rail():
    net = netfile.load(CASES / "victim_2agg.yaml")
    point = point_of("victim_2agg", ONE | {"stimulus.aggressor_slew_ps": 60.0})
    pins, measured = measured_pins(net)
    ends = point.found.ends
    for edge, level in (("rise", 0), ("fall", 1)):
        loads = closed_form.receiver_loads(net, point.found, pins, measured, edge)
        assert loads[ends["victim"]] == pytest.approx(RECEIVER_FF[level] * 1e-15)
        assert loads[ends["agg"]] == pytest.approx(sum(RECEIVER_FF.values()) / 2 * 1e-15)

        # inv_2 with its input at 0 holds the quiet line high
        assert loads[ends["quiet"]] == pytest.approx(RECEIVER_FF[1] * 1e-15)


# Worst and median

@pytest.mark.parametrize("values, worst", [([3.0, -5.0, 1.0], -5.0), ([-3.0, 5.0, 1.0], 5.0), ([1.0, 5.0, -3.0], 5.0),
                                           ([1.0, -5.0, 3.0], -5.0)])
def test_worst_in_both_orders(values, worst):
    assert closed_form.worst(values) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(closed_form.ClosedFormError):
        closed_form.worst([])
    with pytest.raises(closed_form.ClosedFormError):
        closed_form.worst([1.0, math.nan])


def test_pending_marks_the_models_that_a_glitch_uses():
    keys = ["deltanoise:spec:thevenin_slope_buf_8_rise_ff", "deltanoise:spec:thevenin_holding_a21oi_1_low",
            "deltanoise:spec:thevenin_slope_inv_2_rise_ff", "unbuilt:noise", "tests:thevenin_buf_8_rise"]
    uses = [(BUF, "rise"), (A21OI, "low")]
    assert closed_form.pending_models(keys, "ff", uses) == keys[:2][::-1]
    assert closed_form.pending_models(keys, "tt", uses) == ["deltanoise:spec:thevenin_holding_a21oi_1_low"]
    assert closed_form.pending_models(keys, "tt", [(BUF, "fall")]) == []


# Points files

def written_sample(tmp_path, count=3, seed=5):
    net_path = CASES / "one_aggressor.yaml"
    net = netfile.load(net_path)
    values = sample.latin_hypercube(net, count, seed)
    digest = closed_form.hashlib.sha256(net_path.read_bytes()).hexdigest()[:16]
    rows = []
    for index, drawn in enumerate(values):
        row = {"point": index, "status": "ok", "reason": ""} | {key: f"{value:.6g}" for key, value in drawn.items()}
        row |= {f"{name}_{edge}_{unit}": "0.1" if name == "peak" else "100" for name, unit in closed_form.FIGURES for edge in ("rise", "fall")}
        row |= {"net": net.name, "net_hash": digest, "set": "tt", "rc": "nom", "seed": seed, "sections": 8}
        rows.append(row)
    path = tmp_path / "points.csv"
    write_rows(path, rows)
    return net_path, path, rows


def write_rows(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


class Tt:
    name = "tt"
    vdd = VDD


def test_points_file_is_drawn_again_from_its_seed(tmp_path):
    net_path, path, rows = written_sample(tmp_path)
    net, points = closed_form.sampled_points(net_path, closed_form.read_points(path), Tt, sample.driver_figures(synthetic_set()), path)
    assert [point.index for point in points] == [0, 1, 2] and net.name == "one_aggressor"


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(closed_form.ClosedFormError, match="points.csv"):
        closed_form.read_points(tmp_path / "points.csv")


@pytest.mark.parametrize("damage", ["no column", "empty", "two seeds", "numbering"])
def test_garbled_points_file_fails(tmp_path, damage):
    _, path, rows = written_sample(tmp_path)
    if damage == "no column":
        rows = [{key: value for key, value in row.items() if key != "net_hash"} for row in rows]
    elif damage == "two seeds":
        rows[1]["seed"] = 6
    elif damage == "numbering":
        rows[2]["point"] = 7
    if damage == "empty":
        path.write_text("point,status\n")
    else:
        write_rows(path, rows)
    with pytest.raises(closed_form.ClosedFormError):
        closed_form.read_points(path)


@pytest.mark.parametrize("damage", ["value", "net hash", "set"])
def test_points_of_another_sample_fail(tmp_path, damage):
    net_path, path, rows = written_sample(tmp_path)
    if damage == "value":
        rows[1]["victim.length_um"] = "77.7"
    elif damage == "net hash":
        for row in rows:
            row["net_hash"] = "0" * 16
    else:
        for row in rows:
            row["set"] = "ss"
    write_rows(path, rows)
    with pytest.raises(closed_form.ClosedFormError):
        closed_form.sampled_points(net_path, closed_form.read_points(path), Tt, sample.driver_figures(synthetic_set()), path)


def test_figure_that_is_not_a_number_fails(tmp_path):
    _, path, rows = written_sample(tmp_path)
    rows[0]["peak_rise_v"] = "high"
    write_rows(path, rows)
    with pytest.raises(closed_form.ClosedFormError, match="peak_rise_v"):
        closed_form.number(closed_form.read_points(path)[0], "peak_rise_v", path)


def test_receiver_pins_follow_the_net():
    net = netfile.load(CASES / "victim_2agg.yaml")
    pins = closed_form.receiver_pins(net)
    assert [pin.level for pin in pins["victim"]] == [0, 1] and [pin.level for pin in pins["quiet"]] == [1]
    assert pins["agg"][0] == receivers.Pin("sky130_fd_sc_hd__nand3_2", "A", (("B", 1), ("C", 1)), 0)


# The edge at the coupling node

def edge_template(h1, h2, y2=0.0):
    return types.SimpleNamespace(upstream=types.SimpleNamespace(c1=0.0),
                                 tree=types.SimpleNamespace(moments=lambda c_victim: (h1, h2), admittance=lambda c_victim: (1e-12, y2)))


@pytest.mark.parametrize("share, area_matched", [(1 - 1e-3, False), (1 + 1e-3, True)], ids=["just-inside", "just-past"])
def test_edge_whose_spread_passes_its_mean_is_area_matched(share, area_matched):
    """A 20 ps source behind no resistance and a wire of 10 ps Elmore delay: the delayed exponential reaches no
    delay where h2 = h1^2 - tx0 h1 (300 ps^2), and past it the edge is the exponential of its mean, 30 ps."""
    h1, tx0 = -10e-12, 20e-12
    source = {"tr_s": tx0, "rth_ohm": 0.0, "rd_ohm": 100.0}
    delay, time_constant = nets.coupling_edge(edge_template(h1, share * (h1 ** 2 - tx0 * h1)), source, 0.0, 0.0)
    print(f"{'past' if area_matched else 'inside'}: delay {delay * 1e15:.3f} fs, time constant {time_constant * 1e12:.4f} ps")
    if area_matched:
        assert delay == 0 and time_constant == pytest.approx(30e-12, rel=1e-12)
    else:
        assert delay == pytest.approx(0.01e-12, rel=1e-2) and time_constant == pytest.approx(30e-12, rel=1e-3)


def test_shielding_of_the_driver_by_hand():
    """A 30 ps source behind no Rth, a wire of 5 ps Elmore delay and 55 ps^2 of spread, and 200 ps^2 of shielding
    from 500 ohm at the rail and y2 = -2e-25 F s: the variance is 1155 ps^2 about a mean of 35 ps. Twice the
    resistance passes the mean, and y2 of the other sign leaves 755 ps^2."""
    source = {"tr_s": 30e-12, "rth_ohm": 0.0, "rd_ohm": 500.0}
    delay, time_constant = nets.coupling_edge(edge_template(-5e-12, 40e-24, -2e-25), source, 0.0, 0.0)
    print(f"shielded edge: delay {delay * 1e12:.4f} ps, time constant {time_constant * 1e12:.4f} ps")
    assert time_constant == pytest.approx(math.sqrt(1155) * 1e-12, rel=1e-9)
    assert delay == pytest.approx((35 - math.sqrt(1155)) * 1e-12, rel=1e-9)
    assert nets.coupling_edge(edge_template(-5e-12, 40e-24), source, 0.0, 0.0)[1] == pytest.approx(math.sqrt(955) * 1e-12, rel=1e-9)
    assert nets.coupling_edge(edge_template(-5e-12, 40e-24, 2e-25), source, 0.0, 0.0)[1] == pytest.approx(math.sqrt(755) * 1e-12, rel=1e-9)
    assert nets.coupling_edge(edge_template(-5e-12, 40e-24, -2e-25), source | {"rd_ohm": 1000.0}, 0.0, 0.0) == (0.0, pytest.approx(35e-12))


def test_tree_admittance_at_the_driver_by_hand():
    """A driver's output, 100 ohm, 10 fF, 200 ohm, 20 fF with 5 fF more at the far node: y1 is the 35 fF and y2
    is -(100 * 35^2 + 200 * 25^2) ohm fF^2."""
    conductance = ((1 / 100 + 1 / 200, -1 / 200), (-1 / 200, 1 / 200))
    tree = nets.Tree(conductance=conductance, capacitance=(10e-15, 20e-15), node=1)
    y1, y2 = tree.admittance(5e-15)
    assert y1 == pytest.approx(35e-15, rel=1e-12)
    assert y2 == pytest.approx(-(100 * 35e-15 ** 2 + 200 * 25e-15 ** 2), rel=1e-12)


def test_missing_resistance_at_the_rail_fails():
    point, data, pins, measured, _ = reduced("one_aggressor", ONE)
    del data["cells"][BUF]["hold"]["high"]["rd_ohm"]
    with pytest.raises(closed_form.ClosedFormError, match="one_aggressor point 0 rise: .* no resistance of .*buf_8 at its high rail"):
        closed_form.glitch(point, data, measured, pins, "rise", VDD)
    data["cells"][BUF]["hold"]["high"]["rd_ohm"] = "high"
    with pytest.raises(closed_form.ClosedFormError, match="no resistance"):
        closed_form.glitch(point, data, measured, pins, "rise", VDD)
