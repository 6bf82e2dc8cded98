"""Surrogate fit of sampled nets."""

import argparse
import csv
import hashlib
import io
import json
import math
import platform
import statistics
import sys
import time
import warnings
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

import joblib
import numpy
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from sklearn.model_selection import KFold

from . import arguments, closed_form, kit, netfile, report, sample, spice, thevenin, wires
from .files import write_atomically
from .predict import net_file

EDGES = ("rise", "fall")
FIGURES = (("peak", "v"), ("width", "ps"), ("pushout", "ps"))
VARIANTS = ("plain", "input", "mean")

# The closed form gives a peak and a width, and no push-out
CLOSED_FORM_FIGURES = ("peak", "width")

# Bounds on the unseen points
PEAK_BOUND_MV = 15.0
SHARE = 0.05
FLOOR_PS = 2.0

# Added points: cross-validation must keep this share of every bound in hand
MARGIN = 0.2
FOLDS = 5
ADDED = 30
ROUNDS = 2
CANDIDATES = 1000
CANDIDATE_SEED = 4001

UNSEEN_COUNT = 30
UNSEEN_SEED = 1031
RESTARTS = 3
CLOSED_FORM_COLUMNS = ("point", "status", "reason", "set", "set_hash")
VERSIONED = ("numpy", "scipy", "scikit-learn", "joblib")
MODELS = Path("build/models")


class FitError(Exception):
    pass


# Bounds and worst errors

def allowance(name, sampled):
    """The error that a figure may have at each point, in mV for the peak and in ps otherwise."""
    sampled = numpy.asarray(sampled, dtype=float)
    if name == "peak":
        return numpy.full(sampled.shape, PEAK_BOUND_MV)
    return numpy.maximum(SHARE * numpy.abs(sampled), FLOOR_PS)


def ratios(name, predicted, sampled):
    """Each point's error over its allowance; 1 is the bound."""
    return numpy.abs(numpy.asarray(predicted, dtype=float) - sampled) / allowance(name, sampled)


def worst(found, labels):
    """The largest ratio and the point that has it, refused when there is none to pick or one is not a number."""
    found = numpy.asarray(found, dtype=float)
    if found.size == 0 or found.size != len(labels) or not numpy.all(numpy.isfinite(found)):
        raise FitError("no error to pick the worst from")
    index = int(numpy.argmax(found))
    return float(found[index]), labels[index]


def target_keys():
    return [(f"{name}_{edge}", name, unit, edge) for name, unit in FIGURES for edge in EDGES]


def variants_of(name):
    return VARIANTS if name in CLOSED_FORM_FIGURES else VARIANTS[:1]


def in_units(unit, value):
    return value * 1e3 if unit == "v" else value


# Inputs

def input_spans(net):
    """Each sampled value with its range, lengths and slews on a log scale."""
    spans = []
    for key, span in net.sampled():
        logarithmic = key.endswith("length_um") or key.endswith("slew_ps")
        if logarithmic and span.low <= 0:
            raise FitError(f"{net.name}: {key} is scaled logarithmically, so its range must lie above 0")
        spans.append({"key": key, "low": span.low, "high": span.high, "log": logarithmic})
    return spans


def unit_inputs(spans, values):
    """Points scaled to the unit cube of the net's ranges."""
    columns = []
    for span in spans:
        value = numpy.array([point[span["key"]] for point in values], dtype=float)
        if span["log"]:
            columns.append(numpy.log(value / span["low"]) / math.log(span["high"] / span["low"]))
        else:
            columns.append((value - span["low"]) / (span["high"] - span["low"]))
    return numpy.column_stack(columns)


# Samples

@dataclass
class Sample:
    folder: Path
    labels: list
    values: list
    targets: dict
    closed: dict
    settings: dict
    hashes: dict


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def expected_options(options):
    return " ".join(f"{key}={value}" for key, value in (spice.DEFAULT_OPTIONS | dict(options)).items())


