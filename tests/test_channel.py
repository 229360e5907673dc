import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import channel  # noqa: E402
PERIOD = 50e-9
FIRST_RISE = 5e-9  # t(n) = 5 ns + n x 50 ns
STEP = 0.1e-9
HIGH = 1.2
VREFL = 0.3
LSB = 1e-3  # vrefh - vrefl = 128 mV
HEADER = ["time", "v(clk)", "v(en)", "v(vinp)", "v(vinn)", "v(vrefh)", "v(vrefl)",
          "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
          "i(vsupa)", "i(vsupd)", "i(vsrefh)", "i(vsrefl)"]


def rise(n):
    return FIRST_RISE + n * PERIOD


def window(time, start, stop):
    return (time >= start) & (time < stop)


def record(inputs_mv, codes, currents=None, enable_at=None, stop=None, header=HEADER):
    """Columns of a whole-channel record whose conversion n has inputs_mv[n] and gives codes[n].

    vinp is right only near the falling edge of cycle n and vinn only near t(n+1), and the code of
    conversion n is driven only from t(n+3) to t(n+4), so any other edge or read instant reads wrong.
    The record ends just after t(n+4) of the last conversion.
    """
    stop = rise(len(inputs_mv) + 3) + 20e-9 if stop is None else stop
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = np.mod(time - FIRST_RISE, PERIOD)
    clock = np.where((time >= FIRST_RISE) & (phase < PERIOD / 2), HIGH, 0.0)
    vinp = np.full_like(time, VREFL - 0.05)
    vinn = np.full_like(time, VREFL + 0.02)
    code = np.zeros_like(time, dtype=int)
    for n, millivolts in enumerate(inputs_mv):
        fall = rise(n) + PERIOD / 2
        vinp[window(time, rise(n) + 2e-9, fall + 5e-9)] = VREFL + millivolts * 1e-3
        vinn[window(time, fall + 10e-9, rise(n + 1) + 5e-9)] = VREFL
    for n, value in enumerate(codes):
        code[window(time, rise(n + 3) + 0.5e-9, rise(n + 4) + 0.5e-9)] = value
    columns = {
        "time": time,
        "v(clk)": clock,
        "v(en)": np.where(time >= (enable_at if enable_at is not None else 0), HIGH, 0.0),
        "v(vinp)": vinp,
        "v(vinn)": vinn,
        "v(vrefh)": np.full_like(time, VREFL + 128 * LSB),
        "v(vrefl)": np.full_like(time, VREFL),
    }
    for bit in range(5):
        columns[f"v(code{bit})"] = np.where((code >> bit) & 1, HIGH, 0.0)
    for name in ("i(vsupa)", "i(vsupd)", "i(vsrefh)", "i(vsrefl)"):
        columns[name] = np.zeros_like(time)
    columns.update(currents(time, clock) if currents else {})
    return {name: columns[channel.column_name(name)] for name in header}


def write(folder, columns, garble=None):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{value:.8e}" for value in row) for row in data]
    if garble is not None:
        lines[garble[0]] = garble[1]
    (folder / "channel.txt").write_text(" ".join(names) + "\n" + "\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys, *arguments, vdd="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    status = channel.main(list(arguments))
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, out, err


def staircase_currents(time, clock):
    # vdda draws twice as much before t(2), and vddd follows the clock
    return {
        "i(vsupa)": np.where(time < rise(2) - 1e-9, -200e-6, -100e-6),
        "i(vsupd)": -50e-6 - 40e-6 * clock / HIGH,
        "i(vsrefh)": np.full_like(time, -20e-6),
        "i(vsrefl)": np.full_like(time, 20e-6),
    }


STAIRCASE_INPUTS = [2 * n + 0.5 for n in range(16)]  # ideal codes 0, 2 ... 30


def test_staircase_known_answer(tmp_path, monkeypatch, capsys):
    codes = [2 * n for n in range(16)]
    codes[5] = 12  # 2 above ideal
    codes[9] = 15  # 3 below ideal, and lower than the code before
    write(tmp_path, record(STAIRCASE_INPUTS, codes, staircase_currents))
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "staircase", "--from", "120")
    assert status == 0
    # conversions 2 to 15 count: 4 6 8 12 12 14 16 15 20 22 24 26 28 30
    assert figures["conversions"] == 14
    assert figures["codes_seen"] == 13
    assert figures["reversals"] == 1
    assert figures["code_error"] == 3
    # 1.2 V x (100 + 70 + 20 + 20) uA over t(2) to t(16)
    assert figures["power_uw"] == pytest.approx(252.0, rel=1e-3)


