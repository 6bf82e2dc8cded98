"""Decks with pruned and full model libraries."""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from deltanoise import extract, kit, netfile, receivers, sample, spice
from deltanoise.receivers import Pin
from deltanoise.thevenin import aggressor, grid, holding, probes, sources

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
CORNERS = ("tt", "ss", "ff")

INV = "sky130_fd_sc_hd__inv_2"
CELLS = (INV, "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand3_2")

# Holding figures of the sample's drivers at each corner, rounded; they only size the windows
DRIVERS = {
    "tt": {"sky130_fd_sc_hd__a21oi_1": {"rd_ohm": 8300.0, "settle_ohm": 14400.0, "output_ff": 3.2},
           "sky130_fd_sc_hd__buf_8": {"rd_ohm": 520.0, "settle_ohm": 900.0, "output_ff": 12.6}},
    "ss": {"sky130_fd_sc_hd__a21oi_1": {"rd_ohm": 11600.0, "settle_ohm": 27300.0, "output_ff": 3.2},
           "sky130_fd_sc_hd__buf_8": {"rd_ohm": 720.0, "settle_ohm": 1600.0, "output_ff": 13.2}},
    "ff": {"sky130_fd_sc_hd__a21oi_1": {"rd_ohm": 7100.0, "settle_ohm": 12000.0, "output_ff": 3.1},
           "sky130_fd_sc_hd__buf_8": {"rd_ohm": 450.0, "settle_ohm": 810.0, "output_ff": 13.3}},
}

# A short victim and slow edges keep the sample's transients to a second or two
SAMPLE_VALUES = {"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 200.0, "stimulus.victim_slew_ps": 200.0}

PROBE_LOAD_FF = 10.0
AGGRESSOR_POINT = (100.0, 10.0, (20.0, 80.0))


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pruned")
    print(f"extracting {len(CELLS)} cells into {folder}")
    extract.extract(list(CELLS), out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "run"))
        yield {cell: str((folder / "extracted" / f"{cell}.spice").resolve()) for cell in CELLS}


# Running decks

class Runs:
    """Runs (name, library, text, measure, parameters) jobs in ngspice, two at a time, each in its own folder."""

    def __init__(self, folder):
        self.folder = folder
        self.seconds = {}

    def folder_of(self, name, library):
        return self.folder / name.replace(" ", "_") / library

    def one(self, job):
        name, library, text, measure, parameters = job
        folder = self.folder_of(name, library)
        started = time.perf_counter()
        log, status = spice.simulate(text, folder)
        self.seconds[name, library] = time.perf_counter() - started
        fatal = spice.fatal_lines(log)
        assert status == 0 and not fatal, f"{name} with the {library} library: ngspice status {status}, {fatal[:3]}"
        return (name, library), measure(folder, log, parameters)

    def __call__(self, jobs):
        with ThreadPoolExecutor(2) as pool:
            return dict(pool.map(self.one, jobs))

    def same_waveforms(self, name):
        """Count of the full run's waveform files, and of those that the pruned run wrote byte for byte."""
        files = sorted(self.folder_of(name, "full").glob("*.dat"))
        pruned = self.folder_of(name, "pruned")
        return len(files), sum(file.read_bytes() == (pruned / file.name).read_bytes() for file in files if (pruned / file.name).is_file())


def both(name, text, measure, parameters):
    """The full and the pruned job of one deck, the full one first because it takes longest."""
    pruned = spice.pruned(text)
    assert pruned != text, f"{name} loads no model library"
    assert not re.search(r"^\.lib\s", pruned, re.M | re.I), f"{name} still holds a .lib line after pruning"
    return (name, "full", text, measure, parameters), (name, "pruned", pruned, measure, parameters)


