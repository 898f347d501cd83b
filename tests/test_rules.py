import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, Result

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1 = (8, 0)

# a tie and a narrow Metal1 scrap far from everything, so that each case is judged
FAR_TIE = [(ACTIV, (-1000, -1000, -999, -999)), (PSD, (-1000, -1000, -999, -999))]
FAR_METAL = [(METAL1, (-1000, -1000, -999.8, -999.8))]

# layer, line wider than, run above, space, rule
CLASSES = [
    ((8, 0), 0.3, 1.0, 0.22, "M1.e"),
    ((10, 0), 0.39, 1.0, 0.24, "M2.e"),
    ((30, 0), 0.39, 1.0, 0.24, "M3.e"),
    ((50, 0), 0.39, 1.0, 0.24, "M4.e"),
    ((67, 0), 0.39, 1.0, 0.24, "M5.e"),
    ((8, 0), 10.0, 10.0, 0.6, "M1.f"),
    ((10, 0), 10.0, 10.0, 0.6, "M2.f"),
    ((30, 0), 10.0, 10.0, 0.6, "M3.f"),
    ((50, 0), 10.0, 10.0, 0.6, "M4.f"),
    ((67, 0), 10.0, 10.0, 0.6, "M5.f"),
    ((134, 0), 5.0, 50.0, 5.0, "TM2.bR"),
]


def write_gds(path, shapes, cells=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for (number, datatype), shape in shapes:
            target = cell.shapes(layout.layer(number, datatype))
            if isinstance(shape, db.DPolygon):
                target.insert(shape)
            else:
                target.insert(db.DBox(*shape))
    layout.write(str(path))
    return path


def check(tmp_path, shapes, *options):
    path = write_gds(tmp_path / "case.gds", shapes)
    return run(path, *options)


def run(path, *options):
    command = [sys.executable, str(ROOT / "layout" / "rules.py"), str(path), *options]
    return Result(subprocess.run(command, capture_output=True, text=True, cwd=ROOT))


def locations(result, rule):
    pattern = rf"^{re.escape(rule)} .* at \(([-\d.]+), ([-\d.]+)\) um"
    return [(float(x), float(y)) for x, y in re.findall(pattern, result.stdout, re.MULTILINE)]


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x, y, x + size, y + size))]


def nplus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


# LU.b

# a 1 um N+ box off the middle of one side of a 40 um tie, its far edge at reach
@pytest.mark.parametrize("side", [(1, 0), (-1, 0), (0, 1), (0, -1)], ids=["right", "left", "top", "bottom"])
@pytest.mark.parametrize("reach, count", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_tie_beside(tmp_path, side, reach, count):
    dx, dy = side
    x, y = 20 + dx * (19.5 + reach), 20 + dy * (19.5 + reach)
    result = check(tmp_path, FAR_METAL + tie(0, 0, 40) + nplus(x - 0.5, y - 0.5))
    assert result.code == count, result.stderr
    assert result.figures == {"lub_violations": count, "wide_space_violations": 0}
    for spot in locations(result, "LU.b"):
        assert 40 < (spot[0] - 20) * dx + (spot[1] - 20) * dy <= 20 + reach


# far corner to tie corner: 19.8995, 20.1001, exactly 20 and 20.0008 um
@pytest.mark.parametrize("dx, dy, count", [
    (14.071, 14.071, 0), (14.213, 14.213, 1), (12, 16, 0), (12, 16.001, 1)])
def test_tie_diagonal(tmp_path, dx, dy, count):
    result = check(tmp_path, FAR_METAL + tie(0, 0) + nplus(dx, dy))
    assert result.figures["lub_violations"] == count, result.stderr


# ties only at the four corners of an N+ square: every edge is covered, the centre is
# 19.80 um away for a 28 um square and 21.21 um for a 30 um square
@pytest.mark.parametrize("side, count", [(28, 0), (30, 1)])
def test_tie_pocket(tmp_path, side, count):
    ties = tie(-1, -1) + tie(side, -1) + tie(-1, side) + tie(side, side)
    result = check(tmp_path, FAR_METAL + ties + nplus(0, 0, side))
    assert result.figures["lub_violations"] == count, result.stderr
    for x, y in locations(result, "LU.b"):
        assert (x, y) == (side / 2, side / 2)


# ties under both ends of a 24 um N+ bar: the middle of its far edge is 20 and 20.08 um away
@pytest.mark.parametrize("top, count", [(16, 0), (16.1, 1)])
def test_tie_bar(tmp_path, top, count):
    shapes = FAR_METAL + tie(-1, -1) + tie(24, -1) + [(ACTIV, (0, 1, 24, top))]
    result = check(tmp_path, shapes)
    assert result.figures["lub_violations"] == count, result.stderr
    for x, y in locations(result, "LU.b"):
        assert (x, y) == (12, top)


@pytest.mark.parametrize("well, count", [(True, 0), (False, 1)])
def test_nwell_exempt(tmp_path, well, count):
    shapes = FAR_METAL + FAR_TIE + nplus(100, 100)
    if well:
        shapes.append((NWELL, (99, 99, 102, 102)))
    assert check(tmp_path, shapes).figures["lub_violations"] == count


# p+ inside NWell is no substrate tie
def test_tie_in_nwell(tmp_path):
    shapes = FAR_METAL + tie(0, 0) + nplus(10, 0) + [(NWELL, (-1, -1, 2, 2))]
    assert check(tmp_path, shapes).figures["lub_violations"] == 1
    assert check(tmp_path, shapes[:-1]).figures["lub_violations"] == 0


def test_no_tie_at_all(tmp_path):
    result = check(tmp_path, FAR_METAL + nplus(0, 0))
    assert result.code == 1
    assert result.figures["lub_violations"] == 1


@pytest.mark.parametrize("length, count", [(20, 0), (20.1, 1)])
def test_butted_tie(tmp_path, length, count):
    shapes = FAR_METAL + tie(0, 0) + [(ACTIV, (1, 0, 1 + length, 1))]
    assert check(tmp_path, shapes).figures["lub_violations"] == count


@pytest.mark.parametrize("left, right", [(25, 40), (40, 25)])
def test_two_areas(tmp_path, left, right):
    shapes = FAR_METAL + tie(0, 0) + nplus(-left, 0) + nplus(right, 0)
    result = check(tmp_path, shapes)
    assert result.figures["lub_violations"] == 2
    found = locations(result, "LU.b")
    assert len(found) == 2
    assert any(-left <= x < -20 for x, _ in found)
    assert any(21 < x <= 1 + right for x, _ in found)


# wide-metal spacing

def pair(layer, width, run, space, neighbour):
    """A wide line and a narrower neighbour facing it over a parallel run."""
    return [(layer, (0, 0, width, run + 2)), (layer, (width + space, 1, width + space + neighbour, 1 + run))]


@pytest.mark.parametrize("layer, width, run, space, rule", CLASSES, ids=[row[-1] for row in CLASSES])
@pytest.mark.parametrize("wider, longer, closer, count", [
    (0.01, 0.01, -0.01, 1),
    (0.01, 0.01, 0.01, 0),
    (-0.01, 0.01, -0.01, 0),
    (0.01, -0.01, -0.01, 0),
], ids=["violation", "space above", "line narrower", "run shorter"])
def test_wide_space(tmp_path, layer, width, run, space, rule, wider, longer, closer, count):
    shapes = FAR_TIE + FAR_METAL + pair(layer, width + wider, run + longer, space + closer, width / 2)
    result = check(tmp_path, shapes)
    assert result.code == count, result.stderr
    assert result.figures == {"lub_violations": 0, "wide_space_violations": count}
    if count:
        name = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 134: "TopMetal2"}
        assert f"{rule} {name[layer[0]]} {layer[0]}/0 at" in result.stdout
        assert f"space {space + closer:.3f} um" in result.stdout