def test_staircase_counts_from_the_start(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents))
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "staircase_25")
    assert status == 0
    assert figures["conversions"] == 16
    assert figures["codes_seen"] == 16
    assert figures["reversals"] == 0
    assert figures["code_error"] == 0


def test_ideal_code_is_limited(tmp_path, monkeypatch, capsys):
    inputs = [-1.25, 0.25, 31.75, 33.25]
    write(tmp_path, record(inputs, [0, 0, 31, 31]))
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "staircase")
    assert status == 0
    assert figures["conversions"] == 4
    assert figures["code_error"] == 0


def test_header_with_branch_names(tmp_path, monkeypatch, capsys):
    header = [name.replace("i(", "").replace(")", "#branch") if name.startswith("i(") else name for name in HEADER]
    write(tmp_path, record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents, header=header))
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "staircase", "--from", "120")
    assert status == 0
    assert figures["power_uw"] == pytest.approx(252.0, rel=1e-3)


@pytest.mark.parametrize("errors", [(2, -3), (-3, 2), (3, 2), (2, 3), (-2, -3), (-3, -2)])
def test_code_error_is_the_worst_in_either_order(tmp_path, monkeypatch, capsys, errors):
    inputs = [10.5] * 6
    codes = [10, errors[0] + 10, 10, 10, errors[1] + 10, 10]
    write(tmp_path, record(inputs, codes))
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "staircase")
    assert status == 0
    assert figures["code_error"] == 3


def standby_currents(time, clock):
    last = time > time[-1] - 210e-9
    return {
        "i(vsupa)": np.where(last, -0.3e-6, -50e-6),
        "i(vsupd)": np.where(last, -2e-6, -80e-6),
        "i(vsrefh)": np.where(last, -0.1e-6, -20e-6),
        "i(vsrefl)": np.where(last, 0.05e-6, 20e-6),
    }


def test_standby_known_answer(tmp_path, monkeypatch, capsys):
    columns = record([], [], standby_currents, stop=1e-6)
    columns["v(clk)"][:] = 0.0  # the clock is stopped
    write(tmp_path, columns)
    status, figures, _, _ = run(tmp_path, monkeypatch, capsys, "standby")
    assert status == 0
    # magnitudes 0.3 + 0.1 + 0.05 uA, not the signed sum
    assert figures["istandby_ua"] == pytest.approx(0.45, rel=1e-3)
    assert figures["istandby_vddd_ua"] == pytest.approx(2.0, rel=1e-3)


WAKE_INPUTS = [10.5] * 12
ENABLE = 150e-9


@pytest.mark.parametrize(("errors", "first"), [
    ([5, 3, 0, 2, 1, 0, 1, 0], 4),
    ([0, 2, 1, 0, 5, 0, -1, 0], 5),
    ([5, 0, 0, 0, 0, 0, 0, 0], 1),
])
def test_wake_final_run(tmp_path, monkeypatch, capsys, errors, first):
    # conversion 3 is the first sampled after the enable rises at 150 ns
    codes = [31] * 3 + [10 + error for error in errors] + [10]
    write(tmp_path, record(WAKE_INPUTS, codes, enable_at=ENABLE))
    status, figures, out, _ = run(tmp_path, monkeypatch, capsys, "wake")
    assert status == 0
    assert "never settled" not in out
    assert figures["wake_ns"] == pytest.approx((rise(3 + first + 3) - ENABLE) * 1e9, abs=0.2)


