"""Codes, transition levels, DNL and INL of the channel, from the figures of its blocks."""

import math
from typing import NamedTuple

import numpy as np
from scipy import constants

BITS = 5
LAST_CODE = 2**BITS - 1
STEPS = 128  # LSB = span / 128
MID_SCALE = 16  # LSB
FULL_SCALE = 32  # LSB
SAMPLE_RATE = 20e6
STAGES = (1, 2, 3)
DECISIONS = (0, 1, 2)
STAGE_TAPS = (3, 5)  # low and high comparator, t0 and t1
FLASH_TAPS = (2, 4, 6)  # f0, f1, f2
LADDER_SEGMENTS = 8
SAMPLING_CAPACITANCE = 100e-15  # Cs + Cf of a stage
SEED = 1

# default ramp in LSB
RAMP_START = -2
RAMP_STOP = 34
RAMP_POINTS_PER_LSB = 1000


class ModelError(Exception):
    pass


class Stage(NamedTuple):
    thresholds: np.ndarray  # low, high (V above vrefl)
    gain: float  # one for every decision, which flips the same Cf round the same amplifier
    offsets: np.ndarray  # by decision (V)


class Channel(NamedTuple):
    span: float
    sh_gain: float
    sh_step: float
    sh_offset: float
    stages: tuple
    flash: np.ndarray  # thresholds (V above vrefl)
    flags: np.ndarray  # low and high restore flag thresholds (V above vrefl)


class Noise(NamedTuple):
    input_rms: float  # sample-and-hold, input-referred (V)
    celsius: float
    excess: float = 1.0  # OTA excess factor on each stage's kT/C


class Conversion(NamedTuple):
    code: np.ndarray
    d1: np.ndarray
    d2: np.ndarray
    d3: np.ndarray
    f: np.ndarray
    stage_bits: tuple  # per stage, comparator outputs [t0, t1] on the last axis
    flash_bits: np.ndarray  # [f0, f1, f2] on the last axis
    residues: tuple  # sh, r1, r2, r3 (V above vrefl)


def figure_names():
    names = ["span_mv", "sh_gain", "sh_step", "sh_offset_mv"]
    for k in STAGES:
        names.append(f"stage{k}_gain")
        names += [f"stage{k}_offset_{d}_mv" for d in DECISIONS]
    names += [f"ladder_{tap}" for tap in range(2, 7)]
    for k in STAGES:
        names += [f"trip_{k}_low_mv", f"trip_{k}_high_mv"]
    names += [f"trip_flash_{index}_mv" for index in range(len(FLASH_TAPS))]
    names += ["trip_flag_low_mv", "trip_flag_high_mv"]
    return names


def ideal(span_mv=128.0):
    """Figures of the ideal channel."""
    figures = {name: 0.0 for name in figure_names()}
    figures.update(span_mv=span_mv, sh_gain=4.0)
    for k in STAGES:
        figures[f"stage{k}_gain"] = 2.0
        for d in DECISIONS:
            figures[f"stage{k}_offset_{d}_mv"] = -d * span_mv / 2
    for tap in range(2, 7):
        figures[f"ladder_{tap}"] = tap / LADDER_SEGMENTS
    # each flag trips a quarter of the two ladder segments from its end of the range beyond it
    figures["trip_flag_high_mv"] = span_mv / LADDER_SEGMENTS / 2
    figures["trip_flag_low_mv"] = -span_mv / LADDER_SEGMENTS / 2
    return figures


