"""The 4-pi template as a linear network."""

from ..network import Branch, Capacitor, Exponential, Mutual, Network, Resistor, VoltageSource
from .reduce import check

AGGRESSOR_INPUT = "in"
RECEIVER = "v3"

# Start of the aggressor edge, kept off zero for ngspice's EXP source
DELAY = 10e-12
COUPLING = "a2"


def add_line(network, prefix, line, held):
    """Driver, two sections and load of one line, with nodes PREFIX1 to PREFIX3."""
    first, second, third = (f"{prefix}{index}" for index in (1, 2, 3))
    if held:
        network.add(Resistor(f"hold_{prefix}", first, "0", line.driver))
    else:
        network.add(Resistor(f"drive_{prefix}", AGGRESSOR_INPUT, first, line.driver))
    network.add(Capacitor(f"{prefix}1", first, "0", line.c1))
    network.add(Branch(f"{prefix}1", first, second, line.r1, line.l1))
    network.add(Capacitor(f"{prefix}2", second, "0", line.c2))
    network.add(Branch(f"{prefix}2", second, third, line.r2, line.l2))
    network.add(Capacitor(f"{prefix}3", third, "0", line.c3))
    return second, third


def network(template, title="4-pi template", swing=1.0):
    """Every element of the template, the aggressor driven from 0 to swing with time constant tr."""
    check(template)
    circuit = Network(title)
    circuit.add(VoltageSource("agg", AGGRESSOR_INPUT, Exponential(0.0, swing, template.tr, DELAY)))
    _, far = add_line(circuit, "a", template.aggressor, held=False)
    victim_node, _ = add_line(circuit, "v", template.victim, held=True)
    circuit.add(Capacitor("c", COUPLING, victim_node, template.cc))

    # Branch from the aggressor's far node
    previous = far
    for index, section in enumerate(template.branch, 1):
        node = f"b{index}"
        circuit.add(Branch(f"b{index}", previous, node, section.r, section.l))
        circuit.add(Capacitor(f"b{index}", node, "0", section.c))
        previous = node

    # Quiet lines coupled to the victim's coupling node
    for index, quiet in enumerate(template.quiet, 1):
        node, _ = add_line(circuit, f"q{index}_", quiet.line, held=True)
        circuit.add(Capacitor(f"cq{index}", node, victim_node, quiet.cc))

    # Mutuals between parallel sections
    if template.m1:
        circuit.add(Mutual("1", "a1", "v1", template.m1))
    if template.m2:
        circuit.add(Mutual("2", "a2", "v2", template.m2))
    return circuit
