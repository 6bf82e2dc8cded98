"""ngspice runner and its cache."""

import fcntl
import importlib.util
import io
import json
import os
import signal
import stat
import subprocess
import sys
import threading
import types
from pathlib import Path

import pytest

from deltanoise import spice
from deltanoise.files import write_atomically

DECK = """* cache test
.include {include}
V1 a 0 1
R1 a 0 {resistance}
.control
op
print v(a)
.endc
.end
"""


def load_module(path, text):
    path.write_text(text)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MEASURE = """
from deltanoise.spice import SpiceError
import re

def measure(folder, log, parameters):
    match = re.search(r"^v\\(a\\)\\s*=\\s*(\\S+)", log, re.M)
    if not match:
        raise SpiceError("no voltage printed")
    return {"volts": float(match[1]) * SCALE}
"""


@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    (tmp_path / "one.inc").write_text("* nothing\n")
    (tmp_path / "two.inc").write_text("* nothing\n")
    (tmp_path / "other.inc").write_text("* something else\n")
    return tmp_path


def test_equal_content_under_another_path_hits(place):
    measure = load_module(place / "measure_a.py", "SCALE = 1\n" + MEASURE).measure
    first = spice.run(DECK.format(include=place / "one.inc", resistance="1k"), measure)
    second = spice.run(DECK.format(include=place / "two.inc", resistance="1k"), measure)
    assert not first.cached and second.cached
    assert second.values == first.values == {"volts": pytest.approx(1.0)}


def test_changed_include_content_misses(place):
    measure = load_module(place / "measure_b.py", "SCALE = 1\n" + MEASURE).measure
    first = spice.run(DECK.format(include=place / "one.inc", resistance="1k"), measure)
    second = spice.run(DECK.format(include=place / "other.inc", resistance="1k"), measure)
    assert first.key != second.key and not second.cached


def test_changed_measurement_code_misses(place):
    text = DECK.format(include=place / "one.inc", resistance="1k")
    old = load_module(place / "measure_c.py", "SCALE = 1\n" + MEASURE).measure
    new = load_module(place / "measure_d.py", "SCALE = 2\n" + MEASURE).measure
    first = spice.run(text, old)
    second = spice.run(text, new)
    assert not second.cached
    assert second.values["volts"] == pytest.approx(2 * first.values["volts"])


def test_failed_run_keeps_its_reason_and_no_value(place):
    measure = load_module(place / "measure_e.py", "SCALE = 1\n" + MEASURE).measure
    text = DECK.format(include=place / "one.inc", resistance="1k").replace("R1 a 0", "X1 a 0 nosuchcell R1=")
    result = spice.run(text, measure)
    assert result.failed and not result.values
    with pytest.raises(spice.SpiceError):
        result.need("test")
    again = spice.run(text, measure)
    assert again.cached and again.failed == result.failed


def test_missing_include_fails(place):
    measure = load_module(place / "measure_f.py", "SCALE = 1\n" + MEASURE).measure
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.run(DECK.format(include=place / "absent.inc", resistance="1k"), measure)


def test_cache_entries_are_whole(place):
    measure = load_module(place / "measure_g.py", "SCALE = 1\n" + MEASURE).measure
    spice.run(DECK.format(include=place / "one.inc", resistance="2k"), measure)
    entries = list((place / "cache").rglob("*"))
    assert not [entry for entry in entries if entry.suffix == ".tmp"]
    for entry in entries:
        if entry.is_file():
            assert set(json.loads(entry.read_text())) == {"values", "failed"}


def test_options_line_keeps_defaults_and_takes_changes():
    assert spice.options_line() == ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-18 method=trap"
    assert "method=gear" in spice.options_line({"method": "gear"})


def test_log_errors_are_found():
    assert spice.fatal_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert spice.fatal_lines("Warning: inductance matrix is not positive definite")
    assert not spice.fatal_lines("Note: No compatibility mode selected!\nv(a) = 1.0")


def test_wrdata_with_wrong_columns_fails(tmp_path):
    (tmp_path / "wave.dat").write_text("0 1 0 2\n1 1 1 2\n")
    assert spice.read_wrdata(tmp_path / "wave.dat", ["a", "b"])["b"].tolist() == [2.0, 2.0]
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "wave.dat", ["a"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "absent.dat", ["a"])


@pytest.mark.parametrize("name, addition, misses", [("files.py", b"\nCHANGED = 1\n", True), ("reduce.py", b"\nCHANGED = 1\n", False),
                                                    ("files.py", b"\n# a reworded comment\n", False),
                                                    ("files.py", b'\ndef helper():\n    """Reworded."""\n', True)],
                         ids=["imported", "not-imported", "comment", "new-function"])