def parse_log(text):
    """Figures printed as 'name = number' lines. Lines without ' = ' are ignored."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{name} is {value.strip()!r}, not a number") from None
        if name in figures and figures[name] != number:
            raise ModelError(f"{name} is printed twice, as {figures[name]:g} and {number:g}")
        figures[name] = number
    return figures


def checked(figures, names=None):
    values = {}
    for name in figure_names() if names is None else names:
        if name not in figures:
            raise ModelError(f"{name} is missing")
        try:
            number = float(figures[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name} is {figures[name]!r}, not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is {number}")
        values[name] = number
    if "span_mv" in values and values["span_mv"] <= 0:
        raise ModelError(f"span_mv is {values['span_mv']:g}, not positive")
    return values


def build(figures):
    """The channel in volts from a dict of block figures."""
    values = checked(figures)
    span = values["span_mv"] * 1e-3
    tap = {number: values[f"ladder_{number}"] * span for number in range(2, 7)}
    stages = []
    for k in STAGES:
        low = tap[STAGE_TAPS[0]] + values[f"trip_{k}_low_mv"] * 1e-3
        high = tap[STAGE_TAPS[1]] + values[f"trip_{k}_high_mv"] * 1e-3
        offsets = [values[f"stage{k}_offset_{d}_mv"] * 1e-3 for d in DECISIONS]
        stages.append(Stage(np.array([low, high]), values[f"stage{k}_gain"], np.array(offsets)))
    flash_thresholds = [tap[number] + values[f"trip_flash_{index}_mv"] * 1e-3
                        for index, number in enumerate(FLASH_TAPS)]
    flags = [values["trip_flag_low_mv"] * 1e-3, span + values["trip_flag_high_mv"] * 1e-3]
    return Channel(span, values["sh_gain"], values["sh_step"], values["sh_offset_mv"] * 1e-3, tuple(stages),
                   np.array(flash_thresholds), np.array(flags))


def sample_and_hold(delta, previous, channel):
    return channel.sh_gain * delta - channel.sh_step * (delta - previous) + channel.sh_offset


def flagged(x, channel):
    """The flag comparators' verdict on the S/H output x (V above vrefl) at the end of p2."""
    return (x > channel.flags[1]) | (x < channel.flags[0])


def flag_levels(figures):
    """Input (LSB) at which each flag trips on a slow input, where a sample follows one of its own level."""
    channel = build(figures)
    lsb = channel.span / STEPS
    low, high = (channel.flags - channel.sh_offset) / channel.sh_gain / lsb
    return {"flag_low_lsb": float(low), "flag_high_lsb": float(high)}


def restored(delta, previous, previous_x, channel):
    """The previous delta that a sample's p2 step follows, given the previous sample's S/H output."""
    # Early in p1 after a flagged sample the restore starts the S/H output from vrefl, so the p2 step is 4 delta
    # instead of 5 (delta - previous), the step that an in-range previous sample of delta / 5 would give.
    return np.where(flagged(previous_x, channel), delta / 5, previous)


def record_previous(delta, channel):
    """The restored previous delta of each sample in a record, the first sample following itself."""
    # each sample's flag rests on the restore of the one before, so the record is taken in order
    effective = []
    before = delta[0]
    before_x = sample_and_hold(before, before, channel)
    for now in delta.tolist():
        effective.append(float(restored(now, before, before_x, channel)))
        before, before_x = now, sample_and_hold(now, effective[-1], channel)
    return np.array(effective)


def memory(figures):
    """Shift (LSB at the input) of a sample read after a full-scale previous sample against a zero one, and the
    part of the previous sample's delta that a sample reads as its own."""
    values = checked(figures, ["sh_gain", "sh_step"])
    # x = (G - k) delta + k previous + offset, so the previous sample moves the read input by k previous / (G - k)
    gain = values["sh_gain"] - values["sh_step"]
    if gain <= 0:
        raise ModelError(f"sh_gain {values['sh_gain']:g} less sh_step {values['sh_step']:g} is not positive")
    fraction = values["sh_step"] / gain
    return {"memory_lsb": fraction * FULL_SCALE, "memory_fraction": fraction}


def comparators(x, thresholds):
    return np.asarray(x)[..., None] > thresholds


def stage(x, block):
    bits = comparators(x, block.thresholds)
    decision = bits.sum(axis=-1)
    return bits, block.gain * x + block.offsets[decision]


def flash(x, thresholds):
    return comparators(x, thresholds)


def correct(s1, s2, s3, f):
    """Output code from the comparator outputs, each stage and the flash counted as comparators fired."""
    d1, d2, d3, count = (np.sum(bits, axis=-1) for bits in (s1, s2, s3, f))
    return 8 * d1 + 4 * d2 + 2 * d3 + count


def kt_over_c(noise):
    kelvin = noise.celsius + constants.zero_Celsius
    return math.sqrt(noise.excess * constants.k * kelvin / SAMPLING_CAPACITANCE)


def codes(channel, delta, previous=None, noise=None, rng=None):
    """Codes and decisions of each sample delta (V). previous defaults to the sample before in the array, and a
    flagged previous sample is restored."""
    delta = np.atleast_1d(np.asarray(delta, dtype=float))
    if noise is not None:
        rng = np.random.default_rng(SEED) if rng is None else rng
        delta = delta + rng.normal(0.0, noise.input_rms, delta.shape)
    if previous is None:
        previous = record_previous(delta, channel)
    else:
        # A given previous sample's own previous is unknown, so its output is taken as if it had followed itself.
        previous = np.broadcast_to(np.asarray(previous, dtype=float), delta.shape)
        previous = restored(delta, previous, sample_and_hold(previous, previous, channel), channel)
    x = sample_and_hold(delta, previous, channel)
    residues = [x]
    stage_bits = []
    for block in channel.stages:
        # Comparator noise is left out. Each stage's kT/C is added where it samples.
        if noise is not None:
            x = x + rng.normal(0.0, kt_over_c(noise), x.shape)
        bits, x = stage(x, block)
        stage_bits.append(bits)
        residues.append(x)
    flash_bits = flash(x, channel.flash)
    d1, d2, d3 = (bits.sum(axis=-1) for bits in stage_bits)
    return Conversion(correct(*stage_bits, flash_bits), d1, d2, d3, flash_bits.sum(axis=-1), tuple(stage_bits),
                      flash_bits, tuple(residues))


