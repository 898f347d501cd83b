import math

import numpy as np
import pytest

HERTZ = 13.7e3
PERIOD = 1 / HERTZ


def record(waves, path, harmonics=None, periods=10, seed=1, before=None):
    """Sine through a 90-degree lag with relative harmonics {order: amplitude}, written to path.

    before = (time, {order: amplitude}) adds extra harmonics up to that time only.
    """
    time = waves.uneven_time(periods * PERIOD, PERIOD / 150, seed)
    angle = 2 * math.pi * HERTZ * time
    vin = 0.5 * np.sin(angle)
    vout = 0.02 + 0.5 * np.sin(angle - math.pi / 2)
    for order, amplitude in (harmonics or {}).items():
        vout += 0.5 * amplitude * np.sin(order * (angle - math.pi / 2) + 0.7 * order)
    if before:
        until, extra = before
        for order, amplitude in extra.items():
            vout += np.where(time < until, 0.5 * amplitude * np.sin(order * angle), 0.0)
    waves.write(path, {"time": time, "vin": vin, "vout": vout})


def pair(waves, folder, low, high):
    record(waves, folder / "thd_lo.dat", low, seed=1)
    record(waves, folder / "thd_hi.dat", high, seed=2)
    return waves.run("thd", folder)


def test_known_harmonics(waves, tmp_path):
    result = pair(waves, tmp_path, {3: 0.01}, {2: 0.01, 3: 0.01})
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result.figures["thd_hi_dbc"] == pytest.approx(-37.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.01, 0.001), (0.001, 0.01)])
def test_each_file_keeps_its_name(waves, tmp_path, low, high):
    result = pair(waves, tmp_path, {3: low}, {3: high})
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] == pytest.approx(20 * math.log10(low), abs=0.1)
    assert result.figures["thd_hi_dbc"] == pytest.approx(20 * math.log10(high), abs=0.1)


def test_resolves_minus_80(waves, tmp_path):
    result = pair(waves, tmp_path, {}, {3: 1e-4})
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] < -100
    assert result.figures["thd_hi_dbc"] == pytest.approx(-80.0, abs=0.5)


def test_counts_harmonics_two_to_nine(waves, tmp_path):
    result = pair(waves, tmp_path, {2: 0.01, 9: 0.01, 10: 0.05, 13: 0.05}, {9: 0.01})
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] == pytest.approx(-37.0, abs=0.1)
    assert result.figures["thd_hi_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_uses_last_four_periods(waves, tmp_path):
    # distortion that ends 4.2 periods before the end must not be seen
    until = 10 * PERIOD - 4.2 * PERIOD
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01}, before=(until, {2: 0.1}))
    # and distortion that ends 3.8 periods before the end must
    until = 10 * PERIOD - 3.8 * PERIOD
    record(waves, tmp_path / "thd_hi.dat", {3: 0.01}, before=(until, {2: 0.1}))
    result = waves.run("thd", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result.figures["thd_hi_dbc"] > -39.0


def test_missing_file(waves, tmp_path):
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01})
    result = waves.run("thd", tmp_path)
    assert result.failed()
    assert "thd_hi.dat" in result.stderr


def test_missing_column(waves, tmp_path):
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01})
    record(waves, tmp_path / "thd_hi.dat", {3: 0.01})
    waves.drop_column(tmp_path / "thd_hi.dat", "vin")
    result = waves.run("thd", tmp_path)
    assert result.failed()
    assert "vin" in result.stderr


def test_garbled_line(waves, tmp_path):
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01})
    record(waves, tmp_path / "thd_hi.dat", {3: 0.01})
    waves.garble(tmp_path / "thd_lo.dat", line=400)
    result = waves.run("thd", tmp_path)
    assert result.failed()
    assert "thd_lo.dat:401" in result.stderr


def test_too_few_crossings(waves, tmp_path):
    time = waves.uneven_time(10 * PERIOD, PERIOD / 150)
    flat = {"time": time, "vin": 0.1 + 0 * time, "vout": np.sin(2 * math.pi * HERTZ * time)}
    waves.write(tmp_path / "thd_lo.dat", flat)
    record(waves, tmp_path / "thd_hi.dat", {3: 0.01})
    result = waves.run("thd", tmp_path)
    assert result.failed()
    assert "crossings" in result.stderr


def test_record_too_short(waves, tmp_path):
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01})
    record(waves, tmp_path / "thd_hi.dat", {3: 0.01}, periods=3.5)
    result = waves.run("thd", tmp_path)
    assert result.failed()


def test_crowded_samples(waves, tmp_path):
    # breakpoint-like pairs 10 ps apart, the second off by 1e-6 of solver noise
    record(waves, tmp_path / "thd_lo.dat", {3: 0.001})
    record(waves, tmp_path / "thd_hi.dat", {3: 0.001})
    data = np.loadtxt(tmp_path / "thd_lo.dat", skiprows=1)
    rows = np.arange(10, len(data) - 10, 37)
    extra = data[rows] + [1e-11, 0, 1e-6]
    data = np.vstack([data, extra])
    data = data[np.argsort(data[:, 0])]
    waves.write(tmp_path / "thd_lo.dat", {"time": data[:, 0], "vin": data[:, 1], "vout": data[:, 2]})
    result = waves.run("thd", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["thd_lo_dbc"] == pytest.approx(-60.0, abs=0.1)


def test_coarse_record_fails(waves, tmp_path):
    record(waves, tmp_path / "thd_lo.dat", {3: 0.01})
    time = waves.uneven_time(10 * PERIOD, PERIOD / 20)
    angle = 2 * math.pi * HERTZ * time
    waves.write(tmp_path / "thd_hi.dat", {"time": time, "vin": np.sin(angle), "vout": np.sin(angle)})
    result = waves.run("thd", tmp_path)
    assert result.failed()
    assert "maximum step" in result.stderr
