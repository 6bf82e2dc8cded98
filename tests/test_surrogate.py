"""Surrogate fit."""

import hashlib
from pathlib import Path

import numpy
import pytest

from deltanoise import netfile, sample, surrogate, thevenin

CASES = Path(__file__).parent / "cases"
NET = CASES / "victim_2agg.yaml"


# Bounds

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_just_past_its_bound_in_both_directions(sign):
    sampled = numpy.array([200.0, 200.0])
    found = surrogate.ratios("peak", sampled + sign * numpy.array([14.9, 15.1]), sampled)
    assert found[0] < 1 < found[1]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", ["width", "pushout"])
def test_share_just_past_its_bound_in_both_directions(name, sign):
    sampled = numpy.array([100.0, 100.0])
    found = surrogate.ratios(name, sampled + sign * numpy.array([4.9, 5.1]), sampled)
    assert found[0] < 1 < found[1]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name", ["width", "pushout"])
def test_floor_just_past_its_bound_in_both_directions(name, sign):
    # 5% of 20 ps is 1 ps, so the 2 ps floor holds
    sampled = numpy.array([20.0, 20.0])
    found = surrogate.ratios(name, sampled + sign * numpy.array([1.9, 2.1]), sampled)
    assert found[0] < 1 < found[1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    found = [0.2, 1.1, 0.9][::order]
    labels = ["point 0", "point 1", "point 2"][::order]
    assert surrogate.worst(found, labels) == (1.1, "point 1")


@pytest.mark.parametrize("found", [[], [0.5, float("nan")], [0.5, float("inf")]])
def test_worst_of_nothing_is_refused(found):
    with pytest.raises(surrogate.FitError):
        surrogate.worst(found, [f"point {index}" for index in range(len(found))])


# Stored samples

def write_sample(folder, values, set_name="tt"):
    """A points.csv and closed_form.csv of the given values, with figures from a smooth function."""
    folder.mkdir(parents=True, exist_ok=True)
    net_hash = hashlib.sha256(NET.read_bytes()).hexdigest()[:16]
    points, closed = [], []
    for index, point in enumerate(values):
        length = point["victim.length_um"]
        row = {"point": index, "status": "ok", "reason": ""} | {key: f"{value:.6g}" for key, value in point.items()}
        entry = {"point": index, "status": "ok", "reason": ""}
        for edge, scale in (("rise", 1.0), ("fall", 3.0)):
            row |= {f"peak_{edge}_v": f"{scale * length * 1e-3:.6g}", f"width_{edge}_ps": f"{100 + length:.6g}",
                    f"pushout_{edge}_ps": f"{scale * length / 2:.6g}"}
            entry |= {f"sampled_peak_{edge}_v": row[f"peak_{edge}_v"], f"peak_{edge}_v": f"{scale * length * 1.05e-3:.6g}",
                      f"sampled_width_{edge}_ps": row[f"width_{edge}_ps"], f"width_{edge}_ps": f"{95 + length:.6g}"}
        row |= {"net": "victim_2agg", "net_hash": net_hash, "set": set_name, "process": "tt", "vdd": "1.8", "temp": "25", "rc": "nom",
                "sections": "8", "seed": "7", "options": surrogate.expected_options({}), "ngspice": "45"}
        points.append(row)
        closed.append(entry | {"set": set_name, "set_hash": "0123456789ab"})
    (folder / "points.csv").write_text(sample.csv_text(points))
    (folder / "closed_form.csv").write_text(sample.csv_text(closed))
    return folder


def read(folder, values, set_name="tt"):
    return surrogate.read_sample(folder, netfile.load(NET), NET, thevenin.driver_set(set_name), "nom", {}, values)


def test_stored_sample_is_read(tmp_path):
    values = sample.latin_hypercube(netfile.load(NET), 4, 7)
    found = read(write_sample(tmp_path, values), values)
    assert found.labels[3] == f"{tmp_path.name} point 3"
    assert found.targets["peak_fall"][0] == pytest.approx(3 * values[0]["victim.length_um"], rel=1e-5)
    assert found.closed["pushout_rise"].tolist() == [0.0] * 4


def test_missing_points_file_is_refused(tmp_path):
    values = sample.latin_hypercube(netfile.load(NET), 4, 7)
    with pytest.raises(surrogate.FitError, match="points.csv"):
        read(tmp_path, values)


def test_missing_training_sample_is_refused_before_a_fit(tmp_path):
    with pytest.raises(surrogate.FitError, match="is missing; run deltanoise sample"):
        surrogate.fit(NET, count=4, out=tmp_path, store=tmp_path / "models", echo=lambda text: None)


@pytest.mark.parametrize("garble", ["binary", "cut", "figure", "closed form"])
def test_garbled_points_file_is_refused(tmp_path, garble):
    values = sample.latin_hypercube(netfile.load(NET), 4, 7)
    folder = write_sample(tmp_path, values)
    points = folder / "points.csv"
    if garble == "binary":
        points.write_bytes(b"\x00\x17garbage\n\x01,\x02\n")
    elif garble == "cut":
        points.write_text(points.read_text()[:200])
    elif garble == "figure":
        text = points.read_text().splitlines()
        header = text[0].split(",")
        cells = text[1].split(",")
        cells[header.index("width_rise_ps")] = "wide"
        points.write_text("\n".join([text[0], ",".join(cells)] + text[2:]) + "\n")
    else:
        (folder / "closed_form.csv").write_text((folder / "closed_form.csv").read_text().replace(",0123456789ab", ",x\n1,2", 1))
    with pytest.raises(surrogate.FitError):
        read(folder, values)


def test_points_of_another_set_are_refused(tmp_path):
    values = sample.latin_hypercube(netfile.load(NET), 4, 7)
    with pytest.raises(surrogate.FitError, match="set is ss, and 'tt' is asked for"):
        read(write_sample(tmp_path, values, "ss"), values)


def test_points_of_other_values_are_refused(tmp_path):
    net = netfile.load(NET)
    folder = write_sample(tmp_path, sample.latin_hypercube(net, 4, 7))
    with pytest.raises(surrogate.FitError, match="is asked for"):
        read(folder, sample.latin_hypercube(net, 4, 8))


# Models

def smooth_data(count, seed):
    net = netfile.load(NET)
    values = sample.latin_hypercube(net, count, seed)
    inputs = surrogate.unit_inputs(surrogate.input_spans(net), values)
    target = 100 + 50 * numpy.sin(4 * inputs[:, 0]) + 20 * numpy.sin(3 * inputs[:, 2])
    return values, inputs, target


def test_inputs_fill_the_unit_cube_on_a_log_scale():
    net = netfile.load(NET)
    spans = surrogate.input_spans(net)
    assert [span["log"] for span in spans] == [True, False, True, True]
    corners = [{span["key"]: span[end] for span in spans} for end in ("low", "high")]
    assert surrogate.unit_inputs(spans, corners).tolist() == [[0.0] * 4, [1.0] * 4]


def test_closed_form_is_kept_where_it_helps():
    values, inputs, target = smooth_data(40, 7)
    data = surrogate.Sample(None, [f"point {index}" for index in range(40)], values,
                            {key: target for key, *_ in surrogate.target_keys()},
                            {key: target + 1.0 for key, *_ in surrogate.target_keys()}, {}, {})
    chosen = surrogate.select(surrogate.input_spans(netfile.load(NET)), data, 7)
    assert chosen["pushout_rise"]["kept"] == "plain"
    assert chosen["width_rise"]["kept"] != "plain"
    assert chosen["width_rise"]["ratios"][chosen["width_rise"]["kept"]].max() < 0.1


def test_added_points_go_where_the_spread_is_largest():
    net = netfile.load(NET)
    spans = surrogate.input_spans(net)
    values, inputs, target = smooth_data(60, 7)
    short = [index for index in range(60) if inputs[index, 0] < 0.5]
    data = surrogate.Sample(None, [], [values[index] for index in short], {"width_rise": target[short]}, {"width_rise": 0 * target[short]},
                            {}, {})
    models = {"width_rise": surrogate.train("plain", inputs[short], 0 * target[short], target[short], 7)}
    candidates = sample.latin_hypercube(net, 200, surrogate.CANDIDATE_SEED)
    picks = surrogate.spread_picks(spans, data, models, ["width_rise"], candidates, [0, 1], 10)
    assert len(set(picks)) == 10 and not {0, 1} & set(picks)
    lengths = surrogate.unit_inputs(spans, [candidates[index] for index in picks])[:, 0]
    assert lengths[0] > 0.5 and numpy.count_nonzero(lengths > 0.5) >= 8


# Manifest

def stored_models(tmp_path, set_name="tt"):
    values, inputs, target = smooth_data(20, 7)
    model = surrogate.train("plain", inputs, 0 * target, target, 7)
    settings = {"set": set_name, "rc": "nom", "options": surrogate.expected_options({})}
    return surrogate.save(tmp_path, {"width_rise": model}, {"settings": settings}), inputs, model


def test_manifest_of_the_asked_set_is_read(tmp_path):
    path, inputs, model = stored_models(tmp_path)
    manifest, models = surrogate.load(path.parent, "tt")
    assert numpy.array_equal(models["width_rise"].predict(inputs, None), model.predict(inputs, None))


def test_manifest_of_another_set_is_refused(tmp_path):
    path, _, _ = stored_models(tmp_path, "ss")
    with pytest.raises(surrogate.FitError, match="set 'ss'"):
        surrogate.load(path.parent, "tt")


def test_manifest_of_other_options_is_refused(tmp_path):
    path, _, _ = stored_models(tmp_path)
    with pytest.raises(surrogate.FitError, match="options"):
        surrogate.load(path.parent, "tt", options={"method": "gear"})


def test_changed_model_file_is_refused(tmp_path):
    path, _, _ = stored_models(tmp_path)
    with open(path.parent / "width_rise.joblib", "ab") as stream:
        stream.write(b"\0")
    with pytest.raises(surrogate.FitError, match="changed"):
        surrogate.load(path.parent, "tt")


@pytest.mark.parametrize("text", ["", "{", "[]"])
def test_garbled_manifest_is_refused(tmp_path, text):
    (tmp_path / "manifest.json").write_text(text)
    with pytest.raises(surrogate.FitError):
        surrogate.load(tmp_path, "tt")


def test_versions_name_every_package_of_the_fit():
    assert set(surrogate.VERSIONED) | {"python"} == set(surrogate.versions())


# Settings of the bench's points

def test_seed_option_alone_is_left_out_of_the_settings():
    stored = {"set": "tt", "options": surrogate.expected_options({})}
    found = {"set": "tt", "options": "seed=1 " + surrogate.expected_options({})}
    assert surrogate.differences(stored, found, ("seed",)) == []
    assert surrogate.differences(stored, found) != []


@pytest.mark.parametrize("found", [{"set": "tt", "options": "seed=1 " + surrogate.expected_options({"reltol": "1e-3"})},
                                   {"set": "ss", "options": "seed=1 " + surrogate.expected_options({})}])
def test_other_settings_beside_the_seed_are_refused(found):
    stored = {"set": "tt", "options": surrogate.expected_options({})}
    assert len(surrogate.differences(stored, found, ("seed",))) == 1


def test_points_with_a_seed_option_are_read_when_it_is_left_out(tmp_path):
    values = sample.latin_hypercube(netfile.load(NET), 4, 7)
    folder = write_sample(tmp_path, values)
    points = folder / "points.csv"
    points.write_text(points.read_text().replace(surrogate.expected_options({}), "seed=1 " + surrogate.expected_options({})))
    with pytest.raises(surrogate.FitError, match="options"):
        read(folder, values)
    found = surrogate.read_sample(folder, netfile.load(NET), NET, thevenin.driver_set("tt"), "nom", {}, values, ("seed",))
    assert found.settings["options"].startswith("seed=1 ")


# Errors on the unseen points

def stored_errors(tmp_path, shift=0.0):
    keys = [key for key, *_ in surrogate.target_keys()]
    sampled = {key: numpy.array([100.0, 200.0, 40.0]) for key in keys}
    predicted = {key: sampled[key] + numpy.array([1.0, -3.0, shift]) for key in keys}
    errors = surrogate.Errors("victim_2agg", "tt", "rcnom_n120_seed7", sampled, predicted)
    return surrogate.write_errors(tmp_path / surrogate.ERRORS_FILE, errors), errors


def test_errors_are_read_back(tmp_path):
    path, errors = stored_errors(tmp_path, 0.5)
    found = surrogate.read_errors(path)
    for key, *_ in surrogate.target_keys():
        assert numpy.array_equal(found.predicted[key], errors.predicted[key])
    assert found.signed("peak_rise").tolist() == [1.0, -3.0, 0.5]
    assert found.signed("width_fall").tolist() == pytest.approx([0.2, -0.3, 0.25])


def test_missing_errors_file_is_refused(tmp_path):
    with pytest.raises(surrogate.FitError, match=surrogate.ERRORS_FILE):
        surrogate.read_errors(tmp_path / surrogate.ERRORS_FILE)


@pytest.mark.parametrize("garble", ["empty", "number", "figure", "cut"])
def test_garbled_errors_file_is_refused(tmp_path, garble):
    path, _ = stored_errors(tmp_path)
    lines = path.read_text().splitlines()
    if garble == "empty":
        path.write_text("")
    elif garble == "number":
        path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0] + ",nan"] + lines[3:]) + "\n")
    elif garble == "figure":
        path.write_text("\n".join(line for line in lines if ",pushout,fall," not in line) + "\n")
    else:
        path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 2)[0]] + lines[3:]) + "\n")
    with pytest.raises(surrogate.FitError):
        surrogate.read_errors(path)


def test_models_of_other_driver_models_are_refused():
    stored = {"set": "tt", "set_hash": "8901191d5d5d", "options": surrogate.expected_options({})}
    found = stored | {"set_hash": "0123456789ab"}
    assert surrogate.differences(stored, found, ("seed",)) == ["set_hash '8901191d5d5d' in the models against '0123456789ab'"]
