"""Holding curves and their resistance."""

import math
import re
from pathlib import Path

import numpy
from scipy.optimize import brentq

from .. import kit, measure, spice
from . import grid, probes
from .checks import agreement, worst_point
from .grid import TheveninError, pins, side_nodes, includes


# Holding decks and their measurement

def _held_inputs(index, cell, state, input_high):
    """Port nodes and sources of the inputs of held cell index, whose copies share them."""
    nodes, sources = side_nodes(cell, state, f"h{index}")
    return nodes | {grid.ARCS[cell][0]: f"h{index}_in"}, sources + [f"Vh{index}_in h{index}_in 0 {'{vdd}' if input_high else '0'}"]


def holding_deck(holds, header, netlists, vdd):
    """Each (cell, rail, side state, input high, devices) of holds with its output forced to the rail, for
    operating points, a small step of the output, a swing to half the supply and a DC sweep from rail to rail."""
    instances, runs = [], ["op"]
    start, end = grid.STEP_START_S, grid.STEP_START_S + grid.STEP_RAMP_S
    for index, (cell, rail, state, input_high, devices) in enumerate(holds):
        nodes, sources = _held_inputs(index, cell, state, input_high)
        rail_v = vdd if rail == "high" else 0.0
        away = rail_v - grid.STEP_V if rail == "high" else rail_v + grid.STEP_V
        instances += sources + [f"Xh{index} {pins(cell, nodes | {grid.ARCS[cell][1]: f'h{index}_out'})} {cell}",
                                f"Vforce{index} h{index}_out 0 dc {rail_v:g} pwl(0 {rail_v:g} {start:g} {rail_v:g} {end:g} {away:.6g})"]
        for name, model, *_ in devices:
            device = f"m.xh{index}.{name}.m{model}"
            runs += [f"echo device {index} {name}", f"print @{device}[gds] @{device}[nrd] @{device}[nrs]", f"showmod {device} : rsh"]

    # Step each output 10 mV away from its rail, then swing it to half the supply
    forced = ' '.join(f'v(h{index}_out) i(vforce{index})' for index in range(len(holds)))
    runs += [f"tran {grid.RAIL_STEP_PS / 10:g}p {grid.STEP_WINDOW_S:g} 0 {grid.RAIL_STEP_PS:g}p", f"wrdata step.dat {forced}"]
    swing_end = start + grid.SWING_RAMP_PS * 1e-12
    for index, (_, rail, *_) in enumerate(holds):
        rail_v = vdd if rail == "high" else 0.0
        level = rail_v - grid.SWING_SHARE * vdd if rail == "high" else rail_v + grid.SWING_SHARE * vdd
        runs.append(f"alter @vforce{index}[pwl] = [ 0 {rail_v:g} {start:g} {rail_v:g} {swing_end:g} {level:.6g} ]")
    runs += [f"tran {grid.RAIL_STEP_PS / 10:g}p {swing_end + 5e-12:g} 0 {grid.RAIL_STEP_PS:g}p", f"wrdata swing.dat {forced}"]
    for index, (cell, rail, *_) in enumerate(holds):
        rail_v, other = (vdd, 0.0) if rail == "high" else (0.0, vdd)
        step = -grid.SWEEP_STEP_V if rail == "high" else grid.SWEEP_STEP_V
        runs += [f"dc vforce{index} {rail_v:g} {other:g} {step:g}", f"wrdata sweep{index}.dat i(vforce{index})"]
        for share in grid.NONLINEAR_SHARES:
            level = vdd * (1 - share) if rail == "high" else vdd * share
            runs += [f"alter vforce{index} dc = {level:.6g}", "op", f"echo share {index} {round(share * 100)}", f"print i(vforce{index})"]
        runs.append(f"alter vforce{index} dc = {rail_v:g}")
    return spice.template("holding.sp").substitute(
        header=header, includes=includes(netlists), instances="\n".join(instances), runs="\n".join(runs))


