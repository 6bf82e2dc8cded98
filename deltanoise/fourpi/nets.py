"""Wires of a sampled net as lines of the 4-pi template."""

from dataclasses import dataclass, replace

import numpy
import scipy.linalg
import scipy.optimize

from . import expressions, reduce
from .evaluate import Rational, glitch


class NetReductionError(Exception):
    pass


def split_line(found, name, node, driver_ohm, load_f):
    """A wire of a point's layout as a 4-pi line split at one of its nodes: sections before the node
    upstream, the rest downstream."""
    count = len([key for key in found.section_ground if key[0] == name])
    if count == 0:
        raise NetReductionError(f"the layout holds no wire {name}")
    prefix, _, index = node.rpartition("_")
    if prefix != name or not index.isdigit() or not 0 <= int(index) <= count:
        raise NetReductionError(f"{node} is not a node of wire {name}")
    cut = int(index)

    def total(kind, sections):
        return sum(found.elements[f"{kind}{name}_{section}"][2] for section in sections)

    upstream, downstream = range(cut), range(cut, count)
    return reduce.Line(driver=driver_ohm, r1=total("R", upstream), l1=total("L", upstream),
                       c_up=sum(found.section_ground[(name, section)] for section in upstream),
                       r2=total("R", downstream), l2=total("L", downstream),
                       c_down=sum(found.section_ground[(name, section)] for section in downstream), load=load_f)


def coupling_between(found, first, second):
    """Total coupling capacitance between two wires of a layout."""
    total = 0.0
    for (node_a, node_b), value in found.coupling.items():
        if {node_a.rpartition("_")[0], node_b.rpartition("_")[0]} == {first, second}:
            total += value
    return total


def quiet_ratio(found, quiet, node, driver_ohm, load_f, tau):
    """Equivalent capacitance over coupling capacitance of a quiet line split at one of its nodes, at the
    coupling-node time constant tau."""
    cc = coupling_between(found, "victim", quiet)
    if not cc > 0:
        raise NetReductionError(f"{quiet} is not coupled to the victim")
    line = split_line(found, quiet, node, driver_ohm, load_f)
    return reduce.quiet_capacitance(line, cc, tau) / cc


# Wires as chains of sections

@dataclass(frozen=True)
class Ladder:
    """A wire as a chain of nodes: capacitance and conductance to ground at each node, series r and l
    from each node to the next."""

    capacitance: tuple
    conductance: tuple
    resistance: tuple
    inductance: tuple

    def added(self, node, capacitance=0.0, conductance=0.0):
        """The same chain with more capacitance and conductance at one node."""
        caps, conductances = list(self.capacitance), list(self.conductance)
        caps[node] += capacitance
        conductances[node] += conductance
        return replace(self, capacitance=tuple(caps), conductance=tuple(conductances))

    def spread(self, extra):
        """The same chain with extra capacitance at every node."""
        return replace(self, capacitance=tuple(value + more for value, more in zip(self.capacitance, extra, strict=True)))


def wire_nodes(found, name):
    count = len([key for key in found.section_ground if key[0] == name])
    if count == 0:
        raise NetReductionError(f"the layout holds no wire {name}")
    return [f"{name}_{index}" for index in range(count + 1)]


def node_index(found, name, node):
    nodes = wire_nodes(found, name)
    if node not in nodes:
        raise NetReductionError(f"{node} is not a node of wire {name}")
    return nodes.index(node)


def wire_ladder(found, name):
    """A wire of a point's layout with its ground capacitance, without its driver or receiver."""
    nodes = wire_nodes(found, name)
    return Ladder(capacitance=tuple(found.ground.get((node,), 0.0) for node in nodes), conductance=(0.0,) * len(nodes),
                  resistance=tuple(found.elements[f"R{name}_{index}"][2] for index in range(len(nodes) - 1)),
                  inductance=tuple(found.elements[f"L{name}_{index}"][2] for index in range(len(nodes) - 1)))


def coupling_at(found, name, other):
    """Coupling capacitance to another wire at each node of a wire."""
    nodes = wire_nodes(found, name)
    found_at = dict.fromkeys(nodes, 0.0)
    for (node_a, node_b), value in found.coupling.items():
        for mine, theirs in ((node_a, node_b), (node_b, node_a)):
            if mine in found_at and theirs.rpartition("_")[0] == other:
                found_at[mine] += value
    return [found_at[node] for node in nodes]


