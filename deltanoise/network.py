"""Linear RLC networks and their ngspice decks."""

import math
from dataclasses import dataclass, field

import numpy

from . import spice


class NetworkError(Exception):
    pass


# Source waveforms

@dataclass(frozen=True)
class Exponential:
    """From start to end with time constant tau, beginning at delay."""

    start: float
    end: float
    tau: float
    delay: float = 0.0

    def check(self):
        if not self.tau > 0:
            raise NetworkError(f"an exponential source needs a positive time constant, not {self.tau:g}")

    def spice(self):
        # ngspice reads a zero EXP delay as one time step, which would shift every edge by that step
        if not self.delay > 0:
            raise NetworkError("an exponential source needs a positive delay in an ngspice deck")

        # The second edge of EXP lies far past any window, so the source never returns
        return f"EXP({self.start:.10g} {self.end:.10g} {self.delay:.10g} {self.tau:.10g} 1 1)"

    def breakpoints(self):
        return [self.delay]


@dataclass(frozen=True)
class Piecewise:
    """Straight segments through (time, value) points, held at the last value."""

    points: tuple

    def check(self):
        times = [time for time, _ in self.points]
        if not times or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise NetworkError("a piecewise source needs points at rising times, with no step and no time that goes back")

    def spice(self):
        return "PWL(" + " ".join(f"{time:.10g} {value:.10g}" for time, value in self.points) + ")"

    def breakpoints(self):
        return [time for time, _ in self.points]


# Elements

@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class Branch:
    """A resistor and an inductor in series, with its current from a to b."""

    name: str
    a: str
    b: str
    ohms: float
    henries: float


@dataclass(frozen=True)
class Mutual:
    """Mutual inductance between two branches; positive when currents from a to b aid."""

    name: str
    first: str
    second: str
    henries: float


@dataclass(frozen=True)
class VoltageSource:
    name: str
    node: str
    waveform: object


@dataclass(frozen=True)
class CurrentSource:
    """Current drawn from ground and pushed into node."""

    name: str
    node: str
    waveform: object


GROUND = "0"

PREFIXES = {Resistor: "R", Capacitor: "C", Branch: "RL", Mutual: "K", VoltageSource: "V", CurrentSource: "I"}


def _spice_names(element):
    return {prefix + element.name.lower() for prefix in PREFIXES[type(element)]}