def test_wake_never_settles(tmp_path, monkeypatch, capsys):
    codes = [31] * 3 + [10] * 8 + [12]
    columns = record(WAKE_INPUTS, codes, enable_at=ENABLE)
    write(tmp_path, columns)
    status, figures, out, _ = run(tmp_path, monkeypatch, capsys, "wake")
    assert status == 0
    assert "never settled" in out
    assert figures["wake_ns"] == pytest.approx((columns["time"][-1] - ENABLE) * 1e9, abs=0.2)


def good_record(folder):
    write(folder, record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents))


def failed(status, figures, out, err):
    return status != 0 and not figures and " = " not in out and err.startswith("error:")


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase"))


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    columns = record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents)
    del columns["i(vsrefl)"]
    write(tmp_path, columns)
    result = run(tmp_path, monkeypatch, capsys, "staircase")
    assert failed(*result)
    assert "i(vsrefl)" in result[3]


@pytest.mark.parametrize("line", [" ".join(["1.2.3"] * len(HEADER)), "nan " * len(HEADER), "1.0e-09 0.0"])
def test_garbled_number_fails(tmp_path, monkeypatch, capsys, line):
    write(tmp_path, record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents), garble=(50, line))
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase"))


def test_empty_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "channel.txt").write_text(" ".join(HEADER) + "\n")
    assert failed(*run(tmp_path, monkeypatch, capsys, "standby"))


def test_no_clock_edges_fails(tmp_path, monkeypatch, capsys):
    columns = record(STAIRCASE_INPUTS, [2 * n for n in range(16)], staircase_currents)
    columns["v(clk)"][:] = 0.0
    write(tmp_path, columns)
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase"))


def test_no_counted_conversion_fails(tmp_path, monkeypatch, capsys):
    good_record(tmp_path)
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase", "--from", "5000"))


def test_missing_supply_voltage_fails(tmp_path, monkeypatch, capsys):
    good_record(tmp_path)
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase", vdd=None))
    assert failed(*run(tmp_path, monkeypatch, capsys, "staircase", vdd="1,2"))


def test_enable_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    columns = record(WAKE_INPUTS, [10] * 12)
    columns["v(en)"][:] = 0.0
    write(tmp_path, columns)
    assert failed(*run(tmp_path, monkeypatch, capsys, "wake"))


def test_short_standby_record_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, record([], [], standby_currents, stop=150e-9))
    assert failed(*run(tmp_path, monkeypatch, capsys, "standby"))


