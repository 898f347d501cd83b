import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sweep  # noqa: E402


def all_pass(f0, points=400):
    freq = np.logspace(2, 7, points)
    return freq, -2 * np.degrees(np.arctan(freq / f0))


@pytest.mark.parametrize("f0", [6.1e3, 20e3, 47e3])
def test_f90_of_known_all_pass(f0):
    freq, phase = all_pass(f0)
    assert sweep.f90_of(freq, phase) == pytest.approx(f0, rel=2e-3)


def test_f90_of_picks_the_first_crossing():
    freq, phase = all_pass(10e3)
    # a second fall through -90 at higher frequency must not be taken
    phase = np.where(freq > 1e6, -80.0 - (freq > 2e6) * 20.0, phase)
    assert sweep.f90_of(freq, phase) == pytest.approx(10e3, rel=2e-3)


def test_f90_of_a_leading_phase_fails():
    freq, phase = all_pass(10e3)
    with pytest.raises(ValueError):
        sweep.f90_of(freq, -phase)


def test_read_sweep(tmp_path):
    freq, phase = all_pass(20e3, points=5)
    path = tmp_path / "sweep_40.dat"
    rows = ["frequency gain_db phase_deg"]
    rows += [f"{f:.6e} {0.01:.6e} {p:.6e}" for f, p in zip(freq, phase)]
    path.write_text("\n".join(rows) + "\n")
    read_freq, gain, read_phase = sweep.read_sweep(path)
    assert np.allclose(read_freq, freq, rtol=1e-6)
    assert np.allclose(read_phase, phase, rtol=1e-5)
    assert np.allclose(gain, 0.01)


@pytest.mark.parametrize("text", [
    "time gain_db phase_deg\n1 0 -10\n2 0 -20\n",
    "frequency gain_db\n1 0\n2 0\n",
    "frequency gain_db phase_deg\n1 0 -10\n2 zero -20\n",
])
def test_read_sweep_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep_40.dat"
    path.write_text(text)
    with pytest.raises(Exception):
        sweep.read_sweep(path)


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        sweep.read_sweep(tmp_path / "sweep_40.dat")
