"""Figures read from the reports of the OpenROAD flow and of its final checks."""

import json
import math
import re

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")

# Further from zero than any slack of a 50 ns clock, so the timer's infinity of an untimed design
# is refused.
SLACK_BOUND_NS = 1000.0


class FlowError(RuntimeError):
    """A flow step, report or figure that cannot give its answer."""


def figures(text, names):
    """Reads 'name = number' lines, refusing any other line, a repeat or a missing name."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"line {number} is not 'name = number': {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise FlowError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError("missing " + ", ".join(missing))
    return {name: found[name] for name in names}


def count(value, name):
    """A count of violations, which must be a whole number not below zero."""
    if value < 0 or value != int(value):
        raise FlowError(f"{name} = {value} is not a count")
    return int(value)


def slack(value, name):
    if abs(value) >= SLACK_BOUND_NS:
        raise FlowError(f"{name} = {value} ns: no timed path")
    return value


def corner_checks(text):
    """Slack and violation counts from one corner's report of checks.tcl."""
    names = ["setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance", "max_fanout",
             "antennas", "setup_warnings"]
    values = figures(text, names)
    result = {name: slack(values[name], name) for name in names[:2]}
    result.update({name: count(values[name], name) for name in names[2:]})
    return result


def route_drc(report, metrics):
    """Detailed-route DRC count, from its report and the route's metrics, which must agree."""
    listed = len(re.findall(r"(?m)^violation type:", report))
    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(recorded, int) or recorded < 0:
        raise FlowError(f"detailedroute__route__drc_errors = {recorded!r} is not a count")
    if listed != recorded:
        raise FlowError(f"the DRC report lists {listed} violations and the route metrics {recorded}")
    return listed


def metric(metrics, key):
    """One number from a stage's metrics."""
    try:
        value = json.loads(metrics)[key]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"the metrics hold no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} = {value!r} is not a number")
    return value
