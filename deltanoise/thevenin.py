"""Linear driver models of the extracted cells.

Each aggressor edge is a source behind Rth, fitted at every point of a fixed grid of input slews, loads
and victim time constants so that the closed form, run with that source on a coupled check victim, meets
the cell's own glitch peak. Each held rail is stored as its DC curve from rail to rail, and the holding
resistance at a glitch is the chord of that curve at the glitch's own peak.
"""

import argparse
import hashlib
import itertools
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq, least_squares, minimize_scalar

from . import kit, measure, spice, tables
from .files import write_atomically
from .fourpi import reduce
from .fourpi.evaluate import FourPiError

# Arc of each cell used as a driver
ARCS = {
    "sky130_fd_sc_hd__inv_2": ("A", "Y"),
    "sky130_fd_sc_hd__nand3_2": ("A", "Y"),
    "sky130_fd_sc_hd__a21oi_1": ("B1", "Y"),
    "sky130_fd_sc_hd__mux2_1": ("A0", "X"),
    "sky130_fd_sc_hd__ebufn_2": ("A", "Z"),
    "sky130_fd_sc_hd__buf_8": ("A", "X"),
}

# The fixed grid of the aggressor tables. Loads run from 1 fF to 0.9 of the least max_capacitance of
# the cell's output over the kit's three Liberty files, so that one grid serves every set.
SLEWS_PS = (20.0, 50.0, 100.0, 200.0, 400.0)
LIGHTEST_LOAD_FF = 1.0
LOAD_SHARE = 0.9
LOAD_COUNT = 6
TAUS_PS = (5.0, 12.0, 30.0, 75.0, 180.0, 420.0, 1000.0)

# The coupled check victims: 20 fF of coupling into 20 fF to ground, held by an ideal resistor
COUPLE_FF = 20.0
VICTIM_FF = 20.0
CHECK_TAUS_PS = (5.0, 20.0, 80.0, 320.0, 1000.0)
PEAK_LIMIT_PCT = 5.0

# The holding checks: an ideal ramp of 100 ps coupled by 20 fF and 50 fF into 5 fF on the cell's output,
# and a case that took no part in choosing the holding rule: a 300 ps ramp through 10 fF into 30 fF.
# Each case is (coupling, victim, ramp), in fF and ps.
HOLD_CASES = ((20.0, 5.0, 100.0), (50.0, 5.0, 100.0))
HELD_OUT_CASES = ((10.0, 30.0, 300.0),)
HOLD_WINDOW_NS = 3.0
SWEEP_STEP_V = 0.001
NONLINEAR_SHARES = (0.1, 0.2, 0.3)
SEARCH_LIMIT = 50
HOLD_SAMPLES = 401
OUTPUT_FREQUENCY_HZ = 1e9

# Transients. The options of every deck set chgtol low enough that the step control also follows the
# small charges of the check victims; the largest step is then 20 ps.
EDGE_START_S = 0.1e-9
MAX_STEP_PS = 20.0
PROBE_SLEW_PS = 100.0
PROBE_WINDOW_NS = 8.0
VICTIM_SETTLE_SHARE = 0.5
HOLD_START_S = 0.1e-9

# The free copies of the held cells need a largest step of 0.5 ps: at 2 ps the glitch of buf_8 holding
# low at ff read 6% apart between a deck of its own and a deck of every cell
HOLD_STEP_PS = 0.5

# The table check at 100 ps input slew; the printed source at a victim of 75 ps
TABLE_SLEW_PS = 100.0
TABLE_TAU_PS = 75.0

# Agreement windows, as a ratio of a fitted value to its second calculation. The table window is centred
# on 1 in log and kept just inside a factor of two wide, so that it still rejects twice and half of any
# value it accepts. Rd and the chord are the same quantity as their operating points, so that window is
# tight. The averaged slope is the exact response of the linear victim to the simulated aggressor node.
SLOPE_WINDOW = (0.71, 1.41)
DELAY_LIMIT_PCT = 5.0
DELAY_FLOOR_PS = 2.0
RD_WINDOW = (0.995, 1.005)
AVERAGED_SLOPE_WINDOW = (0.98, 1.02)

# Fitting: the closed form with the fitted source must meet the cell's peak this closely, and the source
# keeps at least this share of the coupling-node time constant
FIT_TOLERANCE = 1e-3
MIN_SOURCE_SHARE = 0.05


class TheveninError(Exception):
    pass


# Sets of process, supply and temperature

@dataclass(frozen=True)
class DriverSet:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str | None


def _number_text(value, unit):
    text = f"{abs(value):.2f}".rstrip("0").rstrip(".") if unit == "C" else f"{abs(value):.2f}"
    text = text.replace(".", "v") if unit == "V" else text
    return ("n" if value < 0 else "") + text + ("" if unit == "V" else unit)


def driver_set(corner=None, models=None):
    """The set of a kit corner, or of a process with the supply and temperature of a corner."""
    base = kit.corner(corner or "tt")
    process_name = kit.process(models or base.process)
    found = kit.kit_corner_of(process_name, base.vdd, base.temp)
    if found:
        return DriverSet(found.name, found.process, found.vdd, found.temp, found.name)
    name = f"{process_name}_{_number_text(base.vdd, 'V')}_{_number_text(base.temp, 'C')}"
    return DriverSet(name, process_name, base.vdd, base.temp, None)


def set_header(dset, options=None):
    return spice.header_for(dset.process, dset.vdd, dset.temp, options)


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


def loads_ff(cell):
    """The load axis of a cell's tables: the same at every set."""
    if cell not in ARCS:
        raise TheveninError(f"no driver arc is defined for {cell}")
    output = ARCS[cell][1]
    least = min(kit.max_capacitance_pf(name, cell, output) for name in kit.CORNERS) * 1e3
    heaviest = LOAD_SHARE * least
    if heaviest <= LIGHTEST_LOAD_FF:
        raise TheveninError(f"{cell}: max_capacitance {least:g} fF leaves no load grid")
    return [float(value) for value in numpy.geomspace(LIGHTEST_LOAD_FF, heaviest, LOAD_COUNT)]


def check_points(cell):
    """The four corners of the slew and load grid and its centre, geometric in both axes."""
    loads = loads_ff(cell)
    centre = (math.sqrt(SLEWS_PS[0] * SLEWS_PS[-1]), math.sqrt(loads[0] * loads[-1]))
    return [(SLEWS_PS[0], loads[0]), (SLEWS_PS[0], loads[-1]), (SLEWS_PS[-1], loads[0]), (SLEWS_PS[-1], loads[-1]), centre]


def hold_ohm(tau_ps):
    """Holding resistance of the check victim with time constant tau."""
    return tau_ps * 1e-12 / ((COUPLE_FF + VICTIM_FF) * 1e-15)


# Deck writing

def _pins(cell, nodes):
    """The cell's ports in the kit's order, each mapped to its node; supplies to the rails."""
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return " ".join(rails.get(name) or nodes[name] for name in kit.ports(cell))


def _side_nodes(cell, state, prefix):
    """Port nodes and DC sources of one instance's side inputs."""
    nodes = {name: f"{prefix}_{name.lower()}" for name in state}
    sources = [f"V{prefix}_{name.lower()} {prefix}_{name.lower()} 0 {'{vdd}' if level else '0'}" for name, level in state.items()]
    return nodes, sources


def includes(paths):
    """One .include line for each distinct netlist."""
    return "\n".join(f".include {path}" for path in dict.fromkeys(str(path) for path in paths))


def edge_window_ns(slew_ps, load_ff, resistance):
    """Length of each edge's window: the input ramp, four time constants of the output at an estimated
    resistance, and one of the slowest victim, by which its glitch has passed its peak."""
    ramp = slew_ps / 0.6 * 1e-3
    return ramp + 4 * resistance * (load_ff + COUPLE_FF) * 1e-6 + max(max(TAUS_PS), max(CHECK_TAUS_PS)) * 1e-3 + 0.2


