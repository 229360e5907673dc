"""Draws the datasheet's plots from a finished sign-off run.

PYTHONPATH=. python doc/plots.py build/signoff/emmpipe/spec writes staircase_tt.png, dnl_draws.png, inl_draws.png
and sh_settling_tt.png into doc/, and prints the worst DNL and INL of each mismatch draw beside the figures that its
linearity run printed. It exits non-zero if an input is missing or a draw disagrees with its run. The PNG files in
doc/ were made this way.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import sh
from measure.channel import MeasureError, clock_edges, conversions, read_table, require
from model import emmpipe

HERE = Path(__file__).parent
CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMIT_LSB = 0.5
# The run prints its block figures to six digits, which can move a transition of the model's ramp by one point
# and a DNL, made of two transitions, by two.
AGREE_LSB = 2.5 / emmpipe.RAMP_POINTS_PER_LSB
# where the sign-off's posts start counting, and where the samples beyond full scale follow the staircase
STAIRCASE_FROM = 635e-9
OVERRANGE_FROM = 4135e-9
SH_FROM = 635e-9
PERIODS_SHOWN = 3
NETLIST = "extracted S/H core, merged fingers"


class PlotError(Exception):
    pass


def small_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(5, 3.2), dpi=100, **options)


def staircase(runs, target):
    table = read_table(Path(runs) / "staircase" / "tt" / "channel.txt")
    counted, _ = conversions(table, STAIRCASE_FROM, OVERRANGE_FROM)
    delta = [one.delta * 1e3 for one in counted]
    figure, axes = small_figure()
    axes.step(delta, [one.ideal for one in counted], where="post", color="0.6", label="ideal")
    axes.plot(delta, [one.code for one in counted], "o", markersize=3, color="tab:blue", label="channel")
    axes.set_xlabel("vinp - vinn at the sample (mV)")
    axes.set_ylabel("output code")
    axes.set_title(f"0.5 mV staircase at 20 MS/s, tt\n{NETLIST}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def draw_number(folder):
    return int(folder.name.rpartition("_")[2])


def draws(runs, corner):
    """Run folders of the corner's mismatch draws, in draw order."""
    pattern = re.compile(rf"{corner}_sample_\d+")
    folders = [one for one in (Path(runs) / "linearity").glob(f"{corner}_sample_*") if pattern.fullmatch(one.name)]
    if not folders:
        raise PlotError(f"{Path(runs) / 'linearity'} holds no mismatch draw at {corner}")
    return sorted(folders, key=draw_number)


def nonlinearity(log):
    """DNL and INL by code of one draw from its run's log, the worst of each, and the worst the run printed."""
    figures = emmpipe.parse_log(log)
    printed = {}
    for name in ("dnl_lsb", "inl_lsb"):
        if name not in figures:
            raise emmpipe.ModelError(f"{name} is not printed")
        printed[name] = figures[name]
    _, levels = emmpipe.linearity(figures)
    dnl, inl = emmpipe.nonlinearity(levels)
    return dnl, inl, emmpipe.summary(levels), printed


def disagreement(found, printed):
    """Names of the figures that differ from the printed ones by more than the printing can explain."""
    return [name for name in printed if abs(found[name] - printed[name]) > AGREE_LSB]