def held_deck(holds, header, netlists):
    """Free copies of each held cell in one transient, one for each case of grid.HOLD_CASES and
    grid.HELD_OUT_CASES, each reached through its case's coupling by an ideal ramp of its case's time that
    moves away from the held rail."""
    instances, outputs = [], []
    for index, (cell, rail, state, input_high, _) in enumerate(holds):
        nodes, sources = _held_inputs(index, cell, state, input_high)
        instances += sources
        for number, (couple, victim, _) in enumerate(grid.HOLD_CASES + grid.HELD_OUT_CASES):
            free = f"f{index}_{number}"
            instances += [f"Xf{index}_{number} {pins(cell, nodes | {grid.ARCS[cell][1]: free})} {cell}",
                          f"Cc{index}_{number} {free} {'fall' if rail == 'high' else 'rise'}{number} {couple:g}f",
                          f"Cv{index}_{number} {free} 0 {victim:g}f"]
            outputs.append(f"v({free})")
    for number, (_, _, ramp) in enumerate(grid.HOLD_CASES + grid.HELD_OUT_CASES):
        end = grid.HOLD_START_S + ramp * 1e-12
        instances += [f"Vrise{number} rise{number} 0 pwl(0 0 {grid.HOLD_START_S:.6g} 0 {end:.6g} {{vdd}})",
                      f"Vfall{number} fall{number} 0 pwl(0 {{vdd}} {grid.HOLD_START_S:.6g} {{vdd}} {end:.6g} 0)"]
    runs = [f"tran 0.5p {grid.HOLD_START_S + grid.HOLD_WINDOW_NS * 1e-9:.6g} 0 {grid.HOLD_STEP_PS:g}p", f"wrdata holding.dat {' '.join(outputs)}"]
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


def holding_figures(folder, log, parameters):
    """Per holding instance: device figures at the rail, its output capacitance over the swing and at the rail from
    a 10 mV step, its sweep and its operating points."""
    blocks = {(int(index), name.lower()): text for index, name, text in _DEVICE.findall(log)}
    names = [name for index in range(len(parameters["holds"])) for name in (f"forced{index}", f"current{index}")]
    step = spice.read_wrdata(Path(folder) / "step.dat", names)
    swing = spice.read_wrdata(Path(folder) / "swing.dat", names)
    found = []
    for index, (rail, devices) in enumerate(parameters["holds"]):
        figures = {}
        for name, *_ in devices:
            if (index, name.lower()) not in blocks:
                raise spice.SpiceError(f"the operating point of {name} of holding instance {index} was not printed")
            figures[name] = _device_figures(blocks[(index, name.lower())], index, name)
        sweep = spice.read_wrdata(Path(folder) / f"sweep{index}.dat", ["current"])
        shares = {}
        for share in grid.NONLINEAR_SHARES:
            percent = round(share * 100)
            match = re.search(rf"^share {index} {percent}\s*$\s*^i\(vforce{index}\)\s*=\s*(\S+)", log, re.M)
            if not match:
                raise spice.SpiceError(f"the operating point of holding instance {index} at {percent}% of the supply was not printed")
            shares[str(percent)] = float(match[1])
        capacitance, conductance = step_capacitance(step["time"], step[f"forced{index}"], step[f"current{index}"])
        swung = swing_capacitance(swing["time"], swing[f"forced{index}"], swing[f"current{index}"], sweep["time"], sweep["current"],
                                  parameters["vdd"])
        found.append({"devices": figures, "vforce": sweep["time"].tolist(), "current": sweep["current"].tolist(),
                      "shares": shares, "output_f": swung, "step_f": capacitance, "step_ohm": 1 / conductance})
    return {"holds": found}


