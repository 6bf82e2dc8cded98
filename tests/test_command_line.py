"""Command line checks, made before anything is fitted or simulated."""

import concurrent.futures
from pathlib import Path

import pytest

from deltanoise import arguments, cli, closed_form, extract, kit, netfile, predict, sample, thevenin
from deltanoise.thevenin import edges, holding

CASES = Path(__file__).parent / "cases"
NET = str(CASES / "victim_2agg.yaml")
INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture
def nothing_runs(monkeypatch):
    """Fail every fit of driver models and every simulation."""
    def never(*args, **options):
        raise AssertionError("a fit or a simulation was started")

    for name in ("need_holding", "need_set", "need_edges", "characterise"):
        monkeypatch.setattr(thevenin, name, never)
    monkeypatch.setattr(sample, "run_points", never)
    monkeypatch.setattr(sample.spice, "run_many", never)


@pytest.fixture
def asked(monkeypatch, nothing_runs):
    """The arguments that sample.main hands on to sample.sample, which runs nothing here."""
    calls = []

    def stand_in(*args, **options):
        calls.append(args)
        return Path("points.csv"), [], []

    monkeypatch.setattr(sample, "sample", stand_in)
    return calls


def refused(capsys, call, *words):
    """Expect argparse to refuse the call, with each word in its message."""
    with pytest.raises(SystemExit) as caught:
        call()
    message = capsys.readouterr().err.strip().splitlines()[-1]
    print(f"refused: {message}")
    assert caught.value.code == 2
    for word in words:
        assert word in message
    return message


# Counts

@pytest.mark.parametrize("flag, bad, good", [("--n", "0", "1"), ("--jobs", "0", "1"), ("--jobs", "-1", "1"), ("--seed", "-1", "0"),
                                             ("--per-deck", "0", "1")], ids=["n", "jobs-0", "jobs-negative", "seed", "per-deck"])
def test_sample_count_just_past_its_limit(capsys, asked, flag, bad, good):
    refused(capsys, lambda: sample.main(["--net", NET, flag, bad]), flag, "at least")
    assert asked == []
    assert sample.main(["--net", NET, flag, good]) == 0
    assert len(asked) == 1


@pytest.mark.parametrize("argv", [["--n", "ten"], ["--jobs", "2.5"], ["--n"]], ids=["garbled-n", "garbled-jobs", "missing-n"])
def test_sample_garbled_or_missing_count_is_refused(capsys, asked, argv):
    refused(capsys, lambda: sample.main(["--net", NET, *argv]), argv[0])
    assert asked == []


@pytest.mark.parametrize("flag, bad", [("--n", "0"), ("--jobs", "0"), ("--jobs", "-1"), ("--rc", "typical")])
def test_predict_count_or_corner_is_refused_before_a_fit(capsys, nothing_runs, flag, bad):
    refused(capsys, lambda: predict.main(["--net", NET, flag, bad]), flag)


@pytest.mark.parametrize("command", [thevenin.main, extract.main], ids=["thevenin", "extract"])
@pytest.mark.parametrize("bad", ["0", "-1"])
def test_jobs_below_one_are_refused(capsys, nothing_runs, command, bad):
    refused(capsys, lambda: command(["--jobs", bad]), "--jobs", "at least 1")


# ngspice options

@pytest.mark.parametrize("bad, good, taken", [
    ("bogus=1", "reltol=1e-5", {"reltol": "1e-5"}),
    ("reltol=abc", "reltol=10u", {"reltol": "10u"}),
    ("reltol=0", "reltol=1e-9", {"reltol": "1e-9"}),
    ("abstol=-1p", "abstol=1p", {"abstol": "1p"}),
    ("method=euler", "method=gear", {"method": "gear"}),
    ("maxord=7", "maxord=6", {"maxord": "6"}),
    ("maxord=2.5", "maxord=2", {"maxord": "2"}),
    ("itl1=0", "itl1=1", {"itl1": "1"}),
    ("itl6=-1", "itl6=0", {"itl6": "0"}),
    ("seed=0", "seed=1", {"seed": "1"}),
    ("temp=-274", "temp=-40", {"temp": "-40"}),
    ("noopiter=2", "noopiter", {"noopiter": "1"}),
    ("reltol", "RELTOL=1e-3", {"reltol": "1e-3"}),
], ids=["unknown", "garbled", "zero", "negative", "choice", "order", "whole", "itl1", "itl6", "seed", "temp", "flag", "missing"])
def test_sample_option_just_past_its_limit(capsys, asked, bad, good, taken):
    name = bad.partition("=")[0]
    refused(capsys, lambda: sample.main(["--net", NET, "--option", bad]), "--option", f"option {name}")
    assert asked == []
    assert sample.main(["--net", NET, "--option", good]) == 0
    assert asked[0][6] == taken


