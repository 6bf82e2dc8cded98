"""Driver models: functions without simulation."""

import json
import math

import numpy
import pytest

from deltanoise import kit, tables, thevenin
from deltanoise.fourpi import reduce
from deltanoise.spice import SpiceError

INV = "sky130_fd_sc_hd__inv_2"


# Driver sets

@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_kit_corner_gives_its_own_set(name):
    found = thevenin.driver_set(name)
    corner = kit.CORNERS[name]
    assert (found.name, found.process, found.vdd, found.temp) == (name, corner.process, corner.vdd, corner.temp)
    assert found.liberty == name
    assert kit.liberty_path(found.liberty).name == corner.liberty


def test_process_at_another_corner_has_no_liberty():
    assert thevenin.driver_set("tt", "ss") == thevenin.DriverSet("ss_1v80_25C", "ss", 1.8, 25.0, None)
    assert thevenin.driver_set("ss", "tt").name == "tt_1v60_n40C"


def test_process_of_its_own_corner_is_the_kit_set():
    assert thevenin.driver_set("ff", "ff") == thevenin.driver_set("ff")


def test_unknown_process_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        thevenin.driver_set("tt", "nokit")


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        thevenin.driver_set("nokit")


# Set files

SET_DATA = {"set": "tt", "process": "tt", "vdd": 1.8, "cells": {INV: {"loads_ff": [1.0, 2.0]}}}


def test_set_file_round_trip(tmp_path):
    path = thevenin.write_set(SET_DATA, tmp_path)
    found = thevenin.read_set(path)
    assert path == tmp_path / "tt.json"
    assert {key: value for key, value in found.items() if key != "hash"} == SET_DATA
    assert found["hash"] == thevenin.content_hash(found) == thevenin.content_hash(SET_DATA)


def test_changed_set_file_fails(tmp_path):
    path = thevenin.write_set(SET_DATA, tmp_path)
    data = json.loads(path.read_text())
    data["vdd"] = 1.6
    path.write_text(json.dumps(data))
    with pytest.raises(thevenin.TheveninError, match="hash"):
        thevenin.read_set(path)


@pytest.mark.parametrize("text", ["{\"set\": \"tt\",", "[1, 2]", json.dumps(SET_DATA)])
def test_garbled_set_file_fails(tmp_path, text):
    path = tmp_path / "tt.json"
    path.write_text(text)
    with pytest.raises(thevenin.TheveninError):
        thevenin.read_set(path)


def test_missing_set_file_fails(tmp_path):
    with pytest.raises(thevenin.TheveninError, match="missing"):
        thevenin.read_set(tmp_path / "tt.json")


# Interpolation of the aggressor tables

SLEWS = [20.0, 50.0, 100.0]
LOADS = [1.0, 4.0, 10.0]
TAUS = [5.0, 30.0, 180.0]


def planes(slew, load, tau):
    """The coupling-node time constants behind both couplings and the offset, multilinear in slew, load and
    log(tau), with cross terms, so every corner differs."""
    log = math.log(tau)
    return {"tx_ps": 200 + 0.5 * slew + 30 * load + 40 * log + 0.01 * slew * load + 0.2 * slew * log + 2 * load * log,
            "light_tx_ps": 150 + 0.3 * slew + 20 * load + 30 * log + 0.004 * slew * load + 0.05 * slew * log + 0.5 * load * log,
            "offset_ps": -5 + 0.4 * slew + 2 * load - 3 * log + 0.02 * slew * load - 0.07 * slew * log + 0.5 * load * log}


def table_data(keys=("tx_ps", "light_tx_ps", "offset_ps")):
    edge = {key: [[[planes(slew, load, tau)[key] for tau in TAUS] for load in LOADS] for slew in SLEWS] for key in keys}
    return {"set": "tt", "grid": {"slews_ps": SLEWS, "taus_ps": TAUS},
            "cells": {INV: {"loads_ff": LOADS, "edges": {"rise": edge}}}}


def expected_source(slew, load, tau):
    found = planes(slew, load, tau)
    rth, rise_time, _ = thevenin.sources.source_of_times(load, tau, (found["tx_ps"], found["light_tx_ps"]))
    return {"rth_ohm": rth, "tr_ps": rise_time, "offset_ps": found["offset_ps"]}


def test_source_by_hand_in_the_last_load_interval():
    # Halfway between 4 fF and 10 fF at a grid slew and time constant: the time constants are the means of their
    # nodes', and the source meets both at 7 fF
    at = {load: planes(50.0, load, 30.0) for load in (4.0, 10.0)}
    times = [(at[4.0][key] + at[10.0][key]) / 2 for key in ("tx_ps", "light_tx_ps")]
    found = thevenin.source(table_data(), INV, "rise", 50.0, 7.0, 30.0)
    nodes = [thevenin.sources.node_capacitance_f(7.0, 30.0, couple, tx) * 1e15 for couple, tx in zip(thevenin.sources.COUPLES_FF, times)]
    assert found["tr_ps"] + found["rth_ohm"] * nodes[0] * 1e-3 == pytest.approx(times[0], rel=1e-9)
    assert found["tr_ps"] + found["rth_ohm"] * nodes[1] * 1e-3 == pytest.approx(times[1], rel=1e-9)


def test_table_values_all_differ():
    for key in ("tx_ps", "light_tx_ps", "offset_ps"):
        values = [planes(slew, load, tau)[key] for slew in SLEWS for load in LOADS for tau in TAUS]
        assert len(set(values)) == len(values)


@pytest.mark.parametrize("point", [
    (35.0, 4.0, 30.0), (20.0, 2.5, 30.0), (50.0, 4.0, 12.0),
    (80.0, 4.0, 30.0), (50.0, 7.0, 30.0), (50.0, 4.0, 100.0),
    (80.0, 7.0, 100.0), (35.0, 2.5, 12.0)])