def step_capacitance(time, forced, current):
    """Capacitance and conductance at a forced output from a small step away from its rail.

    The source's current is i0 - C dV/dt - G (V - V0), so the charge that it draws, less the conductance
    times the integral of the step, is C times the step, with the conductance from the settled current.
    The same figures from the first four fifths of the window must agree within 0.5%, or the current has
    not settled and the step fails.
    """
    time, forced, current = (numpy.asarray(values, float) for values in (time, forced, current))
    if (time.size < 10 or not time.size == forced.size == current.size or not numpy.all(numpy.diff(time) > 0)
            or not numpy.all(numpy.isfinite(forced)) or not numpy.all(numpy.isfinite(current))):
        raise spice.SpiceError("the output step is not a usable waveform")
    before = time < grid.STEP_START_S
    if not before.any():
        raise spice.SpiceError("the output step has no samples before its start")
    level, drawn = forced[before].mean(), current[before].mean()
    swing = forced[-1] - level
    if not abs(swing) >= 0.5 * grid.STEP_V:
        raise spice.SpiceError(f"the forced output moved {swing * 1e3:.3g} mV, not {grid.STEP_V * 1e3:g} mV")

    def figures(end):
        inside = time <= end
        tail = inside & (time >= end - 0.2 * (end - grid.STEP_START_S))
        conductance = -(current[tail].mean() - drawn) / swing
        charge = numpy.trapezoid(current[inside] - drawn, time[inside]) + conductance * numpy.trapezoid(forced[inside] - level, time[inside])
        return -charge / swing, conductance

    capacitance, conductance = figures(time[-1])
    shorter, _ = figures(grid.STEP_START_S + 0.8 * (time[-1] - grid.STEP_START_S))
    if not (capacitance > 0 and conductance > 0):
        raise spice.SpiceError(f"the output step gives {capacitance:.4g} F and {conductance:.4g} S, not both positive")
    if abs(shorter / capacitance - 1) > grid.STEP_SETTLE_SHARE:
        raise spice.SpiceError(f"the output current has not settled: {capacitance:.4g} F over the window, {shorter:.4g} F over four fifths")
    return float(capacitance), float(conductance)


def swing_capacitance(time, forced, current, sweep_v, sweep_current, vdd):
    """Capacitance of a forced output over its swing from the rail to half the supply: the charge that the
    source draws up to the end of the ramp, less the holding curve's current at each level that it passes,
    over the swing."""
    time, forced, current = (numpy.asarray(values, float) for values in (time, forced, current))
    sweep_v, sweep_current = numpy.asarray(sweep_v, float), numpy.asarray(sweep_current, float)
    if (time.size < 10 or not time.size == forced.size == current.size or not numpy.all(numpy.diff(time) > 0)
            or not numpy.all(numpy.isfinite(forced)) or not numpy.all(numpy.isfinite(current))
            or sweep_v.size < 3 or sweep_v.size != sweep_current.size or not numpy.all(numpy.isfinite(sweep_current))):
        raise spice.SpiceError("the output swing is not a usable waveform")
    rail = float(sweep_v[0])
    levels = numpy.abs(sweep_v - rail)
    inside = time <= (grid.STEP_START_S + grid.SWING_RAMP_PS * 1e-12) * (1 + 1e-9)
    swing = forced[inside][-1] - rail
    if not abs(swing) >= 0.99 * grid.SWING_SHARE * vdd or abs(forced[0] - rail) > 1e-6:
        raise spice.SpiceError(f"the forced output swung {swing:.4g} V from {forced[0]:.4g} V, not {grid.SWING_SHARE:g} of "
                               f"{vdd:g} V from the rail")

    # Take out the holding curve's current along the swing
    conduction = numpy.interp(numpy.abs(forced[inside] - rail), levels, sweep_current)
    capacitance = -numpy.trapezoid(current[inside] - conduction, time[inside]) / swing
    if not capacitance > 0:
        raise spice.SpiceError(f"the output swing gives {capacitance:.4g} F, not a positive capacitance")
    return float(capacitance)


def held_figures(folder, log, parameters):
    """Glitch peak of each free copy of each held cell, which must move away from its rail."""
    rails = parameters["rails"]
    held = spice.read_wrdata(Path(folder) / "holding.dat",
                             [f"f{index}_{number}" for index in range(len(rails)) for number in range(len(grid.HOLD_CASES + grid.HELD_OUT_CASES))])
    found = []
    for index, rail in enumerate(rails):
        rail_v = parameters["vdd"] if rail == "high" else 0.0
        peaks = []
        for number, (couple, _, _) in enumerate(grid.HOLD_CASES + grid.HELD_OUT_CASES):
            glitch = measure.glitch(held["time"], held[f"f{index}_{number}"], rail_v, settle_share=grid.VICTIM_SETTLE_SHARE,
                                    name=f"held output {index} at {couple:g} fF")
            if (glitch["peak"] > 0) != (rail == "low"):
                raise spice.SpiceError(f"held output {index} at {couple:g} fF moves against its aggressor's edge")
            peaks.append(abs(glitch["peak"]))
        found.append(peaks)
    return {"peaks_v": found}


