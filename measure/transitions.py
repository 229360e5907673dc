"""Code transition levels of the whole channel on a 0.25 mV staircase, run as segments side by side."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .channel import CODE_BITS, INPUTS, LAST_CODE, STEPS, TABLE, MeasureError, conversions, read_table, require

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "agreement.sp"
DECK = "agreement.sp"
LOG = "run.log"
# levels v_n = FIRST_LEVEL + STEP x n lie half a step from every whole millivolt
FIRST_LEVEL = -1.125e-3
STEP = 0.25e-3
LEVELS = 138
SEGMENTS = 2
# ramp timing as in the staircase, whose post reads from 635 ns
PERIOD = 50e-9
START = 610e-9
COUNT_FROM = 635e-9
# the last code is read 1 ns before t(n+4), so the record runs past it
TAIL = 10e-9
FAILURE = re.compile(r"(?mi)^\s*error\b|timestep too small|aborted")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Segment:
    index: int  # from 1
    first: int  # number of its first level
    count: int

    def level(self, place):
        return FIRST_LEVEL + STEP * (self.first + place)

    @property
    def stop(self):
        return START + PERIOD * (self.count + 3) + TAIL

    @property
    def name(self):
        return f"segment_{self.index}"


def plan(levels=LEVELS, segments=SEGMENTS):
    """Segments of the staircase, each sharing its first level with the last of the one before."""
    size, extra = divmod(levels + segments - 1, segments)
    found, first = [], 0
    for index in range(segments):
        count = size + (index < extra)
        found.append(Segment(index + 1, first, count))
        first += count - 1
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasureError(f"can't read '{text}' as a number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def inline(path, root, seen=()):
    """Lines of a deck with every .include replaced by the file, relative to the including file, and $ROOT set."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        if match := INCLUDE.match(line):
            lines += inline(path.parent / match[1], root, (*seen, path))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def drop_cells(lines, names):
    """Lines without the .subckt blocks of the named cells."""
    kept, inside = [], None
    for line in lines:
        words = line.lower().split()
        if inside is None and len(words) > 1 and words[0] == ".subckt" and words[1] in names:
            inside = words[1]
        if inside is None:
            kept.append(line)
        elif words[:1] == [".ends"]:
            inside = None
    return kept


def cells(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"the netlist {path} does not exist")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}


def segment_parameters(line, segment):
    """The body's .param line with the segment's first level and stop time."""
    words = line.split()
    values = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        values[name.lower()] = value
    for name, expected in (("step", STEP), ("period", PERIOD), ("start", START)):
        if name not in values or abs(spice_number(values[name]) - expected) > expected * 1e-9:
            raise MeasureError(f"{BODY.name} sets {name}={values.get(name)}, the segment plan needs {expected:g}")
    if "first" not in values or "stop" not in values:
        raise MeasureError(f"the .param line of {BODY.name} sets no first or no stop")
    values["first"] = f"{segment.level(0) * 1e3:.6g}m"
    values["stop"] = f"{segment.stop * 1e9:.6g}n"
    return " ".join([words[0], *(f"{name}={value}" for name, value in values.items())])


def deck(segment, header, netlist, body=BODY, root=ROOT):
    """Text of one segment's deck, whose only includes are the header and the netlist."""
    lines = inline(body, root)
    # the netlist's cells replace any copy that the body includes, as signoff does for a deck
    lines = drop_cells(lines[1:], cells(netlist))
    parameters = [index for index, line in enumerate(lines) if line.lower().startswith(".param")]
    if not parameters:
        raise MeasureError(f"{Path(body).name} has no .param line")
    first = parameters[0]
    return "\n".join([
        f"* emmpipe agreement staircase, segment {segment.index}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        segment_parameters(lines[first], segment),
        *lines[:first],
        *lines[first + 1:],
    ]) + "\n"


def write_decks(folder, segments, header, netlist, body=BODY, root=ROOT):
    """Writes each segment's deck into its own subfolder of folder and returns the subfolders."""
    if not Path(header).is_file():
        raise MeasureError(f"the header {header} does not exist")
    folders = []
    for segment in segments:
        place = Path(folder) / segment.name
        place.mkdir(parents=True, exist_ok=True)
        for old in (place / TABLE, place / LOG):
            old.unlink(missing_ok=True)
        (place / DECK).write_text(deck(segment, header, netlist, body, root))
        folders.append(place)
    return folders


