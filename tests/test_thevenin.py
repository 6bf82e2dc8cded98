"""Driver models on the extracted cells."""

from pathlib import Path

import pytest

from deltanoise import extract, kit, thevenin
from deltanoise.spice import SpiceError

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_2"

# A small grid keeps the fixture short; the bench runs the full one
SMALL_GRID = {"SLEWS_PS": (20.0, 400.0), "LOAD_COUNT": 2, "TAUS_PS": (5.0, 1000.0), "CHECK_TAUS_PS": (80.0,)}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thevenin")
    extract.extract([INV, NAND], out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "run"))
        patch.chdir(folder)
        for name, value in SMALL_GRID.items():
            patch.setattr(thevenin.grid, name, value)
        print("characterising inv_2 and nand3_2 at tt on a small grid")
        data = thevenin.characterise("tt", [INV, NAND], netlist_for=lambda cell: f"extracted/{cell}.spice")
        path = thevenin.write_set(data, folder / "thevenin")
        yield thevenin.read_set(path)


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def slope_check(models, cell, fitted_edge, table_edge, factor=1.0):
    checks = models["checks"]
    fitted = checks[f"slope_{short(cell)}_{fitted_edge}"]["fitted_ps_per_ff"] * factor
    return thevenin.agreement(fitted, checks[f"slope_{short(cell)}_{table_edge}"]["table_ps_per_ff"], thevenin.SLOPE_WINDOW)["pass"]


def rd_check(models, cell, fitted_rail, second_rail, factor=1.0):
    checks = models["checks"]
    fitted = checks[f"rd_{short(cell)}_{fitted_rail}"]["fitted_ohm"] * factor
    return thevenin.agreement(fitted, checks[f"rd_{short(cell)}_{second_rail}"]["gds_ohm"], thevenin.RD_WINDOW)["pass"]


def averaged_check(models, cell, second_edge, cell_edge, factor=1.0):
    checks = models["checks"]
    second = checks[f"averaged_slope_{short(cell)}_{second_edge}"]["second_v"] * factor
    return thevenin.agreement(second, checks[f"averaged_slope_{short(cell)}_{cell_edge}"]["cell_v"], thevenin.AVERAGED_SLOPE_WINDOW)["pass"]


# Table check and averaged slope on the measured inv_2

CHECKS = {"slope": lambda *arguments: slope_check(*arguments), "averaged": lambda *arguments: averaged_check(*arguments)}


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_window_accepts_fit_and_rejects_twice_and_half(models, check, edge):
    assert CHECKS[check](models, INV, edge, edge)
    assert not CHECKS[check](models, INV, edge, edge, 2.0)
    assert not CHECKS[check](models, INV, edge, edge, 0.5)


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_window_rejects_swapped_edge(models, check, edge, other):
    assert not CHECKS[check](models, INV, edge, other)


@pytest.mark.xfail(strict=True, reason="listed miss: nand3_2 rises and falls at nearly the same slope, so neither window can tell its edges apart")
@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_window_rejects_swapped_edge_of_balanced_nand3(models, check, edge, other):
    assert not CHECKS[check](models, NAND, edge, other)


# Output capacitance by the charge of a step, against a known circuit in ngspice

def step_figures(folder, log, parameters):
    from deltanoise import spice
    wave = spice.read_wrdata(Path(folder) / "step.dat", ["forced", "current"])
    return dict(zip(("farad", "siemens"), thevenin.holding.step_capacitance(wave["time"], wave["forced"], wave["current"])))


@pytest.mark.parametrize("rail", [0.0, 1.8])
def test_step_reads_a_known_capacitance_in_ngspice(tmp_path, monkeypatch, rail):
    from deltanoise import spice
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "run"))
    grid = thevenin.grid
    away = rail - grid.STEP_V if rail else rail + grid.STEP_V
    deck = (f"* step of a known output\nVforce out 0 dc {rail:g} pwl(0 {rail:g} {grid.STEP_START_S:g} {rail:g} "
            f"{grid.STEP_START_S + grid.STEP_RAMP_S:g} {away:g})\nRhold out hold 6k\nVrail hold 0 {rail:g}\nCout out 0 5f\n"
            f".control\ntran {grid.RAIL_STEP_PS / 10:g}p {grid.STEP_WINDOW_S:g} 0 {grid.RAIL_STEP_PS:g}p\n"
            f"wrdata step.dat v(out) i(vforce)\n.endc\n.end\n")
    found = spice.run(deck, step_figures).need("step")
    print(f"rail {rail:g} V: {found['farad'] * 1e15:.4f} fF and {1 / found['siemens']:.1f} ohm against 5 fF and 6 kohm")
    assert found["farad"] == pytest.approx(5e-15, rel=5e-3) and 1 / found["siemens"] == pytest.approx(6000.0, rel=1e-3)


