"""Run time of each bench group in a sign-off run, from the times its run folders were written."""

import sys
from pathlib import Path

GROUPS = {
    "whole channel": ["staircase", "staircase_25", "standby", "wake"],
    "sample-and-hold": ["sh_gain", "sh_offset", "sh_noise"],
    "model": ["linearity", "agreement"],
    "stability, start-up and block checks": ["stage_residue", "sh_loop", "stage_loop", "bias_start", "ladder_check",
                                             "comparator_check", "switches", "clkgen_check"],
    "correction logic": ["logic", "flow"],
}
DECKS = ("*.sp", "*.cir")


class ReportError(Exception):
    pass


def span(folder):
    """Seconds from the first file written in the folder to the last, subfolders included."""
    # lstat, since a run's link to a program carries the program's time
    times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_symlink() or path.is_file()]
    if not times:
        raise ReportError(f"{folder} holds no file")
    return max(times) - min(times)


def run_seconds(folder):
    """A run that starts several simulations side by side in subfolders is counted one simulation at a time."""
    inner = [place for place in sorted(folder.iterdir())
             if place.is_dir() and any(any(place.glob(pattern)) for pattern in DECKS)]
    return sum(span(place) for place in inner) if inner else span(folder)


def bench_seconds(spec):
    """Seconds and runs of each bench under a spec folder."""
    found = {}
    for bench in sorted(place for place in spec.iterdir() if place.is_dir()):
        runs = [place for place in sorted(bench.iterdir()) if place.is_dir()]
        if not runs:
            raise ReportError(f"{bench} holds no run")
        found[bench.name] = (sum(run_seconds(place) for place in runs), len(runs))
    return found


def table(report):
    report = Path(report)
    spec = report / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} does not exist")
    benches = bench_seconds(spec)
    known = {bench for names in GROUPS.values() for bench in names}
    if unknown := sorted(set(benches) - known):
        raise ReportError(f"benches in no group: {', '.join(unknown)}")
    rows = []
    for group, names in GROUPS.items():
        seconds = sum(benches[name][0] for name in names if name in benches)
        runs = sum(benches[name][1] for name in names if name in benches)
        rows.append((group, runs, seconds))
    faults = report / "faults"
    if faults.is_dir():
        seconds = runs = 0
        for fault in sorted(place for place in faults.iterdir() if place.is_dir()):
            if not (fault / "run").exists():
                # A fault with a command of its own leaves only its logs, so its wall time is counted once.
                seconds += span(fault)
                runs += 1
                continue
            for bench, (part, count) in bench_seconds(fault / "run" / "spec").items():
                seconds += part
                runs += count
        rows.append(("planted faults", runs, seconds))
    return rows


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python doc/runtime.py build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        rows = table(arguments[0])
    except (ReportError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print("| Bench group | Runs | Run time (min) |")
    print("|---|---|---|")
    for group, runs, seconds in rows:
        print(f"| {group} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