# Holding path from the netlist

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


def swing_resistance(curve, share=0.1):
    """The resistance whose RC takes a load from the far rail to share of the swing from the held one in the
    time that the curve takes: the integral of dv / I(v) over that span, over ln(1 / share)."""
    levels, drawn = curve_arrays(curve)
    inside = levels >= share * levels[-1]
    if not numpy.all(drawn[inside] > 0):
        raise TheveninError("the holding curve has no current somewhere on its swing")
    return float(numpy.trapezoid(1 / drawn[inside], levels[inside]) / math.log(1 / share))


def ramp_trajectory(resistance, couple_f, victim_f, swing, ramp_s, samples=grid.HOLD_SAMPLES):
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
    if (times.size < 3 or times.size != values.size or not numpy.all(numpy.isfinite(values))
            or not numpy.all(numpy.isfinite(times)) or not numpy.all(numpy.diff(times) > 0)):
        raise TheveninError("the glitch's rise is not a usable trajectory")
    levels, current = curve_arrays(curve)
    if values.max() > levels[-1] * (1 + 1e-9):
        raise TheveninError(f"a glitch of {values.max():.4g} V passes the end of the holding curve at {levels[-1]:.4g} V")

    # Read a rise that starts in round-off below the rail on the curve's first step, mirrored. A state-space
    # rise from rest holds values near -1e-17 V there, and the curve is stored on the rail's side only.
    if values.min() < -levels[1]:
        raise TheveninError(f"the glitch's rise falls {-values.min():.4g} V beyond its rail, past the holding curve's first step")
    drawn = numpy.trapezoid(numpy.where(values < 0, values * current[1] / levels[1], numpy.interp(values, levels, current)), times)
    if drawn <= 0:
        raise TheveninError("the glitch draws no current from the held rail")
    return float(numpy.trapezoid(values, times) / drawn)


def holding_peak(trajectory_of, curve, limit, count=grid.SEARCH_LIMIT):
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
    return brentq(gap, low, limit, xtol=1e-7, maxiter=grid.SEARCH_LIMIT)


def hold_curve(sweep_v, current, vdd):
    """A held rail's curve from the sweep: the current at each 1 mV step away from the rail, rail to rail."""
    voltages = numpy.asarray(sweep_v, float)
    away = numpy.abs(voltages - voltages[0])
    if len(away) < 3 or abs(away[1] - grid.SWEEP_STEP_V) > 1e-6 or away[-1] < vdd * (1 - 1e-6):
        raise TheveninError("the holding sweep does not run from rail to rail in 1 mV steps")
    return {"step_v": grid.SWEEP_STEP_V, "current_a": [float(value) for value in current]}


def _rd_figures(curve, vdd):
    figures = {"rd_ohm": chord_resistance(curve, 0.0)}
    for share in grid.NONLINEAR_SHARES:
        figures[f"rd_{round(share * 100)}_ohm"] = chord_resistance(curve, share * vdd)
    return figures


# Holding checks

