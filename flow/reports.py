import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack\s+\((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(min|max)\s*$")
ENDPOINT = re.compile(r"^\s*Endpoint:\s*(\S+)")
VIOLATION = re.compile(r"^\s*violation type:\s*\S.*$")
SOURCES = re.compile(r"^\s+srcs:")
BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$")


class ReportError(Exception):
    pass


# STA REPORT

def worst_slack(text, endpoints=1):
    """Worst slack in ns of a report_checks -path_delay min_max report.

    Every path must end in a slack line whose sign agrees with MET or VIOLATED, and both setup (max)
    and hold (min) paths must reach at least the given number of endpoints.
    """
    reached = {"min": set(), "max": set()}
    slacks = []
    open_path = None
    endpoint = None
    for number, line in enumerate(text.splitlines(), 1):
        found = ENDPOINT.match(line)
        if found:
            endpoint = found.group(1)
            continue
        kind = PATH_TYPE.match(line)
        if kind:
            if open_path is not None:
                raise ReportError(f"line {number}: a path without a slack line")
            open_path = kind.group(1)
            continue
        if "slack" in line:
            slack = SLACK.match(line)
            if not slack or open_path is None:
                raise ReportError(f"line {number}: unreadable slack line: {line.strip()}")
            value = float(slack.group(1))
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise ReportError(f"line {number}: slack {value} marked {slack.group(2)}")
            if endpoint is None:
                raise ReportError(f"line {number}: a path without an endpoint")
            slacks.append(value)
            reached[open_path].add(endpoint)
            open_path = None
            endpoint = None
    if open_path is not None:
        raise ReportError("the last path has no slack line")
    for kind, names in reached.items():
        if len(names) < endpoints:
            raise ReportError(f"{kind} paths reach {len(names)} endpoints, not {endpoints}")
    return min(slacks)


# ROUTING DRC REPORT

def route_violations(text):
    """Number of violations in the detailed router's DRC report, three lines to a violation."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"{len(lines)} lines do not make whole violations")
    for start in range(0, len(lines), 3):
        record = lines[start:start + 3]
        if not (VIOLATION.match(record[0]) and SOURCES.match(record[1]) and BOX.match(record[2])):
            raise ReportError(f"unreadable violation: {' | '.join(line.strip() for line in record)}")
    return len(lines) // 3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the bias_ctrl flow")
    parser.add_argument("--slow", type=Path, required=True)
    parser.add_argument("--fast", type=Path, required=True)
    parser.add_argument("--drc", type=Path, required=True)
    parser.add_argument("--endpoints", type=int, default=1, help="outputs that every path type must reach")
    arguments = parser.parse_args(argv)
    try:
        figures = {
            "slack_slow_ns": worst_slack(arguments.slow.read_text(), arguments.endpoints),
            "slack_fast_ns": worst_slack(arguments.fast.read_text(), arguments.endpoints),
            "route_violations": route_violations(arguments.drc.read_text()),
        }
    except (ReportError, OSError) as error:
        print(f"reports: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