def linearity(runs, targets):
    """DNL and INL of every draw, checked against its run, then drawn one colour a corner."""
    curves = {corner: [] for corner in CORNERS}
    wrong = []
    print(f"{'draw':<18} {'dnl_lsb':>8} {'printed':>8} {'inl_lsb':>8} {'printed':>8}")
    for corner in CORNERS:
        for folder in draws(runs, corner):
            log = folder / "command.log"
            if not log.is_file():
                raise PlotError(f"{log} does not exist")
            try:
                dnl, inl, found, printed = nonlinearity(log.read_text())
            except emmpipe.ModelError as error:
                raise PlotError(f"{log}: {error}") from None
            print(f"{folder.name:<18} {found['dnl_lsb']:8.4f} {printed['dnl_lsb']:8.4f} "
                  f"{found['inl_lsb']:8.4f} {printed['inl_lsb']:8.4f}")
            if names := disagreement(found, printed):
                wrong.append(f"{folder.name} ({', '.join(names)})")
            curves[corner].append((dnl, inl))
    if wrong:
        raise PlotError(f"the model disagrees with the printed figures of {', '.join(wrong)}")
    count = {len(drawn) for drawn in curves.values()}
    each = f"{count.pop()} mismatch draws a corner" if len(count) == 1 else "mismatch draws"
    for index, (name, target) in enumerate(zip(("DNL", "INL"), targets)):
        figure, axes = small_figure()
        for layer, (corner, colour) in enumerate(CORNERS.items()):
            for number, pair in enumerate(curves[corner]):
                codes = np.arange(1, len(pair[index]) + 1)
                # Smooth lines would blend 30 curves into too many colours for a small PNG. The wide ff_hot
                # curves go underneath.
                axes.plot(codes, pair[index], color=colour, linewidth=0.6, antialiased=False, zorder=3 - layer,
                          label=corner if number == 0 else None)
        for level in (-LIMIT_LSB, LIMIT_LSB):
            axes.axhline(level, color="black", linestyle="--", linewidth=0.8, zorder=4,
                         label="limit" if level > 0 else None)
        # symmetric limits leave room for the legend below the curves
        reach = 1.15 * max(LIMIT_LSB, *(np.max(np.abs(pair[index])) for drawn in curves.values() for pair in drawn))
        axes.set_xlim(0, emmpipe.LAST_CODE + 1)
        axes.set_ylim(-reach, reach)
        axes.set_xlabel("code" if name == "DNL" else "transition to code")
        axes.set_ylabel(f"{name} (LSB)")
        axes.set_title(f"Model {name} of {each}, block figures\nfrom the {NETLIST}", fontsize=10)
        axes.grid(alpha=0.3)
        axes.legend(loc="lower center", fontsize=8, ncol=4)
        figure.tight_layout()
        figure.savefig(target)
        plt.close(figure)


def settling(runs, target):
    """sh - vrefl over the last periods the bench reads, with the clock and the bench's reading instants."""
    table = read_table(Path(runs) / "sh_gain" / "tt" / sh.TABLE)
    require(table, sh.COLUMNS)
    found, spans = sh.samples(table, SH_FROM)
    if len(spans) < PERIODS_SHOWN:
        raise PlotError(f"sh_gain at tt has {len(spans)} periods read, {PERIODS_SHOWN} are drawn")
    rises, _, _ = clock_edges(table)
    # the bench reads each held output just before the clock rises to sample again
    reads = np.array([rises[rises > rise][0] - sh.HOLD_BEFORE for rise, _ in spans[-PERIODS_SHOWN:]])
    held = np.array([one[1] for one in found[-PERIODS_SHOWN:]])
    start, stop = spans[-PERIODS_SHOWN][0] - 5e-9, reads[-1] + 6e-9
    shown = (table["time"] >= start) & (table["time"] <= stop)
    time = 1e9 * table["time"][shown]
    figure, (output, clock) = small_figure(2, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    output.plot(time, 1e3 * (table["v(sh)"] - table["v(vrefl)"])[shown], color="tab:blue", linewidth=1)
    output.plot(1e9 * reads, 1e3 * held, "o", color="tab:red", markersize=4, label="read by the bench")
    for instant in reads:
        for axes in (output, clock):
            axes.axvline(1e9 * instant, color="tab:red", linestyle=":", linewidth=0.8)
    output.set_ylabel("sh - vrefl (mV)")
    output.set_title(f"S/H settling at tt, 1 mV and 31 mV samples\n{NETLIST}", fontsize=10)
    output.grid(alpha=0.3)
    output.legend(loc="upper right", fontsize=8)
    clock.plot(time, table["v(clk)"][shown], color="0.3", linewidth=1)
    clock.set_ylabel("clk (V)")
    clock.set_xlabel("time (ns)")
    clock.set_xlim(1e9 * start, 1e9 * stop)
    clock.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(arguments):
    runs = Path(arguments[0] if arguments else "build/signoff/emmpipe/spec")
    try:
        if not runs.is_dir():
            raise PlotError(f"{runs} is not a folder")
        staircase(runs, HERE / "staircase_tt.png")
        linearity(runs, (HERE / "dnl_draws.png", HERE / "inl_draws.png"))
        settling(runs, HERE / "sh_settling_tt.png")
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
