import math

import numpy as np
import pytest

from model import emmpipe
from model.emmpipe import ModelError

LSB = 1e-3  # of the ideal 128 mV span
RAMP_STEP = 1e-3  # LSB


def channel(**changes):
    figures = emmpipe.ideal()
    figures.update(changes)
    return emmpipe.build(figures)


def stage1_gain(error, scale_steps):
    """Stage 1 at a gain of 2 (1 + error) in every decision, its reference steps kept or scaled alike."""
    figures = emmpipe.ideal()
    figures["stage1_gain"] = 2 * (1 + error)
    for decision in emmpipe.DECISIONS:
        figures[f"stage1_offset_{decision}_mv"] = -decision * 64 * ((1 + error) if scale_steps else 1)
    return figures


@pytest.mark.parametrize("span_mv", [128.0, 120.0])
def test_ideal_codes_away_from_transitions(span_mv):
    lsb = span_mv * 1e-3 / emmpipe.STEPS
    steps = np.arange(-2, 34)
    for fraction in (0.1, 0.5, 0.9):
        result = emmpipe.codes(emmpipe.build(emmpipe.ideal(span_mv)), (steps + fraction) * lsb)
        assert np.array_equal(result.code, np.clip(steps, 0, 31))


def test_ideal_linearity():
    figures, levels = emmpipe.linearity(emmpipe.ideal())
    assert figures["dnl_lsb"] < 1e-3
    assert figures["inl_lsb"] < 1e-3
    # the histogram places each level at the first ramp point above it, half a ramp step late
    assert np.allclose(levels / LSB, np.arange(1, 32) + RAMP_STEP / 2, atol=1e-6)


def test_stage_gain_error_with_ideal_steps_is_a_gain_error():
    # With x = 4 delta and steps of exactly Vr/2, the back end reads 16 r1 / Vr = 1.02 u - 8 d1 (u = delta in LSB),
    # and 8 d1 + floor(1.02 u - 8 d1) = floor(1.02 u). Every level moves to k / 1.02 (T1 = 0.980, T31 = 30.392 LSB),
    # which the endpoint fit removes, so DNL and INL stay at zero.
    figures, levels = emmpipe.linearity(stage1_gain(0.02, scale_steps=False))
    assert np.allclose(levels / LSB, np.arange(1, 32) / 1.02, atol=2 * RAMP_STEP)
    assert figures["dnl_lsb"] < 2e-3
    assert figures["inl_lsb"] < 2e-3


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_stage_gain_error_dnl(error):
    # Residue r1 = g (2x - d1 Vr/2) with g = 1 + error. Stage 1 decides at u = 12 and u = 20 (x = 3/8 and 5/8 Vr),
    # and the ideal back end gives code = 8 d1 + floor(g (u - 8 d1)). The levels are u = k / g below u = 12,
    # 8 + (k - 8) / g between 12 and 20 and 16 + (k - 16) / g above 20.
    # For g = 1.02 that is T12 = 11.765, T13 = 12.902, T20 = 19.765, T21 = 20.902 and T31 = 30.706 LSB.
    # The mean width is W = (16 + 14 / g) / 30 = 0.99085 LSB. Codes 12 and 20, which hold the decision change,
    # are 8 - 7 / g = 1.13725 LSB wide (DNL +0.14776), and every other code is 1 / g wide (DNL -0.01055).
    # For g = 0.98 the decision changes inside codes 11 and 19 instead, which are 0.85714 LSB wide against
    # W = 1.00952 LSB (DNL -0.15094), and the others have DNL +0.01078.
    gain = 1 + error
    lower, upper, changed, regular = (12, 20, 0.14776, -0.01055) if error > 0 else (11, 19, -0.15094, 0.01078)
    k = np.arange(1, 32)
    decision = (k > lower).astype(int) + (k > upper)
    figures, levels = emmpipe.linearity(stage1_gain(error, scale_steps=True))
    assert np.allclose(levels / LSB, 8 * decision + (k - 8 * decision) / gain, atol=2 * RAMP_STEP)

    dnl, _ = emmpipe.nonlinearity(levels)
    assert dnl[lower - 1] == pytest.approx(changed, abs=3e-3)
    assert dnl[upper - 1] == pytest.approx(changed, abs=3e-3)
    assert np.allclose(np.delete(dnl, [lower - 1, upper - 1]), regular, atol=2e-3)
    assert figures["dnl_signed_lsb"] == pytest.approx(changed, abs=3e-3)
    assert figures["dnl_lsb"] == pytest.approx(abs(changed), abs=3e-3)


