import numpy as np
import pytest

from measure import stage
from measure.channel import MeasureError

PERIOD = 50e-9
FIRST_RISE = 10e-9
PHASE_LAG = 0.5e-9  # p1 rises this long after the clock
STEP = 0.05e-9
HIGH = 1.2
VREFL = 0.3
SPAN = 0.128
LEVELS = [4e-3, 20e-3, 36e-3, 52e-3, 60e-3, 76e-3, 84e-3, 96e-3, 124e-3, 10e-3, 120e-3, 30e-3]
MODELS = {1: (2.01, 64e-3, 1e-3), 2: (1.99, 63e-3, -2e-3), 3: (2.0, 64.5e-3, 0.5e-3)}


def decide(level):
    return int(level > 3 / 8 * SPAN) + int(level > 5 / 8 * SPAN)


def residue(stage_number, level):
    gain, step, offset = MODELS[stage_number]
    return gain * level - decide(level) * step + offset


def bits(decision):
    return (1.0 if decision == 2 else 0.0, 1.0 if decision >= 1 else 0.0)


def record(delays=None):
    """Three ideal stages in a chain, each with a known gain, step and offset. Stage 1's decision of
    sample n changes delays[n] after the clock rise that starts its amplify phase."""
    delays = delays or {}
    # the input stays at its last level, as it does on the bench
    levels = LEVELS + LEVELS[-1:] * 3
    time = np.arange(0, FIRST_RISE + len(levels) * PERIOD, STEP)
    rise = lambda n: FIRST_RISE + n * PERIOD  # noqa: E731
    clock = np.where((time >= FIRST_RISE) & (np.mod(time - FIRST_RISE, PERIOD) < PERIOD / 2), HIGH, 0.0)
    phase = np.where((time >= FIRST_RISE + PHASE_LAG) & (np.mod(time - FIRST_RISE - PHASE_LAG, PERIOD) < PERIOD / 2), HIGH, 0.0)
    columns = {name: np.zeros_like(time) for name in stage.COLUMNS}
    columns["v(clk)"], columns["v(p1)"] = clock, phase
    columns["v(vrefh)"] = np.full_like(time, VREFL + SPAN)
    columns["v(vrefl)"] = np.full_like(time, VREFL)
    columns["v(sh)"] = np.full_like(time, VREFL + LEVELS[0])
    for n, level in enumerate(levels):
        columns["v(sh)"][time >= rise(n) + 2e-9] = VREFL + level
        first = residue(1, level)
        second = residue(2, first)
        third = residue(3, second)
        # stage 1 amplifies from rise n+1, stage 2 from the fall after it, stage 3 from rise n+2
        windows = {
            1: (rise(n + 1), rise(n + 2), first, decide(level), delays.get(n, -1e-9)),
            2: (rise(n + 1) + PERIOD / 2, rise(n + 2) + PERIOD / 2, second, decide(first), -1e-9),
            3: (rise(n + 2), rise(n + 3), third, decide(second), -1e-9),
        }
        for number, (start, stop, value, decision, delay) in windows.items():
            columns[f"v(r{number})"][(time >= start) & (time < stop)] = VREFL + value
            upper, lower = bits(decision)
            inside = (time >= start + delay) & (time < stop + delay)
            columns[f"v(s{number}_1)"][inside] = upper * HIGH
            columns[f"v(s{number}_0)"][inside] = lower * HIGH
    return {"time": time, **columns}


def write(folder, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    header = " ".join(name[2:-1] if name.startswith("v(") else name for name in names)
    np.savetxt(folder / stage.TABLE, rows, header=header, comments="", fmt="%.9e")


def run(folder, monkeypatch, capsys, start="105"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = stage.main(["--from", start])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return code, printed


def test_known_gains_steps_and_offsets(tmp_path, monkeypatch, capsys):
    write(tmp_path, record())
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    for number, (gain, step, offset) in MODELS.items():
        assert printed[f"stage{number}_gain"] == pytest.approx(gain, abs=1e-6)
        assert printed[f"stage{number}_step_mv"] == pytest.approx(step * 1e3, abs=1e-3)
        assert printed[f"stage{number}_offset_mv"] == pytest.approx(offset * 1e3, abs=1e-3)


def test_error_is_the_signed_worst_against_the_ideal_stage(tmp_path, monkeypatch, capsys):
    write(tmp_path, record())
    _, printed = run(tmp_path, monkeypatch, capsys)
    ideal = [2 * level - decide(level) * SPAN / 2 for level in LEVELS]
    errors = [residue(1, level) - value for level, value in zip(LEVELS, ideal)]
    worst = max(errors, key=abs)
    assert printed["stage1_error_mv"] == pytest.approx(worst * 1e3, abs=1e-3)


@pytest.mark.parametrize("stage_number", [1, 3])
def test_residue_error_is_the_signed_worst_of_all_stages(tmp_path, monkeypatch, capsys, stage_number):
    saved = MODELS[stage_number]
    MODELS[stage_number] = (saved[0], saved[1], saved[2] - 9e-3)  # a large negative offset in one stage
    try:
        write(tmp_path, record())
        _, printed = run(tmp_path, monkeypatch, capsys)
    finally:
        MODELS[stage_number] = saved
    errors = [printed[f"stage{number}_error_mv"] for number in MODELS]
    assert printed["residue_error_mv"] == max(errors, key=abs)
    assert printed["residue_error_mv"] == printed[f"stage{stage_number}_error_mv"] < -5


@pytest.mark.parametrize("late", [3, 8])
def test_latest_decision_is_picked_in_either_order(tmp_path, monkeypatch, capsys, late):
    other = 11 - late
    write(tmp_path, record({late: 1.2e-9, other: 0.8e-9}))
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert printed["late_decision_ns"] == pytest.approx(1.2 - PHASE_LAG * 1e9, abs=0.06)
    expected = residue(1, LEVELS[late]) - (2 * LEVELS[late] - decide(LEVELS[late]) * SPAN / 2)
    assert printed["late_error_mv"] == pytest.approx(expected * 1e3, abs=1e-3)


def test_early_decisions_give_a_negative_lateness(tmp_path, monkeypatch, capsys):
    write(tmp_path, record({n: 0.2e-9 for n in range(len(LEVELS))}))
    _, printed = run(tmp_path, monkeypatch, capsys)
    assert printed["late_decision_ns"] == pytest.approx(0.2 - PHASE_LAG * 1e9, abs=0.06)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    table = record()
    del table["v(r2)"]
    write(tmp_path, table)
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not printed


def test_too_few_samples_fail(tmp_path, monkeypatch, capsys):
    write(tmp_path, record())
    code, printed = run(tmp_path, monkeypatch, capsys, start="700")
    assert code == 1 and not printed


def test_one_decision_alone_gives_no_gain():
    found = [(level, 2 * level, 0, SPAN, 0.0, 0.0) for level in (4e-3, 20e-3, 36e-3)]
    with pytest.raises(MeasureError):
        stage.fit(found)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, record())
    path = tmp_path / stage.TABLE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, printed = run(tmp_path, monkeypatch, capsys)
    assert code == 1 and not printed
