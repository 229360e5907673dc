"""Block figures for the model: sample-and-hold, stage residues, ladder taps and comparator trips of one run."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .channel import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "blocks.sp"
TRIP_BODY = ROOT / "benches" / "trips.sp"
TABLE = "blocks.txt"
TRIP_TABLE = "trips.txt"
# the second circuit, which the first one's control block sources by this name
TRIP_DECK = "trips.cir"
TRIP_HEADER = "header_continued.spice"
SEED = re.compile(r"(?i)\bseed\s*=\s*\S+")
# An aborted run still writes what it reached, so its table alone does not show that it stopped.
FAILURE = re.compile(r"(?mi)^\s*error\b|timestep too small|simulation\(s\) aborted")
READ_BEFORE = 1e-9  # a level is read this long before the edge that acts on it
# conversions before this one still remember the ties that held the summing nodes at the start
FIRST = 1
# input node, output node and decision bits of each stage, and the phase whose fall ends its sampling
STAGES = {
    1: ("v(xpipeline.sh)", "v(xpipeline.r1)", ("v(s1_1)", "v(s1_0)"), "v(p2e)"),
    2: ("v(xpipeline.r1)", "v(xpipeline.r2)", ("v(s2_1)", "v(s2_0)"), "v(p1e)"),
    3: ("v(xpipeline.r2)", "v(xpipeline.r3)", ("v(s3_1)", "v(s3_0)"), "v(p2e)"),
}
TAPS = {tap: f"v(xpipeline.l{tap})" for tap in (2, 3, 4, 5, 6)}
# The restore's flag, high from the end of a flagged p2 to the next, so it is read at the next sample. An
# in-range level sets it only in a draw whose flag offset reaches past half the guard band.
FLAG = "v(xpipeline.xrestore.beyond)"
# servo comparator, the voltage from its input to its tap, its decision, and the phase whose fall starts its latch
TRIPS = {
    "trip_1_low": ("v(xtrip1low.inp,t3)", "v(q1low)", "v(p2e)"),
    "trip_1_high": ("v(xtrip1high.inp,t5)", "v(q1high)", "v(p2e)"),
    "trip_2_low": ("v(xtrip2low.inp,t3)", "v(q2low)", "v(p1e)"),
    "trip_2_high": ("v(xtrip2high.inp,t5)", "v(q2high)", "v(p1e)"),
    "trip_3_low": ("v(xtrip3low.inp,t3)", "v(q3low)", "v(p2e)"),
    "trip_3_high": ("v(xtrip3high.inp,t5)", "v(q3high)", "v(p2e)"),
    "trip_flash_0": ("v(xtripf0.inp,t2)", "v(qf0)", "v(p1e)"),
    "trip_flash_1": ("v(xtripf1.inp,t4)", "v(qf1)", "v(p1e)"),
    "trip_flash_2": ("v(xtripf2.inp,t6)", "v(qf2)", "v(p1e)"),
    # the restore's flags, the S/H output less vrefh or vrefl where each trips
    "trip_flag_high": ("v(xtripflaghigh.inp,tvrefh)", "v(qflaghigh)", "v(p2e)"),
    "trip_flag_low": ("v(xtripflaglow.inp,tvrefl)", "v(qflaglow)", "v(p2e)"),
}
# A servo whose comparator decides the same way in all of its last decisions has run out of reach without
# crossing the trip point, since its steps shrink whether it crosses or not.
LAST_DECISIONS = 5
# largest move of a servo input over its last two decisions once it has settled
SETTLED = 0.5e-3


def deck(header, netlist):
    return "\n".join(["* emmpipe block figures", f".include {header}", f".include {netlist}", f".include {BODY}",
                      ".end", ""])


def continued_header(text):
    """The corner's header without its seed, so that a second circuit goes on with the first one's draws."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().lower().startswith(".option"):
            line = SEED.sub("", line)
            if line.split() == [".option"]:
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def trip_deck(header, netlist):
    return "\n".join(["* emmpipe comparator trips", f".include {header}", f".include {netlist}",
                      f".include {TRIP_BODY}", ".end", ""])


