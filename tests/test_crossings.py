import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from wavefile import WaveError  # noqa: E402

HERTZ = 20e3
PERIOD = 1 / HERTZ


def tone(waves, lag, periods=4.3, hertz=HERTZ, offset=0.0, gain=1.0, extra=None):
    """A 0.5 V input sine from zero at t = 0 and an output lagging by lag(time) degrees."""
    time = waves.uneven_time(periods / hertz, 1 / hertz / 250)
    angle = 2 * math.pi * hertz * time
    vout = offset + 0.5 * gain * np.sin(angle - np.radians(lag(time)))
    if extra is not None:
        vout = vout + extra(time)
    return time, 0.5 * np.sin(angle), vout


def steady(degrees):
    return lambda time: degrees + 0 * time


@pytest.mark.parametrize("lag", [90.0, 90.43, 60.0, 135.0, -30.0])
def test_known_lag(waves, lag):
    assert crossings.settled_lag(*tone(waves, steady(lag))) == pytest.approx(lag, abs=0.01)


@pytest.mark.parametrize("hertz, lag", [(10e3, 91.2), (40e3, 88.8)])
def test_period_from_the_input(waves, hertz, lag):
    reading = crossings.settled_lag(*tone(waves, steady(lag), hertz=hertz))
    assert reading == pytest.approx(lag, abs=0.01)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_output_offset_cancels_in_pairs(waves, offset):
    # 20 mV on 0.5 V moves each crossing by 2.3 degrees, rising and falling opposite ways
    time, vin, vout = tone(waves, steady(90.67), offset=offset)
    assert crossings.settled_lag(time, vin, vout) == pytest.approx(90.67, abs=0.01)

    # unpaired, the rising crossings alone would read 2.3 degrees off
    rising_in, rising_out = [crossings.wavefile.crossings(time, wave)[0] for wave in (vin, vout)]
    assert abs(crossings.matching(rising_in, rising_out, PERIOD, 90.0)[-1] - 90.67) > 2.0


def test_input_offset_cancels_in_pairs(waves):
    time, vin, vout = tone(waves, steady(89.5))
    assert crossings.settled_lag(time, vin + 0.02, vout - 0.01) == pytest.approx(89.5, abs=0.01)


def test_wraps_about_the_centre(waves):
    time, vin, vout = tone(waves, steady(-100.0))
    assert crossings.settled_lag(time, vin, vout) == pytest.approx(260.0, abs=0.01)
    assert crossings.settled_lag(time, vin, vout, centre=0.0) == pytest.approx(-100.0, abs=0.01)


def test_reads_each_period(waves):
    lags = crossings.period_lags(*tone(waves, lambda time: 88 + 2e4 * time))[1]
    assert len(lags) == 3
    assert np.all(np.diff(lags) > 0.5)


def test_settling_reads_the_last_period(waves):
    # exp(-2 pi) a period from 10 degrees off: the last two agree within 0.001
    time, vin, vout = tone(waves, lambda time: 90 + 10 * np.exp(-time * 2 * math.pi * HERTZ))
    assert crossings.settled_lag(time, vin, vout) == pytest.approx(90.0, abs=0.001)


def test_not_settled_fails(waves):
    with pytest.raises(WaveError, match="not settled"):
        crossings.settled_lag(*tone(waves, lambda time: 90 + 0.3 * time / PERIOD))


@pytest.mark.parametrize("periods", [1.2, 2.3])
def test_too_few_periods_fail(waves, periods):
    # 1.2 periods hold one rising crossing of vin, 2.3 one whole period with its output crossings
    with pytest.raises(WaveError, match="rising zero crossings|whole period"):
        crossings.settled_lag(*tone(waves, steady(90), periods=periods))


def test_dead_output_fails(waves):
    time, vin, vout = tone(waves, steady(90))
    with pytest.raises(WaveError, match="crosses 0 times"):
        crossings.settled_lag(time, vin, 0 * vout + 0.01)


def test_small_output_fails(waves):
    with pytest.raises(WaveError, match="swings"):
        crossings.settled_lag(*tone(waves, steady(90), gain=0.2))


def test_extra_crossings_fail(waves):
    def ripple(time):
        return 0.05 * np.sin(2 * math.pi * 40 * HERTZ * time)
    with pytest.raises(WaveError, match="crosses 2 times"):
        crossings.settled_lag(*tone(waves, steady(90), extra=ripple))


def test_reads_a_file(waves, tmp_path):
    time, vin, vout = tone(waves, steady(90.3))
    waves.write(tmp_path / "tran.dat", {"time": time, "vin": vin, "vout": vout})
    assert crossings.read(tmp_path / "tran.dat") == pytest.approx(90.3, abs=0.01)


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="tran.dat"):
        crossings.read(tmp_path / "tran.dat")


def test_missing_column(waves, tmp_path):
    time, vin, vout = tone(waves, steady(90))
    waves.write(tmp_path / "tran.dat", {"time": time, "vin": vin})
    with pytest.raises(WaveError, match="no column 'vout'"):
        crossings.read(tmp_path / "tran.dat")


def test_garbled_line(waves, tmp_path):
    time, vin, vout = tone(waves, steady(90))
    waves.write(tmp_path / "tran.dat", {"time": time, "vin": vin, "vout": vout})
    waves.garble(tmp_path / "tran.dat", line=300, text="1.0e-04  0.1  0.2x")
    with pytest.raises(WaveError, match="tran.dat:301"):
        crossings.read(tmp_path / "tran.dat")
