import numpy as np
import pytest

from measure import blocks
from measure.channel import MeasureError

START = 5e-9
PERIOD = 50e-9
CYCLES = 16
VDD = 1.2
LOW = 0.3
SPAN = 0.128


def edges():
    """Falls of p1e and p2e as the bench phases place them."""
    cycles = np.arange(CYCLES)
    return START + cycles * PERIOD + 25.44e-9, START + cycles * PERIOD + 0.39e-9


def steps(time, changes, first):
    """A waveform that holds first, then each value from its time on."""
    values = np.full(time.shape, float(first))
    for instant, value in sorted(changes):
        values[time >= instant] = value
    return values


def phase(time, falls, width):
    high = np.zeros(time.shape)
    for fall in falls:
        high[(time > fall - width) & (time <= fall)] = VDD
    return high


def table(sh=(4.0, 0.02, 0.5e-3), stage=(1.99, (0.2e-3, -63.5e-3, -127e-3)), trips=None, kick=0.0, flagged=()):
    """Waveforms of an ideal run whose blocks follow the given figures, read as measure.blocks reads them."""
    time = np.arange(0, START + CYCLES * PERIOD, 0.05e-9)
    samples, transfers = edges()
    levels = 1e-3 * np.array([16, 2.3, 28.05, 0.9, 15.4, 31.5, 4.15, 29.85, 16.6, 1.05, 31.6, 4.5, 28.5, 16, 16, 16])
    found = {"time": time, "v(p1e)": phase(time, samples, 23.8e-9), "v(p2e)": phase(time, transfers, 23.8e-9),
             "v(vrefl)": np.full(time.shape, LOW), "v(vrefh)": np.full(time.shape, LOW + SPAN),
             "v(vinn)": np.full(time.shape, LOW)}
    found["v(vinp)"] = LOW + steps(time, [(START + n * PERIOD + 10e-9, level) for n, level in enumerate(levels)],
                                   levels[0])
    gain, step, offset = sh
    held = gain * levels - step * (levels - np.concatenate(([levels[0]], levels[:-1]))) + offset
    # a sample after a flagged one starts from the restored S/H, which the step term does not describe
    held[np.isin(np.arange(CYCLES) - 1, flagged)] += 3e-3
    # the output of sample n settles during the p2 that ends at transfer n + 1, and its flag rises just after
    found["v(xpipeline.sh)"] = LOW + steps(time, [(transfers[n + 1] - 20e-9, held[n]) for n in range(CYCLES - 1)], 0)
    found[blocks.FLAG] = steps(time, [(transfers[n + 1] + 0.5e-9, VDD * (n in flagged)) for n in range(CYCLES - 1)], 0)
    stage_gain, stage_offsets = stage
    # each stage takes its input at the end of its sampling phase and settles during the next phase
    chain = {1: ("v(xpipeline.sh)", "v(xpipeline.r1)", ("v(s1_1)", "v(s1_0)"), transfers, samples),
             2: ("v(xpipeline.r1)", "v(xpipeline.r2)", ("v(s2_1)", "v(s2_0)"), samples, transfers),
             3: ("v(xpipeline.r2)", "v(xpipeline.r3)", ("v(s3_1)", "v(s3_0)"), transfers, samples)}
    for source, output, bits, ends, nexts in chain.values():
        residue, high, low = [], [], []
        for end in ends:
            later = nexts[nexts > end]
            if len(later) == 0:
                break
            x = np.interp(end - 1e-9, time, found[source]) - LOW
            decision = int(x > 3 * SPAN / 8) + int(x > 5 * SPAN / 8)
            settle = later[0] - 20e-9
            residue.append((settle, stage_gain * x + stage_offsets[decision]))
            high.append((settle, VDD * (decision == 2)))
            low.append((settle, VDD * (decision >= 1)))
        found[output] = LOW + steps(time, residue, 0)
        found[bits[0]] = steps(time, high, 0)
        found[bits[1]] = steps(time, low, 0)
    for tap in range(2, 7):
        level = LOW + SPAN * tap / 8
        # a latch kicks the taps for 2 ns after each fall
        kicked = np.zeros(time.shape)
        for fall in np.concatenate((samples, transfers)):
            kicked[(time > fall + 0.2e-9) & (time < fall + 2e-9)] = kick
        found[f"v(xpipeline.l{tap})"] = level + kicked
    # a settled servo's comparator decides high and low by turns
    turns = VDD * (np.floor((time - START) / PERIOD) % 2)
    for name, (difference, decision, _) in blocks.TRIPS.items():
        final = (trips or {}).get(name, 1e-3)
        if final == "stuck":
            found[difference] = np.full(time.shape, 26e-3)
            found[decision] = np.full(time.shape, VDD)
            continue
        moving = final if not isinstance(final, tuple) else final[0]
        drift = 0 if not isinstance(final, tuple) else final[1]
        found[difference] = moving + drift * time / time[-1]
        found[decision] = turns
    return found


