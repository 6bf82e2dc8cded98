"""Linear driver models of the extracted cells."""

import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

import numpy
from scipy.optimize import brentq, least_squares

from . import kit, measure, spice, tables

# Arc of each cell used as a driver
ARCS = {
    "sky130_fd_sc_hd__inv_2": ("A", "Y"),
    "sky130_fd_sc_hd__nand3_2": ("A", "Y"),
    "sky130_fd_sc_hd__a21oi_1": ("B1", "Y"),
    "sky130_fd_sc_hd__mux2_1": ("A0", "X"),
    "sky130_fd_sc_hd__ebufn_2": ("A", "Z"),
    "sky130_fd_sc_hd__buf_8": ("A", "X"),
}

SLEWS_PS = [20.0, 50.0, 100.0, 200.0, 400.0]
LOAD_RANGE_FF = (5.0, 200.0)
LOAD_COUNT = 5
EDGE_WINDOW_NS = 8.0
MAX_STEP_PS = 5.0
SWEEP_SHARE = 0.3
SWEEP_STEP_V = 0.001
NONLINEAR_SHARES = (0.1, 0.2, 0.3)

# Comparison point with the kit's tables
TABLE_SLEW_PS = 100.0

# Agreement windows, as a ratio of fitted to second calculation. The table window is centred on 1 in
# log and kept just inside a factor of two wide, so that it still rejects twice and half of any value
# it accepts. Rd and its second calculation are the same small-signal quantity, so that window is tight.
RTH_WINDOW = (0.71, 1.41)
RD_WINDOW = (0.995, 1.005)


class TheveninError(Exception):
    pass


# Arc and side states

def arc(corner_name, cell):
    if cell not in ARCS:
        raise TheveninError(f"no driver arc is defined for {cell}")
    pin, output = ARCS[cell]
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


def loads_ff(corner_name, cell):
    _, output, *_ = arc(corner_name, cell)
    largest = min(LOAD_RANGE_FF[1], 0.9 * kit.max_capacitance_pf("tt", cell, output) * 1e3)
    return [float(value) for value in numpy.geomspace(LOAD_RANGE_FF[0], largest, LOAD_COUNT)]


# Deck writing