def test_source_between_grid_points(point):
    found = thevenin.source(table_data(), INV, "rise", *point)
    for key, value in expected_source(*point).items():
        assert found[key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("point", [(slew, load, tau) for slew in SLEWS for load in LOADS for tau in TAUS])
def test_source_on_grid_points(point):
    found = thevenin.source(table_data(), INV, "rise", *point)
    for key, value in expected_source(*point).items():
        assert found[key] == pytest.approx(value, rel=1e-9)


def test_source_whose_light_coupling_is_slower_fails():
    data = table_data()
    entry = data["cells"][INV]["edges"]["rise"]
    entry["light_tx_ps"] = [[[1000.0 for _ in row] for row in block] for block in entry["light_tx_ps"]]
    with pytest.raises(thevenin.TheveninError, match="positive Rth"):
        thevenin.source(data, INV, "rise", 50.0, 7.0, 30.0)


OUTSIDE = [
    ("input slew", (19.8, 4.0, 30.0), "19.8"), ("input slew", (101.0, 4.0, 30.0), "101"),
    ("load", (50.0, 0.99, 30.0), "0.99"), ("load", (50.0, 10.1, 30.0), "10.1"),
    ("victim time constant", (50.0, 4.0, 4.95), "4.95"), ("victim time constant", (50.0, 4.0, 181.8), "181.8")]


@pytest.mark.parametrize("axis, point, text", OUTSIDE)
def test_source_outside_the_grid_fails_with_cell_edge_and_value(axis, point, text):
    with pytest.raises(thevenin.TheveninError) as error:
        thevenin.source(table_data(), INV, "rise", *point)
    message = str(error.value)
    assert INV in message and "rise" in message and axis in message and text in message


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("side", [0, -1])
def test_source_just_past_each_edge_fails(axis, side):
    point = [50.0, 4.0, 30.0]
    edge = (SLEWS, LOADS, TAUS)[axis][side]
    point[axis] = edge * (1 - 1e-7 if side == 0 else 1 + 1e-7)
    with pytest.raises(thevenin.TheveninError, match="outside its grid"):
        thevenin.source(table_data(), INV, "rise", *point)

    # Rounding inside the tolerance of 1e-9 still reads the edge
    point[axis] = edge * (1 - 1e-10 if side == 0 else 1 + 1e-10)
    found = thevenin.source(table_data(), INV, "rise", *point)
    point[axis] = edge
    assert found["rth_ohm"] == pytest.approx(expected_source(*point)["rth_ohm"], rel=1e-9)


def test_source_message_tells_a_value_just_past_the_edge_from_the_edge():
    with pytest.raises(thevenin.TheveninError, match="10.00001"):
        thevenin.source(table_data(), INV, "rise", 50.0, 10.00001, 30.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_source_at_a_value_that_is_not_a_number_fails(value):
    with pytest.raises(thevenin.TheveninError):
        thevenin.source(table_data(), INV, "rise", 50.0, value, 30.0)


def test_source_of_unknown_cell_or_edge_fails():
    with pytest.raises(thevenin.TheveninError, match="sky130_fd_sc_hd__inv_1"):
        thevenin.source(table_data(), "sky130_fd_sc_hd__inv_1", "rise", 50.0, 4.0, 30.0)
    with pytest.raises(thevenin.TheveninError, match="fall"):
        thevenin.source(table_data(), INV, "fall", 50.0, 4.0, 30.0)


@pytest.mark.parametrize("key", ["tx_ps", "light_tx_ps", "offset_ps"])
def test_source_table_without_a_table_fails(key):
    with pytest.raises(thevenin.TheveninError, match=key):
        thevenin.source(table_data(tuple(name for name in ("tx_ps", "light_tx_ps", "offset_ps") if name != key)), INV, "rise", 50.0, 4.0, 30.0)


@pytest.mark.parametrize("key", ["tx_ps", "light_tx_ps", "offset_ps"])
def test_source_table_with_a_missing_row_fails(key):
    data = table_data()
    del data["cells"][INV]["edges"]["rise"][key][1][2]
    with pytest.raises(tables.TableError):
        thevenin.source(data, INV, "rise", 70.0, 7.0, 30.0)


# The one-pole victim and the closed form

def test_hold_resistance_by_hand():
    # 80 ps over 20 fF + 20 fF
    assert thevenin.hold_ohm(80.0) == pytest.approx(2000.0, rel=1e-12)


def test_one_pole_peak_matches_the_closed_form():
    rth, rise_time, load, tau = 2000.0, 30.0, 10.0, 80.0
    tx = reduce.coupling_time_constant(thevenin.check_template(rth, rise_time, load, tau)) * 1e12
    peak = 1.8 * thevenin.hold_ohm(tau) * thevenin.COUPLE_FF * 1e-15 * 1e12 * thevenin.one_pole_peak(tx, tau)
    assert peak == pytest.approx(thevenin.closed_form_peak(rth, rise_time, load, tau, 1.8), rel=1e-6)
    assert thevenin.one_pole_closed_form_peak(rth, rise_time, load, tau, 1.8) == pytest.approx(peak, rel=1e-12)


def test_one_pole_peak_by_hand():
    # (10/40)^(10/30) / 40, the same with tx and tau swapped
    assert thevenin.one_pole_peak(40.0, 10.0) == pytest.approx(0.25 ** (1 / 3) / 40, rel=1e-12)
    assert thevenin.one_pole_peak(10.0, 40.0) == pytest.approx(0.25 ** (1 / 3) / 40, rel=1e-12)
    assert thevenin.one_pole_peak(40.0, 10.0) == pytest.approx(0.0157490131, rel=1e-8)


def test_one_pole_peak_against_its_waveform():
    tx, tau = 37.0, 90.0
    time = numpy.linspace(0, 1000, 200001)
    wave = (numpy.exp(-time / tx) - numpy.exp(-time / tau)) / (tx - tau)
    assert thevenin.one_pole_peak(tx, tau) == pytest.approx(wave.max(), rel=1e-7)


def test_one_pole_peak_where_tx_equals_tau():
    assert thevenin.one_pole_peak(25.0, 25.0) == pytest.approx(math.exp(-1) / 25, rel=1e-12)
    assert thevenin.one_pole_peak(25.0 * (1 + 1e-6), 25.0) == pytest.approx(math.exp(-1) / 25, rel=1e-6)


# Source fits

def peaks_of(rth, rise_time, load, tau):
    return {couple: thevenin.closed_form_peak(rth, rise_time, load, tau, 1.8, couple)
            for couple in (thevenin.COUPLE_FF, thevenin.LIGHT_COUPLE_FF)}


@pytest.mark.parametrize("rth, rise_time, load, tau", [(2000.0, 30.0, 10.0, 80.0), (11400.0, 14.0, 1.5, 5.0), (450.0, 30.0, 900.0, 1000.0)])
def test_fit_source_recovers_its_source(rth, rise_time, load, tau):
    found = thevenin.fit_source(load, tau, peaks_of(rth, rise_time, load, tau), 1.8)
    assert found == pytest.approx((rth, rise_time), rel=1e-6)


def test_fit_source_by_hand():
    # At 1 fF of coupling a 100 ps victim holds: its equivalent capacitance is near the coupling, and tx is
    # tr + Rth (load + Ceq) at both couplings, so Rth is the slope of tx against the node capacitance
    rth, rise_time, load, tau = 5000.0, 20.0, 3.0, 100.0
    peaks = peaks_of(rth, rise_time, load, tau)
    times = [reduce.coupling_time_constant(thevenin.check_template(rth, rise_time, load, tau, couple)) * 1e12
             for couple in (thevenin.COUPLE_FF, thevenin.LIGHT_COUPLE_FF)]
    assert times[1] == pytest.approx(rise_time + rth * (load + 1.0) * 1e-3, rel=0.02)
    assert times[0] > rise_time + rth * (load + 10.0) * 1e-3
    nodes = [(tx - rise_time) / rth * 1e3 for tx in times]
    slope = (times[0] - times[1]) / (nodes[0] - nodes[1]) * 1e3
    assert thevenin.fit_source(load, tau, peaks, 1.8)[0] == pytest.approx(slope, rel=1e-6)


def test_fit_source_meets_both_peaks_and_moves_with_each():
    rth, rise_time, load, tau = 3000.0, 25.0, 5.0, 30.0
    peaks = peaks_of(rth, rise_time, load, tau)
    fitted = thevenin.fit_source(load, tau, peaks, 1.8)
    for couple, peak in peaks.items():
        assert thevenin.closed_form_peak(*fitted, load, tau, 1.8, couple) == pytest.approx(peak, rel=thevenin.FIT_TOLERANCE)

    # A lower peak behind the light coupling needs a slower node there: a larger tr and a smaller Rth
    lower = thevenin.fit_source(load, tau, peaks | {thevenin.LIGHT_COUPLE_FF: 0.9 * peaks[thevenin.LIGHT_COUPLE_FF]}, 1.8)
    assert lower[0] < fitted[0] and lower[1] > fitted[1]


def test_fit_source_whose_node_slows_as_the_coupling_falls_fails():
    # The light coupling's peak of a node slower than the heavy one's gives no positive Rth
    rth, rise_time, load, tau = 3000.0, 25.0, 5.0, 30.0
    peaks = peaks_of(rth, rise_time, load, tau)
    slow = thevenin.closed_form_peak(rth, rise_time + 200.0, load, tau, 1.8, thevenin.LIGHT_COUPLE_FF)
    with pytest.raises(thevenin.TheveninError, match="positive Rth"):
        thevenin.fit_source(load, tau, peaks | {thevenin.LIGHT_COUPLE_FF: slow}, 1.8)


def peak_of_tx(tx, tau, couple):
    return 1.8 * thevenin.hold_ohm(tau, couple) * couple * 1e-15 * 1e12 * thevenin.one_pole_peak(tx, tau)


@pytest.mark.parametrize("factor", [4.4, 5.0, 6.0])
def test_fit_source_without_room_for_tr_holds_it_and_splits_the_error(factor):
    # A node whose time constant grows faster than its capacitance leaves the intercept below zero: tr is held
    # at 5% of the light coupling's tx, and the heavy coupling misses its tx by half as much in log as the light
    # one, the other way, as the bounds of 5% and 10% stand
    load, tau, light_tx = 5.0, 30.0, 40.0
    couples = (thevenin.COUPLE_FF, thevenin.LIGHT_COUPLE_FF)
    light_node = thevenin.sources.node_capacitance_f(load, tau, couples[1], light_tx)
    heavy_tx = light_tx * factor
    heavy_node = thevenin.sources.node_capacitance_f(load, tau, couples[0], heavy_tx)
    assert heavy_tx / heavy_node > light_tx / light_node
    peaks = {couples[0]: peak_of_tx(heavy_tx, tau, couples[0]), couples[1]: peak_of_tx(light_tx, tau, couples[1])}
    rth, rise_time = thevenin.fit_source(load, tau, peaks, 1.8)
    assert rise_time == pytest.approx(thevenin.MIN_SOURCE_SHARE * light_tx, rel=1e-6)
    heavy = (rise_time + rth * heavy_node * 1e12) / heavy_tx
    light = (rise_time + rth * light_node * 1e12) / light_tx
    assert math.log(heavy) == pytest.approx(-0.5 * math.log(light), rel=1e-6)
    assert heavy < 1 < light


@pytest.mark.parametrize("couples", [(20.0,), (20.0, 2.0), (20.0, 1.0, 2.0), ()])
def test_fit_source_from_other_couplings_fails(couples):
    with pytest.raises(thevenin.TheveninError, match="fitted from peaks"):
        thevenin.fit_source(10.0, 80.0, {couple: 0.1 for couple in couples}, 1.8)


@pytest.mark.parametrize("peak", [0.9, 0.9 * (1 + 1e-7), 1.2, 0.0, -0.1, math.nan])
def test_fit_source_of_a_peak_the_victim_cannot_reach_fails(peak):
    # 20 fF into 20 fF shares half of 1.8 V
    peaks = peaks_of(2000.0, 30.0, 10.0, 80.0) | {thevenin.COUPLE_FF: peak}
    with pytest.raises(thevenin.TheveninError, match="cannot come from"):
        thevenin.fit_source(10.0, 80.0, peaks, 1.8)


# Averaged slope

RAMP_S = 200e-12


def ramp(falling=False):
    time = numpy.concatenate([numpy.linspace(0, RAMP_S, 41), numpy.linspace(RAMP_S, 1e-9, 81)[1:]])
    rising = 1.8 / RAMP_S * numpy.minimum(time, RAMP_S)
    return time, 1.8 - rising if falling else rising


@pytest.mark.parametrize("falling, sign", [(False, 1), (True, -1)])
def test_averaged_slope_of_a_ramp_by_hand(falling, sign):
    tau = 80e-12
    found = thevenin.averaged_slope_peak(*ramp(falling), tau)
    assert found == pytest.approx(sign * 1.8 / RAMP_S * (1 - math.exp(-RAMP_S / tau)), rel=1e-9)


def garbled_ramps():
    time, wave = ramp()
    repeated = time.copy()
    repeated[5] = repeated[4]
    unknown = time.copy()
    unknown[5] = math.nan
    return {"length": (time, wave[:-1], 80e-12), "nan time": (unknown, wave, 80e-12),
            "repeated time": (repeated, wave, 80e-12), "tau zero": (time, wave, 0.0),
            "tau nan": (time, wave, math.nan), "two samples": (time[:2], wave[:2], 80e-12)}


@pytest.mark.parametrize("case", list(garbled_ramps()))
def test_averaged_slope_of_a_garbled_waveform_fails(case):
    with pytest.raises(SpiceError):
        thevenin.averaged_slope_peak(*garbled_ramps()[case])


def test_averaged_slope_of_an_aggressor_with_nan_fails():
    time, wave = ramp()
    wave[20] = math.nan
    with pytest.raises(SpiceError):
        thevenin.averaged_slope_peak(time, wave, 80e-12)


# Victim glitches

GLITCH_TIME = numpy.linspace(0, 2e-9, 2001)


def bump(peak, tail=0.0):
    """A Gaussian glitch centred on a sample, then a late step to tail times its peak."""
    shape = peak * numpy.exp(-((GLITCH_TIME - 0.5e-9) / 0.1e-9) ** 2)
    return shape + tail * peak * 0.5 * (1 + numpy.tanh((GLITCH_TIME - 1.5e-9) / 0.05e-9))


@pytest.mark.parametrize("peak, rising", [(0.3, True), (-0.3, False)])
def test_victim_moving_with_its_edge_gives_its_peak(peak, rising):
    assert thevenin.victim_peak(GLITCH_TIME, bump(peak), rising, "victim") == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("peak, rising", [(0.3, False), (-0.3, True)])
def test_victim_moving_against_its_edge_only_fails(peak, rising):
    with pytest.raises(SpiceError, match="against"):
        thevenin.victim_peak(GLITCH_TIME, bump(peak), rising, "victim")


def kicked(peak, kick):
    """A glitch of peak after a kick the other way, 200 ps earlier."""
    return bump(peak) - kick * numpy.exp(-((GLITCH_TIME - 0.3e-9) / 0.05e-9) ** 2)


@pytest.mark.parametrize("kick", [0.1, 0.3001, 0.6])
@pytest.mark.parametrize("rising", [True, False])
def test_victim_kicked_against_its_edge_gives_the_peak_along_it(kick, rising):
    sense = 1.0 if rising else -1.0
    assert thevenin.victim_peak(GLITCH_TIME, sense * kicked(0.3, kick), rising, "victim") == pytest.approx(0.3, rel=1e-6)


def test_victim_settles_on_both_sides():
    late = bump(0.3) - 0.3 * 0.55 * 0.5 * (1 + numpy.tanh((GLITCH_TIME - 1.5e-9) / 0.05e-9))
    with pytest.raises(SpiceError, match="does not return"):
        thevenin.victim_peak(GLITCH_TIME, late, True, "victim")


@pytest.mark.parametrize("case", ["nan", "short"])
def test_garbled_victim_fails(case):
    wave = bump(0.3)
    if case == "nan":
        wave[700] = math.nan
    else:
        wave = wave[:2]
    with pytest.raises(SpiceError):
        thevenin.victim_peak(GLITCH_TIME if case == "nan" else GLITCH_TIME[:2], wave, True, "victim")


def test_victim_settle_share():
    assert thevenin.victim_peak(GLITCH_TIME, bump(0.3, 0.45), True, "victim") == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(SpiceError, match="does not return"):
        thevenin.victim_peak(GLITCH_TIME, bump(0.3, 0.55), True, "victim")


# Holding curves

STEP_V = 0.001
LEVELS = numpy.arange(1801) * STEP_V
HOLD_OHM = 1400.0


def curve(currents):
    return {"step_v": STEP_V, "current_a": [float(value) for value in currents]}


LINEAR = curve(LEVELS / HOLD_OHM)
SQUARE_GAIN = 1e-3
SQUARE = curve(SQUARE_GAIN * LEVELS ** 2)


@pytest.mark.parametrize("start, sign", [(0.0, 1), (2e-6, 1), (2e-6, -1)])
@pytest.mark.parametrize("level", [0.0, 0.0004, 0.3, 0.9005, 1.8])
def test_chord_of_a_linear_curve(start, sign, level):
    found = thevenin.chord_resistance(curve(start + sign * LEVELS / HOLD_OHM), level)
    assert found == pytest.approx(HOLD_OHM, rel=1e-9)


def test_chord_of_a_square_law_curve_by_hand():
    # 0.9 V over 1 mA/V^2 times 0.81 V^2
    assert thevenin.chord_resistance(SQUARE, 0.9) == pytest.approx(1111.111111, rel=1e-9)
    assert thevenin.chord_resistance(SQUARE, 0.45) == pytest.approx(0.45 / (SQUARE_GAIN * 0.45 ** 2), rel=1e-9)


@pytest.mark.parametrize("level", [1.8 * (1 + 1e-7), 2.0, -1e-9, math.nan])
def test_chord_outside_the_curve_fails(level):
    with pytest.raises(thevenin.TheveninError):
        thevenin.chord_resistance(LINEAR, level)


GARBLED_CURVES = {
    "none": None, "empty": {}, "no current": {"step_v": STEP_V},
    "short": {"step_v": STEP_V, "current_a": [0.0, 1e-6]},
    "text": {"step_v": STEP_V, "current_a": [0.0, "n/a", 2e-6, 3e-6]},
    "nan": {"step_v": STEP_V, "current_a": [0.0, 1e-6, math.nan, 3e-6]},
    "no first step": {"step_v": STEP_V, "current_a": [0.0, 0.0, 2e-6, 3e-6]},
    "zero step": {"step_v": 0.0, "current_a": [0.0, 1e-6, 2e-6]},
    "negative step": {"step_v": -STEP_V, "current_a": [0.0, 1e-6, 2e-6]},
    "step as text": {"step_v": "0.001", "current_a": [0.0, 1e-6, 2e-6]}}


@pytest.mark.parametrize("case", list(GARBLED_CURVES))
def test_garbled_curve_fails(case):
    with pytest.raises(thevenin.TheveninError):
        thevenin.curve_arrays(GARBLED_CURVES[case])


def test_curve_with_a_number_written_as_text_fails():
    with pytest.raises(thevenin.TheveninError):
        thevenin.curve_arrays({"step_v": STEP_V, "current_a": [0.0, 1e-6, "2e-6", 3e-6]})


# Charge resistance

def test_charge_resistance_of_a_linear_curve():
    times = numpy.linspace(0, 1e-10, 301)
    wave = 0.8 * numpy.sin(numpy.pi * times / 2e-10) ** 2 + 0.1 * numpy.sin(7e10 * times) ** 2
    assert thevenin.charge_resistance(LINEAR, times, wave) == pytest.approx(HOLD_OHM, rel=1e-9)


def test_charge_resistance_of_a_steady_ramp_by_hand():
    # p^2 / (2 k p^3 / 3)
    peak = 0.9
    times, wave = numpy.linspace(0, 1e-10, 2001), numpy.linspace(0, peak, 2001)
    expected = peak ** 2 / (2 * SQUARE_GAIN * peak ** 3 / 3)
    assert thevenin.charge_resistance(SQUARE, times, wave) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(1666.667, rel=1e-6)


def test_charge_resistance_at_a_steady_peak_is_the_chord():
    times, wave = numpy.linspace(0, 1e-10, 101), numpy.full(101, 0.9)
    assert thevenin.charge_resistance(SQUARE, times, wave) == pytest.approx(thevenin.chord_resistance(SQUARE, 0.9), rel=1e-12)


def garbled_trajectories():
    times, wave = numpy.linspace(0, 1e-10, 11), numpy.linspace(0, 0.9, 11)
    unknown = wave.copy()
    unknown[4] = math.nan
    return {"past the curve": (times, wave * 2.02), "negative": (times, wave - 0.01), "length": (times, wave[:-1]),
            "nan value": (times, unknown), "two samples": (times[:2], wave[:2])}


@pytest.mark.parametrize("case", list(garbled_trajectories()))
def test_charge_resistance_of_a_garbled_trajectory_fails(case):
    with pytest.raises(thevenin.TheveninError):
        thevenin.charge_resistance(SQUARE, *garbled_trajectories()[case])


def test_rise_that_starts_in_round_off_below_the_rail():
    # A short victim of aggressor_receiver_end drew a state-space rise whose first samples read about
    # -1e-17 V, and the holding search refused it as no usable trajectory
    times, wave = numpy.linspace(0, 1e-10, 401), numpy.linspace(-0.02, 0.9, 401).clip(0.0) ** 2
    noisy = wave.copy()
    noisy[1:5] = -1.8e-17
    clean = thevenin.charge_resistance(SQUARE, times, wave)
    found = thevenin.charge_resistance(SQUARE, times, noisy)
    print(f"charge resistance {clean:.6f} ohm from a clean rise, {found:.6f} ohm from one with round-off below the rail")
    assert found == pytest.approx(clean, rel=1e-12)
    with pytest.raises(thevenin.TheveninError, match="beyond its rail"):
        thevenin.charge_resistance(SQUARE, times, wave - 1.01 * STEP_V)


@pytest.mark.parametrize("change", ["nan", "backward"])
def test_charge_resistance_of_garbled_times_fails(change):
    times, wave = numpy.linspace(0, 1e-10, 11), numpy.linspace(0, 0.9, 11)
    if change == "nan":
        times[3] = math.nan
    else:
        times[[3, 4]] = times[[4, 3]]
    with pytest.raises(thevenin.TheveninError):
        thevenin.charge_resistance(SQUARE, times, wave)


def test_ramp_trajectory_by_hand():
    # R Cc swing / T = 1.8 V, R (Cc + Cv) = 110 ps
    times, wave = thevenin.ramp_trajectory(2000.0, 50e-15, 5e-15, 1.8, 100e-12)
    assert len(times) == thevenin.HOLD_SAMPLES and times[-1] == pytest.approx(100e-12) and wave[0] == 0
    assert wave[-1] == pytest.approx(1.8 * (1 - math.exp(-100 / 110)), rel=1e-12)
    assert wave[-1] == pytest.approx(1.07479, rel=1e-5)


# Holding search on the 50 fF case of a21oi_1

LIMIT_V = 1.8 * 50 / 55
SATURATING = curve(LEVELS / HOLD_OHM / (1 + LEVELS / 1.0))


def hold_trajectory(resistance):
    return thevenin.ramp_trajectory(resistance, 50e-15, 5e-15, 1.8, 100e-12)


def test_holding_peak_of_a_linear_curve():
    found = thevenin.holding_peak(hold_trajectory, LINEAR, LIMIT_V)
    assert found["resistance"] == pytest.approx(HOLD_OHM, rel=1e-6)
    assert found["peak"] == pytest.approx(hold_trajectory(HOLD_OHM)[1][-1], rel=1e-6)


def test_holding_peak_of_a_saturating_holder():
    found = thevenin.holding_peak(hold_trajectory, SATURATING, LIMIT_V)
    at_rd = hold_trajectory(HOLD_OHM)[1][-1]
    at_limit = hold_trajectory(thevenin.chord_resistance(SATURATING, LIMIT_V))[1][-1]
    assert found["peak"] > 0.9
    assert at_rd < found["peak"] < at_limit
    assert thevenin.charge_resistance(SATURATING, *hold_trajectory(found["resistance"])) == pytest.approx(found["resistance"], rel=1e-6)
    assert found["peak"] == hold_trajectory(found["resistance"])[1][-1]
    assert found["evaluations"] <= thevenin.SEARCH_LIMIT


def test_holding_search_stops_on_its_count():
    needed = thevenin.holding_peak(hold_trajectory, SATURATING, LIMIT_V)["evaluations"]
    assert thevenin.holding_peak(hold_trajectory, SATURATING, LIMIT_V, count=needed)["evaluations"] == needed
    with pytest.raises(thevenin.TheveninError, match=f"count of {needed - 1} "):
        thevenin.holding_peak(hold_trajectory, SATURATING, LIMIT_V, count=needed - 1)
    with pytest.raises(thevenin.TheveninError, match="count of 2 "):
        thevenin.holding_peak(hold_trajectory, SATURATING, LIMIT_V, count=2)


def test_holding_curve_whose_resistance_falls_fails():
    falling = curve(LEVELS / HOLD_OHM * (1 + LEVELS / 1.0))
    with pytest.raises(thevenin.TheveninError, match="resistance falls"):
        thevenin.holding_peak(hold_trajectory, falling, LIMIT_V)


# Delay slope and the linear model

def test_delay_slope_resistance_by_hand():
    # 0.7 ps per fF over ln 2
    assert thevenin.delay_slope_resistance([0.0, 10.0], [5.0, 12.0]) == pytest.approx(700 / math.log(2), rel=1e-9)

    # Least squares through three points: 0.6 ps per fF
    assert thevenin.delay_slope_resistance([0.0, 10.0, 20.0], [5.0, 12.0, 17.0]) == pytest.approx(600 / math.log(2), rel=1e-9)


@pytest.mark.parametrize("loads, delays", [([10.0], [5.0]), ([10.0, 10.0], [5.0, 6.0]), ([], [])])
def test_delay_slope_with_one_load_fails(loads, delays):
    with pytest.raises(thevenin.TheveninError, match="two loads"):
        thevenin.delay_slope_resistance(loads, delays)


def test_model_step_times_are_rc_logarithms():
    # 1 kOhm into 15 fF and 5 fF of parasitic is 20 ps
    found = thevenin.model_times(1000.0, 1e-4, 3.0, 5.0, 15.0)
    expected = [3.0 + 20 * math.log(1 / 0.8), 3.0 + 20 * math.log(2), 3.0 + 20 * math.log(5)]
    assert found == pytest.approx(expected, abs=1e-3)


# Agreement windows

WINDOWS = [thevenin.SLOPE_WINDOW, thevenin.RD_WINDOW, thevenin.AVERAGED_SLOPE_WINDOW]


@pytest.mark.parametrize("window", WINDOWS)
def test_window_edges(window):
    low, high = window
    assert thevenin.within(low, window) and thevenin.within(high, window)
    assert not thevenin.within(numpy.nextafter(low, 0), window)
    assert not thevenin.within(numpy.nextafter(high, 2), window)
    assert not thevenin.within(math.nan, window)


@pytest.mark.parametrize("window", WINDOWS)
def test_window_rejects_twice_and_half_of_what_it_accepts(window):
    for ratio in numpy.geomspace(*window, 101):
        assert thevenin.agreement(ratio * 3.0, 3.0, window)["pass"]
        assert not thevenin.agreement(2 * ratio * 3.0, 3.0, window)["pass"]
        assert not thevenin.agreement(0.5 * ratio * 3.0, 3.0, window)["pass"]


def test_agreement_ratio_is_fitted_over_second():
    assert thevenin.agreement(1.3, 1.0, thevenin.SLOPE_WINDOW) == {"ratio": pytest.approx(1.3), "pass": True}
    assert thevenin.agreement(1.0, 1.3, thevenin.SLOPE_WINDOW) == {"ratio": pytest.approx(1 / 1.3), "pass": True}
    assert thevenin.agreement(1.5, 1.0, thevenin.SLOPE_WINDOW)["pass"] is False


@pytest.mark.parametrize("fitted, second", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0)])
def test_garbled_agreement_fails(fitted, second):
    with pytest.raises(thevenin.TheveninError):
        thevenin.agreement(fitted, second, thevenin.RD_WINDOW)