def _point_runs(points, names, victims=0):
    """alterparam, reset, tran and wrdata lines of each (slew, load, window[, taus]) point; the input pulses up
    and back down. A point with fewer victim time constants than the deck has victims repeats its last."""
    runs = []
    for index, (slew, load, window, *rest) in enumerate(points):
        ramp = slew * 1e-12 / 0.6
        t2 = EDGE_START_S + ramp + window * 1e-9
        stop = t2 + ramp + window * 1e-9
        runs += [f"alterparam slew={slew:.6g}p", f"alterparam cload={load:.6g}f", f"alterparam t2={t2:.6g}"]
        if victims:
            taus = list(rest[0]) + [rest[0][-1]] * (victims - len(rest[0]))
            runs += [f"alterparam rhold{number}={hold_ohm(tau):.6g}" for number, tau in enumerate(taus, start=1)]
        runs += ["reset", f"tran 1p {stop:.6g} 0 {MAX_STEP_PS:g}p", f"wrdata point{index}.dat {' '.join(f'v({name})' for name in names)}"]
    return runs


def probe_deck(probes, header, netlists):
    """Every (cell, side state, load) of probes on one input ramp of 100 ps, up and back down."""
    instances, outputs = [], ["v(in)"]
    for index, (cell, state, load) in enumerate(probes):
        pin, output = ARCS[cell]
        nodes, sources = _side_nodes(cell, state, f"p{index}")
        instances += sources + [f"Xp{index} {_pins(cell, nodes | {pin: 'in', output: f'p{index}'})} {cell}",
                                f"Cp{index} p{index} 0 {load + COUPLE_FF:.6g}f"]
        outputs.append(f"v(p{index})")
    t2 = EDGE_START_S + PROBE_SLEW_PS * 1e-12 / 0.6 + PROBE_WINDOW_NS * 1e-9
    return spice.template("probe.sp").substitute(
        header=header, includes=includes(netlists), slew=f"{PROBE_SLEW_PS:g}p", t1=f"{EDGE_START_S:.6g}", t2=f"{t2:.6g}",
        stop=f"{t2 + PROBE_SLEW_PS * 1e-12 / 0.6 + PROBE_WINDOW_NS * 1e-9:.6g}", step=f"{MAX_STEP_PS:g}p",
        instances="\n".join(instances), outputs=" ".join(outputs))


def _probe_measure(folder, log, parameters):
    """Crossing times of each probed instance on both edges, after the input's 50% time."""
    vdd, count = parameters["vdd"], parameters["count"]
    wave = spice.read_wrdata(Path(folder) / "probe.dat", ["in"] + [f"p{index}" for index in range(count)])
    t2 = EDGE_START_S + PROBE_SLEW_PS * 1e-12 / 0.6 + PROBE_WINDOW_NS * 1e-9
    found = []
    for index in range(count):
        record = {}
        for name, (inside, mid, ramp) in zip(("first", "second"), _windows(wave["time"], wave["in"], PROBE_SLEW_PS, t2, vdd)):
            time, out = wave["time"][inside], wave[f"p{index}"][inside]
            rising = bool(out[-1] > vdd / 2)
            times = measure.edge_times(time, out, 0.0, vdd, rising, after=mid - 2 * ramp, name=f"probe {index}")
            record[name] = {"rising": rising, "times_ps": [(moment - mid) * 1e12 for moment in times]}
        found.append(record)
    return {"probes": found}


def aggressor_deck(cell, header, netlist, state, points):
    """The cell alone on its load, and on the same load coupled by 20 fF to linear victims whose holding
    resistances each (slew, load, window, taus) point sets."""
    pin, output = ARCS[cell]
    nodes, sources = _side_nodes(cell, state, "side")
    count = max(len(point[3]) for point in points)
    victims = [f".param {' '.join(f'rhold{index}=1k' for index in range(1, count + 1))}"]
    for index in range(1, count + 1):
        victims += [f"Xdut{index} {_pins(cell, nodes | {pin: 'in', output: f'out{index}'})} {cell}",
                    f"Cload{index} out{index} 0 {{cload}}",
                    f"Ccouple{index} out{index} victim{index} {COUPLE_FF:g}f",
                    f"Cvictim{index} victim{index} 0 {VICTIM_FF:g}f",
                    f"Rhold{index} victim{index} 0 {{rhold{index}}}"]
    names = ["in", "out0"] + [f"{kind}{index}" for index in range(1, count + 1) for kind in ("out", "victim")]
    return spice.template("aggressor.sp").substitute(
        cell=cell, header=header, includes=includes([netlist]), t1=f"{EDGE_START_S:.6g}", t2="1n",
        side_params="", side_sources="\n".join(sources), couple=f"{COUPLE_FF:g}f",
        pins0=_pins(cell, nodes | {pin: "in", output: "out0"}), victims="\n".join(victims),
        runs="\n".join(_point_runs(points, names, count)))


def _windows(time, source, slew, t2, vdd):
    """The two edge windows of a pulse whose falling ramp starts at t2, with the input's 50% time in each."""
    ramp = slew * 1e-12 / 0.6
    found = []
    for start, stop, rising in ((0.0, t2, True), (t2, time[-1] + 1, False)):
        inside = (time >= start) & (time <= stop)
        mid = measure.first_crossing(time[inside], source[inside], vdd / 2, 1 if rising else -1, name="input")
        found.append((inside, mid, ramp))
    return found


def averaged_slope_peak(time, aggressor, tau):
    """Peak of Rh Cc times the aggressor's slope averaged over the victim time constant, in units of Rh Cc.

    The victim node obeys tau dv/dt + v = Rh Cc da/dt. The simulated aggressor is piecewise linear between
    samples, so the response is integrated exactly over each interval.
    """
    time = numpy.asarray(time, float)
    aggressor = numpy.asarray(aggressor, float)
    if (time.size < 3 or time.size != aggressor.size or not tau > 0 or not numpy.all(numpy.isfinite(aggressor))
            or not numpy.all(numpy.diff(time) > 0)):
        raise spice.SpiceError("no usable aggressor waveform for the averaged slope")
    steps = numpy.diff(time)
    slopes = numpy.diff(aggressor) / steps
    decays = numpy.exp(-steps / tau)
    level, extreme = 0.0, 0.0
    for slope, decay in zip(slopes, decays):
        level = level * decay + slope * (1 - decay)
        if abs(level) > abs(extreme):
            extreme = level
    return float(extreme)


def own_glitch(time, victim, tau):
    """A check victim's glitch with the tail of the previous edge's glitch taken out.

    Between edges the aggressor is still, so the victim decays from its value at the window's start with
    its own time constant, and by superposition that tail is subtracted exactly.
    """
    time = numpy.asarray(time, float)
    victim = numpy.asarray(victim, float)
    return victim - victim[0] * numpy.exp(-(time - time[0]) / tau)


def victim_peak(time, victim, rising, name):
    """Glitch peak of a check victim held at ground, which must move with its aggressor's edge."""
    found = measure.glitch(time, victim, 0.0, settle_share=VICTIM_SETTLE_SHARE, name=name)
    if (found["peak"] > 0) != rising:
        raise spice.SpiceError(f"{name} moves against its aggressor's edge")
    return abs(found["peak"])


