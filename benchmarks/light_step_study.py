"""Step of the light-coupling aggressor decks"""

import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from deltanoise import spice
from deltanoise.thevenin import aggressor, grid, sets


def decks(corner, couple_ff, configs):
    """Jobs of every cell's check points behind couple_ff, once for each (largest step, trtol) configuration."""
    dset = sets.driver_set(corner)
    header = sets.set_header(dset)
    data = sets.read_set(sets.set_path(dset.name))
    jobs, keys = [], []
    for cell in grid.ARCS:
        hold = sets.read_part(sets.part_path(sets.SETS, cell, "hold", data["parts"][cell]["hold"]), data["parts"][cell]["hold"])
        netlist = str((Path("build/extracted") / f"{cell}.spice").resolve())
        states = {}
        for edge in ("rise", "fall"):
            state = hold["states"][edge]["state"]
            states.setdefault(json.dumps(state, sort_keys=True), (state, []))[1].append(edge)
        for state, edges in states.values():
            estimate = max(hold["states"][edge]["ohm"] for edge in edges)
            points = [(slew, load, aggressor.edge_window_ns(slew, load, estimate), grid.CHECK_TAUS_PS) for slew, load in grid.check_points(cell)]
            for step, trtol in configs:
                # Build the deck with this step and option in place of the bench's own
                saved = grid.AGGRESSOR_STEP_PS, grid.LIGHT_TRTOL
                grid.AGGRESSOR_STEP_PS, grid.LIGHT_TRTOL = step, trtol
                try:
                    deck = aggressor.aggressor_deck(cell, header, netlist, state, points, couple_ff)
                finally:
                    grid.AGGRESSOR_STEP_PS, grid.LIGHT_TRTOL = saved
                jobs.append((deck, aggressor.aggressor_figures, {"vdd": dset.vdd, "points": points, "couple_ff": couple_ff}))
                keys.append((cell, tuple(edges), step, trtol))
    return jobs, keys


def main(argv=None):
    parser = argparse.ArgumentParser(description="Move of the light-coupling check peaks against a fine reference")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--couple", type=float, default=grid.LIGHT_COUPLES_FF[-1])
    parser.add_argument("--reference", default="1:0.5", help="largest step in ps and trtol of the reference")
    parser.add_argument("--configs", nargs="+", default=["20:0.5", "20:1", "5:7", "2:7"])
    parser.add_argument("--jobs", type=int)
    options = parser.parse_args(argv)
    configs = [tuple(float(value) for value in text.split(":")) for text in [options.reference, *options.configs]]

    jobs, keys = decks(options.corner, options.couple, configs)
    print(f"running {len(jobs)} decks behind {options.couple:g} fF at {options.corner}", flush=True)
    started = time.perf_counter()
    results = spice.run_many(jobs, options.jobs)
    print(f"ran in {time.perf_counter() - started:.0f} s")

    # Compare each configuration with the reference
    peaks, ratios = {}, {}
    for key, result in zip(keys, results):
        records = result.need(f"{key[0]} at {key[2]:g} ps, trtol {key[3]:g}")["points"]
        peaks[key] = [peak for record in records for part in ("first", "second") for peak in record[part]["peaks_v"]]
        ratios[key] = [ratio for record in records for part in ("first", "second") for ratio in record[part]["averaged_slope_ratio"]]
    print("cell     edges      step  trtol  largest move  averaged slope")
    for key in keys:
        if key[2:] == configs[0]:
            continue
        reference = peaks[key[:2] + configs[0]]
        move = max(abs(value / base - 1) for value, base in zip(peaks[key], reference))
        short = key[0].removeprefix("sky130_fd_sc_hd__")
        print(f"{short:<8} {'/'.join(key[1]):<10} {key[2]:>4g}  {key[3]:>5g}  {100 * move:>11.3f}%  {min(ratios[key]):.4f} to {max(ratios[key]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