def test_block_equations():
    # x1 = 4 delta - 0.05 (delta - previous) + 2 mV, the first sample taking itself as the previous one
    model = channel(sh_step=0.05, sh_offset_mv=2.0, stage1_gain=2.1, stage1_offset_1_mv=-60.0)
    result = emmpipe.codes(model, [10e-3, 17e-3])
    assert result.residues[0] == pytest.approx([42e-3, 69.65e-3])
    # stage 1 at d1 = 0 for 42 mV, where r1 = 2.1 x, and d1 = 1 for 69.65 mV, where r1 = 2.1 x - 60 mV
    assert list(result.d1) == [0, 1]
    assert result.residues[1] == pytest.approx([88.2e-3, 86.265e-3])

    given = emmpipe.codes(model, [17e-3], previous=[30e-3])
    assert given.residues[0] == pytest.approx([70.65e-3])


def test_comparator_offset_inside_redundancy_changes_no_code():
    # Stage 1's upper comparator trips at 80 + 12 mV instead of 80 mV, inside the Vr / 8 = 16 mV redundancy.
    deltas = emmpipe.ramp(0.128)
    reference = emmpipe.codes(channel(), deltas)
    shifted = emmpipe.codes(channel(trip_1_high_mv=12.0), deltas)
    assert not np.array_equal(reference.d1, shifted.d1)
    assert np.array_equal(reference.code, shifted.code)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("widths, expected", [
    ({5: 1.2, 17: 0.7, 25: 1.1}, -0.3),
    ({5: 0.8, 17: 1.3, 25: 0.9}, 0.3),
])
def test_worst_is_the_largest_magnitude(widths, expected, order):
    # each pattern keeps the mean width at 1 LSB, so DNL is the width less 1
    code_widths = np.ones(30)
    for code, width in widths.items():
        code_widths[code - 1] = width
    code_widths = code_widths[::order]
    levels = LSB * (1 + np.concatenate(([0.0], np.cumsum(code_widths))))
    figures = emmpipe.summary(levels)
    assert figures["dnl_signed_lsb"] == pytest.approx(expected)
    assert figures["dnl_lsb"] == pytest.approx(abs(expected))
    dnl, inl = emmpipe.nonlinearity(levels)
    assert figures["inl_lsb"] == pytest.approx(np.abs(inl).max())
    assert emmpipe.worst(dnl) == pytest.approx(expected)


def test_worst_picks_by_magnitude_in_both_orders():
    assert emmpipe.worst([0.2, -0.3]) == -0.3
    assert emmpipe.worst([-0.3, 0.2]) == -0.3
    assert emmpipe.worst([-0.2, 0.3]) == 0.3
    assert emmpipe.worst([0.3, -0.2]) == 0.3


@pytest.mark.parametrize("name", ["stage2_gain", "trip_flash_2_mv", "span_mv"])
def test_missing_figure(name):
    figures = emmpipe.ideal()
    del figures[name]
    with pytest.raises(ModelError, match=name):
        emmpipe.build(figures)


@pytest.mark.parametrize("name, value", [
    ("trip_flash_2_mv", float("nan")),
    ("sh_gain", float("inf")),
    ("ladder_4", "word"),
    ("stage3_offset_1_mv", None),
])
def test_garbled_figure(name, value):
    figures = emmpipe.ideal()
    figures[name] = value
    with pytest.raises(ModelError, match=name):
        emmpipe.build(figures)


