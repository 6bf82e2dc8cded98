"""Geometry of a sampled point."""

import math
from dataclasses import dataclass, field

import numpy

from .. import netfile, wires

# The largest step is one twentieth of the fastest input edge
STEP_SHARE = 20


class SampleError(Exception):
    pass


# Geometry of one point

@dataclass
class Layout:
    """Elements of one point's wires: name -> (kind, nodes, value); K values are coupling coefficients."""

    elements: dict = field(default_factory=dict)
    inductors: list = field(default_factory=list)
    mutuals: dict = field(default_factory=dict)
    ground: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)
    section_ground: dict = field(default_factory=dict)
    coupling_nodes: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)


def _checked_name(name):
    if not name.replace("_", "").isalnum() or not name[0].isalpha() or name.lower() != name:
        raise SampleError(f"wire name {name!r} must be lower-case letters, digits and underscores")
    return name


def track_positions(net):
    """Centre of each track across the bundle in um, track 0 at zero."""
    wires_by_track = {wire.track: wire for wire in net.wires()}
    position = {0: 0.0}
    for direction in (1, -1):
        track = direction
        while track in wires_by_track:
            position[track] = position[track - direction] + direction * (net.width_um + wires_by_track[track].spacing_um)
            track += direction
    return position


def _span(wire, net):
    """Where a wire lies beside the others along the bundle, in um from the victim's driver end."""
    if wire.role == "victim":
        return 0.0, net.victim.length_um
    return wire.coupled[0] * net.victim.length_um, wire.coupled[1] * net.victim.length_um


def _length(wire, net):
    return net.victim.length_um if wire.length_um is None else wire.length_um


def _overlap(first, second):
    return max(0.0, min(first[1], second[1]) - max(first[0], second[0]))