def test_changed_module_misses_only_where_the_measure_imports_it(monkeypatch, fresh_parses, name, addition, misses):
    # This test's own measure imports deltanoise.spice, which imports deltanoise.files but never the reduction,
    # so this file must import nothing else of the package
    def measure(folder, log, parameters):
        return {}

    text = "* t\nV1 a 0 1\n.end\n"
    before = spice.cache_key(text, measure)
    original = spice.Path.read_bytes

    def edited(path):
        data = original(path)
        return data + addition if path.name == name else data

    monkeypatch.setattr(spice.Path, "read_bytes", edited)
    fresh_parses()
    assert (spice.cache_key(text, measure) != before) == misses


def test_changed_deck_template_changes_its_module_digest(monkeypatch, fresh_parses):
    before = {name: spice.module_digest(name) for name in ("deltanoise.thevenin.holding", "deltanoise.thevenin.aggressor")}
    original = spice.Path.read_bytes
    monkeypatch.setattr(spice.Path, "read_bytes", lambda path: original(path) + (b"\n* changed\n" if path.name == "holding.sp" else b""))
    assert spice.module_digest("deltanoise.thevenin.holding") != before["deltanoise.thevenin.holding"]
    assert spice.module_digest("deltanoise.thevenin.aggressor") == before["deltanoise.thevenin.aggressor"]


def test_killed_ngspice_is_not_cached(place, monkeypatch):
    measure = load_module(place / "measure_h.py", "SCALE = 1\n" + MEASURE).measure
    text = DECK.format(include=place / "one.inc", resistance="3k")
    fake = place / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nkill -9 $$\n")
    (fake / "ngspice").chmod(0o755)
    real_path = spice.os.environ["PATH"]
    monkeypatch.setenv("PATH", f"{fake}:{real_path}")
    killed = spice.run(text, measure)
    assert killed.failed and "status -9" in killed.failed and not killed.values
    monkeypatch.setenv("PATH", real_path)
    again = spice.run(text, measure)
    assert not again.cached and again.values["volts"] == pytest.approx(1.0)


def test_changed_nested_include_misses(place):
    inner = place / "inner.inc"
    outer = place / "outer.inc"
    inner.write_text("R9 a 0 1k\n")
    outer.write_text(f".include {inner}\n")
    before = spice.circuit_digest(f"* t\n.include {outer}\n")
    inner.write_text("R9 a 0 2k\n")
    assert spice.circuit_digest(f"* t\n.include {outer}\n") != before


def test_start_up_variables_do_not_reach_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_SCRIPTS", "/somewhere")
    monkeypatch.setenv("SPICE_LIB_DIR", "/somewhere")
    environment = spice._environment(tmp_path)
    assert "SPICE_SCRIPTS" not in environment and "SPICE_LIB_DIR" not in environment
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path.resolve())


def test_run_folders_are_named_by_the_starting_process(place):
    measure = load_module(place / "measure_w.py", "SCALE = 1\n" + MEASURE).measure
    spice.run_many([(DECK.format(include=place / "one.inc", resistance="4k"), measure, None)], 1)
    assert spice._worker_folder() == place / "work" / f"{spice.os.getpid()}-0"


def test_reworded_docstring_leaves_the_digest(monkeypatch, fresh_parses):
    before = spice.module_digest("deltanoise.files")
    original = spice.Path.read_bytes
    monkeypatch.setattr(spice.Path, "read_bytes",
                        lambda path: original(path).replace(b'"""File writing."""', b'"""Files written."""') if path.name == "files.py" else original(path))
    fresh_parses()
    assert b"Files written" in spice.Path.read_bytes(spice.PACKAGE / "files.py")
    assert spice.module_digest("deltanoise.files") == before


def test_changed_module_is_parsed_again(place):
    path = place / "measure_k.py"
    load_module(path, "SCALE = 1\n" + MEASURE)
    before = spice._parsed(path, "measure_k")
    path.write_text("SCALE = 20\n" + MEASURE)
    assert spice._parsed(path, "measure_k")[0] != before[0]


