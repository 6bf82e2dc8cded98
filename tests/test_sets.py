"""Driver sets keyed as ngspice resolves them, and their parts per cell."""

import importlib
import json
import types
from pathlib import Path

import pytest

from deltanoise import kit, spice, thevenin
from deltanoise.thevenin import edges, holding, sets

FIXTURES = Path(__file__).parent / "fixtures"
INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_2"


def signoff_header(tmp_path):
    """The tt header that sign-off writes for a command bench, with this machine's kit root."""
    text = (FIXTURES / "signoff_header_tt.spice").read_text()
    text = text.replace("/opt/pdk/sky130A", str(kit.pdk_root()))
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def bench_header(tmp_path):
    """The header that the thevenin bench builds around sign-off's."""
    return f".include {signoff_header(tmp_path)}\n{spice.options_line()}"


def netlist(tmp_path, cell, width="0.65"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f"* cell\n.subckt {cell} A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=0.15\n.ends\n")
    return str(path)


# Headers as ngspice resolves them

def test_bench_and_signoff_headers_give_one_key(tmp_path):
    ours = thevenin.set_header(thevenin.driver_set("tt"))
    theirs = bench_header(tmp_path)
    print(f"tt resolves to {spice.resolved_header(ours)}")
    assert spice.header_key(ours) == spice.header_key(theirs)


def test_process_at_another_corner_gives_another_key():
    tt = thevenin.set_header(thevenin.driver_set("tt"))
    ss = thevenin.set_header(thevenin.driver_set("tt", "ss"))
    assert thevenin.driver_set("tt", "ss").name == "ss_1v80_25C"
    assert spice.resolved_header(tt)["statements"] != spice.resolved_header(ss)["statements"]
    assert spice.header_key(tt) != spice.header_key(ss)


@pytest.mark.parametrize("change", [".temp 26", ".option reltol=1e-3", ".param vdd=1.81"])
def test_temperature_option_or_supply_change_the_key(change):
    header = thevenin.set_header(thevenin.driver_set("tt"))
    assert spice.header_key(header) != spice.header_key(header + change + "\n")


def test_seed_comments_and_layout_leave_the_key(tmp_path):
    header = thevenin.set_header(thevenin.driver_set("tt"))
    spaced = "* a comment\n\n" + header.replace(".param vdd=1.8", ".param vdd = 1.8").replace(".option ", ".option seed=3\n+ ")
    assert spice.header_key(header) == spice.header_key(spaced)


