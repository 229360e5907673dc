import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import transitions  # noqa: E402
from measure.channel import MeasureError  # noqa: E402

MV = 1e-3


def merged_levels():
    """Levels of every segment in plan order, the shared ones twice."""
    return [segment.level(place) for segment in transitions.plan() for place in range(segment.count)]


def ideal_codes(deltas):
    # 1 mV steps, so every transition sits at a whole millivolt
    return [min(max(math.floor(delta / MV), 0), 31) for delta in deltas]


def test_plan_covers_every_level_once_with_shared_ends():
    segments = transitions.plan()
    assert len(segments) == 2
    assert segments[0].first == 0
    assert segments[-1].first + segments[-1].count - 1 == 137
    for before, after in zip(segments, segments[1:]):
        assert after.first == before.first + before.count - 1
    numbers = sorted({segment.first + place for segment in segments for place in range(segment.count)})
    assert numbers == list(range(138))
    assert sum(segment.count for segment in segments) == 138 + 1
    assert segments[0].level(0) == pytest.approx(-1.125e-3)
    assert segments[-1].level(segments[-1].count - 1) == pytest.approx(33.125e-3)


def test_segment_stop_leaves_room_for_the_last_code():
    # conversion 34 of a 35-level segment is sampled in the cycle from 610 ns + 34 x 50 ns,
    # and its code is read 1 ns before the rise four cycles later, at 2510 ns
    segment = transitions.Segment(2, 35, 35)
    assert segment.stop == pytest.approx(2520e-9)


def test_monotonic_transitions_sit_at_whole_millivolts():
    # Levels lie 0.125 mV either side of each whole millivolt, so the last level below k mV and the
    # next one average to k mV, also where two segments share a level.
    deltas = merged_levels()
    levels = transitions.transitions(deltas, ideal_codes(deltas))
    assert levels == pytest.approx([k * MV for k in range(1, 32)], abs=1e-9)


def test_non_monotonic_transitions_follow_the_counts():
    deltas = merged_levels()
    codes = ideal_codes(deltas)
    # A sparkle reads 3 at the 10.125 mV level, where 10 is right. N_4 to N_10 each count one more
    # conversion, so T_4 to T_10 move up one level to k + 0.25 mV, while T_11 stays at 11 mV.
    codes[deltas.index(pytest.approx(10.125 * MV))] = 3
    # The 20.875 mV level reads 22 instead of 20. N_21 and N_22 count one fewer, so T_21 and T_22 move
    # down one level to 20.75 and 21.75 mV, and T_23 stays at 23 mV.
    codes[deltas.index(pytest.approx(20.875 * MV))] = 22
    expected = [float(k) for k in range(1, 32)]
    for k in range(4, 11):
        expected[k - 1] = k + 0.25
    expected[20], expected[21] = 20.75, 21.75
    levels = transitions.transitions(deltas, codes)
    assert [level / MV for level in levels] == pytest.approx(expected, abs=1e-6)


def test_unsorted_conversions_give_the_same_transitions():
    deltas = merged_levels()
    codes = ideal_codes(deltas)
    levels = transitions.transitions(deltas[::-1], codes[::-1])
    assert levels == pytest.approx([k * MV for k in range(1, 32)], abs=1e-9)


def test_a_missing_code_raises():
    deltas = merged_levels()
    codes = [16 if code == 17 else code for code in ideal_codes(deltas)]
    with pytest.raises(MeasureError, match="code 17"):
        transitions.transitions(deltas, codes)


def write_body(folder):
    (folder / "parts").mkdir()
    (folder / "parts" / "logic.inc").write_text(
        '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic.vvp"]\n')
    (folder / "parts" / "fixture.inc").write_text(".include logic.inc\n.subckt cell a b\nr1 a b 1k\n.ends cell\n")
    (folder / "body.sp").write_text(
        "* title\n.param period=50n step=0.25m first=-1.125m start=610n stop=7670n\n"
        ".include parts/fixture.inc\n.tran 0.5n {stop}\n.end\n")
    (folder / "header.spice").write_text(".param vdd=1.2\n")
    (folder / "cells.spice").write_text(".subckt cell a b\nr1 a b 2k\n.ends cell\n")


