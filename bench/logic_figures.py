import json
import math
import re

ROUTE_METRIC = "detailedroute__route__drc_errors"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
UNCONSTRAINED_NS = 1e9


class ReportError(ValueError):
    pass


def read_count(text, name):
    """The count printed exactly once as 'name = N' in a simulation log."""
    pattern = re.compile(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", re.MULTILINE)
    values = [value.strip() for value in pattern.findall(text)]
    if not values:
        raise ReportError(f"no '{name} =' line in the log")
    if len(values) > 1:
        raise ReportError(f"'{name} =' is printed {len(values)} times")
    if not re.fullmatch(r"[0-9]+", values[0]):
        raise ReportError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def make_variable(text, name):
    """The value of NAME from the output of ORFS's 'make print-NAME'."""
    values = re.findall(rf"^{re.escape(name)}: *(.*)$", text, re.MULTILINE)
    if len(values) != 1 or not values[0].strip():
        raise ReportError(f"make printed no single value of {name}")
    return values[0].split()


def route_violations(text):
    """Violations left after the last detailed routing, from the route step's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{ROUTE_METRIC} = {value!r} is not a count")
    return value


def corner_slacks(text):
    """Setup and hold worst slack (ns) of one corner, from report_worst_slack -max and -min."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ReportError(f"worst slack {kind} is reported twice")
        try:
            slack = float(value)
        except ValueError as error:
            raise ReportError(f"worst slack {kind} {value!r} is not a number") from error
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"worst slack {kind} {value} means no constrained path")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst slack {kind} in the report")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and worst hold slack over the corners' reports, each taken on its own."""
    pairs = [corner_slacks(text) for text in reports]
    if not pairs:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)
