"""Sequencer flow figures from the router's and OpenSTA's reports."""
import argparse
import re
import sys

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(
    r"^\s+(srcs:.*|bbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+)$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C", "fast": "sg13g2_stdcell_fast_1p32V_m40C"}


class ReportError(Exception):
    pass


def route_count(text):
    """The router's last count of violations in its log."""
    counts = []
    for line in text.splitlines():
        if "DRT-0199" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise ReportError(f"unreadable violation count: {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the route log has no violation count")
    return counts[-1]


def drc_entries(text):
    """Violations listed in the router's DRC report; every line must be read."""
    entries = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif DRC_DETAIL.match(line) and entries:
            continue
        else:
            raise ReportError(f"unreadable line {number} of the DRC report: {line!r}")
    return entries


def violations(route_log, drc_report):
    """Routing violations from the DRC report, checked against the log's count."""
    listed = drc_entries(drc_report)
    counted = route_count(route_log)
    if listed != counted:
        raise ReportError(f"the DRC report lists {listed} violations but the route log counts {counted}")
    return listed


def worst_slack(text, corner):
    """Worst of the setup and hold slack in one library's timing log, in ns."""
    library = None
    unit = None
    slacks = {}
    for line in text.splitlines():
        if line.startswith("library: "):
            library = line[len("library: "):].strip()
        elif line.strip().startswith("time ") and unit is None:
            unit = line.split()[1]
        elif line.startswith("worst slack"):
            match = WORST_SLACK.match(line)
            if not match:
                raise ReportError(f"unreadable slack line: {line!r}")
            if match.group(1) in slacks:
                raise ReportError(f"two {match.group(1)} slack lines")
            slacks[match.group(1)] = float(match.group(2))
    if library is None:
        raise ReportError(f"the {corner} timing log names no library")
    if LIBRARIES[corner] not in library:
        raise ReportError(f"the {corner} timing log read {library}")
    if unit != "1ns":
        raise ReportError(f"the {corner} timing log's time unit is {unit}, not 1ns")
    for side, check in (("max", "setup"), ("min", "hold")):
        if side not in slacks:
            raise ReportError(f"the {corner} timing log has no worst {check} slack")
    return min(slacks["max"], slacks["min"])


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        figures = [
            ("violations", str(violations(read(args.route_log), read(args.drc)))),
            ("slack_slow_ns", f"{worst_slack(read(args.slow), 'slow'):.4f}"),
            ("slack_fast_ns", f"{worst_slack(read(args.fast), 'fast'):.4f}"),
        ]
    except ReportError as error:
        print(f"seq_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
