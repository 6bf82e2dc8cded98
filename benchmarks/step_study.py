"""Time-step study of the deck kinds."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deltanoise import convergence, netfile, receivers, sample, spice, thevenin
from deltanoise.sample import decks as sample_decks
from deltanoise.sample import points as sample_points
from deltanoise.thevenin import aggressor, edges, grid, holding, probes, sources

CORNERS = ("tt", "ss", "ff")
BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"
SEARCH_COUNT = 4

# The fastest point of victim_2agg: its shortest victim at the least spacing, both edges at 20 ps
NET = ROOT / "tests/cases/victim_2agg.yaml"
SAMPLE_VALUES = {"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 20.0, "stimulus.victim_slew_ps": 20.0}

# What each corner's decks are built from

def netlist_for(cell):
    return str(ROOT / "build/extracted" / f"{cell}.spice")


def context(corner, jobs):
    dset = thevenin.driver_set(corner)
    net = netfile.load(NET)
    cells = sorted({wire.driver.cell for wire in net.wires()})
    print(f"{corner}: holding parts of {len(cells)} cells and the edge part of buf_8", flush=True)
    holds = thevenin.need_holding(dset, cells=cells, netlist_for=netlist_for, jobs=jobs)
    edge_set = thevenin.characterise(dset, [BUF], netlist_for=netlist_for, jobs=jobs)
    return {"dset": dset, "header": thevenin.set_header(dset), "net": net, "holds": holds, "edges": edge_set}


def buf_holds(found):
    """Both held rails of buf_8 in the side states that its probes chose, as holding_parts builds them."""
    states = found["holds"]["cells"][BUF]["states"]
    devices = holding.devices_of(holding.netlist_text(netlist_for(BUF)), BUF)
    return [(BUF, rail, states[edge]["state"], probes.input_for("tt", BUF, states[edge]["state"], rail == "high"), devices)
            for rail, edge in (("low", "fall"), ("high", "rise"))]


# One deck of each kind: (deck job, figures of its result, step in ps)

def probe_job(found):
    plan = [(BUF, state, grid.probe_load_ff(BUF)) for state, _ in probes.sensitising_states("tt", BUF)]
    job = (probes.probe_deck(plan, found["header"], [netlist_for(BUF)]), probes.probe_figures, {"vdd": found["dset"].vdd, "count": len(plan)})
    return job, lambda values: probes.probe_states(plan, values["probes"]), grid.PROBE_STEP_PS


def aggressor_job(found):
    states = found["holds"]["cells"][BUF]["states"]
    estimate = max(states[edge]["ohm"] for edge in ("rise", "fall"))
    lightest = grid.loads_ff(BUF)[0]
    table = [(grid.SLEWS_PS[0], lightest, aggressor.edge_window_ns(grid.SLEWS_PS[0], lightest, estimate), grid.TAUS_PS)]
    check = [(slew, load, aggressor.edge_window_ns(slew, load, estimate), grid.CHECK_TAUS_PS) for slew, load in grid.check_points(BUF)]
    job = (aggressor.aggressor_deck(BUF, found["header"], netlist_for(BUF), states["fall"]["state"], table + check),
           aggressor.aggressor_figures, {"vdd": found["dset"].vdd, "points": table + check, "couple_ff": grid.COUPLE_FF})
    return job, lambda values: values["points"], grid.AGGRESSOR_STEP_PS


def rail_job(found):
    group = buf_holds(found)
    job = (holding.holding_deck(group, found["header"], [netlist_for(BUF)], found["dset"].vdd), holding.holding_figures,
           {"vdd": found["dset"].vdd, "holds": [(rail, devices) for _, rail, _, _, devices in group]})
    return job, lambda values: values["holds"], grid.RAIL_STEP_PS


def held_job(found):
    group = buf_holds(found)
    job = (holding.held_deck(group, found["header"], [netlist_for(BUF)]), holding.held_figures,
           {"vdd": found["dset"].vdd, "rails": [hold[1] for hold in group]})
    return job, lambda values: values["peaks_v"], grid.HOLD_STEP_PS


def linear_job(found):
    models = edges.circuit_models(found["edges"], BUF)
    group = [models[index] for index in sources.linear_groups(models)[0]]
    job = (sources.linear_deck(group), sources.linear_figures, {"count": len(group)})
    return job, lambda values: values["times_ps"], sources.linear_step_ps(group)


def receiver_job(found):
    pins = [receivers.Pin(INV, "A", (), level) for level in (0, 1)]
    (_, job), = receivers.receiver_decks(pins, found["header"], netlist_for, found["dset"].vdd)
    return job, lambda values: values["receivers"], receivers.RECEIVER_STEP_PS


JOBS = {"probe": probe_job, "aggressor": aggressor_job, "rail": rail_job, "held": held_job, "linear": linear_job,
        "receiver": receiver_job}


def sample_runs(contexts, factors, jobs):
    """Figures of the sample point at each corner and step factor, both passes, as points.csv holds them."""
    prepared = {}
    for corner, found in contexts.items():
        netlists = [netlist_for(cell) for cell in sorted({wire.driver.cell for wire in found["net"].wires()}
                                                       | {receiver.cell for _, receiver in sample_points._receivers(found["net"])})]
        drivers = sample.driver_figures(found["holds"])
        for factor in factors:
            with convergence.scaled("sample", factor):
                point = sample_points.prepare(found["net"], 0, SAMPLE_VALUES, "nom", drivers)
            prepared[(corner, factor)] = (point, netlists)

    def run(passes, aligns=None):
        keys = list(prepared)
        decks = [(sample_decks.deck([point], passes, contexts[corner]["header"], netlists, f"step study at {corner}, step {point.step_s * 1e12:g} ps",
                                    contexts[corner]["dset"].vdd, aligns and aligns[(corner, factor)]),
                  sample._measure, {"vdd": contexts[corner]["dset"].vdd, "points": [0], "runs": list(passes)})
                 for (corner, factor), (point, netlists) in prepared.items()]
        results = spice.run_many(decks, jobs)
        return {key: result.need(f"sample at {key[0]}")["points"][0] for key, result in zip(keys, results)}

    first = run(sample.FIRST_PASS)
    for key, record in first.items():
        if "failed" in record:
            raise spice.SpiceError(f"sample at {key[0]}, first pass: {record['failed']}")
    second = run(sample.SECOND_PASS, {key: sample.alignments([prepared[key][0]], {0: record}) for key, record in first.items()})
    found = {}
    for key, record in first.items():
        if "failed" in second[key]:
            raise spice.SpiceError(f"sample at {key[0]}, second pass: {second[key]['failed']}")
        merged = {"point": 0, "runs": record["runs"] | second[key]["runs"]}
        found[key] = (sample.figures(merged), prepared[key][0].step_s * 1e12)
    return found


def kind_runs(kind, contexts, factors, jobs):
    """{(corner, factor): (figures, step in ps)} of one kind's deck at each corner and step factor."""
    if kind == "sample":
        return sample_runs(contexts, factors, jobs)
    built = {}
    for corner, found in contexts.items():
        for factor in factors:
            with convergence.scaled(kind, factor):
                built[(corner, factor)] = JOBS[kind](found)
    started = time.monotonic()
    results = spice.run_many([job for job, _, _ in built.values()], jobs)
    print(f"{kind}: {len(built)} decks in {time.monotonic() - started:.0f} s", flush=True)
    return {key: (figures(result.need(f"{kind} at {key[0]}")), step) for (key, (_, figures, step)), result in zip(built.items(), results)}


