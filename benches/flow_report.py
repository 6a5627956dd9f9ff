import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "becat_ctrl", "base")

SLACK_LINE = re.compile(r"(\w+) (\w+) (-?\d+\.\d+)")
NUMBER = r"-?\d+(?:\.\d+)?"
POINT = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:( \S+)*"),
    re.compile(r"comment: \S.*"),
    re.compile(rf"bbox = {POINT} - {POINT} on Layer \S+"),
)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# the timer gives a slack of about 1e30 s where a check has no path
LONGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_slack(text):
    """Worst slack in ns for each corner and check, one 'corner check value' a line."""
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"slack report line {number} is not 'corner check value': {line.strip()!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"slack report line {number} names {corner} {check}")
        if (corner, check) in table:
            raise FlowError(f"slack report gives {corner} {check} twice")
        if not math.isfinite(value) or abs(value) > LONGEST_SLACK_NS:
            raise FlowError(f"slack report gives {corner} {check} as {value:g} ns, so it has no path")
        table[(corner, check)] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in table:
                raise FlowError(f"slack report has no {corner} {check} slack")
    return table


def worst_slack(table, check):
    return min(table[(corner, check)] for corner in CORNERS)


def count_drc(text, log):
    """Violations in the detailed router's report, which must agree with its log."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise FlowError(f"drc report line {number} is not a violation entry: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    totals = DRC_TOTAL.findall(log)
    if not totals:
        raise FlowError("the detailed routing log gives no number of violations")
    if int(totals[-1]) != count:
        raise FlowError(f"the drc report lists {count} violations and the routing log {totals[-1]}")
    return count


def count_antenna(log):
    """Antenna violations from the last check_antennas in the routing log."""
    nets = ANTENNA_NETS.findall(log)
    pins = ANTENNA_PINS.findall(log)
    if not nets or not pins:
        raise FlowError("the detailed routing log gives no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError(f"the antenna check gives {nets[-1]} nets and {pins[-1]} pins")
    return int(nets[-1])


def measure(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    final = os.path.join(work, "results", STAGE, "6_final.odb")
    if not os.path.isfile(final):
        raise FlowError(f"no routed design {final}")
    table = parse_slack(read_text(os.path.join(reports, "6_corner_slack.rpt")))
    route_log = read_text(os.path.join(logs, "5_2_route.log"))
    drc = count_drc(read_text(os.path.join(reports, "5_route_drc.rpt")), route_log)
    antenna = count_antenna(route_log)
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = table[(corner, check)]
    figures["setup_slack_ns"] = worst_slack(table, "setup")
    figures["hold_slack_ns"] = worst_slack(table, "hold")
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["violations"] = drc + antenna
    return figures


def main():
    parser = argparse.ArgumentParser(description="figures of a stock flow run")
    parser.add_argument("work", help="the flow's run folder")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