def simulate(folder, header, netlist):
    folder = Path(folder).resolve()
    path = folder / "blocks.sp"
    path.write_text(deck(header, netlist))
    (folder / TRIP_HEADER).write_text(continued_header(Path(header).read_text()))
    (folder / TRIP_DECK).write_text(trip_deck(folder / TRIP_HEADER, netlist))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "blocks.log").write_text(log)
    if done.returncode or (found := FAILURE.search(log)):
        said = f", its log says '{found[0].strip()}'" if done.returncode == 0 else ""
        raise MeasureError(f"ngspice failed on {path}{said}, see blocks.log")
    tables = []
    for name, wanted in ((TABLE, columns()), (TRIP_TABLE, trip_columns())):
        table = read_table(folder / name)
        if missing := [column for column in wanted if column not in table]:
            raise MeasureError(f"{name} has no column {', '.join(missing)}")
        tables.append(table)
    same_end(*tables)
    return tables


def same_end(table, trip_table):
    """Both circuits run to the same stop, so a table that ends early belongs to a run that stopped."""
    ends = [float(table["time"][-1]), float(trip_table["time"][-1])]
    if abs(ends[0] - ends[1]) > 1e-12:
        raise MeasureError(f"{TABLE} ends at {1e9 * ends[0]:.3f} ns and {TRIP_TABLE} at {1e9 * ends[1]:.3f} ns")


def columns():
    names = ["v(p1e)", "v(p2e)", "v(vinp)", "v(vinn)", "v(vrefh)", "v(vrefl)", FLAG, *TAPS.values()]
    for source, output, bits, _ in STAGES.values():
        names += [source, output, *bits]
    return names


def trip_columns():
    return ["v(p1e)", "v(p2e)"] + [name for difference, decision, _ in TRIPS.values() for name in (difference, decision)]


def falls(table, phase):
    level = table[phase].max() / 2
    found = crossings(table["time"], table[phase], level, rising=False)
    if len(found) < 4:
        raise MeasureError(f"{phase} falls fewer than four times in {TABLE}")
    return found, level


def at(table, name, instant):
    return float(np.interp(instant, table["time"], table[name]))


def above_low(table, name, instant):
    return at(table, name, instant) - at(table, "v(vrefl)", instant)


def sample_and_hold(table):
    """Fit of out - vrefl = gain x delta - step x (delta - previous delta) + offset over the conversions."""
    samples, level = falls(table, "v(p1e)")
    transfers, _ = falls(table, "v(p2e)")
    deltas, outputs, restored = [], [], []
    for sample in samples[FIRST:]:
        later = transfers[transfers > sample]
        if len(later) == 0:
            break
        transfer = later[0]
        deltas.append(at(table, "v(vinp)", sample - READ_BEFORE) - at(table, "v(vinn)", transfer - READ_BEFORE))
        outputs.append(above_low(table, "v(xpipeline.sh)", transfer - READ_BEFORE))
        restored.append(at(table, FLAG, sample - READ_BEFORE) > level)
    deltas, outputs, restored = np.array(deltas), np.array(outputs), np.array(restored)
    if len(deltas) < 5:
        raise MeasureError(f"the sample-and-hold has {len(deltas)} conversions in {TABLE}, the fit needs five")
    # A conversion after a flagged sample starts from the restored S/H, not from the previous sample's step,
    # so it is left out of the fit.
    kept = ~restored[1:]
    matrix = np.column_stack([deltas[1:], -(deltas[1:] - deltas[:-1]), np.ones(len(deltas) - 1)])[kept]
    if np.linalg.matrix_rank(matrix) < 3:
        raise MeasureError("the sample-and-hold's inputs do not tell its gain, step and offset apart")
    (gain, step, offset), *_ = np.linalg.lstsq(matrix, outputs[1:][kept], rcond=None)
    misfit = outputs[1:][kept] - matrix @ np.array([gain, step, offset])
    return {"sh_gain": gain, "sh_step": step, "sh_offset_mv": 1e3 * offset,
            "sh_misfit_uv": 1e6 * float(np.max(np.abs(misfit))), "sh_restored": int(np.sum(restored[1:]))}


def first_input(table, stage):
    """When the stage takes its input from the sample-and-hold's conversion FIRST, which it passes down."""
    start = falls(table, "v(p1e)")[0][FIRST]
    for number in range(1, stage + 1):
        ends, _ = falls(table, STAGES[number][3])
        start = ends[ends > start][0]
    return start


