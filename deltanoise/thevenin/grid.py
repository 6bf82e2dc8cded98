"""Driver-model grid and check circuits."""

import math

import numpy

from .. import kit, measure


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
# the cell's output over the kit's three Liberty files, so that one grid serves every set, in six steps
# even in log, or more where that keeps neighbours within a factor of 3
SLEWS_PS = (20.0, 50.0, 100.0, 200.0, 400.0)
LIGHTEST_LOAD_FF = 1.0
LOAD_SHARE = 0.9
LOAD_COUNT = 6
LOAD_RATIO = 3.0
TAUS_PS = (5.0, 12.0, 30.0, 75.0, 180.0, 420.0, 1000.0)

# The coupled check victims: a coupling capacitance into 20 fF to ground, held by an ideal resistor. The
# tables are fitted with 20 fF of coupling and checked there against the fit's own bound, and checked again
# with the few fF of coupling that nets carry against the specification's 10% of the closed form.
COUPLE_FF = 20.0
LIGHT_COUPLE_FF = 1.0
VICTIM_FF = 20.0
CHECK_TAUS_PS = (5.0, 20.0, 80.0, 320.0, 1000.0)
PEAK_LIMIT_PCT = 5.0
LIGHT_COUPLES_FF = (5.0, 2.0)
LIGHT_LIMIT_PCT = 10.0

# The holding checks: an ideal ramp of 100 ps coupled by 20 fF and 50 fF into 5 fF on the cell's output and
# a 30 ps ramp through 10 fF into 5 fF. Two cases took no part in choosing the holding rule or the output
# capacitance, and are printed without a bound: a 300 ps ramp through 10 fF into 30 fF, and a 150 ps ramp
# through 20 fF into 5 fF. Each case is (coupling, victim, ramp), in fF and ps.
HOLD_CASES = ((20.0, 5.0, 100.0), (50.0, 5.0, 100.0), (10.0, 5.0, 30.0))
HELD_OUT_CASES = ((10.0, 30.0, 300.0), (20.0, 5.0, 150.0))
HOLD_WINDOW_NS = 3.0
SWEEP_STEP_V = 0.001
NONLINEAR_SHARES = (0.1, 0.2, 0.3)
SEARCH_LIMIT = 50
HOLD_SAMPLES = 401

# The output capacitance is the charge that the output draws beyond the holding curve's current while it is
# forced from the rail to half the supply in 30 ps, over that swing. A glitch of that size sees much less
# capacitance than the rail does, because the output stage leaves its linear region and cuts off the
# diffusion of its inner nodes (ebufn_2 holding high at tt: 5.3 fF at the rail, 2.6 fF at half the supply).
# The ramp is the fastest of the holding cases, so slow charge that a slower glitch also reaches is left
# out. The 10 mV step gives the conductance at the rail and the capacitance at the rail, which is printed.
SWING_SHARE = 0.5
SWING_RAMP_PS = 30.0
STEP_V = 0.01
STEP_START_S = 10e-12
STEP_RAMP_S = 1e-12
STEP_WINDOW_S = 2e-9
STEP_SETTLE_SHARE = 5e-3

# Transients. The options of every deck set chgtol low enough that the step control also follows the
# small charges of the check victims.
EDGE_START_S = 0.1e-9
PROBE_SLEW_PS = 100.0
PROBE_WINDOW_NS = 8.0
VICTIM_SETTLE_SHARE = 0.5
HOLD_START_S = 0.1e-9

# Largest step of each deck kind, the largest at which a run at a quarter of it moves no figure by more
# than 0.2% at tt, ss and ff (benchmarks/step_study.py). At 20 ps the probes' fall resistance of buf_8
# moved 0.48% at ss. The held copies meet the limit at 4 ps (0.076%) and take 2 ps.
PROBE_STEP_PS = 5.0
AGGRESSOR_STEP_PS = 20.0
# The aggressor decks behind the light couplings keep the largest step and tighten the truncation error's
# tolerance instead (trtol 0.5 for ngspice's 7), because their 5 ps victims carry a few mV. Against a run at
# 1 ps with the same option, every peak of the six cells' check points behind 2 fF at tt moved at most 0.049%
# (benchmarks/light_step_study.py), against up to 1.23% at 20 ps and 0.13% at 2 ps with the default.
LIGHT_TRTOL = 0.5
RAIL_STEP_PS = 0.1
HOLD_STEP_PS = 2.0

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

# Fitting: the closed form with the fitted source must meet the coupling-node time constant that it was fitted
# to this closely in peak, and the source keeps at least this share of the light coupling's time constant
FIT_TOLERANCE = 1e-3
MIN_SOURCE_SHARE = 0.05


# The fitted sources simulated as circuits
LINEAR_START_PS = 10.0
LINEAR_LIMIT_PS = 0.5
# Halve the step of the first rule, min(5 ps, sqrt(0.4 T) / 4) for a fastest time scale T in ps, because the
# crossing times of buf_8's fastest sources at ff moved 0.38% at a quarter of it
LINEAR_STEP_PS = 2.5
LINEAR_STEP_DIVISOR = 8.0


