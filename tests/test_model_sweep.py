import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_sweep  # noqa: E402
from model import BenchError  # noqa: E402


def command_log(path, values):
    path.write_text("\n".join(f"f90_transistor_{tag}_khz = {value}" for tag, value in values.items())
                    + "\nf90_err_pct = 0.3\n")
    return path


def test_transistor_points(tmp_path):
    log = command_log(tmp_path / "command.log", {"lo": 5.43, "mid": 21.7, "hi": 72.5})
    assert model_sweep.transistor_points(log) == {0.04: 5430.0, 0.1265: 21700.0, 0.4: 72500.0}


def test_transistor_points_missing(tmp_path):
    log = command_log(tmp_path / "command.log", {"lo": 5.43, "hi": 72.5})
    with pytest.raises(BenchError, match="f90_transistor_mid_khz"):
        model_sweep.transistor_points(log)


def test_guess_is_a_power_law_between_points():
    points = {0.04: 4e3, 0.4: 40e3}
    assert model_sweep.guess(points, 0.04) == pytest.approx(4e3)
    assert model_sweep.guess(points, 0.4 / math.sqrt(10)) == pytest.approx(40e3 / math.sqrt(10))
