"""Vectors of the correction logic's bench: each sample's comparator outputs and the model's code for them."""

import itertools
import sys

import numpy as np

from . import emmpipe

RECORD_SEED = 11
RECORD_SAMPLES = 4096
# inputs of the random record (V), the full scale and 8 mV beyond each end
RECORD_LOW = -8e-3
RECORD_HIGH = 40e-3
NOISE = emmpipe.Noise(input_rms=0.3e-3, celsius=27.0)


def bits(word, width):
    return np.array([(word >> index) & 1 for index in range(width)], dtype=bool)


def every_pattern():
    """Every word on s1, s2, s3 and f, bubbles included, as comparator outputs."""
    for s1, s2, s3, f in itertools.product(range(4), range(4), range(4), range(8)):
        yield (bits(s1, 2), bits(s2, 2), bits(s3, 2)), bits(f, 3)


def converted(channel, delta, noise=None, rng=None):
    conversion = emmpipe.codes(channel, delta, noise=noise, rng=rng)
    for n in range(len(conversion.code)):
        yield tuple(stage[n] for stage in conversion.stage_bits), conversion.flash_bits[n]


def range_ends(channel):
    """Samples at both ends of the range and beyond them, in 0.25 LSB steps."""
    lsb = channel.span / emmpipe.STEPS
    low = np.arange(-6.0, 2.0, 0.25) * lsb
    high = np.arange(30.0, 38.0, 0.25) * lsb
    return converted(channel, np.concatenate((low, high)))


def random_record(channel):
    """A long record of random samples with the model's noise, after a fixed seed."""
    rng = np.random.default_rng(RECORD_SEED)
    delta = rng.uniform(RECORD_LOW, RECORD_HIGH, RECORD_SAMPLES)
    return converted(channel, delta, noise=NOISE, rng=rng)


def lines(samples):
    """One line a sample, s1 s2 s3 f in hex with bit i from comparator i, then the model's code in decimal."""
    for stage_bits, flash_bits in samples:
        code = int(emmpipe.correct(*stage_bits, flash_bits))
        words = [int(emmpipe.pack(np.asarray(part))) for part in (*stage_bits, flash_bits)]
        yield " ".join(f"{word:x}" for word in words) + f" {code}\n"


def write(path):
    channel = emmpipe.build(emmpipe.ideal())
    samples = itertools.chain(every_pattern(), range_ends(channel), random_record(channel))
    count = 0
    with open(path, "w") as target:
        for line in lines(samples):
            target.write(line)
            count += 1
    return count


if __name__ == "__main__":
    print(f"{write(sys.argv[1])} vectors")
