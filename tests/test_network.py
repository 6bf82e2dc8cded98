"""Network deck writer."""

import math
from pathlib import Path

import numpy
import pytest

from deltanoise import network, spice
from deltanoise.network import (Branch, Capacitor, CurrentSource, Exponential, Mutual, Network, NetworkError,
                                Piecewise, Resistor, VoltageSource)

NANO = 1e-9


def coupled_pair(mutual, first=1 * NANO, second=4 * NANO):
    circuit = Network("coupled pair")
    circuit.add(Branch("a", "a1", "a2", 10.0, first))
    circuit.add(Branch("b", "b1", "b2", 20.0, second))
    circuit.add(Mutual("ab", "a", "b", mutual))
    return circuit


def coupling_of(circuit):
    line, = [line for line in network.element_lines(circuit) if line.startswith("K")]
    return float(line.split()[-1])


# Write each element kind

def test_each_element_kind_writes_its_lines():
    circuit = Network("every kind")
    circuit.add(VoltageSource("in", "in", Exponential(0.0, 1.0, 150e-12, 10e-12)))
    circuit.add(CurrentSource("kick", "x", Piecewise(((0.0, 0.0), (100e-12, 1e-3)))))
    circuit.add(Resistor("drive", "in", "x", 200.0))
    circuit.add(Capacitor("x", "x", "0", 50e-15))
    circuit.add(Branch("line", "x", "y", 120.0, 1.5 * NANO))
    circuit.add(Branch("plain", "y", "z", 30.0, 0.0))
    circuit.add(Branch("bare", "z", "w", 0.0, 2 * NANO))
    circuit.add(Mutual("1", "line", "bare", 1.5 * NANO))
    assert network.element_lines(circuit) == [
        "Vin in 0 EXP(0 1 1e-11 1.5e-10 1 1)",
        "Ikick 0 x PWL(0 0 1e-10 0.001)",
        "Rdrive in x 200",
        "Cx x 0 5e-14",
        "Rline x line_rl 120",
        "Lline line_rl y 1.5e-09",
        "Rplain y z 30",
        "Lbare z w 2e-09",
        f"K1 Lline Lbare {1.5 / math.sqrt(1.5 * 2):.12g}",
    ]


def test_deck_has_title_elements_transient_and_outputs():
    circuit = Network("small rc")
    circuit.add(VoltageSource("in", "in", Exponential(0.0, 1.0, 20e-12, 5e-12)))
    circuit.add(Resistor("1", "in", "out", 1000.0))
    circuit.add(Capacitor("1", "out", "0", 20e-15))
    lines = network.deck(circuit, 2e-9, 1e-12, ["v(in)", "v(out)"]).split("\n")
    assert lines[0] == "* small rc"
    assert lines[1] == spice.options_line()
    assert "R1 in out 1000" in lines and "C1 out 0 2e-14" in lines
    assert "tran 1e-12 2e-09 0 1e-12" in lines
    assert "wrdata network.dat v(in) v(out)" in lines
    assert lines[-2:] == [".end", ""]


# Bound the coupling factor

