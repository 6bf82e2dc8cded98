"""Closed form on sampled nets."""

import csv
import hashlib
import io
import math
import statistics
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit, linear, measure, netfile, network, receivers, sample, thevenin
from .files import write_atomically
from .fourpi import nets
from .fourpi.evaluate import FourPiError

EDGES = ("rise", "fall")
RAILS = {"rise": "low", "fall": "high"}
DRIVEN = {"rise": "high", "fall": "low"}
FIGURES = (("peak", "v"), ("peak_time", "ps"), ("width", "ps"))
REDUCED = (("holding", "ohm"), ("time_constant", "ps"), ("rth", "ohm"), ("tr", "ps"), ("offset", "ps"), ("tx", "ps"), ("edge", "ps"),
           ("edge_delay", "ps"), ("load", "ff"), ("quiet_ratio", ""))
NEEDED = ("point", "status", "net", "net_hash", "set", "rc", "seed", "sections")

# Start of the source edge in the linear network, kept off zero as in the example bench
LINEAR_DELAY_S = 10e-12

# Lookup loads: the aggressor's own capacitance, as the tables were fitted beside the check victim's coupling
LOAD_CONVENTIONS = ("own", "with_coupling")


class ClosedFormError(Exception):
    pass


# Sampled points

def read_points(path):
    """Rows of a points.csv; refused when missing, without a needed column or of more than one sample."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ClosedFormError(f"{path}: {error.strerror}") from error
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows:
        raise ClosedFormError(f"{path}: holds no point")
    missing = [name for name in NEEDED if name not in rows[0]]
    if missing:
        raise ClosedFormError(f"{path}: no column {', '.join(missing)}")
    for name in NEEDED[2:]:
        if len({row[name] for row in rows}) != 1:
            raise ClosedFormError(f"{path}: column {name} holds more than one value")
    if [row["point"] for row in rows] != [str(index) for index in range(len(rows))]:
        raise ClosedFormError(f"{path}: the points are not numbered 0 to {len(rows) - 1}")
    return rows


def number(row, name, path):
    try:
        value = float(row[name])
    except (KeyError, TypeError, ValueError):
        raise ClosedFormError(f"{path}: point {row.get('point')} has no number in {name} ({row.get(name)!r})") from None
    if not math.isfinite(value):
        raise ClosedFormError(f"{path}: point {row.get('point')} has {value} in {name}")
    return value


def sampled_points(net_path, rows, dset, drivers, path, values=None):
    """The points of a sample drawn again from its seed and count, or given as values, each checked against its row."""
    net = netfile.load(net_path)
    first = rows[0]
    net_hash = hashlib.sha256(Path(net_path).read_bytes()).hexdigest()[:16]
    for name, found, wanted in (("net", first["net"], net.name), ("net_hash", first["net_hash"], net_hash), ("set", first["set"], dset.name)):
        if found != wanted:
            raise ClosedFormError(f"{path}: {name} is {found!r}, and {wanted!r} is asked for")
    values = sample.latin_hypercube(net, len(rows), int(first["seed"])) if values is None else values
    if len(values) != len(rows):
        raise ClosedFormError(f"{path}: holds {len(rows)} points, and {len(values)} are asked for")
    points = []
    for row, drawn in zip(rows, values):
        for key, value in drawn.items():
            if row.get(key) != f"{value:.6g}":
                raise ClosedFormError(f"{path}: point {row['point']} has {key} {row.get(key)!r}, and its seed gives {value:.6g}")
        points.append(sample.prepare(net, int(row["point"]), drawn, first["rc"], drivers, int(first["sections"])))
    return net, points


# Receivers, quiet lines and the pending list

def receiver_pins(net):
    """Each receiver's pin at the levels that its wire holds: both rails where the wire switches."""
    pins = {}
    wires = {wire.name: wire for wire in net.wires()}
    for name, receiver in sample.points._receivers(net):
        wire = wires[name.removesuffix("_branch")]
        levels = (int(sample.decks.quiet_rail(wire) == "high"),) if wire.role == "quiet" else (0, 1)
        pins[name] = [receivers.Pin.of(receiver, level) for level in levels]
    return pins


