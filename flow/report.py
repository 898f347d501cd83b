"""Violations and slack of the phase meter, read from the OpenROAD flow's final reports."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = .+|\s+congestion information: .*")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ELECTRICAL = {
    "max slew": re.compile(r"^max slew violation count (\d+)$", re.M),
    "max capacitance": re.compile(r"^max cap violation count (\d+)$", re.M),
    "max fanout": re.compile(r"^max fanout violation count (\d+)$", re.M),
}

# Global and windowed density rules are met by the chip's fill, not by a
# block, so the block's items under them are listed and not counted.
DENSITY = re.compile(r"density|coverage ratio", re.I)


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def route_violations(folder):
    """Markers left by the detailed router; an empty report means none."""
    path = folder / "5_route_drc.rpt"
    count = 0
    for line in read(path).splitlines():
        if not line.strip():
            continue
        if not ROUTE_LINE.fullmatch(line):
            raise ReportError(f"{path}: unexpected line {line!r}")
        count += line.startswith("violation type:")
    return count


def antenna_violations(folder):
    """Nets in the antenna report written after detailed routing."""
    path = folder / "drt_antennas.log"
    text = read(path)
    nets = len(re.findall(r"^Net - \S+", text, re.M))
    if text.strip() and nets == 0:
        raise ReportError(f"{path}: not empty, but names no net")
    return nets


def klayout_violations(folder):
    """Items of the KLayout DRC, as (counted, density) dictionaries by rule."""
    path = folder / "6_drc.lyrdb"
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a KLayout report database")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    if not descriptions:
        raise ReportError(f"{path}: no rule categories")

    counted, density = {}, {}
    values = 0
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise ReportError(f"{path}: item under unknown rule {rule!r}")
        values += len(item.findall("values/value"))
        table = density if DENSITY.search(descriptions[rule]) else counted
        table[rule] = table.get(rule, 0) + 1

    # the flow's own count, written once KLayout has finished
    count_path = folder / "6_drc_count.rpt"
    text = read(count_path).strip()
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{count_path}: not a count: {text!r}")
    if int(text) != values:
        raise ReportError(f"{count_path}: {text} markers, but {path.name} holds {values}")
    return counted, density


def electrical_violations(folder):
    path = folder / "6_finish.rpt"
    text = read(path)
    counts = {}
    for name, pattern in ELECTRICAL.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one {name} violation count, found {len(found)}")
        counts[name] = int(found[0])
    return counts


def worst_slack(path, text, path_type, corner):
    """Least slack over the paths of one section of report_checks."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError(f"{path}: text ahead of the first path in the {corner} section")
    slacks = []
    for block in blocks[1:]:
        if not re.search(rf"^Path Type: {path_type}$", block, re.M):
            raise ReportError(f"{path}: a path in the {corner} section is not of type {path_type}")
        if not re.search(rf"^Corner: {corner}$", block, re.M):
            raise ReportError(f"{path}: a path in the {corner} section is not at corner {corner}")
        lines = [line for line in block.splitlines() if "slack" in line]
        if len(lines) != 1:
            raise ReportError(f"{path}: a path in the {corner} section has {len(lines)} slack lines")
        match = SLACK_LINE.match(lines[0])
        if not match:
            raise ReportError(f"{path}: unparsed slack line {lines[0]!r}")
        value, verdict = float(match.group(1)), match.group(2)
        if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
            raise ReportError(f"{path}: slack {value} marked {verdict}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path}: no path in the {corner} section")
    return min(slacks)


def slacks(folder):
    """Setup slack at the slow corner and hold slack at the fast one (corners.tcl)."""
    path = folder / "6_corners.rpt"
    parts = re.split(r"^(setup slow|hold fast)$", read(path), flags=re.M)
    if parts[0].strip() or parts[1::2] != ["setup slow", "hold fast"]:
        raise ReportError(f"{path}: expected a setup slow and then a hold fast section")
    setup = worst_slack(path, parts[2], "max", "slow")
    hold = worst_slack(path, parts[4], "min", "fast")
    return setup, hold


def measure(folder):
    folder = Path(folder)
    route = route_violations(folder)
    antenna = antenna_violations(folder)
    counted, density = klayout_violations(folder)
    electrical = electrical_violations(folder)
    setup, hold = slacks(folder)

    klayout = sum(counted.values())
    total = route + antenna + klayout + sum(electrical.values())
    details = [f"route DRC {route}", f"antenna nets {antenna}", f"KLayout DRC {klayout}"]
    details += [f"{name} {count}" for name, count in electrical.items()]
    print("violations by source: " + ", ".join(details))
    for rule, count in sorted(counted.items()):
        print(f"KLayout rule {rule}: {count}")
    if density:
        rules = " ".join(sorted(density))
        print(f"chip-level density rules, not counted: {sum(density.values())} items ({rules})")
    print(f"violations = {total}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


def main():
    if len(sys.argv) != 2:
        print("usage: report.py REPORTS_FOLDER", file=sys.stderr)
        return 2
    try:
        measure(sys.argv[1])
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