def tree_admittance(found, name, node, receivers_f, skip_f=0.0):
    """Admittance series at a node of a driven wire, looking away from its driver: the rest of the wire,
    its branch and their receivers, without inductance. skip_f is capacitance at the node to leave out.

    The pi of step 3 is matched to an RC network. With the wire's inductance in, its third moment turns
    negative wherever L exceeds R squared C of the part beyond the node, and the pi then holds a negative
    capacitance.
    """
    wires = (name, f"{name}_branch")
    children = {}
    for element, (kind, nodes, value) in found.elements.items():
        wire, _, index = element[1:].rpartition("_")
        if kind == "R" and wire in wires and index.isdigit():
            children.setdefault(nodes[0], []).append((value, found.elements[f"L{wire}_{index}"][1][1]))
    if node not in children and node != found.ends.get(name):
        raise NetReductionError(f"{node} is not a node of wire {name}")

    def admittance(here, depth):
        if depth > len(found.elements):
            raise NetReductionError(f"wire {name} is not a tree")
        load = reduce._term(0.0, found.ground.get((here,), 0.0) + receivers_f.get(here, 0.0))
        for resistance, child in children.get(here, []):
            load = load + reduce._through(resistance, 0.0, admittance(child, depth + 1))
        return load

    return admittance(node, 0) - reduce._term(0.0, skip_f)


# The aggressor's edge through its wire

@dataclass(frozen=True)
class Tree:
    """The aggressor and its branch without inductance, from its driver's output: the conductance among its
    other nodes, their capacitance to ground with the receivers, and the index of the coupling node."""

    conductance: tuple
    capacitance: tuple
    node: int

    def first_moments(self, extra_f):
        """The capacitance of every node with extra_f at the coupling node, and every node's h1."""
        capacitance = numpy.array(self.capacitance)
        capacitance[self.node] += extra_f
        return capacitance, numpy.linalg.solve(numpy.array(self.conductance), -capacitance)

    def moments(self, extra_f):
        """h1 and h2 of the coupling node over the driver's output, with extra_f at the coupling node."""
        capacitance, first = self.first_moments(extra_f)
        second = numpy.linalg.solve(numpy.array(self.conductance), -capacitance * first)
        return float(first[self.node]), float(second[self.node])

    def admittance(self, extra_f):
        """y1 and y2 of the admittance y1 s + y2 s^2 + ... at the driver's output, with extra_f at the coupling
        node. y2 is less than zero wherever resistance lies between the driver and a capacitance."""
        capacitance, first = self.first_moments(extra_f)
        return float(capacitance.sum()), float(capacitance @ first)


def aggressor_tree(found, name, node, receivers_f):
    """The tree of a driven wire and its branch from the layout, as the edge's spread sees it."""
    wires = (name, f"{name}_branch")
    merged = {nodes[0]: nodes[1] for element, (kind, nodes, _) in found.elements.items()
              if kind == "L" and element[1:].rpartition("_")[0] in wires}

    def root(here):
        while here in merged:
            here = merged[here]
        return here

    # Short each inductor, so that a section is its resistance between two section nodes
    resistors = [(root(nodes[0]), root(nodes[1]), value) for element, (kind, nodes, value) in found.elements.items()
                 if kind == "R" and element[1:].rpartition("_")[0] in wires]
    driver = f"{name}_0"
    names = sorted({here for first, second, _ in resistors for here in (first, second)} - {driver})
    if root(node) not in names:
        raise NetReductionError(f"{node} is not a node of wire {name} beyond its driver")
    index = {here: position for position, here in enumerate(names)}
    conductance = numpy.zeros((len(names), len(names)))
    for first, second, value in resistors:
        for here, other in ((first, second), (second, first)):
            if here in index:
                conductance[index[here], index[here]] += 1 / value
                if other in index:
                    conductance[index[here], index[other]] -= 1 / value
    capacitance = numpy.zeros(len(names))
    for (here,), value in found.ground.items():
        if root(here) in index:
            capacitance[index[root(here)]] += value
    for here, value in receivers_f.items():
        if root(here) in index:
            capacitance[index[root(here)]] += value
    return Tree(conductance=tuple(map(tuple, conductance)), capacitance=tuple(capacitance), node=index[root(node)])


# The victim function from the sections

