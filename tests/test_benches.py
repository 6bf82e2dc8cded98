"""Figures of the example and steps benches."""

import math
import tomllib
from pathlib import Path

import numpy
import pytest

from deltanoise import surrogate, thevenin
from deltanoise.bench import example, noise, steps
from deltanoise.fourpi.reduce import Prediction
from deltanoise.spice import SpiceError

PICO = 1e-12
CASES = Path(__file__).parent / "cases"
SIGNOFF = Path(__file__).parent.parent / "signoff" / "deltanoise.toml"
LIMIT = len(steps.QUIET_CASES)


def quiet_results(first_share, second_share, limit_share=1.5):
    """Measured capacitances, each the prediction divided by its share."""
    return {("quiet", index): {"capacitance": steps.predicted("quiet", index)["capacitance"] / share}
            for index, share in ((0, first_share), (1, second_share), (LIMIT, limit_share))}


# Judge capacitance within 5%

@pytest.mark.parametrize("first, second", [(1.049, 1.051), (1.051, 1.049)], ids=["larger-second", "larger-first"])
def test_quiet_ratio_is_the_worst_case_in_either_order(first, second):
    lines = steps.figures(quiet_results(first, second))
    assert lines["quiet_1_capacitance_error_pct"] == pytest.approx(100 * (first - 1))
    assert lines["quiet_2_capacitance_error_pct"] == pytest.approx(100 * (second - 1))
    assert lines["quiet_capacitance_ratio"] == pytest.approx(5.1 / 5)


def test_prediction_below_the_measurement_counts_as_much():
    lines = steps.figures(quiet_results(0.951, 1.049))
    assert lines["quiet_1_capacitance_error_pct"] == pytest.approx(-4.9)
    assert lines["quiet_capacitance_ratio"] == pytest.approx(4.9 / 5)
    lines = steps.figures(quiet_results(0.949, 1.049))
    assert lines["quiet_capacitance_ratio"] == pytest.approx(5.1 / 5)


def test_quiet_limit_case_is_reported_on_its_own():
    lines = steps.figures(quiet_results(1.01, 1.02, limit_share=1.5))
    assert lines["quiet_limit_error_pct"] == pytest.approx(50.0)
    assert f"quiet_{LIMIT + 1}_capacitance_error_pct" not in lines
    assert lines["quiet_capacitance_ratio"] == pytest.approx(2.0 / 5)


def test_branch_capacitance_has_no_time_floor():
    predicted = steps.predicted("branch", 2)["capacitance"]
    lines = steps.figures({("branch", 2): {"capacitance": predicted / 1.051}})
    assert lines["branch_capacitance_ratio"] == pytest.approx(5.1 / 5)
    assert lines["branch_3_capacitance_error_pct"] == pytest.approx(5.1)


# Judge times against 5% or 2 ps

def test_victim_times_above_forty_picoseconds_use_five_percent():
    predicted = steps.predicted("victim", 0)
    assert predicted["peak_time"] / 1.051 * 0.05 > 2 * PICO
    measured = {"peak": predicted["peak"] / 1.049, "peak_time": predicted["peak_time"] / 1.051,
                "width": predicted["width"] / 1.02}
    lines = steps.figures({("victim", 0): measured})
    assert lines["victim_1_ratio"] == pytest.approx(5.1 / 5)
    assert lines["victim_1_peak_error_pct"] == pytest.approx(4.9)
    assert lines["victim_1_peak_time_error_pct"] == pytest.approx(5.1)
    assert lines["victim_1_width_error_pct"] == pytest.approx(2.0)


@pytest.fixture
def short_times(monkeypatch):
    """Predictions of 30 ps, where 5% is 1.5 ps and the 2 ps floor holds."""
    table = {"area": {"tx": 30 * PICO},
             "victim": {"peak": 0.1, "peak_time": 30 * PICO, "width": 150 * PICO}}
    monkeypatch.setattr(steps, "predicted", lambda step, index: dict(table[step]))
    return table


@pytest.mark.parametrize("first, second", [(1.9, -2.1), (-2.1, 1.9)], ids=["larger-second", "larger-first"])
def test_victim_peak_time_uses_the_floor_in_either_order(short_times, first, second):
    results = {("victim", index): {"peak": 0.1, "peak_time": (30 + offset) * PICO, "width": 150 * PICO}
               for index, offset in ((0, first), (1, second))}
    lines = steps.figures(results)
    assert lines["victim_1_ratio"] == pytest.approx(abs(first) / 2)
    assert lines["victim_2_ratio"] == pytest.approx(abs(second) / 2)
    assert lines["victim_1_peak_time_error_pct"] == pytest.approx(100 * (30 / (30 + first) - 1))


