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

    # already in the band in the first window, whose centre is half a period after the release
    assert result.figures["wakeup_us"] == pytest.approx(0.5 * PERIOD * 1e6, abs=0.01)


def test_output_offset_averages_out(waves, tmp_path):
    # 1 % offset moves rising and falling readings 0.57 degrees apart each way
    record(waves, tmp_path / "tran.dat", steady(60), offset=0.005)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["phase_deg"] == pytest.approx(-60, abs=0.01)


def settling(tau, final=90.0, start=150.0):
    """Lag start in power-down, then settling to final with time constant tau."""
    def lag(time):
        return np.where(time < RELEASE, start, final + (start - final) * np.exp(-(time - RELEASE) / tau))
    return lag


@pytest.mark.parametrize("tau", [30e-6, 60e-6])
def test_wakeup(waves, tmp_path, tau):
    # within 2 degrees after tau ln(30)
    record(waves, tmp_path / "tran.dat", settling(tau), periods=20)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    expected = tau * math.log(30) * 1e6
    assert result.figures["wakeup_us"] == pytest.approx(expected, abs=PERIOD / 8 * 1e6)
    assert result.figures["phase_deg"] == pytest.approx(-90, abs=0.01)
    assert result.figures["phase_err_deg"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_wakeup_with_offset(waves, tmp_path, offset):
    # 20 mV on a 0.5 V output: zero-crossing readings alternate by about 4.6 degrees
    tau = 30e-6
    record(waves, tmp_path / "tran.dat", settling(tau, final=90.67), offset=offset)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    expected = tau * math.log(30) * 1e6
    assert result.figures["phase_deg"] == pytest.approx(-90.67, abs=0.01)
    assert result.figures["phase_err_deg"] == pytest.approx(0.67, abs=0.01)
    assert result.figures["wakeup_us"] == pytest.approx(expected, abs=PERIOD / 8 * 1e6)


def test_offset_leaves_wakeup(waves, tmp_path):
    wakeups = []
    for offset in (0.0, 0.02):
        folder = tmp_path / f"offset_{offset}"
        folder.mkdir()
        record(waves, folder / "tran.dat", settling(30e-6), offset=offset)
        result = waves.run("phase", folder)
        assert result.code == 0, result.stderr
        wakeups.append(result.figures["wakeup_us"])
    assert wakeups[1] == pytest.approx(wakeups[0], abs=0.05)


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_last_exit_counts(waves, tmp_path, order):
    # two excursions after settling, 20 and 8 degrees; the wake-up ends after the later one
    kicks = [(5 * PERIOD, 20.0), (9 * PERIOD, 8.0)]
    if order == "small first":
        kicks = [(5 * PERIOD, 8.0), (9 * PERIOD, 20.0)]
    tau = 20e-6

    def lag(time):
        total = settling(tau)(time)
        for start, size in kicks:
            total = total + np.where(time >= start, size * np.exp(-(time - start) / tau), 0.0)
        return total

    record(waves, tmp_path / "tran.dat", lag, periods=16)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    start, size = kicks[-1]
    earliest = (start - RELEASE + tau * math.log(size / 2)) * 1e6
    assert earliest <= result.figures["wakeup_us"] <= earliest + 0.5 * PERIOD * 1e6


def test_readings_before_release_ignored(waves, tmp_path):
    # settled long before a late release, so the wake-up counts from the release only
    release = 9.1 * PERIOD
    time = waves.uneven_time(14 * PERIOD, PERIOD / 200)
    pd = np.where(time < release, 3.3, 0.0)
    record(waves, tmp_path / "tran.dat", steady(90), pd=pd)
    result = waves.run("phase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["wakeup_us"] == pytest.approx(0.5 * PERIOD * 1e6, abs=0.01)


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


@pytest.mark.parametrize("periods", [3.2, 4.0])
def test_too_short_after_release(waves, tmp_path, periods):
    # 0.9 periods after the release holds no window, 1.7 no settled phase
    record(waves, tmp_path / "tran.dat", steady(90), periods=periods)
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "periods of vin after pd falls" in result.stderr


def test_dead_output_fails(waves, tmp_path):
    time = record(waves, tmp_path / "tran.dat", steady(90))
    wave = np.loadtxt(tmp_path / "tran.dat", skiprows=1)
    waves.write(tmp_path / "tran.dat", {"time": time, "vin": wave[:, 1],
                                        "vout": 0.02 + 1e-4 * np.sin(2 * math.pi * HERTZ * time),
                                        "pd": wave[:, 3]})
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "output tone" in result.stderr


def test_missing_file(waves, tmp_path):
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "tran.dat" in result.stderr


@pytest.mark.parametrize("column", ["vin", "vout", "pd"])
def test_missing_column(waves, tmp_path, column):
    record(waves, tmp_path / "tran.dat", steady(90))
    waves.drop_column(tmp_path / "tran.dat", column)
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert f"no column '{column}'" in result.stderr


def test_garbled_line(waves, tmp_path):
    record(waves, tmp_path / "tran.dat", steady(90))
    waves.garble(tmp_path / "tran.dat", line=1000, text="1.0e-04  0.1  0.2")
    result = waves.run("phase", tmp_path)
    assert result.failed()
    assert "tran.dat:1001" in result.stderr