# The driver's rise is searched for its peak over this many slowest time constants, on this grid
RISE_HORIZON = 20
RISE_GRID = 4001

@dataclass(frozen=True)
class VictimFunction:
    """The victim held at its driver and driven through cc at one node: n0, n1, d1, d2 of the two kept poles
    at the receiver and at the driver, the dominant time constant, and the first two terms of the admittance
    at the coupling node without cc."""

    receiver: tuple
    driver: tuple
    time_constant: float
    admittance: tuple


def _matrices(ladder):
    """Nodal matrices G and C of a chain, with a current for each section after the node voltages."""
    count, sections = len(ladder.capacitance), len(ladder.resistance)
    size = count + sections
    conductance, capacitance = numpy.zeros((size, size)), numpy.zeros((size, size))
    conductance[:count, :count] = numpy.diag(ladder.conductance)
    capacitance[:count, :count] = numpy.diag(ladder.capacitance)
    for index, (resistance, inductance) in enumerate(zip(ladder.resistance, ladder.inductance)):
        column = count + index
        conductance[index, column], conductance[index + 1, column] = 1.0, -1.0
        conductance[column, index], conductance[column, index + 1] = -1.0, 1.0
        conductance[column, column] = resistance
        capacitance[column, column] = inductance
    return conductance, capacitance


def victim_function(ladder, node, cc):
    """The sectioned victim's function from the aggressor coupling node, cut to two poles with its first two
    moments at the receiver (the last node) and at the driver (the first)."""
    if not cc > 0 or not 0 <= node < len(ladder.capacitance):
        raise NetReductionError(f"no victim function with cc {cc:g} F at node {node}")
    conductance, capacitance = _matrices(ladder)
    inner = capacitance.copy()
    inner[node, node] += cc
    unit = numpy.zeros(len(conductance))
    unit[node] = 1.0
    try:
        static = numpy.linalg.solve(conductance, unit)
        first = numpy.linalg.solve(conductance, inner @ static)
        outside = numpy.linalg.solve(conductance, capacitance @ static)
    except numpy.linalg.LinAlgError as error:
        raise NetReductionError(f"the victim network has no path to ground: {error}") from error

    # Keep the finite poles, because a section without inductance adds none
    poles = scipy.linalg.eigvals(-conductance, inner)
    poles = poles[numpy.isfinite(poles)]
    d1, d2 = reduce.dominant_poles(poles)

    def reduced(index):
        return (*expressions.dominant_numerator(cc * static[index], -cc * first[index], 0.0, d1, d2), d1, d2)

    z0, z1 = static[node], -outside[node]
    return VictimFunction(receiver=reduced(len(ladder.capacitance) - 1), driver=reduced(0),
                          time_constant=float(1 / numpy.min(numpy.abs(poles))), admittance=(1 / z0, -z1 / z0 ** 2))


# A sampled point in the 4-pi closed form

def ladder_admittance(ladder, node):
    """y0 and y1 of the admittance of a held chain at one of its nodes."""
    conductance, capacitance = _matrices(ladder)
    unit = numpy.zeros(len(conductance))
    unit[node] = 1.0
    try:
        static = numpy.linalg.solve(conductance, unit)
    except numpy.linalg.LinAlgError as error:
        raise NetReductionError(f"the held network has no path to ground: {error}") from error
    z0, z1 = static[node], -numpy.linalg.solve(conductance, capacitance @ static)[node]
    return 1 / z0, -z1 / z0 ** 2


@dataclass(frozen=True)
class QuietShare:
    """A held quiet line, the node where the victim's charge is taken to enter it, its total coupling to the
    victim and that coupling at each victim node."""

    line: Ladder
    node: int
    cc: float
    at_nodes: tuple

    def ratio(self, tau):
        """Equivalent over coupling capacitance at the victim time constant tau."""
        moments = ladder_admittance(self.line, self.node)
        return reduce.held_capacitance(moments, sum(self.line.inductance[:self.node]), self.cc, tau) / self.cc


@dataclass(frozen=True)
class NetTemplate:
    """A point of a net, reduced for one glitch: the aggressor's upstream pi and the admittance beyond its
    coupling node, the victim's sections without their holder, and the quiet lines."""

    upstream: reduce.Line
    downstream: tuple
    victim: Ladder
    node: int
    cc: float
    quiet: tuple
    tree: Tree