@pytest.mark.parametrize("bad", ["bogus=1", "reltol=abc", "=1e-4"], ids=["unknown", "garbled", "missing-name"])
def test_predict_refuses_an_option_as_sample_does(capsys, asked, bad):
    theirs = refused(capsys, lambda: predict.main(["--net", NET, "--option", bad]), "--option")
    ours = refused(capsys, lambda: sample.main(["--net", NET, "--option", bad]), "--option")
    assert theirs.partition("--option: ")[2] == ours.partition("--option: ")[2]


def test_option_given_twice_is_refused(capsys, asked):
    assert cli.main(["sample", "--net", NET, "--option", "reltol=1e-5", "--option", "reltol=1e-6"]) == 1
    message = capsys.readouterr().err
    print(f"refused: {message.strip()}")
    assert "option reltol is given twice" in message
    assert asked == []


def test_every_default_option_passes_its_own_check():
    assert arguments.checked_options(sample.spice.DEFAULT_OPTIONS) == sample.spice.DEFAULT_OPTIONS


# Cell names

def test_short_cell_name_with_one_match_is_taken():
    assert arguments.cell_name("inv_2") == INV
    assert arguments.cell_name(INV) == INV
    assert thevenin.bench_cell("buf_8") == BUF


@pytest.mark.parametrize("name, hints", [
    ("inv", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]),
    ("inv_3", ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]),
    ("nokit", []),
    ("", []),
], ids=["prefix", "near", "unknown", "missing"])
def test_unknown_cell_name_names_what_it_could_mean(name, hints):
    with pytest.raises(kit.KitError) as caught:
        arguments.cell_name(name)
    message = str(caught.value)
    print(f"refused: {message}")
    assert all(hint in message for hint in hints)
    assert ("could mean" in message) == bool(hints)


def test_extract_takes_a_short_name(tmp_path, monkeypatch, capsys):
    submitted = []

    # Stand in for the pool, so that neither Magic nor netgen runs
    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def submit(self, function, cell, out_dir, *folders):
            submitted.append(cell)
            future = concurrent.futures.Future()
            future.set_result(extract.Result(cell, netlist=Path(out_dir) / f"{cell}.spice"))
            return future

    monkeypatch.setattr(extract, "ProcessPoolExecutor", Pool)
    monkeypatch.setattr(extract, "tool", lambda name: name)
    assert extract.main(["inv_2", "--out", str(tmp_path / "out")]) == 0
    print(capsys.readouterr().out)
    assert submitted == [INV]

    # Refuse a name of several matches with every one of them
    assert extract.main(["inv_2", "nand3", "--out", str(tmp_path / "out")]) == 1
    message = capsys.readouterr().err
    print(f"refused: {message.strip()}")
    assert "sky130_fd_sc_hd__nand3_2" in message and "nothing was extracted" in message
    assert submitted == [INV]


# Driver models that predict fits

def fake_parts(calls, kind):
    def fit(cells, *arguments, **options):
        calls.append((kind, tuple(cells)))
        if kind == "hold":
            return {cell: {"input": "A", "output": "Y", "states": {"rise": {"state": {}}}, "hold": {}, "checks": {}} for cell in cells}
        return {cell: {"loads_ff": [1.0, 2.0], "edges": {}, "linear_model_error_ps": 0.1, "checks": {}} for cell in cells}
    return fit


def test_predict_fits_the_edges_of_the_active_drivers_only(tmp_path, monkeypatch, capsys):
    net = netfile.load(NET)
    drivers = sorted({wire.driver.cell for wire in net.wires()})
    monkeypatch.setenv("DELTANOISE_LIBERTY", str(kit.liberty_store().resolve()))
    monkeypatch.chdir(tmp_path)

    # Write a stand-in netlist of each driver and an empty sample
    for cell in drivers:
        path = Path("build/extracted") / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* cell\n.subckt {cell} A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    folder = sample.run_folder("build/runs", net.name, "ss", "nom", 120, 7)
    folder.mkdir(parents=True)
    (folder / "points.csv").write_text("point\n")

    # Fit nothing and reduce nothing
    calls, cells = [], {}
    monkeypatch.setattr(holding, "holding_parts", fake_parts(calls, "hold"))
    monkeypatch.setattr(edges, "edge_parts", fake_parts(calls, "edges"))

    def predictions(net_path, points_path, dset, data, *args, **options):
        cells.update({cell: "edges" in entry for cell, entry in data["cells"].items()})
        return [], 0.0

    monkeypatch.setattr(closed_form, "predictions", predictions)
    monkeypatch.setattr(closed_form, "write", lambda rows, path: None)
    monkeypatch.setattr(closed_form, "summary", lambda rows: "no point")
    assert predict.main(["--net", NET, "--corner", "ss"]) == 0
    print(capsys.readouterr().out)
    assert calls == [("hold", tuple(drivers)), ("edges", (BUF,))]
    assert cells == {cell: cell == BUF for cell in drivers}