def _pins(cell, pin, output):
    nodes = {pin: "in", output: "out", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return " ".join(nodes.get(name, f"side_{name.lower()}") for name in kit.ports(cell))


def _sides(state):
    params = " ".join(f"s_{name.lower()}={level}" for name, level in state.items())
    sources = "\n".join(f"Vside_{name.lower()} side_{name.lower()} 0 {{s_{name.lower()}*vdd}}" for name in state)
    return (f".param {params}" if params else ""), sources


def drive_deck(cell, header, netlist, state, points):
    """One deck for every (slew, load) point of a side state; the input pulses up and back down."""
    pin, output = ARCS[cell]
    params, sources = _sides(state)
    edge = EDGE_WINDOW_NS * 1e-9
    t1 = 0.1e-9
    runs = []
    for index, (slew, load) in enumerate(points):
        ramp = slew * 1e-12 / 0.6
        t2 = t1 + ramp + edge
        stop = t2 + ramp + edge
        runs += [f"alterparam slew={slew:g}p", f"alterparam cload={load:g}f", f"alterparam t2={t2:.6g}", "reset",
                 f"tran 1p {stop:.6g} 0 {MAX_STEP_PS:g}p", f"wrdata point{index}.dat v(in) v(out)"]
    return spice.template("drive.sp").substitute(
        cell=cell, header=header, netlist=netlist, t1=f"{t1:.6g}", t2=f"{t1 + edge:.6g}",
        side_params=params, side_sources=sources, start="0", end="{vdd}",
        pins=_pins(cell, pin, output), runs="\n".join(runs))


def _edge_measure(folder, log, parameters):
    vdd = parameters["vdd"]
    found = []
    for index, (slew, load) in enumerate(parameters["points"]):
        wave = spice.read_wrdata(Path(folder) / f"point{index}.dat", ["in", "out"])
        time, source, out = wave["time"], wave["in"], wave["out"]
        ramp = slew * 1e-12 / 0.6
        t1 = 0.1e-9
        t2 = t1 + ramp + EDGE_WINDOW_NS * 1e-9
        record = {"slew_ps": slew, "load_ff": load}
        for name, start, stop, input_rising in (("first", 0.0, t2, True), ("second", t2, time[-1] + 1, False)):
            inside = (time >= start) & (time <= stop)
            mid = measure.first_crossing(time[inside], source[inside], vdd / 2, 1 if input_rising else -1, name="input")
            output_rising = out[inside][-1] > vdd / 2
            times = measure.edge_times(time[inside], out[inside], 0.0, vdd, output_rising, after=mid - 2 * ramp, name=f"output, point {index}")
            area = measure.area_delay(time[inside], out[inside], 0.0, vdd, output_rising, mid)
            record[name] = {"rising": bool(output_rising), "times_ps": [(moment - mid) * 1e12 for moment in times],
                            "area_ps": area * 1e12}
        found.append(record)
    return {"points": found}


def holding_deck(cell, header, netlist, state, input_high, rail_high, devices, vdd):
    pin, output = ARCS[cell]
    params, sources = _sides(state)
    rail = vdd if rail_high else 0.0
    stop = vdd * (1 - SWEEP_SHARE) if rail_high else vdd * SWEEP_SHARE
    step = -SWEEP_STEP_V if rail_high else SWEEP_STEP_V
    runs = [f"alterparam vforce={rail:g}", "reset", "op"]
    for name, model, *_ in devices:
        device = f"m.xdut.{name}.m{model}"
        runs += [f"echo device {name}", f"print @{device}[gds] @{device}[nrd] @{device}[nrs]", f"showmod {device} : rsh"]
    runs += [f"dc vforce {rail:g} {stop:.6g} {step:g}", "wrdata sweep.dat i(vforce)"]
    for share in NONLINEAR_SHARES:
        level = vdd * (1 - share) if rail_high else vdd * share
        runs += [f"alterparam vforce={level:.6g}", "reset", "op", f"echo share {round(share * 100)}", "print i(vforce)"]
    return spice.template("holding.sp").substitute(
        cell=cell, header=header, netlist=netlist, side_params=params, side_sources=sources,
        input="{vdd}" if input_high else "0", pins=_pins(cell, pin, output), runs="\n".join(runs))


_DEVICE = re.compile(r"^device (\S+)\s*$(.*?)(?=^device |\Z)", re.M | re.S)


def _device_figures(block, name):
    figures = {}
    for key in ("gds", "nrd", "nrs"):
        match = re.search(rf"^@m\.xdut\.{re.escape(name)}\.m\S+\[{key}\]\s*=\s*(\S+)", block, re.M | re.I)
        if not match:
            raise spice.SpiceError(f"no {key} printed for {name}")
        figures[key] = float(match[1])
    match = re.search(r"^\s*rsh\s+(\S+)\s*$", block, re.M)
    if not match:
        raise spice.SpiceError(f"no sheet resistance printed for {name}")
    figures["rsh"] = float(match[1])
    return figures


def _holding_measure(folder, log, parameters):
    blocks = {name.lower(): text for name, text in _DEVICE.findall(log)}
    figures = {}
    for name, *_ in parameters["devices"]:
        if name.lower() not in blocks:
            raise spice.SpiceError(f"the operating point of {name} was not printed")
        figures[name] = _device_figures(blocks[name.lower()], name)
    sweep = spice.read_wrdata(Path(folder) / "sweep.dat", ["current"])
    shares = {}
    for share in NONLINEAR_SHARES:
        percent = round(share * 100)
        match = re.search(rf"^share {percent}\s*$\s*^i\(vforce\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise spice.SpiceError(f"the operating point at {percent}% of the supply was not printed")
        shares[str(percent)] = float(match[1])
    return {"devices": figures, "vforce": sweep["time"].tolist(), "current": sweep["current"].tolist(), "shares": shares}


def device_resistance(figures):
    """Channel resistance 1/gds plus the drain and source diffusion resistance, at Vds = 0."""
    if figures["gds"] <= 0:
        raise TheveninError("a device has no channel conductance")
    return 1 / figures["gds"] + figures["rsh"] * (figures["nrd"] + figures["nrs"])


def netlist_text(path):
    """A netlist's text with the files that it includes read in."""
    path = Path(path)
    parts = []
    for line in path.read_text().split("\n"):
        match = re.match(r"\s*\.inc\w*\s+[\"']?([^\"'\s]+)", line, re.I)
        if match:
            target = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            if not target.is_file():
                raise TheveninError(f"{path} includes {target}, which is missing")
            parts.append(netlist_text(target))
        else:
            parts.append(line)
    return "\n".join(parts)


def devices_of(netlist_text, cell):
    """(name, model, drain, source) of each transistor of a cell's subcircuit."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise TheveninError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in match[0].split("\n"):
        words = line.split()
        if words and words[0][0] in "xXmM" and len(words) >= 6 and re.search(r"[np]fet", words[5]):
            found.append((words[0].lower(), words[5].lower(), words[1], words[3]))
    if not found:
        raise TheveninError(f"{cell} has no transistors in the netlist")
    return found


def path_resistance(devices, conductances, output, rails):
    """Resistance from output to the rails through each device's conductance, by nodal analysis."""
    nodes = sorted({node for _, _, drain, source in devices for node in (drain, source)} - set(rails))
    if output not in nodes:
        raise TheveninError(f"no channel reaches {output}")
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for name, _, drain, source in devices:
        conductance = conductances[name]
        if conductance < 0:
            raise TheveninError(f"{name} has a negative conductance")
        for node, other in ((drain, source), (source, drain)):
            if node in index:
                matrix[index[node], index[node]] += conductance
                if other in index:
                    matrix[index[node], index[other]] -= conductance
    injected = numpy.zeros(len(nodes))
    injected[index[output]] = 1.0
    return float(numpy.linalg.solve(matrix, injected)[index[output]])


# Fitting

def response(t, tau, rise_time):
    """Normalised step of an RC of time constant tau driven by 1 - exp(-t/rise_time)."""
    if t <= 0:
        return 0.0
    if abs(tau - rise_time) < 1e-9 * tau:
        return 1 - (1 + t / tau) * math.exp(-t / tau)
    return 1 - (tau * math.exp(-t / tau) - rise_time * math.exp(-t / rise_time)) / (tau - rise_time)


def model_times(resistance, rise_time, offset, parasitic, load, levels=(0.2, 0.5, 0.8)):
    """Crossing times in ps of the linear model for one load in fF."""
    tau = max(resistance * (load + parasitic) * 1e-3, 1e-6)
    times = []
    for level in levels:
        upper = 50 * (tau + rise_time) + 1
        times.append(offset + brentq(lambda t: response(t, tau, rise_time) - level, 0.0, upper, xtol=1e-6))
    return times


def delay_slope_resistance(loads, delays_ps):
    """Least-squares slope of delay against load, over ln 2, in ohm."""
    if len(loads) < 2 or len(set(loads)) < 2:
        raise TheveninError("a slope needs two loads or more")
    slope = numpy.polyfit(numpy.asarray(loads, float), numpy.asarray(delays_ps, float), 1)[0]
    return float(slope * 1e3 / math.log(2))


def fit_edge(points):
    """Rth from the delay slope; tr and the source offset fitted to the 20%, 50% and 80% times."""
    loads = numpy.array([point["load_ff"] for point in points])
    measured = numpy.array([point["times_ps"] for point in points])
    resistance = delay_slope_resistance(loads, measured[:, 1])
    if resistance <= 0:
        raise TheveninError("the delay falls as the load grows")

    def residuals(vector):
        rise_time, offset = vector
        return numpy.concatenate([numpy.array(model_times(resistance, rise_time, offset, 0.0, load)) - row
                                  for load, row in zip(loads, measured)])

    guess = [20.0, max(float(measured[0, 0]), 0.0)]
    solution = least_squares(residuals, guess, bounds=([0.1, -500.0], [5e3, 5e3]), x_scale=[10.0, 10.0], max_nfev=400)
    if not solution.success:
        raise TheveninError(f"the fit did not converge: {solution.message}")
    rise_time, offset = solution.x
    return {"rth_ohm": resistance, "tr_ps": float(rise_time), "offset_ps": float(offset),
            "worst_error_ps": float(numpy.max(numpy.abs(solution.fun))),
            "loads_ff": loads.tolist(), "measured_ps": measured.tolist(),
            "area_ps": [point["area_ps"] for point in points]}


def table_resistance(corner_name, cell, edge, slew_ps, loads):
    """Chord of the kit table's delay against load between the first and last load, over ln 2, in ohm."""
    pin, output = ARCS[cell]
    timings = [group for group in kit.liberty_cell(corner_name, cell).one("pin", output).find("timing")
               if group.attributes.get("related_pin") == pin and group.attributes.get("timing_type", "combinational") == "combinational"]
    if len(timings) != 1:
        raise TheveninError(f"{cell}: expected one timing group from {pin}, found {len(timings)}")
    first, second, rows = kit.table(timings[0].one(f"cell_{edge}"))

    # Work in the table's own units, ns over pF, which is kilohm
    light, heavy = loads[0] * 1e-3, loads[-1] * 1e-3
    chord = (tables.bilinear(first, second, rows, slew_ps * 1e-3, heavy)
             - tables.bilinear(first, second, rows, slew_ps * 1e-3, light)) / (heavy - light)
    return chord / math.log(2) * 1e3


# Second simulation of the linear model

LINEAR_START_PS = 10.0
LINEAR_LIMIT_PS = 0.5


def linear_deck(models):
    """Each fitted source, behind its Rth, into its load: a normalised 1 V edge that starts at 10 ps."""
    elements, outputs, longest = [], [], 0.0
    for index, (resistance, rise_time, load) in enumerate(models):
        start = LINEAR_START_PS * 1e-12
        elements += [f"Bsource{index} s{index} 0 V = (1 - exp(-(time - {start:g}) / {rise_time * 1e-12:.6g})) * (time > {start:g})",
                     f"Rdrive{index} s{index} o{index} {resistance:.6g}",
                     f"Cload{index} o{index} 0 {load * 1e-15:.6g}"]
        outputs.append(f"v(o{index})")
        longest = max(longest, 20 * (resistance * load * 1e-15 + rise_time * 1e-12))
    return spice.template("linear.sp").substitute(elements="\n".join(elements), outputs=" ".join(outputs),
                                                  stop=f"{longest + LINEAR_START_PS * 1e-12:.6g}")


def _linear_measure(folder, log, parameters):
    count = parameters["count"]
    wave = spice.read_wrdata(Path(folder) / "linear.dat", [f"o{index}" for index in range(count)])
    found = []
    for index in range(count):
        times = [measure.first_crossing(wave["time"], wave[f"o{index}"], level, 1, name=f"linear model {index}")
                 for level in (0.2, 0.5, 0.8)]
        found.append([(moment - LINEAR_START_PS * 1e-12) * 1e12 for moment in times])
    return {"times_ps": found}


def linear_model_error(models, simulated):
    """Worst difference in ps between the simulated and the analytic crossing times of each model."""
    if len(models) != len(simulated) or not models:
        raise TheveninError("the linear models and their simulations do not pair up")
    worst = 0.0
    for (resistance, rise_time, load), times in zip(models, simulated):
        analytic = model_times(resistance, rise_time, 0.0, 0.0, load)
        worst = max(worst, *(abs(a - b) for a, b in zip(analytic, times)))
    return worst


def worst_ratio(ratios, pick):
    """Least (pick=min) or greatest (pick=max) of a list of agreement ratios."""
    if not ratios or any(not math.isfinite(ratio) for ratio in ratios):
        raise TheveninError("no agreement ratio to pick from")
    return pick(ratios)


# Fitted source against the cell on a coupled victim

COUPLE_FF = 20.0
VICTIM_FF = 20.0
HOLD_OHM = 2000.0


def coupled_deck(cell, header, netlist, state, fit, load, rising, vdd):
    """The cell and its fitted source, each with its own victim held by an ideal resistor."""
    pin, output = ARCS[cell]
    params, sources = _sides(state)
    ramp = TABLE_SLEW_PS * 1e-12 / 0.6
    t1 = 0.1e-9
    input_high_gives_high = _input_for_edge(cell, state, rising)
    start, end = ("0", "{vdd}") if input_high_gives_high else ("{vdd}", "0")
    begin = t1 + ramp / 2 + fit["offset_ps"] * 1e-12
    shape = f"(1 - exp(-(time - {begin:.6g}) / {fit['tr_ps'] * 1e-12:.6g})) * (time > {begin:.6g})"
    source = f"{vdd:g} * {shape}" if rising else f"{vdd:g} * (1 - {shape})"
    stop = t1 + ramp + 20 * (fit["rth_ohm"] * (load + COUPLE_FF) * 1e-15 + HOLD_OHM * (COUPLE_FF + VICTIM_FF) * 1e-15)
    return spice.template("coupled.sp").substitute(
        cell=cell, header=header, netlist=netlist, side_params=params, side_sources=sources,
        start=start, end=end, t1=f"{t1:.6g}", t2=f"{t1 + ramp:.6g}", pins=_pins(cell, pin, output),
        load=f"{load:g}f", couple=f"{COUPLE_FF:g}f", victim=f"{VICTIM_FF:g}f", hold=f"{HOLD_OHM:g}",
        rail="vgnd" if rising else "vpwr", source=source, rth=f"{fit['rth_ohm']:.6g}", stop=f"{stop:.6g}")


def _coupled_measure(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "coupled.dat", ["cell", "model"])
    rail = 0.0 if parameters["rising"] else parameters["vdd"]
    peaks = {name: float(numpy.max(numpy.abs(wave[name] - rail))) for name in ("cell", "model")}
    for name, values in (("cell", wave["cell"]), ("model", wave["model"])):
        if abs(values[-1] - rail) > 0.1 * peaks[name]:
            raise spice.SpiceError(f"the {name} victim does not return within 10% of its rail")
    if peaks["cell"] <= 0:
        raise spice.SpiceError("the cell's victim shows no glitch")
    return peaks


def peak_error_pct(peaks):
    return 100.0 * (peaks["model"] / peaks["cell"] - 1)


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values or any(not math.isfinite(value) for value in values):
        raise TheveninError("no value to pick from")
    return max(values, key=abs)


def within(ratio, window):
    return window[0] <= ratio <= window[1]


def agreement(fitted, second, window):
    """Ratio of a fitted value to its second calculation, and whether it lies in the window."""
    if not (math.isfinite(fitted) and math.isfinite(second)) or fitted <= 0 or second <= 0:
        raise TheveninError(f"cannot compare {fitted!r} with {second!r}")
    ratio = fitted / second
    return {"ratio": ratio, "pass": within(ratio, window)}


# Characterisation

def _rd_figures(sweep_v, current, vdd):
    voltages = numpy.array(sweep_v)
    amps = numpy.abs(numpy.array(current) - current[0])
    away = numpy.abs(voltages - voltages[0])
    if len(away) < 3 or amps[1] <= 0:
        raise TheveninError("the holding sweep has no current")
    figures = {"rd_ohm": float(away[1] / amps[1])}
    for share in NONLINEAR_SHARES:
        at = share * vdd
        if at > away[-1] + 1e-9:
            raise TheveninError(f"the holding sweep stops short of {share:.0%} of the supply")
        figures[f"rd_{round(share * 100)}_ohm"] = float(at / numpy.interp(at, away, amps))
    return figures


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


def characterise(corner_name, cells=None, header=None, netlist_for=None, jobs=None, progress=print):
    """Driver models of the cells at one corner."""
    cells = list(cells or kit.CELLS)
    corner = kit.corner(corner_name)
    header = header or spice.header(corner_name)
    named = netlist_for or (lambda cell: Path("build/extracted") / f"{cell}.spice")

    # Resolve the netlists, because decks run in their own folders
    def netlist_for(cell):
        return str(Path(named(cell)).resolve())

    vdd = corner.vdd

    # Find the slowest side state of each edge
    probes = []
    for cell in cells:
        if not Path(netlist_for(cell)).is_file():
            raise TheveninError(f"extracted netlist {netlist_for(cell)} is missing; run deltanoise extract first")
        for state, _ in sensitising_states(corner_name, cell):
            points = [(TABLE_SLEW_PS, loads_ff(corner_name, cell)[2])]
            probes.append((cell, state, points))
    progress(f"thevenin {corner_name}: {len(probes)} side-state probes")
    results = spice.run_many([(drive_deck(cell, header, netlist_for(cell), state, points), _edge_measure,
                               {"vdd": vdd, "points": points}) for cell, state, points in probes], jobs)
    slowest = slowest_states([(cell, state, result.need(f"{cell} side state {state}")["points"][0])
                              for (cell, state, _), result in zip(probes, results)])

    # Run every slew and load in each chosen state
    grids = []
    for cell in cells:
        states = {json.dumps(state, sort_keys=True): state for state, _ in slowest[cell].values()}
        points = [(slew, load) for slew in SLEWS_PS for load in loads_ff(corner_name, cell)]
        grids += [(cell, state, points) for state in states.values()]
    progress(f"thevenin {corner_name}: {len(grids)} decks of {len(SLEWS_PS) * LOAD_COUNT} transients")
    results = spice.run_many([(drive_deck(cell, header, netlist_for(cell), state, points), _edge_measure,
                               {"vdd": vdd, "points": points}) for cell, state, points in grids], jobs)
    measured = {}
    for (cell, state, _), result in zip(grids, results):
        for record in result.need(f"{cell} side state {state}")["points"]:
            for part in ("first", "second"):
                edge = "rise" if record[part]["rising"] else "fall"
                if slowest[cell][edge][0] == state:
                    measured.setdefault(cell, {}).setdefault(edge, {}).setdefault(record["slew_ps"], []).append(
                        {"load_ff": record["load_ff"], "times_ps": record[part]["times_ps"], "area_ps": record[part]["area_ps"]})

    # Hold each rail and sweep away from it
    holds = []
    for cell in cells:
        devices = devices_of(netlist_text(netlist_for(cell)), cell)
        for rail, edge in (("low", "fall"), ("high", "rise")):
            state = slowest[cell][edge][0]
            input_high = _input_for(corner_name, cell, state, rail == "high")
            holds.append((cell, rail, state, devices, input_high))
    progress(f"thevenin {corner_name}: {len(holds)} holding decks")
    results = spice.run_many([(holding_deck(cell, header, netlist_for(cell), state, input_high, rail == "high", devices, vdd),
                               _holding_measure, {"devices": devices}) for cell, rail, state, devices, input_high in holds], jobs)

    models = {}
    for cell in cells:
        pin, output = ARCS[cell]
        entry = {"input": pin, "output": output, "edges": {}, "hold": {}, "checks": {}}
        for edge in ("rise", "fall"):
            entry["edges"][edge] = {"side_state": slowest[cell][edge][0], "slews": {}}
            for slew in SLEWS_PS:
                entry["edges"][edge]["slews"][f"{slew:g}"] = fit_edge(measured[cell][edge][slew])
        models[cell] = entry
    for (cell, rail, state, devices, _), result in zip(holds, results):
        values = result.need(f"{cell} holding {rail}")
        figures = _rd_figures(values["vforce"], values["current"], vdd)
        figures["rd_op_ohm"] = {percent: float(int(percent) / 100 * vdd / abs(current - values["current"][0]))
                                for percent, current in values["shares"].items()}
        conductances = {name: 1 / device_resistance(device) for name, device in values["devices"].items()}
        figures["rd_gds_ohm"] = path_resistance(devices, conductances, ARCS[cell][1], {"VPWR", "VGND"})
        figures["side_state"] = state
        models[cell]["hold"][rail] = figures

    # Compare with the second calculations
    for cell in cells:
        entry = models[cell]
        loads = loads_ff(corner_name, cell)
        for edge in ("rise", "fall"):
            fitted = entry["edges"][edge]["slews"][f"{TABLE_SLEW_PS:g}"]["rth_ohm"]
            second = table_resistance(corner_name, cell, edge, TABLE_SLEW_PS, loads)
            entry["checks"][f"rth_{edge}"] = {"fitted_ohm": fitted, "table_ohm": second} | agreement(fitted, second, RTH_WINDOW)
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            entry["checks"][f"rd_{rail}"] = {"fitted_ohm": hold["rd_ohm"], "gds_ohm": hold["rd_gds_ohm"]} | agreement(hold["rd_ohm"], hold["rd_gds_ohm"], RD_WINDOW)
            for percent, second in hold["rd_op_ohm"].items():
                fitted = hold[f"rd_{percent}_ohm"]
                entry["checks"][f"rd_{rail}_{percent}"] = {"fitted_ohm": fitted, "op_ohm": second} | agreement(fitted, second, RD_WINDOW)

    # Simulate each fitted source again as a circuit
    linear = [(cell, edge, models[cell]["edges"][edge]["slews"][f"{TABLE_SLEW_PS:g}"], loads_ff(corner_name, cell)[2])
              for cell in cells for edge in ("rise", "fall")]
    parameters = [(fit["rth_ohm"], fit["tr_ps"], load) for _, _, fit, load in linear]
    progress(f"thevenin {corner_name}: one deck of {len(parameters)} linear models")
    simulated = spice.run_many([(linear_deck(parameters), _linear_measure, {"count": len(parameters)})], 1)[0]
    times = simulated.need("linear models")["times_ps"]
    linear_error = linear_model_error(parameters, times)

    # Drive a coupled victim with each cell and with its fitted source
    coupled = [(cell, edge) for cell in cells for edge in ("rise", "fall")]
    progress(f"thevenin {corner_name}: {len(coupled)} coupled-victim decks")
    jobs_list = []
    for cell, edge in coupled:
        fit = models[cell]["edges"][edge]["slews"][f"{TABLE_SLEW_PS:g}"]
        deck = coupled_deck(cell, header, netlist_for(cell), slowest[cell][edge][0], fit, loads_ff(corner_name, cell)[2], edge == "rise", vdd)
        jobs_list.append((deck, _coupled_measure, {"rising": edge == "rise", "vdd": vdd}))
    for (cell, edge), result in zip(coupled, spice.run_many(jobs_list, jobs)):
        peaks = result.need(f"{cell} {edge} on a coupled victim")
        models[cell]["edges"][edge]["coupled_peak_v"] = peaks
        models[cell]["edges"][edge]["peak_error_pct"] = peak_error_pct(peaks)
    return {"corner": corner_name, "vdd": vdd, "temp": corner.temp, "ngspice": spice.version(),
            "table_slew_ps": TABLE_SLEW_PS, "windows": {"rth": RTH_WINDOW, "rd": RD_WINDOW},
            "linear_model_error_ps": linear_error, "linear_limit_ps": LINEAR_LIMIT_PS,
            "coupled": {"couple_ff": COUPLE_FF, "victim_ff": VICTIM_FF, "hold_ohm": HOLD_OHM}, "cells": models}


def _input_for_edge(cell, state, rising):
    """Whether the input rises for this output edge in this side state."""
    # Read the function from the tt library, because it is the same at every corner
    return _input_for("tt", cell, state, rising)


def _input_for(corner_name, cell, state, output_high):
    for side, high_output in sensitising_states(corner_name, cell):
        if side == state:
            return high_output == output_high
    raise TheveninError(f"{cell}: {state} is not a sensitising state")


# Report

def table_text(data):
    rows = [("cell", "Rth rise", "Rth fall", "tr rise", "tr fall", "Rd low", "Rd high", "Rd low 10/20/30%", "Rd high 10/20/30%", "table rise", "table fall", "op low", "op high")]
    slew = f"{data['table_slew_ps']:g}"
    for cell, entry in data["cells"].items():
        rise, fall = (entry["edges"][edge]["slews"][slew] for edge in ("rise", "fall"))
        low, high = entry["hold"]["low"], entry["hold"]["high"]
        checks = entry["checks"]
        spread = lambda hold: "/".join(f"{hold[f'rd_{share}_ohm']:.0f}" for share in (10, 20, 30))
        rows.append((cell.replace("sky130_fd_sc_hd__", ""), f"{rise['rth_ohm']:.0f}", f"{fall['rth_ohm']:.0f}",
                     f"{rise['tr_ps']:.1f}", f"{fall['tr_ps']:.1f}", f"{low['rd_ohm']:.0f}", f"{high['rd_ohm']:.0f}",
                     spread(low), spread(high),
                     *(f"{checks[key]['ratio']:.3f}{'' if checks[key]['pass'] else ' FAIL'}" for key in ("rth_rise", "rth_fall", "rd_low", "rd_high"))))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)) for row in rows]
    heading = (f"corner {data['corner']} ({data['vdd']:g} V, {data['temp']:g} C); Rth and tr at input slew {slew} ps, "
               "resistances in ohm, tr in ps; ratios are Rth over the kit table and Rd over the operating-point path")
    return heading + "\n" + "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise thevenin")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--out", default="build/thevenin")
    options = parser.parse_args(argv)
    data = characterise(options.corner, options.cells, jobs=options.jobs)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{options.corner}.json").write_text(json.dumps(data, indent=1))
    print(table_text(data))
    failed = [f"{cell} {key}" for cell, entry in data["cells"].items() for key, check in entry["checks"].items() if not check["pass"]]
    if failed:
        print("outside the agreement window: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0