@pytest.mark.parametrize("first, second", [(1.9, -2.1), (-2.1, 1.9)], ids=["larger-second", "larger-first"])
def test_victim_case_ratio_is_its_worst_figure_in_either_order(short_times, first, second):
    measured = {"peak": 0.1, "peak_time": (30 + first) * PICO, "width": (150 + second) * PICO}
    lines = steps.figures({("victim", 0): measured})
    assert lines["victim_1_ratio"] == pytest.approx(max(abs(first) / 2, abs(second) / 7.5))


@pytest.mark.parametrize("offset, ratio", [(1.9, 0.95), (2.1, 1.05), (-1.9, 0.95), (-2.1, 1.05)])
def test_area_tx_around_the_floor(short_times, offset, ratio):
    lines = steps.figures({("area", 0): {"tx": (30 + offset) * PICO}})
    assert lines["area_tx_ratio"] == pytest.approx(ratio)


# Refuse garbled measurements

def test_garbled_or_missing_measurement_fails():
    with pytest.raises(SpiceError):
        steps.figures({("quiet", 0): {"capacitance": math.nan}})
    with pytest.raises(SpiceError):
        steps.figures({("quiet", 0): {"capacitance": 0.0}})
    with pytest.raises(KeyError):
        steps.figures({("victim", 0): {"peak": 0.1, "width": 100 * PICO}})


# Report the example figures

SPICE = {"peak": 0.303, "peak_time": 784 * PICO, "width": 330 * PICO, "area": 210 * PICO, "least": -0.19}
SOLVE = {"peak": 0.300, "peak_time": 800 * PICO, "width": 300 * PICO, "area": 200 * PICO, "least": -0.18}
CLOSED = Prediction(tx=189 * PICO, peak=0.2727, peak_time=862.4 * PICO, width=297 * PICO, c_victim=0.0,
                    c_downstream=0.0)


def test_example_errors_compare_ngspice_with_the_solve():
    lines = example.figures(SPICE, SOLVE, CLOSED)
    assert lines["peak_error_pct"] == pytest.approx(1.0)
    assert lines["peak_time_error_pct"] == pytest.approx(-2.0)
    assert lines["width_error_pct"] == pytest.approx(10.0)


def test_example_errors_change_when_the_reference_does():
    lines = example.figures(SOLVE, SPICE, CLOSED)
    assert lines["peak_error_pct"] == pytest.approx(-100 * 0.003 / 0.303)
    assert lines["peak_time_error_pct"] == pytest.approx(100 * 16 / 784)
    assert lines["width_error_pct"] == pytest.approx(-100 * 30 / 330)


def test_example_closed_form_errors_use_ngspice_as_reference():
    lines = example.figures(SPICE, SOLVE, CLOSED)
    for name in ("tx", "peak", "width"):
        assert lines[f"closed_form_{name}_error_pct"] == pytest.approx(-10.0)
    assert lines["closed_form_peak_time_error_pct"] == pytest.approx(10.0)


def test_example_lines_carry_values_in_picoseconds():
    lines = example.figures(SPICE, SOLVE, CLOSED)
    assert lines["ngspice_peak_v"] == 0.303 and lines["linear_peak_v"] == 0.300
    assert lines["ngspice_peak_time_ps"] == pytest.approx(784)
    assert lines["linear_width_ps"] == pytest.approx(300)
    assert lines["linear_area_ps"] == pytest.approx(200)
    assert lines["ngspice_least_v"] == -0.19
    assert lines["closed_form_tx_ps"] == pytest.approx(189)
    assert lines["closed_form_peak_time_ps"] == pytest.approx(862.4)


def test_example_with_a_garbled_figure_fails():
    with pytest.raises(SpiceError):
        example.figures(SPICE | {"peak": math.nan}, SOLVE, CLOSED)
    with pytest.raises(SpiceError):
        example.figures(SPICE, SOLVE | {"width": 0.0}, CLOSED)
    with pytest.raises(KeyError):
        example.figures({name: value for name, value in SPICE.items() if name != "area"}, SOLVE, CLOSED)


