import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vdac_nodeset  # noqa: E402


def test_committed_file_is_the_generated_one():
    subprocess.run([sys.executable, str(ROOT / "benches" / "vdac_nodeset.py"), "--check"], check=True)


def test_check_fails_on_an_edited_file(tmp_path, monkeypatch):
    edited = tmp_path / "vdac_nodeset.inc"
    edited.write_text(vdac_nodeset.OUTPUT.read_text().replace("2.594", "2.5", 1))
    monkeypatch.setattr(vdac_nodeset, "OUTPUT", edited)
    monkeypatch.setattr(sys, "argv", ["vdac_nodeset.py", "--check"])
    with pytest.raises(SystemExit):
        vdac_nodeset.main()
    edited.unlink()
    with pytest.raises(SystemExit):
        vdac_nodeset.main()


def test_coarse_nodes_follow_the_law():
    lines = vdac_nodeset.lines()
    # node n8 of the upper line sits at half of Vd(code 128) above the mean
    upper = [line for line in lines if "xupper.n8)" in line]
    assert len(upper) == 1
    offset = float(upper[0].split("+")[1].rstrip(")}"))
    assert offset == pytest.approx(0.0175 * 12 ** (128 / 255), rel=1e-5)
    lower = [line for line in lines if "xlower.n8)" in line]
    assert "2.594-" in lower[0]