def simulate(folders, program="ngspice"):
    """Runs every segment's deck at once and returns each one's processor time in seconds."""
    started = []
    try:
        for folder in folders:
            log = (folder / LOG).open("w")
            started.append((folder, log, subprocess.Popen([program, "-b", DECK], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT)))
    except OSError as error:
        for _, log, process in started:
            process.kill()
            process.wait()
            log.close()
        raise MeasureError(f"can't start {program}: {error}") from None
    times, failures = [], []
    for folder, log, process in started:
        # wait4 rather than wait, for the child's own processor time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        times.append(usage.ru_utime + usage.ru_stime)
        text = (folder / LOG).read_text(errors="replace")
        if process.returncode != 0:
            failures.append(f"{folder.name} failed, ngspice exited with {process.returncode} (see {folder / LOG})")
        elif match := FAILURE.search(text):
            failures.append(f"{folder.name} failed, its log says '{match[0].strip()}' (see {folder / LOG})")
    if failures:
        raise MeasureError(", ".join(failures))
    return times


def segment_conversions(folder, segment):
    """The segment's conversions in order, each checked against the level it should have sampled."""
    try:
        table = read_table(Path(folder) / TABLE)
        require(table, ["v(clk)", *INPUTS, *CODE_BITS])
        found, _ = conversions(table, COUNT_FROM)
    except MeasureError as error:
        raise MeasureError(f"{segment.name}: {error}") from None
    if len(found) < segment.count:
        raise MeasureError(f"{segment.name} holds {len(found)} conversions, its plan {segment.count}")
    found = found[:segment.count]
    for place, one in enumerate(found):
        if abs(one.delta - segment.level(place)) > STEP / 2:
            raise MeasureError(f"{segment.name} conversion {place} reads {one.delta * 1e3:.4f} mV "
                               f"where the staircase holds {segment.level(place) * 1e3:.4f} mV")
    return found


def transitions(deltas, codes):
    """T_k for k = 1 to 31 by the histogram method, halfway between the N_k-th and next smallest delta.

    N_k counts the conversions with a code below k wherever they lie, so a reversal moves the levels
    as it does in the model's ramp.
    """
    deltas = np.asarray(deltas, dtype=float)
    codes = np.asarray(codes, dtype=int)
    order = np.argsort(deltas, kind="stable")
    deltas, codes = deltas[order], codes[order]
    if missing := sorted(set(range(LAST_CODE + 1)) - set(codes.tolist())):
        raise MeasureError(f"the staircase never gives code {', '.join(map(str, missing))}")
    levels = []
    for k in range(1, LAST_CODE + 1):
        below = int(np.sum(codes < k))
        if below == 0 or below == len(codes):
            raise MeasureError(f"transition {k} lies outside the staircase")
        levels.append((deltas[below - 1] + deltas[below]) / 2)
    return levels


def measure(folder, header, netlist, program="ngspice"):
    """Transition levels and span in volts, and each segment's processor time in seconds."""
    segments = plan()
    folders = write_decks(folder, segments, header, netlist)
    times = simulate(folders, program)
    merged = [one for place, segment in zip(folders, segments) for one in segment_conversions(place, segment)]
    levels = transitions([one.delta for one in merged], [one.code for one in merged])
    span = float(np.mean([one.lsb for one in merged])) * STEPS
    return levels, span, times


def environment(name):
    if not (value := os.environ.get(name)):
        raise MeasureError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        # the .spiceinit there holds the OSDI models and num_threads=1
        if not (Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit").is_file():
            raise MeasureError("SPICE_USERINIT_DIR holds no .spiceinit")
        levels, span, times = measure(folder, header, netlist)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for k, level in enumerate(levels, start=1):
        print(f"transition_{k}_mv = {level * 1e3:.6g}")
    print(f"span_mv = {span * 1e3:.6g}")
    for segment, seconds in zip(plan(), times):
        print(f"{segment.name} took {seconds:.0f} s of processor time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