# Whole templates and ramps, printed without a bound

def test_template_errors_are_printed_and_gate_nothing():
    predicted = steps.predicted("template", 4)
    measured = {name: value * 1.25 for name, value in predicted.items()}
    lines = steps.figures({("template", 4): measured})
    for name in ("peak", "peak_time", "width"):
        assert lines[f"template_5_{name}_error_pct"] == pytest.approx(-20.0)
    assert not [key for key in lines if key.endswith("_ratio")]


def test_ramp_errors_are_printed_and_gate_nothing():
    predicted = steps.predicted("ramp", 1)
    lines = steps.figures({("ramp", 1): {"peak": predicted["peak"] * 1.25, "peak_time": 1.0, "width": 1.0}})
    assert lines["ramp_1.6_peak_error_pct"] == pytest.approx(-20.0)
    assert not [key for key in lines if key.endswith("_ratio")]


# Closed-form figures of the noise bench

def noise_rows(rise, fall):
    """Rows of closed_form.csv with the given peak errors per edge; widths and times follow the peaks."""
    rows = []
    for index, (up, down) in enumerate(zip(rise, fall)):
        row = {"point": index, "status": "ok", "pending": ""}
        for edge, value in (("rise", up), ("fall", down)):
            for name in ("peak", "width", "peak_time"):
                row[f"{name}_error_{edge}_pct"] = value
        rows.append(row)
    rows.append({"point": len(rows), "status": "failed", "pending": "deltanoise:spec:thevenin_slope_buf_8_rise_ff"})
    return rows


@pytest.mark.parametrize("rise, fall, worst", [((9.9, -2.0), (1.0, 3.0), 9.9), ((-2.0, 9.9), (3.0, 1.0), 9.9),
                                               ((1.0, 3.0), (-10.1, 2.0), -10.1), ((1.0, 3.0), (2.0, -10.1), -10.1)])
def test_noise_worst_over_both_edges_in_either_order(rise, fall, worst):
    lines = noise.figures("unseen", noise_rows(rise, fall))
    print(f"rise {rise}, fall {fall}: worst {lines['closed_form_peak_error_pct_unseen']:+.1f}%")
    assert lines["closed_form_peak_error_pct_unseen"] == worst
    assert lines["closed_form_points_unseen"] == 2 and lines["closed_form_pending_points_unseen"] == 1
    assert lines["closed_form_peak_median_pct_unseen"] == pytest.approx(sorted([*rise, *fall])[1:3][0] / 2
                                                                        + sorted([*rise, *fall])[1:3][1] / 2)


def test_noise_samples_of_each_corner():
    assert [item.label for item in noise.samples("tt")][:2] == ["unseen", "quiet_shielded"]
    assert {(item.count, item.runs) for item in noise.samples("tt")[2:]} == {(10, "glitch")}
    assert {(item.count, item.runs) for item in noise.samples("ss")} == {(5, "glitch")}
    assert noise.samples("tt")[0].seed != noise.samples("ss")[0].seed and noise.samples("tt")[0].runs == "all"


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_noise_samples_every_net_with_an_active_aggressor(corner):
    wanted = {path.stem for path in CASES.glob("*.yaml")} - {"ring_coupled"}
    found = [item.net for item in noise.samples(corner)]
    print(f"{corner}: {', '.join(found)}")
    assert sorted(found) == sorted(wanted) and len(set(found)) == len(found)


def test_net_without_an_active_aggressor_is_left_out(tmp_path):
    for name in ("victim_2agg", "ring_coupled"):
        (tmp_path / f"{name}.yaml").write_text((CASES / f"{name}.yaml").read_text())
    assert noise.active_nets(tmp_path) == ["victim_2agg"]
    assert [item.net for item in noise.samples("ff", tmp_path)] == ["victim_2agg"]