def options_without(text, ignored):
    """An options column as a dict, without the ignored names."""
    found = {}
    for word in str(text).split():
        key, _, value = word.partition("=")
        found[key.lower()] = value
    return {key: value for key, value in found.items() if key not in ignored}


def differences(stored, found, ignored=()):
    """The settings in which a sample differs from the models' training sample, options compared without
    the ignored names."""
    changed = []
    for name in sorted(set(stored) | set(found)):
        if name == "options":
            if options_without(stored.get(name), ignored) != options_without(found.get(name), ignored):
                changed.append(f"options {stored.get(name)!r} in the models against {found.get(name)!r}")
        elif stored.get(name) != found.get(name):
            changed.append(f"{name} {stored.get(name)!r} in the models against {found.get(name)!r}")
    return changed


def read_closed_form(path):
    """Rows of a closed_form.csv, refused when missing, empty, without a needed column or misnumbered."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows:
        raise FitError(f"{path}: holds no point")
    missing = [name for name in CLOSED_FORM_COLUMNS if name not in rows[0]]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    if [row["point"] for row in rows] != [str(index) for index in range(len(rows))]:
        raise FitError(f"{path}: the points are not numbered 0 to {len(rows) - 1}")
    return rows


def read_sample(folder, net, net_path, dset, rc, options, values, ignored=()):
    """A stored sample with its closed form, checked against the asked set, RC corner and options (without
    the ignored option names) and against the values that its points were drawn with."""
    points_path, closed_path = Path(folder) / "points.csv", Path(folder) / "closed_form.csv"
    try:
        rows = closed_form.read_points(points_path)
    except closed_form.ClosedFormError as error:
        raise FitError(str(error)) from error
    if len(rows) != len(values):
        raise FitError(f"{points_path}: holds {len(rows)} points, and {len(values)} are asked for")
    first = rows[0]
    net_hash = file_hash(net_path)[:16]
    for name, wanted in (("net", net.name), ("net_hash", net_hash), ("set", dset.name), ("rc", rc), ("options", expected_options(options))):
        found = {row.get(name) for row in rows}
        if name == "options" and len(found) == 1:
            same = options_without(next(iter(found)), ignored) == options_without(wanted, ignored)
        else:
            same = found == {wanted}
        if not same:
            raise FitError(f"{points_path}: {name} is {', '.join(sorted(map(str, found)))}, and {wanted!r} is asked for")
    for row, drawn in zip(rows, values):
        if row["status"] != "ok":
            raise FitError(f"{points_path}: point {row['point']} {row['status']}: {row['reason']}")
        for key, value in drawn.items():
            if row.get(key) != f"{value:.6g}":
                raise FitError(f"{points_path}: point {row['point']} has {key} {row.get(key)!r}, and {value:.6g} is asked for")

    # Check that the closed form belongs to these points
    closed_rows = read_closed_form(closed_path)
    if len(closed_rows) != len(rows):
        raise FitError(f"{closed_path}: holds {len(closed_rows)} points, and {points_path} holds {len(rows)}")
    refused = [row for row in closed_rows if row["status"] != "ok"]
    if refused:
        raise FitError(f"{closed_path}: point {refused[0]['point']} {refused[0]['status']}: {refused[0]['reason']}")
    try:
        targets, closed = figures_of(rows, closed_rows, points_path, closed_path)
    except closed_form.ClosedFormError as error:
        raise FitError(str(error)) from error
    settings = {name: first[name] for name in ("net", "net_hash", "set", "process", "vdd", "temp", "rc", "options", "sections", "ngspice")}
    settings["set_hash"] = closed_rows[0]["set_hash"]
    labels = [f"{Path(folder).name} point {row['point']}" for row in rows]
    return Sample(Path(folder), labels, list(values), targets, closed, settings,
                  {"points": file_hash(points_path), "closed_form": file_hash(closed_path)})


def figures_of(rows, closed_rows, points_path, closed_path):
    """The sampled figures and the closed form's, in mV and ps, by figure and edge."""
    targets, closed = {}, {}
    for key, name, unit, edge in target_keys():
        column = f"{name}_{edge}_{unit}"
        targets[key] = numpy.array([in_units(unit, closed_form.number(row, column, points_path)) for row in rows])
        if name not in CLOSED_FORM_FIGURES:
            closed[key] = numpy.zeros(len(rows))
            continue
        sampled = numpy.array([in_units(unit, closed_form.number(row, f"sampled_{column}", closed_path)) for row in closed_rows])
        if not numpy.allclose(sampled, targets[key], rtol=1e-5, atol=0.0):
            raise FitError(f"{closed_path}: its sampled {column} is not that of {points_path}; run deltanoise predict again")
        closed[key] = numpy.array([in_units(unit, closed_form.number(row, column, closed_path)) for row in closed_rows])
    return targets, closed