def layout(net, rc="nom", sections=None):
    """Resistors, inductors, capacitors and mutual inductances of a resolved net at one RC corner."""
    count = sections or net.sections
    table = wires.rule_table(net.layer, rc)
    thickness = wires.thickness_um(net.layer)
    positions = track_positions(net)
    by_track = {wire.track: wire for wire in net.wires()}
    found = Layout()

    def add(kind, name, nodes, value):
        found.elements[name] = (kind, nodes, value)

    def add_capacitance(store, nodes, value):
        key = tuple(nodes)
        store[key] = store.get(key, 0.0) + value

    # Cut each wire into equal sections of series R and L. Each section takes its share of the whole
    # wire's partial inductance, because sections of their own would leave out the mutuals between the
    # sections of one wire and make the total depend on the count.
    spans = {}
    for wire in net.wires():
        name = _checked_name(wire.name)
        length = _length(wire, net)
        step = length / count
        spans[name] = [(index * step, (index + 1) * step) for index in range(count)]
        inductance = wires.self_inductance(length, net.width_um, thickness) / count
        for index in range(count):
            add("R", f"R{name}_{index}", (f"{name}_{index}", f"{name}_{index}m"), table.ohm * step)
            add("L", f"L{name}_{index}", (f"{name}_{index}m", f"{name}_{index + 1}"), inductance)
            found.inductors.append(f"L{name}_{index}")
        found.ends[name] = f"{name}_{count}"

    # Sum each section's ground capacitance over stretches with and without a neighbour on each side
    for wire in net.wires():
        name = wire.name
        beside = [(side, by_track.get(wire.track + side)) for side in (-1, 1)]
        for index, (start, end) in enumerate(spans[name]):
            cuts = {start, end}
            for _, other in beside:
                if other is not None:
                    for point in _span(other, net) + _span(wire, net):
                        if start < point < end:
                            cuts.add(point)
            cuts = sorted(cuts)
            total = 0.0
            for low, high in zip(cuts, cuts[1:]):
                middle = (low + high) / 2
                spacings = []
                for side, other in beside:
                    inside = other is not None and _span(other, net)[0] <= middle <= _span(other, net)[1] \
                        and _span(wire, net)[0] <= middle <= _span(wire, net)[1]
                    spacings.append(_spacing(wire, other) if inside else None)
                total += wires.line_rc(table, net.width_um, spacings).ground_f * (high - low)
            found.section_ground[(name, index)] = total
            add_capacitance(found.ground, (f"{name}_{index}",), total / 2)
            add_capacitance(found.ground, (f"{name}_{index + 1}",), total / 2)

    # Couple neighbouring sections where both wires lie beside each other, split at both ends
    pairs = [(first, second) for first in net.wires() for second in net.wires() if first.track < second.track]
    for first, second in pairs:
        window = (max(_span(first, net)[0], _span(second, net)[0]), min(_span(first, net)[1], _span(second, net)[1]))
        if window[1] <= window[0]:
            continue
        distance = abs(positions[second.track] - positions[first.track])
        mutual = wires.mutual_inductance(window[1] - window[0], distance)
        neighbours = second.track - first.track == 1
        per_um = wires.line_rc(table, net.width_um, (_spacing(first, second), None)).coupling_f[0] if neighbours else 0.0
        for i, span_a in enumerate(spans[first.name]):
            for j, span_b in enumerate(spans[second.name]):
                shared = _overlap(_overlap_span(span_a, window), span_b)
                if shared <= 0:
                    continue
                if neighbours:
                    value = per_um * shared / 2
                    add_capacitance(found.coupling, (f"{first.name}_{i}", f"{second.name}_{j}"), value)
                    add_capacitance(found.coupling, (f"{first.name}_{i + 1}", f"{second.name}_{j + 1}"), value)
                found.mutuals[(f"L{first.name}_{i}", f"L{second.name}_{j}")] = mutual * shared / (window[1] - window[0])

    # Hang the branch off its aggressor without coupling
    for wire in net.aggressors:
        if wire.branch is None:
            continue
        name = f"{wire.name}_branch"
        step = wire.branch.length_um / count
        inductance = wires.self_inductance(wire.branch.length_um, net.width_um, thickness) / count
        tap = f"{wire.name}_{round(wire.branch.at * count)}"
        for index in range(count):
            start = tap if index == 0 else f"{name}_{index}"
            add("R", f"R{name}_{index}", (start, f"{name}_{index}m"), table.ohm * step)
            add("L", f"L{name}_{index}", (f"{name}_{index}m", f"{name}_{index + 1}"), inductance)
            found.inductors.append(f"L{name}_{index}")
            cap = wires.line_rc(table, net.width_um, (None, None)).ground_f * step
            found.section_ground[(name, index)] = cap
            add_capacitance(found.ground, (start,), cap / 2)
            add_capacitance(found.ground, (f"{name}_{index + 1}",), cap / 2)
        found.ends[name] = f"{name}_{count}"

    # Write the capacitors and the mutual inductances as coupling coefficients
    for (node,), value in found.ground.items():
        add("C", f"Cg_{node}", (node, "0"), value)
    for (node_a, node_b), value in found.coupling.items():
        add("C", f"Cc_{node_a}_{node_b}", (node_a, node_b), value)
    self_value = {name: found.elements[name][2] for name in found.inductors}
    for (first, second), mutual in found.mutuals.items():
        add("K", f"K{first[1:]}_{second[1:]}", (first, second), mutual / math.sqrt(self_value[first] * self_value[second]))

    # Find the coupling nodes: the victim's node nearest the centre of the active aggressor's window
    active = [wire for wire in net.aggressors if wire.role == "active"]
    if active:
        centre = sum(_span(active[0], net)) / 2
        found.coupling_nodes["victim"] = f"victim_{round(centre / net.victim.length_um * count)}"
        found.coupling_nodes[active[0].name] = f"{active[0].name}_{round(centre / _length(active[0], net) * count)}"
    check_passive(found, net.name)
    return found


def _overlap_span(span, window):
    low, high = max(span[0], window[0]), min(span[1], window[1])
    return (low, high) if high > low else (0.0, 0.0)


def _spacing(wire, other):
    """Spacing between two wires on neighbouring tracks: the outer wire's own."""
    outer = other if abs(other.track) > abs(wire.track) else wire
    return outer.spacing_um


def check_passive(found, title):
    """Refuse a point whose inductance matrix is not positive definite."""
    names = found.inductors
    index = {name: position for position, name in enumerate(names)}
    matrix = numpy.diag([found.elements[name][2] for name in names])
    for (first, second), mutual in found.mutuals.items():
        matrix[index[first], index[second]] += mutual
        matrix[index[second], index[first]] += mutual
    try:
        wires.check_positive_definite(matrix, names, title)
    except wires.WireError as error:
        raise SampleError(str(error)) from error


# Settle time of the switching wires

