"""Residue gain, reference step and offset of each stage, from a record of the three stages in a chain."""

import sys

import numpy as np

from .channel import MeasureError, clock_edges, crossings, run_post

TABLE = "stage.txt"
READ_BEFORE = 1e-9  # every level is read this long before the switch that acts on it opens
# input node, output node, decision bits, and whether the stage samples while the clock is low
STAGES = {
    1: ("v(sh)", "v(r1)", ("v(s1_1)", "v(s1_0)"), True),
    2: ("v(r1)", "v(r2)", ("v(s2_1)", "v(s2_0)"), False),
    3: ("v(r2)", "v(r3)", ("v(s3_1)", "v(s3_0)"), True),
}
COLUMNS = ["v(clk)", "v(p1)", "v(vrefh)", "v(vrefl)", "v(sh)", "v(r1)", "v(r2)", "v(r3)",
           "v(s1_1)", "v(s1_0)", "v(s2_1)", "v(s2_0)", "v(s3_1)", "v(s3_0)"]


def at(table, name, instant):
    return float(np.interp(instant, table["time"], table[name]))


def points(table, stage, start):
    """(input, residue, decision, span, sample end, amplify end) above vrefl, of each cycle sampled after start."""
    source, output, bits, samples_low = STAGES[stage]
    rises, falls, high = clock_edges(table)
    ends, nexts = (rises, falls) if samples_low else (falls, rises)
    found = []
    for end in ends[ends >= start]:
        later = nexts[nexts > end]
        if len(later) == 0:
            break
        amplified = later[0]
        low = at(table, "v(vrefl)", end - READ_BEFORE)
        read = amplified - READ_BEFORE
        decision = sum(at(table, bit, read) > high / 2 for bit in bits)
        span = at(table, "v(vrefh)", read) - at(table, "v(vrefl)", read)
        if span <= 0:
            raise MeasureError(f"vrefh is not above vrefl at {read * 1e9:.3f} ns")
        found.append((at(table, source, end - READ_BEFORE) - low, at(table, output, read) - at(table, "v(vrefl)", read),
                      decision, span, end, amplified))
    if len(found) < 3:
        raise MeasureError(f"stage {stage} has fewer than three samples after {start * 1e9:g} ns in {TABLE}")
    return found


def fit(found):
    """Least-squares residue = gain x input - decision x step + offset, and the largest error against the ideal."""
    inputs = np.array([one[0] for one in found])
    residues = np.array([one[1] for one in found])
    decisions = np.array([one[2] for one in found], dtype=float)
    spans = np.array([one[3] for one in found])
    matrix = np.column_stack([inputs, -decisions, np.ones_like(inputs)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the samples do not span two decisions and two inputs, so no gain can be fitted")
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    ideal = 2 * inputs - decisions * spans / 2
    errors = residues - ideal
    return gain, step, offset, errors


def lateness(table, found, bits):
    """(time from the rise of the amplify phase to the latest decision edge, residue error) of the latest decision."""
    time = table["time"]
    phase = table["v(p1)"]
    _, _, high = clock_edges(table)
    starts = crossings(time, phase, high / 2, rising=True)
    worst = None
    for index, (_, _, _, _, end, amplified) in enumerate(found):
        edges = [edge for bit in bits for rising in (True, False)
                 for edge in crossings(time, table[bit], high / 2, rising)
                 if end - 2e-9 < edge < amplified]
        opens = starts[(starts > end - 2e-9) & (starts < amplified)]
        if not edges or len(opens) == 0:
            continue
        late = max(edges) - opens[0]
        if worst is None or late > worst[0]:
            worst = (late, index)
    return worst


def figures(table, start):
    printed = {}
    worst = []
    for stage in STAGES:
        found = points(table, stage, start)
        gain, step, offset, errors = fit(found)
        printed[f"stage{stage}_gain"] = gain
        printed[f"stage{stage}_step_mv"] = step * 1e3
        printed[f"stage{stage}_offset_mv"] = offset * 1e3
        printed[f"stage{stage}_error_mv"] = float(errors[np.argmax(np.abs(errors))]) * 1e3
        worst.append(printed[f"stage{stage}_error_mv"])
        if stage == 1:
            latest = lateness(table, found, STAGES[1][2])
            if latest is None:
                raise MeasureError("no decision of stage 1 changed, so no lateness can be measured")
            printed["late_decision_ns"] = latest[0] * 1e9
            printed["late_error_mv"] = float(errors[latest[1]]) * 1e3
    printed["residue_error_mv"] = max(worst, key=abs)
    return printed


def main(arguments=None):
    return run_post("python -m measure.stage", "Stage residue figures of one run.", TABLE, COLUMNS, figures, arguments)


if __name__ == "__main__":
    sys.exit(main())
