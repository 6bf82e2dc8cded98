"""Transistor-level sampling of coupled nets."""

import argparse
import csv
import hashlib
import io
import re
import sys
import time
from pathlib import Path

import numpy
from scipy.stats import qmc

from .. import arguments, kit, netfile, spice, thevenin, wires
from ..fourpi import nets
from ..files import write_atomically
from .decks import (EDGE_START_S, FIRST_PASS, GLITCH_RUNS, QUIET_INPUT, RUN_SETS, RUNS, SECOND_PASS, SETTLE_COUNT, StandIn, _active,
                    _cell_pins, _parameter, _scaled, _stimulus, _tie_nodes, cell_lines, deck, edges_of, element_lines, input_level,
                    probe_nodes, quiet_rail, run_names, stand_in_lines)
from .measurement import PROBES, RETURN_SHARE, _data_name, _measure, delay_figures, glitch_figures, run_plan
from .points import (STEP_SHARE, Layout, Point, SampleError, _checked_name, _length, _overlap, _overlap_span, _receiver_loads,
                     _receivers, _spacing, _span, check_passive, layout, prepare, settle_time, track_positions)

EDGES = ("rise", "fall")

# Points of one deck: the models load once per deck
POINTS_PER_DECK = 10


# An option's name and value go into a folder name, so they are held to these characters
OPTION_TEXT = re.compile(r"[A-Za-z0-9.+-]+")

# Columns of points.csv that must match before a sample is written over another
SETTINGS = ("net_hash", "process", "vdd", "temp", "rc", "seed", "options", "sections", "ngspice")


# Sampling

def latin_hypercube(net, count, seed):
    """count points of the net's sampled values, Latin hypercube with the given seed."""
    sampled = net.sampled()
    if count < 1:
        raise SampleError("a sample needs at least one point")
    if not sampled:
        return [{} for _ in range(count)]
    unit = qmc.LatinHypercube(d=len(sampled), seed=seed).random(count)
    return [{key: float(span.low + share * (span.high - span.low)) for (key, span), share in zip(sampled, row)} for row in unit]


def driver_figures(data):
    """Per cell of a set, the resistances that size the windows (the larger Rd and the larger swing resistance
    of the two rails' curves) with the larger output capacitance, and each rail's Rd and output capacitance."""
    found = {}
    for cell, entry in data["cells"].items():
        holds = entry["hold"]
        found[cell] = {"rd_ohm": max(hold["rd_ohm"] for hold in holds.values()),
                       "settle_ohm": max(thevenin.swing_resistance(hold["curve"]) for hold in holds.values()),
                       "output_ff": max(hold["output_ff"] for hold in holds.values()),
                       "rails": {rail: {"rd_ohm": hold["rd_ohm"], "output_ff": hold["output_ff"]} for rail, hold in holds.items()}}
    return found


def quiet_ratios(point, record, drivers):
    """Equivalent over coupling capacitance of each quiet line, by the 4-pi reduction at the time constant
    of the aggressor edge measured at the coupling node, with the line held by its own rail's Rd."""
    found = {}
    if "failed" in record:
        return found
    for wire in point.net.aggressors:
        if wire.role != "quiet":
            continue
        held = drivers[wire.driver.cell]["rails"][quiet_rail(wire)]
        load = (_receiver_loads(point.net, point.found)[point.found.ends[wire.name]] + held["output_ff"]) * 1e-15

        # Split the quiet line at its node nearest the victim's coupling node
        count = len([name for name in point.found.inductors if name.startswith(f"L{wire.name}_")])
        position = int(point.found.coupling_nodes["victim"].rpartition("_")[2]) / count * point.net.victim.length_um
        node = f"{wire.name}_{round(position / _length(wire, point.net) * count)}"
        for edge in EDGES:
            tau = record["runs"][f"glitch_{edge}"]["aggressor_tau_ps"] * 1e-12
            found[f"ceq_over_cc_{wire.name}_{edge}"] = nets.quiet_ratio(point.found, wire.name, node, held["rd_ohm"], load, tau)
    return found


def batches(points, size=POINTS_PER_DECK):
    return [points[start:start + size] for start in range(0, len(points), size)]


def alignments(points, records):
    """{point: {run: crossing times}} that align the switching runs of each point from its first-pass record."""
    aligns = {}
    for point in points:
        runs = records[point.index]["runs"]
        aligns[point.index] = {
            "switching_rise": {"victim_ps": runs["quiet_rise"]["victim_node_ps"], "aggressor_ps": runs["glitch_fall"]["aggressor_node_ps"]},
            "switching_fall": {"victim_ps": runs["quiet_fall"]["victim_node_ps"], "aggressor_ps": runs["glitch_rise"]["aggressor_node_ps"]},
        }
    return aligns