class Simulator:
    """The sampler and the closed form of one net at one set, for points that are missing."""

    def __init__(self, net_path, dset, corner, models, rc, options, jobs, echo):
        self.net_path, self.dset, self.corner, self.models = net_path, dset, corner, models
        self.rc, self.options, self.jobs, self.echo = rc, options, jobs, echo
        self.net = netfile.load(net_path)
        self.data = None
        self.seconds = {"transistor": 0.0, "transistor_points": 0, "closed_form": 0.0, "closed_form_points": 0}

    def sample(self, folder, seed, values):
        start = time.perf_counter()
        _, _, failed = sample.sample(self.net_path, self.corner, self.models, self.rc, seed=seed, options=self.options, jobs=self.jobs,
                                     values=values, folder=folder, echo=self.echo)
        if failed:
            raise FitError(f"{folder / 'points.csv'}: {len(failed)} points failed, first point {failed[0]['point']}: {failed[0]['reason']}")
        self.seconds["transistor"] += time.perf_counter() - start
        self.seconds["transistor_points"] += len(values)

    def closed_form(self, folder, values):
        if self.data is None:
            drivers = sorted({wire.driver.cell for wire in self.net.wires()})
            active = sorted({wire.driver.cell for wire in self.net.aggressors if wire.role == "active"})
            self.data = thevenin.need_edges(self.dset, drivers, active, jobs=self.jobs, progress=self.echo)
        rows, seconds = closed_form.predictions(self.net_path, folder / "points.csv", self.dset, self.data,
                                                thevenin.set_header(self.dset, self.options),
                                                lambda cell: Path("build/extracted") / f"{cell}.spice", self.jobs, values=values)
        closed_form.write(rows, folder / "closed_form.csv")
        self.seconds["closed_form"] += seconds * len(values)
        self.seconds["closed_form_points"] += len(values)
        self.echo(f"fit: wrote {folder / 'closed_form.csv'}; the closed form took {1e3 * seconds:.0f} ms a point")

    def stored(self, folder, seed, values, run=True):
        """A sample read from folder, simulated first where its points or its closed form are missing."""
        folder = Path(folder)
        if not (folder / "points.csv").is_file():
            if not run:
                raise FitError(f"{folder / 'points.csv'} is missing; run deltanoise sample --net {self.net_path} with the same settings first")
            self.sample(folder, seed, values)
        if not (folder / "closed_form.csv").is_file():
            self.closed_form(folder, values)
        return read_sample(folder, self.net, self.net_path, self.dset, self.rc, self.options, values)


def joined(samples):
    return Sample(None, [label for part in samples for label in part.labels], [value for part in samples for value in part.values],
                  {key: numpy.concatenate([part.targets[key] for part in samples]) for key, *_ in target_keys()},
                  {key: numpy.concatenate([part.closed[key] for part in samples]) for key, *_ in target_keys()}, samples[0].settings, {})


# Models

def regressor(dimensions, seed):
    kernel = ConstantKernel(1.0, (1e-3, 1e3)) * Matern(numpy.ones(dimensions), (1e-2, 1e2), nu=2.5) + WhiteKernel(1e-4, (1e-8, 1e-1))
    return GaussianProcessRegressor(kernel, normalize_y=True, n_restarts_optimizer=RESTARTS, random_state=seed)


