"""Split of the closed form's error on sampled points."""

import argparse
import os
import re
import shutil
import sys
from dataclasses import replace
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deltanoise import closed_form, linear, measure, netfile, network, receivers, sample, spice, thevenin
from deltanoise.fourpi import nets
from deltanoise.predict import net_file

# Each part replaces one piece of the closed form, or of its driver models, by its exact counterpart, in this order
PARTS = (("branch", "the whole capacitance beyond the aggressor's coupling node in place of the pi's equivalent"),
         ("victim function", "the victim's sections solved in state space in place of the two kept poles"),
         ("source", "the cells' own coupling-node waveform in place of the closed form's edge there"),
         ("split position", "the cells' own aggressor output on the whole linear network in place of cc at one node"),
         ("holding", "the holders' own output waveforms in place of the holding resistances"),
         ("receivers", "the cells in place of their input capacitances, which leaves the transistor-level glitch"))

# Time step of the linear solves; waveforms of the cells are resampled on it
STEP_S = 0.25e-12


def recorded_waves(point, header, netlists, vdd, folder):
    """The cells' glitch runs of one point with every driver output probed: {edge: {node: volts}} in distance
    from the rail that the wire starts at."""
    active = sample.decks._active(point.net).name
    drivers = [f"{wire.name}_0" for wire in point.net.wires()]
    text = sample.decks.deck([point], sample.GLITCH_RUNS, header, netlists, f"{point.net.name} point {point.index}, split", vdd)
    probes = ["victim_end", active] + drivers
    nodes = [point.found.ends["victim"], point.found.coupling_nodes[active]] + drivers
    text = re.sub(r"^wrdata (\S+) .*$", lambda match: f"wrdata {match.group(1)} " + " ".join(f"v({node})" for node in nodes), text,
                  flags=re.MULTILINE)
    log, status = spice.simulate(spice.pruned(text), folder)
    fatal = spice.fatal_lines(log)
    if status or fatal:
        raise SystemExit(f"point {point.index}: ngspice (status {status}) {'; '.join(fatal[:3])}")
    found = {}
    for edge, run in zip(closed_form.EDGES, sample.GLITCH_RUNS):
        wave = spice.read_wrdata(Path(folder) / sample.measurement._data_name(point.index, run), probes)
        rail, sense = (0.0, 1.0) if edge == "rise" else (vdd, -1.0)
        found[edge] = {"time": wave["time"]} | {name: sense * (wave[name] - rail) for name in probes}
    shutil.rmtree(folder, ignore_errors=True)
    return found


def piecewise(time, values, stop):
    """A waveform of a cell as a source that starts at zero, resampled on the solve's step."""
    grid = numpy.arange(0.0, stop, 1e-12)
    shifted = numpy.interp(grid, time, values) - values[0]
    return network.Piecewise(tuple(zip(grid.tolist(), shifted.tolist())))


def peak_of(circuit, node, stop, name):
    wave = linear.solve(circuit, stop, STEP_S, [node])
    return abs(measure.glitch(wave["time"], wave[node], 0.0, name=name)["peak"])


def ladder_network(ladder, node, cc, waveform):
    """The victim's held sections driven through cc at one node by a 1 V waveform."""
    circuit = network.Network("victim sections")
    circuit.add(network.VoltageSource("aggressor", "a", waveform))
    circuit.add(network.Capacitor("cc", "a", f"n{node}", cc))
    for index, (farads, siemens) in enumerate(zip(ladder.capacitance, ladder.conductance)):
        if farads:
            circuit.add(network.Capacitor(f"n{index}", f"n{index}", "0", farads))
        if siemens:
            circuit.add(network.Resistor(f"n{index}", f"n{index}", "0", 1 / siemens))
    for index, (ohms, henries) in enumerate(zip(ladder.resistance, ladder.inductance)):
        circuit.add(network.Branch(f"s{index}", f"n{index}", f"n{index + 1}", ohms, henries))
    return circuit


def edge(prediction):
    """The closed form's coupling-node edge for a 1 V swing."""
    return network.Exponential(0.0, 1.0, prediction.edge_time_constant, closed_form.LINEAR_DELAY_S + prediction.edge_delay)


