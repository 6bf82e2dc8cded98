"""Source fitting and lookup."""

import math
from pathlib import Path

import numpy
from scipy.optimize import brentq, least_squares, minimize_scalar

from .. import measure, spice, tables
from ..fourpi import reduce
from ..fourpi.evaluate import FourPiError
from . import grid
from .grid import TheveninError, hold_ohm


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

def check_template(rth, tr_ps, load_ff, tau_ps, couple_ff=grid.COUPLE_FF):
    """The 4-pi template of a check circuit: the source behind Rth on its load, coupled to a held victim."""
    aggressor = reduce.Line(driver=rth, r1=0.0, l1=0.0, c_up=0.0, r2=0.0, l2=0.0, c_down=load_ff * 1e-15, load=0.0)
    victim = reduce.Line(driver=hold_ohm(tau_ps, couple_ff), r1=0.0, l1=0.0, c_up=0.0, r2=0.0, l2=0.0, c_down=grid.VICTIM_FF * 1e-15,
                         load=0.0)
    return reduce.FourPi(aggressor=aggressor, victim=victim, cc=couple_ff * 1e-15, tr=tr_ps * 1e-12)


def closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing, couple_ff=grid.COUPLE_FF):
    """The closed form's glitch peak in volts on a check victim."""
    return swing * reduce.closed_form(check_template(rth, tr_ps, load_ff, tau_ps, couple_ff)).peak


def one_pole_closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing, couple_ff=grid.COUPLE_FF):
    """The closed form's peak on a check victim, from its own tx and the exact one-pole victim function.

    On the one-pole check victim this equals closed_form_peak at a small part of its cost. The checks of
    the bench run closed_form_peak itself.
    """
    tx_ps = reduce.coupling_time_constant(check_template(rth, tr_ps, load_ff, tau_ps, couple_ff)) * 1e12
    return swing * hold_ohm(tau_ps, couple_ff) * couple_ff * 1e-15 * 1e12 * one_pole_peak(tx_ps, tau_ps)


def one_pole_peak(tx_ps, tau_ps):
    """Peak over Rh Cc swing of a one-pole victim driven through Cc by 1 - exp(-t/tx), in 1/ps."""
    if abs(tx_ps - tau_ps) < 1e-9 * tau_ps:
        return math.exp(-1) / tau_ps
    return (tau_ps / tx_ps) ** (tau_ps / (tx_ps - tau_ps)) / tx_ps


def coupling_time_constant_ps(peak, tau_ps, swing, couple_ff):
    """The coupling-node time constant tx in ps at which the one-pole check victim of tau behind couple_ff
    peaks at peak, where the closed form's victim function is exact."""
    scale = hold_ohm(tau_ps, couple_ff) * couple_ff * 1e-15 * swing * 1e12
    if not 0 < peak < scale * one_pole_peak(1e-6 * tau_ps, tau_ps):
        raise TheveninError(f"a peak of {peak:.4g} V cannot come from the check victim of {tau_ps:g} ps behind {couple_ff:g} fF")
    return brentq(lambda tx: scale * one_pole_peak(tx, tau_ps) - peak, 1e-6 * tau_ps, 1e7, xtol=1e-9, rtol=1e-12)


def node_capacitance_f(load_ff, tau_ps, couple_ff, tx_ps):
    """The capacitance in F that Rth drives at the closed form's fixed point tx on a check circuit: the load and
    the held victim's equivalent capacitance, from the source behind 1 ohm."""
    return (tx_ps - reduce.source_for(check_template(1.0, 1.0, load_ff, tau_ps, couple_ff), tx_ps * 1e-12) * 1e12) * 1e-12


COUPLES_FF = (grid.COUPLE_FF, grid.LIGHT_COUPLE_FF)


def coupling_times(tau_ps, peaks, swing):
    """The coupling-node time constants tx in ps behind grid.COUPLE_FF and grid.LIGHT_COUPLE_FF, in that order,
    from the cell's peaks on the check victim of tau: peaks[couple_ff] = peak."""
    if sorted(peaks) != sorted(COUPLES_FF):
        raise TheveninError(f"a source is fitted from peaks at {COUPLES_FF[0]:g} fF and {COUPLES_FF[1]:g} fF of coupling, "
                            f"and {', '.join(f'{couple:g}' for couple in sorted(peaks)) or 'none'} fF were given")
    return [coupling_time_constant_ps(peaks[couple], tau_ps, swing, couple) for couple in COUPLES_FF]