def pack(bits):
    return (bits * (1 << np.arange(bits.shape[-1]))).sum(axis=-1)


def buses(conversion):
    """s1, s2, s3 and f as the integers on the logic's ports, bit i from comparator i."""
    s1, s2, s3 = (pack(bits) for bits in conversion.stage_bits)
    return {"s1": s1, "s2": s2, "s3": s3, "f": pack(conversion.flash_bits)}


def ramp(span):
    # Points sit half a step off the LSB grid, so none falls on an ideal transition where rounding picks the code.
    count = (RAMP_STOP - RAMP_START) * RAMP_POINTS_PER_LSB
    return (RAMP_START + (np.arange(count) + 0.5) / RAMP_POINTS_PER_LSB) * span / STEPS


def transitions(channel, deltas=None, previous=None, noise=None, rng=None):
    """Transition levels T1..T31 (V) by the histogram method on a uniform rising ramp of deltas."""
    deltas = ramp(channel.span) if deltas is None else np.asarray(deltas, dtype=float)
    if len(deltas) < 2:
        raise ModelError("the ramp has fewer than two points")
    step = deltas[1] - deltas[0]
    if step <= 0 or not np.allclose(np.diff(deltas), step, rtol=1e-6, atol=0):
        raise ModelError("the ramp is not uniform and rising")
    code = codes(channel, deltas, previous, noise, rng).code
    if code[0] != 0 or code[-1] != LAST_CODE:
        raise ModelError(f"the ramp runs from code {code[0]} to code {code[-1]}, not across the whole range")
    # counting codes below k copes with missing and non-monotonic codes
    below = np.cumsum(np.bincount(code, minlength=LAST_CODE + 1))[:-1]
    return deltas[0] + step * below


def nonlinearity(levels):
    """DNL of codes 1..30 and INL of codes 1..31 (LSB), endpoint fit to the transition levels T1..T31."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LAST_CODE,):
        raise ModelError(f"{levels.size} transition levels given, {LAST_CODE} needed")
    width = (levels[-1] - levels[0]) / (LAST_CODE - 1)
    if not width > 0:
        raise ModelError("the last transition is not above the first")
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(LAST_CODE)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def summary(levels):
    dnl, inl = nonlinearity(levels)
    return {"dnl_lsb": abs(worst(dnl)), "inl_lsb": abs(worst(inl)),
            "dnl_signed_lsb": worst(dnl), "inl_signed_lsb": worst(inl)}


def linearity(figures, deltas=None, previous=None, noise=None, rng=None):
    """Worst DNL and INL (LSB) of the channel the figures describe, and its transition levels (V)."""
    levels = transitions(build(figures), deltas, previous, noise, rng)
    return summary(levels), levels


def sine(channel, count, frequency, amplitude, sample_rate=SAMPLE_RATE, noise=None, rng=None):
    """Codes of count samples of a sine of the given amplitude (V) around mid-scale, and its whole cycles."""
    cycles = frequency * count / sample_rate
    whole = round(cycles)
    # only a whole number of cycles, prime to the count, leaves the sine in one bin without a window
    if abs(cycles - whole) > 1e-6 or whole < 1 or math.gcd(whole, count) != 1:
        raise ModelError(f"{frequency:g} Hz is {cycles:g} cycles in {count} samples, not a whole number prime to it")
    delta = MID_SCALE * channel.span / STEPS + amplitude * np.sin(2 * np.pi * whole * np.arange(count) / count)
    return codes(channel, delta, noise=noise, rng=rng).code, whole


def sinad(code, cycles):
    """SINAD (dB) and ENOB of a coherently sampled sine record."""
    power = np.abs(np.fft.rfft(code - np.mean(code))) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ModelError("the record holds no noise or distortion to compare with")
    ratio = 10 * math.log10(signal / rest)
    return ratio, (ratio - 1.76) / 6.02
