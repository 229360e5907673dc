import shutil
from pathlib import Path

import pytest

from model import memory

RUN = Path(__file__).resolve().parent / "cases" / "linearity_run"
# k 32 LSB / (G - k) of each draw: tt 0.2455 and 0.1624, ss_cold 0.4156, ff_hot -0.1600 and 0.0804
EXPECTED = """\
| Corner | Draws | Mean memory (LSB) | Worst memory (LSB) |
|---|---|---|---|
| tt | 2 | 0.204 | 0.246 |
| ss_cold | 1 | 0.416 | 0.416 |
| ff_hot | 2 | -0.040 | -0.160 |
"""


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


@pytest.mark.parametrize("place", ["", "spec", "spec/linearity"])
def test_memory_table(place, capsys):
    assert memory.main([str(RUN / place)]) == 0
    assert capsys.readouterr().out == EXPECTED


def test_memory_of_one_draw():
    found = {(corner, draw): figures for corner, draw, figures in memory.draws(RUN)}
    assert len(found) == 5
    assert found["tt", 1]["memory_lsb"] == pytest.approx(0.96 / 3.91)
    assert found["ff_hot", 1]["memory_lsb"] == pytest.approx(-0.64 / 4.0)


def rewrite(run, draw, old, new):
    log = run / "spec" / "linearity" / draw / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("sh_step = 0.05", "sh_step = 0.0x5", "sh_step is '0.0x5'"),
    ("sh_gain = 3.9\n", "", "sh_gain is missing"),
    ("sh_step = 0.05", "sh_step = nan", "sh_step is nan"),
])
def test_garbled_log_fails(run, old, new, message, capsys):
    rewrite(run, "ss_cold_sample_1", old, new)
    assert memory.main([str(run)]) == 1
    error = capsys.readouterr().err
    assert "ss_cold_sample_1" in error and message in error


def test_missing_log_fails(run, capsys):
    (run / "spec" / "linearity" / "tt_sample_2" / "command.log").unlink()
    assert memory.main([str(run)]) == 1
    assert "tt_sample_2 holds no command.log or run.log" in capsys.readouterr().err


def test_run_without_draws_fails(tmp_path, capsys):
    (tmp_path / "spec" / "linearity" / "tt").mkdir(parents=True)
    assert memory.main([str(tmp_path)]) == 1
    assert "holds no linearity draw" in capsys.readouterr().err
