"""Figures of one OpenROAD flow run of the logic, read from the flow's own reports."""
import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

DESIGN = "asap7/sabspread_logic/base"
SECTION = re.compile(r"^==== corner (\w+) (setup|hold)\s*$")
GROUP = re.compile(r"^(\S+(?: \S+)*)\s+(-?\d+(?:\.\d+)?)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class ReportError(Exception):
    """A report that is missing, incomplete or not in the form the flow writes."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{where}: {text} is not a finite number")
    return value


def read_corners(text):
    """Worst slack (ps) over every path group, for each corner and check of flow/corner_report.tcl."""
    sections = {}
    current = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = SECTION.match(line)
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise ReportError(f"line {line_number}: section {current} appears twice")
            sections[current] = []
            continue
        if current is None:
            raise ReportError(f"line {line_number}: text before the first section: {line!r}")
        sections[current].append((line_number, line))

    if not sections:
        raise ReportError("the corner report has no section")
    slack = {}
    for (corner, check), lines in sections.items():
        where = f"corner {corner} {check}"
        if len(lines) < 3 or lines[0][1].split() != ["Group", "Slack"] or set(lines[1][1].strip()) != {"-"}:
            raise ReportError(f"{where}: no slack table")
        groups = {}
        for n, line in lines[2:]:
            match = GROUP.match(line)
            if not match:
                raise ReportError(f"line {n}: not a path group and its slack: {line!r}")
            groups[match.group(1)] = number(match.group(2), f"line {n}")
        slack[(corner, check)] = min(groups.values())
    return slack


def read_power(text, corner):
    """Total power (W) at one corner, from the report_power section of the flow's final report."""
    lines = text.splitlines()
    try:
        start = lines.index("finish report_power")
    except ValueError:
        raise ReportError("the final report has no report_power section") from None
    inside = False
    for n, line in enumerate(lines[start + 1:], start + 2):
        if line.startswith("=" * 10):
            break
        if line.startswith("Corner:"):
            inside = line.split(":", 1)[1].strip() == corner
        elif inside and line.startswith("Total"):
            match = TOTAL.match(line)
            if not match:
                raise ReportError(f"line {n}: not a power total: {line!r}")
            return number(match.group(4), f"line {n}")
    raise ReportError(f"the report_power section has no total at corner {corner}")


def read_route_violations(text):
    """Violations left by the detailed router and its antenna check, from the route stage's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        if key not in metrics:
            raise ReportError(f"route metrics hold no {key}")
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{key} is {value!r}, not a count")
        total += value
    return total


def read_drc(text):
    """Items in a KLayout report database, with the check that raised the most of them."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report is not a KLayout database: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"DRC report's root is <{root.tag}>, not <report-database>")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None or len(categories) == 0:
        raise ReportError("DRC report has no categories or no items section (the deck did not run)")
    count = {}
    for item in items.findall("item"):
        category = item.findtext("category", "").strip("'")
        multiplicity = item.findtext("multiplicity", "1")
        if not category or not multiplicity.isdigit():
            raise ReportError(f"DRC item without a check or a count: {category!r}, {multiplicity!r}")
        count[category] = count.get(category, 0) + int(multiplicity)
    return count


def figures(work):
    """The bench's figures from a flow folder (WORK_HOME of the run)."""
    work = pathlib.Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    needed = {
        "corners": reports / "6_corners.rpt",
        "final": reports / "6_finish.rpt",
        "route": logs / "5_2_route.json",
    }
    for name, path in needed.items():
        if not path.is_file():
            raise ReportError(f"missing {name} report: {path}")

    slack = read_corners(needed["corners"].read_text())
    for key in [("slow", "setup"), ("fast", "hold")]:
        if key not in slack:
            raise ReportError(f"the corner report has no {key[1]} slack at the {key[0]} corner")
    # power at the typical corner (TT cells, 0.70 V, 0 C), vectorless
    power = read_power(needed["final"].read_text(), "typ")
    return {
        "setup_slack_ns": slack[("slow", "setup")] / 1000.0,
        "hold_slack_ns": slack[("fast", "hold")] / 1000.0,
        "violations": read_route_violations(needed["route"].read_text()),
        "power_mw": power * 1000.0,
    }


def drc_figures(work):
    """Items of the stock KLayout deck on the run's GDS, by check."""
    path = pathlib.Path(work) / "reports" / DESIGN / "6_drc.lyrdb"
    if not path.is_file():
        raise ReportError(f"missing KLayout DRC report: {path}")
    return read_drc(path.read_text())


def main(arguments):
    drc = arguments[:1] == ["--drc"]
    if drc:
        arguments = arguments[1:]
    if len(arguments) != 1:
        sys.exit("usage: flow_report.py [--drc] WORK_HOME")
    try:
        if drc:
            count = drc_figures(arguments[0])
            for check, n in sorted(count.items()):
                print(f"    {check}: {n}")
            print(f"klayout_drc_violations = {sum(count.values())}")
        else:
            result = figures(arguments[0])
            print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
            print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
            print(f"violations = {result['violations']}")
            print(f"power_mw = {result['power_mw']:.4f}")
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
