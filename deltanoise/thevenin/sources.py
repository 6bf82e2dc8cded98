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


def fit_source(slope_ohm, load_ff, tau_ps, peak, swing):
    """Rth and tr at which the closed form meets peak on the check victim of tau.

    The check victim is one pole, where the closed form's victim function is exact, so the coupling-node
    time constant tx follows from the peak by a root search, and the source from the closed form's own
    fixed point. Rth is the cell's delay-slope resistance where that leaves the source a time constant of
    at least grid.MIN_SOURCE_SHARE of tx; where the closed form needs a faster coupling node than that, Rth is
    lowered until it does. The closed form's tx and the one-pole victim function are then run with that
    source, and they must meet the peak.
    """
    scale = hold_ohm(tau_ps) * grid.COUPLE_FF * 1e-15 * swing * 1e12
    if not 0 < peak < scale * one_pole_peak(1e-6 * tau_ps, tau_ps):
        raise TheveninError(f"a peak of {peak:.4g} V cannot come from the check victim of {tau_ps:g} ps")
    tx_ps = brentq(lambda tx: scale * one_pole_peak(tx, tau_ps) - peak, 1e-6 * tau_ps, 1e7, xtol=1e-9, rtol=1e-12)

    # Find the capacitance that Rth drives at the fixed point, from the source behind 1 ohm
    try:
        node_f = (tx_ps - reduce.source_for(check_template(1.0, 1.0, load_ff, tau_ps), tx_ps * 1e-12) * 1e12) * 1e-12
        rth = min(slope_ohm, (1 - grid.MIN_SOURCE_SHARE) * tx_ps * 1e-12 / node_f)
        tr_ps = reduce.source_for(check_template(rth, 1.0, load_ff, tau_ps), tx_ps * 1e-12) * 1e12
    except FourPiError as error:
        raise TheveninError(f"no source meets a peak of {peak:.4g} V on the check victim of {tau_ps:g} ps: {error}")
    found = one_pole_closed_form_peak(rth, tr_ps, load_ff, tau_ps, swing)
    if not abs(found / peak - 1) <= grid.FIT_TOLERANCE:
        raise TheveninError(f"the closed form with the fitted source gives {found:.5g} V against {peak:.5g} V")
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