def _aggressor_measure(folder, log, parameters):
    """At each point and edge: the alone cell's crossing times, each victim's glitch peak, and its second calculation."""
    vdd = parameters["vdd"]
    count = max(len(point[3]) for point in parameters["points"])
    names = ["in", "out0"] + [f"{kind}{index}" for index in range(1, count + 1) for kind in ("out", "victim")]
    found = []
    for index, (slew, load, window, taus) in enumerate(parameters["points"]):
        wave = spice.read_wrdata(Path(folder) / f"point{index}.dat", names)
        t2 = EDGE_START_S + slew * 1e-12 / 0.6 + window * 1e-9
        record = {"slew_ps": slew, "load_ff": load}
        for name, (inside, mid, ramp) in zip(("first", "second"), _windows(wave["time"], wave["in"], slew, t2, vdd)):
            time, out = wave["time"][inside], wave["out0"][inside]
            rising = bool(out[-1] > vdd / 2)
            times = measure.edge_times(time, out, 0.0, vdd, rising, after=mid - 2 * ramp, name=f"output, point {index}")
            peaks, ratios = [], []
            for number, tau in enumerate(taus, start=1):
                victim = own_glitch(time, wave[f"victim{number}"][inside], tau * 1e-12)
                peaks.append(victim_peak(time, victim, rising, f"victim of {tau:g} ps, point {index}"))
                second = hold_ohm(tau) * COUPLE_FF * 1e-15 * averaged_slope_peak(time, wave[f"out{number}"][inside], tau * 1e-12)
                ratios.append(abs(second) / peaks[-1])
            record[name] = {"rising": rising, "times_ps": [(moment - mid) * 1e12 for moment in times],
                            "peaks_v": peaks, "averaged_slope_ratio": ratios}
        found.append(record)
    return {"points": found}


def _held_inputs(index, cell, state, input_high):
    """Port nodes and sources of the inputs of held cell index, whose copies share them."""
    nodes, sources = _side_nodes(cell, state, f"h{index}")
    return nodes | {ARCS[cell][0]: f"h{index}_in"}, sources + [f"Vh{index}_in h{index}_in 0 {'{vdd}' if input_high else '0'}"]


def holding_deck(holds, header, netlists, vdd):
    """Each (cell, rail, side state, input high, devices) of holds with its output forced to the rail, for
    operating points, the output admittance and a DC sweep from rail to rail."""
    instances, runs = [], ["op"]
    for index, (cell, rail, state, input_high, devices) in enumerate(holds):
        nodes, sources = _held_inputs(index, cell, state, input_high)
        rail_v = vdd if rail == "high" else 0.0
        instances += sources + [f"Xh{index} {_pins(cell, nodes | {ARCS[cell][1]: f'h{index}_out'})} {cell}",
                                f"Vforce{index} h{index}_out 0 dc {rail_v:g} ac 1"]
        for name, model, *_ in devices:
            device = f"m.xh{index}.{name}.m{model}"
            runs += [f"echo device {index} {name}", f"print @{device}[gds] @{device}[nrd] @{device}[nrs]", f"showmod {device} : rsh"]
    runs += [f"ac lin 1 {OUTPUT_FREQUENCY_HZ:g} {OUTPUT_FREQUENCY_HZ:g}"] + [f"print imag(i(vforce{index}))" for index in range(len(holds))]
    for index, (cell, rail, *_) in enumerate(holds):
        rail_v, other = (vdd, 0.0) if rail == "high" else (0.0, vdd)
        step = -SWEEP_STEP_V if rail == "high" else SWEEP_STEP_V
        runs += [f"dc vforce{index} {rail_v:g} {other:g} {step:g}", f"wrdata sweep{index}.dat i(vforce{index})"]
        for share in NONLINEAR_SHARES:
            level = vdd * (1 - share) if rail == "high" else vdd * share
            runs += [f"alter vforce{index} dc = {level:.6g}", "op", f"echo share {index} {round(share * 100)}", f"print i(vforce{index})"]
        runs.append(f"alter vforce{index} dc = {rail_v:g}")
    return spice.template("holding.sp").substitute(
        header=header, includes=includes(netlists), instances="\n".join(instances), runs="\n".join(runs))


def held_deck(holds, header, netlists):
    """Free copies of each held cell, each reached through 20 fF and 50 fF by an ideal 100 ps ramp that
    moves away from the held rail, in one transient."""
    instances, outputs = [], []
    for index, (cell, rail, state, input_high, _) in enumerate(holds):
        nodes, sources = _held_inputs(index, cell, state, input_high)
        instances += sources
        for number, (couple, victim, _) in enumerate(HOLD_CASES + HELD_OUT_CASES):
            free = f"f{index}_{number}"
            instances += [f"Xf{index}_{number} {_pins(cell, nodes | {ARCS[cell][1]: free})} {cell}",
                          f"Cc{index}_{number} {free} {'fall' if rail == 'high' else 'rise'}{number} {couple:g}f",
                          f"Cv{index}_{number} {free} 0 {victim:g}f"]
            outputs.append(f"v({free})")
    for number, (_, _, ramp) in enumerate(HOLD_CASES + HELD_OUT_CASES):
        end = HOLD_START_S + ramp * 1e-12
        instances += [f"Vrise{number} rise{number} 0 pwl(0 0 {HOLD_START_S:.6g} 0 {end:.6g} {{vdd}})",
                      f"Vfall{number} fall{number} 0 pwl(0 {{vdd}} {HOLD_START_S:.6g} {{vdd}} {end:.6g} 0)"]
    runs = [f"tran 0.5p {HOLD_START_S + HOLD_WINDOW_NS * 1e-9:.6g} 0 {HOLD_STEP_PS:g}p", f"wrdata holding.dat {' '.join(outputs)}"]
    return spice.template("holding.sp").substitute(
        header=header, includes=includes(netlists), instances="\n".join(instances), runs="\n".join(runs))


_DEVICE = re.compile(r"^device (\d+) (\S+)\s*$(.*?)(?=^device |^\s*$\s*^(?:Doing|No\. of)|\Z)", re.M | re.S)


def _device_figures(block, index, name):
    figures = {}
    for key in ("gds", "nrd", "nrs"):
        match = re.search(rf"^@m\.xh{index}\.{re.escape(name)}\.m\S+\[{key}\]\s*=\s*(\S+)", block, re.M | re.I)
        if not match:
            raise spice.SpiceError(f"no {key} printed for {name} of holding instance {index}")
        figures[key] = float(match[1])
    match = re.search(r"^\s*rsh\s+(\S+)\s*$", block, re.M)
    if not match:
        raise spice.SpiceError(f"no sheet resistance printed for {name} of holding instance {index}")
    figures["rsh"] = float(match[1])
    return figures


def _holding_measure(folder, log, parameters):
    """Per holding instance: device figures at the rail, its output capacitance, its sweep and its operating points."""
    blocks = {(int(index), name.lower()): text for index, name, text in _DEVICE.findall(log)}
    found = []
    for index, (rail, devices) in enumerate(parameters["holds"]):
        figures = {}
        for name, *_ in devices:
            if (index, name.lower()) not in blocks:
                raise spice.SpiceError(f"the operating point of {name} of holding instance {index} was not printed")
            figures[name] = _device_figures(blocks[(index, name.lower())], index, name)
        sweep = spice.read_wrdata(Path(folder) / f"sweep{index}.dat", ["current"])
        shares = {}
        for share in NONLINEAR_SHARES:
            percent = round(share * 100)
            match = re.search(rf"^share {index} {percent}\s*$\s*^i\(vforce{index}\)\s*=\s*(\S+)", log, re.M)
            if not match:
                raise spice.SpiceError(f"the operating point of holding instance {index} at {percent}% of the supply was not printed")
            shares[str(percent)] = float(match[1])
        match = re.search(rf"^imag\(i\(vforce{index}\)\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise spice.SpiceError(f"the output admittance of holding instance {index} was not printed")
        found.append({"devices": figures, "vforce": sweep["time"].tolist(), "current": sweep["current"].tolist(),
                      "shares": shares, "output_f": abs(float(match[1])) / (2 * math.pi * OUTPUT_FREQUENCY_HZ)})
    return {"holds": found}


def _held_measure(folder, log, parameters):
    """Glitch peak of each free copy of each held cell, which must move away from its rail."""
    rails = parameters["rails"]
    held = spice.read_wrdata(Path(folder) / "holding.dat",
                             [f"f{index}_{number}" for index in range(len(rails)) for number in range(len(HOLD_CASES + HELD_OUT_CASES))])
    found = []
    for index, rail in enumerate(rails):
        rail_v = parameters["vdd"] if rail == "high" else 0.0
        peaks = []
        for number, (couple, _, _) in enumerate(HOLD_CASES + HELD_OUT_CASES):
            glitch = measure.glitch(held["time"], held[f"f{index}_{number}"], rail_v, settle_share=VICTIM_SETTLE_SHARE,
                                    name=f"held output {index} at {couple:g} fF")
            if (glitch["peak"] > 0) != (rail == "low"):
                raise spice.SpiceError(f"held output {index} at {couple:g} fF moves away from its aggressor's edge")
            peaks.append(abs(glitch["peak"]))
        found.append(peaks)
    return {"peaks_v": found}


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


# The source and its crossing times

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


# The closed form on a check victim

def check_template(rth, tr_ps, load_ff, tau_ps):
    """The 4-pi template of a check circuit: the source behind Rth on its load, coupled to a held victim."""
    aggressor = reduce.Line(driver=rth, r1=0.0, l1=0.0, c_up=0.0, r2=0.0, l2=0.0, c_down=load_ff * 1e-15, load=0.0)
    victim = reduce.Line(driver=hold_ohm(tau_ps), r1=0.0, l1=0.0, c_up=0.0, r2=0.0, l2=0.0, c_down=VICTIM_FF * 1e-15, load=0.0)
    return reduce.FourPi(aggressor=aggressor, victim=victim, cc=COUPLE_FF * 1e-15, tr=tr_ps * 1e-12)


def closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing):
    """The closed form's glitch peak in volts on a check victim."""
    return swing * reduce.closed_form(check_template(rth, tr_ps, load_ff, tau_ps)).peak