def test_command_line(tmp_path):
    good_record(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "measure.channel", "staircase", "--from", "120"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "power_uw = 252" in done.stdout
    (tmp_path / "channel.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.channel", "staircase"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert " = " not in done.stdout


OVERRANGE_INPUTS = [16.5, 64.0, 2.5, 16.5, -16.0, 30.5, 16.5, 48.0, 16.5]
OVERRANGE_IDEAL = [16, 31, 2, 16, 0, 30, 16, 31, 16]
# three staircase conversions come first, and the samples beyond full scale start at the next fall, 180 ns
HEAD_INPUTS = [0.5, 2.5, 4.5]
HEAD_IDEAL = [0, 2, 4]
OVERRANGE_FROM = "170"


def appended_currents(time, clock):
    # vdda draws three times as much once the samples beyond full scale begin
    return {"i(vsupa)": np.where(time < rise(3), -100e-6, -300e-6)}


def run_appended(folder, monkeypatch, capsys, head, tail, currents=None, inputs=OVERRANGE_INPUTS):
    write(folder, record(HEAD_INPUTS + inputs, head + tail, currents))
    return run(folder, monkeypatch, capsys, "staircase", "--overrange-from", OVERRANGE_FROM)


@pytest.mark.parametrize("late", [2, 5])
def test_overrange_takes_the_worst_follower_in_either_order(tmp_path, monkeypatch, capsys, late):
    codes = list(OVERRANGE_IDEAL)
    other = 8 if late == 2 else 2
    codes[late] += 3 if codes[late] < 16 else -3  # follows a sample beyond full scale
    codes[other] += 2 if codes[other] < 16 else -2
    codes[3] += 5  # follows an in-range sample, so it is not counted
    status, figures, _, _ = run_appended(tmp_path, monkeypatch, capsys, HEAD_IDEAL, codes)
    assert status == 0
    assert figures["after_overrange_error_lsb"] == 3
    assert figures["overrange_samples"] == 3
    assert figures["overrange_code_error_lsb"] == 0
    # the staircase's figures hold its own three conversions alone
    assert figures["conversions"] == 3
    assert figures["code_error"] == 0


def test_overrange_samples_read_against_clipped_codes(tmp_path, monkeypatch, capsys):
    codes = list(OVERRANGE_IDEAL)
    codes[1] = 29  # 64 mV reads 29 where 31 is right
    status, figures, _, _ = run_appended(tmp_path, monkeypatch, capsys, HEAD_IDEAL, codes)
    assert status == 0
    assert figures["overrange_code_error_lsb"] == 2
    assert figures["after_overrange_error_lsb"] == 0


def test_staircase_error_stays_in_the_staircase(tmp_path, monkeypatch, capsys):
    status, figures, _, _ = run_appended(tmp_path, monkeypatch, capsys, [0, 5, 4], list(OVERRANGE_IDEAL),
                                         appended_currents)
    assert status == 0
    assert figures["code_error"] == 3
    assert figures["reversals"] == 1
    assert figures["after_overrange_error_lsb"] == 0
    # 1.2 V x 100 uA from t(0) to t(3), before vdda draws more
    assert figures["power_uw"] == pytest.approx(120.0, rel=1e-3)


@pytest.mark.parametrize("inside, code", [(-2.0, 2), (34.5, 29)])
def test_overrange_code_skips_the_guard_band(tmp_path, monkeypatch, capsys, inside, code):
    inputs = OVERRANGE_INPUTS + [inside, 16.5]
    codes = OVERRANGE_IDEAL + [code, 19]  # the follower reads 3 high
    status, figures, _, _ = run_appended(tmp_path, monkeypatch, capsys, HEAD_IDEAL, codes, inputs=inputs)
    assert status == 0
    assert figures["overrange_code_error_lsb"] == 0
    assert figures["after_overrange_error_lsb"] == 3
    assert figures["overrange_samples"] == 4


def test_overrange_without_a_sample_beyond_the_guard_band_fails(tmp_path, monkeypatch, capsys):
    inputs = [16.5, -3.5, 2.5, 35.5, 16.5]
    write(tmp_path, record(HEAD_INPUTS + inputs, HEAD_IDEAL + [16, 0, 2, 31, 16]))
    status, figures, _, err = run(tmp_path, monkeypatch, capsys, "staircase", "--overrange-from", OVERRANGE_FROM)
    assert status == 1 and not figures and "4 LSB beyond" in err


def test_overrange_without_a_sample_beyond_full_scale_fails(tmp_path, monkeypatch, capsys):
    inputs = [16.5, 2.5, 30.5, 16.5]
    write(tmp_path, record(HEAD_INPUTS + inputs, HEAD_IDEAL + [16, 2, 30, 16]))
    status, figures, _, err = run(tmp_path, monkeypatch, capsys, "staircase", "--overrange-from", OVERRANGE_FROM)
    assert status == 1 and not figures and "beyond full scale" in err


@pytest.mark.parametrize("arguments", [["staircase", "--from", "200", "--overrange-from", "170"],
                                       ["wake", "--overrange-from", "170"],
                                       ["staircase", "--overrange-from", "nan"]])
def test_misplaced_overrange_start_fails(tmp_path, monkeypatch, capsys, arguments):
    write(tmp_path, record(HEAD_INPUTS + OVERRANGE_INPUTS, HEAD_IDEAL + OVERRANGE_IDEAL, enable_at=0))
    status, figures, _, err = run(tmp_path, monkeypatch, capsys, *arguments)
    assert status == 1 and not figures and err