def run_points(points, header, netlists, vdd, title, jobs=None, stand_in=None, progress=None, per_deck=POINTS_PER_DECK, runs="all"):
    """Passes over prepared points, two for all six runs and one for the glitch runs only; returns a record
    per point, failed or with its runs."""
    glitch_only = run_names(runs) == GLITCH_RUNS
    first_runs, stage = (GLITCH_RUNS, "glitch pass") if glitch_only else (FIRST_PASS, "first pass")
    records = {}
    total = len(points)

    # Run the glitch runs of every point, and the quiet-delay runs unless the sample is glitch-only
    groups = batches(points, per_deck)
    decks = [(deck(group, first_runs, header, netlists, f"{title}, {stage}, points {group[0].index} to {group[-1].index}", vdd,
                   stand_in=stand_in), _measure, {"vdd": vdd, "points": [point.index for point in group], "runs": list(first_runs)})
             for group in groups]
    counted = {"first": 0, "done": 0}

    def first_done(index, result):
        counted["first"] += len(groups[index])
        if progress:
            progress(stage, counted["first"], total)

    results = spice.run_many(decks, jobs, first_done)
    texts = [spice.pruned(text) for text, _, _ in decks]
    for group, result in zip(groups, results):
        for point in group:
            records[point.index] = {"point": point.index, "failed": f"deck failed: {result.failed}"} if result.failed else None
        if not result.failed:
            for record in result.values["points"]:
                records[record["point"]] = record
    if glitch_only:
        return [records[point.index] for point in points], texts

    # Align the switching runs from the first pass
    ready = [point for point in points if "failed" not in records[point.index]]
    aligns = alignments(ready, records)
    groups = batches(ready, per_deck)
    decks = [(deck(group, SECOND_PASS, header, netlists, f"{title}, second pass, points {group[0].index} to {group[-1].index}", vdd,
                   aligns, stand_in), _measure, {"vdd": vdd, "points": [point.index for point in group], "runs": list(SECOND_PASS)})
             for group in groups]

    def second_done(index, result):
        counted["done"] += len(groups[index])
        if progress:
            progress("second pass", counted["done"], len(ready))

    results = spice.run_many(decks, jobs, second_done)
    for group, result in zip(groups, results):
        for point in group:
            if result.failed:
                records[point.index] = {"point": point.index, "failed": f"deck failed: {result.failed}"}
        if not result.failed:
            for record in result.values["points"]:
                if "failed" in record:
                    records[record["point"]] = record
                else:
                    records[record["point"]]["runs"] |= record["runs"]
    return [records[point.index] for point in points], texts


def figures(record, runs="all"):
    """Named figures of one point's runs, push-out included when the delay runs ran."""
    names = run_names(runs)
    ran = record["runs"]
    missing = [name for name in names if name not in ran]
    if missing:
        raise SampleError(f"point {record.get('point')} lacks the runs {', '.join(missing)} of a sample of {runs} runs")
    found = {}
    for edge in EDGES:
        glitch = ran[f"glitch_{edge}"]
        found |= {f"peak_{edge}_v": glitch["peak_v"], f"peak_time_{edge}_ps": glitch["peak_time_ps"], f"width_{edge}_ps": glitch["width_ps"],
                  f"aggressor_tau_{edge}_ps": glitch["aggressor_tau_ps"]}
        if f"quiet_{edge}" not in names:
            continue
        quiet, switching = ran[f"quiet_{edge}"], ran[f"switching_{edge}"]
        found |= {f"quiet_delay_{edge}_ps": quiet["delay_ps"], f"switching_delay_{edge}_ps": switching["delay_ps"],
                  f"pushout_{edge}_ps": switching["delay_ps"] - quiet["delay_ps"],
                  f"crossings_quiet_{edge}": quiet["crossings"], f"crossings_switching_{edge}": switching["crossings"]}
    return found


FIGURES = [f"{name}_{edge}_{unit}" for edge in EDGES for name, unit in (("peak", "v"), ("peak_time", "ps"), ("width", "ps"),
                                                                         ("quiet_delay", "ps"), ("switching_delay", "ps"), ("pushout", "ps"),
                                                                         ("aggressor_tau", "ps"))]
COUNTS = [f"crossings_{kind}_{edge}" for edge in EDGES for kind in ("quiet", "switching")]