def holding_checks(cell, hold, vdd):
    """Holding peaks of the equal-charge model against the cell's free copies, and Rd and the chords against
    their operating points, for both rails of one cell."""
    short = cell.removeprefix(f"{kit.LIBRARY}__")
    found = {}
    for rail in ("low", "high"):
        figures = hold[rail]
        errors = []
        for (couple, victim, ramp), peak in zip(grid.HOLD_CASES + grid.HELD_OUT_CASES, figures["peaks_v"]):
            couple_f, victim_f = couple * 1e-15, (victim + figures["output_ff"]) * 1e-15
            limit = vdd * couple_f / (couple_f + victim_f)

            def trajectory(resistance):
                return ramp_trajectory(resistance, couple_f, victim_f, vdd, ramp * 1e-12)

            model = holding_peak(trajectory, figures["curve"], limit)
            at_rd = trajectory(figures["rd_ohm"])[1][-1]
            at_chord = chord_peak(trajectory, figures["curve"], limit)
            errors.append({"couple_ff": couple, "victim_ff": victim, "ramp_ps": ramp, "cell_v": peak, "model_v": model["peak"],
                           "error_pct": 100 * (model["peak"] / peak - 1),
                           "rd_error_pct": 100 * (at_rd / peak - 1), "chord_error_pct": 100 * (at_chord / peak - 1),
                           "resistance_ohm": model["resistance"],
                           "chord_ohm": chord_resistance(figures["curve"], model["peak"])})
        gated, held_out = errors[:len(grid.HOLD_CASES)], errors[len(grid.HOLD_CASES):]
        found[f"holding_{short}_{rail}"] = {"worst": worst_point(gated), "points": gated, "held_out": held_out}
        found[f"rd_{short}_{rail}"] = ({"fitted_ohm": figures["rd_ohm"], "gds_ohm": figures["rd_gds_ohm"]}
                                       | agreement(figures["rd_ohm"], figures["rd_gds_ohm"], grid.RD_WINDOW))
        for percent, second in figures["rd_op_ohm"].items():
            fitted = figures[f"rd_{percent}_ohm"]
            found[f"rd_{short}_{rail}_{percent}"] = {"fitted_ohm": fitted, "op_ohm": second} | agreement(fitted, second, grid.RD_WINDOW)
    return found


# The holding part of each cell

def holding_parts(cells, header, netlist_for, vdd, jobs=None, progress=print, name=""):
    """{cell: part} with the slowest side states, each held rail's curve from rail to rail with Rd, the chords and
    the output capacitance, and the holding checks. Every deck holds one cell, so that a cell's figures never
    depend on which other cells were fitted beside it."""
    states = probes.probe_cells(cells, header, netlist_for, vdd, jobs, progress, name)

    # Hold each rail, sweep away from it, and reach free copies with a ramp. The functions are read at tt at
    # every corner, because a cell's function is the same in each corner's Liberty and a set such as
    # ss_1v80_25C has no Liberty of its own.
    holds = {}
    for cell in cells:
        devices = devices_of(netlist_text(netlist_for(cell)), cell)
        holds[cell] = []
        for rail, edge in (("low", "fall"), ("high", "rise")):
            state = states[cell][edge]["state"]
            holds[cell].append((cell, rail, state, probes.input_for("tt", cell, state, rail == "high"), devices))
    progress(f"thevenin {name}: {len(cells)} decks of held rails and {len(cells)} of their free copies")
    decks = []
    for cell in cells:
        group = holds[cell]
        decks.append((holding_deck(group, header, [netlist_for(cell)], vdd), holding_figures,
                      {"vdd": vdd, "holds": [(rail, devices) for _, rail, _, _, devices in group]}))
        decks.append((held_deck(group, header, [netlist_for(cell)]), held_figures, {"vdd": vdd, "rails": [hold[1] for hold in group]}))
    results = spice.run_many(decks, jobs)

    # Build each rail's figures
    parts = {}
    for number, cell in enumerate(cells):
        values = results[2 * number].need(f"{cell} held rails")["holds"]
        peaks = results[2 * number + 1].need(f"free copies of {cell}")["peaks_v"]
        hold = {}
        for (_, rail, state, _, devices), value, rail_peaks in zip(holds[cell], values, peaks):
            curve = hold_curve(value["vforce"], value["current"], vdd)
            figures = ({"curve": curve, "side_state": state, "peaks_v": rail_peaks, "output_ff": value["output_f"] * 1e15,
                        "step_ff": value["step_f"] * 1e15, "step_ohm": value["step_ohm"]} | _rd_figures(curve, vdd))
            figures["rd_op_ohm"] = {percent: float(int(percent) / 100 * vdd / abs(current - value["current"][0]))
                                    for percent, current in value["shares"].items()}
            conductances = {device: 1 / device_resistance(found) for device, found in value["devices"].items()}
            figures["rd_gds_ohm"] = path_resistance(devices, conductances, grid.ARCS[cell][1], {"VPWR", "VGND"})
            hold[rail] = figures
        pin, output = grid.ARCS[cell]
        parts[cell] = {"input": pin, "output": output, "states": states[cell], "hold": hold, "checks": holding_checks(cell, hold, vdd)}
    return parts
