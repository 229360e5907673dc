import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402
from measure.channel import MeasureError  # noqa: E402
from model import emmpipe, vectors  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read_vectors(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    return [tuple(int(word, 16) for word in row[:4]) + (int(row[4]),) for row in rows]


def test_every_pattern_once():
    patterns = [tuple(int(emmpipe.pack(part)) for part in (*stages, flash)) for stages, flash in vectors.every_pattern()]
    assert len(patterns) == 4 * 4 * 4 * 8 == len(set(patterns))


def test_codes_of_known_words(tmp_path):
    table = tmp_path / "vectors.txt"
    count = vectors.write(table)
    rows = read_vectors(table)
    assert len(rows) == count
    code = {row[:4]: row[4] for row in rows[:512]}
    assert code[0, 0, 0, 0] == 0
    assert code[3, 3, 3, 7] == 31
    # a bubble counts one comparator, in either bit
    assert code[1, 0, 0, 0] == code[2, 0, 0, 0] == 8
    assert code[0, 2, 0, 0] == 4 and code[0, 0, 1, 0] == 2
    assert code[0, 0, 0, 4] == code[0, 0, 0, 1] == 1 and code[0, 0, 0, 5] == 2
    assert code[3, 0, 0, 0] == 16 and code[0, 3, 0, 0] == 8


def test_range_ends_and_record(tmp_path):
    table = tmp_path / "vectors.txt"
    vectors.write(table)
    rows = read_vectors(table)[512:]
    ends = [row[4] for row in rows[:64]]
    # 6 LSB below zero read 0 and 6 LSB above full scale read 31
    assert ends[:20] == [0] * 20 and ends[-20:] == [31] * 20
    record = np.array([row[4] for row in rows[64:]])
    assert len(record) == vectors.RECORD_SAMPLES
    assert set(record) == set(range(32))


def test_record_repeats(tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    vectors.write(first)
    vectors.write(second)
    assert first.read_text() == second.read_text()


def test_bench_passes(tmp_path):
    found, log = logic.measure(tmp_path, ROOT)
    count = len((tmp_path / "vectors.txt").read_text().splitlines())
    assert found == {"samples": count, "checks": 4 * count, "failures": 0, "unknown_outputs": 0}
    assert "warning" not in log.lower()


def test_reset_test_sees_a_register_without_reset(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    done = subprocess.run(["patch", "-p1", "-i", CASES / "sum123_without_reset.patch"], cwd=copy, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found, log = logic.measure(tmp_path / "run", copy)
    assert found["unknown_outputs"] > 0
    # only the run whose clock restarts rising reads the register before it is written
    assert (tmp_path / "run" / "logic_tb_fall.log").read_text().count("after reset") == 0
    assert (tmp_path / "run" / "logic_tb_rise.log").read_text().count("after reset") > 0


def test_figures_parsed():
    log = "samples = 3\nchecks = 6\nfailures = 2\nunknown_outputs = 1\n"
    assert logic.figures(log, 3) == {"samples": 3, "checks": 6, "failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize(
    "log",
    [
        "samples = 3\nchecks = 6\nfailures = 0\n",
        "samples = 3\nchecks = 6\nfailures = 0\nunknown_outputs = 0\nfailures = 0\n",
        "samples = 2\nchecks = 4\nfailures = 0\nunknown_outputs = 0\n",
        "samples = 3\nchecks = 5\nfailures = 0\nunknown_outputs = 0\n",
        "samples = 3\nchecks = 6\nfailures = x\nunknown_outputs = 0\n",
        "",
    ],
)
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(MeasureError):
        logic.figures(log, 3)


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / logic.BENCH, tmp_path / logic.BENCH)
    with pytest.raises(MeasureError):
        logic.measure(tmp_path / "run", tmp_path)
