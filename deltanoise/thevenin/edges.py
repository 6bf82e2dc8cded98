"""Aggressor tables and their checks."""

import json
import math
from concurrent.futures import ProcessPoolExecutor

import numpy

from .. import kit, measure, spice, tables
from . import aggressor, grid, sources
from .checks import agreement, worst_point
from .grid import TheveninError, centre_point, check_points, interior_points, loads_ff


# Second calculations

def table_slope(liberty_corner, cell, edge, slew_ps, light_ff, heavy_ff):
    """Chord of the kit table's delay against load between two loads, in ps per fF."""
    pin, output = grid.ARCS[cell]
    timings = [group for group in kit.liberty_cell(liberty_corner, cell).one("pin", output).find("timing")
               if group.attributes.get("related_pin") == pin and group.attributes.get("timing_type", "combinational") == "combinational"]
    if len(timings) != 1:
        raise TheveninError(f"{cell}: expected one timing group from {pin}, found {len(timings)}")
    first, second, rows = kit.table(timings[0].one(f"cell_{edge}"))

    # The table's units are ns and pF, and ns per pF is ps per fF
    light, heavy = light_ff * 1e-3, heavy_ff * 1e-3
    return (tables.bilinear(first, second, rows, slew_ps * 1e-3, heavy)
            - tables.bilinear(first, second, rows, slew_ps * 1e-3, light)) / (heavy - light)


def table_check(data, cell, edge):
    """The cell's delay slope at 100 ps against the kit's chord between the lightest and heaviest load."""
    loads = data["cells"][cell]["loads_ff"]
    slopes = data["cells"][cell]["edges"][edge]["slope_ohm"]
    slope = math.log(2) * 1e-3 * float(numpy.interp(grid.TABLE_SLEW_PS, data["grid"]["slews_ps"], slopes))
    if data["liberty"] is None:
        return {"status": "not run", "fitted_ps_per_ff": slope, "reason": f"set {data['set']} has no kit Liberty"}
    kit_slope = table_slope(data["liberty"], cell, edge, grid.TABLE_SLEW_PS, loads[0] + grid.COUPLE_FF, loads[-1] + grid.COUPLE_FF)
    return {"status": "run", "fitted_ps_per_ff": slope, "table_ps_per_ff": kit_slope} | agreement(slope, kit_slope, grid.SLOPE_WINDOW)


