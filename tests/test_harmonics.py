import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, Result

HERTZ = 7.2e3
PERIOD = 1 / HERTZ


def record(waves, path, harmonics=None, amplitude=0.5, scale=1.0, seed=1):
    """vin of the given amplitude, vout lagging 90 degrees with relative harmonics {order: amplitude}."""
    time = waves.uneven_time(8 * PERIOD, PERIOD / 150, seed)
    angle = 2 * math.pi * HERTZ * time
    vin = amplitude * np.sin(angle)
    vout = np.sin(angle - math.pi / 2)
    for order, share in (harmonics or {}).items():
        vout += share * np.sin(order * (angle - math.pi / 2) + 0.4 * order)
    waves.write(path, {"time": time, "vin": vin, "vout": scale * vout})


def run(folder, *arguments):
    command = [sys.executable, str(ROOT / "benches" / "harmonics.py"), *arguments]
    environment = {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}
    return Result(subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                                 env=environment))


def test_known_harmonics(waves, tmp_path):
    record(waves, tmp_path / "loop.dat", {3: 0.01, 5: 0.001})
    result = run(tmp_path, "loop")
    assert result.code == 0, result.stderr
    assert result.figures["loop_hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result.figures["loop_thd_dbc"] == pytest.approx(-39.957, abs=0.05)
    assert result.figures["loop_vin_vpp"] == pytest.approx(1.0, abs=0.002)


def test_current_scale_does_not_matter(waves, tmp_path):
    record(waves, tmp_path / "quad.dat", {3: 0.003}, scale=4e-8)
    result = run(tmp_path, "quad")
    assert result.code == 0, result.stderr
    assert result.figures["quad_hd3_dbc"] == pytest.approx(20 * math.log10(0.003), abs=0.05)


def test_second_harmonic_is_not_hd3(waves, tmp_path):
    record(waves, tmp_path / "even.dat", {2: 0.01})
    result = run(tmp_path, "even")
    assert result.code == 0, result.stderr
    assert result.figures["even_thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result.figures["even_hd3_dbc"] < -90


@pytest.mark.parametrize("first, second", [(0.01, 0.001), (0.001, 0.01)])
def test_each_record_keeps_its_name(waves, tmp_path, first, second):
    record(waves, tmp_path / "one.dat", {3: first}, seed=1)
    record(waves, tmp_path / "two.dat", {3: second}, seed=2)
    result = run(tmp_path, "one", "two")
    assert result.code == 0, result.stderr
    assert result.figures["one_hd3_dbc"] == pytest.approx(20 * math.log10(first), abs=0.05)
    assert result.figures["two_hd3_dbc"] == pytest.approx(20 * math.log10(second), abs=0.05)


@pytest.mark.parametrize("power, slope", [(2, 2.0), (-1, -1.0)])
def test_law(waves, tmp_path, power, slope):
    # HD3 proportional to the input amplitude to the given power
    amplitudes = [0.3, 0.375, 0.45, 0.5, 0.6]
    stems = []
    for index, amplitude in enumerate(amplitudes):
        stem = f"amp_{index}"
        record(waves, tmp_path / f"{stem}.dat", {3: 0.003 * (amplitude / 0.5) ** power},
               amplitude=amplitude, seed=index + 1)
        stems.append(stem)
    result = run(tmp_path, "--law", *stems)
    assert result.code == 0, result.stderr
    assert result.figures["hd3_law_db_per_db"] == pytest.approx(slope, abs=0.02)
    assert result.figures["amp_4_vin_vpp"] == pytest.approx(1.2, abs=0.003)


def test_law_needs_three_records(waves, tmp_path):
    record(waves, tmp_path / "a.dat", {3: 0.01}, amplitude=0.3)
    record(waves, tmp_path / "b.dat", {3: 0.02}, amplitude=0.6)
    assert run(tmp_path, "--law", "a", "b").failed()


def test_law_needs_a_spread_of_amplitude(waves, tmp_path):
    for index, share in enumerate([0.01, 0.011, 0.012]):
        record(waves, tmp_path / f"r{index}.dat", {3: share}, seed=index + 1)
    result = run(tmp_path, "--law", "r0", "r1", "r2")
    assert result.failed()
    assert "span" in result.stderr


def test_missing_record(waves, tmp_path):
    record(waves, tmp_path / "here.dat", {3: 0.01})
    result = run(tmp_path, "here", "gone")
    assert result.failed()
    assert "gone.dat" in result.stderr


def test_garbled_record(waves, tmp_path):
    record(waves, tmp_path / "bad.dat", {3: 0.01})
    waves.garble(tmp_path / "bad.dat", line=300)
    result = run(tmp_path, "bad")
    assert result.failed()
    assert "bad.dat:301" in result.stderr


def test_missing_column(waves, tmp_path):
    record(waves, tmp_path / "cut.dat", {3: 0.01})
    waves.drop_column(tmp_path / "cut.dat", "vout")
    result = run(tmp_path, "cut")
    assert result.failed()
    assert "vout" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["--law"], ["--slope", "x"], ["x", "x"]])
def test_bad_arguments(waves, tmp_path, arguments):
    record(waves, tmp_path / "x.dat", {3: 0.01})
    assert run(tmp_path, *arguments).failed()
