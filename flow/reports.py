"""Flow report readers"""

import json
import math
import re

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", re.MULTILINE)
SECTION = re.compile(r"^corner (\S+) (setup|hold)$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
POWER_LOCK = re.compile(r"^lock (\S+)$")
CHECKS = ("setup", "hold")


class ReportError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, checked against its DRC report."""
    for line in route_log.splitlines():
        if "DRT-0199" in line and not VIOLATIONS.match(line):
            raise ReportError(f"unreadable violation count: '{line.strip()}'")
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise ReportError("the detailed route log has no violation count")
    last = int(counts[-1])
    listed = len(DRC_ENTRY.findall(drc_report))
    if listed != last:
        raise ReportError(f"the router's last count is {last} but its DRC report lists {listed}")
    return last


def antenna_violations(route_log):
    """Nets and pins that break the antenna rule in the check after detailed routing."""
    for line in route_log.splitlines():
        if ("ANT-0001" in line or "ANT-0002" in line) \
                and not (ANTENNA_NETS.match(line) or ANTENNA_PINS.match(line)):
            raise ReportError(f"unreadable antenna count: '{line.strip()}'")
    nets = ANTENNA_NETS.findall(route_log)
    pins = ANTENNA_PINS.findall(route_log)
    if not nets or not pins:
        raise ReportError("the detailed route log has no antenna check")
    return int(nets[-1]), int(pins[-1])


def corner_slacks(text):
    """Worst slack of every corner and check, from the sections that flow/final.tcl writes.

    Each section is a 'corner NAME setup|hold' line and OpenSTA's slack_only table, one row for
    each path group. The figure is the least slack over the groups.
    """
    slacks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        header = SECTION.match(line)
        if not header:
            raise ReportError(f"line {index}: '{line}' is not a section header")
        key = (header.group(1), header.group(2))
        if key in slacks:
            raise ReportError(f"line {index}: corner {key[0]} {key[1]} is reported twice")
        if index + 1 >= len(lines) or not lines[index].split()[:2] == ["Group", "Slack"] \
                or not set(lines[index + 1].strip()) == {"-"}:
            raise ReportError(f"line {index + 1}: corner {key[0]} {key[1]} has no slack table")
        index += 2
        values = []
        while index < len(lines) and lines[index].strip() and not SECTION.match(lines[index].strip()):
            fields = lines[index].split()
            if len(fields) < 2:
                raise ReportError(f"line {index + 1}: '{lines[index].strip()}' has no group and slack")
            values.append(number(fields[-1], f"line {index + 1}"))
            index += 1
        if not values:
            raise ReportError(f"corner {key[0]} {key[1]} has no path group")
        slacks[key] = min(values)
    return slacks


def corner_slack(slacks, corner, check):
    if (corner, check) not in slacks:
        raise ReportError(f"no {check} slack at corner {corner}")
    return slacks[(corner, check)]


def design_figures(metrics_text):
    """Cells, areas and utilisation from the final stage's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the final metrics are not JSON: {error}") from None
    names = {
        "instances": "finish__design__instance__count__stdcell",
        "instance_area": "finish__design__instance__area__stdcell",
        "taps": "finish__design__instance__count__class:tap_cell",
        "tap_area": "finish__design__instance__area__class:tap_cell",
        "die_area": "finish__design__die__area",
        "core_area": "finish__design__core__area",
        "utilization": "finish__design__instance__utilization",
    }
    values = {}
    for name, key in names.items():
        if key not in metrics:
            raise ReportError(f"the final metrics have no {key}")
        values[name] = number(str(metrics[key]), key)
    cells = values["instances"] - values["taps"]
    if cells <= 0 or values["die_area"] <= 0:
        raise ReportError("the final metrics give no cells or no area")
    return {
        "cells": int(round(cells)),
        "cell_area_um2": values["instance_area"] - values["tap_area"],
        "area_um2": values["die_area"],
        "utilization_pct": 100.0 * values["utilization"],
    }


def power(text):
    """Total power with every clock running and the estimate in lock, in W, from flow/power.tcl."""
    lines = [line.strip() for line in text.splitlines()]
    if "power calibrating" not in lines:
        raise ReportError("the power report has no calibrating section")
    start = lines.index("power calibrating")
    running = None
    for line in lines[start + 1:]:
        if line == "power lock":
            break
        match = POWER_TOTAL.match(line)
        if match:
            running = number(match.group(4), "power total")
    if running is None:
        raise ReportError("the power report has no total with every clock running")
    locked = [POWER_LOCK.match(line) for line in lines]
    locked = [match for match in locked if match]
    if len(locked) != 1:
        raise ReportError("the power report has no single estimate in lock")
    lock = number(locked[0].group(1), "power in lock")
    if not 0 < lock <= running:
        raise ReportError(f"the power in lock ({lock:g} W) does not lie between 0 and the total ({running:g} W)")
    return running, lock
