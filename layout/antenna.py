"""The kit's antenna rules on drawn GDS files, one KLayout run each, with the violations listed."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class AntennaError(Exception):
    pass


def read_report(path):
    """Violations of an antenna .lyrdb as (rule, cell, first value) rows."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise AntennaError(f"{path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: unreadable report ({error})")

    if root.tag != "report-database":
        raise AntennaError(f"{path}: not a KLayout report database")
    generator = root.findtext("generator") or ""
    if "antenna" not in generator:
        raise AntennaError(f"{path}: not made by the antenna deck ({generator or 'no generator'})")
    rules = {category.findtext("name") for category in root.iter("category")}
    if not any(rule and rule.startswith("Ant.") for rule in rules):
        raise AntennaError(f"{path}: no antenna rule among the report's categories")
    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: no items section")

    found = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise AntennaError(f"{path}: an item names the unknown rule {rule!r}")
        value = item.find("values/value")
        found.append((rule, item.findtext("cell") or "?", "" if value is None else value.text))
    return found


def run_deck(gds, folder, pdk_root):
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise AntennaError(f"{deck}: the kit's DRC runner is missing")
    if not Path(gds).is_file():
        raise AntennaError(f"{gds}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()

    command = [sys.executable, str(deck), f"--path={gds}", "--antenna_only", "--mp=1", f"--run_dir={folder}"]
    with open(folder / "antenna.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode

    # the runner exits 1 on violations and otherwise on its own errors
    reports = sorted(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"{gds}: {len(reports)} antenna reports in {folder} (runner exit {status})")
    found = read_report(reports[0])
    if status not in (0, 1) or (status == 1) != bool(found):
        raise AntennaError(f"{gds}: runner exit {status} with {len(found)} violations in its report")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--run-dir", default="build/antenna", help="one folder per GDS is made here")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    failed = errors = 0
    for gds in arguments.gds:
        name = Path(gds).stem
        try:
            if not pdk_root:
                raise AntennaError("PDK_ROOT is not set")
            found = run_deck(gds, Path(arguments.run_dir) / name, pdk_root)
        except AntennaError as error:
            print(f"antenna: {error}", file=sys.stderr)
            errors += 1
            continue
        print(f"{name}.antenna_violations = {len(found)}")
        for rule, cell, value in found:
            print(f"  {rule} in {cell}: {value}")
        failed += bool(found)
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
