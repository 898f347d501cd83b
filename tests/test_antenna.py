import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, Result

sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402

GATE_AREA = 0.15


def write_gate(path, metal_area):
    """One NMOS gate of 0.15 um2 whose poly head carries a Metal1 plate of the given area."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    box((1, 0), 0, 0, 2, 1)
    box((7, 0), -0.2, -0.2, 2.2, 1.2)
    box((5, 0), 0.9, -0.5, 1.05, 1.6)
    box((5, 0), 0.8, 1.6, 1.2, 2.0)
    box((6, 0), 0.92, 1.72, 1.08, 1.88)
    pad = 0.16
    box((8, 0), 0.8, 1.6, 1.2, 2.0)
    box((8, 0), 0.8, 2.0, 0.8 + (metal_area - pad) / 5, 7.0)
    layout.write(str(path))
    return path


def run(*arguments, environment=None):
    command = [sys.executable, str(ROOT / "layout" / "antenna.py"), *map(str, arguments)]
    env = dict(os.environ)
    env.update(environment or {})
    return Result(subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env))


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <generator>drc: script='rule_decks/antenna.drc'</generator>
 <top-cell>probe</top-cell>
 <categories>
  <category><name>Ant.a</name><categories/></category>
  <category><name>Ant.b_Metal1</name><categories/></category>
 </categories>
 <items>{items}</items>
</report-database>
"""

ITEM = ("<item><category>'{rule}'</category><cell>probe</cell>"
        "<values><value>polygon: ({x},0;{x},1;1,1;1,0)</value></values></item>")


def report(tmp_path, rules):
    items = "".join(ITEM.format(rule=rule, x=index) for index, rule in enumerate(rules))
    path = tmp_path / "probe_antenna.lyrdb"
    path.write_text(REPORT.format(items=items))
    return path


# the kit's deck on a drawn gate: 150 times the gate area is legal, 300 times is over Ant.b (200)
# on Metal1 and, cumulatively, on every level above it

@pytest.mark.parametrize("ratio, count", [(150, 0), (300, 7)])
def test_kit_deck(tmp_path, ratio, count):
    gds = write_gate(tmp_path / "probe.gds", ratio * GATE_AREA)
    result = run(gds, "--run-dir", tmp_path / "runs")
    assert result.figures == {"probe.antenna_violations": count}
    assert result.code == (1 if count else 0)
    if count:
        assert "Ant.b_Metal1 in probe" in result.stdout


# reading the report

@pytest.mark.parametrize("rules", [["Ant.a", "Ant.b_Metal1"], ["Ant.b_Metal1", "Ant.a"]])
def test_two_violations(tmp_path, rules):
    found = antenna.read_report(report(tmp_path, rules))
    assert [rule for rule, _, _ in found] == rules
    assert found[0][1] == "probe" and found[0][2].startswith("polygon: (0,0")


def test_clean_report(tmp_path):
    assert antenna.read_report(report(tmp_path, [])) == []


@pytest.mark.parametrize("text", [
    "",
    "<report-database><generator>antenna</generator>",
    REPORT.replace("antenna.drc", "sg13g2_maximal.drc").format(items=""),
    REPORT.replace("Ant.", "M1.").format(items=""),
    REPORT.replace(" <items>{items}</items>\n", ""),
    REPORT.format(items=ITEM.format(rule="Ant.z", x=0)),
], ids=["empty", "truncated", "other deck", "no antenna rule", "no items", "unknown rule"])
def test_unreadable_report(tmp_path, text):
    path = tmp_path / "probe_antenna.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(path)


def test_missing_report(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(tmp_path / "absent.lyrdb")


# a run that cannot be made fails

def test_missing_gds(tmp_path):
    result = run(tmp_path / "absent.gds", "--run-dir", tmp_path / "runs")
    assert result.code == 2 and result.failed()


@pytest.mark.parametrize("pdk_root", ["", "nokit"])
def test_missing_kit(tmp_path, pdk_root):
    gds = write_gate(tmp_path / "probe.gds", 150 * GATE_AREA)
    root = str(tmp_path / pdk_root) if pdk_root else ""
    result = run(gds, "--run-dir", tmp_path / "runs", environment={"PDK_ROOT": root})
    assert result.code == 2 and result.failed()
