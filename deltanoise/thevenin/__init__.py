"""Linear driver models of the extracted cells."""

import argparse
import math

from .. import arguments, kit
from . import aggressor, checks, edges, grid, holding, probes, sets, sources
from .aggressor import averaged_slope_peak, own_glitch, victim_peak
from .checks import agreement, failed_checks, misses, within, worst_magnitude, worst_point, worst_ratio
from .edges import delay_check, table_check, table_slope
from .grid import (ARCS, AVERAGED_SLOPE_WINDOW, COUPLE_FF, FIT_TOLERANCE, LIGHT_COUPLE_FF, HELD_OUT_CASES, HOLD_CASES, HOLD_SAMPLES, LINEAR_LIMIT_PS,
                   LOAD_COUNT, MIN_SOURCE_SHARE, RD_WINDOW, SEARCH_LIMIT, SLEWS_PS, SLOPE_WINDOW, SWEEP_STEP_V, TABLE_TAU_PS,
                   TheveninError, centre_point, check_points, hold_ohm, includes, interior_points, loads_ff)
from .holding import (chord_resistance, charge_resistance, curve_arrays, device_resistance, devices_of, holding_peak,
                      path_resistance, ramp_trajectory, swing_resistance)
from .probes import sensitising_states, slowest_states
from .sets import (DriverSet, characterise, content_hash, driver_set, need_edges, need_holding, need_set, read_set, set_header,
                   set_path, write_set)
from .sources import (check_template, closed_form_peak, delay_slope_resistance, fit_source, linear_deck, linear_groups,
                      linear_model_error, model_times, one_pole_closed_form_peak, one_pole_peak, source)


# Report

def table_text(data):
    """Per cell and edge the source at the centre of the grid and its worst peak error; per cell and rail
    Rd, the chord at 10%, 20% and 30% of the supply and the worst holding peak error."""
    middle = grid.TAUS_PS[len(grid.TAUS_PS) // 2]
    rows = [("cell", "edge", "Rth", "tr", "offset", "worst peak", "at slew/load/tau", "interior", "at slew/load/tau", "light coupling",
             "at slew/load/tau/Cc", "slope ratio")]
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        slew, load = centre_point(cell)
        for edge in ("rise", "fall"):
            model = source(data, cell, edge, slew, load, middle)
            check = data["checks"][f"aggressor_{short}_{edge}"]
            slope = data["checks"][f"slope_{short}_{edge}"]
            rows.append((short, edge, f"{model['rth_ohm']:.0f}", f"{model['tr_ps']:.1f}", f"{model['offset_ps']:.1f}",
                         *_peak_columns(check["worst"]), *_peak_columns(check.get("interior")),
                         *_peak_columns(data["checks"][f"light_{short}_{edge}"]["worst"]),
                         "not run" if slope["status"] == "not run" else f"{slope['ratio']:.3f}"))
    first = "\n".join(_columns(rows))
    rows = [("cell", "rail", "Rd", "chord 10%", "chord 20%", "chord 30%", "worst holding peak", "at Cc and ramp", "at Rd")]
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            worst = data["checks"][f"holding_{short}_{rail}"]["worst"]
            rows.append((short, rail, f"{hold['rd_ohm']:.0f}", *(f"{hold[f'rd_{share}_ohm']:.0f}" for share in (10, 20, 30)),
                         f"{worst['error_pct']:+.1f}%", f"{worst['couple_ff']:g} fF, {worst['ramp_ps']:g} ps",
                         f"{worst['rd_error_pct']:+.1f}%"))
    second = "\n".join(_columns(rows))
    heading = (f"set {data['set']} ({data['process']}, {data['vdd']:g} V, {data['temp']:g} C), hash {data.get('hash', '')[:12]}\n"
               f"aggressor sources at the centre of the grid ({math.sqrt(grid.SLEWS_PS[0] * grid.SLEWS_PS[-1]):.0f} ps, geometric centre of the loads) "
               f"and a {middle:g} ps victim; worst closed-form peak error against the cell over the check victims, at every "
               f"check point and at the interior points only, coupled by {grid.COUPLE_FF:g} fF, and at every check point coupled by "
               f"{' and '.join(f'{couple:g}' for couple in grid.LIGHT_COUPLES_FF)} fF; ohm, ps and fF")
    holding = (f"holding resistance in ohm; worst peak error of the holding model, held by the resistance of equal charge, against the cell, "
               f"{cases_text(grid.HOLD_CASES)}; 'at Rd' is the same model held by Rd")
    return f"{heading}\n{first}\n\n{holding}\n{second}"


def _peak_columns(worst):
    if worst is None:
        return "none", ""
    coupling = f"/{worst['couple_ff']:g}" if "couple_ff" in worst else ""
    return f"{worst['error_pct']:+.2f}%", f"{worst['slew_ps']:.0f}/{worst['load_ff']:.3g}/{worst['tau_ps']:g}{coupling}"


def cases_text(cases):
    """Holding cases in words, each ramp with its couplings and its victim load."""
    grouped = {}
    for couple, victim, ramp in cases:
        grouped.setdefault((ramp, victim), []).append(f"{couple:g}")
    return " and ".join(f"{ramp:g} ps ramp through {' and '.join(couples)} fF into {victim:g} fF" for (ramp, victim), couples in grouped.items())


def _columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]


def bench_cell(name):
    """The full name of one of the bench's cells."""
    cell = arguments.cell_name(name)
    if cell not in ARCS:
        raise TheveninError(f"{cell} is not a cell of the bench; the bench fits {', '.join(ARCS)}")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise thevenin")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS), help="kit corner: process, supply and temperature")
    parser.add_argument("--models", choices=kit.PROCESSES, help="process section only, keeping the supply and temperature of --corner")
    parser.add_argument("--cells", nargs="*", help="cells of the bench, by full name or by name within the library")
    parser.add_argument("--jobs", type=arguments.at_least(1))
    parser.add_argument("--out", default=sets.SETS)
    parser.add_argument("--refit", action="store_true", help="fit every part again even when its file is stored")
    options = parser.parse_args(argv)
    dset = driver_set(options.corner, options.models)
    cells = [bench_cell(name) for name in options.cells or ()]

    # Print a fit of some cells without writing the set, because a set holds every cell
    if cells:
        data = characterise(dset, cells, jobs=options.jobs, folder=options.out, refit=options.refit)
        data |= {"hash": content_hash(data)}
    else:
        data = need_set(dset, options.out, jobs=options.jobs, refit=options.refit)
    print(table_text(data))

    # Report each miss, which the bench's rows judge; only a failed run or fit stops the command
    for line in misses(data):
        print(f"outside its bound or window: {line}")
    return 0