@pytest.mark.parametrize("ratios", [[0.9, 1.1], [1.1, 0.9]])
def test_least_and_greatest_ratio_in_either_order(ratios):
    assert thevenin.worst_ratio(ratios, min) == 0.9
    assert thevenin.worst_ratio(ratios, max) == 1.1


@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_largest_magnitude_keeps_its_sign(values, expected):
    assert thevenin.worst_magnitude(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_nothing_to_pick_fails(values):
    with pytest.raises(thevenin.TheveninError):
        thevenin.worst_ratio(values, min)
    with pytest.raises(thevenin.TheveninError):
        thevenin.worst_magnitude(values)


# Failed checks

def checks_data(linear_error_ps=0.50001):
    low, high = thevenin.AVERAGED_SLOPE_WINDOW
    return {"linear_model_error_ps": linear_error_ps, "linear_limit_ps": 0.5, "checks": {
        "aggressor_x_rise": {"worst": {"error_pct": 4.99}},
        "aggressor_x_fall": {"worst": {"error_pct": -5.01}},
        "light_x_rise": {"worst": {"error_pct": 9.99}, "limit_pct": 10.0},
        "light_x_fall": {"worst": {"error_pct": -10.01}, "limit_pct": 10.0},
        "holding_x_low": {"worst": {"error_pct": -5.0}},
        "averaged_slope_x_rise": {"least": low + 1e-4, "greatest": high - 1e-4},
        "averaged_slope_x_fall": {"least": low - 1e-4, "greatest": 1.0},
        "averaged_slope_y_rise": {"least": 1.0, "greatest": high + 1e-4},
        "slope_x_rise": {"status": "not run"},
        "slope_x_fall": {"status": "run", "ratio": 2.0, "pass": False},
        "rd_x_low": {"ratio": 1.0, "pass": True}}}


def test_failed_checks():
    assert thevenin.failed_checks(checks_data()) == ["aggressor_x_fall", "light_x_fall", "averaged_slope_x_fall", "averaged_slope_y_rise",
                                                     "slope_x_fall", "linear_model"]


def test_linear_model_at_its_limit_passes():
    assert "linear_model" not in thevenin.failed_checks(checks_data(0.5))


def test_peak_error_of_nan_fails():
    data = checks_data(0.1)
    data["checks"] = {"aggressor_x_rise": {"worst": {"error_pct": math.nan}}}
    assert thevenin.failed_checks(data) == ["aggressor_x_rise"]


# Kit table slope

def inv_table(edge):
    pin, output = thevenin.ARCS[INV]
    timing = [group for group in kit.liberty_cell("tt", INV).one("pin", output).find("timing")
              if group.attributes.get("related_pin") == pin]
    assert len(timing) == 1
    return kit.table(timing[0].one(f"cell_{edge}"))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_table_slope_on_index_points_by_hand(edge):
    # Slew and loads on the table's own index, in ns and pF
    slews, loads, rows = inv_table(edge)
    chord = (rows[3][4] - rows[3][3]) / (loads[4] - loads[3])
    found = thevenin.table_slope("tt", INV, edge, slews[3] * 1e3, loads[3] * 1e3, loads[4] * 1e3)
    assert found == pytest.approx(chord, rel=1e-9)


def test_table_slope_at_100_ps_by_hand():
    slews, loads, rows = inv_table("rise")
    assert slews[2] < 0.1 < slews[3]
    share = (0.1 - slews[2]) / (slews[3] - slews[2])
    chords = [(rows[index][4] - rows[index][3]) / (loads[4] - loads[3]) for index in (2, 3)]
    found = thevenin.table_slope("tt", INV, "rise", 100.0, loads[3] * 1e3, loads[4] * 1e3)
    assert found == pytest.approx((1 - share) * chords[0] + share * chords[1], rel=1e-9)

    # The fall table is far enough away that a swapped edge shows
    fall = thevenin.table_slope("tt", INV, "fall", 100.0, loads[3] * 1e3, loads[4] * 1e3)
    assert abs(fall / found - 1) > 0.2


# Load grid and check points

def fake_capacitance(values):
    def found(corner_name, cell, pin):
        assert (cell, pin) == (INV, "Y")
        return values[corner_name]
    return found


@pytest.mark.parametrize("values", [{"tt": 0.3, "ss": 0.2, "ff": 0.25}, {"tt": 0.25, "ss": 0.3, "ff": 0.2}])
def test_load_grid_ends_below_the_least_max_capacitance(monkeypatch, values):
    # Put the least max_capacitance at another corner in each case, and spare the parse of three Liberty files
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance(values))
    loads = thevenin.loads_ff(INV)
    assert len(loads) == thevenin.LOAD_COUNT
    assert loads[0] == pytest.approx(1.0, rel=1e-12)
    assert loads[-1] == pytest.approx(0.9 * 200.0, rel=1e-12)
    assert all(second > first for first, second in zip(loads, loads[1:]))