def test_log_parsing():
    figures = emmpipe.ideal()
    text = "\n".join(["sh_noise: estimate from .noise", *(f"{name} = {value:.6g}" for name, value in figures.items()),
                      "extra_figure = 3"])
    parsed = emmpipe.parse_log(text)
    assert parsed["extra_figure"] == 3
    assert emmpipe.build(parsed).stages[0].offsets[2] == pytest.approx(-0.128)
    with pytest.raises(ModelError, match="stage3_gain"):
        emmpipe.parse_log(text + "\nstage3_gain = 2.0x")
    with pytest.raises(ModelError, match="sh_step"):
        emmpipe.parse_log(text + "\nsh_step = ")


def test_ramp_that_misses_codes_fails():
    with pytest.raises(ModelError, match="code"):
        emmpipe.transitions(channel(sh_offset_mv=-40.0))


# delta (mV), channel changes, decisions d1 d2 d3, flash outputs [f0, f1, f2] and code, worked by hand
HAND = [
    # x = 49.6, r1 = 35.2, r2 = 70.4, r3 = 76.8 mV
    (12.4, {}, (1, 0, 1), (1, 1, 0), 12),
    # x = 21.2, r1 = 42.4, r2 = 84.8, r3 = 41.6 mV
    (5.3, {}, (0, 0, 2), (1, 0, 0), 5),
    # x = 90.8, r1 = 53.6, r2 = 43.2, r3 = 86.4 mV
    (22.7, {}, (2, 1, 0), (1, 1, 0), 22),
    # x = 124.5, r1 = 121, r2 = 114, r3 = 100 mV, with f1 tripping at 104 mV above f2 at 96 mV
    (31.125, {"trip_flash_1_mv": 40.0}, (2, 2, 2), (1, 0, 1), 30),
]
# a stage's bus is {t1, t0}, and t0 is the comparator on the lower tap
STAGE_BUS = {0: 0, 1: 1, 2: 3}


@pytest.mark.parametrize("delta, changes, decisions, flash_bits, code", HAND)
def test_hand_picked_codes_match_the_logic(delta, changes, decisions, flash_bits, code):
    result = emmpipe.codes(channel(**changes), [delta * 1e-3])
    assert (result.d1[0], result.d2[0], result.d3[0]) == decisions
    assert tuple(result.flash_bits[0]) == flash_bits
    assert result.code[0] == code

    # the logic's arithmetic on its port values, each bus counted as comparators fired
    buses = {name: int(value[0]) for name, value in emmpipe.buses(result).items()}
    assert [buses[name] for name in ("s1", "s2", "s3")] == [STAGE_BUS[decision] for decision in decisions]
    assert buses["f"] == sum(bit << place for place, bit in enumerate(flash_bits))
    count = {name: bin(value).count("1") for name, value in buses.items()}
    assert 8 * count["s1"] + 4 * count["s2"] + 2 * count["s3"] + count["f"] == code


def test_stage_bubble_counts_one():
    # stage 2's lower comparator trips at 88 mV, above the upper one at 80 mV, so x2 = 84 mV fires t1 alone
    result = emmpipe.codes(channel(trip_2_low_mv=40.0), [26.5e-3])
    assert tuple(result.stage_bits[1][0]) == (False, True)
    assert result.d2[0] == 1
    assert emmpipe.buses(result)["s2"][0] == 2


def test_kt_over_c():
    # sqrt(1.380649e-23 x 358.15 K / 100 fF)
    assert emmpipe.kt_over_c(emmpipe.Noise(0.0, 85.0)) == pytest.approx(222.37e-6, rel=1e-3)
    assert emmpipe.kt_over_c(emmpipe.Noise(0.0, 85.0, excess=4.0)) == pytest.approx(444.74e-6, rel=1e-3)


