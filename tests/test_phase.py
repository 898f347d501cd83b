import math

import numpy as np
import pytest

HERTZ = 20e3
PERIOD = 1 / HERTZ
RELEASE = 2.3 * PERIOD


def record(waves, path, lag, periods=14, offset=0.0, pd=None):
    """Input sine and an output lagging by lag(time) degrees, pd released at RELEASE."""
    time = waves.uneven_time(periods * PERIOD, PERIOD / 200)
    angle = 2 * math.pi * HERTZ * time
    vout = offset + 0.5 * np.sin(angle - np.radians(lag(time)))
    if pd is None:
        pd = np.interp(time, [0, RELEASE - 5e-6, RELEASE + 5e-6, 1], [3.3, 3.3, 0.0, 0.0])
    waves.write(path, {"time": time, "vin": 0.5 * np.sin(angle), "vout": vout, "pd": pd})
    return time


def steady(degrees):
    return lambda time: degrees + 0 * time


@pytest.mark.parametrize("lag, phase, error", [(90, -90, 0), (60, -60, 30), (-30, -330, 120)])
def test_known_phase(waves, tmp_path, lag, phase, error):
    record(waves, tmp_path / "tran.dat", steady(lag))
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["phase_deg"] == pytest.approx(phase, abs=0.01)
    assert result.figures["phase_err_deg"] == pytest.approx(error, abs=0.01)
    assert 0 <= result.figures["wakeup_us"] <= 0.5 * PERIOD * 1e6


def test_output_offset_averages_out(waves, tmp_path):
    # 1 % offset moves rising and falling readings 0.57 degrees apart each way
    record(waves, tmp_path / "tran.dat", steady(60), offset=0.005)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["phase_deg"] == pytest.approx(-60, abs=0.01)


def test_wakeup(waves, tmp_path):
    # lag 150 in power-down, then settling to 90 with tau = 30 us: within 2 degrees after tau * ln(30)
    tau = 30e-6

    def lag(time):
        return np.where(time < RELEASE, 150.0, 90 + 60 * np.exp(-(time - RELEASE) / tau))

    record(waves, tmp_path / "tran.dat", lag)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    expected = tau * math.log(30) * 1e6
    assert expected <= result.figures["wakeup_us"] <= expected + 0.5 * PERIOD * 1e6
    assert result.figures["phase_deg"] == pytest.approx(-90, abs=0.01)
    assert result.figures["phase_err_deg"] == pytest.approx(0, abs=0.01)


def test_readings_before_release_ignored(waves, tmp_path):
    # settled long before a late release, so the wake-up counts from the release only
    release = 9.1 * PERIOD
    time = waves.uneven_time(14 * PERIOD, PERIOD / 200)
    pd = np.where(time < release, 3.3, 0.0)
    record(waves, tmp_path / "tran.dat", steady(90), pd=pd)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    first = np.ceil((release * HERTZ - 0.25) * 2) / 2 + 0.25
    assert result.figures["wakeup_us"] == pytest.approx((first / HERTZ - release) * 1e6, abs=0.1)


def test_not_settled_fails(waves, tmp_path):
    record(waves, tmp_path / "tran.dat", lambda time: 40 + 10 * time * HERTZ)
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "settled" in result.stderr


@pytest.mark.parametrize("edges", [[3.3, 3.3], [0.0, 0.0], [3.3, 0.0, 3.3, 0.0]])
def test_pd_must_fall_once(waves, tmp_path, edges):
    time = waves.uneven_time(14 * PERIOD, PERIOD / 200)
    pd = np.interp(time, np.linspace(0, 14 * PERIOD, len(edges)), edges)
    record(waves, tmp_path / "tran.dat", steady(90), pd=pd)
    assert waves.run("phase", tmp_path).failed()


def test_missing_file(waves, tmp_path):
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "tran.dat" in result.stderr


def test_missing_column(waves, tmp_path):
    record(waves, tmp_path / "tran.dat", steady(90))
    waves.drop_column(tmp_path / "tran.dat", "pd")
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "pd" in result.stderr


def test_garbled_line(waves, tmp_path):
    record(waves, tmp_path / "tran.dat", steady(90))
    waves.garble(tmp_path / "tran.dat", line=1000, text="1.0e-04  0.1  0.2")
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "tran.dat:1001" in result.stderr