@dataclass
class Model:
    """A Gaussian process on the unit inputs, with the closed form as an extra input or as its mean."""

    variant: str
    regressor: GaussianProcessRegressor
    span: tuple = None

    def design(self, inputs, closed):
        if self.variant != "input":
            return inputs
        low, high = self.span
        return numpy.column_stack([inputs, (closed - low) / (high - low)])

    def predict(self, inputs, closed, spread=False):
        offset = closed if self.variant == "mean" else 0.0
        if spread:
            value, deviation = self.regressor.predict(self.design(inputs, closed), return_std=True)
            return value + offset, deviation
        return self.regressor.predict(self.design(inputs, closed)) + offset


def train(variant, inputs, closed, target, seed):
    span = None
    if variant == "input":
        span = (float(closed.min()), float(closed.max()))
        if not span[1] > span[0]:
            raise FitError("the closed form is the same at every training point, so it cannot be an input")
    model = Model(variant, regressor(inputs.shape[1] + (variant == "input"), seed), span)

    # Expect some hyperparameters at their bounds (the white noise of a smooth figure, say), which is no failure
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        model.regressor.fit(model.design(inputs, closed), target - (closed if variant == "mean" else 0.0))
    return model


def cross_validated(variant, inputs, closed, target, seed):
    predicted = numpy.empty_like(target)
    for kept, left in KFold(FOLDS, shuffle=True, random_state=seed).split(inputs):
        model = train(variant, inputs[kept], closed[kept], target[kept], seed)
        predicted[left] = model.predict(inputs[left], closed[left])
    return predicted


def select(spans, data, seed):
    """Per figure and edge, each variant's cross-validated ratios and the variant kept: the closed form only
    where it lowers the worst ratio of the plain model."""
    inputs = unit_inputs(spans, data.values)
    found = {}
    for key, name, _, _ in target_keys():
        results = {}
        for variant in variants_of(name):
            predicted = cross_validated(variant, inputs, data.closed[key], data.targets[key], seed)
            results[variant] = ratios(name, predicted, data.targets[key])
        kept = min(results, key=lambda variant: results[variant].max())
        found[key] = {"kept": kept, "ratios": results}
    return found


# Added points

def spread_picks(spans, data, models, keys, candidates, taken, count):
    """Indices of count candidates where the spread of the models of keys, over each one's allowance, is
    largest, each pick conditioning the next."""
    grid = unit_inputs(spans, candidates)
    inputs = unit_inputs(spans, data.values)
    conditioned = {}
    for key in keys:
        # Take the spread of a model with the closed form as input from its plain model, because the closed
        # form of every candidate would cost more than the whole fit
        model = models[key]
        if model.variant == "input":
            model = models[f"{key}:plain"]
        name = key.split("_")[0]
        mean = model.predict(grid, numpy.zeros(len(grid)))
        conditioned[key] = {"kernel": model.regressor.kernel_, "inputs": inputs,
                            "targets": data.targets[key] - (data.closed[key] if model.variant == "mean" else 0.0),
                            "allowance": allowance(name, mean), "mean": mean}
    picks = []
    for _ in range(count):
        score = numpy.zeros(len(grid))
        for entry in conditioned.values():
            entry["fixed"] = GaussianProcessRegressor(entry["kernel"], optimizer=None, normalize_y=True)
            entry["fixed"].fit(entry["inputs"], entry["targets"])
            _, deviation = entry["fixed"].predict(grid, return_std=True)
            score = numpy.maximum(score, deviation / entry["allowance"])
        score[list(taken) + picks] = -numpy.inf
        pick = int(numpy.argmax(score))
        picks.append(pick)

        # Condition on the pick with the model's own mean, which leaves the spread elsewhere as a real point would
        for entry in conditioned.values():
            entry["inputs"] = numpy.vstack([entry["inputs"], grid[pick]])
            entry["targets"] = numpy.append(entry["targets"], entry["fixed"].predict(grid[pick:pick + 1])[0])
    return picks


# Errors on the unseen points

