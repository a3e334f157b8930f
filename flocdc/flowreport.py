"""Worst slacks and routing violations read from the reports of the OpenROAD flow.

The slacks come from the sections 'finish report_checks -path_delay max' (setup and recovery) and
'finish report_checks -path_delay min' (hold and removal) of 6_finish.rpt. With both corners loaded,
report_checks lists the worst path of every path group over both, each with its corner, so the
worst slack is the least of the listed paths. The violations are the entries of the detailed
router's own report, 5_route_drc.rpt, which is empty when the routing is clean."""

import re
from dataclasses import dataclass
from pathlib import Path

SETUP_SECTION = "report_checks -path_delay max"
HOLD_SECTION = "report_checks -path_delay min"

RULE = re.compile(r"^=+$")
CORNER = re.compile(r"^Corner:\s+(\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type:")


class ReportError(Exception):
    pass


@dataclass
class Slack:
    value: float
    corner: str
    line: int


def sections(text):
    """Map each section title of a metrics report to its first line number and its lines."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 1 < len(lines):
            title = lines[index + 1].strip()
            start = index + 3
            end = start
            while end < len(lines) and not RULE.match(lines[end]):
                end += 1
            found[title] = (start + 1, lines[start:end])
            index = end
        else:
            index += 1
    return found


def path_slacks(first_line, lines):
    """The slack of every path in a report_checks listing, with its corner and line number."""
    slacks = []
    corner = None
    open_path = None
    for number, line in enumerate(lines, first_line):
        if line.startswith("Startpoint:"):
            if open_path:
                raise ReportError(f"line {open_path}: path without a slack")
            open_path = number
            corner = None
            continue
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        value = float(match.group(1))
        if not open_path or corner is None:
            raise ReportError(f"line {number}: slack outside a path or without a corner")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"line {number}: slack {value} marked {match.group(2)}")
        slacks.append(Slack(value, corner, number))
        open_path = None
    if open_path:
        raise ReportError(f"line {open_path}: path without a slack")
    return slacks


def worst_slack(text, section):
    """The least slack of the paths listed in one section of the finish report."""
    title = f"finish {section}"
    found = sections(text)
    if title not in found:
        raise ReportError(f"no section '{title}'")
    slacks = path_slacks(*found[title])
    if not slacks:
        raise ReportError(f"no path with a slack under '{title}'")
    return min(slacks, key=lambda slack: slack.value)


def slacks(report):
    """Worst setup and hold slack of a finish report, in ns."""
    text = read(report)
    try:
        return worst_slack(text, SETUP_SECTION), worst_slack(text, HOLD_SECTION)
    except ReportError as error:
        raise ReportError(f"{report}: {error}") from None


def violations(report):
    """Number of violations in the detailed router's report: a 'violation type:' line each, then indented lines."""
    text = read(report)
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not (count and line[0] in " \t"):
            raise ReportError(f"{report}, line {number}: not part of a violation entry")
    return count


def read(report):
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()