def net_template(found, aggressor, receivers_f, victim_f, quiet_lines):
    """The template of a point from its layout. receivers_f gives the receiver capacitance at each wire end,
    victim_f the victim driver's output capacitance, and quiet_lines each quiet line's holding resistance and
    its driver's capacitance."""
    node = node_index(found, "victim", found.coupling_nodes["victim"])
    coupling = found.coupling_nodes[aggressor]
    cut = node_index(found, aggressor, coupling)

    # Aggressor: one pi up to the coupling node, and all that lies beyond it
    upstream = replace(split_line(found, aggressor, coupling, 1.0, 0.0), r2=0.0, l2=0.0, c_down=0.0, load=0.0)
    skip = found.section_ground[(aggressor, cut - 1)] / 2 if cut > 0 else 0.0
    downstream = tree_admittance(found, aggressor, coupling, receivers_f, skip_f=skip)

    # Victim: its sections with the driver's output capacitance and the receiver
    victim = wire_ladder(found, "victim").added(0, capacitance=victim_f)
    victim = victim.added(len(victim.capacitance) - 1, capacitance=receivers_f.get(found.ends["victim"], 0.0))
    cc = coupling_between(found, "victim", aggressor)
    if not cc > 0:
        raise NetReductionError(f"{aggressor} is not coupled to the victim")

    # Quiet lines: each held at its driver and entered at the centre of its coupling to the victim
    quiet = []
    for name, (holding_ohm, output_f) in sorted(quiet_lines.items()):
        line = wire_ladder(found, name).added(0, capacitance=output_f, conductance=1 / holding_ohm)
        line = line.added(len(line.capacitance) - 1, capacitance=receivers_f.get(found.ends[name], 0.0))
        total = coupling_between(found, "victim", name)
        if not total > 0:
            raise NetReductionError(f"{name} is not coupled to the victim")
        centre = round(sum(index * value for index, value in enumerate(coupling_at(found, name, "victim"))) / total)
        quiet.append(QuietShare(line=line, node=centre, cc=total, at_nodes=tuple(coupling_at(found, "victim", name))))
    tree = aggressor_tree(found, aggressor, coupling, receivers_f)
    return NetTemplate(upstream=upstream, downstream=tuple(downstream), victim=victim, node=node, cc=cc, quiet=tuple(quiet), tree=tree)


@dataclass
class NetPrediction:
    """The closed form of one glitch of a point: peak for a 1 V edge, its time from the source's start,
    width, and the values it was reduced with. tx is the area-matched time constant of the coupling node,
    and edge_delay and edge_time_constant the delayed exponential that stands for its edge."""

    peak: float
    peak_time: float
    width: float
    tx: float
    edge_delay: float
    edge_time_constant: float
    time_constant: float
    source: dict
    quiet_ratios: list
    c_victim: float
    c_downstream: float
    c_node: float
    iterations: int
    function: VictimFunction


def _solve(template, holding_ohm, source_of):
    """The fixed point of one holding resistance: the source looked up at the victim's dominant time constant,
    the quiet lines spread over the victim's sections, and the loads of the coupling node."""
    held = template.victim.added(0, conductance=1 / holding_ohm)
    upstream = template.upstream

    def step(tau):
        ratios = [quiet.ratio(tau) for quiet in template.quiet]
        extra = [sum(ratio * quiet.at_nodes[index] for ratio, quiet in zip(ratios, template.quiet))
                 for index in range(len(held.capacitance))]
        ladder = held.spread(extra)
        function = victim_function(ladder, template.node, template.cc)
        source = source_of(function.time_constant)
        c_victim = reduce.held_capacitance(function.admittance, sum(ladder.inductance[:template.node]), template.cc, tau)
        c_downstream = reduce.pi_capacitance(numpy.array(template.downstream), tau)
        c_node = upstream.c_up / 2 + c_downstream + c_victim
        tx = expressions.area_time_constant(source["tr_s"], source["rth_ohm"], upstream.r1, upstream.l1, upstream.c1, c_node)
        return tx, (ratios, function, source, c_victim, c_downstream, c_node, ladder)

    start = source_of(victim_function(held, template.node, template.cc).time_constant)["tr_s"]
    return reduce.settle(start, step)