def test_load_grid_without_room_fails(monkeypatch):
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.3, "ss": 1.1e-3, "ff": 0.2}))
    with pytest.raises(thevenin.TheveninError, match="max_capacitance"):
        thevenin.loads_ff(INV)


def test_load_grid_of_a_cell_without_arc_fails():
    with pytest.raises(thevenin.TheveninError, match="sky130_fd_sc_hd__inv_1"):
        thevenin.loads_ff("sky130_fd_sc_hd__inv_1")


def test_check_points_are_corners_centre_and_interior(monkeypatch):
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.3, "ss": 0.2, "ff": 0.25}))
    loads = thevenin.loads_ff(INV)
    slews = thevenin.SLEWS_PS
    points = thevenin.check_points(INV)
    assert points[:4] == [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    slew, load = points[4]
    assert (slew, load) == thevenin.centre_point(INV)
    assert slew == pytest.approx(math.sqrt(20.0 * 400.0)) and load == pytest.approx(math.sqrt(180.0))
    assert slew not in slews and load not in loads
    assert points[5:] == thevenin.interior_points(INV)
    assert len(set(points)) == len(points)


def test_interior_points_by_hand(monkeypatch):
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.3, "ss": 0.2, "ff": 0.25}))
    loads = thevenin.loads_ff(INV)
    slew, load = thevenin.centre_point(INV)
    points = thevenin.interior_points(INV)
    print(f"interior points of a grid to {loads[-1]:g} fF: " + ", ".join(f"{one:.1f} ps {other:.3g} fF" for one, other in points))

    # Four slew midpoints at the centre load
    expected = [(math.sqrt(20.0 * 50.0), load), (math.sqrt(50.0 * 100.0), load), (math.sqrt(100.0 * 200.0), load),
                (math.sqrt(200.0 * 400.0), load)]
    assert points[:4] == [pytest.approx(point, rel=1e-12) for point in expected]

    # Five load intervals at the centre slew, less the middle one, whose midpoint is the centre
    middles = [math.sqrt(low * high) for low, high in zip(loads, loads[1:])]
    assert middles[2] == pytest.approx(load, rel=1e-12)
    assert points[4:] == [pytest.approx((slew, value), rel=1e-12) for value in middles[:2] + middles[3:]]
    for one, other in points:
        assert one not in thevenin.SLEWS_PS and other not in loads
        assert thevenin.SLEWS_PS[0] < one < thevenin.SLEWS_PS[-1] and loads[0] < other < loads[-1]


