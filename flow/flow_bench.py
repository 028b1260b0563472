#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

USAGE = "usage: flow_bench.py [--parse RUNDIR]"
ROOT = Path(__file__).resolve().parents[1]
ROUTE_LOG = "logs/ihp-sg13g2/gruvane_encoder/base/5_2_route.log"
CORNERS = ("slow", "fast")

# a worst slack this large means that no path was timed
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def read_figures(path, names, extra=()):
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.split()[0] in extra:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ReportError(f"{path}:{number}: unparsable line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return figures


def count(path, figures, name):
    value = figures[name]
    if not re.fullmatch(r"\d+", value):
        raise ReportError(f"{path}: {name} = {value} is not a count")
    return int(value)


def slack(path, figures, name):
    try:
        value = float(figures[name])
    except ValueError:
        raise ReportError(f"{path}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise ReportError(f"{path}: {name} = {figures[name]}, so no path was timed")
    return value


def route_violations(path):
    # the router's count after its last iteration
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", read_text(path))
    if not counts:
        raise ReportError(f"{path} has no violation count of the detailed router")
    return int(counts[-1])


def summarize(run):
    run = Path(run)
    reports = run / "encoder"

    path = reports / "layout.violations"
    layout = read_figures(path, ("drc", "antenna_nets", "unrouted_nets"), extra=("unrouted",))
    drc = max(count(path, layout, "drc"), route_violations(run / ROUTE_LOG))
    violations = drc + count(path, layout, "antenna_nets") + count(path, layout, "unrouted_nets")

    result = {"violations": violations}
    for corner in CORNERS:
        path = reports / f"{corner}.timing"
        timing = read_figures(path, ("corner", "endpoints", "setup_slack_ns", "hold_slack_ns"))
        if timing["corner"] != corner:
            raise ReportError(f"{path} is for the corner {timing['corner']}")
        if count(path, timing, "endpoints") == 0:
            raise ReportError(f"{path}: no endpoint was timed")
        result[f"slack_{corner}_ns"] = min(slack(path, timing, "setup_slack_ns"), slack(path, timing, "hold_slack_ns"))
    return result


def main(argv):
    if len(argv) == 2 and argv[0] == "--parse":
        run = Path(argv[1])
    elif not argv:
        if "SIGNOFF_DIR" not in os.environ:
            print("flow_bench: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        run = Path(os.environ["SIGNOFF_DIR"])
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(run)], check=False)
        if done.returncode != 0:
            print(f"flow_bench: flow/run.sh stopped with exit code {done.returncode}", file=sys.stderr)
            return 1
    else:
        print(USAGE, file=sys.stderr)
        return 2

    try:
        result = summarize(run)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
