#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "sirdll_ctrl" / "base"
CORNERS = ("slow", "fast")
SLACK_LIMIT_NS = 1e6     # OpenSTA prints INF where no path is constrained

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$")


class ReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# SLACK AT EACH CORNER

def corner_slacks(text):
    """{corner: {"max": ns, "min": ns}} from the 'corner NAME' and 'worst slack max|min VALUE' lines
    that flow/corners.tcl writes. Other lines are the path summaries and are skipped."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["corner"]:
            if len(words) != 2:
                raise ReportError(f"line {number}: cannot read a corner from {line.strip()!r}")
            corner = words[1]
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} appears twice")
            slacks[corner] = {}
        elif words[:2] == ["worst", "slack"]:
            if corner is None:
                raise ReportError(f"line {number}: a slack before any corner")
            if len(words) != 4 or words[2] not in ("max", "min"):
                raise ReportError(f"line {number}: cannot read {line.strip()!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise ReportError(f"line {number}: cannot read the slack in {line.strip()!r}") from None
            if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
                raise ReportError(f"line {number}: corner {corner} has no constrained {words[2]} path ({words[3]})")
            if words[2] in slacks[corner]:
                raise ReportError(f"line {number}: a second {words[2]} slack for corner {corner}")
            slacks[corner][words[2]] = value
    return slacks


def worst_slack(slacks, side):
    """Worst of the slow and fast corners, setup from the max side and hold from the min side."""
    missing = [corner for corner in CORNERS if side not in slacks.get(corner, {})]
    if missing:
        raise ReportError(f"no {side} slack for the {' and '.join(missing)} corner")
    return min(slacks[corner][side] for corner in CORNERS)


# ROUTER AND ANTENNA COUNTS

def route_violations(text):
    """The detailed router's last violation count, which must be followed by the end of routing."""
    count = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if "DRT-0199" in line:
            match = ROUTER_COUNT.search(line)
            if not match:
                raise ReportError(f"cannot read the router's count in {line!r}")
            count = int(match.group(1))
            finished = False
        elif line == ROUTER_DONE:
            finished = True
    if count is None:
        raise ReportError("the route log has no violation count (DRT-0199)")
    if not finished:
        raise ReportError("the route log stops before the router's end (DRT-0198)")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule in the last check of the route step."""
    count = None
    for line in text.splitlines():
        line = line.strip()
        if "ANT-0002" in line:
            match = ANTENNA_NETS.search(line)
            if not match:
                raise ReportError(f"cannot read the antenna count in {line!r}")
            count = int(match.group(1))
    if count is None:
        raise ReportError("the route log has no antenna check (ANT-0002)")
    return count


# FIGURES OF ONE RUN

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def slack_reader(side):
    def read(text):
        slacks = corner_slacks(text)
        value = worst_slack(slacks, side)
        return value, "worst of " + ", ".join(f"{corner} {slacks[corner][side]:g} ns" for corner in CORNERS)
    return read


def count_reader(count):
    return lambda text: (count(text), "last count")


def figures(run):
    """Print each figure that a finished run's reports give, and return how many could not be read."""
    corners_report = Path(run) / "reports" / STAGE / "6_corners.rpt"
    route_log = Path(run) / "logs" / STAGE / "5_2_route.log"
    readings = (("setup_slack_ns", corners_report, slack_reader("max")),
                ("hold_slack_ns", corners_report, slack_reader("min")),
                ("route_violations", route_log, count_reader(route_violations)),
                ("antenna_violations", route_log, count_reader(antenna_violations)))
    failures = 0
    for name, source, reader in readings:
        try:
            value, detail = reader(read_report(source))
        except ReportError as error:
            print(f"{name}: {error} ({shown(source)})", file=sys.stderr)
            failures += 1
            continue
        print(f"# {name}: {detail} in {shown(source)}")
        print(f"{name} = {value:g}")
    return failures


def run_flow():
    start = time.monotonic()
    log = RUN / "flow.log"
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"the flow stopped with exit code {result.returncode}; see {shown(log)}", file=sys.stderr)
        return False
    print(f"# flow run: {time.monotonic() - start:.0f} s wall time, log in {shown(log)}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="the controller through the stock OpenROAD flow on sky130hd")
    parser.add_argument("run", nargs="?", type=Path,
                        help="read this finished run (the flow's WORK_HOME) instead of running the flow")
    args = parser.parse_args(argv)
    if args.run is None:
        if not run_flow():
            return 1
        args.run = RUN
    return 1 if figures(args.run) else 0


if __name__ == "__main__":
    sys.exit(main())