class TheveninError(Exception):
    pass


def axes():
    """The grid and the check circuits, as every set and part key holds them."""
    return {"slews_ps": list(SLEWS_PS), "taus_ps": list(TAUS_PS), "check_taus_ps": list(CHECK_TAUS_PS), "couple_ff": COUPLE_FF,
            "light_couple_ff": LIGHT_COUPLE_FF, "light_couples_ff": list(LIGHT_COUPLES_FF), "victim_ff": VICTIM_FF,
            "loads": [LIGHTEST_LOAD_FF, LOAD_SHARE, LOAD_COUNT, LOAD_RATIO],
            "hold_cases": [list(case) for case in HOLD_CASES + HELD_OUT_CASES]}


# Load axis and check points

def loads_ff(cell):
    """The load axis of a cell's tables: the same at every set."""
    if cell not in ARCS:
        raise TheveninError(f"no driver arc is defined for {cell}")
    output = ARCS[cell][1]
    least = min(kit.max_capacitance_pf(name, cell, output) for name in kit.CORNERS) * 1e3
    heaviest = LOAD_SHARE * least
    if heaviest <= LIGHTEST_LOAD_FF:
        raise TheveninError(f"{cell}: max_capacitance {least:g} fF leaves no load grid")
    count = max(LOAD_COUNT, math.ceil(math.log(heaviest / LIGHTEST_LOAD_FF) / math.log(LOAD_RATIO) - 1e-9) + 1)
    return [float(value) for value in numpy.geomspace(LIGHTEST_LOAD_FF, heaviest, count)]


def probe_load_ff(cell):
    """The load of the side-state probes: the fourth of six loads spaced evenly in log over the cell's load
    range, whatever the count of the table's loads."""
    loads = loads_ff(cell)
    return float(loads[0] * (loads[-1] / loads[0]) ** (3 / 5))


def centre_point(cell):
    """The geometric centre of the slew and load grid."""
    loads = loads_ff(cell)
    return math.sqrt(SLEWS_PS[0] * SLEWS_PS[-1]), math.sqrt(loads[0] * loads[-1])


def interior_points(cell):
    """The geometric midpoint of every slew interval at the centre load, and of every load interval at the
    centre slew, without the centre itself."""
    loads = loads_ff(cell)
    slew, load = centre_point(cell)
    found = [(math.sqrt(low * high), load) for low, high in zip(SLEWS_PS, SLEWS_PS[1:])]
    found += [(slew, math.sqrt(low * high)) for low, high in zip(loads, loads[1:])]

    # Drop a midpoint that lands on the centre, as the middle interval of the geometric load axis does, because
    # a point a rounding away from another would run twice under two keys
    kept = [(slew, load)]
    for point in found:
        if not any(all(math.isclose(one, other, rel_tol=1e-9) for one, other in zip(point, earlier)) for earlier in kept):
            kept.append(point)
    return kept[1:]


def check_points(cell):
    """The four corners of the slew and load grid, its geometric centre and its interior points, in that order."""
    loads = loads_ff(cell)
    corners = [(SLEWS_PS[0], loads[0]), (SLEWS_PS[0], loads[-1]), (SLEWS_PS[-1], loads[0]), (SLEWS_PS[-1], loads[-1])]
    return corners + [centre_point(cell)] + interior_points(cell)


def aggressor_options(couple_ff):
    """The option line of an aggressor deck whose victims are coupled by couple_ff."""
    return "" if couple_ff >= COUPLE_FF else f".option trtol={LIGHT_TRTOL:g}"


def hold_ohm(tau_ps, couple_ff=COUPLE_FF):
    """Holding resistance of the check victim with time constant tau behind a coupling in fF."""
    return tau_ps * 1e-12 / ((couple_ff + VICTIM_FF) * 1e-15)


# Deck pieces

def pins(cell, nodes):
    """The cell's ports in the kit's order, each mapped to its node; supplies to the rails."""
    rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    return " ".join(rails.get(name) or nodes[name] for name in kit.ports(cell))


def side_nodes(cell, state, prefix):
    """Port nodes and DC sources of one instance's side inputs."""
    nodes = {name: f"{prefix}_{name.lower()}" for name in state}
    sources = [f"V{prefix}_{name.lower()} {prefix}_{name.lower()} 0 {'{vdd}' if level else '0'}" for name, level in state.items()]
    return nodes, sources


def includes(paths):
    """One .include line for each distinct netlist."""
    return "\n".join(f".include {path}" for path in dict.fromkeys(str(path) for path in paths))


def edge_windows(time, source, slew, t2, vdd):
    """The two edge windows of a pulse whose falling ramp starts at t2, with the input's 50% time in each."""
    ramp = slew * 1e-12 / 0.6
    found = []
    for start, stop, rising in ((0.0, t2, True), (t2, time[-1] + 1, False)):
        inside = (time >= start) & (time <= stop)
        mid = measure.first_crossing(time[inside], source[inside], vdd / 2, 1 if rising else -1, name="input")
        found.append((inside, mid, ramp))
    return found
