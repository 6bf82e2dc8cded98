"""CI step times."""

import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("ci_times", Path(__file__).resolve().parent.parent / ".ci" / "times.py")
times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(times)


def stamped(path, seconds, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (seconds, seconds))
    return path


@pytest.fixture
def report(tmp_path):
    stamped(tmp_path / "report.json", 100, json.dumps({"checks": {"spec": {"status": "pass", "seconds": 733.0},
                                                                  "faults": {"status": "pass", "seconds": 17.0}}}))
    stamped(tmp_path / "faults" / "mutual_sign" / "patch.log.cmd", 1000)
    stamped(tmp_path / "faults" / "mutual_sign" / "run" / "deep.log", 1009)
    stamped(tmp_path / "faults" / "mutual_sign" / "run.log", 1007)
    stamped(tmp_path / "faults" / "long_holder" / "build.log.cmd", 1002)
    stamped(tmp_path / "faults" / "long_holder" / "command.log", 1005)
    stamped(tmp_path / "faults" / "clean-1.log.cmd", 999)
    stamped(tmp_path / "faults" / "clean-1.log", 1001)
    stamped(tmp_path / "faults" / "clean-spec" / "run.log.cmd", 1003)
    stamped(tmp_path / "faults" / "clean-spec" / "run.log", 1010)
    return tmp_path


def test_groups_and_faults_are_timed(report, capsys):
    assert times.main(report) == 0
    lines = {line.split()[0]: line.split()[-1] for line in capsys.readouterr().out.splitlines()}
    assert lines["spec"] == "733.0" and lines["faults"] == "17.0"
    assert lines["mutual_sign"] == "9.0" and lines["long_holder"] == "3.0"
    assert lines["clean-1"] == "2.0" and lines["clean-spec"] == "7.0"


def test_missing_report_fails(tmp_path):
    assert times.main(tmp_path) == 1


def test_group_without_time_fails(report):
    (report / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass"}}}))
    assert times.main(report) == 1


def test_fault_without_command_fails(report):
    (report / "faults" / "long_holder" / "build.log.cmd").unlink()
    assert times.main(report) == 1


def test_missing_fault_folder_fails(report):
    shutil.rmtree(report / "faults")
    assert times.main(report) == 1