def test_wrappers_of_equal_files_in_two_copies_key_alike(place):
    """A netlist wrapper that includes copied files by their own paths, as sign-off writes one for a fault's
    copy of the project, digests as the original does."""
    for copy in ("project", "copy"):
        (place / copy).mkdir()
        (place / copy / "cell.spice").write_text(".subckt cell a b\nR1 a b 1k\n.ends\n")
        (place / copy / "cells.spice").write_text(f"* wrapper\n.include \"{place / copy / 'cell.spice'}\"\n")
    first, second = (spice.circuit_digest(f"* t\n.include {place / copy / 'cells.spice'}\n") for copy in ("project", "copy"))
    assert first == second
    (place / "copy" / "cell.spice").write_text(".subckt cell a b\nR1 a b 2k\n.ends\n")
    assert spice.circuit_digest(f"* t\n.include {place / 'copy' / 'cells.spice'}\n") != first


def test_relative_include_is_refused_before_the_cache(place, monkeypatch):
    measure = load_module(place / "measure_r.py", "SCALE = 1\n" + MEASURE).measure
    monkeypatch.chdir(place)
    monkeypatch.setattr(spice, "simulate", lambda *args, **kwargs: (_ for _ in ()).throw(AssertionError("ngspice ran")))
    with pytest.raises(spice.SpiceError, match="relative path"):
        spice.run_many([(DECK.format(include="one.inc", resistance="4k"), measure, None)], 1)


def test_cached_decks_skip_the_pool(place, monkeypatch):
    measure = load_module(place / "measure_j.py", "SCALE = 1\n" + MEASURE).measure
    jobs = [(DECK.format(include=place / "one.inc", resistance=f"{ohms}k"), measure, None) for ohms in (5, 6)]
    first = spice.run_many(jobs, 1)
    assert [result.cached for result in first] == [False, False]

    def refuse(*args, **kwargs):
        raise AssertionError("a pool was started for cached decks")

    monkeypatch.setattr(spice, "ProcessPoolExecutor", refuse)
    monkeypatch.setattr(spice, "simulate", refuse)
    done = []
    again = spice.run_many(jobs, 2, done=lambda index, result: done.append(index))
    assert [result.cached for result in again] == [True, True] and sorted(done) == [0, 1]
    assert [result.values for result in again] == [result.values for result in first]


def library(folder, fast="1.0", slow="2.0"):
    (folder / "fast.spice").write_text(f".param corner_scale = {fast}\n")
    (folder / "slow.spice").write_text(f".param corner_scale = {slow}\n")
    (folder / "models.lib.spice").write_text(".lib tt\n.include fast.spice\n.endl tt\n\n.lib ss\n.include slow.spice\n.endl ss\n")
    return folder / "models.lib.spice"


def test_library_section_keys_on_its_own_files(tmp_path):
    path = library(tmp_path)
    deck = "* t\n.lib {path} {section}\nV1 a 0 1\n.end\n"
    tt = spice.circuit_digest(deck.format(path=path, section="tt"))
    assert tt != spice.circuit_digest(deck.format(path=path, section="ss"))

    # Edit the other section's file, then this section's, each to another size so that its stamp changes
    (tmp_path / "slow.spice").write_text(".param corner_scale = 30.0\n")
    assert spice.circuit_digest(deck.format(path=path, section="tt")) == tt
    (tmp_path / "fast.spice").write_text(".param corner_scale = 1.55\n")
    assert spice.circuit_digest(deck.format(path=path, section="tt")) != tt


