"""State-space solve of linear RLC networks."""

import math

import numpy
from scipy.linalg import eigh, expm

from .network import (GROUND, Branch, Capacitor, CurrentSource, Exponential, Mutual, NetworkError, Piecewise,
                      Resistor, VoltageSource)

# Share of the largest inductance eigenvalue below which a mode holds no flux (k = 1)
NULL_SHARE = 1e-9


class LinearError(NetworkError):
    pass


def _generator_rows(waveform, start, end):
    """(decay, drive) of w' = decay * w + drive on [start, end] for one source waveform."""
    if isinstance(waveform, Exponential):
        if end <= waveform.delay:
            return 0.0, 0.0
        return -1.0 / waveform.tau, waveform.end / waveform.tau
    if isinstance(waveform, Piecewise):
        points = waveform.points
        for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
            if time_a <= start and end <= time_b:
                return 0.0, (value_b - value_a) / (time_b - time_a)
        return 0.0, 0.0
    raise LinearError(f"unknown waveform {type(waveform).__name__}")


def _initial(waveform):
    """Value at time 0, held before the first point as ngspice holds it."""
    if isinstance(waveform, Exponential):
        return waveform.start
    times = [time for time, _ in waveform.points]
    values = [value for _, value in waveform.points]
    return float(numpy.interp(0.0, times, values))


def _check_start(name, waveform):
    if _initial(waveform) != 0:
        raise LinearError(f"source {name} does not start at 0; shift the network so that every source does")


