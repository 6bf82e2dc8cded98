"""Side-state probes."""

import itertools
import math
from pathlib import Path

from .. import kit, measure, spice
from . import grid
from .grid import TheveninError, pins, side_nodes, edge_windows, includes


def arc(corner_name, cell):
    if cell not in grid.ARCS:
        raise TheveninError(f"no driver arc is defined for {cell}")
    pin, output = grid.ARCS[cell]
    inputs = [name for name in kit.ports(cell) if name not in kit.SUPPLY_PINS and name != output]
    three_state = kit.liberty_cell(corner_name, cell).one("pin", output).attributes.get("three_state")
    return pin, output, inputs, kit.function(corner_name, cell, output), three_state


def sensitising_states(corner_name, cell):
    """Side-input states in which the arc's input moves the output, with the output for input high."""
    pin, output, inputs, function, three_state = arc(corner_name, cell)
    sides = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, levels))
        values = [kit.evaluate(function, state | {pin: level}) for level in (0, 1)]
        if three_state and any(kit.evaluate(three_state, state | {pin: level}) for level in (0, 1)):
            continue
        if values[0] != values[1]:
            states.append((state, values[1]))
    if not states:
        raise TheveninError(f"{cell}: no side state lets {pin} move {output}")
    return states


def input_for(corner_name, cell, state, output_high):
    for side, high_output in sensitising_states(corner_name, cell):
        if side == state:
            return high_output == output_high
    raise TheveninError(f"{cell}: {state} is not a sensitising state")


# Probe deck and its measurement

def probe_deck(probes, header, netlists):
    """Every (cell, side state, load) of probes on one input ramp of 100 ps, up and back down."""
    instances, outputs = [], ["v(in)"]
    for index, (cell, state, load) in enumerate(probes):
        pin, output = grid.ARCS[cell]
        nodes, sources = side_nodes(cell, state, f"p{index}")
        instances += sources + [f"Xp{index} {pins(cell, nodes | {pin: 'in', output: f'p{index}'})} {cell}",
                                f"Cp{index} p{index} 0 {load + grid.COUPLE_FF:.6g}f"]
        outputs.append(f"v(p{index})")
    t2 = grid.EDGE_START_S + grid.PROBE_SLEW_PS * 1e-12 / 0.6 + grid.PROBE_WINDOW_NS * 1e-9
    return spice.template("probe.sp").substitute(
        header=header, includes=includes(netlists), slew=f"{grid.PROBE_SLEW_PS:g}p", t1=f"{grid.EDGE_START_S:.6g}", t2=f"{t2:.6g}",
        stop=f"{t2 + grid.PROBE_SLEW_PS * 1e-12 / 0.6 + grid.PROBE_WINDOW_NS * 1e-9:.6g}", step=f"{grid.PROBE_STEP_PS:g}p",
        instances="\n".join(instances), outputs=" ".join(outputs))


def probe_figures(folder, log, parameters):
    """Crossing times of each probed instance on both edges, after the input's 50% time."""
    vdd, count = parameters["vdd"], parameters["count"]
    wave = spice.read_wrdata(Path(folder) / "probe.dat", ["in"] + [f"p{index}" for index in range(count)])
    t2 = grid.EDGE_START_S + grid.PROBE_SLEW_PS * 1e-12 / 0.6 + grid.PROBE_WINDOW_NS * 1e-9
    found = []
    for index in range(count):
        record = {}
        for name, (inside, mid, ramp) in zip(("first", "second"), edge_windows(wave["time"], wave["in"], grid.PROBE_SLEW_PS, t2, vdd)):
            time, out = wave["time"][inside], wave[f"p{index}"][inside]
            rising = bool(out[-1] > vdd / 2)
            times = measure.edge_times(time, out, 0.0, vdd, rising, after=mid - 2 * ramp, name=f"probe {index}")
            record[name] = {"rising": rising, "times_ps": [(moment - mid) * 1e12 for moment in times]}
        found.append(record)
    return {"probes": found}


def slowest_states(probes):
    """{cell: {edge: (state, delay)}} with the side state of greatest 50% delay for each output edge."""
    slowest = {}
    for cell, state, record in probes:
        for part in ("first", "second"):
            edge = "rise" if record[part]["rising"] else "fall"
            delay = record[part]["times_ps"][1]
            if edge not in slowest.get(cell, {}) or delay > slowest[cell][edge][1]:
                slowest.setdefault(cell, {})[edge] = (state, delay)
    return slowest


# Slowest side state of each edge

def probe_states(plan, records):
    """The slowest side state of each output edge of one cell, with its 50% delay on the probe load and the
    resistance that its 20% to 80% time gives there."""
    slowest = slowest_states([(cell, state, record) for (cell, state, _), record in zip(plan, records)])
    found = {}
    for (cell, state, load), record in zip(plan, records):
        for part in ("first", "second"):
            edge = "rise" if record[part]["rising"] else "fall"
            if slowest[cell][edge][0] == state and edge not in found:
                twenty, middle, eighty = record[part]["times_ps"]
                found[edge] = {"state": state, "delay_ps": middle,
                               "ohm": abs(eighty - twenty) * 1e-12 / (math.log(4) * (load + grid.COUPLE_FF) * 1e-15)}
    if set(found) != {"rise", "fall"}:
        raise TheveninError(f"{plan[0][0]}: the probes did not give both output edges")
    return {edge: found[edge] for edge in ("rise", "fall")}


def probe_cells(cells, header, netlist_for, vdd, jobs=None, progress=print, name=""):
    """{cell: {edge: state, delay and resistance}} from one deck of probes a cell, every side state on one ramp."""

    # Take the side states from the functions at tt, which every corner's Liberty shares
    plans = {cell: [(cell, state, grid.probe_load_ff(cell)) for state, _ in sensitising_states("tt", cell)] for cell in cells}
    progress(f"thevenin {name}: {len(cells)} decks of side-state probes")
    results = spice.run_many([(probe_deck(plans[cell], header, [netlist_for(cell)]), probe_figures, {"vdd": vdd, "count": len(plans[cell])})
                              for cell in cells], jobs)
    return {cell: probe_states(plans[cell], result.need(f"{cell} side-state probes")["probes"]) for cell, result in zip(cells, results)}
