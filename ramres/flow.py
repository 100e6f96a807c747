"""Figures of the control logic's ORFS run: routing and antenna violations, and slack."""
import re


class FlowError(Exception):
    pass


ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.?\s*$", re.M)
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)\s*$", re.M)
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$", re.M)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def drc_violations(report, route_log):
    """Violations in the detailed router's report, which must agree with the count in its log."""
    kinds, boxes = 0, 0
    for number, line in enumerate(report.splitlines(), 1):
        entry = line.strip()
        if entry.startswith("violation type:"):
            kinds += 1
        elif entry.startswith("bbox = ") and " on Layer " in entry:
            boxes += 1
        elif entry and not entry.startswith("srcs:"):
            raise FlowError(f"DRC report line {number} not understood: {entry}")
    if kinds != boxes:
        raise FlowError(f"the DRC report has {kinds} violation types against {boxes} boxes")
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log has no final count of violations (DRT-0199)")
    if int(counts[-1]) != kinds:
        raise FlowError(f"the DRC report lists {kinds} violations and the route log {counts[-1]}")
    return kinds


def antenna_violations(route_log, report):
    """Nets that break the antenna rule in the last check of the route log."""
    nets = ANTENNA_NETS.findall(route_log)
    pins = ANTENNA_PINS.findall(route_log)
    if not nets or not pins:
        raise FlowError("the route log has no antenna check (ANT-0001, ANT-0002)")
    count = int(nets[-1])
    if count == 0 and (int(pins[-1]) or report.strip()):
        raise FlowError("the antenna check finds no net but lists pins or a report")
    return count


def timing(log):
    """Worst setup and hold slack of one corner's run of timing.tcl, in ns."""
    annotation = dict((kind, int(count)) for count, kind in ANNOTATION.findall(log))
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise FlowError("the timing log has no parasitic annotation report")
    if any(annotation.values()):
        raise FlowError(f"drivers without parasitics: {annotation}")

    match = re.search(r"^check_setup: begin\n(.*?)^check_setup: end$", log, re.M | re.S)
    if not match:
        raise FlowError("the timing log has no check_setup section")
    if match.group(1).strip():
        raise FlowError(f"check_setup: {match.group(1).strip().splitlines()[0]}")

    figures = {}
    for name, value in FIGURE.findall(log):
        if name in figures:
            raise FlowError(f"the timing log prints {name} twice")
        figures[name] = float(value)
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise FlowError(f"the timing log has no {name}")
    return figures
