import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, Result

CASE = ROOT / "tests" / "cases" / "flow"


def read_reports(folder):
    completed = subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder)],
                               capture_output=True, text=True, cwd=ROOT)
    return Result(completed)


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path.name}"
    path.write_text(text.replace(old, new, count))


def reorder_paths(path, key):
    """Sort the paths of each section of 6_corners.rpt by slack with key."""
    sections = re.split(r"^(setup slow|hold fast)$", path.read_text(), flags=re.M)
    text = ""
    for title, body in zip(sections[1::2], sections[2::2]):
        paths = [block for block in re.split(r"^(?=Startpoint: )", body, flags=re.M) if block.strip()]
        paths.sort(key=lambda block: key(float(re.search(r"(-?[\d.]+)\s+slack", block).group(1))))
        text += title + "\n" + "".join(paths)
    path.write_text(text)


def test_known_answer(reports):
    # route 2, antenna 1, KLayout M1.b 2 and M2.b 1, max slew 1, max fanout 2;
    # the two density items are not counted
    result = read_reports(reports)
    assert result.code == 0, result.stderr
    assert result.figures == {"violations": 9, "setup_slack_ns": 4.625, "hold_slack_ns": 0.114}
    assert "AFil.g/g1 M1.j/k" in result.stdout


def test_clean_reports_count_zero(reports):
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "6_drc_count.rpt").write_text("2\n")
    text = (reports / "6_drc.lyrdb").read_text()
    text = re.sub(r"  <item>\n(?:(?!</item>).)*'M[12]\.b'.*?</item>\n", "", text, flags=re.S)
    (reports / "6_drc.lyrdb").write_text(text)
    edit(reports / "6_finish.rpt", "max slew violation count 1", "max slew violation count 0")
    edit(reports / "6_finish.rpt", "max fanout violation count 2", "max fanout violation count 0")
    result = read_reports(reports)
    assert result.code == 0, result.stderr
    assert result.figures["violations"] == 0


@pytest.mark.parametrize("descending", [False, True])
def test_worst_slack_in_either_order(reports, descending):
    reorder_paths(reports / "6_corners.rpt", lambda slack: -slack if descending else slack)
    result = read_reports(reports)
    assert result.code == 0, result.stderr
    assert result.figures["setup_slack_ns"] == 4.625
    assert result.figures["hold_slack_ns"] == 0.114


def test_negative_slack_keeps_its_sign(reports):
    edit(reports / "6_corners.rpt", "0.114   slack (MET)", "-0.052   slack (VIOLATED)")
    edit(reports / "6_corners.rpt", "78.744   slack (MET)", "-1.250   slack (VIOLATED)")
    result = read_reports(reports)
    assert result.code == 0, result.stderr
    assert result.figures["setup_slack_ns"] == -1.25
    assert result.figures["hold_slack_ns"] == -0.052


def test_setup_and_hold_are_not_swapped(reports):
    # the hold section's worst is well below every setup slack
    edit(reports / "6_corners.rpt", "0.114   slack (MET)", "0.010   slack (MET)")
    result = read_reports(reports)
    assert result.figures["setup_slack_ns"] == 4.625
    assert result.figures["hold_slack_ns"] == 0.01


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "6_drc.lyrdb",
                                  "6_drc_count.rpt", "6_finish.rpt", "6_corners.rpt"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    assert read_reports(reports).failed()


@pytest.mark.parametrize("name, old, new", [
    ("6_corners.rpt", "4.625   slack (MET)", "4.6x5   slack (MET)"),
    ("6_corners.rpt", "4.625   slack (MET)", "-4.625   slack (MET)"),
    ("6_corners.rpt", "Corner: slow", "Corner: fast"),
    ("6_corners.rpt", "hold fast", "hold slow"),
    ("6_corners.rpt", "setup slow\n", ""),
    ("5_route_drc.rpt", "violation type: Short", "violation kind: Short"),
    ("drt_antennas.log", "Net - rst_sync_n", "net rst_sync_n"),
    ("6_drc.lyrdb", "</report-database>", ""),
    ("6_drc.lyrdb", "'M2.b'</category>", "'M9.z'</category>"),
    ("6_drc_count.rpt", "5", "4"),
    ("6_drc_count.rpt", "5", "five"),
    ("6_finish.rpt", "max slew violation count 1", "max slew violation count one"),
])
def test_garbled_report_fails(reports, name, old, new):
    edit(reports / name, old, new)
    assert read_reports(reports).failed()


def test_section_without_paths_fails(reports):
    text = (reports / "6_corners.rpt").read_text()
    (reports / "6_corners.rpt").write_text(text.split("hold fast")[0] + "hold fast\nNo paths found.\n")
    assert read_reports(reports).failed()


def test_flow_script_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    environment.pop("SIGNOFF_DIR", None)
    completed = subprocess.run([str(ROOT / "flow" / "run.sh"), str(tmp_path / "work")],
                               capture_output=True, text=True, cwd=ROOT, env=environment)
    assert completed.returncode != 0
    assert "violations" not in completed.stdout