def swing_figures(folder, log, parameters):
    from deltanoise import spice
    wave = spice.read_wrdata(Path(folder) / "swing.dat", ["forced", "current"])
    sweep = spice.read_wrdata(Path(folder) / "sweep.dat", ["current"])
    return {"farad": thevenin.holding.swing_capacitance(wave["time"], wave["forced"], wave["current"], sweep["time"], sweep["current"],
                                                        parameters["vdd"])}


@pytest.mark.parametrize("rail", [0.0, 1.8])
def test_swing_reads_a_known_capacitance_in_ngspice(tmp_path, monkeypatch, rail):
    # A diode in parallel with the holder bends the curve, which the swing must take out
    from deltanoise import spice
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "run"))
    grid = thevenin.grid
    start, end = grid.STEP_START_S, grid.STEP_START_S + grid.SWING_RAMP_PS * 1e-12
    level = rail - 0.9 if rail else rail + 0.9
    other = 0.0 if rail else 1.8
    anode, cathode = ("hold", "out") if rail else ("out", "hold")
    deck = (f"* swing of a known output\nVforce out 0 dc {rail:g} pwl(0 {rail:g} 1 {rail:g})\nRhold out hold 6k\nVrail hold 0 {rail:g}\n"
            f"Dbend {anode} {cathode} dbend\n.model dbend d(is=1e-12 n=2)\nCout out 0 5f\n"
            f".control\nalter @vforce[pwl] = [ 0 {rail:g} {start:g} {rail:g} {end:g} {level:g} ]\n"
            f"tran {grid.RAIL_STEP_PS / 10:g}p {end + 5e-12:g} 0 {grid.RAIL_STEP_PS:g}p\nwrdata swing.dat v(out) i(vforce)\n"
            f"dc vforce {rail:g} {other:g} {-1e-3 if rail else 1e-3:g}\nwrdata sweep.dat i(vforce)\n.endc\n.end\n")
    found = spice.run(deck, swing_figures, {"vdd": 1.8}).need("swing")
    print(f"rail {rail:g} V: {found['farad'] * 1e15:.4f} fF over the swing against 5 fF")
    assert found["farad"] == pytest.approx(5e-15, rel=5e-3)


# Holding resistance at the rail and its operating point

@pytest.mark.parametrize("rail", ["low", "high"])
def test_rd_window_accepts_fit_and_rejects_twice_and_half(models, rail):
    assert rd_check(models, INV, rail, rail)
    assert not rd_check(models, INV, rail, rail, 2.0)
    assert not rd_check(models, INV, rail, rail, 0.5)


@pytest.mark.parametrize("cell", [INV, NAND])
@pytest.mark.parametrize("rail, other", [("low", "high"), ("high", "low")])
def test_rd_window_rejects_swapped_rail(models, cell, rail, other):
    assert not rd_check(models, cell, rail, other)


@pytest.mark.parametrize("rail", ["low", "high"])
def test_chord_window_accepts_and_rejects_twice_half_and_swapped_share(models, rail):
    checks = models["checks"]
    for percent, other in (("10", "20"), ("20", "30"), ("30", "10")):
        check = checks[f"rd_inv_2_{rail}_{percent}"]
        assert check["pass"]
        for factor in (2.0, 0.5):
            assert not thevenin.agreement(check["fitted_ohm"] * factor, check["op_ohm"], thevenin.RD_WINDOW)["pass"]
        assert not thevenin.agreement(check["fitted_ohm"], checks[f"rd_inv_2_{rail}_{other}"]["op_ohm"], thevenin.RD_WINDOW)["pass"]


# The fitted tables and checks