class System:
    """z' = matrix z on each interval between source breakpoints, with z = [v, j, w, 1]."""

    def __init__(self, network):
        network.check()
        self.network = network
        sources = network.of((VoltageSource, CurrentSource))
        for source in sources:
            _check_start(source.name, source.waveform)
        driven = {source.node: index for index, source in enumerate(sources) if isinstance(source, VoltageSource)}
        if len(driven) != len(network.of(VoltageSource)):
            raise LinearError(f"{network.title}: two voltage sources drive one node")
        self.sources = sources
        self.driven = driven
        self.free = [node for node in network.nodes() if node not in driven]
        free_index = {node: index for index, node in enumerate(self.free)}
        n, p = len(self.free), len(sources)

        # Stamp conductance and capacitance on free and driven nodes
        conductance, conductance_in = numpy.zeros((n, n)), numpy.zeros((n, p))
        capacitance, capacitance_in = numpy.zeros((n, n)), numpy.zeros((n, p))
        inductive = [branch for branch in network.of(Branch) if branch.henries > 0]
        resistive = [(element.a, element.b, element.ohms) for element in network.of(Resistor)]
        resistive += [(branch.a, branch.b, branch.ohms) for branch in network.of(Branch) if branch.henries == 0]

        def stamp(matrix, matrix_in, a, b, value):
            for node, other, sign in ((a, b, 1.0), (b, a, 1.0)):
                if node not in free_index:
                    continue
                row = free_index[node]
                matrix[row, row] += sign * value
                if other in free_index:
                    matrix[row, free_index[other]] -= value
                elif other in driven:
                    matrix_in[row, driven[other]] -= value

        for a, b, ohms in resistive:
            if ohms <= 0:
                raise LinearError(f"{network.title}: a branch from {a} to {b} has neither resistance nor inductance")
            stamp(conductance, conductance_in, a, b, 1.0 / ohms)
        for element in network.of(Capacitor):
            stamp(capacitance, capacitance_in, element.a, element.b, element.farads)
        for node, row in free_index.items():
            if capacitance[row, row] <= 0:
                raise LinearError(f"{network.title}: node {node} has no capacitance, which the state-space solve needs")

        # Incidence of the inductive branches, current from a to b
        m = len(inductive)
        incidence, incidence_in = numpy.zeros((n, m)), numpy.zeros((p, m))
        for column, branch in enumerate(inductive):
            for node, sign in ((branch.a, 1.0), (branch.b, -1.0)):
                if node in free_index:
                    incidence[free_index[node], column] = sign
                elif node in driven:
                    incidence_in[driven[node], column] = sign
        names = {branch.name: column for column, branch in enumerate(inductive)}
        inductance = numpy.diag([branch.henries for branch in inductive])
        for mutual in network.of(Mutual):
            first, second = names[mutual.first], names[mutual.second]
            inductance[first, second] += mutual.henries
            inductance[second, first] += mutual.henries
        resistance = numpy.diag([branch.ohms for branch in inductive])

        # Split the currents into modes that hold flux and modes that only carry a constraint
        if m:
            values, vectors = eigh(inductance)
            flux = values > NULL_SHARE * values[-1]
        else:
            values, vectors, flux = numpy.zeros(0), numpy.zeros((0, 0)), numpy.zeros(0, bool)
        modes, null = vectors[:, flux], vectors[:, ~flux]
        if null.shape[1]:
            constraint = null.T @ resistance @ null
            if numpy.linalg.cond(constraint) > 1e12:
                raise LinearError(f"{network.title}: fully coupled branches without resistance")
            projector = null @ numpy.linalg.solve(constraint, null.T)
        else:
            projector = numpy.zeros((m, m))
        k = modes.shape[1]

        # Currents as i = T j + P e, with e the branch voltages from the nodes
        transfer = (numpy.eye(m) - projector @ resistance) @ modes
        self.layout = (n, k, p)
        size = n + k + p + 1
        base = numpy.zeros((size, size))
        v, j, w = slice(0, n), slice(n, n + k), slice(n + k, n + k + p)
        inverse_c = numpy.linalg.inv(capacitance)

        # Branch voltages e = B^T v + B_in^T w, as rows over z
        e = numpy.zeros((m, size))
        e[:, v] = incidence.T
        e[:, w] = incidence_in.T
        current = numpy.zeros((m, size))
        current[:, j] = transfer
        current += projector @ e

        # Flux modes: j' = Lambda^-1 Q^T (e - R i)
        base[j, :] = numpy.diag(1.0 / values[flux]) @ modes.T @ (e - resistance @ current) if k else 0.0

        # Node equations without the source derivative term, which depends on the interval
        kcl = numpy.zeros((n, size))
        kcl[:, v] = -conductance
        kcl[:, w] = -conductance_in
        kcl -= incidence @ current
        for index, source in enumerate(sources):
            if isinstance(source, CurrentSource):
                if source.node not in free_index:
                    raise LinearError(f"{network.title}: current source {source.name} drives a driven node")
                kcl[free_index[source.node], n + k + index] += 1.0
        self.base, self.kcl, self.inverse_c, self.capacitance_in = base, kcl, inverse_c, capacitance_in
        self.voltage_columns = [index for index, source in enumerate(sources) if isinstance(source, VoltageSource)]

    def matrix(self, start, end):
        """The system matrix on one interval between breakpoints."""
        n, k, p = self.layout
        size = n + k + p + 1
        matrix = self.base.copy()
        generator = numpy.zeros((p, size))
        for index, source in enumerate(self.sources):
            decay, drive = _generator_rows(source.waveform, start, end)
            generator[index, n + k + index] = decay
            generator[index, size - 1] = drive
        matrix[n + k:n + k + p, :] = generator

        # Only voltage sources push charge through capacitors
        derivative = numpy.zeros((p, size))
        derivative[self.voltage_columns] = generator[self.voltage_columns]
        matrix[:n, :] = self.inverse_c @ (self.kcl - self.capacitance_in @ derivative)
        return matrix

    def voltages(self, states, node):
        n, k, p = self.layout
        if node == GROUND:
            return numpy.zeros(len(states))
        if node in self.driven:
            return states[:, n + k + self.driven[node]]
        if node not in self.free:
            raise LinearError(f"{self.network.title}: no node {node}")
        return states[:, self.free.index(node)]


def solve(network, stop, step, nodes):
    """Voltages of the named nodes at every multiple of step from 0 up to stop, from rest."""
    if not (stop > 0 and step > 0) or stop / step > 1e7:
        raise LinearError(f"{network.title}: cannot solve to {stop:g} s in steps of {step:g} s")
    system = System(network)
    count = int(math.floor(stop / step + 1e-9))
    times = numpy.arange(count + 1) * step
    n, k, p = system.layout
    state = numpy.zeros(n + k + p + 1)
    state[-1] = 1.0
    states = numpy.zeros((count + 1, state.size))
    states[0] = state
    edges = sorted({0.0, *[time for time in network.breakpoints() if 0 < time < times[-1]], float(times[-1])})
    now = 0.0
    index = 0

    # Step exactly from breakpoint to breakpoint, sampling the grid on the way
    for start, end in zip(edges, edges[1:]):
        matrix = system.matrix(start, end)
        full = expm(matrix * step)
        while index < count and times[index + 1] <= end + 1e-6 * step:
            if abs(now - times[index]) < 1e-9 * step:
                state = full @ state
            else:
                state = expm(matrix * (times[index + 1] - now)) @ state
            index += 1
            now = times[index]
            states[index] = state
        if end > now:
            state = expm(matrix * (end - now)) @ state
            now = end
    return {"time": times} | {node: system.voltages(states, node) for node in nodes}