def sample(net_path, corner="tt", models=None, rc="nom", count=120, seed=7, options=None, jobs=None, out="build/runs",
           sets="build/thevenin", sections=None, netlist_for=None, header=None, echo=print, per_deck=POINTS_PER_DECK, runs="all",
           values=None, folder=None):
    """Sample a net at one set and RC corner, all six runs or the glitch runs only, write points.csv, and
    return its path and the rows. values and folder replace the Latin hypercube and the folder that count
    and seed name, for points that were chosen rather than drawn."""
    # Check every input before anything is simulated
    options = arguments.checked_options(options)
    if values is not None:
        count = len(values)
    if count < 1:
        raise SampleError(f"a sample needs at least one point, not {count}")
    if jobs is not None and jobs < 1:
        raise SampleError(f"a sample needs at least one worker, not {jobs}")
    if per_deck < 1:
        raise SampleError(f"a deck needs at least one point, not {per_deck}")
    if seed < 0:
        raise SampleError(f"a seed is at least 0, not {seed}")
    net = netfile.load(net_path)
    if not any(wire.role == "active" for wire in net.aggressors):
        raise SampleError(f"{net.name} has no active aggressor, so it has no glitch or switching run to sample")
    if rc not in wires.RC_CORNERS:
        raise SampleError(f"unknown RC corner {rc!r}; known: {', '.join(wires.RC_CORNERS)}")
    run_names(runs)
    dset = thevenin.driver_set(corner, models)
    folder = Path(folder) if folder else run_folder(out, net.name, dset.name, rc, count, seed, options, runs)
    named = netlist_for or (lambda cell: Path("build/extracted") / f"{cell}.spice")
    cells = sorted({wire.driver.cell for wire in net.wires()} | {receiver.cell for _, receiver in _receivers(net)})
    netlists = []
    for cell in cells:
        path = Path(named(cell)).resolve()
        if not path.is_file():
            raise SampleError(f"extracted netlist {path} is missing; run deltanoise extract first")
        netlists.append(str(path))

    # Size the windows from the holding part of the drivers' models, which is all that the sampler reads
    data = thevenin.need_holding(dset, sets, cells=sorted({wire.driver.cell for wire in net.wires()}), netlist_for=netlist_for,
                                 jobs=jobs, progress=echo)
    for line in thevenin.misses(data):
        echo(f"driver model outside its bound or window: {line}")
    drivers = driver_figures(data)
    header = header or thevenin.set_header(dset, options)

    # Draw the points and size each one's window and step
    values = latin_hypercube(net, count, seed) if values is None else values
    points = [prepare(net, index, point, rc, drivers, sections) for index, point in enumerate(values)]
    only = ", glitch runs only" if runs == "glitch" else ""
    echo(f"sample {net.name} {dset.name} rc {rc}: {count} points, seed {seed}, "
         f"{len(batches(points, per_deck))} decks of at most {per_deck} points a pass{only}")

    def progress(stage, done, total):
        width = 30
        filled = round(width * done / total) if total else width
        echo(f"sample {net.name} {dset.name}: {stage} [{'#' * filled}{'.' * (width - filled)}] {done}/{total} points")

    records, texts = run_points(points, header, netlists, dset.vdd, f"{net.name} at {dset.name}, rc {rc}", jobs, progress=progress,
                                per_deck=per_deck, runs=runs)
    settings = spice.settings_of(texts[0])
    path = folder / "points.csv"
    net_hash = hashlib.sha256(Path(net_path).read_bytes()).hexdigest()[:16]
    rows = table_rows(net, points, records, settings, dset, rc, seed, drivers, net_hash, runs)
    text = csv_text(rows)
    check_settings(path, text)
    write_atomically(path, text)
    failed = [row for row in rows if row["status"] != "ok"]
    return path, rows, failed


def run_folder(out, net_name, set_name, rc, count, seed, options=None, runs="all"):
    """Folder of one sample, named by every setting that changes its figures and by a glitch-only run."""
    run_names(runs)
    changed = {}
    for key, value in (options or {}).items():
        for text in (str(key), str(value)):
            if not OPTION_TEXT.fullmatch(text):
                raise SampleError(f"option {key}={value}: {text!r} may hold only letters, digits, '.', '+' and '-'")
        if spice.DEFAULT_OPTIONS.get(key) != str(value):
            changed[key] = value
    name = f"rc{rc}_n{count}_seed{seed}" + ("_glitch" if runs == "glitch" else "")
    name += "".join(f"_{key}-{changed[key]}" for key in sorted(changed))
    return Path(out) / net_name / set_name / name


def settings_in(text):
    """Settings of a sample as its points.csv text gives them: each column's values and the count of points."""
    rows = list(csv.DictReader(io.StringIO(text)))
    found = {name: ", ".join(sorted({row.get(name) or "" for row in rows})) for name in SETTINGS}
    found["points"] = str(len(rows))
    return found