# Search

def trial(kind, contexts, factor, jobs):
    """Whether a step of factor times the present one meets the limit at every corner, printing each corner."""
    runs = kind_runs(kind, contexts, (factor, factor * convergence.QUARTER), jobs)
    passed = True
    for corner in contexts:
        (coarse, step), (fine, quarter) = runs[(corner, factor)], runs[(corner, factor * convergence.QUARTER)]
        share, name = convergence.largest_move(coarse, fine)
        passed &= share <= convergence.LIMIT_SHARE
        print(f"{kind:<10} {corner:<3} step {step:9.4g} ps  quarter {quarter:9.4g} ps  largest move {100 * share:8.4f}%  {name}", flush=True)
    return passed


def search(kind, contexts, jobs):
    """Largest factor of the present step that meets the limit: halved from a step that misses, doubled from one
    that meets it, at most SEARCH_COUNT steps."""
    factor = 1.0
    passed = trial(kind, contexts, factor, jobs)
    best = factor if passed else None
    for _ in range(SEARCH_COUNT - 1):
        factor = factor * 2 if passed else factor / 2
        now = trial(kind, contexts, factor, jobs)
        if passed and not now:
            break
        if now:
            best = factor
            if not passed:
                break
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the largest step of each deck kind at which a run at a quarter of it "
                                     f"moves no figure by more than {100 * convergence.LIMIT_SHARE:g}%.")
    parser.add_argument("--kinds", default=",".join(list(JOBS) + ["sample"]), help="deck kinds, comma separated")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--no-search", action="store_true", help="compare the present step with its quarter only")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    contexts = {corner: context(corner, args.jobs) for corner in args.corners.split(",")}
    found = {}
    for kind in args.kinds.split(","):
        if args.no_search:
            found[kind] = 1.0 if trial(kind, contexts, 1.0, args.jobs) else None
        else:
            found[kind] = search(kind, contexts, args.jobs)
    for kind, factor in found.items():
        print(f"{kind:<10} " + ("no step within the search" if factor is None else f"{factor:g} of the present step"))
    return 0 if all(factor is not None for factor in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
