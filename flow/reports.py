"""Readers of the stock flow's reports and logs and of the measurement sessions, and the worst over the tops."""
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The timer gives 1e30 for a check that no constrained path reaches.
UNREACHED_SECONDS = 1e20

FIGURES = ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "derate_pct")

# the worse of two tops' values
WORSE = {"route_violations": max, "setup_slack_slow_ns": min, "hold_slack_slow_ns": min,
         "setup_slack_fast_ns": min, "hold_slack_fast_ns": min, "derate_pct": min}

MEASURED = {"timing": ("unannotated_loaded_drivers", "setup_slack_seconds", "hold_slack_seconds"),
            "power": ("unannotated_loaded_drivers", "cells", "area_um2")}


class ReportError(Exception):
    """A report that is missing, garbled or holds no answer."""


def measured(text, mode):
    """{name: value} of a measurement session's report, slacks in ns."""
    if mode not in MEASURED:
        raise ReportError(f"no measurement mode {mode!r}")
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) ({NUMBER})", line.strip())
        if not match or match[1] not in MEASURED[mode]:
            raise ReportError(f"unparsed line in the {mode} report: {line.strip()[:80]!r}")
        if match[1] in values:
            raise ReportError(f"{match[1]} is given twice in the {mode} report")
        values[match[1]] = float(match[2])
    missing = [name for name in MEASURED[mode] if name not in values]
    if missing:
        raise ReportError(f"the {mode} report has no {', '.join(missing)}")
    if not all(map(math.isfinite, values.values())):
        raise ReportError(f"the {mode} report holds a value that is not finite")
    if values.pop("unannotated_loaded_drivers"):
        raise ReportError(f"the {mode} session timed drivers with loads and no extracted parasitics")
    if mode == "power":
        if values["cells"] < 1 or values["cells"] != int(values["cells"]) or values["area_um2"] <= 0:
            raise ReportError(f"the power report gives {values['cells']:g} cells on {values['area_um2']:g} um2")
        return {"cells": int(values["cells"]), "area_um2": values["area_um2"]}
    result = {}
    for name, seconds in values.items():
        if abs(seconds) >= UNREACHED_SECONDS:
            raise ReportError(f"{name} is {seconds:g}: no constrained path was timed")
        result[name.replace("_seconds", "_ns")] = seconds * 1e9
    return result


def derate_pct(sdc):
    """The smaller of the early and late derates in percent, from the constraints as the timer wrote them back.

    Only the global form (set_timing_derate -early|-late FACTOR) is read, so that a derate confined to
    some delays or some cells can never pass for one that covers every path. A side that the timer does
    not hold is no derate, 0 %.
    """
    factors = {"early": 1.0, "late": 1.0}
    for line in sdc.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate -(early|late) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unparsed derate: {line.strip()[:80]!r}")
        factors[match[1]] = float(match[2])
    return 100 * min(1 - factors["early"], factors["late"] - 1)


def ports_without_delay(text):
    """Ports that the timer's check_setup lists as having no input or output delay."""
    ports, expected = [], 0
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) (input|output) ports? missing set_(input|output)_delay\.", line)
        if match and match[2] == match[3]:
            expected += int(match[1])
        elif expected and re.fullmatch(r"  \S+", line):
            ports.append(line.strip())
        else:
            raise ReportError(f"unparsed line in check_setup's report: {line.strip()[:80]!r}")
    if len(ports) != expected:
        raise ReportError(f"check_setup announces {expected} ports and lists {len(ports)}")
    return ports


def false_path_ports(sdc):
    """Ports from which every path is false in the constraints as the timer wrote them back."""
    ports = []
    for statement in re.sub(r"\\\n\s*", " ", sdc).splitlines():
        match = re.fullmatch(r"set_false_path\s+-from\s+(\[list (?:\s*\[get_ports \{[^}]+\}\])+\s*\]|\[get_ports \{[^}]+\}\])", statement.strip())
        if match:
            ports += re.findall(r"get_ports \{([^}]+)\}", match[1])
    return ports


def unconstrained_ports(check, sdc):
    """Ports with no delay that no false path covers either."""
    covered = set(false_path_ports(sdc))
    return [port for port in ports_without_delay(check) if port not in covered]


def drc_markers(report):
    """Violations in a detailed route's DRC report: each has a type, its sources and a box."""
    markers = boxes = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            markers += 1
        elif re.fullmatch(rf"\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+", line):
            boxes += 1
        elif not re.match(r"\s+srcs:", line):
            raise ReportError(f"unparsed line in the DRC report: {line.strip()[:80]!r}")
    if markers != boxes:
        raise ReportError(f"the DRC report gives {markers} violations and {boxes} boxes")
    return markers


def route_log(text):
    """(violations after the last iteration of the detailed route, nets that break the antenna rule after it)."""
    iterations = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not iterations:
        raise ReportError("the detailed route's log gives no count of violations")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not antenna:
        raise ReportError("the detailed route's log gives no antenna check")
    return int(iterations[-1]), int(antenna[-1])


def route_violations(report, log):
    """Every DRC marker that the detailed route left, and every net over the antenna ratio."""
    markers = drc_markers(report)
    final, antenna = route_log(log)
    if markers != final:
        raise ReportError(f"the DRC report holds {markers} violations and the route's log {final}")
    return markers + antenna


def total_power_w(report):
    """Total power in watts from the timer's power report."""
    if not re.search(r"\(Watts\)", report):
        raise ReportError("the power report does not give its unit in watts")
    totals = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", report)
    if len(totals) != 1:
        raise ReportError(f"the power report has {len(totals)} total lines, not one")
    internal, switching, leakage, total = map(float, totals[0])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
        raise ReportError(f"the power report's total {total:g} W is not the sum of its parts")
    return total


def elapsed(log):
    """(wall seconds, CPU seconds, peak memory in MB) of a flow step from its log."""
    match = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      rf"CPU time: user ({NUMBER}) sys ({NUMBER}) \(\d+%\)\. Peak memory: (\d+)KB\.", log)
    if not match:
        raise ReportError("the step's log gives no elapsed time")
    hours, minutes, seconds, user, system, memory = match.groups()
    return (int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds), float(user) + float(system),
            int(memory) / 1024)


def make_variable(text, name):
    """The words of a variable that the stock flow's print-NAME target wrote."""
    values = re.findall(rf"(?m)^{re.escape(name)}: (.*)$", text)
    if len(values) != 1 or not values[0].split():
        raise ReportError(f"the flow gave no value of {name}")
    return values[0].split()


def worst(tops):
    """{figure: the worse value over the tops measured}."""
    if not tops:
        raise ReportError("no top was measured")
    result = {}
    for name in FIGURES:
        values = [figures[name] for figures in tops.values() if name in figures]
        if len(values) != len(tops):
            raise ReportError(f"{name} is missing for a top")
        result[name] = WORSE[name](values)
    return result


def failing_rows(figures, rows):
    """Names of the rows whose bar a top's figures miss."""
    failing = []
    for row in rows:
        value = figures[row["figure"]]
        if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
            failing.append(row["name"])
    return failing


def flow_rows(limits):
    """The rows on the flow bench's figures, each with its name, figure and bars."""
    rows = []
    for row in limits.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench != "flow":
            continue
        if figure not in FIGURES:
            raise ReportError(f"row {row.get('name')} is on {figure}, which the flow bench does not print")
        rows.append({"name": row["name"], "figure": figure} | {key: row[key] for key in ("min", "max") if key in row})
    if not rows:
        raise ReportError("the limits hold no row on the flow bench")
    return rows
