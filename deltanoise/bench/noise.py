"""Sign-off bench: the closed form against transistor-level runs of the nets."""

import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import closed_form, netfile, report, sample, spice, surrogate, thevenin
from .thevenin import environment, signoff_corner

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# Surrogate of victim_2agg as make test fits it, held to the unseen points at tt
SURROGATE_NET = "victim_2agg"
SURROGATE = sample.run_folder(ROOT / surrogate.MODELS, SURROGATE_NET, "tt", "nom", 120, 7)

# Unseen points of victim_2agg, which the surrogate is held to as well
UNSEEN_SEED = 1031
UNSEEN_COUNT = 30

SHIELDED_SEED = 7
SHIELDED_COUNT = 20

# Every other net file with an active aggressor at tt, glitch runs only
NET_SEED = 1035
NET_COUNT = 10

# A few points of every such net file at each extreme corner, glitch runs only
CORNER_SEED = 1033
CORNER_COUNT = 5


@dataclass(frozen=True)
class Sample:
    label: str
    net: str
    count: int
    seed: int
    runs: str


def active_nets(folder=CASES):
    """Names of the net files that have an active aggressor; ring segments have none and are left out."""
    return sorted(path.stem for path in Path(folder).glob("*.yaml")
                  if any(wire.role == "active" for wire in netfile.load(path).aggressors))


def samples(corner_name, folder=CASES):
    nets = active_nets(folder)
    if corner_name == "tt":
        found = [Sample("unseen", "victim_2agg", UNSEEN_COUNT, UNSEEN_SEED, "all"),
                 Sample("quiet_shielded", "quiet_shielded", SHIELDED_COUNT, SHIELDED_SEED, "glitch")]
        held = {item.net for item in found}
        return found + [Sample(net, net, NET_COUNT, NET_SEED, "glitch") for net in nets if net not in held]
    return [Sample("corner" if net == "victim_2agg" else f"corner_{net}", net, CORNER_COUNT, CORNER_SEED, "glitch") for net in nets]


def figures(label, rows):
    """Worst and median error of peak, width and peak time over both edges, in percent."""
    found = {}
    for name, _ in closed_form.FIGURES:
        values = [value for edge in closed_form.EDGES for value in closed_form.errors(rows, name, edge)]
        found[f"closed_form_{name}_error_pct_{label}"] = closed_form.worst(values)
        found[f"closed_form_{name}_median_pct_{label}"] = statistics.median(values)
        for edge in closed_form.EDGES:
            found[f"closed_form_{name}_error_pct_{label}_{edge}"] = closed_form.worst(closed_form.errors(rows, name, edge))
    found[f"closed_form_points_{label}"] = sum(row["status"] == "ok" for row in rows)
    found[f"closed_form_pending_points_{label}"] = sum(bool(row["pending"]) for row in rows)
    return found


def header_options(header):
    """Options of sign-off's header followed by the bench's own, as the decks record them."""
    return spice.options_of(Path(header).read_text() + "\n" + spice.options_line())


