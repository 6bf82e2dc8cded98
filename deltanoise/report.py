"""Error histograms."""

import argparse
import csv
import io
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib.style
import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import surrogate

EDGES = ("rise", "fall")
STATUSES = ("ok", "failed", "refused")
MEASURES = ("peak_error", "width_error", "peak_time_error")
COLUMNS = ["point", "status", "net", "set"] + [f"{measure}_{edge}_pct" for measure in MEASURES for edge in EDGES]
NAME = re.compile(r"^[\w.+-]+$")

# Figure geometry
SIZE_INCHES = (11.0, 8.0)
DPI = 100
BINS = 40


class ReportError(Exception):
    pass


@dataclass
class Table:
    net: str
    set: str
    sample: str
    errors: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)


def _number(text, path, line, point, column):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = None
    if value is None or not math.isfinite(value):
        raise ReportError(f"{path}: line {line} (point {point}): {column} is {text!r}, not a number")
    return value


def read(path):
    """The ok errors of one closed_form.csv by column, with the count of each status."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error
    reader = csv.DictReader(io.StringIO(text))
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise ReportError(f"{path}: missing column {', '.join(missing)}")

    # Collect the rows
    names = {"net": set(), "set": set()}
    errors = {column: [] for column in COLUMNS[4:]}
    counts = dict.fromkeys(STATUSES, 0)
    for line, row in enumerate(reader, 2):
        point = row["point"]
        if None in row or None in row.values():
            raise ReportError(f"{path}: line {line} (point {point}): {len(reader.fieldnames)} fields expected")
        if row["status"] not in STATUSES:
            raise ReportError(f"{path}: line {line} (point {point}): status {row['status']!r} is not "
                              f"{', '.join(STATUSES[:-1])} or {STATUSES[-1]}")
        counts[row["status"]] += 1
        for key in names:
            names[key].add(row[key])
        if row["status"] == "ok":
            for column in errors:
                errors[column].append(_number(row[column], path, line, point, column))

    # Check the names
    if not sum(counts.values()):
        raise ReportError(f"{path}: no point")
    for key, found in names.items():
        if len(found) > 1:
            raise ReportError(f"{path}: rows name more than one {key} ({', '.join(sorted(found))})")
        if not NAME.match(next(iter(found))):
            raise ReportError(f"{path}: {key} {next(iter(found))!r} is not a plain name")
    sample = path.resolve().parent.name
    return Table(net=names["net"].pop(), set=names["set"].pop(), sample=sample, errors=errors, counts=counts)


def worst(values):
    """The value of largest magnitude with its sign, the first of a tie."""
    return max(values, key=abs)


def summary(values, label=""):
    if not values:
        return f"{label}no ok point"
    return (f"{label}{len(values)} points\n{label}worst {worst(values):+.2f}%\n"
            f"{label}median {statistics.median(values):+.2f}%")


def _span(values, bound=0.0):
    largest = max([abs(value) for value in values] + [bound])
    return 1.1 * largest if largest else 1.0


def figure(table, bound_pct=10.0):
    """A figure of the peak errors against the bound, and of the width and peak-time errors below them. Each
    row shares one x range over both edges, and the statistics and legends stand beside the panels, clear of
    the bars and the bound lines."""
    chart = Figure(figsize=SIZE_INCHES, dpi=DPI)
    FigureCanvasAgg(chart)
    axes = chart.subplots(2, len(EDGES), squeeze=False)
    chart.suptitle(f"Closed-form error, net {table.net}, set {table.set}, sample {table.sample}")
    chart.text(0.5, 0.93, f"{table.counts['ok']} ok, {table.counts['failed']} failed, "
               f"{table.counts['refused']} refused", ha="center")
    peak_span = _span([value for edge in EDGES for value in table.errors[f"peak_error_{edge}_pct"]], bound_pct)
    lower_span = _span([value for edge in EDGES for measure in MEASURES[1:] for value in table.errors[f"{measure}_{edge}_pct"]])

    for column, edge in enumerate(EDGES):
        # Draw the peak error and its bound
        values = table.errors[f"peak_error_{edge}_pct"]
        panel = axes[0][column]
        panel.hist(values, bins=BINS, range=(-peak_span, peak_span), color="tab:blue")
        for side in (-bound_pct, bound_pct):
            panel.axvline(side, color="tab:red", linestyle="--")
        panel.set_xlim(-peak_span, peak_span)
        panel.set_title(f"peak error, {edge} (bound {bound_pct:g}%)")
        panel.set_xlabel("error of the ngspice peak (%)")
        _beside(panel, summary(values))

        # Draw width and peak time without a bound
        width = table.errors[f"width_error_{edge}_pct"]
        peak_time = table.errors[f"peak_time_error_{edge}_pct"]
        panel = axes[1][column]
        panel.hist(width, bins=BINS, range=(-lower_span, lower_span), histtype="step", color="tab:green", label="width")
        panel.hist(peak_time, bins=BINS, range=(-lower_span, lower_span), histtype="step", color="tab:purple", label="peak time")
        panel.set_xlim(-lower_span, lower_span)
        panel.set_title(f"width and peak-time error, {edge} (no bound)")
        panel.set_xlabel("error of the ngspice value (%)")
        panel.legend(loc="lower left", bbox_to_anchor=(1.02, 0.0), borderaxespad=0.0, fontsize="small")
        _beside(panel, summary(width, "width ") + "\n" + summary(peak_time, "time  "))

    # Count whole points
    for panel in chart.axes:
        panel.set_ylabel("points")
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
    chart.tight_layout(rect=(0, 0, 1, 0.92))
    return chart


def _beside(panel, text):
    panel.text(1.02, 1.0, text, transform=panel.transAxes, va="top", ha="left", family="monospace", fontsize="small")


def _output(table, out_folder):
    return Path(out_folder) / f"closed_form_{table.net}_{table.set}_{table.sample}.png"


def _check_bound(bound_pct):
    if isinstance(bound_pct, bool) or not isinstance(bound_pct, (int, float)) or not (
            math.isfinite(bound_pct) and bound_pct > 0):
        raise ReportError(f"bound {bound_pct!r} %: not a positive number")


def _save(table, out, bound_pct):
    out.parent.mkdir(parents=True, exist_ok=True)

    # Draw in matplotlib's default style and leave the software name out of the PNG, so that neither a local
    # matplotlibrc nor the version changes the bytes
    with matplotlib.style.context("default"):
        figure(table, bound_pct).savefig(out, format="png", dpi=DPI, metadata={"Software": None})
    return out


def draw(path, out_folder="build/reports", bound_pct=10.0):
    """Draw one closed_form.csv as out_folder/closed_form_NET_SET_SAMPLE.png and return that path."""
    _check_bound(bound_pct)
    table = read(path)
    return _save(table, _output(table, out_folder), bound_pct)


def surrogate_figure(errors):
    """A figure of the surrogate's errors on the unseen points, a row for each of peak, width and push-out
    and a column for each edge, with the bound drawn."""
    chart = Figure(figsize=(SIZE_INCHES[0], 10.0), dpi=DPI)
    FigureCanvasAgg(chart)
    rows = surrogate.FIGURES
    axes = chart.subplots(len(rows), len(EDGES), squeeze=False)
    chart.suptitle(f"Surrogate error on the unseen points, net {errors.net}, set {errors.set}, trained on {errors.sample}")
    for row, (name, _) in enumerate(rows):
        bound = surrogate.PEAK_BOUND_MV if name == "peak" else 1.0
        span = _span([value for edge in EDGES for value in errors.signed(f"{name}_{edge}")], bound)
        for column, edge in enumerate(EDGES):
            values = errors.signed(f"{name}_{edge}")
            panel = axes[row][column]
            panel.hist(values, bins=BINS, range=(-span, span), color="tab:blue")
            for side in (-bound, bound):
                panel.axvline(side, color="tab:red", linestyle="--")
            panel.set_xlim(-span, span)
            if name == "peak":
                panel.set_title(f"peak, {edge} (bound {bound:g} mV)")
                panel.set_xlabel("surrogate minus ngspice (mV)")
                unit = " mV"
            else:
                panel.set_title(f"{name}, {edge} (bound 1)")
                panel.set_xlabel(f"error over max({surrogate.SHARE:.0%} of ngspice, {surrogate.FLOOR_PS:g} ps)")
                unit = ""
            magnitude = numpy.abs(values)
            _beside(panel, f"{len(values)} points\nworst {worst(list(values)):+.3g}{unit}\nmedian |e| {numpy.median(magnitude):.3g}{unit}")
            panel.set_ylabel("points")
            panel.yaxis.set_major_locator(MaxNLocator(integer=True))
    chart.tight_layout(rect=(0, 0, 1, 0.95))
    return chart


def draw_surrogate(errors, out_folder="build/reports"):
    """Draw the errors of one surrogate as out_folder/surrogate_NET_SET_SAMPLE.png and return that path."""
    for name in (errors.net, errors.set, errors.sample):
        if not NAME.match(name):
            raise ReportError(f"{name!r} is not a plain name")
    out = Path(out_folder) / f"surrogate_{errors.net}_{errors.set}_{errors.sample}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    with matplotlib.style.context("default"):
        surrogate_figure(errors).savefig(out, format="png", dpi=DPI, metadata={"Software": None})
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise report",
                                     description="Draw every closed_form.csv under the runs folder as histograms.")
    parser.add_argument("--runs", default="build/runs", help="runs folder, searched for NET/SET/SAMPLE/closed_form.csv")
    parser.add_argument("--out", default="build/reports", help="folder of the PNG files")
    parser.add_argument("--bound", type=float, default=10.0, help="peak error bound in percent")
    parser.add_argument("--models", default=str(surrogate.MODELS), help=f"models folder, searched for NET/SET/SAMPLE/{surrogate.ERRORS_FILE}")
    args = parser.parse_args(argv)
    _check_bound(args.bound)

    # Find the comparisons
    runs = Path(args.runs)
    if not runs.is_dir():
        raise ReportError(f"{runs}: no such folder")
    paths = sorted(runs.rglob("closed_form.csv"))
    if not paths:
        raise ReportError(f"{runs}: no closed_form.csv found")

    # Read every file before drawing any
    tables = [read(path) for path in paths]
    outputs = {}
    for path, table in zip(paths, tables):
        out = _output(table, args.out)
        if out in outputs:
            raise ReportError(f"{path}: would overwrite {out}, drawn from {outputs[out]}")
        outputs[out] = path

    # Read the surrogates' errors, where a fit has stored them
    models = Path(args.models)
    stored = [surrogate.read_errors(path) for path in sorted(models.rglob(surrogate.ERRORS_FILE))] if models.is_dir() else []
    if not stored:
        print(f"no {surrogate.ERRORS_FILE} under {models}; no surrogate to draw", file=sys.stderr, flush=True)

    # Draw them in path order
    for table, out in zip(tables, outputs):
        print(f"wrote {_save(table, out, args.bound)}", flush=True)
    for errors in stored:
        print(f"wrote {draw_surrogate(errors, args.out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
