"""Gain, offset and p1 swing of the sample-and-hold from alternate full-scale samples."""

import sys

import numpy as np

from .channel import MeasureError, clock_edges, run_post

TABLE = "sh.txt"
COLUMNS = ["v(clk)", "v(vinp)", "v(vinn)", "v(vrefl)", "v(sh)"]
HOLD_BEFORE = 1e-9  # the held output is read this long before p2 ends
SMALLEST_STEP = 1e-3  # adjacent samples must differ by this much for a gain


def samples(table, start):
    """(delta, held output above vrefl) of each cycle sampled at or after start, and the p1 spans."""
    time = table["time"]
    rises, falls, _ = clock_edges(table)
    found, spans = [], []
    for cycle in range(len(rises) - 1):
        fall = falls[(falls > rises[cycle]) & (falls < rises[cycle + 1])]
        if len(fall) == 0 or fall[0] < start:
            continue
        end = rises[cycle + 1]
        delta = np.interp(fall[0], time, table["v(vinp)"]) - np.interp(end, time, table["v(vinn)"])
        held = np.interp(end - HOLD_BEFORE, time, table["v(sh)"]) - np.interp(end - HOLD_BEFORE, time, table["v(vrefl)"])
        found.append((float(delta), float(held)))
        spans.append((rises[cycle], fall[0]))
    if len(found) < 2:
        raise MeasureError(f"fewer than two cycles in {TABLE} are sampled after {start * 1e9:g} ns")
    return found, spans


def figures(table, start):
    found, spans = samples(table, start)
    gains = []
    for (delta_before, held_before), (delta, held) in zip(found, found[1:]):
        if abs(delta - delta_before) < SMALLEST_STEP:
            raise MeasureError(f"two adjacent samples differ by {abs(delta - delta_before) * 1e3:.3g} mV, so the input does not alternate")
        gains.append((held - held_before) / (delta - delta_before))
    gain = float(np.mean(gains))
    offsets = [held / gain - delta for delta, held in found]
    time, output = table["time"], table["v(sh)"]
    in_p1 = np.zeros(len(time), dtype=bool)
    for rise, fall in spans:
        in_p1 |= (time >= rise) & (time <= fall)
    return {
        "gain": gains,
        "offset_mv": float(np.mean(offsets)) * 1e3,
        "out_p1_min_v": float(output[in_p1].min()),
        "out_p1_max_v": float(output[in_p1].max()),
    }


def main(arguments=None):
    return run_post("python -m measure.sh", "Sample-and-hold figures of one run.", TABLE, COLUMNS, figures, arguments)


if __name__ == "__main__":
    sys.exit(main())
