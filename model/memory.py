"""Memory of the previous sample at each corner, from the S/H figures of a sign-off run's linearity draws."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import emmpipe
from .records import CORNERS

DRAW = re.compile(r"(\w+?)_sample_(\d+)")
# The linearity bench is a command, whose output signoff keeps as command.log. A deck's post writes run.log.
LOGS = ("command.log", "run.log")


def draw_folders(folder):
    return [one for one in Path(folder).glob("*_sample_*") if one.is_dir() and DRAW.fullmatch(one.name)]


def linearity_folder(run):
    """The draws' folder, as the run's spec/linearity, its linearity or the run folder itself."""
    for folder in (Path(run, "spec", "linearity"), Path(run, "linearity"), Path(run)):
        if draw_folders(folder):
            return folder
    raise emmpipe.ModelError(f"{run} holds no linearity draw (CORNER_sample_N) in spec/linearity, linearity or itself")


def log_of(folder):
    for name in LOGS:
        if (folder / name).is_file():
            return folder / name
    raise emmpipe.ModelError(f"{folder} holds no {' or '.join(LOGS)}")


def draws(run):
    """(corner, draw, memory figures) of every linearity draw under a sign-off run folder."""
    found = []
    for folder in draw_folders(linearity_folder(run)):
        match = DRAW.fullmatch(folder.name)
        log = log_of(folder)
        try:
            figures = emmpipe.memory(emmpipe.parse_log(log.read_text(errors="replace")))
        except emmpipe.ModelError as error:
            raise emmpipe.ModelError(f"{log}: {error}") from None
        found.append((match[1], int(match[2]), figures))
    return found


def order(corner):
    return (CORNERS.index(corner), "") if corner in CORNERS else (len(CORNERS), corner)


def table(found):
    lines = ["| Corner | Draws | Mean memory (LSB) | Worst memory (LSB) |", "|---|---|---|---|"]
    for corner in sorted({one[0] for one in found}, key=order):
        values = [figures["memory_lsb"] for name, _, figures in found if name == corner]
        lines.append(f"| {corner} | {len(values)} | {np.mean(values):.3f} | {emmpipe.worst(values):.3f} |")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.memory", description=__doc__)
    parser.add_argument("run", help="sign-off run folder, its spec folder or its linearity folder")
    options = parser.parse_args(arguments)
    try:
        text = table(draws(options.run))
    except (OSError, emmpipe.ModelError) as error:
        print(f"memory: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
