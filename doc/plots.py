"""Draws the datasheet's plots from a finished sign-off run.

PYTHONPATH=. python doc/plots.py build/signoff/emmpipe/spec writes doc/staircase_tt.png. The PNG files in doc/ were made this way.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.channel import conversions, read_table


def staircase(runs, target):
    table = read_table(Path(runs) / "staircase" / "tt" / "channel.txt")
    counted, _ = conversions(table, 635e-9)
    delta = [one.delta * 1e3 for one in counted]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(delta, [one.ideal for one in counted], where="post", color="0.6", label="ideal")
    axes.plot(delta, [one.code for one in counted], "o", markersize=3, color="tab:blue", label="channel")
    axes.set_xlabel("vinp - vinn at the sample (mV)")
    axes.set_ylabel("output code")
    axes.set_title("0.5 mV staircase at 20 MS/s, tt, extracted S/H core")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    staircase(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/emmpipe/spec", Path(__file__).parent / "staircase_tt.png")