@pytest.mark.parametrize("mutual, factor", [(1.5 * NANO, 0.75), (-1.5 * NANO, -0.75)], ids=["positive", "negative"])
def test_coupling_factor_is_mutual_over_geometric_mean(mutual, factor):
    assert coupling_of(coupled_pair(mutual)) == pytest.approx(factor, rel=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive", "negative"])
def test_mutual_at_and_just_inside_the_geometric_mean_is_written(sign):
    assert coupling_of(coupled_pair(sign * 2 * NANO)) == pytest.approx(sign)
    assert coupling_of(coupled_pair(sign * 2 * NANO * (1 - 1e-9))) == pytest.approx(sign * (1 - 1e-9), rel=1e-12)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive", "negative"])
def test_mutual_just_past_the_geometric_mean_is_refused(sign):
    with pytest.raises(NetworkError, match="geometric mean"):
        network.element_lines(coupled_pair(sign * 2 * NANO * (1 + 1e-9)))


def test_mutual_of_a_missing_or_plain_branch_is_refused():
    circuit = coupled_pair(1 * NANO)
    circuit.add(Mutual("ax", "a", "nowhere", 0.5 * NANO))
    with pytest.raises(NetworkError, match="no branch nowhere"):
        network.element_lines(circuit)

    circuit = Network("plain branch")
    circuit.add(Branch("a", "a1", "a2", 10.0, 1 * NANO))
    circuit.add(Branch("b", "b1", "b2", 10.0, 0.0))
    circuit.add(Mutual("ab", "a", "b", 0.0))
    with pytest.raises(NetworkError, match="without inductance"):
        network.element_lines(circuit)


# Refuse values no passive network has

@pytest.mark.parametrize("element", [
    Resistor("1", "a", "0", -1.0),
    Capacitor("1", "a", "0", -1e-15),
    Branch("1", "a", "b", -1.0, 1 * NANO),
    Branch("1", "a", "b", 1.0, -1 * NANO),
    Resistor("1", "a", "0", math.nan),
    Capacitor("1", "a", "0", math.inf),
    Branch("1", "a", "b", 1.0, math.nan),
], ids=["negative-r", "negative-c", "negative-branch-r", "negative-l", "nan-r", "infinite-c", "nan-l"])
def test_negative_or_garbled_value_is_refused(element):
    circuit = Network("bad value")
    circuit.add(element)
    with pytest.raises(NetworkError):
        network.element_lines(circuit)


def test_garbled_mutual_is_refused():
    with pytest.raises(NetworkError):
        network.element_lines(coupled_pair(math.nan))


# Refuse names taken twice

@pytest.mark.parametrize("first, second", [
    (Resistor("1", "a", "0", 1.0), Resistor("1", "b", "0", 2.0)),
    (Resistor("x", "a", "0", 1.0), Branch("x", "a", "b", 1.0, 1 * NANO)),
    (Branch("x", "a", "b", 1.0, 1 * NANO), Resistor("X", "a", "0", 1.0)),
    (VoltageSource("in", "a", Piecewise(((0.0, 0.0),))), VoltageSource("IN", "b", Piecewise(((0.0, 0.0),)))),
], ids=["resistors", "resistor-then-branch", "branch-then-resistor", "sources-in-other-case"])
def test_name_defined_twice_is_refused(first, second):
    circuit = Network("twice")
    circuit.add(first)
    with pytest.raises(NetworkError, match="defined twice"):
        circuit.add(second)


def test_one_name_on_different_kinds_is_taken():
    circuit = Network("shared name")
    circuit.add(Resistor("1", "a", "0", 1.0))
    circuit.add(Capacitor("1", "a", "0", 1e-15))
    circuit.add(CurrentSource("1", "a", Piecewise(((0.0, 0.0),))))
    assert network.element_lines(circuit)[:2] == ["R1 a 0 1", "C1 a 0 1e-15"]


# Delay the exponential source

@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_exponential_without_positive_delay_is_refused_in_a_deck(delay):
    circuit = Network("zero delay")
    circuit.add(VoltageSource("in", "in", Exponential(0.0, 1.0, 20e-12, delay)))
    circuit.add(Resistor("1", "in", "0", 1000.0))
    with pytest.raises(NetworkError, match="positive delay"):
        network.deck(circuit, 1e-9, 1e-12, ["v(in)"])


def test_exponential_with_a_tiny_delay_is_written():
    assert Exponential(0.0, 1.0, 20e-12, 1e-18).spice() == "EXP(0 1 1e-18 2e-11 1 1)"


# Check the mutual sign in ngspice

RAMP_TIME = 100e-12
RAMP_CURRENT = 1e-3
LINE_OHMS = 50.0
LINE_HENRIES = 1.5 * NANO
VICTIM_HENRIES = 2.5 * NANO
MUTUAL_HENRIES = 1.2 * NANO
NEAR_OHMS = 100.0
FAR_OHMS = 150.0
SAMPLE_TIME = 60e-12


def _ends(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["near", "far"])
    return {name: float(numpy.interp(parameters["at"], wave["time"], wave[name])) for name in ("near", "far")}


def inductive_pair(mutual):
    circuit = Network("two lines with mutual inductance only")
    circuit.add(CurrentSource("ramp", "a1", Piecewise(((0.0, 0.0), (RAMP_TIME, RAMP_CURRENT)))))
    circuit.add(Branch("aggressor", "a1", "a2", LINE_OHMS, LINE_HENRIES))
    circuit.add(Resistor("end", "a2", "0", LINE_OHMS))
    circuit.add(Branch("victim", "near", "far", LINE_OHMS, VICTIM_HENRIES))
    circuit.add(Resistor("near", "near", "0", NEAR_OHMS))
    circuit.add(Resistor("far", "far", "0", FAR_OHMS))
    circuit.add(Mutual("1", "aggressor", "victim", mutual))
    return circuit


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["aiding", "opposing"])
def test_mutual_sign_in_ngspice_matches_the_loop_equation(sign, tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    text = network.deck(inductive_pair(sign * MUTUAL_HENRIES), 90e-12, 0.5e-12, ["v(near)", "v(far)"])
    print(f"ngspice: victim ends at {SAMPLE_TIME * 1e12:g} ps, mutual {sign * MUTUAL_HENRIES:g} H")
    found = spice.run(text, _ends, {"at": SAMPLE_TIME}).need("mutual sign deck")

    # Solve the settled victim loop
    emf = sign * MUTUAL_HENRIES * RAMP_CURRENT / RAMP_TIME
    near_to_far = -emf / (NEAR_OHMS + LINE_OHMS + FAR_OHMS)
    near = -NEAR_OHMS * near_to_far
    far = FAR_OHMS * near_to_far
    assert (near, far) == pytest.approx((sign * 4.0e-3, sign * -6.0e-3), rel=1e-12)

    assert found["near"] == pytest.approx(near, rel=0.01)
    assert found["far"] == pytest.approx(far, rel=0.01)


# Values that only a simulator would refuse

@pytest.mark.parametrize("waveform, message", [
    (Exponential(0.0, 1.0, 0.0, 1e-12), "time constant"),
    (Piecewise(()), "rising times"),
    (Piecewise(((0.0, 0.0), (2e-12, 1.0), (1e-12, 1.0))), "rising times"),
], ids=["no-time-constant", "no-points", "time-goes-back"])
def test_garbled_waveform_is_refused_in_a_deck(waveform, message):
    circuit = Network("garbled source")
    circuit.add(VoltageSource("in", "in", waveform))
    circuit.add(Resistor("1", "in", "0", 100.0))
    with pytest.raises(NetworkError, match=message):
        network.element_lines(circuit)


def test_resistor_without_resistance_is_refused():
    circuit = Network("short")
    circuit.add(Resistor("1", "a", "0", 0.0))
    with pytest.raises(NetworkError, match="no resistance"):
        network.element_lines(circuit)


def test_branch_without_resistance_or_inductance_is_refused():
    circuit = Network("short branch")
    circuit.add(Branch("1", "a", "b", 0.0, 0.0))
    with pytest.raises(NetworkError, match="neither resistance nor inductance"):
        network.element_lines(circuit)


def test_mutual_of_a_branch_with_itself_is_refused():
    circuit = Network("self coupling")
    circuit.add(Branch("a", "a1", "a2", 10.0, NANO))
    circuit.add(Mutual("aa", "a", "a", 0.5 * NANO))
    with pytest.raises(NetworkError, match="to itself"):
        network.element_lines(circuit)


def test_node_named_as_an_inner_node_is_refused():
    circuit = Network("inner name")
    circuit.add(Branch("a", "a1", "a2", 10.0, NANO))
    circuit.add(Capacitor("x", "a_rl", "0", 1e-15))
    with pytest.raises(NetworkError, match="inner node"):
        network.element_lines(circuit)


@pytest.mark.parametrize("third, passive", [(0.61, False), (-0.9, False), (0.63, True), (1.0, True)],
                         ids=["just-past", "opposed", "just-inside", "fully-coupled"])
def test_three_coupled_branches_must_be_passive(third, passive):
    # With k12 = k13 = 0.9 the coupling matrix turns singular at k23 = 0.62, and k = 1 everywhere is singular too
    circuit = Network("three coupled branches")
    for name in ("a", "b", "c"):
        circuit.add(Branch(name, f"{name}1", f"{name}2", 10.0, NANO))
    first = 1.0 if third == 1.0 else 0.9
    circuit.add(Mutual("ab", "a", "b", first * NANO))
    circuit.add(Mutual("ac", "a", "c", first * NANO))
    circuit.add(Mutual("bc", "b", "c", third * NANO))
    if passive:
        assert len(network.element_lines(circuit)) == 9
    else:
        with pytest.raises(NetworkError, match="not passive"):
            network.element_lines(circuit)
