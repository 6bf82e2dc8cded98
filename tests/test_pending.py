"""Pending list rule tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from deltanoise import pending

ROOT = Path(__file__).resolve().parents[1]
REASON = "the part is not met yet"


def run(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    code = pending.main([str(path)])
    print(f"{text.strip()!r}: exit {code}")
    return code


def test_committed_list_passes():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


def test_module_runs_from_command_line():
    result = subprocess.run([sys.executable, "-m", "deltanoise.pending", "signoff/pending"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.splitlines()[-1])
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("PENDING PASS")


# Rows just past the rule
@pytest.mark.parametrize("key", [
    "deltanoise:reference:tt",
    "deltanoise:reference",
    "deltanoise:arcs:sky130_fd_sc_hd__inv_2/tt/delay",
    "deltanoise:spec:noise_unseen_peak",
    "deltanoise:spec:stage_delay_median_rise",
    "deltanoise:spec:paths_worst_ss",
    "deltanoise:spec",
    "deltanoise:spec:*",
    "deltanoise:spec:no*",
    "deltanoise:ref*:tt",
])
def test_accuracy_row_fails(tmp_path, key):
    assert run(tmp_path, f"unbuilt:ring  {REASON}\n{key}  {REASON}\n") == 1


# Near misses that may stand
@pytest.mark.parametrize("key", [
    "deltanoise:spec:thevenin_rth_table",
    "deltanoise:liberty:sky130_fd_sc_hd__inv_2/tt/present",
    "deltanoise:spec:ring_shift_tt",
    "unbuilt:noise",
    "unbuilt:noise_corners",
])
def test_allowed_row_passes(tmp_path, key):
    assert run(tmp_path, f"# open items\n\n{key}  {REASON}\n") == 0


# Garbled rows
@pytest.mark.parametrize("text", [
    "   the key is missing here\n",
    "unbuilt  the key has no colon\n",
    "unbuilt:sample  two words\n",
    "unbuilt:sample\n",
    "unbuilt:  the part is empty\n",
    "deltanoise:spec:  the item is empty\n",
    f"unbuilt:ring  {REASON}\nunbuilt:ring  {REASON}\n",
])
def test_garbled_row_fails(tmp_path, text):
    assert run(tmp_path, text) == 1


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_empty_list_passes(tmp_path):
    assert run(tmp_path, "# nothing open\n") == 0