def split(point, row, data, measured, pins, edge_name, vdd, waves, path):
    """The closed form's peak error of one glitch in points of the sampled peak, part by part, and the old split
    into the driver models and the reduction by the linear network with the closed form's own driver models."""
    sampled = closed_form.number(row, f"peak_{edge_name}_v", path)
    active = sample.decks._active(point.net).name
    model = closed_form.glitch(point, data, measured, pins, edge_name, vdd)
    inputs = closed_form.glitch_inputs(point, data, measured, pins, edge_name)
    source, template, holding = model["prediction"].source, inputs.template, model["holding_ohm"]
    stop = closed_form.LINEAR_DELAY_S + sample.decks.SETTLE_COUNT * (source["tr_s"] + point.settle_s)
    end = point.found.ends["victim"]

    # Reduction: the whole capacitance beyond the coupling node, which is its exact first moment
    beyond = numpy.array(template.downstream)
    exact = nets.net_closed_form(replace(template, downstream=(0.0, float(beyond[1]), 0.0, 0.0)), holding, inputs.source_of)
    branch_peak = vdd * exact.peak

    # Reduction: the victim's sections driven through cc by the same edge
    *_, ladder = nets._solve(template, holding, inputs.source_of)[1]
    last = f"n{len(ladder.capacitance) - 1}"
    sections = vdd * peak_of(ladder_network(ladder, template.node, template.cc, edge(exact)), last, stop, "victim sections")

    # Source: the cells' own coupling-node waveform into the same sections
    recorded = waves[edge_name]
    window = min(stop, recorded["time"][-1])
    own_edge = piecewise(recorded["time"], recorded[active] / vdd, window)
    own_peak = vdd * peak_of(ladder_network(ladder, template.node, template.cc, own_edge), last, window, "victim sections")

    # The cells' own outputs on the whole linear network, first the aggressor's and then every holder's as well
    forced = {f"{active}_0": piecewise(recorded["time"], recorded[f"{active}_0"], window)}
    spread_peak = peak_of(closed_form.linear_network(point, inputs, holding, source, vdd, forced), end, window, "forced")
    forced |= {f"{wire.name}_0": piecewise(recorded["time"], recorded[f"{wire.name}_0"], window)
               for wire in point.net.wires() if wire.role != "active"}
    held_peak = peak_of(closed_form.linear_network(point, inputs, holding, source, vdd, forced), end, window, "forced")
    cell_peak = float(recorded["victim_end"].max())

    # The old split: the whole linear network with the closed form's own driver models
    linear_peak = closed_form.linear_glitch(point, inputs, holding, source, vdd)["peak_v"]

    steps = [model["peak_v"], branch_peak, sections, own_peak, spread_peak, held_peak, cell_peak]
    parts = [100 * (first - second) / sampled for first, second in zip(steps, steps[1:])]
    return {"total": 100 * (model["peak_v"] / sampled - 1), "parts": parts, "cell": 100 * (cell_peak / sampled - 1),
            "models": 100 * (linear_peak / sampled - 1), "reduction": 100 * (model["peak_v"] - linear_peak) / sampled}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the closed form's peak error on a few points of a stored sample into its "
                                     "parts, by replacing one part at a time with its exact counterpart.")
    parser.add_argument("--net", required=True, help="net file, or the name of one in tests/cases")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=120)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--runs", default="all", choices=("all", "glitch"))
    parser.add_argument("--points", default="0,1", help="point indices, comma separated")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    # Read the sample and the driver models it was reduced with
    path = net_file(args.net)
    net = netfile.load(path)
    dset = thevenin.driver_set(args.corner)
    folder = sample.run_folder("build/runs", net.name, dset.name, "nom", args.n, args.seed, runs=args.runs)
    data = thevenin.need_set(dset, jobs=args.jobs)
    rows = closed_form.read_points(folder / "points.csv")
    net, points = closed_form.sampled_points(path, rows, dset, sample.driver_figures(data), folder / "points.csv")
    pins = closed_form.receiver_pins(net)
    wanted = sorted({pin for wire_pins in pins.values() for pin in wire_pins})
    header = thevenin.set_header(dset)
    measured = receivers.input_capacitances(wanted, header, lambda cell: ROOT / "build/extracted" / f"{cell}.spice", dset.vdd, args.jobs)
    cells = sorted({wire.driver.cell for wire in net.wires()} | {receiver.cell for _, receiver in sample._receivers(net)})
    netlists = [str(ROOT / "build/extracted" / f"{cell}.spice") for cell in cells]

    # Split each glitch, with its point's cells run again with every driver output probed
    print("parts, in order of replacement:")
    for name, text in PARTS:
        print(f"  {name:<16} {text}")
    columns = "".join(f"{name:>16}" for name, _ in PARTS)
    print(f"{'net':<24} {'set':<4} {'point':>5} {'edge':<5} {'error':>8}{columns} {'models':>9} {'reduction':>10}")
    totals = []
    for index in (int(text) for text in args.points.split(",")):
        point, row = points[index], rows[index]
        if row["status"] != "ok":
            print(f"{net.name:<24} {dset.name:<4} {index:>5} skipped: {row['status']} ({row['reason']})")
            totals.append(None)
            continue
        work = spice.work_dir() / f"split-{os.getpid()}-{index}"
        waves = recorded_waves(point, header, netlists, dset.vdd, work)
        for edge in closed_form.EDGES:
            found = split(point, row, data, measured, pins, edge, dset.vdd, waves, folder / "points.csv")
            if abs(found["cell"]) > 0.01:
                raise SystemExit(f"point {index} {edge}: the probed run reads {found['cell']:+.3f}% off the sample")
            parts = "".join(f"{value:>+15.2f}%" for value in found["parts"])
            print(f"{net.name:<24} {dset.name:<4} {index:>5} {edge:<5} {found['total']:>+7.2f}%{parts} {found['models']:>+8.2f}% "
                  f"{found['reduction']:>+9.2f}%", flush=True)
            totals.append(found)
    return 1 if None in totals else 0


if __name__ == "__main__":
    sys.exit(main())