def test_two_point_grid_has_no_interior_point(monkeypatch):
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.3, "ss": 0.2, "ff": 0.25}))
    monkeypatch.setattr(thevenin.grid, "SLEWS_PS", (20.0, 400.0))
    monkeypatch.setattr(thevenin.grid, "LOAD_COUNT", 2)
    monkeypatch.setattr(thevenin.grid, "LOAD_RATIO", 1000.0)
    assert thevenin.interior_points(INV) == []
    assert len(thevenin.check_points(INV)) == 5


def grid_data(monkeypatch):
    """A source table of inv_2 on the bench's own grid whose every node differs, and the cell's checks on it
    where each check victim's peak is the closed form's own."""
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.3, "ss": 0.2, "ff": 0.25}))
    loads = thevenin.loads_ff(INV)
    slews, taus = thevenin.SLEWS_PS, thevenin.grid.TAUS_PS

    def node(slew, load, tau):
        log = math.log(tau)
        return {"tx_ps": 60 + 0.3 * slew + 3 * load + 4 * log, "light_tx_ps": 15 + 0.1 * slew + 1.5 * load + log,
                "offset_ps": 5 + 0.2 * slew + 0.4 * load}

    edge = {key: [[[node(slew, load, tau)[key] for tau in taus] for load in loads] for slew in slews]
            for key in ("tx_ps", "light_tx_ps", "offset_ps")}
    edge["slope_ohm"] = [2000.0 + slew for slew in slews]
    data = {"set": "tt", "vdd": 1.8, "liberty": None, "grid": {"slews_ps": list(slews), "taus_ps": list(taus)},
            "cells": {INV: {"loads_ff": loads, "edges": {"rise": edge, "fall": edge}}}}
    runs = {}
    for name in ("rise", "fall"):
        runs[name] = {"check": {}, "light": {couple: {} for couple in thevenin.grid.LIGHT_COUPLES_FF}}
        for couple in (thevenin.COUPLE_FF, *thevenin.grid.LIGHT_COUPLES_FF):
            for slew, load in thevenin.check_points(INV):
                peaks = []
                for tau in thevenin.grid.CHECK_TAUS_PS:
                    model = thevenin.source(data, INV, name, slew, load, tau)
                    peaks.append(thevenin.closed_form_peak(model["rth_ohm"], model["tr_ps"], load, tau, 1.8, couple))
                record = {"peaks_v": peaks, "averaged_slope_ratio": [1.0] * len(peaks), "times_ps": [10.0, 20.0, 30.0]}
                if couple == thevenin.COUPLE_FF:
                    runs[name]["check"][(slew, load)] = record
                else:
                    runs[name]["light"][couple][(slew, load)] = record
    return data, runs