def test_changed_model_file_changes_the_key(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text(".model nch nmos level=1 vto=0.5\n")
    header = f".include {model}\n.temp 25\n"
    before = spice.header_key(header)
    model.write_text(".model nch nmos level=1 vto=0.6\n")
    assert spice.header_key(header) != before


def test_section_of_a_library_is_read_in_and_others_skipped(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib fast\n.param speed=2\n.endl fast\n.lib slow\n.param speed=1\n.endl slow\n")
    fast, slow = (spice.header_key(f".lib {library} {name}\n") for name in ("fast", "slow"))
    assert fast == spice.header_key(".param speed=2\n") and slow == spice.header_key(".param speed=1\n")
    assert spice.header_key(f".include {library}\n") == spice.header_key("")


def test_inline_comment_is_dropped():
    assert spice.header_key(".temp 30 $ room\n.param a=1\n") == spice.header_key(".temp 30\n.param a=1\n")


@pytest.mark.parametrize("switch, same", [("0", True), ("1", False)])
def test_seed_counts_only_with_mismatch_on(switch, same):
    first, second = (f".param mc_mm_switch={switch}\n.option seed={seed}\n" for seed in (1, 2))
    assert (spice.header_key(first) == spice.header_key(second)) == same


@pytest.mark.parametrize("text, message", [
    (".lib {folder}/models.lib nokit\n", "no section nokit"),
    (".include {folder}/absent.spice\n", "missing"),
    (".include {folder}/loop.spice\n", "includes itself"),
    (".control\nrun\n.endc\n", "cannot hold"),
])
def test_garbled_header_fails(tmp_path, text, message):
    (tmp_path / "models.lib").write_text(".lib fast\n.param speed=2\n.endl fast\n")
    (tmp_path / "loop.spice").write_text(f".include {tmp_path}/loop.spice\n")
    with pytest.raises(spice.SpiceError, match=message):
        spice.header_key(text.format(folder=tmp_path))


# Keys of the parts

def test_bench_and_signoff_give_one_part_key(tmp_path):
    dset = thevenin.driver_set("tt")
    path = netlist(tmp_path, INV)
    bundle = tmp_path / "cells.spice"
    bundle.write_text(f'* The cells of bench thevenin\n.include "{path}"\n')
    holds = {INV: {"states": {"rise": {"state": {}}, "fall": {"state": {}}}}}
    _, ours = sets.part_keys(dset, thevenin.set_header(dset), lambda cell: path, [INV], holds)
    _, theirs = sets.part_keys(dset, bench_header(tmp_path), lambda cell: str(bundle), [INV], holds)
    assert ours == theirs and set(ours[INV]) == {"hold", "edges"}


def test_one_cell_netlist_changes_its_own_keys_only(tmp_path):
    dset = thevenin.driver_set("tt")
    header = thevenin.set_header(dset)
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    first = {INV: netlist(tmp_path / "a", INV), NAND: netlist(tmp_path / "a", NAND)}
    second = {INV: netlist(tmp_path / "b", INV, width="1.3"), NAND: netlist(tmp_path / "b", NAND)}
    holds = {cell: {"states": {"rise": {"state": {}}, "fall": {"state": {}}}} for cell in (INV, NAND)}
    _, before = sets.part_keys(dset, header, first.get, [INV, NAND], holds)
    _, after = sets.part_keys(dset, header, second.get, [INV, NAND], holds)
    assert before[NAND] == after[NAND]
    assert before[INV]["hold"] != after[INV]["hold"] and before[INV]["edges"] != after[INV]["edges"]


def test_edge_key_follows_the_side_states_not_the_holding_curves(tmp_path):
    dset = thevenin.driver_set("tt")
    path = netlist(tmp_path, INV)
    states = {"rise": {"state": {}, "ohm": 4000.0}, "fall": {"state": {}, "ohm": 1400.0}}
    keys = [sets.part_keys(dset, thevenin.set_header(dset), lambda cell: path, [INV], {INV: hold})[1][INV]["edges"]
            for hold in ({"states": states, "hold": {"low": {"output_ff": 2.4}}}, {"states": states, "hold": {"low": {"output_ff": 2.6}}},
                         {"states": states | {"rise": {"state": {}, "ohm": 4100.0}}})]
    assert keys[0] == keys[1] and keys[0] != keys[2]


def test_cell_key_follows_the_subcircuits_that_it_calls(tmp_path):
    def bundle(name, holder_width, other_width):
        path = tmp_path / name
        path.write_text(f"* cells\n.param lscale=1\n.subckt holder D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w={holder_width} l=0.15\n.ends\n"
                        f".subckt other D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w={other_width} l=0.15\n.ends\n"
                        f".subckt {INV} A VGND VNB VPB VPWR Y\nX1 Y A VGND VNB holder\n.ends\n")
        return sets.cell_digest(path, INV)

    base = bundle("a.spice", "0.65", "0.65")
    assert bundle("b.spice", "1.3", "0.65") != base
    assert bundle("c.spice", "0.65", "1.3") == base
    assert sets.cell_digest(tmp_path / "a.spice", INV) == base


def test_set_hash_leaves_out_the_part_keys():
    data = {"set": "tt", "vdd": 1.8, "parts": {INV: {"hold": "a"}}}
    assert thevenin.content_hash(data) == thevenin.content_hash(data | {"parts": {INV: {"hold": "b"}}})
    assert thevenin.content_hash(data) != thevenin.content_hash(data | {"vdd": 1.6})


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(thevenin.TheveninError, match="no subcircuit"):
        sets.cell_digest(netlist(tmp_path, NAND), INV)


# Parts read where stored and fitted where not

def fake_parts(calls, kind):
    def fit(cells, *arguments, **options):
        calls.append((kind, tuple(cells)))
        if kind == "hold":
            return {cell: {"input": "A", "output": "Y", "states": {"rise": {"state": {}}}, "hold": {"low": {"rd_ohm": 1000.0}}, "checks": {}}
                    for cell in cells}
        return {cell: {"loads_ff": [1.0, 2.0], "edges": {}, "linear_model_error_ps": 0.1, "checks": {}} for cell in cells}
    return fit


@pytest.fixture
def fitting(monkeypatch):
    calls = []
    monkeypatch.setattr(holding, "holding_parts", fake_parts(calls, "hold"))
    monkeypatch.setattr(edges, "edge_parts", fake_parts(calls, "edges"))
    return calls


def test_parts_are_fitted_once_and_a_changed_cell_alone_again(tmp_path, fitting):
    dset = thevenin.driver_set("tt")
    (tmp_path / "a").mkdir()
    paths = {INV: netlist(tmp_path / "a", INV), NAND: netlist(tmp_path / "a", NAND)}
    options = {"cells": [INV, NAND], "netlist_for": paths.get, "progress": print}
    first = thevenin.need_set(dset, tmp_path / "sets", **options)
    second = thevenin.need_set(dset, tmp_path / "sets", **options)
    assert fitting == [("hold", (INV, NAND)), ("edges", (INV, NAND))]
    assert first == second and first["hash"] == thevenin.content_hash(first)
    assert (tmp_path / "sets" / "tt.json").is_file()

    # Change one cell's netlist
    paths[INV] = netlist(tmp_path / "a", INV, width="1.3")
    third = thevenin.need_set(dset, tmp_path / "sets", **options)
    assert fitting[2:] == [("hold", (INV,)), ("edges", (INV,))]
    assert third["parts"][NAND] == first["parts"][NAND] and third["parts"][INV] != first["parts"][INV]


def test_garbled_set_file_is_written_again_from_its_parts(tmp_path, fitting):
    dset = thevenin.driver_set("tt")
    path = netlist(tmp_path, INV)
    options = {"cells": [INV], "netlist_for": lambda cell: path, "progress": print}
    first = thevenin.need_set(dset, tmp_path / "sets", **options)
    (tmp_path / "sets" / "tt.json").write_text("{\"set\": ")
    assert thevenin.need_set(dset, tmp_path / "sets", **options) == first
    assert fitting == [("hold", (INV,)), ("edges", (INV,))]


def test_holding_set_fits_no_edge_part(tmp_path, fitting):
    dset = thevenin.driver_set("tt")
    path = netlist(tmp_path, INV)
    data = thevenin.need_holding(dset, tmp_path / "sets", cells=[INV], netlist_for=lambda cell: path, progress=print)
    assert fitting == [("hold", (INV,))]
    assert "edges" not in data["cells"][INV] and "linear_model_error_ps" not in data
    assert not (tmp_path / "sets" / "tt.json").exists()


def test_changed_or_garbled_part_file_fails(tmp_path, fitting):
    dset = thevenin.driver_set("tt")
    path = netlist(tmp_path, INV)
    options = {"cells": [INV], "netlist_for": lambda cell: path, "progress": print}
    thevenin.need_holding(dset, tmp_path / "sets", **options)
    stored = next((tmp_path / "sets" / "parts" / INV).glob("hold_*.json"))
    record = json.loads(stored.read_text())
    record["part"]["hold"]["low"]["rd_ohm"] = 2000.0
    stored.write_text(json.dumps(record))
    with pytest.raises(thevenin.TheveninError, match="own hash"):
        thevenin.need_holding(dset, tmp_path / "sets", **options)
    stored.write_text("{\"key\": ")
    with pytest.raises(thevenin.TheveninError, match="not JSON"):
        thevenin.need_holding(dset, tmp_path / "sets", **options)


# A listed miss stops no command

def test_command_prints_each_miss_and_exits_zero(monkeypatch, capsys):
    data = {"checks": {"rd_x_low": {"ratio": 1.2, "pass": False}, "rd_x_high": {"ratio": 1.0, "pass": True}},
            "linear_model_error_ps": 0.7, "linear_limit_ps": 0.5}
    monkeypatch.setattr(thevenin, "need_set", lambda *args, **options: data)
    monkeypatch.setattr(thevenin, "table_text", lambda data: "table")
    assert thevenin.main(["--corner", "tt"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "rd_x_low: 1.2000, window 0.995 to 1.005" in out and "linear_model: 0.7 ps, at most 0.5 ps" in out
    assert "rd_x_high" not in out


def test_failed_fit_exits_non_zero(monkeypatch, capsys):
    from deltanoise import cli

    def fails(*args, **options):
        raise thevenin.TheveninError("no source meets a peak")

    monkeypatch.setattr(thevenin, "need_set", fails)
    assert cli.main(["thevenin", "--corner", "tt"]) == 1
    assert "no source meets a peak" in capsys.readouterr().err


# Cache keys on what measures

def test_measuring_module_keys_on_its_own_imports(monkeypatch, fresh_parses):
    figures = importlib.import_module("deltanoise.sample.measurement")
    aggressor = importlib.import_module("deltanoise.thevenin.aggressor")

    before = {name: spice.code_digest(function) for name, function in (("sample", figures._measure), ("aggressor", aggressor.aggressor_figures))}
    original = spice.Path.read_bytes

    def edited(name):
        def read(path):
            data = original(path)
            return data + b"\nCHANGED = 1\n" if path.name == name else data
        return read

    # The 4-pi reduction measures nothing
    monkeypatch.setattr(spice.Path, "read_bytes", edited("reduce.py"))
    fresh_parses()
    assert spice.code_digest(figures._measure) == before["sample"]
    assert spice.code_digest(aggressor.aggressor_figures) == before["aggressor"]

    # A measuring helper misses
    monkeypatch.setattr(spice.Path, "read_bytes", edited("measure.py"))
    fresh_parses()
    assert spice.code_digest(figures._measure) != before["sample"]
    assert spice.code_digest(aggressor.aggressor_figures) != before["aggressor"]


def test_bench_run_as_main_keys_as_its_module():
    from deltanoise.bench import example

    copy = types.FunctionType(example._measure.__code__, example._measure.__globals__, "_measure")
    copy.__module__ = "__main__"
    copy.__qualname__ = example._measure.__qualname__
    assert spice.code_digest(copy) == spice.code_digest(example._measure)
