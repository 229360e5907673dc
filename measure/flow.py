"""Worst slack at the slow and fast corners and detailed-route violations of the correction logic, from the stock flow."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from .channel import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
RESULT = Path("ihp-sg13g2") / "emmpipe_correct" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1800
SLACK_LINE = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")


def run_flow(work):
    """Run the flow from synthesis to the final report in work, on one core."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    # make would take a former run's results as up to date
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    # yosys-abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    # in a session of its own, so that a time-out stops openroad and yosys as well as make
    with log.open("w") as file:
        try:
            process = subprocess.Popen(
                command, cwd=work, env=environment, stdout=file, stderr=subprocess.STDOUT, start_new_session=True
            )
        except OSError as error:
            raise MeasureError(f"the flow did not start: {error}") from None
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"the flow took more than {TIMEOUT_S} s, see {log}") from None
    if status != 0:
        raise MeasureError(f"the flow stopped with status {status}, see {log}")


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the report that flow/corner_slack.tcl writes."""
    found = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[1] not in CORNERS or words[2] not in CHECKS:
                raise MeasureError(f"line {number} names no known corner and check: {line.strip()}")
            section = (words[1], words[2])
            if section in found:
                raise MeasureError(f"line {number} repeats {words[1]} {words[2]}")
            found[section] = []
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if section is None or not match:
            raise MeasureError(f"line {number} is not a group's slack: {line.strip()}")
        found[section].append(float(match.group(2)))
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = found.get((corner, check))
            if not slacks:
                raise MeasureError(f"no {check} slack at the {corner} corner")
            result[corner, check] = min(slacks)
    return result


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def route_violations(text):
    """Detailed-route violations left after the last iteration, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise MeasureError("the route metrics hold no detailedroute__route__drc_errors")
    value = metrics["detailedroute__route__drc_errors"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"detailedroute__route__drc_errors is {value!r}, not a count")
    return value


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return path.read_text(errors="replace")


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    except KeyError as error:
        print(f"flow: {error} is not set", file=sys.stderr)
        return 1
    try:
        run_flow(work)
        slacks = corner_slacks(read(work / "reports" / RESULT / "6_corner_slack.rpt"))
        violations = route_violations(read(work / "logs" / RESULT / "5_2_route.json"))
    except (MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
