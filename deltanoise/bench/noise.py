"""Sign-off bench: the closed form against transistor-level runs of the nets."""

import os
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import closed_form, netfile, report, sample, spice, thevenin
from .thevenin import signoff_corner

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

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


def run(item, corner_name, text, netlist, data, jobs):
    """Simulate one sample, put the closed form beside it, draw it, and return its figures."""
    net_path = CASES / f"{item.net}.yaml"
    dset = thevenin.driver_set(corner_name)
    started = time.monotonic()
    path, rows, failed = sample.sample(net_path, corner_name, count=item.count, seed=item.seed, jobs=jobs, netlist_for=lambda cell: netlist,
                                       header=text, runs=item.runs, echo=lambda line: print(line, file=sys.stderr))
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
                                         f"sample_seconds_per_point_{item.label}": simulated / item.count}


def main():
    text, netlist, corner_name = signoff_corner("noise")
    jobs = int(os.environ.get("DELTANOISE_JOBS", "0")) or None
    data = thevenin.need_set(thevenin.driver_set(corner_name), header=text, netlist_for=lambda cell: netlist, jobs=jobs,
                             progress=lambda line: print(line, file=sys.stderr))
    lines = {}
    for item in samples(corner_name):
        lines |= run(item, corner_name, text, netlist, data, jobs)
    lines["cores"] = spice.cores()
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
