"""Magic extraction and the netgen comparison."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

from deltanoise import extract as ex
from deltanoise import kit

CELL = "sky130_fd_sc_hd__inv_2"
A21OI = "sky130_fd_sc_hd__a21oi_1"
ROOT = Path(__file__).resolve().parents[1]

# Part of a21oi_1 as Magic writes it, without the element names
A21OI_DEVICES = [
    "a_199_47# A1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.09588 pd=0.945 as=0.091 ps=0.93 w=0.65 l=0.15",
    "a_113_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.1475 ps=1.295 w=1 l=0.15",
    "Y B1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15",
    "VPWR A1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1475 pd=1.295 as=0.14 ps=1.28 w=1 l=0.15",
    "a_113_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15",
    "VGND A2 a_199_47# VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.09588 ps=0.945 w=0.65 l=0.15",
]
A21OI_CAPACITORS = [
    "VGND Y 0.06556f", "Y A1 0.08125f", "VPWR A1 0.01539f", "a_199_47# a_113_297# 0",
    "A2 A1 0.09123f", "VPB A1 0.02639f", "VGND VNB 0.28505f", "VPB VNB 0.42757f",
]


def subckt_ports(path, cell):
    lines = Path(path).read_text().splitlines()
    return ex.subckt_ports(lines, cell)


def magic_netlist(devices, capacitors, seed):
    """A Magic-style netlist of a21oi_1 with its devices and capacitors shuffled by seed."""
    order = random.Random(seed)
    devices, capacitors = list(devices), list(capacitors)
    order.shuffle(devices)
    order.shuffle(capacitors)
    lines = [f"* NGSPICE file created from {A21OI}.ext - technology: sky130A", "",
             f".subckt {A21OI} A1 A2 B1 VGND VNB VPB VPWR Y"]
    lines += [f"X{number} {text}" for number, text in enumerate(devices)]
    lines += [f"C{number} {text}" for number, text in enumerate(capacitors)]
    return "\n".join(lines + [".ends", ""])


def with_doubled_l(source, target):
    """A copy of an extracted netlist in which the first transistor's l is doubled."""
    lines = Path(source).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("X"))
    changed = re.sub(r" l=([0-9.eE+-]+)", lambda match: f" l={float(match[1]) * 2:g}", lines[index], count=1)
    assert changed != lines[index]
    lines[index] = changed
    Path(target).write_text("\n".join(lines) + "\n")
    return target


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """inv_2 extracted by Magic and matched by netgen, all in a scratch folder."""
    folder = tmp_path_factory.mktemp("extract")
    results = ex.extract([CELL], folder / "out", jobs=1, work_dir=folder / "work", compare_dir=folder / "compare")
    return folder, results[0]


def test_unknown_cell_fails_before_magic_runs(tmp_path, monkeypatch):
    def never(*args, **kwargs):
        raise AssertionError("a tool was started for an unknown cell")

    monkeypatch.setattr(ex, "run", never)
    monkeypatch.setattr(ex, "ProcessPoolExecutor", never)
    with pytest.raises(kit.KitError, match="nokit"):
        ex.extract([CELL, "nokit"], tmp_path / "out", work_dir=tmp_path / "work", compare_dir=tmp_path / "compare")
    assert not (tmp_path / "out").exists()
    assert not (tmp_path / "work").exists()