def check_settings(path, text):
    """Refuse to write a sample over a points.csv of other settings, such as one run before a default changed."""
    if not path.is_file():
        return
    old, new = settings_in(path.read_text()), settings_in(text)
    changed = [f"{name} {old[name]!r} there against {new[name]!r} now" for name in new if old[name] != new[name]]
    if changed:
        raise SampleError(f"{path} holds a sample of other settings ({', '.join(changed)}); move it away to sample again")


def table_rows(net, points, records, settings, dset, rc, seed, drivers, net_hash, runs="all"):
    rows = []
    keys = [key for key, _ in net.sampled()]
    quiet = [f"ceq_over_cc_{wire.name}_{edge}" for wire in net.aggressors if wire.role == "quiet" for edge in EDGES]
    for point, record in zip(points, records):
        row = {"point": point.index, "status": "failed" if "failed" in record else "ok", "reason": record.get("failed", "")}
        row |= {key: point.values[key] for key in keys}
        found = {} if "failed" in record else figures(record, runs)
        row |= {name: found.get(name, "") for name in FIGURES + COUNTS}
        ratios = quiet_ratios(point, record, drivers)
        row |= {name: ratios.get(name, "") for name in quiet}
        row |= {"step_ps": point.step_s * 1e12, "settle_ps": point.settle_s * 1e12, "delay_settle_ps": point.delay_settle_s * 1e12, "net": net.name, "net_hash": net_hash, "set": dset.name,
                "process": settings["process"], "vdd": settings["vdd"], "temp": settings["temp"], "rc": rc,
                "sections": len([name for name in point.found.inductors if name.startswith("Lvictim_")]), "seed": seed,
                "options": " ".join(f"{key}={value}" for key, value in settings["options"].items()), "ngspice": spice.version()}
        rows.append(row)
    return rows


def csv_text(rows):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    return stream.getvalue()


def summary(rows):
    """Median, least and greatest of each figure over the points that ran; a figure of a run left out of the
    sample is named as not run."""
    lines = [f"{'figure':<24} {'median':>10} {'least':>10} {'greatest':>10}"]
    good = [row for row in rows if row["status"] == "ok"]
    extra = [name for name in (rows[0] if rows else {}) if name.startswith("ceq_over_cc_")]
    for name in FIGURES + COUNTS + extra:
        empty = [row["point"] for row in good if row[name] == ""]

        # Refuse a figure that is empty at only some of the points that ran
        if empty and len(empty) < len(good):
            raise SampleError(f"{name} is empty at {len(empty)} of the {len(good)} points that ran, first point {empty[0]}")
        if empty:
            lines.append(f"{name:<24} {'not run':>10}")
            continue
        values = numpy.array([float(row[name]) for row in good])
        if values.size:
            lines.append(f"{name:<24} {numpy.median(values):>10.4g} {values.min():>10.4g} {values.max():>10.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise sample", description="Sample a net at transistor level.")
    parser.add_argument("--net", required=True, help="net file")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--models", choices=kit.PROCESSES, help="process section, keeping the corner's supply and temperature")
    parser.add_argument("--rc", default="nom", choices=wires.RC_CORNERS)
    parser.add_argument("--n", type=arguments.at_least(1), default=120, help="number of points")
    parser.add_argument("--seed", type=arguments.at_least(0), default=7)
    arguments.add_option_argument(parser)
    parser.add_argument("--jobs", type=arguments.at_least(1))
    parser.add_argument("--out", default="build/runs",
                        help="runs folder; the sample goes to OUT/NET/SET/rcRC_nN_seedS[_glitch][_NAME-VALUE...]/points.csv")
    parser.add_argument("--per-deck", type=arguments.at_least(1), default=POINTS_PER_DECK, help="points of one deck")
    parser.add_argument("--runs", default="all", choices=sorted(RUN_SETS),
                        help="all six runs of each point, or the two glitch runs only in one pass")
    args = parser.parse_args(argv)
    options = arguments.parse_options(args.option)
    start = time.monotonic()
    path, rows, failed = sample(args.net, args.corner, args.models, args.rc, args.n, args.seed, options, args.jobs, args.out,
                                per_deck=args.per_deck, runs=args.runs)
    print(summary(rows))
    print(f"wrote {path} in {time.monotonic() - start:.0f} s on {args.jobs or spice.cores()} workers")
    if failed:
        for row in failed:
            print(f"point {row['point']} failed: {row['reason']}", file=sys.stderr)
        raise SampleError(f"{len(failed)} of {len(rows)} points failed, first point {failed[0]['point']}")
    return 0