def source_of_times(load_ff, tau_ps, times):
    """Rth and tr of the source whose coupling-node time constant meets times[0] behind grid.COUPLE_FF and
    times[1] behind grid.LIGHT_COUPLE_FF on the check victim of tau, with the capacitance in fF that it drives
    at each.

    The closed form's fixed point gives the capacitance that the source drives at each tx, and the source's tx is
    tr + Rth times that capacitance, so Rth is the slope of tx between the two couplings and tr its intercept.
    Where tx grows faster than in proportion to the capacitance, that intercept falls below
    grid.MIN_SOURCE_SHARE of the light coupling's tx; tr is then held there, and Rth splits the error of tx
    between the two couplings in the ratio of their checks' bounds, the heavy coupling's tx missing by half
    as much in log as the light one's, the other way.
    """
    try:
        nodes = [node_capacitance_f(load_ff, tau_ps, couple, tx) * 1e15 for couple, tx in zip(COUPLES_FF, times)]
    except FourPiError as error:
        raise TheveninError(f"no source meets the check victim of {tau_ps:g} ps: {error}")
    if not (nodes[0] > nodes[1] and times[0] > times[1]):
        raise TheveninError(f"the coupling-node time constant of the check victim of {tau_ps:g} ps runs from {times[1]:.4g} ps "
                            f"at {nodes[1]:.4g} fF to {times[0]:.4g} ps at {nodes[0]:.4g} fF, which no source with a positive Rth gives")
    rth = (times[0] - times[1]) / (nodes[0] - nodes[1]) * 1e3
    tr_ps = times[0] - rth * nodes[0] * 1e-3
    floor = grid.MIN_SOURCE_SHARE * times[1]
    if tr_ps < floor:
        # Split the error of tx in the ratio of the two checks' bounds
        tr_ps = floor
        weight = grid.PEAK_LIMIT_PCT / grid.LIGHT_LIMIT_PCT

        def missed(resistance):
            return (math.log((tr_ps + resistance * nodes[0]) / times[0])
                    + weight * math.log((tr_ps + resistance * nodes[1]) / times[1]))

        rth = brentq(missed, (times[1] - tr_ps) / nodes[1] * 1e-6, (times[0] - tr_ps) / nodes[1], xtol=1e-12, rtol=1e-12) * 1e3
    return rth, tr_ps, nodes


def fit_source(load_ff, tau_ps, peaks, swing, times=None):
    """Rth and tr at which the closed form meets the cell's peak on the check victim of tau behind each of the
    two couplings: peaks[couple_ff] = peak, at grid.COUPLE_FF and grid.LIGHT_COUPLE_FF.

    Each peak gives the coupling-node time constant tx by a root search, where the closed form's victim function
    is exact, unless times gives them already, and source_of_times gives the source. The closed form is then run
    with that source at both couplings, and it must meet the tx that the source was fitted to.
    """
    rth, tr_ps, nodes = source_of_times(load_ff, tau_ps, times or coupling_times(tau_ps, peaks, swing))
    for couple, node in zip(COUPLES_FF, nodes):
        tx = tr_ps + rth * node * 1e-3
        wanted = swing * hold_ohm(tau_ps, couple) * couple * 1e-15 * 1e12 * one_pole_peak(tx, tau_ps)
        found = one_pole_closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing, couple)
        if not abs(found / wanted - 1) <= grid.FIT_TOLERANCE:
            raise TheveninError(f"the closed form with the fitted source gives {found:.5g} V against {wanted:.5g} V "
                                f"behind {couple:g} fF")
    return rth, tr_ps


def fit_offset(rth, tr_ps, load_ff, delay_ps):
    """Start of the source after the input's 50% time, so that its 50% time meets the cell's."""
    return delay_ps - model_times(rth, tr_ps, 0.0, grid.COUPLE_FF, load_ff, levels=(0.5,))[0]


def crossing_source(rth, load_ff, times_ps):
    """tr and offset fitted to the 20%, 50% and 80% times: the target of the first driver models."""
    measured = numpy.asarray(times_ps, float)

    def residuals(vector):
        return numpy.array(model_times(rth, vector[0], vector[1], grid.COUPLE_FF, load_ff)) - measured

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
    for key in ("tx_ps", "light_tx_ps", "offset_ps"):
        if key not in entry:
            raise TheveninError(f"the edge table has no {key}")
    return entry