def one_pole_closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing):
    """The closed form's peak on a check victim, from its own tx and the exact one-pole victim function.

    On the one-pole check victim this equals closed_form_peak at a small part of its cost. The checks of
    the bench run closed_form_peak itself.
    """
    tx_ps = reduce.coupling_time_constant(check_template(rth, tr_ps, load_ff, tau_ps)) * 1e12
    return swing * hold_ohm(tau_ps) * COUPLE_FF * 1e-15 * 1e12 * one_pole_peak(tx_ps, tau_ps)


def one_pole_peak(tx_ps, tau_ps):
    """Peak over Rh Cc swing of a one-pole victim driven through Cc by 1 - exp(-t/tx), in 1/ps."""
    if abs(tx_ps - tau_ps) < 1e-9 * tau_ps:
        return math.exp(-1) / tau_ps
    return (tau_ps / tx_ps) ** (tau_ps / (tx_ps - tau_ps)) / tx_ps


def fit_source(slope_ohm, load_ff, tau_ps, peak, swing):
    """Rth and tr at which the closed form meets peak on the check victim of tau.

    The check victim is one pole, where the closed form's victim function is exact, so the coupling-node
    time constant tx follows from the peak by a root search, and the source from the closed form's own
    fixed point. Rth is the cell's delay-slope resistance where that leaves the source a time constant of
    at least MIN_SOURCE_SHARE of tx; where the closed form needs a faster coupling node than that, Rth is
    lowered until it does. The closed form's tx and the one-pole victim function are then run with that
    source, and they must meet the peak.
    """
    scale = hold_ohm(tau_ps) * COUPLE_FF * 1e-15 * swing * 1e12
    if not 0 < peak < scale * one_pole_peak(1e-6 * tau_ps, tau_ps):
        raise TheveninError(f"a peak of {peak:.4g} V cannot come from the check victim of {tau_ps:g} ps")
    tx_ps = brentq(lambda tx: scale * one_pole_peak(tx, tau_ps) - peak, 1e-6 * tau_ps, 1e7, xtol=1e-9, rtol=1e-12)

    # Find the capacitance that Rth drives at the fixed point, from the source behind 1 ohm
    try:
        node_f = (tx_ps - reduce.source_for(check_template(1.0, 1.0, load_ff, tau_ps), tx_ps * 1e-12) * 1e12) * 1e-12
        rth = min(slope_ohm, (1 - MIN_SOURCE_SHARE) * tx_ps * 1e-12 / node_f)
        tr_ps = reduce.source_for(check_template(rth, 1.0, load_ff, tau_ps), tx_ps * 1e-12) * 1e12
    except FourPiError as error:
        raise TheveninError(f"no source meets a peak of {peak:.4g} V on the check victim of {tau_ps:g} ps: {error}")
    found = one_pole_closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing)
    if not abs(found / peak - 1) <= FIT_TOLERANCE:
        raise TheveninError(f"the closed form with the fitted source gives {found:.5g} V against {peak:.5g} V")
    return rth, tr_ps


def fit_offset(rth, tr_ps, load_ff, delay_ps):
    """Start of the source after the input's 50% time, so that its 50% time meets the cell's."""
    return delay_ps - model_times(rth, tr_ps, 0.0, COUPLE_FF, load_ff, levels=(0.5,))[0]


def crossing_source(rth, load_ff, times_ps):
    """tr and offset fitted to the 20%, 50% and 80% times: the target of the first driver models."""
    measured = numpy.asarray(times_ps, float)

    def residuals(vector):
        return numpy.array(model_times(rth, vector[0], vector[1], COUPLE_FF, load_ff)) - measured

    solution = least_squares(residuals, [20.0, max(float(measured[0]), 0.0)], bounds=([0.1, -500.0], [5e3, 5e3]),
                             x_scale=[10.0, 10.0], max_nfev=400)
    if not solution.success:
        raise TheveninError(f"the crossing-time fit did not converge: {solution.message}")
    return float(solution.x[0])


def single_source(slope_ohm, load_ff, taus, peaks, swing):
    """The least worst closed-form peak error of one source behind the delay-slope resistance for every victim."""

    def worst(log_tr):
        return max(abs(one_pole_closed_form_peak(slope_ohm, math.exp(log_tr), load_ff, tau, swing) / peak - 1)
                   for tau, peak in zip(taus, peaks))

    found = minimize_scalar(worst, bounds=(math.log(0.1), math.log(1e4)), method="bounded", options={"maxiter": 100, "xatol": 1e-3})
    return 100 * float(found.fun)


# The aggressor tables

def _edge_table(entry):
    for key in ("rth_ohm", "tr_ps", "offset_ps"):
        if key not in entry:
            raise TheveninError(f"the edge table has no {key}")
    return entry


def source(data, cell, edge, slew_ps, load_ff, tau_ps):
    """Rth, tr and offset of a cell's edge at any point inside its grid, by interpolation.

    Linear in slew and load and in the logarithm of the victim time constant. A point outside the grid is
    refused with the cell, the edge and the value.
    """
    if cell not in data.get("cells", {}):
        raise TheveninError(f"the driver models of set {data.get('set')} hold no cell {cell}")
    edges = data["cells"][cell].get("edges", {})
    if edge not in edges:
        raise TheveninError(f"{cell} has no {edge} edge in its driver models")
    table = _edge_table(edges[edge])
    grid = data["grid"]
    slews, loads, taus = grid["slews_ps"], data["cells"][cell]["loads_ff"], grid["taus_ps"]
    for name, value, axis in (("input slew", slew_ps, slews), ("load", load_ff, loads), ("victim time constant", tau_ps, taus)):
        if not (math.isfinite(value) and axis[0] * (1 - 1e-9) <= value <= axis[-1] * (1 + 1e-9)):
            raise TheveninError(f"{cell} {edge}: {name} {value:.9g} lies outside its grid ({axis[0]:.9g} to {axis[-1]:.9g})")
    point = (min(max(slew_ps, slews[0]), slews[-1]), min(max(load_ff, loads[0]), loads[-1]),
             math.log(min(max(tau_ps, taus[0]), taus[-1])))
    axes = (slews, loads, [math.log(tau) for tau in taus])
    rth = tables.multilinear(axes, table["rth_ohm"], point)
    tr = tables.multilinear(axes, table["tr_ps"], point)
    offset = tables.multilinear(axes, table["offset_ps"], point)
    return {"rth_ohm": rth, "tr_ps": tr, "offset_ps": offset}