def test_both_lines_wide(tmp_path):
    shapes = FAR_TIE + FAR_METAL + pair(METAL1, 0.31, 2, 0.21, 0.31)
    assert check(tmp_path, shapes).figures["wide_space_violations"] == 1


@pytest.mark.parametrize("left, right", [(0.20, 0.21), (0.21, 0.20)])
def test_two_neighbours(tmp_path, left, right):
    shapes = FAR_TIE + FAR_METAL + [(METAL1, (0, 0, 0.31, 4)), (METAL1, (-left - 0.2, 1, -left, 3)),
                                    (METAL1, (0.31 + right, 1, 0.51 + right, 3))]
    result = check(tmp_path, shapes)
    assert result.figures["wide_space_violations"] == 2
    assert "space 0.200 um" in result.stdout and "space 0.210 um" in result.stdout
    assert sorted(x for x, _ in locations(result, "M1.e")) == pytest.approx([-left / 2, 0.31 + right / 2])


# a notch within one shape is no spacing, the same gap between two shapes is
@pytest.mark.parametrize("joined, count", [(True, 0), (False, 1)])
def test_one_shape(tmp_path, joined, count):
    shapes = FAR_TIE + FAR_METAL + [(METAL1, (0, 0.5, 0.31, 3)), (METAL1, (0.52, 0.5, 0.83, 3))]
    if joined:
        shapes.append((METAL1, (0, 0, 0.83, 0.5)))
    assert check(tmp_path, shapes).figures["wide_space_violations"] == count


# inputs that cannot be judged

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.code == 2 and result.failed()


@pytest.mark.parametrize("content", [b"this is not a layout\n", "truncated"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "case.gds"
    if content == "truncated":
        data = write_gds(path, FAR_TIE + FAR_METAL).read_bytes()
        content = data[:len(data) // 2]
    path.write_bytes(content)
    result = run(path)
    assert result.code == 2 and result.failed()


@pytest.mark.parametrize("shapes", [FAR_METAL, FAR_TIE, FAR_METAL + [(PSD, (0, 0, 1, 1))]],
                         ids=["no Activ", "no metal", "pSD without Activ"])
def test_missing_layer(tmp_path, shapes):
    result = check(tmp_path, shapes)
    assert result.code == 2 and result.failed()


def test_top_cells(tmp_path):
    path = write_gds(tmp_path / "case.gds", FAR_TIE + FAR_METAL, cells=("first", "second"))
    result = run(path)
    assert result.code == 2 and result.failed()
    assert run(path, "--cell", "second").code == 0
    result = run(path, "--cell", "nocell")
    assert result.code == 2 and result.failed()


def test_diagonal_tie_refused(tmp_path):
    slanted = db.DPolygon([db.DPoint(0, 0), db.DPoint(2, 0), db.DPoint(3, 1), db.DPoint(0, 1)])
    shapes = FAR_METAL + [(ACTIV, slanted), (PSD, (0, 0, 3, 1))] + nplus(10, 0)
    result = check(tmp_path, shapes)
    assert result.code == 2 and result.failed()