def test_every_check_is_present_and_finite(models):
    for cell in (INV, NAND):
        for edge in ("rise", "fall"):
            assert models["checks"][f"aggressor_{short(cell)}_{edge}"]["worst"]["error_pct"] == pytest.approx(
                models["checks"][f"aggressor_{short(cell)}_{edge}"]["worst"]["error_pct"])
            assert models["checks"][f"slope_{short(cell)}_{edge}"]["status"] == "run"
        for rail in ("low", "high"):
            hold = models["cells"][cell]["hold"][rail]
            assert hold["rd_ohm"] < hold["rd_10_ohm"] < hold["rd_20_ohm"] < hold["rd_30_ohm"]
            assert 0 < hold["output_ff"] < 50
            assert len(models["checks"][f"holding_{short(cell)}_{rail}"]["points"]) == len(thevenin.HOLD_CASES)
            assert len(models["checks"][f"holding_{short(cell)}_{rail}"]["held_out"]) == len(thevenin.HELD_OUT_CASES)


def test_holding_curve_runs_from_rail_to_rail_in_millivolt_steps(models):
    curve = models["cells"][INV]["hold"]["low"]["curve"]
    assert curve["step_v"] == thevenin.SWEEP_STEP_V
    assert (len(curve["current_a"]) - 1) * curve["step_v"] == pytest.approx(models["vdd"])


def test_source_at_a_grid_point_meets_the_cell_in_the_closed_form(models):
    entry = models["cells"][INV]["edges"]["rise"]
    load = models["cells"][INV]["loads_ff"][0]
    model = thevenin.source(models, INV, "rise", 20.0, load, 5.0)
    predicted = thevenin.closed_form_peak(model["rth_ohm"], model["tr_ps"], load, 5.0, models["vdd"])
    assert predicted == pytest.approx(entry["cell_peaks_v"][0][0][0], rel=thevenin.FIT_TOLERANCE)


def test_set_file_keeps_its_hash(models):
    assert models["hash"] == thevenin.content_hash(models)


# Second simulation of the fitted sources

def test_linear_models_simulate_as_fitted(models):
    assert models["linear_model_error_ps"] < thevenin.LINEAR_LIMIT_PS


def test_linear_check_catches_a_doubled_rise_time(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "run"))
    fitted = [(5330.0, 12.2, 12.6), (2365.0, 8.9, 12.6)]
    doubled = [(resistance, 2 * rise_time, load) for resistance, rise_time, load in fitted]
    simulated = spice_run(thevenin.linear_deck(doubled), len(doubled))
    assert thevenin.linear_model_error(doubled, simulated) < thevenin.LINEAR_LIMIT_PS
    assert thevenin.linear_model_error(fitted, simulated) > thevenin.LINEAR_LIMIT_PS


def spice_run(deck, count):
    from deltanoise import spice
    return spice.run(deck, thevenin.sources.linear_figures, {"count": count}).need("linear")["times_ps"]


def test_linear_models_that_do_not_pair_fail():
    with pytest.raises(thevenin.TheveninError):
        thevenin.linear_model_error([(1.0, 1.0, 1.0)], [])


# Bench figures

def test_bench_prints_every_figure_of_its_rows(models):
    from deltanoise.bench import thevenin as bench
    lines = bench.figures(models)
    for cell in (INV, NAND):
        for edge in ("rise", "fall"):
            for name in (f"aggressor_peak_error_pct_{short(cell)}_{edge}", f"slope_ratio_{short(cell)}_{edge}"):
                assert name in lines
        for rail in ("low", "high"):
            for name in (f"holding_peak_error_pct_{short(cell)}_{rail}", f"rd_ratio_{short(cell)}_{rail}"):
                assert name in lines
    for name in ("rd_share_ratio_least", "rd_share_ratio_greatest", "averaged_slope_ratio_least",
                 "averaged_slope_ratio_greatest", "delay_ratio", "linear_model_error_ps"):
        assert name in lines


def test_bench_figures_of_a_set_with_a_missing_check_fail(models):
    from deltanoise.bench import thevenin as bench
    garbled = dict(models, checks={name: check for name, check in models["checks"].items() if not name.startswith("holding_inv_2")})
    with pytest.raises(KeyError):
        bench.figures(garbled)


