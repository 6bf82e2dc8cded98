"""Figures measured on sampled runs."""

import math
from pathlib import Path

from .. import measure, spice

# A waveform must come back within this share of its rail (delay) or of its peak (glitch)
RETURN_SHARE = 0.1


def run_plan(run):
    """Victim and active aggressor of one run: (victim from, victim to, aggressor from, aggressor to) as output levels."""
    return {
        "glitch_rise": (0, 0, 0, 1),
        "glitch_fall": (1, 1, 1, 0),
        "quiet_rise": (0, 1, 0, 0),
        "quiet_fall": (1, 0, 1, 1),
        "switching_rise": (0, 1, 1, 0),
        "switching_fall": (1, 0, 0, 1),
    }[run]


def _data_name(index, run):
    return f"point{index}_{run}.dat"


PROBES = ("victim_in", "victim_node", "victim_end", "aggressor_in", "aggressor_node")


# Measurement

def glitch_figures(time, victim, aggressor_in, aggressor_node, rail, vdd, rising):
    """Peak toward the middle of the supply, its time after the aggressor's input 50% point, its width,
    the share of the peak left at the end of the window, the aggressor's delay from its input to its
    coupling node, and the time constant of an exponential with the same 10% to 90% time there."""
    direction = 1 if rising else -1
    level = rail * vdd
    found = measure.glitch(time, victim, level, settle_share=RETURN_SHARE, name="victim receiver input")
    start = measure.first_crossing(time, aggressor_in, vdd / 2, name="aggressor input")
    node = measure.last_crossing(time, aggressor_node, vdd / 2, direction, name="aggressor coupling node")
    low, high = (measure.last_crossing(time, aggressor_node, share * vdd, direction, name="aggressor coupling node")
                 for share in ((0.1, 0.9) if rising else (0.9, 0.1)))
    inward = found["peak"] if rail == 0 else -found["peak"]
    return {"peak_v": inward, "peak_time_ps": (found["peak_time"] - start) * 1e12, "width_ps": found["width"] * 1e12,
            "end_share": abs(victim[-1] - level) / abs(found["peak"]), "aggressor_node_ps": (node - start) * 1e12,
            "aggressor_tau_ps": (high - low) / math.log(9) * 1e12}


def delay_figures(time, victim_in, victim_node, victim_end, vdd, rising):
    """Delay from the driver input's 50% point to the last 50% crossing at the receiver input, the count of
    those crossings, and the delay to the victim's coupling node."""
    direction = 1 if rising else -1
    target = vdd if rising else 0.0
    if abs(victim_end[-1] - target) > RETURN_SHARE * vdd:
        raise spice.SpiceError("victim receiver input does not reach within 10% of its rail by the end of the window")
    start = measure.first_crossing(time, victim_in, vdd / 2, name="victim driver input")
    crossings = measure.crossings(time, victim_end, vdd / 2)
    if not crossings:
        raise spice.SpiceError("victim receiver input never crosses 50%")
    node = measure.last_crossing(time, victim_node, vdd / 2, direction, name="victim coupling node")
    return {"delay_ps": (crossings[-1] - start) * 1e12, "crossings": len(crossings), "victim_node_ps": (node - start) * 1e12}


def _measure(folder, log, parameters):
    """Figures of every run of every point of a deck; a point that fails keeps its reason."""
    vdd = parameters["vdd"]
    found = []
    for index in parameters["points"]:
        record = {"point": index, "runs": {}}
        try:
            for run in parameters["runs"]:
                wave = spice.read_wrdata(Path(folder) / _data_name(index, run), list(PROBES))
                plan = run_plan(run)
                try:
                    if run.startswith("glitch"):
                        figures = glitch_figures(wave["time"], wave["victim_end"], wave["aggressor_in"], wave["aggressor_node"],
                                                 plan[0], vdd, plan[3] == 1)
                    else:
                        figures = delay_figures(wave["time"], wave["victim_in"], wave["victim_node"], wave["victim_end"], vdd, plan[1] == 1)
                except spice.SpiceError as error:
                    raise spice.SpiceError(f"{run}: {error}") from error
                record["runs"][run] = figures
        except spice.SpiceError as error:
            record = {"point": index, "failed": str(error)}
        found.append(record)
    return {"points": found}
