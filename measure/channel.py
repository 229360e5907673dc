import argparse
import math
import os
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE = "channel.txt"
BITS = 5
LAST_CODE = 2**BITS - 1
STEPS = 128  # LSB = (vrefh - vrefl) / 128
READ_BEFORE = 1e-9  # code read this long before t(n+4)
STANDBY_WINDOW = 200e-9
GUARD_BAND = 4  # LSB beyond each end of the range
CODE_BITS = [f"v(code{bit})" for bit in reversed(range(BITS))]
SUPPLIES = ["i(vsupa)", "i(vsupd)", "i(vsrefh)", "i(vsrefl)"]
INPUTS = ["v(vinp)", "v(vinn)", "v(vrefh)", "v(vrefl)"]
MODES = {
    "staircase": ["v(clk)", *INPUTS, *CODE_BITS, *SUPPLIES],
    "staircase_25": ["v(clk)", *INPUTS, *CODE_BITS, *SUPPLIES],
    "wake": ["v(clk)", "v(en)", *INPUTS, *CODE_BITS],
    "standby": SUPPLIES,
}


class MeasureError(Exception):
    pass


@dataclass
class Conversion:
    cycle: int
    start: float  # t(n)
    sample: float  # falling edge of cycle n
    registered: float  # t(n+3)
    read: float
    delta: float
    lsb: float
    ideal: int
    code: int

    @property
    def error(self):
        return abs(self.code - self.ideal)


def column_name(name):
    """ngspice writes a source's current as i(NAME) or NAME#branch, and a node as v(NODE) or NODE."""
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name[: -len('#branch')]})"
    if name != "time" and "(" not in name:
        return f"v({name})"
    return name


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    with path.open(errors="replace") as file:
        names = [column_name(name) for name in file.readline().split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header naming time first (set wr_vecnames and wr_singlescale)")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # an empty table is refused below
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise MeasureError(_first_bad_line(path, len(names))) from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} numbers a line, the header names {len(names)}")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path} data row {row + 1} holds a number that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return dict(zip(names, data.T))


def _first_bad_line(path, width):
    with path.open(errors="replace") as file:
        for number, line in enumerate(file, start=1):
            words = line.split()
            if number == 1 or not words:
                continue
            if len(words) != width:
                return f"{path} line {number} has {len(words)} numbers, the header names {width}"
            try:
                [float(word) for word in words]
            except ValueError:
                return f"{path} line {number} holds something that is not a number"
    return f"{path} can't be read as numbers"


def require(table, names):
    if missing := [name for name in names if name not in table]:
        raise MeasureError(f"{TABLE} has no column {', '.join(missing)}")


def crossings(time, values, level, rising):
    """Times at which the waveform passes the level upwards (or downwards), by linear interpolation."""
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def mean_over(time, values, start, stop):
    """Time average of the piecewise-linear waveform between start and stop."""
    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(x, time, values)
    return float(np.sum(np.diff(x) * (y[:-1] + y[1:]) / 2) / (stop - start))


def clock_edges(table):
    time, clock = table["time"], table["v(clk)"]
    level = clock.max() / 2
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    if level <= 0 or len(rises) == 0 or len(falls) == 0:
        raise MeasureError(f"v(clk) has no clock edges in {TABLE}")
    return rises, falls, clock.max()


def code_threshold(table, clock_high):
    """Half of the code bits' high level. If no bit ever rises, the clock's high level stands in."""
    high = max(table[name].max() for name in CODE_BITS)
    return (high if high > clock_high / 2 else clock_high) / 2


def conversions(table, start, until=math.inf):
    """Every conversion sampled at or after start (s) and before until whose code is read within the record."""
    time = table["time"]
    rises, falls, clock_high = clock_edges(table)
    threshold = code_threshold(table, clock_high)
    found = []
    for cycle in range(len(rises) - 4):
        sample = falls[(falls > rises[cycle]) & (falls < rises[cycle + 1])]
        if len(sample) == 0 or sample[0] < start or sample[0] >= until:
            continue
        sample = sample[0]
        read = rises[cycle + 4] - READ_BEFORE
        if read < time[0] or read > time[-1]:
            continue
        at_sample = {name: float(np.interp(sample, time, table[name])) for name in INPUTS}
        delta = at_sample["v(vinp)"] - float(np.interp(rises[cycle + 1], time, table["v(vinn)"]))
        lsb = (at_sample["v(vrefh)"] - at_sample["v(vrefl)"]) / STEPS
        if lsb <= 0:
            raise MeasureError(f"vrefh is not above vrefl at {sample * 1e9:.3f} ns")
        ideal = min(max(math.floor(delta / lsb), 0), LAST_CODE)
        bits = [float(np.interp(read, time, table[name])) > threshold for name in CODE_BITS]
        code = sum(bit << place for place, bit in zip(reversed(range(BITS)), bits))
        found.append(Conversion(cycle, rises[cycle], sample, rises[cycle + 3], read, delta, lsb, ideal, code))
    if not found:
        raise MeasureError(f"no conversion in {TABLE} is sampled from {start * 1e9:g} ns to {until * 1e9:g} ns and read within the record")
    return found, rises


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is not a supply voltage: {text!r}")
    return vdd