def test_garbled_net_file_stops_the_noise_list(tmp_path):
    (tmp_path / "broken.yaml").write_text((CASES / "victim_2agg.yaml").read_text()[:300])
    with pytest.raises(Exception, match="broken"):
        noise.active_nets(tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_every_noise_sample_has_a_gated_peak_row(corner):
    configuration = tomllib.loads(SIGNOFF.read_text())
    gated = {row["figure"] for row in configuration["spec"]
             if not row.get("stretch") and corner in row.get("corners", [corner]) and (row.get("min"), row.get("max")) == (-10, 10)}
    for item in noise.samples(corner):
        assert f"noise.closed_form_peak_error_pct_{item.label}" in gated, item.label


def test_noise_figures_of_no_point_fail():
    with pytest.raises(Exception, match="no error"):
        noise.figures("unseen", noise_rows((), ()))


# Surrogate figures of the noise bench

def surrogate_sample(peak_errors, ratio_errors):
    """Three points with every figure at 100, the surrogate off by the given peak errors in mV and width and
    push-out errors in ps."""
    keys = [key for key, *_ in surrogate.target_keys()]
    targets = {key: numpy.full(3, 100.0) for key in keys}
    predicted = {key: targets[key] + numpy.array(peak_errors if key.startswith("peak") else ratio_errors) for key in keys}
    data = surrogate.Sample(None, ["point 0", "point 1", "point 2"], [{}] * 3, targets, {}, {}, {})
    return data, predicted


@pytest.mark.parametrize("order", [1, -1])
def test_noise_surrogate_worst_is_picked_in_both_orders(order, capsys):
    data, predicted = surrogate_sample([3.0, -15.1, 14.9][::order], [-5.1, 4.9, 1.0][::order])
    lines = noise.surrogate_figures(data, predicted)
    assert lines["surrogate_peak_error_mv_rise"] == pytest.approx(15.1)
    assert lines["surrogate_width_ratio_fall"] == pytest.approx(1.02)
    assert lines["surrogate_pushout_ratio_rise"] == pytest.approx(1.02)
    assert "surrogate peak_rise worst at point 1" in capsys.readouterr().err


def test_noise_surrogate_just_inside_its_bounds():
    data, predicted = surrogate_sample([14.9, -14.9, 0.0], [4.9, -4.9, 0.0])
    lines = noise.surrogate_figures(data, predicted)
    assert lines["surrogate_peak_error_mv_fall"] < 15 and lines["surrogate_width_ratio_rise"] < 1


def test_noise_surrogate_missing_model_fails_with_its_path(tmp_path):
    with pytest.raises(surrogate.FitError, match=str(tmp_path / "models" / "manifest.json")):
        noise.surrogate_errors(tmp_path, thevenin.driver_set("tt"), "8901191d5d5d", tmp_path / "models")


def test_noise_surrogate_changed_model_fails(tmp_path):
    keys = [key for key, *_ in surrogate.target_keys()]
    settings = {"set": "tt", "rc": "nom", "options": surrogate.expected_options({})}
    path = surrogate.save(tmp_path, {key: {"model": key} for key in keys}, {"settings": settings})
    with open(tmp_path / "peak_rise.joblib", "ab") as stream:
        stream.write(b"\0")
    with pytest.raises(surrogate.FitError, match="changed"):
        noise.surrogate_errors(tmp_path, thevenin.driver_set("tt"), "8901191d5d5d", path.parent)


def test_noise_points_of_other_values_are_refused(tmp_path):
    header = "point,status,reason,net,net_hash,set,rc,seed,sections,victim.length_um\n"
    (tmp_path / "a.csv").write_text(header + "0,ok,,n,h,tt,nom,7,8,100\n1,ok,,n,h,tt,nom,7,8,200\n")
    (tmp_path / "b.csv").write_text(header + "0,ok,,n,h,tt,nom,7,8,100\n1,ok,,n,h,tt,nom,7,8,201\n")
    noise.same_points(tmp_path / "a.csv", tmp_path / "a.csv", ["victim.length_um"])
    with pytest.raises(surrogate.FitError, match="point 1 has victim.length_um"):
        noise.same_points(tmp_path / "a.csv", tmp_path / "b.csv", ["victim.length_um"])
    with pytest.raises(surrogate.FitError, match="missing.csv"):
        noise.same_points(tmp_path / "a.csv", tmp_path / "missing.csv", ["victim.length_um"])


def test_noise_second_run_picks_a_point_whose_edges_differ():
    targets = {f"{name}_{edge}": numpy.array([100.0, 100.0]) for name, _ in surrogate.FIGURES for edge in ("rise", "fall")}
    targets["peak_fall"] = numpy.array([100.0, 160.0])
    targets["width_fall"] = numpy.array([150.0, 120.0])
    targets["pushout_fall"] = numpy.array([200.0, 130.0])
    assert noise.swap_margin(targets, 0) == 0
    assert noise.swap_margin(targets, 1) == pytest.approx(4.0)
