"""Shift of the sample-and-hold output after a sample beyond full scale, against the same level after an in-range one."""

import argparse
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
    followers = [(before, delta, held) for (before, _), (delta, held) in pairs if beyond(before) and not beyond(delta)]
    references = [(delta, held) for (before, _), (delta, held) in pairs if not beyond(before) and not beyond(delta)]
    if not followers:
        raise MeasureError(f"no sample in {TABLE} follows one beyond full scale")
    shifts, high, low = [], [], []
    for before, delta, held in followers:
        same = [other for level, other in references if abs(level - delta) < SAME_LEVEL]
        if not same:
            raise MeasureError(f"no in-range sample in {TABLE} follows an in-range one at {delta * 1e3:.2f} mV")
        shift = (held - sum(same) / len(same)) / GAIN * 1e3
        shifts.append(shift)
        (low if before < 0 else high).append(shift)
    found = {"after_overrange_shift_mv": shifts}
    # the largest shift after each kind, one value a draw for the mismatch rows
    for name, group in (("after_high_shift_mv", high), ("after_low_shift_mv", low)):
        if group:
            found[name] = max(group, key=abs)
    return found


def report(folders, start):
    """A markdown table of each run folder's shifts, one row a folder, and the largest shift."""
    lines = ["| Draw | Shift after +0.3 V (mV) | Shift after -0.3 V (mV) |", "|---|---|---|"]
    worst = 0.0
    for folder in folders:
        table = read_table(Path(folder) / TABLE)
        require(table, COLUMNS)
        found = figures(table, start)
        if len(found["after_overrange_shift_mv"]) != 2 or len(found) != 3:
            raise MeasureError(f"{folder} does not hold one follower after a high and one after a low sample")
        high, low = found["after_high_shift_mv"], found["after_low_shift_mv"]
        worst = max(worst, abs(high), abs(low))
        lines.append(f"| {Path(folder).name} | {high:.3f} | {low:.3f} |")
    return "\n".join(lines) + "\n", worst


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["--report"]:
        return write_report(arguments[1:])
    return run_post("python -m measure.overrange", "S/H shift after a sample beyond full scale.", TABLE, COLUMNS,
                    figures, arguments)


def write_report(arguments):
    parser = argparse.ArgumentParser(prog="python -m measure.overrange --report",
                                     description="The record of `make overrange` from its run folders.")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--from", dest="start", type=float, required=True, metavar="NS",
                        help="count samples taken at or after this time, as the bench's post does")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args(arguments)
    try:
        table, worst = report(options.folders, options.start * 1e-9)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("# Sample-and-hold after samples beyond full scale, under mismatch\n")
    print(f"`make overrange` at commit {options.commit} wrote this page through `python -m measure.overrange --report`. "
          f"It ran the extracted S/H core with the restore cell and stage 1's load at tt over {len(options.folders)} "
          "mismatch draws. Each figure is the input-referred shift of a 16.5 mV sample after one 0.3 V beyond the "
          "dark level, against the same sample after an in-range one. A restore that stored the island at the "
          "reference in place of the amplifier's offset would move it by about 1.5 times that draw's offset.\n")
    print(table)
    print(f"The largest shift is {worst:.3f} mV, against the 1 mV that mk/overrange.toml allows.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