def test_sample_and_hold_fit_recovers_gain_step_and_offset():
    found = blocks.sample_and_hold(table(sh=(3.99, 0.025, 0.7e-3)))
    assert found["sh_gain"] == pytest.approx(3.99, abs=1e-6)
    assert found["sh_step"] == pytest.approx(0.025, abs=1e-6)
    assert found["sh_offset_mv"] == pytest.approx(0.7, abs=1e-4)


def test_sample_and_hold_fit_leaves_out_the_samples_after_a_flag():
    # levels 3 and 5 are 0.9 and 31.5 mV, the levels nearest the ends
    found = blocks.sample_and_hold(table(sh=(3.97, 0.015, 0.4e-3), flagged=(3, 5)))
    assert found["sh_gain"] == pytest.approx(3.97, abs=1e-6)
    assert found["sh_step"] == pytest.approx(0.015, abs=1e-6)
    assert found["sh_restored"] == 2


def test_stage_fit_recovers_one_gain_and_an_offset_at_each_decision():
    for number in blocks.STAGES:
        found = blocks.stage(table(stage=(1.98, (0.3e-3, -62e-3, -125e-3))), number)
        assert found[f"stage{number}_gain"] == pytest.approx(1.98, abs=1e-6)
        for decision, offset in enumerate((0.3, -62, -125)):
            assert found[f"stage{number}_offset_{decision}_mv"] == pytest.approx(offset, abs=1e-3)


def test_stage_never_at_a_decision_fails():
    # with every input below 3/8 of the span, stage 1 never decides 1 or 2
    found = table(sh=(1.0, 0.0, 0.0))
    with pytest.raises(MeasureError, match="never made decision"):
        blocks.stage(found, 1)


def test_ladder_is_read_before_the_latches_not_through_their_kicks():
    found = blocks.ladder(table(kick=50e-3))
    assert found["span_mv"] == pytest.approx(128.0)
    for tap in range(2, 7):
        assert found[f"ladder_{tap}"] == pytest.approx(tap / 8, abs=1e-9)


def test_trip_is_the_settled_servo_input():
    found = blocks.trips(table(trips={"trip_2_high": -3.5e-3}))
    assert found["trip_2_high_mv"] == pytest.approx(-3.5)
    assert found["trip_flash_0_mv"] == pytest.approx(1.0)


def test_servo_still_moving_fails():
    with pytest.raises(MeasureError, match="trip_1_low still moves"):
        blocks.trips(table(trips={"trip_1_low": (1e-3, 5e-3)}))


def test_trip_beyond_the_servo_reach_fails():
    # the servo's steps shrink, so its input settles even when its comparator never changes its mind
    with pytest.raises(MeasureError, match="trip_flash_2 did not trip"):
        blocks.trips(table(trips={"trip_flash_2": "stuck"}))


def test_missing_phase_edges_fail():
    found = table()
    found["v(p2e)"] = np.zeros(found["time"].shape)
    with pytest.raises(MeasureError, match="v\\(p2e\\) falls fewer than four times"):
        blocks.sample_and_hold(found)


def test_the_trip_circuit_goes_on_with_the_draws_of_the_first():
    header = ("* tt sample 3\n.lib models.lib mos_tt_mismatch\n.option seed=3 reltol=1e-4 method=gear\n"
              ".OPTION SEED = 3\n.temp 27\n")
    continued = blocks.continued_header(header)
    assert "seed" not in continued.lower()
    assert ".option  reltol=1e-4 method=gear" in continued
    assert ".lib models.lib mos_tt_mismatch" in continued and ".temp 27" in continued


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 5.06e-07",
                                 "run simulation(s) aborted",
                                 "Error: no such vector v(p1e)"])
def test_a_stopped_run_is_told_by_its_log(log):
    assert blocks.FAILURE.search("Note: Transient op finished successfully\n" + log)


def test_a_clean_log_is_not_a_failure():
    assert not blocks.FAILURE.search("Note: Dynamic gmin stepping completed\nWarning: redefinition of .subckt ota_st, ignored\n")


def test_a_trip_table_that_ends_early_fails():
    time = np.linspace(0, 805e-9, 50)
    with pytest.raises(MeasureError, match="ends at"):
        blocks.same_end({"time": time}, {"time": time[:40]})
    blocks.same_end({"time": time}, {"time": time.copy()})