def test_unknown_cell_on_the_command_line(tmp_path, monkeypatch, capsys):
    def never(*args, **kwargs):
        raise AssertionError("a tool was started for an unknown cell")

    monkeypatch.setattr(ex, "run", never)
    monkeypatch.setattr(ex, "ProcessPoolExecutor", never)
    assert ex.main(["nokit", "--out", str(tmp_path / "out")]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_extraction_has_the_kit_port_order(extracted):
    folder, result = extracted
    assert result.error is None
    assert result.netlist == folder / "out" / f"{CELL}.spice"
    assert subckt_ports(result.netlist, CELL) == kit.ports(CELL)
    text = result.netlist.read_text()
    assert re.search(r"^X\S* .* sky130_fd_pr__nfet_01v8 .*\bw=\S+ l=0\.15\b", text, re.M)
    assert re.search(r"^C\S* ", text, re.M), "the extraction holds no capacitance"
    assert [path.name for path in (folder / "out").iterdir()] == [f"{CELL}.spice"], "a temporary file was left behind"


def test_extraction_passes_the_comparison(extracted, tmp_path):
    folder, result = extracted
    assert result.report is not None and Path(result.report).is_file()
    report = ex.compare(CELL, result.netlist, work_dir=tmp_path)
    assert "Circuits match uniquely." in Path(report).read_text()


def test_doubled_length_fails_the_comparison(extracted, tmp_path):
    folder, result = extracted
    faulty = with_doubled_l(result.netlist, tmp_path / f"{CELL}.spice")
    with pytest.raises(ex.CompareError) as caught:
        ex.compare(CELL, faulty, work_dir=tmp_path / "compare")
    assert caught.value.mismatch
    assert CELL in str(caught.value)
    # inv_2's two fingers no longer join in parallel, so netgen may name w rather than l.
    assert "property errors" in str(caught.value)
    assert Path(caught.value.report).is_file()


def test_doubled_length_fails_the_command(extracted, tmp_path):
    """The command that catches a planted fault in build/extracted: non-zero, naming the cell."""
    folder, result = extracted
    faulty = with_doubled_l(result.netlist, tmp_path / f"{CELL}.spice")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run([sys.executable, "-m", "deltanoise.extract", "--compare", CELL, "--netlist", str(faulty)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert CELL in done.stdout + done.stderr
    assert f"match {CELL}\n" not in done.stdout
    done = subprocess.run([sys.executable, "-m", "deltanoise.extract", "--compare", CELL, "--netlist", str(result.netlist)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"match {CELL}" in done.stdout.splitlines()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ex.CompareError, match=CELL):
        ex.compare(CELL, tmp_path / "absent.spice", work_dir=tmp_path / "compare")


def test_missing_netgen_fails(extracted, tmp_path, monkeypatch):
    folder, result = extracted
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ex.CompareError, match="netgen is not on PATH"):
        ex.compare(CELL, result.netlist, work_dir=tmp_path / "compare")


def test_cut_or_empty_report_fails(extracted):
    folder, result = extracted
    text = Path(result.report).read_text()
    assert ex.verdict(text, CELL) == []
    assert ex.verdict("", CELL)
    assert ex.verdict(text[:text.index("Final result:")], CELL)
    assert ex.verdict(text.replace("Number of nets:", "Number of wires:"), CELL)
    assert ex.verdict(text.replace("Circuits match uniquely.", "Circuits match uniquely.\nProperty errors were found."), CELL)


def test_missing_port_fails(extracted):
    folder, result = extracted
    text = (folder / "work" / CELL / f"{CELL}.magic.spice").read_text()
    assert ex.in_kit_order(text, CELL)
    without = re.sub(rf"^(\.subckt {CELL} .*) VNB\b", r"\1", text, flags=re.M)
    assert without != text
    with pytest.raises(ex.ExtractError, match="VNB"):
        ex.in_kit_order(without, CELL)


def test_ports_are_put_in_the_kit_order(extracted):
    folder, result = extracted
    text = (folder / "work" / CELL / f"{CELL}.magic.spice").read_text()
    shuffled = re.sub(rf"^\.subckt {CELL} .*$", f".subckt {CELL} {' '.join(reversed(kit.ports(CELL)))}", text, flags=re.M)
    assert ex.subckt_ports(shuffled.splitlines(), CELL) != kit.ports(CELL)
    assert ex.subckt_ports(ex.in_kit_order(shuffled, CELL).splitlines(), CELL) == kit.ports(CELL)


def test_magic_without_its_marker_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ex, "run", lambda *args, **kwargs: f"Cell {CELL} read from path somewhere\n")
    with pytest.raises(ex.ExtractError, match="before the end"):
        ex.run_magic(CELL, tmp_path)


def test_interrupted_write_leaves_no_file(tmp_path):
    target = tmp_path / "cell.spice"
    with pytest.raises(TypeError):
        ex.write_atomically(target, None)
    assert list(tmp_path.iterdir()) == []


def test_two_extractions_are_byte_equal(tmp_path):
    texts = []
    for run in ("first", "second"):
        folder = tmp_path / run
        results = ex.extract([A21OI], folder / "out", jobs=1, work_dir=folder / "work", compare_dir=folder / "compare")
        print(f"{run} extraction of {A21OI}: {results[0].extract_seconds:.1f} s")
        texts.append(results[0].netlist.read_bytes())
    assert texts[0] == texts[1]


def test_shuffled_elements_give_the_same_text():
    first = ex.in_kit_order(magic_netlist(A21OI_DEVICES, A21OI_CAPACITORS, 1), A21OI)
    second = ex.in_kit_order(magic_netlist(A21OI_DEVICES, A21OI_CAPACITORS, 2), A21OI)
    print(f"canonical {A21OI} from two shuffles: {len(first.splitlines())} lines")
    assert magic_netlist(A21OI_DEVICES, A21OI_CAPACITORS, 1) != magic_netlist(A21OI_DEVICES, A21OI_CAPACITORS, 2)
    assert first == second
    names = [line.split()[0] for line in first.splitlines() if line[:1] in ("X", "C")]
    assert names == [f"X{number}" for number in range(6)] + [f"C{number}" for number in range(8)]


def test_capacitor_nodes_are_sorted():
    one = ex.canonical(["C3 VPWR A1 0.01539f"], A21OI)
    other = ex.canonical(["C9 A1 VPWR 0.01539f"], A21OI)
    assert one == other == ["C0 A1 VPWR 0.01539f"]


def test_continuation_stays_with_its_device():
    lines = ["X1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8", "+ w=0.65 l=0.15", "* a comment",
             "C0 Y VGND 0.1f", "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "+ w=0.65 l=0.3"]
    assert ex.canonical(lines, A21OI) == ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8", "+ w=0.65 l=0.3", "* a comment",
                                          "X1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8", "+ w=0.65 l=0.15", "C0 VGND Y 0.1f"]


def test_garbled_capacitor_fails():
    line = "C8 VPWR 0.01539f"
    text = magic_netlist(A21OI_DEVICES, A21OI_CAPACITORS, 3).replace(".ends", f"{line}\n.ends")
    with pytest.raises(ex.ExtractError, match=re.escape(line)) as caught:
        ex.in_kit_order(text, A21OI)
    assert A21OI in str(caught.value)


def test_source_in_the_cell_fails():
    with pytest.raises(ex.ExtractError, match=re.escape("V1 VPWR VGND 1.8")):
        ex.canonical(["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "V1 VPWR VGND 1.8"], A21OI)