@pytest.mark.parametrize("index, interior", [(6, True), (9, True), (2, False)])
def test_aggressor_check_judges_interior_points(monkeypatch, index, interior):
    # Put a cell peak 6% below the closed form at one check point of the rising edge
    data, runs = grid_data(monkeypatch)
    point = thevenin.check_points(INV)[index]
    runs["rise"]["check"][point]["peaks_v"][1] /= 1.06
    found = thevenin.edges.edge_checks(data, INV, runs)
    rise, fall = found["aggressor_inv_2_rise"], found["aggressor_inv_2_fall"]
    print(f"miss at {point[0]:.1f} ps {point[1]:.3g} fF: worst {rise['worst']['error_pct']:+.2f}%, interior {rise['interior']['error_pct']:+.3f}%")
    assert len(rise["points"]) == len(thevenin.check_points(INV)) * len(thevenin.grid.CHECK_TAUS_PS)
    assert rise["worst"]["error_pct"] == pytest.approx(6.0, rel=1e-9)
    assert (rise["worst"]["slew_ps"], rise["worst"]["load_ff"], rise["worst"]["tau_ps"]) == (*point, thevenin.grid.CHECK_TAUS_PS[1])
    assert (rise["interior"]["error_pct"] == rise["worst"]["error_pct"]) == interior
    assert abs(fall["worst"]["error_pct"]) < 1e-9 and abs(fall["interior"]["error_pct"]) < 1e-9
    assert (rise["interior"]["slew_ps"], rise["interior"]["load_ff"]) in thevenin.interior_points(INV)
    assert "aggressor_inv_2_rise" in thevenin.failed_checks({"checks": found})
    assert "aggressor_inv_2_fall" not in thevenin.failed_checks({"checks": found})
    assert not {"light_inv_2_rise", "light_inv_2_fall"} & set(thevenin.failed_checks({"checks": found}))