def test_bench_figures_of_a_set_without_a_kit_liberty_fail(models):
    from deltanoise.bench import thevenin as bench
    checks = dict(models["checks"])
    checks["slope_inv_2_rise"] = {"status": "not run", "fitted_ps_per_ff": 1.0, "reason": "no kit Liberty"}
    with pytest.raises(thevenin.TheveninError, match="did not run"):
        bench.figures(dict(models, checks=checks))


def test_bench_refuses_a_corner_that_is_not_the_kit_corner(monkeypatch, tmp_path):
    from deltanoise.bench import thevenin as bench
    for name, value in (("HEADER", "h"), ("NETLIST", "n"), ("CORNER", "ss"), ("PROCESS", "tt"), ("VDD", "1.6"),
                        ("TEMP", "-40"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SystemExit, match="corner ss"):
        bench.main()


# Side states

def test_side_states_of_a21oi_are_the_three_that_let_b1_switch():
    states = [state for state, _ in thevenin.sensitising_states("tt", "sky130_fd_sc_hd__a21oi_1")]
    assert sorted(map(lambda state: tuple(sorted(state.items())), states)) == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def test_three_state_output_is_enabled_in_every_side_state():
    assert [state for state, _ in thevenin.sensitising_states("tt", "sky130_fd_sc_hd__ebufn_2")] == [{"TE_B": 0}]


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


# Missing and garbled inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(thevenin.TheveninError, match="missing"):
        thevenin.characterise("tt", [INV], netlist_for=lambda cell: str(tmp_path / "absent.spice"))


def test_netlist_without_the_cell_fails():
    with pytest.raises(thevenin.TheveninError, match="no subcircuit"):
        thevenin.devices_of(".subckt other A Y\n.ends\n", INV)


def test_holding_log_without_operating_point_fails(tmp_path):
    with pytest.raises(SpiceError):
        thevenin.holding.holding_figures(tmp_path, "no device lines here", {"vdd": 1.8, "holds": [("low", [("x0", "nfet", "Y", "VGND")])]})


def test_path_resistance_of_series_and_parallel_devices():
    devices = [("m1", "nfet", "Y", "n1"), ("m2", "nfet", "n1", "VGND"), ("m3", "nfet", "Y", "VGND")]
    resistance = thevenin.path_resistance(devices, {"m1": 1e-3, "m2": 1e-3, "m3": 0.5e-3}, "Y", {"VGND", "VPWR"})
    assert resistance == pytest.approx(1 / (1 / 2000.0 + 1 / 2000.0))


def test_device_resistance_adds_diffusion_resistance():
    assert thevenin.device_resistance({"gds": 1e-3, "rsh": 10.0, "nrd": 0.5, "nrs": 1.5}) == pytest.approx(1020.0)
    with pytest.raises(thevenin.TheveninError):
        thevenin.device_resistance({"gds": 0.0, "rsh": 10.0, "nrd": 0.5, "nrs": 1.5})


# The fit behind the table check

def test_table_check_catches_a_doubled_delay_slope(models):
    edges = dict(models["cells"][INV]["edges"])
    edges["rise"] = dict(edges["rise"], slope_ohm=[2 * value for value in edges["rise"]["slope_ohm"]])
    cells = dict(models["cells"], **{INV: dict(models["cells"][INV], edges=edges)})
    assert thevenin.table_check(models, INV, "rise")["pass"]
    assert not thevenin.table_check(dict(models, cells=cells), INV, "rise")["pass"]


def test_table_check_of_a_set_without_a_kit_liberty_is_not_run(models):
    check = thevenin.table_check(dict(models, liberty=None, set="ss_1v80_25C"), INV, "rise")
    assert check["status"] == "not run" and "pass" not in check


def test_delay_check_catches_a_shifted_source(models):
    measured = models["checks"]["delay_inv_2_rise"]["cell_ps"]
    assert thevenin.delay_check(models, INV, "rise", measured)["ratio"] <= 1
    assert thevenin.delay_check(models, INV, "rise", 2 * measured)["ratio"] > 1
    assert thevenin.delay_check(models, INV, "rise", 0.5 * measured)["ratio"] > 1


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_delay_check_catches_a_swapped_edge(models, edge, other):
    assert thevenin.delay_check(models, INV, edge, models["checks"][f"delay_inv_2_{other}"]["cell_ps"])["ratio"] > 1
