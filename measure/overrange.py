"""Shift of the sample-and-hold output after a sample beyond full scale, against the same level after an in-range one."""

import sys
from pathlib import Path

from .channel import MeasureError, read_table, require, run_post
from .sh import COLUMNS, TABLE, samples

FULL_SCALE = 32e-3  # V at the input
SAME_LEVEL = 0.5e-3  # V, samples this close are one level
GAIN = 4.0


def beyond(delta):
    return delta < 0 or delta >= FULL_SCALE


def figures(table, start):
    found, _ = samples(table, start)
    pairs = list(zip(found, found[1:]))
    followers = [(delta, held) for (before, _), (delta, held) in pairs if beyond(before) and not beyond(delta)]
    references = [(delta, held) for (before, _), (delta, held) in pairs if not beyond(before) and not beyond(delta)]
    if not followers:
        raise MeasureError(f"no sample in {TABLE} follows one beyond full scale")
    shifts = []
    for delta, held in followers:
        same = [other for level, other in references if abs(level - delta) < SAME_LEVEL]
        if not same:
            raise MeasureError(f"no in-range sample in {TABLE} follows an in-range one at {delta * 1e3:.2f} mV")
        shifts.append((held - sum(same) / len(same)) / GAIN * 1e3)
    return {"after_overrange_shift_mv": shifts}


def report(folders):
    """A markdown table of each run folder's shifts, one row a folder."""
    lines = ["| Run | Shift after +0.3 V (mV) | Shift after -0.3 V (mV) |", "|---|---|---|"]
    worst = 0.0
    for folder in folders:
        table = read_table(Path(folder) / TABLE)
        require(table, COLUMNS)
        shifts = figures(table, 0.0)["after_overrange_shift_mv"]
        if len(shifts) != 2:
            raise MeasureError(f"{folder} holds {len(shifts)} followers, not 2")
        worst = max(worst, *(abs(shift) for shift in shifts))
        lines.append(f"| {Path(folder).name} | {shifts[0]:.3f} | {shifts[1]:.3f} |")
    return "\n".join(lines) + "\n", worst


def main(arguments=None):
    return run_post("python -m measure.overrange", "S/H shift after a sample beyond full scale.", TABLE, COLUMNS,
                    figures, arguments)


if __name__ == "__main__":
    sys.exit(main())
