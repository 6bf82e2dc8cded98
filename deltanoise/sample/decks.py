"""Stimulus and decks of sampled points."""

import functools
from dataclasses import dataclass

from .. import kit, spice, thevenin
from .measurement import _data_name, run_plan
from .points import Layout, SampleError, _receivers

# The six runs of a point, in two passes
FIRST_PASS = ("glitch_rise", "glitch_fall", "quiet_rise", "quiet_fall")
SECOND_PASS = ("switching_rise", "switching_fall")
RUNS = FIRST_PASS + SECOND_PASS

# A glitch-only sample runs these in one pass
GLITCH_RUNS = ("glitch_rise", "glitch_fall")
RUN_SETS = {"all": RUNS, "glitch": GLITCH_RUNS}

# Per point, the window runs six settle times of the switching wires past the last input ramp
EDGE_START_S = 0.1e-9
SETTLE_COUNT = 6

# Quiet aggressors hold their output at the level that an input at 0 gives
QUIET_INPUT = 0


# Stimulus

def input_level(driver, output_level):
    """The driver's input level that gives output_level with its side inputs tied."""
    return _input_level(driver.cell, driver.output, driver.input, tuple(sorted(dict(driver.tie).items())), output_level)


@functools.lru_cache(maxsize=256)
def _input_level(cell, output, pin, tie, output_level):
    function = kit.function("tt", cell, output)
    for level in (0, 1):
        if int(kit.evaluate(function, dict(tie) | {pin: level})) == output_level:
            return level
    raise SampleError(f"{cell} never drives {output} to {output_level}")


def run_names(runs):
    """Runs of a sample of all runs or of the glitch runs only."""
    if not isinstance(runs, str) or runs not in RUN_SETS:
        raise SampleError(f"unknown runs {runs!r}; known: {', '.join(RUN_SETS)}")
    return RUN_SETS[runs]


def quiet_rail(wire):
    """The rail that a quiet wire's driver holds with its input at QUIET_INPUT."""
    level = kit.evaluate(kit.function("tt", wire.driver.cell, wire.driver.output),
                         dict(wire.driver.tie) | {wire.driver.input: QUIET_INPUT})
    return "high" if level else "low"


def _active(net):
    return next(wire for wire in net.aggressors if wire.role == "active")


def edges_of(point, run, align=None):
    """Start and ramp of the victim and aggressor inputs in one run, and the run's stop time."""
    ramps = {name: slew * 1e-12 / 0.6 for name, slew in point.slews_ps.items()}
    starts = {"victim": EDGE_START_S, "aggressor": EDGE_START_S}
    if run in SECOND_PASS:
        # Put the aggressor's 50% point at the coupling node on the victim's quiet one there
        shift = align["victim_ps"] - align["aggressor_ps"] + point.net.stimulus["offset_ps"]
        victim_mid = EDGE_START_S + ramps["victim"] / 2
        aggressor_start = victim_mid + shift * 1e-12 - ramps["aggressor"] / 2
        lead = EDGE_START_S - min(aggressor_start, EDGE_START_S)
        starts = {"victim": EDGE_START_S + lead, "aggressor": aggressor_start + lead}
    plan = run_plan(run)
    moving = [name for name, (before, after) in (("victim", plan[:2]), ("aggressor", plan[2:])) if before != after]
    settle = point.settle_s if run in GLITCH_RUNS else point.delay_settle_s
    stop = max(starts[name] + ramps[name] for name in moving) + SETTLE_COUNT * settle
    return starts, ramps, stop


# Deck writing

def _cell_pins(cell, nodes):
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return " ".join(rails.get(name) or nodes[name] for name in kit.ports(cell))


def _tie_nodes(tie):
    return {pin: "vpwr" if level else "vgnd" for pin, level in tie.items()}


def cell_lines(net, found):
    """Driver and receiver instances of every wire, and each driver's input ramp."""
    lines = []
    for wire in net.wires():
        name, driver = wire.name, wire.driver
        lines.append(f"V{name}_in {name}_in 0 pwl(0 {{a_{name}}} {{t_{name}}} {{a_{name}}} {{t_{name}+r_{name}}} {{b_{name}}})")
        nodes = _tie_nodes(driver.tie) | {driver.input: f"{name}_in", driver.output: f"{name}_0"}
        lines.append(f"X{name}_driver {_cell_pins(driver.cell, nodes)} {driver.cell}")
    for name, receiver in _receivers(net):
        nodes = _tie_nodes(receiver.tie) | {receiver.input: found.ends[name]}
        for pin in kit.ports(receiver.cell):
            if pin not in nodes and pin not in kit.SUPPLY_PINS:
                nodes[pin] = f"{name}_out_{pin.lower()}"
        lines.append(f"X{name}_receiver {_cell_pins(receiver.cell, nodes)} {receiver.cell}")
    return lines


