"""Settled output phase and wake-up time after power-down release, from tran.dat."""

import numpy as np

import wavefile
from wavefile import WaveError

TARGET_DEG = -90.0
SETTLED_PERIODS = 2
BAND_DEG = 2.0
STEPS_PER_PERIOD = 16
MIN_GAIN = 0.5


def release_time(time, pd):
    level = 0.5 * (pd.max() + pd.min())
    rising, falling = wavefile.crossings(time, pd, level)
    if len(falling) != 1:
        raise WaveError(f"pd falls {len(falling)} times, expected once")
    if np.any(rising > falling[0]):
        raise WaveError("pd rises again after its falling edge")
    return falling[0]


def measure(folder):
    return settled_phase(folder / "tran.dat")


def settled_phase(path):
    wave = wavefile.read(path, ["vin", "vout", "pd"])
    time = wave["time"]
    hertz = wavefile.frequency(time, wave["vin"])
    period = 1 / hertz
    release = release_time(time, wave["pd"])

    # one-period windows wholly after the release
    after = (time[-1] - release) / period
    if after < SETTLED_PERIODS:
        raise WaveError(f"{path}: {after:.2f} periods of vin after pd falls, "
                        f"need at least {SETTLED_PERIODS}")
    times, phases, gains = wavefile.demodulated_phase(
        time, wave["vin"], wave["vout"], hertz, release, STEPS_PER_PERIOD)

    # settled phase over the last periods of the run
    last = times >= time[-1] - (SETTLED_PERIODS - 0.5) * period
    if not np.all(np.isfinite(gains[last])) or np.min(gains[last]) < MIN_GAIN:
        raise WaveError(f"{path}: the output tone is under {MIN_GAIN} of the input's "
                        f"at the end of the run")
    settled = wavefile.mean_phase(phases[last])

    # The wake-up ends where the readings leave the band for the last time,
    # interpolated between the two readings either side of that exit. The
    # deviation falls faster than linearly there, so the estimate errs late.
    deviation = np.abs(wavefile.difference(phases, settled))
    deviation[~np.isfinite(deviation)] = 180.0
    outside = np.flatnonzero(deviation > BAND_DEG)
    if len(outside) and outside[-1] == len(phases) - 1:
        raise WaveError(f"{path}: output phase has not settled by the end of the run")
    if len(outside):
        index = outside[-1]
        share = (deviation[index] - BAND_DEG) / (deviation[index] - deviation[index + 1])
        settling = times[index] + share * (times[index + 1] - times[index])
    else:
        settling = times[0]

    return {
        "phase_deg": settled,
        "phase_err_deg": abs(float(wavefile.difference(settled, TARGET_DEG))),
        "wakeup_us": (settling - release) * 1e6,
    }


if __name__ == "__main__":
    wavefile.main(measure)
