"""Test-mode XOR phase against the analog phase over the last two input periods, from testmode.dat."""

import numpy as np

import wavefile
from wavefile import WaveError

PERIODS = 2


def high_time(time, values, level, start, stop):
    """Time spent above level between start and stop, with linear edges."""
    inside = (time > start) & (time < stop)
    knots = np.concatenate([[start], time[inside], [stop]])
    above = np.interp(knots, time, values) - level
    low, high = above[:-1], above[1:]

    # share of each segment above the level
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where((low >= 0) & (high >= 0), 1.0, 0.0)
        share = np.where((low < 0) & (high >= 0), high / (high - low), share)
        share = np.where((low >= 0) & (high < 0), low / (low - high), share)
    return float(np.sum(share * np.diff(knots)))


def measure(folder):
    path = folder / "testmode.dat"
    wave = wavefile.read(path, ["vin", "vout", "xor"])
    time, vin, vout, xor = wave["time"], wave["vin"], wave["vout"], wave["xor"]
    hertz = wavefile.frequency(time, vin)

    # last two whole input periods
    rising, _ = wavefile.crossings(time, vin)
    if len(rising) < PERIODS + 1:
        raise WaveError(f"{path}: fewer than {PERIODS} whole periods of vin")
    start, stop = rising[-PERIODS - 1], rising[-1]

    # analog phase
    times, phases = wavefile.phase_readings(time, vin, vout, hertz)
    window = (times >= start) & (times < stop)
    if np.count_nonzero(window) < 2:
        raise WaveError(f"{path}: too few vout zero crossings in the last {PERIODS} periods")
    analog = abs(float(wavefile.difference(wavefile.mean_phase(phases[window]), 0.0)))

    # XOR duty
    if xor.max() <= 0:
        raise WaveError(f"{path}: xor never rises above 0 V")
    duty = high_time(time, xor, 0.5 * xor.max(), start, stop) / (stop - start)
    digital = 180.0 * duty

    return {
        "phase_analog_deg": analog,
        "phase_xor_deg": digital,
        "xor_err_deg": abs(digital - analog),
    }


if __name__ == "__main__":
    wavefile.main(measure)
