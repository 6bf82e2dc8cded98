"""Driver models and their agreement windows."""

import math

import numpy
import pytest

from deltanoise import extract, kit, thevenin
from deltanoise.spice import SpiceError

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_2"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thevenin")
    extract.extract([INV, NAND], out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "run"))
        patch.chdir(folder)
        print("characterising inv_2 and nand3_2 at tt")
        return thevenin.characterise("tt", [INV, NAND], netlist_for=lambda cell: f"extracted/{cell}.spice")


def rth_check(models, cell, fitted_edge, table_edge, factor=1.0):
    check = models["cells"][cell]["checks"]
    fitted = check[f"rth_{fitted_edge}"]["fitted_ohm"] * factor
    return thevenin.agreement(fitted, check[f"rth_{table_edge}"]["table_ohm"], thevenin.RTH_WINDOW)["pass"]


def rd_check(models, cell, fitted_rail, second_rail, factor=1.0):
    check = models["cells"][cell]["checks"]
    fitted = check[f"rd_{fitted_rail}"]["fitted_ohm"] * factor
    return thevenin.agreement(fitted, check[f"rd_{second_rail}"]["gds_ohm"], thevenin.RD_WINDOW)["pass"]


# Windows on the measured inv_2

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rth_window_accepts_fit_and_rejects_twice_and_half(models, edge):
    assert rth_check(models, INV, edge, edge)
    assert not rth_check(models, INV, edge, edge, 2.0)
    assert not rth_check(models, INV, edge, edge, 0.5)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_rth_window_rejects_swapped_edge(models, edge, other):
    assert not rth_check(models, INV, edge, other)


@pytest.mark.parametrize("rail", ["low", "high"])
def test_rd_window_accepts_fit_and_rejects_twice_and_half(models, rail):
    assert rd_check(models, INV, rail, rail)
    assert not rd_check(models, INV, rail, rail, 2.0)
    assert not rd_check(models, INV, rail, rail, 0.5)


@pytest.mark.parametrize("rail, other", [("low", "high"), ("high", "low")])
def test_rd_window_rejects_swapped_rail(models, rail, other):
    assert not rd_check(models, INV, rail, other)


@pytest.mark.parametrize("rail, other", [("low", "high"), ("high", "low")])
def test_rd_window_rejects_swapped_rail_of_balanced_nand3(models, rail, other):
    assert not rd_check(models, NAND, rail, other)


@pytest.mark.xfail(strict=True, reason="listed miss: nand3_2 has nearly equal rise and fall Rth, so the table window cannot tell the edges apart")
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_rth_window_rejects_swapped_edge_of_balanced_nand3(models, edge, other):
    assert not rth_check(models, NAND, edge, other)


def test_side_state_of_a21oi_is_the_slowest_pull_up():
    states = [state for state, _ in thevenin.sensitising_states("tt", "sky130_fd_sc_hd__a21oi_1")]
    assert sorted(map(lambda state: tuple(sorted(state.items())), states)) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def test_three_state_output_is_enabled_in_every_side_state():
    assert [state for state, _ in thevenin.sensitising_states("tt", "sky130_fd_sc_hd__ebufn_2")] == [{"TE_B": 0}]


def test_fitted_model_is_complete(models):
    for cell in (INV, NAND):
        entry = models["cells"][cell]
        for edge in ("rise", "fall"):
            for fit in entry["edges"][edge]["slews"].values():
                assert fit["rth_ohm"] > 0 and fit["tr_ps"] > 0
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            assert hold["rd_ohm"] < hold["rd_10_ohm"] < hold["rd_20_ohm"] < hold["rd_30_ohm"]


# Hand calculations

def test_delay_slope_resistance_by_hand():
    loads = [10.0, 20.0, 40.0]
    delays = [5.0 + 1000.0 * load * 1e-3 * math.log(2) for load in loads]
    assert thevenin.delay_slope_resistance(loads, delays) == pytest.approx(1000.0, rel=1e-9)


def test_model_step_delay_is_rc_ln2():
    times = thevenin.model_times(2000.0, 1e-4, 0.0, 0.0, 50.0)
    rc = 2000.0 * 50e-15 * 1e12
    assert times[1] == pytest.approx(rc * math.log(2), rel=1e-4)
    assert times[2] - times[0] == pytest.approx(rc * math.log(4), rel=1e-4)


def test_path_resistance_of_series_and_parallel_devices():
    devices = [("x1", "nfet", "Y", "mid"), ("x2", "nfet", "mid", "VGND"), ("x3", "nfet", "Y", "VGND"), ("x4", "pfet", "Y", "VPWR")]
    conductances = {"x1": 1 / 1000, "x2": 1 / 3000, "x3": 1 / 4000, "x4": 1e-12}
    expected = 1 / (1 / 4000 + 1 / 4000 + 1e-12)
    assert thevenin.path_resistance(devices, conductances, "Y", {"VPWR", "VGND"}) == pytest.approx(expected, rel=1e-6)