def leaves(value, path=""):
    """Every figure of a nested record, by its path."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield from leaves(item, f"{path}/{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            yield from leaves(item, f"{path}/{index}")
    else:
        yield path, value


def parted(pruned, full):
    """The figures that differ, each with its pruned and its full value."""
    first, second = dict(leaves(pruned)), dict(leaves(full))
    return [(path, first.get(path), second.get(path)) for path in sorted(first.keys() | second.keys())
            if path not in first or path not in second or first[path] != second[path]]


def sample_failures(found):
    return [record["failed"] for record in found.get("points", []) if isinstance(record, dict) and "failed" in record]


# One deck of each kind at a corner

def probe_figures(corner, cells, run):
    deck = probes.probe_deck([(INV, {}, PROBE_LOAD_FF)], spice.header(corner), [cells[INV]])
    return run(both("probe", deck, probes.probe_figures, {"vdd": kit.corner(corner).vdd, "count": 1}))


def held_rail_figures(corner, cells, run):
    header, vdd = spice.header(corner), kit.corner(corner).vdd
    devices = holding.devices_of(holding.netlist_text(cells[INV]), INV)

    # Hold the low rail in the holding deck and the high rail in the free copies, so that both devices hold
    low, high = ((INV, rail, {}, probes.input_for("tt", INV, {}, rail == "high"), devices) for rail in ("low", "high"))
    holding_deck = holding.holding_deck([low], header, [cells[INV]], vdd)
    held_deck = holding.held_deck([high], header, [cells[INV]])
    jobs = [*both("holding", holding_deck, holding.holding_figures, {"vdd": vdd, "holds": [("low", devices)]}),
            *both("held", held_deck, holding.held_figures, {"vdd": vdd, "rails": ["high"]})]
    return run(sorted(jobs, key=lambda job: job[1]))


def aggressor_figures(corner, cells, run):
    slew, load, taus = AGGRESSOR_POINT
    points = [(slew, load, aggressor.edge_window_ns(slew, load, 2000.0), taus)]
    deck = aggressor.aggressor_deck(INV, spice.header(corner), cells[INV], {}, points)
    return run(both("aggressor", deck, aggressor.aggressor_figures, {"vdd": kit.corner(corner).vdd, "points": points,
                                                                  "couple_ff": grid.COUPLE_FF}))


def receiver_figures(corner, cells, run):
    pins = [Pin(INV, "A", (), 0), Pin(INV, "A", (), 1)]
    (_, (deck, measure, parameters)), = receivers.receiver_decks(pins, spice.header(corner), cells.get, kit.corner(corner).vdd)
    return run(both("receiver", deck, measure, parameters))


def sample_job(name, point, runs, header, netlists, vdd, aligns=None):
    deck = sample.deck([point], runs, header, netlists, f"one_aggressor, {name}", vdd, aligns)
    return name, deck, sample._measure, {"vdd": vdd, "points": [point.index], "runs": list(runs)}


def aligned(point, record):
    """The second pass's alignment of one point from its first-pass record, as sample.run_points takes it."""
    runs = record["points"][0]["runs"]
    return {point.index: {
        "switching_rise": {"victim_ps": runs["quiet_rise"]["victim_node_ps"], "aggressor_ps": runs["glitch_fall"]["aggressor_node_ps"]},
        "switching_fall": {"victim_ps": runs["quiet_fall"]["victim_node_ps"], "aggressor_ps": runs["glitch_rise"]["aggressor_node_ps"]},
    }}


def sample_figures(corner, cells, run):
    header, vdd = spice.header(corner), kit.corner(corner).vdd
    point = sample.prepare(netfile.load(CASES / "one_aggressor.yaml"), 0, SAMPLE_VALUES, "nom", DRIVERS[corner])
    netlists = sorted(cells.values())
    first_full, first_pruned = both(*sample_job("first pass", point, sample.FIRST_PASS, header, netlists, vdd))
    found = run([first_pruned])
    assert not sample_failures(found["first pass", "pruned"]), sample_failures(found["first pass", "pruned"])

    # Align both second passes on the pruned first pass, so that they differ in their library only
    second = sample_job("second pass", point, sample.SECOND_PASS, header, netlists, vdd, aligned(point, found["first pass", "pruned"]))
    return found | run([first_full, *both(*second)])