def settle_time(net, found, drivers, receivers_ff, switching=("victim", "active")):
    """Slowest time constant of the victim and the active aggressor, each wire alone with its coupling
    capacitance to every other wire put to ground. A wire whose role is in switching is driven by its swing
    resistance, and one that holds by Rd at its rail.

    Rd at the rail sized the windows of switching wires too, and they ended before a glitch of
    aggressor_receiver_end at ss returned (buf_8 holding high, Rd 722 ohm against 1601 ohm over its swing),
    because a switching output crosses most of its curve far from the rail.
    """
    slowest = 0.0
    for wire in net.wires():
        if wire.role in ("victim", "active"):
            resistance = drivers[wire.driver.cell]["settle_ohm" if wire.role in switching else "rd_ohm"]
            slowest = max(slowest, _wire_settle_time(net, wire, found, drivers, receivers_ff, resistance))
    return slowest


def _wire_nodes(found, start):
    """Nodes joined to start through resistors and inductors: one wire with its branch."""
    neighbours = {}
    for kind, (node_a, node_b), _ in found.elements.values():
        if kind in "RL":
            neighbours.setdefault(node_a, set()).add(node_b)
            neighbours.setdefault(node_b, set()).add(node_a)
    reached, waiting = {start}, [start]
    while waiting:
        for node in neighbours.get(waiting.pop(), ()):
            if node not in reached and node != "0":
                reached.add(node)
                waiting.append(node)
    return reached


def _wire_settle_time(net, wire, found, drivers, receivers_ff, resistance):
    driver_node = f"{wire.name}_0"
    nodes = _wire_nodes(found, driver_node)

    # Merge each inductor's two ends, because the settle time is an RC figure
    merged = {node_a: node_b for kind, (node_a, node_b), _ in found.elements.values() if kind == "L" and node_a in nodes}

    def root(node):
        while node in merged:
            node = merged[node]
        return node
    names = sorted({root(node) for node in nodes})
    index = {name: position for position, name in enumerate(names)}
    conductance = numpy.zeros((len(names), len(names)))
    capacitance = numpy.zeros((len(names), len(names)))

    def stamp(matrix, node_a, node_b, value):
        a = index[root(node_a)] if node_a in nodes else None
        b = index[root(node_b)] if node_b in nodes else None
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    # Stamp the wire alone, so a capacitor to another wire lands on ground
    for kind, (node_a, node_b), value in found.elements.values():
        if kind == "R" and node_a in nodes:
            stamp(conductance, node_a, node_b, 1 / value)
        elif kind == "C" and (node_a in nodes or node_b in nodes):
            stamp(capacitance, node_a, node_b, value)
    figures = drivers[wire.driver.cell]
    stamp(conductance, driver_node, "0", 1 / resistance)
    stamp(capacitance, driver_node, "0", figures["output_ff"] * 1e-15)
    for end, farads in receivers_ff.items():
        if end in nodes:
            stamp(capacitance, end, "0", farads * 1e-15)
    values = numpy.linalg.eigvals(numpy.linalg.solve(conductance, capacitance))
    if not numpy.all(numpy.isfinite(values)) or values.real.max() <= 0:
        raise SampleError(f"{net.name}: the linear network has no positive time constant")
    return float(values.real.max())


# Points

@dataclass
class Point:
    """One sampled point: its values, resolved net, layout and timing. settle_s sizes the glitch runs, in
    which the victim holds, and delay_settle_s the runs in which it switches."""

    index: int
    values: dict
    net: object
    found: Layout
    settle_s: float
    step_s: float
    slews_ps: dict
    delay_settle_s: float


def prepare(net, index, values, rc, drivers, sections=None):
    resolved = net.resolve(values)
    found = layout(resolved, rc, sections)
    receivers = _receiver_loads(resolved, found)
    settle = settle_time(resolved, found, drivers, receivers, switching=("active",))

    # Keep the delay runs at Rd, because their check ends at a tenth of the supply and never failed there,
    # while their swing resistances would make the windows of victim_2agg 1.5 (tt) to 2.1 (ss) times longer
    delay_settle = settle_time(resolved, found, drivers, receivers, switching=())
    slews = {"victim": resolved.stimulus["victim_slew_ps"], "aggressor": resolved.stimulus["aggressor_slew_ps"]}
    step = min(slews.values()) * 1e-12 / STEP_SHARE
    return Point(index, dict(values), resolved, found, settle, step, slews, delay_settle)


def _receivers(net):
    """(end node, receiver) of every wire and branch."""
    found = [(wire.name, wire.receiver) for wire in net.wires()]
    found += [(f"{wire.name}_branch", wire.branch.receiver) for wire in net.aggressors if wire.branch is not None]
    return found


def _receiver_loads(net, found):
    return {found.ends[name]: netfile.input_capacitance_ff("tt", receiver.cell, receiver.input) for name, receiver in _receivers(net)}