def test_device_resistance_adds_diffusion_resistance():
    figures = {"gds": 1e-3, "nrd": 0.2, "nrs": 0.3, "rsh": 500.0}
    assert thevenin.device_resistance(figures) == pytest.approx(1000.0 + 250.0)


def test_rd_figures_from_linear_sweep():
    voltages = numpy.arange(0, 0.55, 0.001)
    figures = thevenin._rd_figures(voltages, voltages / 1500.0, 1.8)
    for key in ("rd_ohm", "rd_10_ohm", "rd_20_ohm", "rd_30_ohm"):
        assert figures[key] == pytest.approx(1500.0, rel=1e-6)


# Windows just past their limits

def test_window_edges():
    low, high = thevenin.RTH_WINDOW
    assert thevenin.agreement(low * 1.0001, 1.0, thevenin.RTH_WINDOW)["pass"]
    assert not thevenin.agreement(low * 0.9999, 1.0, thevenin.RTH_WINDOW)["pass"]
    assert thevenin.agreement(high * 0.9999, 1.0, thevenin.RTH_WINDOW)["pass"]
    assert not thevenin.agreement(high * 1.0001, 1.0, thevenin.RTH_WINDOW)["pass"]


def test_windows_reject_twice_and_half_of_any_passing_value():
    for low, high in (thevenin.RTH_WINDOW, thevenin.RD_WINDOW):
        assert 2 * low > high and 0.5 * high < low


# Missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(thevenin.TheveninError, match="missing"):
        thevenin.characterise("tt", [INV], netlist_for=lambda cell: str(tmp_path / "absent.spice"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(thevenin.TheveninError, match="no subcircuit"):
        thevenin.devices_of(".subckt other A Y\n.ends\n", INV)


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("nokit")


@pytest.mark.parametrize("fitted, second", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_garbled_agreement_fails(fitted, second):
    with pytest.raises(thevenin.TheveninError):
        thevenin.agreement(fitted, second, thevenin.RTH_WINDOW)


def test_sweep_without_current_fails():
    with pytest.raises(thevenin.TheveninError):
        thevenin._rd_figures([0.0, 0.001, 0.002], [0.0, 0.0, 0.0], 1.8)


def test_sweep_that_stops_short_fails():
    voltages = numpy.arange(0, 0.2, 0.001)
    with pytest.raises(thevenin.TheveninError, match="short"):
        thevenin._rd_figures(voltages, voltages / 1000.0, 1.8)


def test_holding_log_without_operating_point_fails(tmp_path):
    with pytest.raises(SpiceError):
        thevenin._holding_measure(tmp_path, "no device lines here", {"devices": [("x0", "nfet", "Y", "VGND")]})


# Operating points at 10, 20 and 30% of the supply

@pytest.mark.parametrize("rail", ["low", "high"])
def test_rd_share_window_accepts_and_rejects_twice_half_and_swapped_share(models, rail):
    checks = models["cells"][INV]["checks"]
    for percent, other in (("10", "20"), ("20", "30"), ("30", "10")):
        check = checks[f"rd_{rail}_{percent}"]
        assert check["pass"]
        for factor in (2.0, 0.5):
            assert not thevenin.agreement(check["fitted_ohm"] * factor, check["op_ohm"], thevenin.RD_WINDOW)["pass"]
        assert not thevenin.agreement(check["fitted_ohm"], checks[f"rd_{rail}_{other}"]["op_ohm"], thevenin.RD_WINDOW)["pass"]


@pytest.mark.parametrize("ratios", [[0.99, 1.002, 1.0], [1.0, 1.002, 0.99]])
def test_least_and_greatest_in_either_order(ratios):
    assert thevenin.worst_ratio(ratios, min) == 0.99
    assert thevenin.worst_ratio(ratios, max) == 1.002


@pytest.mark.parametrize("ratios", [[], [1.0, float("nan")]])
def test_no_ratio_to_pick_fails(ratios):
    with pytest.raises(thevenin.TheveninError):
        thevenin.worst_ratio(ratios, min)


# Second simulation of the linear model

def test_linear_models_simulate_as_fitted(models):
    assert models["linear_model_error_ps"] < thevenin.LINEAR_LIMIT_PS


def test_linear_check_catches_a_doubled_rise_time(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "run"))
    fitted = [(5330.0, 12.2, 12.6), (2365.0, 8.9, 12.6)]
    doubled = [(resistance, 2 * rise_time, load) for resistance, rise_time, load in fitted]
    deck = thevenin.linear_deck(doubled)
    simulated = spice_run(deck, len(doubled))
    assert thevenin.linear_model_error(doubled, simulated) < thevenin.LINEAR_LIMIT_PS
    assert thevenin.linear_model_error(fitted, simulated) > thevenin.LINEAR_LIMIT_PS


def spice_run(deck, count):
    from deltanoise import spice
    return spice.run(deck, thevenin._linear_measure, {"count": count}).need("linear")["times_ps"]


def test_linear_models_that_do_not_pair_fail():
    with pytest.raises(thevenin.TheveninError):
        thevenin.linear_model_error([(1.0, 1.0, 1.0)], [])


# Kit table chord by hand

def test_table_resistance_on_grid_points_by_hand():
    pin = kit.liberty_cell("tt", INV).one("pin", "Y")
    first, second, rows = kit.table(pin.one("timing").one("cell_fall"))
    slew_ps, light, heavy = first[2] * 1e3, second[1] * 1e3, second[4] * 1e3
    expected = (rows[2][4] - rows[2][1]) * 1e-9 / ((second[4] - second[1]) * 1e-12) / math.log(2)
    assert thevenin.table_resistance("tt", INV, "fall", slew_ps, [light, 50.0, heavy]) == pytest.approx(expected, rel=1e-9)


# Sign-off corners

def test_bench_refuses_a_corner_that_is_not_the_kit_corner(monkeypatch, tmp_path):
    from deltanoise.bench import thevenin as bench
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("CORNER", "ss"), ("PROCESS", "tt"), ("VDD", "1.6"),
                        ("TEMP", "-40"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SystemExit, match="corner ss"):
        bench.main()


# Fitted source against the cell on a coupled victim

def test_peak_error_by_hand():
    assert thevenin.peak_error_pct({"cell": 0.200, "model": 0.230}) == pytest.approx(15.0)
    assert thevenin.peak_error_pct({"cell": 0.200, "model": 0.170}) == pytest.approx(-15.0)


@pytest.mark.parametrize("values", [[3.0, -18.7, 26.2], [26.2, 3.0, -18.7], [-18.7, 26.2, 3.0]])
def test_worst_magnitude_in_any_order(values):
    assert thevenin.worst_magnitude(values) == 26.2


def test_worst_magnitude_keeps_a_negative_sign():
    assert thevenin.worst_magnitude([5.0, -7.0]) == -7.0
    assert thevenin.worst_magnitude([-7.0, 5.0]) == -7.0


@pytest.mark.parametrize("values", [[], [float("nan")]])
def test_worst_magnitude_of_nothing_fails(values):
    with pytest.raises(thevenin.TheveninError):
        thevenin.worst_magnitude(values)


def write_coupled(folder, cell, model):
    time = numpy.linspace(0, 1e-9, len(cell))
    rows = numpy.column_stack([time, cell, time, model])
    numpy.savetxt(folder / "coupled.dat", rows)


def test_coupled_measure_of_a_held_low_victim(tmp_path):
    write_coupled(tmp_path, [0.0, 0.2, 0.1, 0.0], [0.0, 0.25, 0.1, 0.0])
    peaks = thevenin._coupled_measure(tmp_path, "", {"rising": True, "vdd": 1.8})
    assert peaks == {"cell": pytest.approx(0.2), "model": pytest.approx(0.25)}


def test_coupled_measure_of_a_held_high_victim(tmp_path):
    write_coupled(tmp_path, [1.8, 1.5, 1.7, 1.8], [1.8, 1.6, 1.7, 1.8])
    peaks = thevenin._coupled_measure(tmp_path, "", {"rising": False, "vdd": 1.8})
    assert peaks == {"cell": pytest.approx(0.3), "model": pytest.approx(0.2)}


def test_coupled_victim_that_never_returns_fails(tmp_path):
    write_coupled(tmp_path, [0.0, 0.2, 0.2, 0.2], [0.0, 0.25, 0.1, 0.0])
    with pytest.raises(SpiceError, match="return"):
        thevenin._coupled_measure(tmp_path, "", {"rising": True, "vdd": 1.8})


def test_coupled_measure_without_its_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        thevenin._coupled_measure(tmp_path, "", {"rising": True, "vdd": 1.8})


def test_every_edge_has_a_coupled_peak(models):
    for cell in (INV, NAND):
        for edge in ("rise", "fall"):
            peaks = models["cells"][cell]["edges"][edge]["coupled_peak_v"]
            assert peaks["cell"] > 0.01 and peaks["model"] > 0.01


# Slowest side state in either order

def probe(rise_delay, fall_delay):
    return {"first": {"rising": True, "times_ps": [0.0, rise_delay, 0.0]},
            "second": {"rising": False, "times_ps": [0.0, fall_delay, 0.0]}}


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_state_is_picked_in_either_order(order):
    probes = [("cell", {"A1": 1, "A2": 0}, probe(300.0, 100.0)), ("cell", {"A1": 0, "A2": 1}, probe(250.0, 120.0))]
    if order:
        probes.reverse()
    slowest = thevenin.slowest_states(probes)
    assert slowest["cell"]["rise"] == ({"A1": 1, "A2": 0}, 300.0)
    assert slowest["cell"]["fall"] == ({"A1": 0, "A2": 1}, 120.0)
