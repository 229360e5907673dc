import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import runtime  # noqa: E402


def put(path, seconds, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (seconds, seconds))


def report(folder):
    put(folder / "spec" / "staircase" / "tt" / "run.sp", 1000)
    put(folder / "spec" / "staircase" / "tt" / "run.log", 1060)
    put(folder / "spec" / "staircase" / "ff_hot" / "run.sp", 1000)
    put(folder / "spec" / "staircase" / "ff_hot" / "run.log", 1120)
    # two simulations side by side under one command, each counted for its own span
    agreement = folder / "spec" / "agreement" / "tt"
    put(agreement / "command.log", 2000)
    put(agreement / "segment_1" / "agreement.sp", 2001)
    put(agreement / "segment_1" / "channel.txt", 2031)
    put(agreement / "blocks" / "blocks.sp", 2002)
    put(agreement / "blocks" / "blocks.txt", 2052)
    put(agreement / "summary.txt", 2100)
    put(folder / "faults" / "slip" / "run" / "spec" / "bias_start" / "tt" / "run.sp", 3000)
    put(folder / "faults" / "slip" / "run" / "spec" / "bias_start" / "tt" / "run.log", 3006)


def rows(folder):
    return {group: (runs, seconds) for group, runs, seconds in runtime.table(folder)}


def test_known_spans_by_group(tmp_path):
    report(tmp_path)
    found = rows(tmp_path)
    assert found["whole channel"] == (2, pytest.approx(180))
    assert found["model"] == (1, pytest.approx(80))
    assert found["planted faults"] == (1, pytest.approx(6))
    assert found["sample-and-hold"] == (0, 0)


def test_a_link_counts_its_own_time(tmp_path):
    report(tmp_path)
    program = tmp_path / "program"
    put(program, 9000)
    link = tmp_path / "spec" / "staircase" / "tt" / "cosim"
    link.symlink_to(program)
    os.utime(link, (1030, 1030), follow_symlinks=False)
    assert rows(tmp_path)["whole channel"] == (2, pytest.approx(180))


def test_a_bench_in_no_group_fails(tmp_path):
    report(tmp_path)
    put(tmp_path / "spec" / "mystery" / "tt" / "run.sp", 10)
    with pytest.raises(runtime.ReportError, match="mystery"):
        runtime.table(tmp_path)


def test_an_empty_run_fails(tmp_path):
    report(tmp_path)
    (tmp_path / "spec" / "wake" / "tt").mkdir(parents=True)
    with pytest.raises(runtime.ReportError, match="no file"):
        runtime.table(tmp_path)


def test_a_missing_report_fails(tmp_path, capsys):
    assert runtime.main([str(tmp_path / "nothing")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_a_fault_with_its_own_command_counts_its_logs(tmp_path):
    report(tmp_path)
    put(tmp_path / "faults" / "own" / "patch.log", 4000)
    put(tmp_path / "faults" / "own" / "command.log", 4200)
    assert rows(tmp_path)["planted faults"] == (2, pytest.approx(206))
