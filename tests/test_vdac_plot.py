import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vdac_plot  # noqa: E402
from wavefile import WaveError  # noqa: E402


def write(path, codes, values):
    lines = ["code vd_mv"] + [f"{c:.8e} {v:.8e}" for c, v in zip(codes, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_transfer_known_law(tmp_path):
    codes = np.arange(256)
    law = 35 * 12 ** (codes / 255)
    code, vd = vdac_plot.transfer(write(tmp_path / "t.dat", codes, law))
    assert vd[0] == pytest.approx(35)
    assert vd[-1] == pytest.approx(420)
    assert np.all(code == codes)


def test_transfer_needs_every_code(tmp_path):
    codes = np.arange(255)
    with pytest.raises(WaveError, match="expected codes"):
        vdac_plot.transfer(write(tmp_path / "t.dat", codes, 35 + codes))


def test_transfer_rejects_a_failed_reading(tmp_path):
    codes = np.arange(256)
    values = 35 + codes.astype(float)
    values[7] = -1000
    with pytest.raises(WaveError, match="not positive"):
        vdac_plot.transfer(write(tmp_path / "t.dat", codes, values))


def test_transfer_missing_and_garbled(tmp_path):
    with pytest.raises(WaveError):
        vdac_plot.transfer(tmp_path / "none.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text("code vd_mv\n0 35\n1 3x6\n")
    with pytest.raises(WaveError):
        vdac_plot.transfer(bad)


def test_plot_writes_a_png(tmp_path):
    codes = np.arange(256)
    data = write(tmp_path / "t.dat", codes, 35 * 12 ** (codes / 255))
    vdac_plot.plot(data, tmp_path / "t.png", "test")
    assert (tmp_path / "t.png").stat().st_size > 1000
