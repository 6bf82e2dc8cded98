"""Aggressor decks and their measurement."""

from pathlib import Path

import numpy

from .. import measure, spice
from . import grid
from .grid import pins, side_nodes, edge_windows, hold_ohm, includes


def edge_window_ns(slew_ps, load_ff, resistance):
    """Length of each edge's window: the input ramp, four time constants of the output at an estimated
    resistance, and one of the slowest victim, by which its glitch has passed its peak."""
    ramp = slew_ps / 0.6 * 1e-3
    return ramp + 4 * resistance * (load_ff + grid.COUPLE_FF) * 1e-6 + max(max(grid.TAUS_PS), max(grid.CHECK_TAUS_PS)) * 1e-3 + 0.2


def _point_runs(points, names, victims=0, couple_ff=grid.COUPLE_FF):
    """alterparam, reset, tran and wrdata lines of each (slew, load, window[, taus]) point; the input pulses up
    and back down. A point with fewer victim time constants than the deck has victims repeats its last."""
    runs = []
    for index, (slew, load, window, *rest) in enumerate(points):
        ramp = slew * 1e-12 / 0.6
        t2 = grid.EDGE_START_S + ramp + window * 1e-9
        stop = t2 + ramp + window * 1e-9
        runs += [f"alterparam slew={slew:.6g}p", f"alterparam cload={load:.6g}f", f"alterparam t2={t2:.6g}"]
        if victims:
            taus = list(rest[0]) + [rest[0][-1]] * (victims - len(rest[0]))
            runs += [f"alterparam rhold{number}={hold_ohm(tau, couple_ff):.6g}" for number, tau in enumerate(taus, start=1)]
        runs += ["reset", f"tran 1p {stop:.6g} 0 {grid.AGGRESSOR_STEP_PS:g}p", f"wrdata point{index}.dat {' '.join(f'v({name})' for name in names)}"]
    return runs


def aggressor_deck(cell, header, netlist, state, points, couple_ff=grid.COUPLE_FF):
    """The cell alone on its load and 20 fF, and on the same load coupled by couple_ff to linear victims whose
    holding resistances each (slew, load, window, taus) point sets."""
    pin, output = grid.ARCS[cell]
    nodes, sources = side_nodes(cell, state, "side")
    count = max(len(point[3]) for point in points)
    victims = [f".param {' '.join(f'rhold{index}=1k' for index in range(1, count + 1))}"]
    for index in range(1, count + 1):
        victims += [f"Xdut{index} {pins(cell, nodes | {pin: 'in', output: f'out{index}'})} {cell}",
                    f"Cload{index} out{index} 0 {{cload}}",
                    f"Ccouple{index} out{index} victim{index} {couple_ff:g}f",
                    f"Cvictim{index} victim{index} 0 {grid.VICTIM_FF:g}f",
                    f"Rhold{index} victim{index} 0 {{rhold{index}}}"]
    names = ["in", "out0"] + [f"{kind}{index}" for index in range(1, count + 1) for kind in ("out", "victim")]
    return spice.template("aggressor.sp").substitute(
        cell=cell, header=header, options=grid.aggressor_options(couple_ff), includes=includes([netlist]), t1=f"{grid.EDGE_START_S:.6g}", t2="1n",
        side_params="", side_sources="\n".join(sources), couple=f"{grid.COUPLE_FF:g}f",
        pins0=pins(cell, nodes | {pin: "in", output: "out0"}), victims="\n".join(victims),
        runs="\n".join(_point_runs(points, names, count, couple_ff)))


# Measurement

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
    """Glitch peak of a check victim held at ground in its aggressor's direction, which it must reach.

    While the input ramps, the cell's output moves a little against its edge through the input's coupling to
    it, and a check victim of a few fF and a short time constant follows that kick, as far as the glitch
    itself where the edge is slow. The linear source has no kick, so the kick is cut to zero and the peak in
    the edge's direction is measured; the victim must still return within its share of that peak.
    """
    victim = numpy.asarray(victim, float)
    along = (1.0 if rising else -1.0) * victim
    if victim.size and numpy.all(numpy.isfinite(victim)) and not numpy.any(along > 0):
        raise spice.SpiceError(f"{name} moves against its aggressor's edge only")
    found = measure.glitch(time, numpy.maximum(along, 0.0), 0.0, settle_share=grid.VICTIM_SETTLE_SHARE, name=name)
    if abs(victim[-1]) > grid.VICTIM_SETTLE_SHARE * found["peak"]:
        raise spice.SpiceError(f"{name} does not return within {grid.VICTIM_SETTLE_SHARE:.0%} of its peak by the end of the window")
    return found["peak"]


def aggressor_figures(folder, log, parameters):
    """At each point and edge: the alone cell's crossing times, each victim's glitch peak, and its second calculation."""
    vdd = parameters["vdd"]
    couple_ff = parameters["couple_ff"]
    count = max(len(point[3]) for point in parameters["points"])
    names = ["in", "out0"] + [f"{kind}{index}" for index in range(1, count + 1) for kind in ("out", "victim")]
    found = []
    for index, (slew, load, window, taus) in enumerate(parameters["points"]):
        wave = spice.read_wrdata(Path(folder) / f"point{index}.dat", names)
        t2 = grid.EDGE_START_S + slew * 1e-12 / 0.6 + window * 1e-9
        record = {"slew_ps": slew, "load_ff": load}
        for name, (inside, mid, ramp) in zip(("first", "second"), edge_windows(wave["time"], wave["in"], slew, t2, vdd)):
            time, out = wave["time"][inside], wave["out0"][inside]
            rising = bool(out[-1] > vdd / 2)
            times = measure.edge_times(time, out, 0.0, vdd, rising, after=mid - 2 * ramp, name=f"output, point {index}")
            peaks, ratios = [], []
            for number, tau in enumerate(taus, start=1):
                victim = own_glitch(time, wave[f"victim{number}"][inside], tau * 1e-12)
                peaks.append(victim_peak(time, victim, rising, f"victim of {tau:g} ps, point {index}"))
                second = hold_ohm(tau, couple_ff) * couple_ff * 1e-15 * averaged_slope_peak(time, wave[f"out{number}"][inside], tau * 1e-12)
                ratios.append(abs(second) / peaks[-1])
            record[name] = {"rising": rising, "times_ps": [(moment - mid) * 1e12 for moment in times],
                            "peaks_v": peaks, "averaged_slope_ratio": ratios}
        found.append(record)
    return {"points": found}


def by_edge(records, wanted):
    """{edge: {(slew, load): part}} of the points of one deck, for the edges whose side state it ran."""
    found = {}
    for record in records:
        for part in ("first", "second"):
            edge = "rise" if record[part]["rising"] else "fall"
            if edge in wanted:
                found.setdefault(edge, {})[(record["slew_ps"], record["load_ff"])] = record[part]
    return found