@dataclass
class Network:
    title: str
    elements: list = field(default_factory=list)

    def add(self, element):
        taken = {name for other in self.elements for name in _spice_names(other)}
        if taken & _spice_names(element):
            raise NetworkError(f"{self.title}: element {element.name} is defined twice")
        self.elements.append(element)
        return element

    def of(self, kind):
        return [element for element in self.elements if isinstance(element, kind)]

    def branch(self, name):
        for element in self.of(Branch):
            if element.name == name:
                return element
        raise NetworkError(f"{self.title}: no branch {name}")

    def nodes(self):
        found = []
        for element in self.elements:
            for node in (getattr(element, "a", None), getattr(element, "b", None), getattr(element, "node", None)):
                if node is not None and node != GROUND and node not in found:
                    found.append(node)
        return found

    def check(self):
        """Refuse values that no passive network has."""
        for element in self.elements:
            for attribute in ("ohms", "farads", "henries"):
                value = getattr(element, attribute, None)
                if value is None:
                    continue
                if not math.isfinite(value):
                    raise NetworkError(f"{self.title}: {element.name} has {attribute} {value}")
                if attribute != "henries" or not isinstance(element, Mutual):
                    if value < 0:
                        raise NetworkError(f"{self.title}: {element.name} has negative {attribute} {value:g}")
        for source in self.of((VoltageSource, CurrentSource)):
            source.waveform.check()
        for resistor in self.of(Resistor):
            if resistor.ohms == 0:
                raise NetworkError(f"{self.title}: {resistor.name} has no resistance")
        for branch in self.of(Branch):
            if branch.ohms == 0 and branch.henries == 0:
                raise NetworkError(f"{self.title}: branch {branch.name} has neither resistance nor inductance")
        inner = {f"{branch.name}_rl" for branch in self.of(Branch)} & set(self.nodes())
        if inner:
            raise NetworkError(f"{self.title}: node {sorted(inner)[0]} takes the name of a branch's inner node")
        for mutual in self.of(Mutual):
            first, second = self.branch(mutual.first), self.branch(mutual.second)
            if first is second:
                raise NetworkError(f"{self.title}: {mutual.name} couples {first.name} to itself")
            if first.henries <= 0 or second.henries <= 0:
                raise NetworkError(f"{self.title}: {mutual.name} couples a branch without inductance")
            if abs(mutual.henries) > math.sqrt(first.henries * second.henries) * (1 + 1e-12):
                raise NetworkError(f"{self.title}: {mutual.name} exceeds the geometric mean of its inductances")
        self.check_passive()
        return self

    def check_passive(self):
        """Refuse an inductance matrix with a negative eigenvalue; k = 1 leaves it singular, which is passive."""
        coupled = sorted({name for mutual in self.of(Mutual) for name in (mutual.first, mutual.second)})
        if len(coupled) < 3:
            return
        index = {name: position for position, name in enumerate(coupled)}
        matrix = numpy.diag([self.branch(name).henries for name in coupled])
        for mutual in self.of(Mutual):
            matrix[index[mutual.first], index[mutual.second]] += mutual.henries
            matrix[index[mutual.second], index[mutual.first]] += mutual.henries
        scale = numpy.sqrt(numpy.diag(matrix))
        least = numpy.linalg.eigvalsh(matrix / numpy.outer(scale, scale))[0]
        if least < -1e-9:
            raise NetworkError(f"{self.title}: the inductance matrix is not passive (least eigenvalue {least:.3g} "
                               "of its coupling coefficients)")

    def breakpoints(self):
        return sorted({time for source in self.of((VoltageSource, CurrentSource)) for time in source.waveform.breakpoints()})


# Deck lines

def element_lines(network):
    """SPICE lines of every element; a branch becomes a resistor and an inductor through an inner node."""
    network.check()
    lines = []
    for element in network.elements:
        if isinstance(element, Resistor):
            lines.append(f"R{element.name} {element.a} {element.b} {element.ohms:.10g}")
        elif isinstance(element, Capacitor):
            lines.append(f"C{element.name} {element.a} {element.b} {element.farads:.10g}")
        elif isinstance(element, Branch):
            if element.henries == 0:
                lines.append(f"R{element.name} {element.a} {element.b} {element.ohms:.10g}")
            elif element.ohms == 0:
                lines.append(f"L{element.name} {element.a} {element.b} {element.henries:.10g}")
            else:
                inner = f"{element.name}_rl"
                lines.append(f"R{element.name} {element.a} {inner} {element.ohms:.10g}")
                lines.append(f"L{element.name} {inner} {element.b} {element.henries:.10g}")
        elif isinstance(element, Mutual):
            first, second = network.branch(element.first), network.branch(element.second)
            coupling = element.henries / math.sqrt(first.henries * second.henries)
            lines.append(f"K{element.name} L{first.name} L{second.name} {coupling:.12g}")
        elif isinstance(element, VoltageSource):
            lines.append(f"V{element.name} {element.node} 0 {element.waveform.spice()}")
        elif isinstance(element, CurrentSource):
            lines.append(f"I{element.name} 0 {element.node} {element.waveform.spice()}")
        else:
            raise NetworkError(f"{network.title}: cannot write {type(element).__name__}")
    return lines


def deck(network, stop, step, outputs, data="network.dat"):
    """A transient deck of the network that writes the named vectors to one file."""
    return spice.template("network.sp").substitute(
        title=network.title, options=spice.options_line(), elements="\n".join(element_lines(network)),
        step=f"{step:.6g}", stop=f"{stop:.6g}", data=data, outputs=" ".join(outputs))