def test_sine_with_noise():
    # A 12 mV sine carries 72 LSB^2. With 1 mV input noise the error is 1 + 1/12 LSB^2 plus stage kT/C
    # referred to the input (about 0.003 LSB^2 at 27 C), so SINAD = 10 log10(72 / 1.087) = 18.21 dB.
    model = channel()
    code, cycles = emmpipe.sine(model, 8192, 20e6 * 2039 / 8192, 12e-3, noise=emmpipe.Noise(1e-3, 27.0),
                                rng=np.random.default_rng(7))
    ratio, enob = emmpipe.sinad(code, cycles)
    assert ratio == pytest.approx(18.21, abs=0.2)
    assert enob == pytest.approx((ratio - 1.76) / 6.02)

    again, _ = emmpipe.sine(model, 8192, 20e6 * 2039 / 8192, 12e-3, noise=emmpipe.Noise(1e-3, 27.0),
                            rng=np.random.default_rng(7))
    assert np.array_equal(code, again)

    with pytest.raises(ModelError, match="cycles"):
        emmpipe.sine(model, 8192, 1e6 + 1, 12e-3)


def test_full_scale_sine_without_noise():
    code, cycles = emmpipe.sine(channel(), 4096, 20e6 * 1021 / 4096, 15.9e-3)
    _, enob = emmpipe.sinad(code, cycles)
    assert math.isclose(enob, 5.0, abs_tol=0.1)


BELOW = [-0.3, -0.2, -0.1, -0.04, -0.0045]
ABOVE = [0.0365, 0.04, 0.064, 0.12, 0.2, 0.3]
# previous samples in range, at both ends and mid-scale
IN_RANGE = [0.0, 16e-3, 32e-3]
# A step term of 0.3 carries 0.082 of the previous sample into the next one, 25 LSB from a sample of 0.3 V, so
# only the restore keeps the end codes there.
STEP_TERMS = [{}, {"sh_step": 0.03, "sh_gain": 3.94}, {"sh_step": 0.3, "sh_gain": 3.94}]


@pytest.mark.parametrize("changes", STEP_TERMS)
def test_end_codes_beyond_full_scale(changes):
    model = channel(**changes)
    expected = {delta: 0 for delta in BELOW} | {delta: 31 for delta in ABOVE}
    for before in BELOW + ABOVE + IN_RANGE:
        for delta, code in expected.items():
            assert emmpipe.codes(model, [before, delta]).code[1] == code, (before, delta)
            assert emmpipe.codes(model, [delta], previous=[before]).code[0] == code, (before, delta)


@pytest.mark.parametrize("before", [40e-3, -10e-3])
def test_sample_after_a_flagged_one_has_no_memory(before):
    # x = 3.94 delta - 0.08 (delta - previous), 157.6 mV and -39.4 mV for the flagged samples
    model = channel(sh_step=0.08, sh_gain=3.94)
    delta = 15.8e-3
    after_flag = emmpipe.codes(model, [before, delta])
    assert emmpipe.flagged(after_flag.residues[0][0], model)
    after_fifth = emmpipe.codes(model, [delta / 5, delta])
    assert not emmpipe.flagged(after_fifth.residues[0][0], model)
    # a p2 step of 4 delta, as from vrefl, leaves x = 3.94 delta - 0.08 x 0.8 delta = 61.241 mV
    assert after_flag.residues[0][1] == pytest.approx(61.2408e-3)
    for one, other in zip(after_flag.residues, after_fifth.residues):
        assert one[1] == pytest.approx(other[1])
    assert after_flag.code[1] == after_fifth.code[1] == 15
    given = emmpipe.codes(model, [delta], previous=[before])
    assert given.residues[0][0] == pytest.approx(61.2408e-3)

    # an in-range previous sample of 30.5 mV is kept, x = 3.86 x 15.8 mV + 0.08 x 30.5 mV = 63.428 mV
    unflagged = emmpipe.codes(model, [30.5e-3, delta])
    assert unflagged.residues[0][1] == pytest.approx(63.428e-3)


def test_flag_thresholds_come_from_the_trips():
    # the upper flag 6 mV inside the range trips at 122 mV, so a sample after 31 mV, 122.14 mV, is restored
    model = emmpipe.build(emmpipe.ideal() | {"sh_gain": 3.94, "sh_step": 0.08, "trip_flag_high_mv": -6.0})
    assert emmpipe.flagged(np.array([120.17e-3, 121.9e-3, 122.1e-3]), model).tolist() == [False, False, True]
    after = emmpipe.codes(model, [30.9e-3], previous=[31.0e-3])
    assert after.residues[0][0] == pytest.approx(3.94 * 30.9e-3 - 0.08 * 0.8 * 30.9e-3)
    low = emmpipe.build(emmpipe.ideal() | {"trip_flag_low_mv": 3.0})
    assert emmpipe.flagged(np.array([2.9e-3, 3.1e-3]), low).tolist() == [True, False]