def stage_points(table, stage):
    """(input, residue, decision) of each sample, all above vrefl, read before the edges that end each phase."""
    source, output, bits, sampling = STAGES[stage]
    ends, level = falls(table, sampling)
    other = "v(p1e)" if sampling == "v(p2e)" else "v(p2e)"
    amplified, _ = falls(table, other)
    found = []
    for end in ends[ends >= first_input(table, stage)]:
        later = amplified[amplified > end]
        if len(later) == 0:
            break
        read = later[0] - READ_BEFORE
        decision = sum(at(table, bit, read) > level for bit in bits)
        found.append((above_low(table, source, end - READ_BEFORE), above_low(table, output, read), decision))
    return found


def stage(table, stage):
    """Fit of residue = gain x input + offset at each decision, with one gain for the stage.

    Every decision flips the same Cf round the same amplifier, so the gain is the stage's own and the decision
    sets only the reference charge, which is each decision's offset.
    """
    found = stage_points(table, stage)
    inputs = np.array([one[0] for one in found])
    residues = np.array([one[1] for one in found])
    decisions = np.array([one[2] for one in found])
    for decision in range(3):
        if not np.any(decisions == decision):
            raise MeasureError(f"stage {stage} never made decision {decision} in {TABLE}")
    matrix = np.column_stack([inputs, *[(decisions == decision).astype(float) for decision in range(3)]])
    if len(found) < 6 or np.linalg.matrix_rank(matrix) < 4:
        raise MeasureError(f"stage {stage}'s {len(found)} samples do not tell its gain from its offsets")
    solution, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    misfit = residues - matrix @ solution
    figures = {f"stage{stage}_gain": solution[0]}
    for decision in range(3):
        figures[f"stage{stage}_offset_{decision}_mv"] = 1e3 * solution[1 + decision]
    figures[f"stage{stage}_misfit_uv"] = 1e6 * float(np.max(np.abs(misfit)))
    return figures


def ladder(table):
    """Tap levels as fractions of the span, read before each latch of the last ten periods.

    Each latch kicks the taps by tens of mV, which settle well within a phase, so a time average would be wrong.
    """
    instants = np.sort(np.concatenate([falls(table, phase)[0][-10:] for phase in ("v(p1e)", "v(p2e)")])) - READ_BEFORE
    low = np.interp(instants, table["time"], table["v(vrefl)"])
    high = np.interp(instants, table["time"], table["v(vrefh)"])
    figures = {"span_mv": 1e3 * float(np.mean(high - low))}
    for tap, name in TAPS.items():
        figures[f"ladder_{tap}"] = float(np.mean((np.interp(instants, table["time"], table[name]) - low) / (high - low)))
    return figures


def trips(table):
    """Input less tap of each servo comparator at its last two latches."""
    figures = {}
    for name, (difference, decision, phase) in TRIPS.items():
        edges, level = falls(table, phase)
        # each decision is read just before the next latch
        decisions = {at(table, decision, edge - READ_BEFORE) > level for edge in edges[-LAST_DECISIONS:]}
        last = [at(table, difference, edge) for edge in edges[-3:]]
        if len(decisions) < 2:
            raise MeasureError(f"{name} did not trip within the servo's reach, its input ends "
                               f"{1e3 * last[-1]:.2f} mV from the tap")
        if abs(last[-1] - last[-2]) > SETTLED or abs(last[-1] - last[-3]) > SETTLED:
            raise MeasureError(f"the servo of {name} still moves {1e3 * abs(last[-1] - last[-3]):.3f} mV at the end")
        figures[f"{name}_mv"] = 1e3 * (last[-1] + last[-2]) / 2
    return figures


def figures(table, trip_table=None):
    """Block figures from the pipeline's table, and the trips from the trip circuit's (or the same) table."""
    found = {**ladder(table), **sample_and_hold(table)}
    for number in STAGES:
        found.update(stage(table, number))
    found.update(trips(table if trip_table is None else trip_table))
    if bad := [name for name, value in found.items() if not np.isfinite(value)]:
        raise MeasureError(f"block figures {', '.join(bad)} are not finite")
    return found


def measure(folder, header, netlist):
    return figures(*simulate(folder, header, netlist))


def main():
    try:
        found = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"blocks: {error} is not set", file=sys.stderr)
        return 1
    except (MeasureError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
