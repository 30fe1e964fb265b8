"""Figures of the sequencer's place and route: violations, slack per corner, size and leakage."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .errors import MeasurementError

CORNERS = ("slow", "fast")
LEAKAGE_CORNER = "typical"

RETIME_SLACK = re.compile(r"retime slack (\w+) (max|min) (\S+)")
RETIME_LEAKAGE = re.compile(r"retime leakage (\w+) (\S+)")

# OpenSTA reports a huge slack where no path is timed
UNTIMED_SLACK_S = 1.0


def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not valid JSON: {error}") from error


def _count(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasurementError(f"{path} gives {key} = {value!r}, not a count")
    return value


def _number(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path} gives {key} = {value!r}, not a number")
    return float(value)


def read_route_log(path):
    """Routing DRC errors and antenna-violating nets after the last detailed-route iteration."""
    metrics = _read_json(path)
    return {
        "route_drc_errors": _count(metrics, "detailedroute__route__drc_errors", path),
        "antenna_nets": _count(metrics, "detailedroute__antenna__violating__nets", path),
    }


def read_final_log(path):
    metrics = _read_json(path)
    return {
        "cells": _count(metrics, "finish__design__instance__count__stdcell", path),
        "cell_area_um2": _number(metrics, "finish__design__instance__area__stdcell", path),
        "core_area_um2": _number(metrics, "finish__design__core__area", path),
        "die_area_um2": _number(metrics, "finish__design__die__area", path),
    }


def read_drc_database(path):
    """Violations in a KLayout report database that holds at least one rule category."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path} is not a complete report database: {error}") from error
    if root.tag != "report-database":
        raise MeasurementError(f"{path} is a {root.tag}, not a report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise MeasurementError(f"{path} lists no rule categories, so no deck ran")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise MeasurementError(f"{path} has an item of multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def _seconds(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"unreadable number in retime line: {line!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"retime line has no finite value: {line!r}")
    return value


def read_retime(text, corner):
    """Worst setup (max) and hold (min) slack in ns, and leakage in nW, of one corner's re-timing."""
    slack = {}
    leakage = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("retime "):
            continue
        match = RETIME_SLACK.fullmatch(line)
        if match:
            if match.group(1) != corner:
                raise MeasurementError(f"retime line of corner {match.group(1)} in the {corner} run: {line!r}")
            if match.group(2) in slack:
                raise MeasurementError(f"{match.group(2)} slack of {corner} given twice")
            value = _seconds(match.group(3), line)
            if abs(value) >= UNTIMED_SLACK_S:
                raise MeasurementError(f"no {match.group(2)} path is timed at {corner}: {line!r}")
            slack[match.group(2)] = value * 1e9
            continue
        match = RETIME_LEAKAGE.fullmatch(line)
        if match is None:
            raise MeasurementError(f"garbled retime line: {line!r}")
        if match.group(1) != corner:
            raise MeasurementError(f"retime line of corner {match.group(1)} in the {corner} run: {line!r}")
        if leakage is not None:
            raise MeasurementError(f"leakage of {corner} given twice")
        leakage = _seconds(match.group(2), line) * 1e9
        if leakage < 0:
            raise MeasurementError(f"negative leakage at {corner}: {line!r}")
    for check in ("max", "min"):
        if check not in slack:
            raise MeasurementError(f"retime gave no {check} slack for {corner}")
    if leakage is None:
        raise MeasurementError(f"retime gave no leakage for {corner}")
    return {"setup_ns": slack["max"], "hold_ns": slack["min"], "leakage_nw": leakage}


def flow_figures(route, final, drc_items, timing):
    """The bench's figures from the parsed logs. timing maps each corner to the result of read_retime."""
    for corner in (*CORNERS, LEAKAGE_CORNER):
        if corner not in timing:
            raise MeasurementError(f"no re-timing at {corner}")
    figures = {
        "violations": route["route_drc_errors"] + route["antenna_nets"] + drc_items,
        "route_drc_errors": route["route_drc_errors"],
        "antenna_nets": route["antenna_nets"],
        "klayout_drc_errors": drc_items,
    }
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = min(timing[corner]["setup_ns"], timing[corner]["hold_ns"])
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_ns"]
    figures.update(final)
    figures["leakage_typical_nw"] = timing[LEAKAGE_CORNER]["leakage_nw"]
    return figures