@dataclass(frozen=True)
class StandIn:
    """Linear drivers and receivers in place of the cells: each driver an ideal ramp behind a resistance
    in ohm, each receiver a capacitance in fF."""

    driver_ohm: dict
    receiver_ff: dict


def stand_in_lines(net, found, stand_in):
    lines = []
    for wire in net.wires():
        name = wire.name
        lines.append(f"V{name}_in {name}_in 0 pwl(0 {{a_{name}}} {{t_{name}}} {{a_{name}}} {{t_{name}+r_{name}}} {{b_{name}}})")
        lines.append(f"R{name}_driver {name}_in {name}_0 {stand_in.driver_ohm[name]:.10g}")
    for name, _ in _receivers(net):
        lines.append(f"C{name}_receiver {found.ends[name]} 0 {stand_in.receiver_ff[name]:.10g}f")
    return lines


def _parameter(name):
    return "w_" + name.lower()


def element_lines(found):
    lines = []
    for name, (kind, nodes, _) in found.elements.items():
        lines.append(f"{name} {' '.join(nodes)} {{{_parameter(name)}}}")
    return lines


def _stimulus(point, run, align=None, stand_in=None):
    """Parameter values of every input ramp in one run."""
    net = point.net
    starts, ramps, stop = edges_of(point, run, align)
    plan = run_plan(run)
    values = {}
    for wire in net.wires():
        if wire.role == "victim":
            before, after, key = plan[0], plan[1], "victim"
        elif wire.role == "active":
            before, after, key = plan[2], plan[3], "aggressor"
        else:
            level = QUIET_INPUT if stand_in is None else 0
            values |= {f"a_{wire.name}": level, f"b_{wire.name}": level, f"t_{wire.name}": EDGE_START_S, f"r_{wire.name}": 1e-12}
            continue
        if stand_in is None:
            first, last = input_level(wire.driver, before), input_level(wire.driver, after)
        else:
            first, last = before, after
        values |= {f"a_{wire.name}": first, f"b_{wire.name}": last, f"t_{wire.name}": starts[key], f"r_{wire.name}": ramps[key]}
    return values, stop


def _scaled(values, vdd):
    """Levels as volts; a level of 1 is the supply."""
    return {key: (value * vdd if key[:2] in ("a_", "b_") else value) for key, value in values.items()}


def deck(points, runs, header, netlists, title, vdd, aligns=None, stand_in=None):
    """One deck of several points of a net, each point running the given runs."""
    first = points[0]
    names = list(dict.fromkeys(name for point in points for name in point.found.elements))
    kinds = {}
    for point in points:
        for name, (kind, nodes, _) in point.found.elements.items():
            if kinds.setdefault(name, (kind, nodes)) != (kind, nodes):
                raise SampleError(f"{title}: element {name} changes its nodes between points")
    union = Layout(elements={name: (*kinds[name], 0.0) for name in names})
    cells = cell_lines(first.net, first.found) if stand_in is None else stand_in_lines(first.net, first.found, stand_in)

    # Default every parameter to the first point, then set all of them again for each point
    def element_values(point):
        return {_parameter(name): point.found.elements.get(name, (None, None, 0.0))[2] for name in names}

    defaults = element_values(first)
    start_values, _ = _stimulus(first, runs[0], (aligns or {}).get(first.index, {}).get(runs[0]), stand_in)
    defaults |= _scaled(start_values, vdd)
    parameters = " ".join(f"{key}={value:.10g}" for key, value in defaults.items())

    control, outputs = [], []
    for point in points:
        for key, value in element_values(point).items():
            control.append(f"alterparam {key}={value:.10g}")
        for run in runs:
            align = (aligns or {}).get(point.index, {}).get(run)
            values, stop = _stimulus(point, run, align, stand_in)
            control += [f"alterparam {key}={value:.10g}" for key, value in _scaled(values, vdd).items()]
            control += ["reset", f"tran {point.step_s:.6g} {stop:.6g} 0 {point.step_s:.6g}",
                        f"wrdata {_data_name(point.index, run)} {' '.join(f'v({node})' for node in probe_nodes(point))}"]
    text = spice.template("sample.sp").substitute(
        title=title, header=header, includes=thevenin.includes(netlists) if stand_in is None else "",
        parameters=parameters, cells="\n".join(cells), wires="\n".join(element_lines(union)), runs="\n".join(control))
    return text


def probe_nodes(point):
    active = _active(point.net).name
    nodes = point.found.coupling_nodes
    return ["victim_in", nodes["victim"], point.found.ends["victim"], f"{active}_in", nodes[active]]