def test_flag_levels_are_referred_to_the_input():
    # (128 + 8 - 0.8) mV / 3.9 and (-8 - 0.8) mV / 3.9 at 1 mV a LSB
    figures = emmpipe.ideal() | {"sh_gain": 3.9, "sh_offset_mv": 0.8, "trip_flag_high_mv": 8.0, "trip_flag_low_mv": -8.0}
    found = emmpipe.flag_levels(figures)
    assert found["flag_high_lsb"] == pytest.approx(135.2 / 3.9)
    assert found["flag_low_lsb"] == pytest.approx(-8.8 / 3.9)
    # a wider span makes the LSB wider in the same proportion
    wider = emmpipe.flag_levels(figures | {"span_mv": 256.0})
    assert wider["flag_low_lsb"] == pytest.approx(-8.8 / 3.9 / 2)
    with pytest.raises(emmpipe.ModelError, match="trip_flag_high_mv is missing"):
        emmpipe.flag_levels({name: value for name, value in figures.items() if name != "trip_flag_high_mv"})


def test_restore_follows_the_record():
    # -10 mV is flagged, so 15.8 mV follows it as if from 3.16 mV, and 20 mV follows 15.8 mV as it is
    model = channel(sh_step=0.08, sh_gain=3.94)
    record = emmpipe.codes(model, [-10e-3, 15.8e-3, 20e-3])
    assert record.residues[0][1:] == pytest.approx([61.2408e-3, 3.86 * 20e-3 + 0.08 * 15.8e-3])


@pytest.mark.parametrize("step, low, high", [(0.08, 15, 16), (0.0, 15, 15)])
def test_memory_of_the_previous_sample(step, low, high):
    # 0.2 LSB below transition 16 of a slow ramp, where x = 4 delta = 63.2 mV. A step term of 0.08 carries
    # 0.653 LSB from a full-scale previous sample, and 30.5 mV before lifts x to 64.376 mV while 2.5 mV leaves 62.136 mV.
    model = channel(sh_step=step)
    delta = 15.8e-3
    assert emmpipe.codes(model, [2.5e-3, delta]).code[1] == low
    assert emmpipe.codes(model, [30.5e-3, delta]).code[1] == high


def test_memory_figures():
    # k 32 LSB / (G - k) = 0.03 x 32 / 3.91
    found = emmpipe.memory(emmpipe.ideal() | {"sh_step": 0.03, "sh_gain": 3.94})
    assert found["memory_lsb"] == pytest.approx(0.245524, rel=1e-5)
    assert found["memory_fraction"] == pytest.approx(0.03 / 3.91)
    assert emmpipe.memory({"sh_gain": 3.94, "sh_step": -0.03})["memory_lsb"] == pytest.approx(-0.96 / 3.97)
    assert emmpipe.memory(emmpipe.ideal())["memory_lsb"] == 0.0

    # every transition of a ramp read after 32 LSB sits that far below the one read after 0 LSB
    model = channel(sh_step=0.03, sh_gain=3.94)
    deltas = emmpipe.ramp(model.span)
    after_low = emmpipe.transitions(model, deltas, previous=np.zeros_like(deltas))
    after_high = emmpipe.transitions(model, deltas, previous=np.full_like(deltas, 32 * LSB))
    assert np.allclose((after_low - after_high) / LSB, found["memory_lsb"], atol=2 * RAMP_STEP)


@pytest.mark.parametrize("figures, name", [
    ({"sh_gain": 3.94}, "sh_step"),
    ({"sh_gain": "x", "sh_step": 0.03}, "sh_gain"),
    ({"sh_gain": 0.03, "sh_step": 0.03}, "sh_gain"),
])
def test_memory_of_missing_or_garbled_figures(figures, name):
    with pytest.raises(ModelError, match=name):
        emmpipe.memory(figures)
