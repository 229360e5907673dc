import numpy as np
import pytest

from measure import sh
from measure.channel import MeasureError

PERIOD = 50e-9


def write(folder, gain=4.0, offset=1e-3, dips=(0.25, 0.24), cycles=8):
    """A clean S/H record: held output vrefl + gain (delta + offset) in p2, a dip in p1."""
    time = np.arange(0, cycles * PERIOD, 0.05e-9)
    phase = (time % PERIOD) / PERIOD
    cycle = (time // PERIOD).astype(int)
    clock = np.where(phase < 0.5, 1.2, 0.0)
    delta = np.where(cycle % 2, 31e-3, 1e-3)
    vinn = np.full_like(time, 0.3)
    vinp = vinn + delta
    vrefl = np.full_like(time, 0.3)
    held = vrefl + gain * (delta + offset)
    dip = np.where(cycle % 2, dips[0], dips[1])
    output = np.where(phase < 0.5, dip, held)
    columns = {"time": time, "clk": clock, "vinp": vinp, "vinn": vinn, "vrefl": vrefl, "sh": output}
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / sh.TABLE).write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys, start="60"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = sh.main(["--from", start])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed.setdefault(name, []).append(float(value))
    return code, printed


def test_known_gain_and_offset(tmp_path, monkeypatch, capsys):
    write(tmp_path, gain=4.0, offset=1e-3)
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert printed["gain"] == pytest.approx([4.0] * len(printed["gain"]), rel=1e-3)
    assert printed["offset_mv"] == pytest.approx([1.0], abs=0.01)


def test_halved_gain_and_negative_offset_are_seen(tmp_path, monkeypatch, capsys):
    write(tmp_path, gain=2.0, offset=-1e-3)
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert printed["gain"][0] == pytest.approx(2.0, rel=1e-3)
    assert printed["offset_mv"] == pytest.approx([-1.0], abs=0.01)


def test_inverted_output_gives_negative_gain(tmp_path, monkeypatch, capsys):
    write(tmp_path, gain=-4.0, offset=0)
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert printed["gain"][0] == pytest.approx(-4.0, rel=1e-3)


@pytest.mark.parametrize("dips", [(0.25, 0.21), (0.21, 0.25)])
def test_p1_extremes_in_either_order(tmp_path, monkeypatch, capsys, dips):
    write(tmp_path, dips=dips)
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert printed["out_p1_min_v"] == pytest.approx([0.21])
    assert printed["out_p1_max_v"] == pytest.approx([0.25])


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    text = (tmp_path / sh.TABLE).read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / sh.TABLE).write_text("\n".join(text))
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code != 0 and not printed


def test_constant_input_fails():
    time = np.arange(0, 4 * PERIOD, 0.1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    flat = np.full_like(time, 0.3)
    table = {"time": time, "v(clk)": clock, "v(vinp)": flat, "v(vinn)": flat, "v(vrefl)": flat, "v(sh)": flat}
    with pytest.raises(MeasureError):
        sh.figures(table, 0)