KINDS = {"probe": probe_figures, "held_rail": held_rail_figures, "aggressor": aggressor_figures, "sample": sample_figures,
         "receiver": receiver_figures}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", KINDS)
def test_pruned_library_gives_the_full_figures(cells, tmp_path, kind, corner):
    run = Runs(tmp_path)
    found = KINDS[kind](corner, cells, run)
    for name in dict.fromkeys(name for name, _ in found):
        pruned, full = found[name, "pruned"], found[name, "full"]
        assert not sample_failures(full), sample_failures(full)
        files, same = run.same_waveforms(name)
        print(f"{kind.replace('_', ' ')} at {corner}, {name}: pruned {run.seconds[name, 'pruned']:.1f} s, full {run.seconds[name, 'full']:.1f} s, "
              f"{len(dict(leaves(full)))} figures, {same} of {files} waveform files alike")

        # Compare exactly, because both libraries give ngspice the same statements for every device called
        differing = parted(pruned, full)
        for path, first, second in differing[:5]:
            print(f"  {path}: pruned {first!r}, full {second!r}")
        assert pruned == full, f"{len(differing)} figures differ, first {differing[:1]}"


def test_fitted_source_deck_loads_no_library():
    # Take two sources a decade apart in time scale, so that they fill two decks
    models = [(1200.0, 25.0, 30.0), (4500.0, 60.0, 120.0)]
    for group in sources.linear_groups(models):
        deck = sources.linear_deck([models[index] for index in group])
        print(f"fitted sources {group}: {len(deck.splitlines())} lines, no .lib or .include")
        assert not re.search(r"^\s*\.(lib|inc)", deck, re.M | re.I)
        assert spice.pruned(deck) == deck


# Sign-off's header

def test_signoff_header_prunes_to_the_bench_library(cells, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((FIXTURES / "signoff_header_tt.spice").read_text().replace("/opt/pdk/sky130A", str(kit.pdk_root())))
    headers = {"bench": spice.header("tt"), "signoff": f".include {header}\n{spice.options_line()}"}

    # Build the first pass of one sample point with each header
    point = sample.prepare(netfile.load(CASES / "one_aggressor.yaml"), 0, SAMPLE_VALUES, "nom", DRIVERS["tt"])
    netlists = sorted(cells.values())
    jobs, libraries = [], {}
    for name, text in headers.items():
        job = both(*sample_job("first pass", point, sample.FIRST_PASS, text, netlists, kit.corner("tt").vdd))[1]
        included = [match[1] for match in re.finditer(r"^\.include\s+(\S+)\s*$", job[2], re.M)]
        libraries[name] = [path for path in included if spice.PRUNED_RECORD.match(Path(path).read_text().split("\n")[0])]
        jobs.append((name, *job[1:]))
    print(f"bench and sign-off decks include {libraries['bench']} and {libraries['signoff']}")
    assert len(libraries["bench"]) == 1 and libraries["bench"] == libraries["signoff"]

    # Run both and compare their figures exactly
    run = Runs(tmp_path)
    found = run(jobs)
    bench, signoff = found["bench", "pruned"], found["signoff", "pruned"]
    assert not sample_failures(bench), sample_failures(bench)
    print(f"{len(dict(leaves(bench)))} figures, {len(parted(bench, signoff))} differ")
    assert signoff == bench


# Kit subcircuits that call others

def test_subcircuit_called_with_spaced_parameters_is_kept(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    deck = f"* esd diode\n{spice.header('tt')}V1 a 0 0.5\nX1 a 0 sky130_fd_pr__diode_pw2nd_05v5_esd\n.control\nop\nprint i(v1)\n.endc\n.end\n"
    library = Path(re.search(r"^\.include\s+(\S+)\s*$", spice.pruned(deck), re.M)[1]).read_text()
    print(f"pruned library of {len(library.splitlines())} lines")
    assert re.search(r"^\.subckt\s+sky130_fd_pr__diode_pw2nd_05v5\s", library, re.M | re.I)
