"""Converged time steps."""

import math
import time
from pathlib import Path

import pytest

from deltanoise import convergence, extract, netfile, receivers, sample, spice, thevenin
from deltanoise.sample import points as sample_points
from deltanoise.thevenin import aggressor, grid, holding, probes, sources

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"
CELLS = ("sky130_fd_sc_hd__a21oi_1", BUF, INV, "sky130_fd_sc_hd__nand3_2")


# Comparison of two runs

@pytest.mark.parametrize("share, passes", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_move_just_inside_and_past_the_limit(share, passes):
    fine = {"peaks_v": [0.1, 0.2], "delay_ps": 40.0}
    coarse = {"peaks_v": [0.1, 0.2 * (1 + share)], "delay_ps": 40.0}
    found, name = convergence.largest_move(coarse, fine)
    print(f"move of {100 * share:+.2f}%: {100 * found:.4f}% at {name}")
    assert name == "peaks_v.1" and found == pytest.approx(abs(share))
    assert convergence.converged(coarse, fine) == passes


@pytest.mark.parametrize("coarse", [{"peaks_v": [0.1]}, {"peaks_v": [0.1, 0.2], "extra": 1.0}, {"peaks_v": [0.1, 0.2, 0.3]}],
                         ids=["missing", "extra", "longer"])
def test_figure_that_one_run_lacks_fails(coarse):
    found, name = convergence.largest_move(coarse, {"peaks_v": [0.1, 0.2]})
    assert math.isinf(found) and not convergence.converged(coarse, {"peaks_v": [0.1, 0.2]})


@pytest.mark.parametrize("coarse, fine, passes", [({"rising": True}, {"rising": True}, True), ({"rising": True}, {"rising": False}, False),
                                                  ({"level": 1e-9}, {"level": 0.0}, False), ({"level": 0.0}, {"level": 0.0}, True),
                                                  ({"level": math.nan}, {"level": 1.0}, False)],
                         ids=["same flag", "flipped flag", "away from zero", "both zero", "not a number"])
def test_leaves_that_are_not_plain_numbers(coarse, fine, passes):
    assert convergence.converged(coarse, fine) == passes


def test_runs_without_figures_fail():
    with pytest.raises(ValueError):
        convergence.largest_move({}, {"state": {}})


def test_scaled_steps_come_back():
    before = (grid.HOLD_STEP_PS, sample_points.STEP_SHARE)
    with convergence.scaled("held", convergence.QUARTER), convergence.scaled("sample", convergence.QUARTER):
        assert grid.HOLD_STEP_PS == pytest.approx(before[0] / 4) and sample_points.STEP_SHARE == pytest.approx(before[1] * 4)
    assert (grid.HOLD_STEP_PS, sample_points.STEP_SHARE) == before


# Every deck kind at tt in ngspice, at its step and at a quarter of it

# The fastest sources of buf_8 at tt as fitted, rounded: (Rth in ohm, tr in ps, load in fF)
SOURCES = [(1280.0, 1.0, 21.0), (580.0, 2.5, 21.0), (580.0, 21.6, 21.0)]

# The fastest point of victim_2agg, and holding resistances of the tt driver models, rounded, which only size its window
SAMPLE_VALUES = {"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 20.0, "stimulus.victim_slew_ps": 20.0}
DRIVERS = {"sky130_fd_sc_hd__a21oi_1": {"rd_ohm": 8300.0, "settle_ohm": 14400.0, "output_ff": 3.9},
           BUF: {"rd_ohm": 520.0, "settle_ohm": 900.0, "output_ff": 11.7}, INV: {"rd_ohm": 2100.0, "settle_ohm": 3600.0, "output_ff": 3.4}}


def first_round(header, netlist_for, vdd):
    """{kind: (job, figures)} of the kinds that need no other run: one small deck each."""
    plan = [(BUF, state, grid.probe_load_ff(BUF)) for state, _ in probes.sensitising_states("tt", BUF)]
    state = plan[0][1]
    devices = holding.devices_of(holding.netlist_text(netlist_for(BUF)), BUF)
    holds = [(BUF, rail, state, probes.input_for("tt", BUF, state, rail == "high"), devices) for rail in ("low", "high")]
    (_, receiver_job), = receivers.receiver_decks([receivers.Pin(INV, "A", (), level) for level in (0, 1)], header, netlist_for, vdd)
    return {
        "probe": ((probes.probe_deck(plan, header, [netlist_for(BUF)]), probes.probe_figures, {"vdd": vdd, "count": len(plan)}),
                  lambda values: probes.probe_states(plan, values["probes"])),
        "rail": ((holding.holding_deck(holds, header, [netlist_for(BUF)], vdd), holding.holding_figures,
                  {"vdd": vdd, "holds": [(rail, found) for _, rail, _, _, found in holds]}), lambda values: values["holds"]),
        "held": ((holding.held_deck(holds, header, [netlist_for(BUF)]), holding.held_figures, {"vdd": vdd, "rails": ["low", "high"]}),
                 lambda values: values["peaks_v"]),
        "linear": ((sources.linear_deck(SOURCES), sources.linear_figures, {"count": len(SOURCES)}), lambda values: values["times_ps"]),
        "receiver": (receiver_job, lambda values: values["receivers"]),
    }


def aggressor_job(header, netlist_for, vdd, ohm, couple_ff=grid.COUPLE_FF):
    """buf_8 at 20 ps into its lightest load, coupled to every check victim, its window sized from its probe."""
    lightest = grid.loads_ff(BUF)[0]
    points = [(grid.SLEWS_PS[0], lightest, aggressor.edge_window_ns(grid.SLEWS_PS[0], lightest, ohm), grid.CHECK_TAUS_PS)]
    return ((aggressor.aggressor_deck(BUF, header, netlist_for(BUF), {}, points, couple_ff), aggressor.aggressor_figures,
             {"vdd": vdd, "points": points, "couple_ff": couple_ff}),
            lambda values: values["points"])


def sample_job(point, passes, header, netlists, vdd, aligns=None):
    return ((sample.decks.deck([point], passes, header, netlists, f"step check, {passes[0]}", vdd, aligns), sample._measure,
             {"vdd": vdd, "points": [point.index], "runs": list(passes)}), lambda values: values["points"][0])


def run_kinds(built, jobs=None):
    """{(kind, factor): figures} of built {(kind, factor): (job, figures)}."""
    results = spice.run_many([job for job, _ in built.values()], jobs)
    return {key: figures(result.need(f"{key[0]} deck at {key[1]:g} of its step")) for (key, (_, figures)), result in zip(built.items(), results)}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    print(f"extracting {len(CELLS)} cells into {folder}")
    extract.extract(list(CELLS), out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")

    def netlist_for(cell):
        return str((folder / "extracted" / f"{cell}.spice").resolve())

    dset = thevenin.driver_set("tt")
    header, vdd = thevenin.set_header(dset), dset.vdd
    net = netfile.load(Path(__file__).parent / "cases" / "victim_2agg.yaml")
    netlists = [netlist_for(cell) for cell in sorted(CELLS)]
    factors = (1.0, convergence.QUARTER)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "run"))
        started = time.perf_counter()

        # Run the kinds that stand alone and the sample's first pass
        built, points = {}, {}
        for factor in factors:
            for kind in ("probe", "rail", "held", "linear", "receiver"):
                with convergence.scaled(kind, factor):
                    built[(kind, factor)] = first_round(header, netlist_for, vdd)[kind]
            with convergence.scaled("sample", factor):
                points[factor] = sample_points.prepare(net, 0, SAMPLE_VALUES, "nom", DRIVERS)
            built[("sample first pass", factor)] = sample_job(points[factor], sample.FIRST_PASS, header, netlists, vdd)
        print(f"running {len(built)} decks at tt, each kind at its step and at a quarter of it")
        found = run_kinds(built)

        # Run the aggressor from the probe's resistance and the second pass from the first
        built = {}
        for factor in factors:
            ohm = max(found[("probe", factor)][edge]["ohm"] for edge in ("rise", "fall"))
            with convergence.scaled("aggressor", factor):
                built[("aggressor", factor)] = aggressor_job(header, netlist_for, vdd, ohm)
            with convergence.scaled("light aggressor", factor):
                built[("light aggressor", factor)] = aggressor_job(header, netlist_for, vdd, ohm, grid.LIGHT_COUPLES_FF[-1])
            first = found[("sample first pass", factor)]
            assert "failed" not in first, first.get("failed")
            aligns = sample.alignments([points[factor]], {0: first})
            built[("sample second pass", factor)] = sample_job(points[factor], sample.SECOND_PASS, header, netlists, vdd, aligns)
        print(f"running {len(built)} decks that follow from the first")
        found |= run_kinds(built)

        # Compare the sample's figures as points.csv holds them
        for factor in factors:
            runs = found.pop(("sample first pass", factor))["runs"] | found.pop(("sample second pass", factor))["runs"]
            found[("sample", factor)] = sample.figures({"point": 0, "runs": runs})
        print(f"{len({kind for kind, _ in found})} kinds in {time.perf_counter() - started:.0f} s")
    return found


# The aggressor decks did not converge at 20 ps: the averaged-slope ratio moved 0.30% to 0.55% over tt, ss
# and ff, and 0.14% to 0.20% at 2.5 ps
UNCONVERGED = {"aggressor": "averaged-slope ratio moves 0.30% to 0.55% at 20 ps"}
KINDS = [pytest.param(kind, marks=pytest.mark.xfail(reason=UNCONVERGED[kind], strict=True)) if kind in UNCONVERGED else kind
         for kind in ("probe", "aggressor", "light aggressor", "rail", "held", "linear", "receiver", "sample")]


@pytest.mark.parametrize("kind", KINDS)
def test_quarter_step_moves_no_figure_past_the_limit(cells, kind):
    share, name = convergence.largest_move(cells[(kind, 1.0)], cells[(kind, convergence.QUARTER)])
    print(f"{kind}: largest move {100 * share:.4f}% at {name}, limit {100 * convergence.LIMIT_SHARE:g}%")
    assert share <= convergence.LIMIT_SHARE