def test_deck_includes_header_and_netlist_and_sets_root(tmp_path):
    write_body(tmp_path)
    segment = transitions.plan()[1]
    folders = transitions.write_decks(tmp_path / "run", [segment], tmp_path / "header.spice",
                                      tmp_path / "cells.spice", body=tmp_path / "body.sp", root=Path("/project"))
    assert folders == [tmp_path / "run" / "segment_2"]
    lines = (folders[0] / "agreement.sp").read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert lines[3] == ".param period=50n step=0.25m first=16.125m start=610n stop=4220n"
    assert [line for line in lines if ".include" in line] == lines[1:3]
    assert '.model logic d_cosim simulation="ivlng" sim_args=["/project/build/logic.vvp"]' in lines
    assert not any("$ROOT" in line for line in lines)
    # the netlist's cell replaces the body's copy
    assert "r1 a b 1k" not in lines
    assert lines[-1] == ".end"


def test_the_project_body_resolves(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt sh_core a b\n.ends sh_core\n")
    text = transitions.deck(transitions.plan()[0], tmp_path / "header.spice", tmp_path / "cells.spice")
    assert text.count(".include") == 2
    assert "$ROOT" not in text
    assert f"{ROOT}/build/emmpipe_correct.vvp" in text
    assert "first=-1.125m" in text and "stop=4270n" in text


def test_a_body_with_other_timing_raises(tmp_path):
    write_body(tmp_path)
    (tmp_path / "body.sp").write_text((tmp_path / "body.sp").read_text().replace("step=0.25m", "step=0.5m"))
    with pytest.raises(MeasureError, match="step"):
        transitions.deck(transitions.plan()[0], tmp_path / "header.spice", tmp_path / "cells.spice",
                         body=tmp_path / "body.sp")


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return str(path)


def segment_folders(folder):
    folders = []
    for segment in transitions.plan(segments=4):
        place = folder / segment.name
        place.mkdir()
        (place / "agreement.sp").write_text("* fake\n.end\n")
        folders.append(place)
    return folders


def test_a_segment_that_exits_non_zero_raises(tmp_path):
    program = fake_ngspice(tmp_path, 'test "$(basename "$PWD")" = segment_3 && exit 1\nexit 0\n')
    with pytest.raises(MeasureError, match="segment_3 failed, ngspice exited with 1") as error:
        transitions.simulate(segment_folders(tmp_path), program)
    assert "segment_1" not in str(error.value)


def test_a_segment_whose_log_holds_an_error_raises(tmp_path):
    program = fake_ngspice(tmp_path, 'test "$(basename "$PWD")" = segment_2 && echo "Error: unknown subckt: xchannel"\n'
                                     "exit 0\n")
    with pytest.raises(MeasureError, match="segment_2 failed, its log says 'Error"):
        transitions.simulate(segment_folders(tmp_path), program)


def test_segments_that_succeed_give_processor_times(tmp_path):
    program = fake_ngspice(tmp_path, 'echo "Note: done"\nexit 0\n')
    times = transitions.simulate(segment_folders(tmp_path), program)
    assert len(times) == 4
    assert all(seconds >= 0 for seconds in times)


def test_a_missing_program_raises(tmp_path):
    with pytest.raises(MeasureError, match="can't start"):
        transitions.simulate(segment_folders(tmp_path), str(tmp_path / "nothing"))


def test_a_missing_table_raises_naming_the_segment(tmp_path):
    segment = transitions.plan(segments=4)[3]
    with pytest.raises(MeasureError, match="segment_4"):
        transitions.segment_conversions(tmp_path, segment)


def test_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transitions.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_a_short_table_raises_naming_the_segment(tmp_path):
    segment = transitions.plan()[0]
    (tmp_path / "channel.txt").write_text(
        "time v(clk) v(vinp) v(vinn) v(vrefh) v(vrefl) v(code4) v(code3) v(code2) v(code1) v(code0)\n"
        "0 0 0.3 0.3 0.428 0.3 0 0 0 0 0\n1e-9 0 0.3 0.3 0.428 0.3 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="segment_1"):
        transitions.segment_conversions(tmp_path, segment)