def staircase(table, start, until=math.inf):
    counted, rises = conversions(table, start, until)
    codes = [one.code for one in counted]
    # whole periods, so the clock's charge is counted once a cycle
    first, last = rises[counted[0].cycle], rises[counted[-1].cycle + 1]
    current = sum(abs(mean_over(table["time"], table[name], first, last)) for name in SUPPLIES)
    return {
        "conversions": len(counted),
        "codes_seen": len(set(codes)),
        "reversals": sum(later < earlier for earlier, later in zip(codes, codes[1:])),
        "code_error": max(one.error for one in counted),
        "power_uw": supply_voltage() * current * 1e6,
    }


def standby(table, start):
    time = table["time"]
    stop = time[-1]
    if stop - STANDBY_WINDOW < time[0]:
        raise MeasureError(f"{TABLE} is shorter than the {STANDBY_WINDOW * 1e9:g} ns standby window")
    mean = {name: abs(mean_over(time, table[name], stop - STANDBY_WINDOW, stop)) for name in SUPPLIES}
    return {
        "istandby_ua": (mean["i(vsupa)"] + mean["i(vsrefh)"] + mean["i(vsrefl)"]) * 1e6,
        "istandby_vddd_ua": mean["i(vsupd)"] * 1e6,
    }


def wake(table, start):
    time, enable = table["time"], table["v(en)"]
    rises = crossings(time, enable, enable.max() / 2, rising=True)
    if enable.max() <= 0 or len(rises) == 0:
        raise MeasureError(f"v(en) never rises in {TABLE}")
    enabled = rises[0]
    # a sample taken before the enable rises is no conversion
    counted, clock_rises = conversions(table, max(start, enabled))
    if counted[-1].error > 1:
        print("the codes never settled within 1 LSB by the end of the record, so wake_ns is the record length")
        return {"settled": 0, "wake_ns": (time[-1] - enabled) * 1e9}
    first = len(counted) - 1
    while first > 0 and counted[first - 1].error <= 1:
        first -= 1
    return {"settled": 1, "wake_ns": (counted[first].registered - enabled) * 1e9}


def overrange(table, start):
    counted, _ = conversions(table, start)
    beyond = [one.delta < 0 or one.delta >= (LAST_CODE + 1) * one.lsb for one in counted]
    following = [one for before, one, was_beyond in zip(counted, counted[1:], beyond)
                 if was_beyond and one.cycle == before.cycle + 1]
    if not following:
        raise MeasureError(f"no conversion in {TABLE} follows one beyond full scale")
    # inside the guard band code_error's tolerance applies, beyond it the end code alone is right
    outside = [one for one in counted
               if one.delta < -GUARD_BAND * one.lsb or one.delta > (LAST_CODE + 1 + GUARD_BAND) * one.lsb]
    if not outside:
        raise MeasureError(f"no conversion in {TABLE} lies more than {GUARD_BAND} LSB beyond full scale")
    return {
        "overrange_samples": sum(beyond),
        "after_overrange_error_lsb": max(one.error for one in following),
        "overrange_code_error_lsb": max(one.error for one in outside),
    }


def measure(mode, folder, start_ns=0.0, overrange_ns=None):
    """Figures of one mode. A staircase with samples beyond full scale appended gives the staircase's
    figures from the conversions before overrange_ns and the overrange figures from those after it."""
    table = read_table(Path(folder) / TABLE)
    require(table, MODES[mode])
    if overrange_ns is None:
        figures = {"staircase": staircase, "staircase_25": staircase, "wake": wake, "standby": standby}[mode]
        return figures(table, start_ns * 1e-9)
    if mode not in ("staircase", "staircase_25"):
        raise MeasureError(f"samples beyond full scale are appended to a staircase only, not to {mode}")
    if overrange_ns <= start_ns:
        raise MeasureError("the samples beyond full scale must start after the staircase")
    return {**staircase(table, start_ns * 1e-9, overrange_ns * 1e-9), **overrange(table, overrange_ns * 1e-9)}


def run_post(prog, description, table_name, columns, figures, arguments=None):
    """Reads one run's table from SIGNOFF_DIR and prints the figures that figures(table, start) returns."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--from", dest="start", type=float, default=0.0, metavar="NS",
                        help="count samples taken at or after this time")
    options = parser.parse_args(arguments)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        table = read_table(Path(folder) / table_name)
        require(table, columns)
        found = figures(table, options.start * 1e-9)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        for number in value if isinstance(value, list) else [value]:
            print(f"{name} = {number:.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m measure.channel", description="Figures of a whole-channel run.")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--from", dest="start", type=float, default=0.0, metavar="NS",
                        help="count conversions sampled at or after this time")
    parser.add_argument("--overrange-from", dest="overrange", type=float, default=None, metavar="NS",
                        help="samples beyond full scale and their followers, appended to the staircase, start here")
    options = parser.parse_args(arguments)
    try:
        if not math.isfinite(options.start):
            raise MeasureError("--from is not a finite time")
        if options.overrange is not None and not math.isfinite(options.overrange):
            raise MeasureError("--overrange-from is not a finite time")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = measure(options.mode, folder, options.start, options.overrange)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