def delay_check(data, cell, edge, measured_ps):
    """The interpolated source's 50% time at the centre of the grid against the cell's, over 5% or 2 ps."""
    slew, load = centre_point(cell)
    model = sources.source(data, cell, edge, slew, load, grid.CHECK_TAUS_PS[len(grid.CHECK_TAUS_PS) // 2])
    delay = model["offset_ps"] + sources.model_times(model["rth_ohm"], model["tr_ps"], 0.0, grid.COUPLE_FF, load, levels=(0.5,))[0]
    return {"source_ps": delay, "cell_ps": measured_ps, "ratio": measure.allowance_ratio(delay, measured_ps, grid.DELAY_LIMIT_PCT, grid.DELAY_FLOOR_PS)}


# Aggressor checks

def edge_checks(data, cell, runs):
    """Aggressor peaks of the closed form with the fitted sources on the check victims, with the worst of the
    interior points beside the worst of all, the averaged slope, and the table and delay checks of both edges
    of one cell."""
    vdd = data["vdd"]
    short = cell.removeprefix(f"{kit.LIBRARY}__")
    found = {}
    for edge in ("rise", "fall"):
        errors, ratios = [], []
        for (slew, load), record in runs[edge]["check"].items():
            for tau, peak, ratio in zip(grid.CHECK_TAUS_PS, record["peaks_v"], record["averaged_slope_ratio"]):
                model = sources.source(data, cell, edge, slew, load, tau)
                predicted = sources.closed_form_peak(model["rth_ohm"], model["tr_ps"], load, tau, vdd)
                errors.append({"slew_ps": slew, "load_ff": load, "tau_ps": tau, "cell_v": peak, "model_v": predicted,
                               "error_pct": 100 * (predicted / peak - 1)})
                ratios.append(ratio)

        # Keep the interior's worst apart; a grid of two slews and two loads has no interior point
        inside = set(interior_points(cell))
        interior = [point for point in errors if (point["slew_ps"], point["load_ff"]) in inside]
        found[f"aggressor_{short}_{edge}"] = {"worst": worst_point(errors), "points": errors,
                                              "interior": worst_point(interior) if interior else None}

        # Check the same points again on victims coupled by the few fF that nets carry
        light = []
        for couple in grid.LIGHT_COUPLES_FF:
            for (slew, load), record in runs[edge]["light"][couple].items():
                for tau, peak, ratio in zip(grid.CHECK_TAUS_PS, record["peaks_v"], record["averaged_slope_ratio"]):
                    model = sources.source(data, cell, edge, slew, load, tau)
                    predicted = sources.closed_form_peak(model["rth_ohm"], model["tr_ps"], load, tau, vdd, couple)
                    light.append({"slew_ps": slew, "load_ff": load, "tau_ps": tau, "couple_ff": couple, "cell_v": peak,
                                  "model_v": predicted, "error_pct": 100 * (predicted / peak - 1)})
                    ratios.append(ratio)
        found[f"light_{short}_{edge}"] = {"worst": worst_point(light), "points": light, "limit_pct": grid.LIGHT_LIMIT_PCT}
        centre = runs[edge]["check"][centre_point(cell)]
        middle = len(grid.CHECK_TAUS_PS) // 2
        found[f"averaged_slope_{short}_{edge}"] = {
            "ratio": centre["averaged_slope_ratio"][middle], "tau_ps": grid.CHECK_TAUS_PS[middle],
            "cell_v": centre["peaks_v"][middle], "second_v": centre["averaged_slope_ratio"][middle] * centre["peaks_v"][middle],
            "least": min(ratios), "greatest": max(ratios)}

        found[f"slope_{short}_{edge}"] = table_check(data, cell, edge)
        slew, load = centre_point(cell)
        found[f"delay_{short}_{edge}"] = delay_check(data, cell, edge, runs[edge]["check"][(slew, load)]["times_ps"][1])
    return found


# The edge part of each cell

def circuit_models(data, cell):
    """(Rth, tr, load) of each source that is simulated again as a circuit: both edges at 100 ps, the lightest
    and heaviest load and every victim time constant."""
    loads = data["cells"][cell]["loads_ff"]
    models = []
    for edge in ("rise", "fall"):
        for load in (loads[0], loads[-1]):
            for tau in grid.TAUS_PS:
                found = sources.source(data, cell, edge, grid.TABLE_SLEW_PS, load, tau)
                models.append((found["rth_ohm"], found["tr_ps"], load + grid.COUPLE_FF))
    return models


def _fit_edge_arguments(arguments):
    return sources.fit_edge(*arguments)


def edge_parts(cells, holds, header, netlist_for, vdd, liberty, jobs=None, progress=print, name=""):
    """{cell: part} with the aggressor tables of both edges, the sources simulated as circuits and the
    aggressor checks, from the side states of each cell's holding part."""

    # Run the grid and the check points of each chosen state in one deck, which sets the victims per point, the
    # grid again behind the fit's light coupling, and the check points again in one deck for each light coupling
    decks = []
    for cell in cells:
        states = {}
        for edge in ("rise", "fall"):
            state = holds[cell]["states"][edge]["state"]
            states.setdefault(json.dumps(state, sort_keys=True), (state, []))[1].append(edge)
        for state, edges in states.values():
            estimate = max(holds[cell]["states"][edge]["ohm"] for edge in edges)
            table = [(slew, load, aggressor.edge_window_ns(slew, load, estimate), grid.TAUS_PS) for slew in grid.SLEWS_PS for load in loads_ff(cell)]
            check = [(slew, load, aggressor.edge_window_ns(slew, load, estimate), grid.CHECK_TAUS_PS) for slew, load in check_points(cell)]
            decks.append((cell, state, edges, grid.COUPLE_FF, [("grid", len(table)), ("check", len(check))], table + check))
            decks.append((cell, state, edges, grid.LIGHT_COUPLE_FF, [("light_grid", len(table))], table))
            decks += [(cell, state, edges, couple, [(("light", couple), len(check))], check) for couple in grid.LIGHT_COUPLES_FF]
    progress(f"thevenin {name}: {len(decks)} coupled decks, {sum(len(points) for *_, points in decks)} transients")
    results = spice.run_many([(aggressor.aggressor_deck(cell, header, netlist_for(cell), state, points, couple), aggressor.aggressor_figures,
                               {"vdd": vdd, "points": points, "couple_ff": couple}) for cell, state, _, couple, _, points in decks], jobs)
    runs = {}
    for (cell, state, edges, couple, kinds, _), result in zip(decks, results):
        records = result.need(f"{cell} in side state {state}, coupled by {couple:g} fF")["points"]
        start = 0
        for kind, count in kinds:
            for edge, points in aggressor.by_edge(records[start:start + count], edges).items():
                found = runs.setdefault(cell, {}).setdefault(edge, {})
                if isinstance(kind, tuple):
                    found.setdefault(kind[0], {})[kind[1]] = points
                else:
                    found[kind] = points
            start += count

    # Fit the aggressor tables
    progress(f"thevenin {name}: fitting {len(cells) * 2} edges")
    pairs = [(cell, edge) for cell in cells for edge in ("rise", "fall")]
    arguments = [(grid.SLEWS_PS, loads_ff(cell), grid.TAUS_PS, runs[cell][edge]["grid"], runs[cell][edge]["light_grid"], vdd)
                 for cell, edge in pairs]
    workers = max(1, min(jobs or spice.cores(), len(pairs)))
    if workers == 1:
        fitted = [sources.fit_edge(*item) for item in arguments]
    else:
        with ProcessPoolExecutor(workers) as pool:
            fitted = list(pool.map(_fit_edge_arguments, arguments))
    fits = dict(zip(pairs, fitted))
    parts = {}
    for cell in cells:
        loads = loads_ff(cell)
        part = {"loads_ff": loads, "edges": {}}
        for edge in ("rise", "fall"):
            table = runs[cell][edge]["grid"]
            found = fits[(cell, edge)]
            found["side_state"] = holds[cell]["states"][edge]["state"]
            found["cell_peaks_v"] = [[table[(slew, load)]["peaks_v"] for load in loads] for slew in grid.SLEWS_PS]
            light = runs[cell][edge]["light_grid"]
            found["cell_light_peaks_v"] = [[light[(slew, load)]["peaks_v"] for load in loads] for slew in grid.SLEWS_PS]
            found["cell_times_ps"] = [[table[(slew, load)]["times_ps"] for load in loads] for slew in grid.SLEWS_PS]
            part["edges"][edge] = found
        parts[cell] = part

    # Simulate the sources at 100 ps and the lightest and heaviest load again as circuits, in decks of one cell
    views = {cell: {"set": name, "vdd": vdd, "liberty": liberty, "grid": grid.axes(), "cells": {cell: parts[cell]}} for cell in cells}
    models, decks = {}, []
    for cell in cells:
        models[cell] = circuit_models(views[cell], cell)
        decks += [(cell, [models[cell][index] for index in group]) for group in sources.linear_groups(models[cell])]
    progress(f"thevenin {name}: {len(decks)} decks of {sum(len(found) for found in models.values())} fitted sources")
    results = spice.run_many([(sources.linear_deck(group), sources.linear_figures, {"count": len(group)}) for _, group in decks], jobs)
    simulated = {cell: ([], []) for cell in cells}
    for (cell, group), result in zip(decks, results):
        simulated[cell][0].extend(group)
        simulated[cell][1].extend(result.need("fitted sources")["times_ps"])
    for cell in cells:
        parts[cell]["linear_model_error_ps"] = sources.linear_model_error(*simulated[cell])
        parts[cell]["checks"] = edge_checks(views[cell], cell, runs[cell])
    return parts