@pytest.mark.parametrize("share, fails", [(1.1001, True), (1.0999, False), (0.8999, True), (0.9001, False)])
def test_light_coupling_check_against_its_own_bound(monkeypatch, share, fails):
    # Move one cell peak at 2 fF just past or just inside the bound of 10%, on either side
    data, runs = grid_data(monkeypatch)
    point = thevenin.check_points(INV)[6]
    runs["fall"]["light"][2.0][point]["peaks_v"][2] /= share
    found = thevenin.edges.edge_checks(data, INV, runs)
    light = found["light_inv_2_fall"]
    assert light["limit_pct"] == 10.0
    assert len(light["points"]) == 2 * len(thevenin.check_points(INV)) * len(thevenin.grid.CHECK_TAUS_PS)
    assert light["worst"]["error_pct"] == pytest.approx(100 * (share - 1), rel=1e-6)
    assert (light["worst"]["couple_ff"], light["worst"]["tau_ps"]) == (2.0, thevenin.grid.CHECK_TAUS_PS[2])
    assert ("light_inv_2_fall" in thevenin.failed_checks({"checks": found})) == fails
    assert abs(found["light_inv_2_rise"]["worst"]["error_pct"]) < 1e-9


def test_light_coupling_check_without_its_runs_fails(monkeypatch):
    data, runs = grid_data(monkeypatch)
    del runs["rise"]["light"][5.0]
    with pytest.raises(KeyError):
        thevenin.edges.edge_checks(data, INV, runs)


# Linear model decks

def test_linear_groups_by_decade():
    # Time scales of 3 ns, 20 ps and 50 ps
    models = [(1000.0, 1000.0, 2000.0), (1000.0, 0.0, 20.0), (1000.0, 10.0, 40.0)]
    assert thevenin.linear_groups(models) == [[1, 2], [0]]


def test_linear_groups_split_at_a_decade():
    models = [(1000.0, 0.0, 100.1), (1000.0, 0.0, 99.9)]
    assert thevenin.linear_groups(models) == [[1], [0]]


# Worst point of a check

@pytest.mark.parametrize("errors", [[1.0, -4.2, 3.9], [3.9, -4.2, 1.0], [-4.2, 3.9, 1.0]])
def test_worst_point_is_the_largest_magnitude_in_any_order(errors):
    points = [{"error_pct": value, "tau_ps": index} for index, value in enumerate(errors)]
    assert thevenin.worst_point(points)["error_pct"] == -4.2


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")]])
def test_worst_point_of_nothing_or_a_garbled_error_fails(errors):
    with pytest.raises(thevenin.TheveninError):
        thevenin.worst_point([{"error_pct": value} for value in errors])


# Output capacitance from a small step

STEP_TIME = numpy.linspace(0.0, 2e-9, 40001)


def step_waveform(capacitance, conductance, tail=0.0):
    """Forced node and source current of a capacitance and conductance to the rail, stepped 10 mV away from it;
    tail adds a slow current that has not settled by the end."""
    forced = numpy.interp(STEP_TIME, [0.0, 10e-12, 11e-12, 1.0], [0.0, 0.0, 0.01, 0.01])
    current = -capacitance * numpy.gradient(forced, STEP_TIME) - conductance * forced
    current += tail * (1 - numpy.exp(-STEP_TIME / 1e-9))
    return STEP_TIME, forced, current


def test_step_gives_capacitance_and_conductance_by_hand():
    capacitance, conductance = thevenin.holding.step_capacitance(*step_waveform(5e-15, 1 / 6000.0))
    print(f"step: {capacitance * 1e15:.4f} fF, {1 / conductance:.1f} ohm against 5 fF and 6000 ohm")
    assert capacitance == pytest.approx(5e-15, rel=2e-3) and conductance == pytest.approx(1 / 6000.0, rel=1e-6)


def test_step_toward_the_rail_of_a_high_holder():
    time, forced, current = step_waveform(3e-15, 1 / 2000.0)
    capacitance, conductance = thevenin.holding.step_capacitance(time, 1.8 - forced, -current)
    assert capacitance == pytest.approx(3e-15, rel=2e-3) and conductance == pytest.approx(1 / 2000.0, rel=1e-6)


def test_step_that_has_not_settled_fails():
    with pytest.raises(SpiceError, match="settled"):
        thevenin.holding.step_capacitance(*step_waveform(5e-15, 1 / 6000.0, tail=1e-7))