ERRORS_FILE = "unseen_errors.csv"
ERROR_COLUMNS = ("net", "set", "sample", "point", "figure", "edge", "sampled", "predicted")


@dataclass
class Errors:
    """Sampled and predicted figures of the unseen points by figure and edge, in mV and ps."""

    net: str
    set: str
    sample: str
    sampled: dict
    predicted: dict

    def signed(self, key):
        """Each point's error, in mV for the peak and over its allowance otherwise."""
        name = key.split("_")[0]
        error = self.predicted[key] - self.sampled[key]
        return error if name == "peak" else error / allowance(name, self.sampled[key])


def predictions(models, spans, data):
    inputs = unit_inputs(spans, data.values)
    return {key: numpy.asarray(models[key].predict(inputs, data.closed[key]), dtype=float) for key, *_ in target_keys()}


def write_errors(path, errors):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(ERROR_COLUMNS)
    for key, name, _, edge in target_keys():
        for index, (sampled, predicted) in enumerate(zip(errors.sampled[key], errors.predicted[key])):
            writer.writerow([errors.net, errors.set, errors.sample, index, name, edge, repr(float(sampled)), repr(float(predicted))])
    write_atomically(Path(path), stream.getvalue())
    return Path(path)


def read_errors(path):
    """An errors file, refused when missing, empty, short of a figure or edge, or holding a value that is not
    a number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    reader = csv.DictReader(io.StringIO(text))
    missing = [name for name in ERROR_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)}")
    found, names = {}, {"net": set(), "set": set(), "sample": set()}
    for line, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise FitError(f"{path}: line {line}: {len(ERROR_COLUMNS)} fields expected")
        for name in names:
            names[name].add(row[name])
        key = f"{row['figure']}_{row['edge']}"
        pair = []
        for column in ("sampled", "predicted"):
            try:
                value = float(row[column])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise FitError(f"{path}: line {line}: {column} is {row[column]!r}, not a number")
            pair.append(value)
        found.setdefault(key, []).append(pair)
    keys = [key for key, *_ in target_keys()]
    if sorted(found) != sorted(keys):
        raise FitError(f"{path}: holds {', '.join(sorted(found)) or 'no figure'}, not {', '.join(keys)}")
    if len({len(rows) for rows in found.values()}) != 1:
        raise FitError(f"{path}: the figures hold different counts of points")
    for name, values in names.items():
        if len(values) != 1:
            raise FitError(f"{path}: rows name more than one {name}")
    arrays = {key: numpy.array(rows) for key, rows in found.items()}
    return Errors(names["net"].pop(), names["set"].pop(), names["sample"].pop(),
                  {key: rows[:, 0] for key, rows in arrays.items()}, {key: rows[:, 1] for key, rows in arrays.items()})


# Manifest

def versions():
    found = {"python": platform.python_version()}
    for name in VERSIONED:
        found[name] = metadata.version(name)
    return found


def save(folder, models, manifest, errors=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if errors is not None:
        write_errors(folder / ERRORS_FILE, errors)
    files = {}
    for key, model in models.items():
        path = folder / f"{key}.joblib"
        joblib.dump(model, path)
        files[key] = {"file": path.name, "sha256": file_hash(path)}
    manifest = manifest | {"files": files}
    write_atomically(folder / "manifest.json", json.dumps(manifest, indent=2, sort_keys=True) + "\n")
    return folder / "manifest.json"


def load(folder, set_name, rc="nom", options=None):
    """The models of a manifest, refused when it is missing or garbled, of another set, RC corner or
    options, or when a model file has changed since it was written."""
    path = Path(folder) / "manifest.json"
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(manifest, dict) or not isinstance(manifest.get("settings"), dict) or not isinstance(manifest.get("files"), dict):
        raise FitError(f"{path}: not a manifest of surrogate models")
    settings = manifest["settings"]
    for name, wanted in (("set", set_name), ("rc", rc), ("options", expected_options(options or {}))):
        if settings.get(name) != wanted:
            raise FitError(f"{path}: models of {name} {settings.get(name)!r}, and {wanted!r} is asked for")
    models = {}
    for key, entry in manifest["files"].items():
        model_path = Path(folder) / entry["file"]
        if not model_path.is_file() or file_hash(model_path) != entry["sha256"]:
            raise FitError(f"{model_path}: missing or changed since {path} was written")
        models[key] = joblib.load(model_path)
    return manifest, models


# Fit

def fit(net_path, corner="tt", models=None, rc="nom", count=120, seed=7, options=None, jobs=None, out="build/runs", store=MODELS,
        unseen_count=UNSEEN_COUNT, unseen_seed=UNSEEN_SEED, echo=print):
    """Fit, check on the unseen points and store the models; returns the manifest's path."""
    options = arguments.checked_options(options)
    if unseen_seed == seed:
        raise FitError(f"the unseen points need a seed of their own, not the training seed {seed}")
    if rc not in wires.RC_CORNERS:
        raise FitError(f"unknown RC corner {rc!r}; known: {', '.join(wires.RC_CORNERS)}")
    net = netfile.load(net_path)
    dset = thevenin.driver_set(corner, models)
    spans = input_spans(net)
    simulator = Simulator(net_path, dset, corner, models, rc, options, jobs, echo)

    # Read the training sample
    folder = sample.run_folder(out, net.name, dset.name, rc, count, seed, options)
    samples = [simulator.stored(folder, seed, sample.latin_hypercube(net, count, seed), run=False)]
    candidates = sample.latin_hypercube(net, CANDIDATES, CANDIDATE_SEED)
    taken, added, fit_seconds = [], [], 0.0

    # Select the variants, adding points while cross-validation keeps too little margin
    for round_ in range(ROUNDS + 1):
        data = joined(samples)
        start = time.perf_counter()
        chosen = select(spans, data, seed)
        inputs = unit_inputs(spans, data.values)
        fitted = {}
        for key, name, _, _ in target_keys():
            for variant in variants_of(name):
                fitted[f"{key}:{variant}"] = train(variant, inputs, data.closed[key], data.targets[key], seed)
            fitted[key] = fitted[f"{key}:{chosen[key]['kept']}"]
        fit_seconds += time.perf_counter() - start
        echo(f"fit {net.name} {dset.name}: {len(data.values)} training points, cross-validated worst over the bound")
        for key, *_ in target_keys():
            found = chosen[key]["ratios"]
            text = "  ".join(f"{variant} {found[variant].max():.3f}" for variant in found)
            echo(f"fit:   {key:<13} {text}  kept {chosen[key]['kept']}")
        short = [key for key, *_ in target_keys() if chosen[key]["ratios"][chosen[key]["kept"]].max() > 1 - MARGIN]
        if not short or round_ == ROUNDS:
            break
        echo(f"fit: {', '.join(short)} keep less than {MARGIN:.0%} margin; adding {ADDED} points (round {round_ + 1} of at most {ROUNDS})")
        start = time.perf_counter()
        picks = spread_picks(spans, data, fitted, short, candidates, taken, ADDED)
        fit_seconds += time.perf_counter() - start
        taken += picks
        values = [candidates[index] for index in picks]
        added.append({"round": round_ + 1, "for": short, "candidates": picks})
        samples.append(simulator.stored(folder / f"added{round_ + 1}", CANDIDATE_SEED, values))

    # Predict the unseen points, which no choice above has read
    unseen_folder = sample.run_folder(out, net.name, dset.name, rc, unseen_count, unseen_seed, options)
    unseen = simulator.stored(unseen_folder, unseen_seed, sample.latin_hypercube(net, unseen_count, unseen_seed))
    unseen_inputs = unit_inputs(spans, unseen.values)
    start = time.perf_counter()
    kept = predictions(fitted, spans, unseen)
    predict_seconds = (time.perf_counter() - start) / len(unseen.values)

    # Draw the kept models' errors, a miss as well
    errors = Errors(net.name, dset.name, folder.name, unseen.targets, kept)
    echo(f"fit: histogram {report.draw_surrogate(errors)}")

    # Report every variant on the unseen points, and hold the kept one to the bound
    echo(f"{'figure':<13} {'variant':<7} {'cv worst':>8} {'worst':>7} {'median':>7} {'error':>9}  worst point")
    results, missed = {}, []
    for key, name, unit, edge in target_keys():
        for variant in variants_of(name):
            predicted = fitted[f"{key}:{variant}"].predict(unseen_inputs, unseen.closed[key])
            found = ratios(name, predicted, unseen.targets[key])
            largest, label = worst(found, unseen.labels)
            index = unseen.labels.index(label)
            error = predicted[index] - unseen.targets[key][index]
            mark = "*" if variant == chosen[key]["kept"] else " "
            echo(f"{key:<13} {variant:<6}{mark} {chosen[key]['ratios'][variant].max():>8.3f} {largest:>7.3f} {statistics.median(found):>7.3f} "
                 f"{error:>+6.2f} {'mV' if unit == 'v' else 'ps'}  {label}")
            results[f"{key}:{variant}"] = {"worst": largest, "median": float(statistics.median(found)), "point": label,
                                           "cv_worst": float(chosen[key]["ratios"][variant].max())}
            if mark == "*" and largest > 1:
                missed.append(f"{name} {edge} at {label} ({largest:.3f} of its bound)")
    transistor = simulator.seconds["transistor"] / max(simulator.seconds["transistor_points"], 1)
    echo(f"fit: {fit_seconds:.1f} s to fit, {1e3 * predict_seconds:.3f} ms a point to predict, {len(taken)} points added"
         + (f", {transistor:.2f} s a point at transistor level on {jobs or spice.cores()} workers" if simulator.seconds["transistor_points"] else ""))
    if missed:
        raise FitError(f"the surrogate misses its bound on the unseen points, so no model is saved: {'; '.join(missed)}")

    # Store the kept models with their manifest
    manifest = {"net": net.name, "settings": samples[0].settings, "seed": seed, "random_state": seed, "unseen_seed": unseen_seed,
                "training": [{"folder": str(part.folder), "points": len(part.values)} | part.hashes for part in samples],
                "unseen": {"folder": str(unseen.folder)} | unseen.hashes, "inputs": spans, "candidates": {"count": CANDIDATES, "seed": CANDIDATE_SEED},
                "added": added, "variants": {key: chosen[key]["kept"] for key, *_ in target_keys()}, "results": results,
                "fit_s": fit_seconds, "predict_ms_per_point": 1e3 * predict_seconds, "versions": versions()}
    path = save(Path(store) / net.name / dset.name / folder.name, {key: fitted[key] for key, *_ in target_keys()}, manifest, errors)
    echo(f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise fit", description="Fit the surrogate of a sampled net and hold it to its unseen points.")
    parser.add_argument("--net", required=True, help="net file, or the name of one in tests/cases")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--models", choices=kit.PROCESSES, help="process section, keeping the corner's supply and temperature")
    parser.add_argument("--rc", default="nom", choices=wires.RC_CORNERS)
    parser.add_argument("--n", type=arguments.at_least(1), default=120, help="points of the training sample")
    parser.add_argument("--seed", type=arguments.at_least(0), default=7, help="seed of the training sample and of the fit")
    parser.add_argument("--unseen-n", type=arguments.at_least(1), default=UNSEEN_COUNT)
    parser.add_argument("--unseen-seed", type=arguments.at_least(0), default=UNSEEN_SEED)
    arguments.add_option_argument(parser)
    parser.add_argument("--jobs", type=arguments.at_least(1))
    parser.add_argument("--out", default="build/runs", help="runs folder of the samples")
    parser.add_argument("--store", default=str(MODELS), help="models folder; the models go to STORE/NET/SET/rcRC_nN_seedS[_NAME-VALUE...]/")
    args = parser.parse_args(argv)
    fit(net_file(args.net), args.corner, args.models, args.rc, args.n, args.seed, arguments.parse_options(args.option), args.jobs,
        args.out, args.store, args.unseen_n, args.unseen_seed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