def receiver_loads(net, found, pins, measured, edge):
    """Receiver capacitance in F at each wire end for one glitch: the victim's at its held rail, a switching
    wire's as the mean of both rails, a quiet wire's at its own rail."""
    loads = {}
    held = 0 if RAILS[edge] == "low" else 1
    for name, wire_pins in pins.items():
        if name == "victim":
            chosen = [pin for pin in wire_pins if pin.level == held]
        else:
            chosen = wire_pins
        loads[found.ends[name]] = sum(measured[pin]["ac_ff"] for pin in chosen) / len(chosen) * 1e-15
    return loads


def pending_keys(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ClosedFormError(f"the pending list {path}: {error.strerror}") from error
    return [line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")]


def pending_models(keys, set_name, uses):
    """Rows of the pending list that name a driver model that a glitch uses: uses holds (cell, edge or rail)."""
    found = []
    for key in keys:
        parts = key.split(":")
        if len(parts) != 3 or parts[0] != "deltanoise" or parts[1] != "spec" or not parts[2].startswith("thevenin_"):
            continue
        for cell, tag in uses:
            short = cell.removeprefix(f"{kit.LIBRARY}__")
            if parts[2].endswith(f"_{short}_{tag}") or parts[2].endswith(f"_{short}_{tag}_{set_name}"):
                found.append(key)
    return sorted(set(found))


# One glitch of one point

@dataclass(frozen=True)
class Inputs:
    """What the closed form of one glitch is reduced from: the template, the aggressor's lookup, the victim's
    held rail, and the capacitances and resistances that stand in for the cells."""

    template: object
    source_of: object
    curve: dict
    load_ff: float
    loads: dict
    quiet: dict
    victim_f: float


def glitch_inputs(point, data, measured, pins, edge, convention="own"):
    """The template and lookups of one glitch of a point."""
    net, found = point.net, point.found
    active = sample.decks._active(net)
    victim_hold = data["cells"][net.victim.driver.cell]["hold"][RAILS[edge]]
    loads = receiver_loads(net, found, pins, measured, edge)
    quiet = {}
    for wire in net.aggressors:
        if wire.role == "quiet":
            hold = data["cells"][wire.driver.cell]["hold"][sample.decks.quiet_rail(wire)]
            quiet[wire.name] = (hold["rd_ohm"], hold["step_ff"] * 1e-15)
    victim_f = victim_hold["output_ff"] * 1e-15
    template = nets.net_template(found, active.name, loads, victim_f, quiet)

    # Look the source up at the aggressor's own capacitance, as its tables were fitted
    if convention not in LOAD_CONVENTIONS:
        raise ClosedFormError(f"unknown load convention {convention!r}")
    own = sum(value for (name, _), value in found.section_ground.items() if name in (active.name, f"{active.name}_branch"))
    own += sum(value for node, value in loads.items() if node in (found.ends[active.name], found.ends.get(f"{active.name}_branch")))
    load_ff = (own + (template.cc if convention == "with_coupling" else 0.0)) * 1e15
    slew = point.slews_ps["aggressor"]

    # Shield the aggressor's wire by its driver's resistance at the rail that the edge ends on
    driven = data["cells"][active.driver.cell].get("hold", {}).get(DRIVEN[edge], {}).get("rd_ohm")
    if not (isinstance(driven, (int, float)) and driven > 0):
        raise ClosedFormError(f"{net.name} point {point.index} {edge}: the driver models of set {data.get('set')} hold no "
                              f"resistance of {active.driver.cell} at its {DRIVEN[edge]} rail ({driven!r})")

    def source_of(tau_s):
        try:
            model = thevenin.source(data, active.driver.cell, edge, slew, load_ff, tau_s * 1e12)
        except thevenin.TheveninError as error:
            raise ClosedFormError(f"{net.name} point {point.index} {edge}: {error}") from error
        return {"rth_ohm": model["rth_ohm"], "tr_s": model["tr_ps"] * 1e-12, "offset_s": model["offset_ps"] * 1e-12, "rd_ohm": driven}

    return Inputs(template=template, source_of=source_of, curve=victim_hold["curve"], load_ff=load_ff, loads=loads, quiet=quiet,
                  victim_f=victim_f)


def glitch(point, data, measured, pins, edge, vdd, convention="own"):
    """The closed form of one glitch: its figures in volts and ps and what it was reduced with."""
    inputs = glitch_inputs(point, data, measured, pins, edge, convention)
    template, source_of = inputs.template, inputs.source_of

    # Hold the victim by the resistance of equal charge along the closed form's own rise
    def trajectory(resistance):
        return nets.driver_rise(template, resistance, source_of, vdd, thevenin.HOLD_SAMPLES)

    held = thevenin.holding_peak(trajectory, inputs.curve, nets.charge_limit(template, vdd))
    prediction = nets.net_closed_form(template, held["resistance"], source_of)
    return {"peak_v": vdd * prediction.peak, "peak_time_ps": (prediction.source["offset_s"] + prediction.peak_time) * 1e12,
            "width_ps": prediction.width * 1e12, "holding_ohm": held["resistance"], "time_constant_ps": prediction.time_constant * 1e12,
            "rth_ohm": prediction.source["rth_ohm"], "tr_ps": prediction.source["tr_s"] * 1e12,
            "offset_ps": prediction.source["offset_s"] * 1e12, "tx_ps": prediction.tx * 1e12,
            "edge_ps": prediction.edge_time_constant * 1e12, "edge_delay_ps": prediction.edge_delay * 1e12, "load_ff": inputs.load_ff,
            "quiet_ratio": ";".join(f"{ratio:.4g}" for ratio in prediction.quiet_ratios), "prediction": prediction}


def linear_network(point, inputs, holding_ohm, source, vdd, forced=None):
    """The point's whole linear network with the closed form's driver models in place of the cells: the
    aggressor's source behind Rth, the victim held by holding_ohm, each quiet line by its Rd, and every
    receiver and held driver as its capacitance. forced maps a wire's driver node to a waveform that
    replaces that wire's driver model."""
    found = point.found
    forced = forced or {}
    active = sample.decks._active(point.net).name
    circuit = network.Network(f"{point.net.name} point {point.index}, linear")
    drivers = {f"{active}_0": [network.VoltageSource("aggressor", "source", network.Exponential(0.0, vdd, source["tr_s"], LINEAR_DELAY_S)),
                               network.Resistor("rth", "source", f"{active}_0", source["rth_ohm"])],
               "victim_0": [network.Resistor("hold", "victim_0", "0", holding_ohm),
                            network.Capacitor("out", "victim_0", "0", inputs.victim_f)]}
    for name, (resistance, output_f) in inputs.quiet.items():
        drivers[f"{name}_0"] = [network.Resistor(f"hold_{name}", f"{name}_0", "0", resistance),
                                network.Capacitor(f"out_{name}", f"{name}_0", "0", output_f)]
    for node, elements in drivers.items():
        if node in forced:
            circuit.add(network.VoltageSource(f"forced_{node}", node, forced[node]))
            continue
        for element in elements:
            circuit.add(element)
    for node, farads in inputs.loads.items():
        circuit.add(network.Capacitor(f"receiver_{node}", node, "0", farads))

    # Join each section's resistor and inductor in one branch named by the inductor
    for name, (kind, nodes, value) in found.elements.items():
        if kind == "L":
            resistor = found.elements[f"R{name[1:]}"]
            circuit.add(network.Branch(name[1:], resistor[1][0], nodes[1], resistor[2], value))
        elif kind == "C":
            circuit.add(network.Capacitor(name[1:], nodes[0], nodes[1], value))
    for (first, second), mutual in found.mutuals.items():
        circuit.add(network.Mutual(f"{first[1:]}_{second[1:]}", first[1:], second[1:], mutual))
    return circuit


def linear_glitch(point, inputs, holding_ohm, source, vdd, step_s=0.25e-12):
    """The same glitch from the point's whole linear network (linear_network). Figures in volts and ps, as
    glitch gives them."""
    circuit = linear_network(point, inputs, holding_ohm, source, vdd)
    end = point.found.ends["victim"]
    stop = LINEAR_DELAY_S + sample.decks.SETTLE_COUNT * (source["tr_s"] + point.settle_s)
    wave = linear.solve(circuit, stop, step_s, [end])
    found_glitch = measure.glitch(wave["time"], wave[end], 0.0, name="linear victim receiver")
    return {"peak_v": abs(found_glitch["peak"]), "peak_time_ps": (found_glitch["peak_time"] - LINEAR_DELAY_S + source["offset_s"]) * 1e12,
            "width_ps": found_glitch["width"] * 1e12}


# A whole sample

def predictions(net_path, points_path, dset, data, header, netlist_for, jobs=None, pending="signoff/pending", convention="own",
                values=None):
    """One row a point of the closed form beside the sampled figures, and the seconds the closed form took."""
    rows = read_points(points_path)
    drivers = sample.driver_figures(data)
    net, points = sampled_points(net_path, rows, dset, drivers, points_path, values)
    pins = receiver_pins(net)
    wanted = sorted({pin for wire_pins in pins.values() for pin in wire_pins})
    measured = receivers.input_capacitances(wanted, header, lambda cell: str(Path(netlist_for(cell)).resolve()), dset.vdd, jobs)
    keys = pending_keys(pending)
    active = sample.decks._active(net)

    found, seconds = [], 0.0
    for row, point in zip(rows, points):
        entry = {"point": point.index, "status": row["status"], "reason": row.get("reason", "")}
        uses = [(active.driver.cell, edge) for edge in EDGES] + [(active.driver.cell, rail) for rail in DRIVEN.values()]
        uses += [(net.victim.driver.cell, rail) for rail in RAILS.values()]
        uses += [(wire.driver.cell, sample.decks.quiet_rail(wire)) for wire in net.aggressors if wire.role == "quiet"]
        if row["status"] == "ok":
            start = time.perf_counter()
            try:
                for edge in EDGES:
                    model = glitch(point, data, measured, pins, edge, dset.vdd, convention)
                    for name, unit in FIGURES:
                        sampled = number(row, f"{name}_{edge}_{unit}", points_path)
                        entry[f"sampled_{name}_{edge}_{unit}"] = sampled
                        entry[f"{name}_{edge}_{unit}"] = model[f"{name}_{unit}"]
                        entry[f"{name}_error_{edge}_pct"] = 100 * (model[f"{name}_{unit}"] / sampled - 1)
                    for name, unit in REDUCED:
                        entry[f"{name}_{edge}" + (f"_{unit}" if unit else "")] = model[f"{name}_{unit}" if unit else name]
            except (ClosedFormError, FourPiError, nets.NetReductionError, thevenin.TheveninError) as error:
                entry = {"point": point.index, "status": "refused", "reason": str(error)}
            seconds += time.perf_counter() - start
        entry["pending"] = " ".join(pending_models(keys, dset.name, uses))
        found.append(entry)
    columns = list(dict.fromkeys(name for entry in found for name in entry))
    settings = {"net": net.name, "set": dset.name, "set_hash": data.get("hash", "")[:12], "rc": rows[0]["rc"], "seed": rows[0]["seed"],
                "points": len(rows), "sample": Path(points_path).parent.name, "load_convention": convention}
    table = [{name: entry.get(name, "") for name in columns} | settings for entry in found]
    counted = sum(entry["status"] == "ok" for entry in found) or 1
    return table, seconds / counted


def write(rows, path):
    write_atomically(Path(path), sample.csv_text(rows))


# Worst and median

def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values or any(not math.isfinite(value) for value in values):
        raise ClosedFormError("no error to pick the worst from")
    return max(values, key=abs)


def errors(rows, name, edge):
    return [float(row[f"{name}_error_{edge}_pct"]) for row in rows if row["status"] == "ok"]


def summary(rows):
    """Worst and median error of each figure and edge over the points that the closed form reduced."""
    lines = [f"{'figure':<12} {'edge':<5} {'points':>6} {'median':>9} {'worst':>9}"]
    for name, _ in FIGURES:
        for edge in EDGES:
            values = errors(rows, name, edge)
            if values:
                lines.append(f"{name:<12} {edge:<5} {len(values):>6} {statistics.median(values):>+8.2f}% {worst(values):>+8.2f}%")
    refused = [row for row in rows if row["status"] == "refused"]
    failed = [row for row in rows if row["status"] == "failed"]
    marked = [row for row in rows if row["pending"]]
    lines.append(f"{len(refused)} refused, {len(failed)} failed at transistor level, {len(marked)} on driver models of the pending list")
    return "\n".join(lines)
