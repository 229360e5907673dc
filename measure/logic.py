"""Self-checking Icarus bench of the correction logic, with vectors and codes from the model, and its reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from model import vectors

from .channel import MeasureError

BENCH = Path("benches/logic_tb.sv")
RTL = Path("rtl/emmpipe_correct.sv")
FIGURES = ("samples", "checks", "failures", "unknown_outputs")
MINUTES = 5
FIRST_EDGES = ("fall", "rise")  # of the clock after the first reset


def run(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]}: {error}") from None
    if done.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def figures(log, count):
    """The bench's counts, each printed once, with every vector read and checked twice."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\d+)$", log)
        if len(values) != 1:
            raise MeasureError(f"the bench printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["samples"] != count:
        raise MeasureError(f"the bench read {found['samples']} of {count} vectors")
    if found["checks"] != 2 * count:
        raise MeasureError(f"the bench made {found['checks']} checks for {count} vectors")
    return found


def measure(folder, root="."):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "vectors.txt"
    count = vectors.write(table)
    program = folder / "logic_tb.vvp"
    root = Path(root).resolve()
    log = run(["iverilog", "-g2012", "-Wall", "-o", program, root / BENCH, root / RTL], folder)
    if log.strip():
        print(log.strip(), file=sys.stderr)
    total, logs = dict.fromkeys(FIGURES, 0), []
    for edge in FIRST_EDGES:
        log = run(["vvp", "-n", program, f"+vectors={table}", f"+first_edge={edge}"], folder)
        (folder / f"logic_tb_{edge}.log").write_text(log)
        for name, value in figures(log, count).items():
            total[name] += value
        total["samples"] = count
        logs.append(log)
    return total, "".join(logs)


def main():
    try:
        found, log = measure(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"logic: {error} is not set", file=sys.stderr)
        return 1
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    # the bench's own lines name each failing sample
    for line in log.splitlines():
        if not re.match(rf"({'|'.join(FIGURES)}) = ", line):
            print(line)
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