def source(data, cell, edge, slew_ps, load_ff, tau_ps):
    """Rth, tr and offset of a cell's edge at any point inside its grid.

    The cell's coupling-node time constants behind both couplings and the offset are each linear in slew and load
    and in the logarithm of the victim time constant, and the source is the one that meets both interpolated time
    constants at the point (source_of_times), as the fit meets them at the grid's nodes. Rth and tr move with the
    load and the victim, and interpolating them on their own would put the product of two interpolated values
    into the coupling-node time constant. A point outside the grid is refused with the cell, the edge and the
    value.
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
    times = [tables.multilinear(axes, table[key], point) for key in ("tx_ps", "light_tx_ps")]
    try:
        rth, tr, _ = source_of_times(point[1], math.exp(point[2]), times)
    except TheveninError as error:
        raise TheveninError(f"{cell} {edge} at {slew_ps:.6g} ps, {load_ff:.6g} fF and {tau_ps:.6g} ps: {error}") from None
    offset = tables.multilinear(axes, table["offset_ps"], point)
    return {"rth_ohm": rth, "tr_ps": tr, "offset_ps": offset}


def alternative_points(slews, loads):
    """The grid points at which the targets that were not chosen are reported: the corners and the middle."""
    return {(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
            (slews[len(slews) // 2], loads[len(loads) // 2])}


def fit_edge(slews, loads, taus, points, light, swing):
    """The tables of one edge from its grid runs behind both couplings: points[(slew, load)] = {"times_ps", "peaks_v"}
    behind grid.COUPLE_FF, and light[(slew, load)] = {"peaks_v"} behind grid.LIGHT_COUPLE_FF."""
    rth, tr, offset, heavy, lighter, slopes, alternatives = [], [], [], [], [], [], []
    for slew in slews:
        slope = delay_slope_resistance(loads, [points[(slew, load)]["times_ps"][1] for load in loads])
        if slope <= 0:
            raise TheveninError(f"the delay falls as the load grows at {slew:g} ps")
        slopes.append(slope)
        rows = [[], [], [], [], []]
        for load in loads:
            record = points[(slew, load)]
            peaks = [{grid.COUPLE_FF: peak, grid.LIGHT_COUPLE_FF: other}
                     for peak, other in zip(record["peaks_v"], light[(slew, load)]["peaks_v"])]
            times = [coupling_times(tau, found, swing) for tau, found in zip(taus, peaks)]
            fitted = [fit_source(load, tau, found, swing, pair) for tau, found, pair in zip(taus, peaks, times)]
            rows[0].append([value for value, _ in fitted])
            rows[1].append([value for _, value in fitted])
            rows[2].append([fit_offset(value, rise, load, record["times_ps"][1]) for value, rise in fitted])
            rows[3].append([pair[0] for pair in times])
            rows[4].append([pair[1] for pair in times])

            # The targets that were not chosen, for the report, at the corners and the middle of the grid
            if (slew, load) not in alternative_points(slews, loads):
                continue
            crossing = crossing_source(slope, load, record["times_ps"])
            crossing_errors = [100 * (one_pole_closed_form_peak(slope, crossing, load, tau, swing) / peak - 1)
                               for tau, peak in zip(taus, record["peaks_v"])]
            single_error = single_source(slope, load, taus, record["peaks_v"], swing)
            alternatives.append({"slew_ps": slew, "load_ff": load, "crossing_tr_ps": crossing,
                                 "crossing_error_pct": max(crossing_errors, key=abs), "single_error_pct": single_error})
        for table, row in zip((rth, tr, offset, heavy, lighter), rows):
            table.append(row)
    return {"rth_ohm": rth, "tr_ps": tr, "offset_ps": offset, "tx_ps": heavy, "light_tx_ps": lighter, "slope_ohm": slopes,
            "alternatives": alternatives}


# The sources as circuits

def linear_deck(models):
    """Each fitted source, behind its Rth, into its load: a normalised 1 V edge that starts at 10 ps.

    The largest step keeps the error of a crossing time, interpolated between steps, far below the check's
    limit for the fastest model of the deck; decks are therefore made of models of similar time scale.
    """
    elements, outputs, scales = [], [], []
    for index, (resistance, rise_time, load) in enumerate(models):
        start = grid.LINEAR_START_PS * 1e-12
        elements += [f"Bsource{index} s{index} 0 V = (1 - exp(-(time - {start:g}) / {rise_time * 1e-12:.6g})) * (time > {start:g})",
                     f"Rdrive{index} s{index} o{index} {resistance:.6g}",
                     f"Cload{index} o{index} 0 {load * 1e-15:.6g}"]
        outputs.append(f"v(o{index})")
        scales.append(resistance * load * 1e-3 + rise_time)
    step_ps = linear_step_ps(models)
    return spice.template("linear.sp").substitute(elements="\n".join(elements), outputs=" ".join(outputs),
                                                  step=f"{step_ps / 5:.4g}p", largest=f"{step_ps:.4g}p",
                                                  stop=f"{(20 * max(scales) + grid.LINEAR_START_PS) * 1e-12:.6g}")


def linear_step_ps(models):
    """Largest step of a deck of fitted sources, from its fastest model."""
    fastest = min(resistance * load * 1e-3 + rise_time for resistance, rise_time, load in models)
    return min(grid.LINEAR_STEP_PS, math.sqrt(0.4 * fastest) / grid.LINEAR_STEP_DIVISOR)


def linear_groups(models):
    """Indices of models grouped by the decade of their time scale, one deck a group."""
    groups = {}
    for index, (resistance, rise_time, load) in enumerate(models):
        groups.setdefault(math.floor(math.log10(resistance * load * 1e-3 + rise_time)), []).append(index)
    return [groups[key] for key in sorted(groups)]


def linear_figures(folder, log, parameters):
    count = parameters["count"]
    wave = spice.read_wrdata(Path(folder) / "linear.dat", [f"o{index}" for index in range(count)])
    found = []
    for index in range(count):
        times = [measure.first_crossing(wave["time"], wave[f"o{index}"], level, 1, name=f"linear model {index}")
                 for level in (0.2, 0.5, 0.8)]
        found.append([(moment - grid.LINEAR_START_PS * 1e-12) * 1e12 for moment in times])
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