@pytest.mark.parametrize("change", ["no step", "not a number", "short", "negative"])
def test_garbled_step_fails(change):
    time, forced, current = step_waveform(5e-15, 1 / 6000.0)
    if change == "no step":
        forced = numpy.zeros_like(forced)
    elif change == "not a number":
        current = current.copy()
        current[100] = numpy.nan
    elif change == "short":
        time, forced, current = time[:5], forced[:5], current[:5]
    else:
        current = -current
    with pytest.raises(SpiceError):
        thevenin.holding.step_capacitance(time, forced, current)


def window_disagreement(amplitude):
    """|C over four fifths of the window / C over the whole window - 1| of a step with a slow tail, by hand."""
    time, forced, current = step_waveform(5e-15, 1 / 6000.0, tail=amplitude)
    start = 10e-12

    def capacitance(end):
        inside = time <= end
        tail = inside & (time >= end - 0.2 * (end - start))
        conductance = -(current[tail].mean() - current[0]) / 0.01
        charge = numpy.trapezoid(current[inside] - current[0], time[inside]) + conductance * numpy.trapezoid(forced[inside], time[inside])
        return -charge / 0.01

    return abs(capacitance(start + 0.8 * (time[-1] - start)) / capacitance(time[-1]) - 1)


@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_step_settle_limit_just_inside_and_just_past(share, fails):
    # The disagreement grows in proportion to the tail, so scale a small tail to the limit
    amplitude = 1e-10 * share * thevenin.grid.STEP_SETTLE_SHARE / window_disagreement(1e-10)
    print(f"tail {amplitude:.3e} A gives {window_disagreement(amplitude):.4%} against {thevenin.grid.STEP_SETTLE_SHARE:.2%}")
    waveform = step_waveform(5e-15, 1 / 6000.0, tail=amplitude)
    if fails:
        with pytest.raises(SpiceError, match="settled"):
            thevenin.holding.step_capacitance(*waveform)
    else:
        thevenin.holding.step_capacitance(*waveform)


# Output capacitance over a swing to half the supply

SWING_TIME = numpy.linspace(0.0, 45e-12, 4501)
SWING_VDD = 1.8


def swing_waveform(capacitance, conductance, bend=0.0, share=0.5):
    """Forced node, source current and holding curve of a capacitance to ground and a holder whose current
    is conductance times v plus bend times v squared, swung from 0 V to share of 1.8 V in 30 ps."""
    end = 10e-12 + thevenin.grid.SWING_RAMP_PS * 1e-12
    forced = numpy.interp(SWING_TIME, [0.0, 10e-12, end, 1.0], [0.0, 0.0, share * SWING_VDD, share * SWING_VDD])
    current = -capacitance * numpy.gradient(forced, SWING_TIME) - conductance * forced - bend * forced ** 2
    sweep_v = numpy.arange(0.0, SWING_VDD + 5e-4, 1e-3)
    return SWING_TIME, forced, current, sweep_v, -conductance * sweep_v - bend * sweep_v ** 2


def test_swing_gives_capacitance_by_hand():
    found = thevenin.holding.swing_capacitance(*swing_waveform(4e-15, 1 / 3000.0, bend=2e-4), SWING_VDD)
    print(f"swing: {found * 1e15:.4f} fF against 4 fF")
    assert found == pytest.approx(4e-15, rel=2e-3)


def test_swing_toward_ground_of_a_high_holder():
    time, forced, current, sweep_v, sweep_current = swing_waveform(2.5e-15, 1 / 1500.0, bend=1e-4)
    found = thevenin.holding.swing_capacitance(time, SWING_VDD - forced, -current, SWING_VDD - sweep_v, -sweep_current, SWING_VDD)
    assert found == pytest.approx(2.5e-15, rel=2e-3)


def test_swing_counts_no_current_after_its_ramp():
    time, forced, current, sweep_v, sweep_current = swing_waveform(4e-15, 1 / 3000.0)
    late = time > 10e-12 + thevenin.grid.SWING_RAMP_PS * 1e-12 + 1e-13
    current = current.copy()
    current[late] -= 1e-3
    assert thevenin.holding.swing_capacitance(time, forced, current, sweep_v, sweep_current, SWING_VDD) == pytest.approx(4e-15, rel=2e-3)


@pytest.mark.parametrize("share, fails", [(0.4975, False), (0.4945, True)], ids=["inside", "past"])
def test_swing_short_of_half_the_supply_fails(share, fails):
    waveform = swing_waveform(4e-15, 1 / 3000.0, share=share)
    if fails:
        with pytest.raises(SpiceError, match="swung"):
            thevenin.holding.swing_capacitance(*waveform, SWING_VDD)
    else:
        thevenin.holding.swing_capacitance(*waveform, SWING_VDD)


@pytest.mark.parametrize("change", ["not a number", "short", "negative", "off the rail", "no curve"])
def test_garbled_swing_fails(change):
    time, forced, current, sweep_v, sweep_current = swing_waveform(4e-15, 1 / 3000.0)
    if change == "not a number":
        current = current.copy()
        current[100] = numpy.nan
    elif change == "short":
        time, forced, current = time[:5], forced[:5], current[:5]
    elif change == "negative":
        current = 2 * numpy.interp(forced, sweep_v, sweep_current) - current
    elif change == "off the rail":
        forced = forced + 0.1
    else:
        sweep_v, sweep_current = sweep_v[:2], sweep_current[:2]
    with pytest.raises(SpiceError):
        thevenin.holding.swing_capacitance(time, forced, current, sweep_v, sweep_current, SWING_VDD)


@pytest.mark.parametrize("couple, option", [(20.0, ""), (19.99, ".option trtol=0.5"), (5.0, ".option trtol=0.5"), (1.0, ".option trtol=0.5")])
def test_aggressor_options_by_coupling(couple, option):
    assert thevenin.grid.aggressor_options(couple) == option
    deck = thevenin.aggressor.aggressor_deck(INV, "* header", "cell.spice", {}, [(100.0, 10.0, 2.0, (5.0, 20.0))], couple)
    assert deck.split("\n")[2] == option and " 0 20p\n" in deck


def test_load_grid_keeps_neighbours_within_its_ratio(monkeypatch):
    # 4.5 pF over 1 fF needs eight steps of at most 3; the probe stays at the fourth of six even steps
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 5.0, "ss": 5.2, "ff": 5.1}))
    loads = thevenin.loads_ff(INV)
    assert len(loads) == 9 and loads[-1] == pytest.approx(4500.0, rel=1e-12)
    assert max(second / first for first, second in zip(loads, loads[1:])) == pytest.approx(4500.0 ** (1 / 8), rel=1e-12)
    assert thevenin.grid.probe_load_ff(INV) == pytest.approx(4500.0 ** 0.6, rel=1e-12)
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.243 / 0.9 * 1.0000001, "ss": 1.0, "ff": 1.0}))
    assert len(thevenin.loads_ff(INV)) == 7
    monkeypatch.setattr(kit, "max_capacitance_pf", fake_capacitance({"tt": 0.243 / 0.9 * 0.9999999, "ss": 1.0, "ff": 1.0}))
    assert len(thevenin.loads_ff(INV)) == 6
