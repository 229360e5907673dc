import numpy as np
import pytest

from measure import overrange, sh
from measure.channel import MeasureError, read_table

PERIOD = 50e-9
# the mismatch bench's order: mid-scale, then a high sample, then a low one, each with its follower
SEQUENCE = (16.5e-3, 16.5e-3, 16.5e-3, 0.3, 16.5e-3, 16.5e-3, -0.3, 16.5e-3, 16.5e-3)


def write(folder, shifts=(0.0, 0.0), sequence=SEQUENCE):
    """An S/H record of the sequence, with each follower of a sample beyond full scale moved by its shift in V at the input."""
    time = np.arange(0, len(sequence) * PERIOD, 0.05e-9)
    phase = (time % PERIOD) / PERIOD
    cycle = np.minimum((time // PERIOD).astype(int), len(sequence) - 1)
    deltas = np.array(sequence)
    extra = np.zeros(len(sequence))
    followers = [i + 1 for i, delta in enumerate(sequence[:-1]) if overrange.beyond(delta)]
    for index, shift in zip(followers, shifts):
        extra[index] = shift
    delta = deltas[cycle]
    vinn = np.full_like(time, 0.3)
    vrefl = np.full_like(time, 0.3)
    held = np.clip(vrefl + 4.0 * (delta + extra[cycle]), 0.0, 1.2)
    output = np.where(phase < 0.5, 0.25, held)
    columns = {"time": time, "clk": np.where(phase < 0.5, 1.2, 0.0), "vinp": vinn + delta, "vinn": vinn,
               "vrefl": vrefl, "sh": output}
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / sh.TABLE).write_text("\n".join(lines) + "\n")


def test_shift_after_each_kind_is_read(tmp_path):
    write(tmp_path, shifts=(0.4e-3, -0.7e-3))
    found = overrange.figures(read_table(tmp_path / sh.TABLE), 0.0)
    assert found["after_high_shift_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["after_low_shift_mv"] == pytest.approx(-0.7, abs=0.01)


def test_report_gives_a_row_a_draw_and_the_largest_shift(tmp_path):
    folders = []
    for name, shifts in (("tt_sample_1", (0.1e-3, 0.2e-3)), ("tt_sample_2", (-0.9e-3, 0.3e-3))):
        folder = tmp_path / name
        folder.mkdir()
        write(folder, shifts=shifts)
        folders.append(folder)
    table, worst = overrange.report(folders, 0.0)
    assert "| tt_sample_2 | -0.900 | 0.300 |" in table
    assert worst == pytest.approx(0.9, abs=0.01)


def test_report_refuses_a_run_without_both_kinds(tmp_path):
    write(tmp_path, sequence=SEQUENCE[:5])
    with pytest.raises(MeasureError):
        overrange.report([tmp_path], 0.0)


def test_no_follower_is_an_error(tmp_path):
    write(tmp_path, sequence=(16.5e-3,) * 6)
    with pytest.raises(MeasureError):
        overrange.figures(read_table(tmp_path / sh.TABLE), 0.0)


def test_record_names_its_commit(tmp_path, capsys):
    write(tmp_path, shifts=(0.1e-3, 0.2e-3))
    assert overrange.main(["--report", "--from", "0", "--commit", "abc1234", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "commit abc1234" in printed
    assert "The largest shift is 0.200 mV" in printed
