import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


BENCH_FIGURES = ("failures", "reset_unknowns", "untracked_events")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type\s*:", re.M)
UNCONSTRAINED = 1e6


def figures(text, names):
    """Each named figure printed once as 'name = number'; a missing, repeated or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReportError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"{name}: '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise ReportError(f"{name}: '{value}' is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"missing {', '.join(missing)}")
    return found


def parse_bench_log(text):
    """Failure and reset counts of the controller testbench; the run must have reached its end."""
    if "bench done" not in text:
        raise ReportError("the bench did not finish")
    found = figures(text, BENCH_FIGURES)
    for name, value in found.items():
        if value < 0 or value != int(value):
            raise ReportError(f"{name} = {value} is not a count")
    return {name: int(value) for name, value in found.items()}


def parse_timing(text):
    """Worst setup and hold slack (ns) of one corner's timing log."""
    found = figures(text, ("setup_slack_ns", "hold_slack_ns"))
    for name, value in found.items():
        if abs(value) > UNCONSTRAINED:
            raise ReportError(f"{name} = {value}: nothing is constrained")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def count_route_violations(text):
    """Violations listed in a detailed-route DRC report."""
    count = len(VIOLATION.findall(text))
    if text.strip() and count == 0:
        raise ReportError("the DRC report has text but no violation entries")
    return count


def read_route_violations(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no detailed-route DRC report")
    return count_route_violations(path.read_text())


def worst(slacks):
    slacks = list(slacks)
    if not slacks:
        raise ReportError("no slack")
    return min(slacks)