def run(item, corner_name, text, netlist, data, jobs, options):
    """Simulate one sample, put the closed form beside it, draw it, and return its figures and its folder."""
    net_path = CASES / f"{item.net}.yaml"
    dset = thevenin.driver_set(corner_name)
    started = time.monotonic()

    # Name the folder by the header's options as well, so that a sample of the fit's is never written over
    folder = sample.run_folder(ROOT / "build" / "runs", item.net, dset.name, "nom", item.count, item.seed, options, item.runs)
    path, rows, failed = sample.sample(net_path, corner_name, count=item.count, seed=item.seed, jobs=jobs, netlist_for=lambda cell: netlist,
                                       header=text, runs=item.runs, echo=lambda line: print(line, file=sys.stderr), folder=folder)
    simulated = time.monotonic() - started
    if failed:
        raise SystemExit(f"noise bench: {len(failed)} points of {item.net} failed at transistor level, "
                         f"first point {failed[0]['point']}: {failed[0]['reason']}")
    table, seconds = closed_form.predictions(net_path, path, dset, data, text, lambda cell: netlist, jobs)
    closed_form.write(table, path.parent / "closed_form.csv")
    drawn = report.draw(path.parent / "closed_form.csv")
    print(f"noise bench: {item.net} {corner_name} {item.count} points, histogram {drawn}", file=sys.stderr)
    print(closed_form.summary(table), file=sys.stderr)
    refused = [row for row in table if row["status"] == "refused"]
    if refused:
        raise SystemExit(f"noise bench: the closed form refused {len(refused)} points of {item.net}, "
                         f"first point {refused[0]['point']}: {refused[0]['reason']}")
    return figures(item.label, table) | {f"closed_form_ms_per_point_{item.label}": 1e3 * seconds,
                                         f"sample_seconds_per_point_{item.label}": simulated / item.count}, folder


# Surrogate

def same_points(first, second, keys):
    """Refuse two points files whose points differ in any sampled value."""
    try:
        rows = [closed_form.read_points(path) for path in (first, second)]
    except closed_form.ClosedFormError as error:
        raise surrogate.FitError(str(error)) from error
    if len(rows[0]) != len(rows[1]):
        raise surrogate.FitError(f"{first} holds {len(rows[0])} points and {second} {len(rows[1])}")
    for one, other in zip(*rows):
        for key in keys:
            if one.get(key) != other.get(key):
                raise surrogate.FitError(f"point {one['point']} has {key} {one.get(key)!r} in {first} and {other.get(key)!r} in {second}")


def driver_hash(dset, text, netlist, jobs):
    """Hash of the driver models that the closed form of the surrogate's net reads, as the fit hashed them.
    The bench's own set holds every cell, so its hash would differ from the fit's with the same parts."""
    net = netfile.load(CASES / f"{SURROGATE_NET}.yaml")
    drivers = sorted({wire.driver.cell for wire in net.wires()})
    active = sorted({wire.driver.cell for wire in net.aggressors if wire.role == "active"})
    data = thevenin.need_edges(dset, drivers, active, header=text, netlist_for=lambda cell: netlist, jobs=jobs,
                               progress=lambda line: print(line, file=sys.stderr))
    return data["hash"][:12]


def surrogate_errors(folder, dset, set_hash, store=SURROGATE):
    """The stored surrogate's figures on the bench's unseen points, with the points read, refused when the
    model is missing or changed, or its settings, driver models or unseen points are not the bench's."""
    net_path = CASES / f"{SURROGATE_NET}.yaml"
    net = netfile.load(net_path)
    manifest, models = surrogate.load(store, dset.name)
    keys = [key for key, _ in net.sampled()]
    if manifest.get("unseen_seed") != UNSEEN_SEED:
        raise surrogate.FitError(f"{store}: held to unseen points of seed {manifest.get('unseen_seed')}, not {UNSEEN_SEED}")
    if manifest.get("inputs") != surrogate.input_spans(net):
        raise surrogate.FitError(f"{store}: fitted on other inputs than those of {net_path}")
    if sorted(models) != sorted(key for key, *_ in surrogate.target_keys()):
        raise surrogate.FitError(f"{store}: holds models {', '.join(sorted(models))}")

    # Leave the seed out of the settings, because sign-off's header sets it and no deck draws a random number
    ignored = spice.SEED_OPTIONS
    values = sample.latin_hypercube(net, UNSEEN_COUNT, UNSEEN_SEED)
    data = surrogate.read_sample(folder, net, net_path, dset, "nom", {}, values, ignored)
    changed = surrogate.differences(manifest["settings"], data.settings | {"set_hash": set_hash}, ignored)
    if changed:
        raise surrogate.FitError(f"{store}: {'; '.join(changed)}")
    same_points(ROOT / manifest["unseen"]["folder"] / "points.csv", folder / "points.csv", keys)
    return data, surrogate.predictions(models, manifest["inputs"], data)