def alternative_points(slews, loads):
    """The grid points at which the targets that were not chosen are reported: the corners and the middle."""
    return {(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
            (slews[len(slews) // 2], loads[len(loads) // 2])}


def fit_edge(slews, loads, taus, points, swing):
    """The tables of one edge from its grid runs: points[(slew, load)] = {"times_ps", "peaks_v"}."""
    rth, tr, offset, slopes, alternatives = [], [], [], [], []
    for slew in slews:
        slope = delay_slope_resistance(loads, [points[(slew, load)]["times_ps"][1] for load in loads])
        if slope <= 0:
            raise TheveninError(f"the delay falls as the load grows at {slew:g} ps")
        slopes.append(slope)
        rows = [[], [], []]
        for load in loads:
            record = points[(slew, load)]
            fitted = [fit_source(slope, load, tau, peak, swing) for tau, peak in zip(taus, record["peaks_v"])]
            rows[0].append([value for value, _ in fitted])
            rows[1].append([value for _, value in fitted])
            rows[2].append([fit_offset(value, rise, load, record["times_ps"][1]) for value, rise in fitted])

            # The targets that were not chosen, for the report, at the corners and the middle of the grid
            if (slew, load) not in alternative_points(slews, loads):
                continue
            crossing = crossing_source(slope, load, record["times_ps"])
            crossing_errors = [100 * (one_pole_closed_form_peak(slope, crossing, load, tau, swing) / peak - 1)
                               for tau, peak in zip(taus, record["peaks_v"])]
            single_error = single_source(slope, load, taus, record["peaks_v"], swing)
            alternatives.append({"slew_ps": slew, "load_ff": load, "crossing_tr_ps": crossing,
                                 "crossing_error_pct": max(crossing_errors, key=abs), "single_error_pct": single_error})
        for table, row in zip((rth, tr, offset), rows):
            table.append(row)
    return {"rth_ohm": rth, "tr_ps": tr, "offset_ps": offset, "slope_ohm": slopes, "alternatives": alternatives}


# Holding curves

def curve_arrays(curve):
    """Levels away from the rail and the current drawn at each, from a stored curve; refused when garbled."""
    step = curve.get("step_v") if isinstance(curve, dict) else None
    current = curve.get("current_a") if isinstance(curve, dict) else None
    if (not isinstance(step, (int, float)) or not step > 0 or not isinstance(current, list) or len(current) < 3
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in current)):
        raise TheveninError("the holding curve is missing or garbled")
    try:
        drawn = numpy.abs(numpy.asarray(current, float) - float(current[0]))
    except (TypeError, ValueError):
        raise TheveninError("the holding curve holds a value that is not a number")
    if not numpy.all(numpy.isfinite(drawn)) or drawn[1] <= 0:
        raise TheveninError("the holding curve holds a value that is not a number, or no current at its first step")
    return numpy.arange(len(drawn)) * step, drawn


def chord_resistance(curve, level):
    """Voltage over current from the rail at a glitch level in volts away from the rail; Rd at level 0."""
    levels, drawn = curve_arrays(curve)
    if not math.isfinite(level) or level < 0 or level > levels[-1] * (1 + 1e-9):
        raise TheveninError(f"a level of {level:.4g} V lies outside the holding curve (0 to {levels[-1]:.4g} V)")
    if level < levels[1]:
        return float(levels[1] / drawn[1])
    current = float(numpy.interp(level, levels, drawn))
    if current <= 0:
        raise TheveninError(f"the holding curve has no current at {level:.4g} V")
    return level / current


def ramp_trajectory(resistance, couple_f, victim_f, swing, ramp_s, samples=HOLD_SAMPLES):
    """Rise of a victim of resistance R to its rail and cc + cv to ground, reached by an ideal ramp through
    cc, up to its peak at the end of the ramp: (times, values)."""
    tau = resistance * (couple_f + victim_f)
    times = numpy.linspace(0.0, ramp_s, samples)
    return times, resistance * couple_f * swing / ramp_s * (1 - numpy.exp(-times / tau))


def charge_resistance(curve, times, values):
    """The resistance that draws the same charge as the held rail's curve along a glitch's rise.

    The integral of v over the integral of I(v), both over the rise; the chord at the peak when the glitch
    sits at its peak, and the mean over the curve when it rises at a steady rate.
    """
    times = numpy.asarray(times, float)
    values = numpy.asarray(values, float)
    if (times.size < 3 or times.size != values.size or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0)
            or not numpy.all(numpy.isfinite(times)) or not numpy.all(numpy.diff(times) > 0)):
        raise TheveninError("the glitch's rise is not a usable trajectory")
    levels, current = curve_arrays(curve)
    if values.max() > levels[-1] * (1 + 1e-9):
        raise TheveninError(f"a glitch of {values.max():.4g} V passes the end of the holding curve at {levels[-1]:.4g} V")
    drawn = numpy.trapezoid(numpy.interp(values, levels, current), times)
    if drawn <= 0:
        raise TheveninError("the glitch draws no current from the held rail")
    return float(numpy.trapezoid(values, times) / drawn)


def holding_peak(trajectory_of, curve, limit, count=SEARCH_LIMIT):
    """The holding resistance that a linear model draws along its own glitch, and that glitch's peak.

    trajectory_of(resistance) gives the model's rise up to its peak. The resistance is found by Brent's
    method between Rd, which gives the least peak, and the chord at the charge-sharing limit, which gives
    a peak near that limit; the search stops with an error after count evaluations.
    """
    evaluations = 0

    def gap(resistance):
        nonlocal evaluations
        evaluations += 1
        if evaluations > count:
            raise TheveninError(f"the holding search stopped on its count of {count} evaluations")
        return charge_resistance(curve, *trajectory_of(resistance)) - resistance

    low, high = chord_resistance(curve, 0.0), chord_resistance(curve, limit)
    if not 0 < low <= high * (1 + 1e-9):
        raise TheveninError(f"the holding curve's resistance falls from Rd {low:.4g} ohm to {high:.4g} ohm at the limit")

    # Take a linear holder as it is
    if high <= low * (1 + 1e-9):
        return {"peak": float(trajectory_of(low)[1][-1]), "resistance": low, "evaluations": 0}
    if gap(low) < 0:
        raise TheveninError("the glitch draws more current than Rd allows, so the bracket holds no resistance")
    if gap(high) > 0:
        raise TheveninError("the glitch passes the charge-sharing limit")
    resistance = brentq(gap, low, high, xtol=1e-6, rtol=1e-9, maxiter=count)
    peak = float(trajectory_of(resistance)[1][-1])
    return {"peak": peak, "resistance": resistance, "evaluations": evaluations}


def chord_peak(trajectory_of, curve, limit):
    """The peak of a linear model held by the chord at that same peak: the rule that was not chosen."""

    def gap(level):
        return trajectory_of(chord_resistance(curve, level))[1][-1] - level

    low = trajectory_of(chord_resistance(curve, 0.0))[1][-1]
    if gap(low) < 0 or gap(limit) > 0:
        raise TheveninError("the chord at the peak has no fixed point between the peak at Rd and the limit")
    return brentq(gap, low, limit, xtol=1e-7, maxiter=SEARCH_LIMIT)


def hold_curve(sweep_v, current, vdd):
    """A held rail's curve from the sweep: the current at each 1 mV step away from the rail, rail to rail."""
    voltages = numpy.asarray(sweep_v, float)
    away = numpy.abs(voltages - voltages[0])
    if len(away) < 3 or abs(away[1] - SWEEP_STEP_V) > 1e-6 or away[-1] < vdd * (1 - 1e-6):
        raise TheveninError("the holding sweep does not run from rail to rail in 1 mV steps")
    return {"step_v": SWEEP_STEP_V, "current_a": [float(value) for value in current]}


# Second calculations

def table_slope(liberty_corner, cell, edge, slew_ps, light_ff, heavy_ff):
    """Chord of the kit table's delay against load between two loads, in ps per fF."""
    pin, output = ARCS[cell]
    timings = [group for group in kit.liberty_cell(liberty_corner, cell).one("pin", output).find("timing")
               if group.attributes.get("related_pin") == pin and group.attributes.get("timing_type", "combinational") == "combinational"]
    if len(timings) != 1:
        raise TheveninError(f"{cell}: expected one timing group from {pin}, found {len(timings)}")
    first, second, rows = kit.table(timings[0].one(f"cell_{edge}"))

    # The table's units are ns and pF, and ns per pF is ps per fF
    light, heavy = light_ff * 1e-3, heavy_ff * 1e-3
    return (tables.bilinear(first, second, rows, slew_ps * 1e-3, heavy)
            - tables.bilinear(first, second, rows, slew_ps * 1e-3, light)) / (heavy - light)


LINEAR_START_PS = 10.0
LINEAR_LIMIT_PS = 0.5


def linear_deck(models):
    """Each fitted source, behind its Rth, into its load: a normalised 1 V edge that starts at 10 ps.

    The largest step keeps the error of a crossing time, interpolated between steps, far below the check's
    limit for the fastest model of the deck; decks are therefore made of models of similar time scale.
    """
    elements, outputs, scales = [], [], []
    for index, (resistance, rise_time, load) in enumerate(models):
        start = LINEAR_START_PS * 1e-12
        elements += [f"Bsource{index} s{index} 0 V = (1 - exp(-(time - {start:g}) / {rise_time * 1e-12:.6g})) * (time > {start:g})",
                     f"Rdrive{index} s{index} o{index} {resistance:.6g}",
                     f"Cload{index} o{index} 0 {load * 1e-15:.6g}"]
        outputs.append(f"v(o{index})")
        scales.append(resistance * load * 1e-3 + rise_time)
    step_ps = min(5.0, math.sqrt(0.4 * min(scales)) / 4)
    return spice.template("linear.sp").substitute(elements="\n".join(elements), outputs=" ".join(outputs),
                                                  step=f"{step_ps / 5:.4g}p", largest=f"{step_ps:.4g}p",
                                                  stop=f"{(20 * max(scales) + LINEAR_START_PS) * 1e-12:.6g}")


def linear_groups(models):
    """Indices of models grouped by the decade of their time scale, one deck a group."""
    groups = {}
    for index, (resistance, rise_time, load) in enumerate(models):
        groups.setdefault(math.floor(math.log10(resistance * load * 1e-3 + rise_time)), []).append(index)
    return [groups[key] for key in sorted(groups)]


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


def worst_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if not values or any(not math.isfinite(value) for value in values):
        raise TheveninError("no value to pick from")
    return max(values, key=abs)


def worst_point(points):
    """The point of largest peak error in magnitude, keeping its sign."""
    worst = worst_magnitude([point["error_pct"] for point in points])
    return next(point for point in points if point["error_pct"] == worst)


def within(ratio, window):
    return window[0] <= ratio <= window[1]


def agreement(fitted, second, window):
    """Ratio of a fitted value to its second calculation, and whether it lies in the window."""
    if not (math.isfinite(fitted) and math.isfinite(second)) or fitted <= 0 or second <= 0:
        raise TheveninError(f"cannot compare {fitted!r} with {second!r}")
    ratio = fitted / second
    return {"ratio": ratio, "pass": bool(within(ratio, window))}


def _rd_figures(curve, vdd):
    figures = {"rd_ohm": chord_resistance(curve, 0.0)}
    for share in NONLINEAR_SHARES:
        figures[f"rd_{round(share * 100)}_ohm"] = chord_resistance(curve, share * vdd)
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


def _input_for(corner_name, cell, state, output_high):
    for side, high_output in sensitising_states(corner_name, cell):
        if side == state:
            return high_output == output_high
    raise TheveninError(f"{cell}: {state} is not a sensitising state")


def _by_edge(records, wanted):
    """{edge: {(slew, load): part}} of the points of one deck, for the edges whose side state it ran."""
    found = {}
    for record in records:
        for part in ("first", "second"):
            edge = "rise" if record[part]["rising"] else "fall"
            if edge in wanted:
                found.setdefault(edge, {})[(record["slew_ps"], record["load_ff"])] = record[part]
    return found


# Characterisation

def _fit_edge_arguments(arguments):
    return fit_edge(*arguments)


def characterise(dset, cells=None, header=None, netlist_for=None, jobs=None, progress=print):
    """Driver models of the cells in one set of process, supply and temperature."""
    if isinstance(dset, str):
        dset = driver_set(dset)
    cells = list(cells or kit.CELLS)
    header = header or set_header(dset)
    named = netlist_for or (lambda cell: Path("build/extracted") / f"{cell}.spice")

    # Resolve the netlists, because decks run in their own folders
    def netlist_for(cell):
        return str(Path(named(cell)).resolve())

    vdd = dset.vdd
    for cell in cells:
        if not Path(netlist_for(cell)).is_file():
            raise TheveninError(f"extracted netlist {netlist_for(cell)} is missing; run deltanoise extract first")
    netlists = [netlist_for(cell) for cell in cells]

    # Find the slowest side state of each edge, with every state of every cell on one ramp
    probes = [(cell, state, loads_ff(cell)[LOAD_COUNT // 2]) for cell in cells for state, _ in sensitising_states("tt", cell)]
    progress(f"thevenin {dset.name}: one deck of {len(probes)} side-state probes")
    probed = spice.run_many([(probe_deck(probes, header, netlists), _probe_measure, {"vdd": vdd, "count": len(probes)})], 1)[0]
    records = probed.need("side-state probes")["probes"]
    slowest = slowest_states([(cell, state, record) for (cell, state, _), record in zip(probes, records)])
    resistance = {}
    for (cell, state, load), record in zip(probes, records):
        for part in ("first", "second"):
            edge = "rise" if record[part]["rising"] else "fall"
            if slowest[cell][edge][0] == state:
                twenty, _, eighty = record[part]["times_ps"]
                resistance[(cell, edge)] = abs(eighty - twenty) * 1e-12 / (math.log(4) * (load + COUPLE_FF) * 1e-15)

    # Run the grid and the check points of each chosen state in one deck, which sets the victims per point
    decks = []
    for cell in cells:
        states = {}
        for edge, (state, _) in slowest[cell].items():
            states.setdefault(json.dumps(state, sort_keys=True), (state, []))[1].append(edge)
        for state, edges in states.values():
            estimate = max(resistance[(cell, edge)] for edge in edges)
            grid = [(slew, load, edge_window_ns(slew, load, estimate), TAUS_PS) for slew in SLEWS_PS for load in loads_ff(cell)]
            check = [(slew, load, edge_window_ns(slew, load, estimate), CHECK_TAUS_PS) for slew, load in check_points(cell)]
            decks.append((cell, state, edges, len(grid), grid + check))
    progress(f"thevenin {dset.name}: {len(decks)} coupled decks, {sum(len(points) for *_, points in decks)} transients")
    results = spice.run_many([(aggressor_deck(cell, header, netlist_for(cell), state, points), _aggressor_measure,
                               {"vdd": vdd, "points": points}) for cell, state, _, _, points in decks], jobs)
    runs = {}
    for (cell, state, edges, split, _), result in zip(decks, results):
        records = result.need(f"{cell} in side state {state}")["points"]
        for kind, part in (("grid", records[:split]), ("check", records[split:])):
            for edge, points in _by_edge(part, edges).items():
                runs.setdefault(cell, {}).setdefault(edge, {})[kind] = points

    # Hold each rail, sweep away from it, and reach free copies with a ramp, all in one deck
    holds = []
    for cell in cells:
        devices = devices_of(netlist_text(netlist_for(cell)), cell)
        for rail, edge in (("low", "fall"), ("high", "rise")):
            state = slowest[cell][edge][0]
            holds.append((cell, rail, state, _input_for("tt", cell, state, rail == "high"), devices))
    # Sweep in one deck a cell, because a DC sweep solves every instance of its deck at each step, and
    # reach the free copies of every cell with the ramps in one more deck
    progress(f"thevenin {dset.name}: {len(cells)} decks of held rails and one of their free copies")
    groups = [[hold for hold in holds if hold[0] == cell] for cell in cells]
    jobs_list = [(holding_deck(group, header, [netlist_for(group[0][0])], vdd), _holding_measure,
                  {"vdd": vdd, "holds": [(rail, devices) for _, rail, _, _, devices in group]}) for group in groups]
    jobs_list.append((held_deck(holds, header, netlists), _held_measure, {"vdd": vdd, "rails": [hold[1] for hold in holds]}))
    results = spice.run_many(jobs_list, jobs)
    held = [value for group, result in zip(groups, results) for value in result.need(f"{group[0][0]} held rails")["holds"]]
    for value, peaks in zip(held, results[-1].need("free copies of the held rails")["peaks_v"]):
        value["peaks_v"] = peaks

    # Fit the aggressor tables
    progress(f"thevenin {dset.name}: fitting {len(cells) * 2} edges")
    edges = [(cell, edge) for cell in cells for edge in ("rise", "fall")]
    arguments = [(SLEWS_PS, loads_ff(cell), TAUS_PS, runs[cell][edge]["grid"], vdd) for cell, edge in edges]
    workers = max(1, min(jobs or spice.cores(), len(edges)))
    if workers == 1:
        tables_found = [fit_edge(*item) for item in arguments]
    else:
        with ProcessPoolExecutor(workers) as pool:
            tables_found = list(pool.map(_fit_edge_arguments, arguments))
    fits = dict(zip(edges, tables_found))
    models = {}
    for cell in cells:
        pin, output = ARCS[cell]
        loads = loads_ff(cell)
        entry = {"input": pin, "output": output, "loads_ff": loads, "edges": {}, "hold": {}}
        for edge in ("rise", "fall"):
            grid = runs[cell][edge]["grid"]
            fitted = fits[(cell, edge)]
            fitted["side_state"] = slowest[cell][edge][0]
            fitted["cell_peaks_v"] = [[grid[(slew, load)]["peaks_v"] for load in loads] for slew in SLEWS_PS]
            fitted["cell_times_ps"] = [[grid[(slew, load)]["times_ps"] for load in loads] for slew in SLEWS_PS]
            entry["edges"][edge] = fitted
        models[cell] = entry
    for (cell, rail, state, _, devices), values in zip(holds, held):
        curve = hold_curve(values["vforce"], values["current"], vdd)
        figures = {"curve": curve, "side_state": state, "peaks_v": values["peaks_v"], "output_ff": values["output_f"] * 1e15} | _rd_figures(curve, vdd)
        figures["rd_op_ohm"] = {percent: float(int(percent) / 100 * vdd / abs(current - values["current"][0]))
                                for percent, current in values["shares"].items()}
        conductances = {name: 1 / device_resistance(device) for name, device in values["devices"].items()}
        figures["rd_gds_ohm"] = path_resistance(devices, conductances, ARCS[cell][1], {"VPWR", "VGND"})
        models[cell]["hold"][rail] = figures

    data = {"set": dset.name, "process": dset.process, "vdd": vdd, "temp": dset.temp, "liberty": dset.liberty,
            "ngspice": spice.version(), "options": spice.options_line(),
            "grid": {"slews_ps": list(SLEWS_PS), "taus_ps": list(TAUS_PS), "couple_ff": COUPLE_FF, "victim_ff": VICTIM_FF},
            "cells": models}

    # Simulate the sources at 100 ps and the lightest and heaviest load again as circuits
    linear = []
    for cell in cells:
        loads = loads_ff(cell)
        for edge in ("rise", "fall"):
            for load in (loads[0], loads[-1]):
                for tau in TAUS_PS:
                    linear.append((cell, edge, load, tau, source(data, cell, edge, TABLE_SLEW_PS, load, tau)))
    parameters = [(found["rth_ohm"], found["tr_ps"], load + COUPLE_FF) for _, _, load, _, found in linear]
    groups = linear_groups(parameters)
    progress(f"thevenin {dset.name}: {len(groups)} decks of {len(parameters)} fitted sources")
    results = spice.run_many([(linear_deck([parameters[index] for index in group]), _linear_measure, {"count": len(group)})
                              for group in groups], jobs)
    times = [None] * len(parameters)
    for group, result in zip(groups, results):
        for index, found in zip(group, result.need("fitted sources")["times_ps"]):
            times[index] = found
    data["linear_model_error_ps"] = linear_model_error(parameters, times)
    data["linear_limit_ps"] = LINEAR_LIMIT_PS
    data["checks"] = checks(data, runs)
    return data


def table_check(data, cell, edge):
    """The delay slope behind Rth at 100 ps against the kit's chord between the lightest and heaviest load."""
    loads = data["cells"][cell]["loads_ff"]
    slopes = data["cells"][cell]["edges"][edge]["slope_ohm"]
    slope = math.log(2) * 1e-3 * float(numpy.interp(TABLE_SLEW_PS, data["grid"]["slews_ps"], slopes))
    if data["liberty"] is None:
        return {"status": "not run", "fitted_ps_per_ff": slope, "reason": f"set {data['set']} has no kit Liberty"}
    kit_slope = table_slope(data["liberty"], cell, edge, TABLE_SLEW_PS, loads[0] + COUPLE_FF, loads[-1] + COUPLE_FF)
    return {"status": "run", "fitted_ps_per_ff": slope, "table_ps_per_ff": kit_slope} | agreement(slope, kit_slope, SLOPE_WINDOW)


def delay_check(data, cell, edge, measured_ps):
    """The interpolated source's 50% time at the centre of the grid against the cell's, over 5% or 2 ps."""
    slew, load = check_points(cell)[-1]
    model = source(data, cell, edge, slew, load, CHECK_TAUS_PS[len(CHECK_TAUS_PS) // 2])
    delay = model["offset_ps"] + model_times(model["rth_ohm"], model["tr_ps"], 0.0, COUPLE_FF, load, levels=(0.5,))[0]
    return {"source_ps": delay, "cell_ps": measured_ps, "ratio": measure.allowance_ratio(delay, measured_ps, DELAY_LIMIT_PCT, DELAY_FLOOR_PS)}


def checks(data, runs):
    """The fixed checks of a set: aggressor and holding peaks, and the second calculations."""
    vdd = data["vdd"]
    found = {}
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        for edge in ("rise", "fall"):
            errors, ratios = [], []
            for (slew, load), record in runs[cell][edge]["check"].items():
                for tau, peak, ratio in zip(CHECK_TAUS_PS, record["peaks_v"], record["averaged_slope_ratio"]):
                    model = source(data, cell, edge, slew, load, tau)
                    predicted = closed_form_peak(model["rth_ohm"], model["tr_ps"], load, tau, vdd)
                    errors.append({"slew_ps": slew, "load_ff": load, "tau_ps": tau, "cell_v": peak, "model_v": predicted,
                                   "error_pct": 100 * (predicted / peak - 1)})
                    ratios.append(ratio)
            found[f"aggressor_{short}_{edge}"] = {"worst": worst_point(errors), "points": errors}
            centre = runs[cell][edge]["check"][check_points(cell)[-1]]
            middle = len(CHECK_TAUS_PS) // 2
            found[f"averaged_slope_{short}_{edge}"] = {
                "ratio": centre["averaged_slope_ratio"][middle], "tau_ps": CHECK_TAUS_PS[middle],
                "cell_v": centre["peaks_v"][middle], "second_v": centre["averaged_slope_ratio"][middle] * centre["peaks_v"][middle],
                "least": min(ratios), "greatest": max(ratios)}

            found[f"slope_{short}_{edge}"] = table_check(data, cell, edge)
            slew, load = check_points(cell)[-1]
            found[f"delay_{short}_{edge}"] = delay_check(data, cell, edge, runs[cell][edge]["check"][(slew, load)]["times_ps"][1])

        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            errors = []
            for (couple, victim, ramp), peak in zip(HOLD_CASES + HELD_OUT_CASES, hold["peaks_v"]):
                couple_f, victim_f = couple * 1e-15, (victim + hold["output_ff"]) * 1e-15
                limit = vdd * couple_f / (couple_f + victim_f)

                def trajectory(resistance):
                    return ramp_trajectory(resistance, couple_f, victim_f, vdd, ramp * 1e-12)

                model = holding_peak(trajectory, hold["curve"], limit)
                at_rd = trajectory(hold["rd_ohm"])[1][-1]
                at_chord = chord_peak(trajectory, hold["curve"], limit)
                errors.append({"couple_ff": couple, "victim_ff": victim, "ramp_ps": ramp, "cell_v": peak, "model_v": model["peak"],
                               "error_pct": 100 * (model["peak"] / peak - 1),
                               "rd_error_pct": 100 * (at_rd / peak - 1), "chord_error_pct": 100 * (at_chord / peak - 1),
                               "resistance_ohm": model["resistance"],
                               "chord_ohm": chord_resistance(hold["curve"], model["peak"])})
            gated, held_out = errors[:len(HOLD_CASES)], errors[len(HOLD_CASES):]
            found[f"holding_{short}_{rail}"] = {"worst": worst_point(gated), "points": gated, "held_out": held_out}
            found[f"rd_{short}_{rail}"] = {"fitted_ohm": hold["rd_ohm"], "gds_ohm": hold["rd_gds_ohm"]} | agreement(hold["rd_ohm"], hold["rd_gds_ohm"], RD_WINDOW)
            for percent, second in hold["rd_op_ohm"].items():
                fitted = hold[f"rd_{percent}_ohm"]
                found[f"rd_{short}_{rail}_{percent}"] = {"fitted_ohm": fitted, "op_ohm": second} | agreement(fitted, second, RD_WINDOW)
    return found


# Set files

def content_hash(data):
    """SHA-256 of a set's content, without its own hash."""
    body = {key: value for key, value in data.items() if key != "hash"}
    return hashlib.sha256(json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


def set_path(name, folder="build/thevenin"):
    return Path(folder) / f"{name}.json"


def write_set(data, folder="build/thevenin"):
    data = dict(data)
    data["hash"] = content_hash(data)
    path = set_path(data["set"], folder)
    write_atomically(path, json.dumps(data, indent=1))
    return path


def read_set(path):
    """A set's driver models, refused when missing, garbled or changed since they were written."""
    path = Path(path)
    if not path.is_file():
        raise TheveninError(f"driver models {path} are missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TheveninError(f"driver models {path} are not JSON: {error}")
    if not isinstance(data, dict) or "hash" not in data or "set" not in data:
        raise TheveninError(f"driver models {path} have no set name or hash")
    if content_hash(data) != data["hash"]:
        raise TheveninError(f"driver models {path} do not match their own hash")
    return data


def need_set(dset, folder="build/thevenin", fit=None, **options):
    """A set's driver models, fitted first when the file is missing."""
    path = set_path(dset.name, folder)
    if not path.is_file():
        data = (fit or characterise)(dset, **options)
        write_set(data, folder)
    return read_set(path)


# Report

def failed_checks(data):
    """Names of the checks of a set that miss their bound or window."""
    failed = []
    for name, check in data["checks"].items():
        if "worst" in check:
            if not abs(check["worst"]["error_pct"]) <= PEAK_LIMIT_PCT:
                failed.append(name)
        elif name.startswith("averaged_slope_"):
            if not (within(check["least"], AVERAGED_SLOPE_WINDOW) and within(check["greatest"], AVERAGED_SLOPE_WINDOW)):
                failed.append(name)
        elif name.startswith("delay_"):
            if not check["ratio"] <= 1:
                failed.append(name)
        elif check.get("status") != "not run" and not check["pass"]:
            failed.append(name)
    if not data["linear_model_error_ps"] <= data["linear_limit_ps"]:
        failed.append("linear_model")
    return failed


def table_text(data):
    """Per cell and edge the source at the centre of the grid and its worst peak error; per cell and rail
    Rd, the chord at 10%, 20% and 30% of the supply and the worst holding peak error."""
    middle = TAUS_PS[len(TAUS_PS) // 2]
    rows = [("cell", "edge", "Rth", "tr", "offset", "worst peak", "at slew/load/tau", "slope ratio")]
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        slew, load = check_points(cell)[-1]
        for edge in ("rise", "fall"):
            model = source(data, cell, edge, slew, load, middle)
            worst = data["checks"][f"aggressor_{short}_{edge}"]["worst"]
            slope = data["checks"][f"slope_{short}_{edge}"]
            rows.append((short, edge, f"{model['rth_ohm']:.0f}", f"{model['tr_ps']:.1f}", f"{model['offset_ps']:.1f}",
                         f"{worst['error_pct']:+.1f}%", f"{worst['slew_ps']:.0f}/{worst['load_ff']:.3g}/{worst['tau_ps']:g}",
                         "not run" if slope["status"] == "not run" else f"{slope['ratio']:.3f}"))
    first = "\n".join(_columns(rows))
    rows = [("cell", "rail", "Rd", "chord 10%", "chord 20%", "chord 30%", "worst holding peak", "at Cc", "at Rd")]
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            worst = data["checks"][f"holding_{short}_{rail}"]["worst"]
            rows.append((short, rail, f"{hold['rd_ohm']:.0f}", *(f"{hold[f'rd_{share}_ohm']:.0f}" for share in (10, 20, 30)),
                         f"{worst['error_pct']:+.1f}%", f"{worst['couple_ff']:g} fF", f"{worst['rd_error_pct']:+.1f}%"))
    second = "\n".join(_columns(rows))
    heading = (f"set {data['set']} ({data['process']}, {data['vdd']:g} V, {data['temp']:g} C), hash {data.get('hash', '')[:12]}\n"
               f"aggressor sources at the centre of the grid ({math.sqrt(SLEWS_PS[0] * SLEWS_PS[-1]):.0f} ps, geometric centre of the loads) "
               f"and a {middle:g} ps victim; worst closed-form peak error against the cell over the check victims; ohm and ps")
    holding = ("holding resistance in ohm; worst peak error of the holding model, held by the resistance of equal charge, against the cell, 100 ps ramp through "
               "20 and 50 fF; 'at Rd' is the same model held by Rd")
    return f"{heading}\n{first}\n\n{holding}\n{second}"


def _columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise thevenin")
    parser.add_argument("--corner", default="tt", help="kit corner: process, supply and temperature")
    parser.add_argument("--models", help="process section only, keeping the supply and temperature of --corner")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--out", default="build/thevenin")
    parser.add_argument("--refit", action="store_true", help="fit again even when the set's file exists")
    options = parser.parse_args(argv)
    dset = driver_set(options.corner, options.models)

    # Print a fit of some cells without storing it, because a set holds every cell
    if options.cells:
        data = characterise(dset, options.cells, jobs=options.jobs)
        data |= {"hash": content_hash(data)}
    else:
        if options.refit:
            write_set(characterise(dset, jobs=options.jobs), options.out)
        data = need_set(dset, options.out, jobs=options.jobs)
    print(table_text(data))
    failed = failed_checks(data)
    if failed:
        print("outside the bound or window: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0
