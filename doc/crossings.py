"""Writes doc/crossings.md from the outputs of `make crossings`."""

import re
import sys
from pathlib import Path

CORNERS = {
    "ss_hot_high": "ss, 1.26 V, 85 C, passives wcs",
    "ss_cold_high": "ss, 1.26 V, -20 C, passives wcs",
    "ff_hot_low": "ff, 1.14 V, 85 C, passives bcs",
    "ff_cold_low": "ff, 1.14 V, -20 C, passives bcs",
    "ss_cold_fast_passives": "ss, 1.14 V, -20 C, passives bcs",
    "ff_hot_slow_passives": "ff, 1.26 V, 85 C, passives wcs",
}
# figures shown for each bench, besides the rows it feeds
SHOWN = {
    "sh_loop": ["gain_at_0v47_db", "ugf_mhz", "p2_crossover_mhz", "p1_crossover_mhz"],
    "stage_loop": ["gain_at_0v47_db", "ugf_mhz", "amplify_crossover_mhz", "reset_crossover_mhz"],
    "bias_start": ["unit_current_ua", "standby_na"],
    "ladder_check": ["tap3_err_mv", "tap5_err_mv", "iladder_ua"],
    "comparator_check": ["offset_mv", "delay_10uv_rise_ns", "delay_10uv_fall_ns", "kick_diff_mv"],
    "clkgen_check": ["nonoverlap_12_ns", "nonoverlap_21_ns", "early_to_latch_1_ps", "early_to_latch_2_ps"],
    "sh_gain": ["offset_mv", "out_p1_min_v", "out_p1_max_v"],
    "stage_residue": ["stage1_gain", "stage1_offset_mv", "stage2_offset_mv", "late_decision_ns", "late_error_mv"],
}


def read(path):
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    status = re.search(r"(?m)^exit status (\d+)$", text)
    if not lines or status is None:
        return {"failed": "the run left no complete output"}
    first = lines[0]
    _, _, rest = first.partition(": ")
    figures = dict(re.findall(r"([A-Za-z0-9_]+)=([^,]+)(?:, |$)", rest))
    rows = [line for line in lines if line.startswith("row ")]
    if not figures or status[1] != "0":
        return {"failed": first.strip() or f"exit status {status[1]}", "rows": rows}
    return {"figures": figures, "rows": rows}


def row_text(line):
    match = re.match(r"row (\w+), (.*?): (.*?\)) at ", line)
    return f"{match[1]} {match[2]}, {match[3]}" if match else line


def main(folder):
    folder = Path(folder)
    outputs = sorted(folder.glob("*.out"))
    if not outputs:
        print(f"no outputs in {folder}", file=sys.stderr)
        return 1
    runs = {}
    for path in outputs:
        bench, corner = path.stem.split(".")
        runs.setdefault(bench, {})[corner] = read(path)
    print("# Crossings of the ranges")
    print()
    print("The shortest bench of each block was run once at each crossing of the specification's ranges, "
          "by `make crossings` with the corners of mk/crossings.toml. sh_gain holds the extracted sample-and-hold core and "
          "sh_loop the extractions of its two cells, and every other block is its schematic. The sign-off's row text "
          "says schematic wherever any block of a bench is one. "
          "This file is written by doc/crossings.py from those runs, failures included.")
    failed = sum("failed" in run for corners in runs.values() for run in corners.values())
    missed = sum(" missed " in line or "not measured" in line
                 for corners in runs.values() for run in corners.values() for line in run.get("rows", []))
    total = sum(len(corners) for corners in runs.values())
    print()
    print(f"Of {total} runs, {failed} failed, and {missed} row figures missed their limits.")
    print()
    print("| Corner | Conditions |")
    print("|---|---|")
    for name, text in CORNERS.items():
        print(f"| {name} | {text} |")
    for bench in SHOWN:
        if bench not in runs:
            continue
        print()
        print(f"## {bench}")
        print()
        shown = SHOWN[bench]
        print("| Corner | " + " | ".join(shown) + " | Rows |")
        print("|---|" + "---|" * (len(shown) + 1))
        for corner in CORNERS:
            run = runs[bench].get(corner)
            if run is None:
                print(f"| {corner} | " + " | ".join("not run" for _ in shown) + " | |")
                continue
            if "failed" in run:
                reason = run["failed"].replace("|", "/")
                print(f"| {corner} | failed: {reason} |" + " |" * len(shown))
                continue
            values = [run["figures"].get(name, "not printed").strip() for name in shown]
            rows = "; ".join(row_text(line) for line in run["rows"]) or "none judged"
            print(f"| {corner} | " + " | ".join(values) + f" | {rows} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