def test_equal_sections_in_other_files_key_alike(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    first.mkdir()
    second.mkdir()
    assert spice.section_digest(library(first), "tt") == spice.section_digest(library(second), "tt")
    assert spice.section_digest(library(first), "tt") != spice.section_digest(library(second, fast="1.25"), "tt")


def test_missing_section_or_file_fails(tmp_path):
    path = library(tmp_path)
    with pytest.raises(spice.SpiceError, match="no section"):
        spice.section_digest(path, "nokit")
    (tmp_path / "fast.spice").unlink()
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.section_digest(path, "tt")


def forget(monkeypatch):
    """Drop what this process holds in memory, as a new process would start."""
    monkeypatch.setattr(spice, "_resolutions", {})
    spice._statements.cache_clear()
    spice._content_digest.cache_clear()


@pytest.fixture
def kept(place, monkeypatch):
    forget(monkeypatch)
    yield place
    forget(monkeypatch)


def test_resolution_is_read_back_in_a_new_process(kept, monkeypatch):
    path = library(kept)
    first = spice.resolved_header(f".lib {path} tt\n.temp 25\n")
    forget(monkeypatch)

    def refuse(*args):
        raise AssertionError("walked again")

    monkeypatch.setattr(spice, "_walk", refuse)
    assert spice.resolved_header(f".lib {path} tt\n.temp 25\n") == first


def test_resolution_is_taken_again_when_a_file_changes(kept, monkeypatch):
    path = library(kept)
    first = spice.section_digest(path, "tt")
    forget(monkeypatch)
    (kept / "fast.spice").write_text(".param corner_scale = 1.125\n")
    assert spice.section_digest(path, "tt") != first


def test_garbled_kept_resolution_is_taken_again(kept, monkeypatch):
    path = library(kept)
    first = spice.section_digest(path, "tt")
    for stored in (kept / "cache" / "resolved").glob("section-*.json"):
        stored.write_text('{"name": ["section"')
    forget(monkeypatch)
    assert spice.section_digest(path, "tt") == first


def test_edit_that_keeps_size_and_time_is_seen_by_a_new_process(kept, monkeypatch):
    # Every file of the kit carries one modification time, so an edit of a value can keep the stamp
    path = library(kept)
    header = f".lib {path} tt\n"
    first = (spice.resolved_header(header), spice.section_digest(path, "tt"))
    fast = kept / "fast.spice"
    stamp = fast.stat()
    fast.write_text(".param corner_scale = 7.0\n")
    spice.os.utime(fast, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert fast.stat().st_size == stamp.st_size and fast.stat().st_mtime_ns == stamp.st_mtime_ns
    forget(monkeypatch)
    second = (spice.resolved_header(header), spice.section_digest(path, "tt"))
    assert second[0] != first[0] and second[1] != first[1]


def test_moved_link_is_seen_by_a_new_process(kept, monkeypatch):
    for version, scale in (("one", "1.0"), ("two", "2.0")):
        (kept / version).mkdir()
        library(kept / version, fast=scale)
    (kept / "current").symlink_to(kept / "one")
    header = f".lib {kept / 'current' / 'models.lib.spice'} tt\n"
    first = spice.resolved_header(header)
    (kept / "current").unlink()
    (kept / "current").symlink_to(kept / "two")
    forget(monkeypatch)
    assert spice.resolved_header(header) != first


def test_changed_seed_rule_misses_the_kept_header(kept, monkeypatch):
    path = library(kept)
    header = f".lib {path} tt\n.option seed=3\n"
    first = spice.resolved_header(header)
    assert "seed" not in first["options"]
    forget(monkeypatch)
    monkeypatch.setattr(spice, "SEED_OPTIONS", ())
    spice._resolver_digest.cache_clear()
    try:
        assert spice.resolved_header(header)["options"]["seed"] == "3.0"
    finally:
        monkeypatch.undo()
        spice._resolver_digest.cache_clear()


# Damaged entries, interrupts, shared decks and file modes

@pytest.mark.parametrize("damage", ["cut", "shape"])
def test_damaged_cache_entry_is_moved_aside_and_run_again(place, capsys, damage):
    measure = load_module(place / f"measure_damaged_{damage}.py", "SCALE = 1\n" + MEASURE).measure
    texts = [DECK.format(include=place / "one.inc", resistance=value) for value in ("7k", "8k")]
    first = [spice.run(text, measure) for text in texts]
    entry = spice._entry(first[0].key)
    whole = entry.read_text()
    entry.write_text(whole[:len(whole) // 2] if damage == "cut" else json.dumps(["no", "figures"]))
    print(f"damaged {entry.name} by a {damage}")

    again = spice.run(texts[0], measure)
    said = capsys.readouterr().err
    assert not again.cached and again.values == first[0].values
    assert str(entry) in said and "runs again" in said
    assert entry.with_name(entry.name + ".damaged").is_file() and json.loads(entry.read_text())["values"] == first[0].values
    assert spice.run(texts[1], measure).cached


def test_interrupted_run_keeps_the_finished_decks_only(place, monkeypatch):
    measure = load_module(place / "measure_interrupted.py", "SCALE = 1\n" + MEASURE).measure
    jobs = [(DECK.format(include=place / "one.inc", resistance=f"{ohms}k"), measure, None) for ohms in (11, 12, 13)]
    real, calls = spice._run_job, []

    def stop_at_second(job):
        calls.append(job[0])
        if len(calls) == 2:
            raise KeyboardInterrupt
        return real(job)

    monkeypatch.setattr(spice, "_run_job", stop_at_second)
    before = spice.finished
    with pytest.raises(KeyboardInterrupt):
        spice.run_many(jobs, 1)
    assert spice.finished == before + 1 and len(calls) == 2
    assert spice._load(calls[0]) is not None and spice._load(calls[1]) is None


def _interrupted_measure(folder, log, parameters):
    raise KeyboardInterrupt


def test_interrupted_pool_ends_its_workers(place):
    jobs = [(DECK.format(include=place / "one.inc", resistance=f"{ohms}k"), _interrupted_measure, None) for ohms in range(21, 27)]
    with pytest.raises(KeyboardInterrupt):
        spice.run_many(jobs, 2)
    assert not [child for child in spice.multiprocessing.active_children() if "Process" in type(child).__name__ and child.is_alive()]
    assert not list((place / "cache").glob("*/*.json"))


def test_command_stopped_by_the_user_exits_130(monkeypatch, capsys):
    from deltanoise import cli

    module = types.ModuleType("stopping")
    module.main = lambda argv: (_ for _ in ()).throw(KeyboardInterrupt())
    monkeypatch.setitem(sys.modules, "stopping", module)
    monkeypatch.setitem(cli.COMMANDS, "stopping", "stopping")
    assert cli.main(["stopping"]) == 130
    said = capsys.readouterr().err.strip().split("\n")
    assert len(said) == 1 and "resumes" in said[0] and str(spice.cache_dir()) in said[0]


def test_deck_held_by_another_command_is_waited_for(place, monkeypatch):
    measure = load_module(place / "measure_held.py", "SCALE = 1\n" + MEASURE).measure
    text = spice.pruned(DECK.format(include=place / "one.inc", resistance="9k"))
    key = spice.cache_key(text, measure)
    lock = spice.cache_dir() / "locks" / f"{key}.lock"
    lock.parent.mkdir(parents=True)
    monkeypatch.setattr(spice, "simulate", lambda *args, **kwargs: (_ for _ in ()).throw(AssertionError("ngspice ran twice")))
    waiting = threading.Event()

    class Said(io.StringIO):
        def write(self, text):
            if "another command" in text:
                waiting.set()
            return super().write(text)

    monkeypatch.setattr(spice.sys, "stderr", Said())
    found = {}
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        thread = threading.Thread(target=lambda: found.update(result=spice.run(text, measure)))
        thread.start()
        assert waiting.wait(60), "the second run did not wait for the lock"
        spice._store(spice.Result(key, {"volts": 0.5}))
    thread.join(60)
    assert found["result"].cached and found["result"].values == {"volts": 0.5}


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_written_files_follow_the_umask(tmp_path, mask, mode):
    previous = os.umask(mask)
    try:
        write_atomically(tmp_path / "figures.json", "{}")
    finally:
        os.umask(previous)
    assert stat.S_IMODE((tmp_path / "figures.json").stat().st_mode) == mode


SLOW_POOL = """
import sys
from deltanoise import spice

def measure(folder, log, parameters):
    return {"ran": 1.0}

deck = "* slow\\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\\nR1 a b {ohms}\\nC1 b 0 1p\\n.control\\ntran 1f 2u 0 1f\\n.endc\\n.end\\n"
try:
    spice.run_many([(deck.format(ohms=f"{number}k"), measure, None) for number in range(1, 7)], 2)
except KeyboardInterrupt:
    print(f"interrupted after {spice.finished} decks", flush=True)
"""


def test_ctrl_c_ends_the_workers_and_their_ngspice(tmp_path):
    """Ctrl-C reaches the whole process group: the pool's workers and their ngspice runs end at once, and no
    deck that ran is stored."""
    script = tmp_path / "slow_pool.py"
    script.write_text(SLOW_POOL)
    environment = dict(os.environ, DELTANOISE_CACHE=str(tmp_path / "cache"), DELTANOISE_WORK=str(tmp_path / "work"),
                       PYTHONPATH=str(Path(spice.__file__).parents[1]))
    process = subprocess.Popen([sys.executable, str(script)], start_new_session=True, stdout=subprocess.PIPE, text=True, env=environment,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # Wait until both workers run ngspice, by count of looks
    for _ in range(600):
        if len(list((tmp_path / "work").glob("*/deck.sp"))) == 2:
            break
        threading.Event().wait(0.1)
    else:
        os.killpg(process.pid, signal.SIGKILL)
        pytest.fail("the workers never started ngspice")
    os.killpg(process.pid, signal.SIGINT)
    said, _ = process.communicate(timeout=60)
    print(said.strip())
    # Count live processes only: a child that ended with its parent waits as a zombie for the init of the machine
    listed = subprocess.run(["ps", "-o", "stat=,args=", "-s", str(process.pid)], capture_output=True, text=True).stdout.split("\n")
    left = [line for line in listed if line.strip() and not line.strip().startswith("Z")]
    assert "interrupted after 0 decks" in said and not left, left
    assert not list((tmp_path / "cache").glob("*/*.json"))