def surrogate_figures(data, predicted):
    """Worst peak error in mV and worst width and push-out error over their allowance, per edge."""
    lines = {}
    for key, name, _, edge in surrogate.target_keys():
        if name == "peak":
            found = numpy.abs(predicted[key] - data.targets[key])
            lines[f"surrogate_peak_error_mv_{edge}"], label = surrogate.worst(found, data.labels)
        else:
            found = surrogate.ratios(name, predicted[key], data.targets[key])
            lines[f"surrogate_{name}_ratio_{edge}"], label = surrogate.worst(found, data.labels)
        print(f"noise bench: surrogate {key} worst at {label}, median {numpy.median(found):.3g}", file=sys.stderr)
    return lines


def swap_margin(targets, index):
    """How far apart a point's rise and fall are, over the allowance, at its closest figure."""
    return min(abs(targets[f"{name}_rise"][index] - targets[f"{name}_fall"][index]) / surrogate.allowance(name, targets[f"{name}_rise"][index])
               for name, _ in surrogate.FIGURES)


def second_run(data, predicted, corner_name, text, netlist, work):
    """Simulate again, alone in its own deck, the unseen point whose edges differ most, and return the
    surrogate's worst error there over the allowance, the point and its swap margin."""
    index = max(range(len(data.values)), key=lambda point: swap_margin(data.targets, point))
    path, rows, failed = sample.sample(CASES / f"{SURROGATE_NET}.yaml", corner_name, seed=UNSEEN_SEED, values=[data.values[index]],
                                       folder=Path(work) / "second_point", per_deck=1, header=text, netlist_for=lambda cell: netlist,
                                       jobs=1, echo=lambda line: print(line, file=sys.stderr))
    if failed:
        raise SystemExit(f"noise bench: the second run of unseen point {index} failed: {failed[0]['reason']}")
    found = []
    for key, name, unit, edge in surrogate.target_keys():
        second = surrogate.in_units(unit, closed_form.number(rows[0], f"{name}_{edge}_{unit}", path))
        ratio = abs(predicted[key][index] - second) / float(surrogate.allowance(name, second))
        print(f"noise bench: unseen point {index} {key}: surrogate {predicted[key][index]:.4g}, second run {second:.4g}, "
              f"bench {data.targets[key][index]:.4g}", file=sys.stderr)
        found.append(ratio)
    return max(found), index, swap_margin(data.targets, index)


def main():
    text, netlist, corner_name = signoff_corner("noise")
    jobs = int(os.environ.get("DELTANOISE_JOBS", "0")) or None
    data = thevenin.need_set(thevenin.driver_set(corner_name), header=text, netlist_for=lambda cell: netlist, jobs=jobs,
                             progress=lambda line: print(line, file=sys.stderr))
    options = header_options(environment("SIGNOFF_HEADER"))
    lines, folders = {}, {}
    for item in samples(corner_name):
        found, folders[item.label] = run(item, corner_name, text, netlist, data, jobs, options)
        lines |= found

    # Hold the surrogate to the unseen points at tt
    if corner_name == "tt":
        try:
            dset = thevenin.driver_set(corner_name)
            unseen, predicted = surrogate_errors(folders["unseen"], dset, driver_hash(dset, text, netlist, jobs))
        except surrogate.FitError as error:
            raise SystemExit(f"noise bench: surrogate of {SURROGATE_NET}: {error}") from error
        lines |= surrogate_figures(unseen, predicted)
        ratio, index, margin = second_run(unseen, predicted, corner_name, text, netlist, environment("DELTANOISE_WORK"))
        lines |= {"surrogate_second_run_ratio": ratio, "surrogate_second_run_point": index, "surrogate_second_run_swap_margin": margin}
    lines["cores"] = spice.cores()
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