def coupling_edge(template, source, c_victim, c_node):
    """Delay and time constant of the coupling node's edge: the source's exponential at the driver's output,
    as the tables were fitted, shielded by the driver's resistance at the rail it drives to, and spread by
    the aggressor's sections up to the coupling node.

    An edge that spreads more than an exponential of its area has no delayed exponential, and it is taken as
    that area-matched exponential, which meets its mean.
    """
    at_driver = expressions.area_time_constant(source["tr_s"], source["rth_ohm"], 0.0, 0.0, template.upstream.c1, c_node)
    _, y2 = template.tree.admittance(c_victim)
    mean, variance = expressions.edge_moments(at_driver, source["rd_ohm"], y2, *template.tree.moments(c_victim))
    if not variance > 0:
        raise NetReductionError(f"the coupling node's edge has a variance of {variance:.4g} s^2")
    if variance >= mean ** 2:
        return 0.0, mean
    return expressions.delayed_exponential(mean, variance)


def net_closed_form(template, holding_ohm, source_of):
    """Peak, time of peak and width at the victim receiver for a 1 V aggressor edge, with the victim held by
    a fixed resistance. source_of(victim time constant) gives rth_ohm, tr_s and offset_s of the aggressor."""
    tx, (ratios, function, source, c_victim, c_downstream, c_node, _), iterations = _solve(template, holding_ohm, source_of)
    delay, edge = coupling_edge(template, source, c_victim, c_node)
    found = glitch(Rational(*expressions.noise(*function.receiver, edge)))
    return NetPrediction(peak=found.peak, peak_time=delay + found.peak_time, width=found.width, tx=tx, edge_delay=delay,
                         edge_time_constant=edge, time_constant=function.time_constant, source=source, quiet_ratios=ratios,
                         c_victim=c_victim, c_downstream=c_downstream, c_node=c_node, iterations=iterations, function=function)


def driver_rise(template, holding_ohm, source_of, swing, samples):
    """The rise at the victim driver up to its peak, in volts: (times, values).

    The victim's own sections are driven through cc by the coupling node's edge, without its delay, and solved
    in state space. The two-pole function fits the receiver, and at the driver its first two moments can start
    the rise below zero, which no RC network does.
    """
    _, (_, _, source, c_victim, _, c_node, ladder), _ = _solve(template, holding_ohm, source_of)
    _, tx = coupling_edge(template, source, c_victim, c_node)
    conductance, capacitance = _matrices(ladder)
    capacitance[template.node, template.node] += template.cc
    size = len(conductance)

    # Drive the coupling node's current from the exponential's slope, held as one more state
    system = numpy.zeros((size + 1, size + 1))
    system[:size, :size] = -numpy.linalg.solve(capacitance, conductance)
    unit = numpy.zeros(size)
    unit[template.node] = template.cc / tx
    system[:size, size] = numpy.linalg.solve(capacitance, unit)
    system[size, size] = -1 / tx
    start = numpy.zeros(size + 1)
    start[size] = 1.0

    def driver(end, count):
        step = scipy.linalg.expm(system * end / (count - 1))
        state, found = start.copy(), numpy.zeros(count)
        for index in range(count):
            found[index] = state[0]
            state = step @ state
        return found

    # Find the peak on a coarse grid over the slowest time constant, then sample up to it
    horizon = RISE_HORIZON * max(tx, *(1 / abs(pole) for pole in numpy.linalg.eigvals(system[:size, :size]) if pole != 0))
    coarse = driver(horizon, RISE_GRID)
    peak = int(numpy.argmax(coarse))
    if peak in (0, RISE_GRID - 1) or not coarse[peak] > 0:
        raise NetReductionError("the victim driver's rise has no peak inside its horizon")

    # End the rise where its slope turns, between the coarse grid's neighbours of the peak
    def slope(time):
        return float((system @ scipy.linalg.expm(system * time) @ start)[0])

    low, high = horizon * (peak - 1) / (RISE_GRID - 1), horizon * (peak + 1) / (RISE_GRID - 1)
    end = scipy.optimize.brentq(slope, low, high, xtol=1e-6 * (high - low)) if slope(low) > 0 > slope(high) else horizon * peak / (RISE_GRID - 1)
    return numpy.linspace(0.0, end, samples), swing * driver(end, samples)


def charge_limit(template, swing):
    """The level that the victim would reach if its ground capacitance alone shared the aggressor's charge
    through cc, which no glitch passes."""
    return swing * template.cc / (template.cc + sum(template.victim.capacitance))
