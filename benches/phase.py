"""Settled output phase and wake-up time after power-down release, from tran.dat."""

import numpy as np

import wavefile
from wavefile import WaveError

TARGET_DEG = -90.0
SETTLED_READINGS = 4
BAND_DEG = 2.0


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
    release = release_time(time, wave["pd"])

    times, phases = wavefile.phase_readings(time, wave["vin"], wave["vout"], hertz)
    after = times > release
    times, phases = times[after], phases[after]
    if len(phases) < SETTLED_READINGS:
        raise WaveError(f"{path}: {len(phases)} phase readings after pd falls, "
                        f"need at least {SETTLED_READINGS}")
    settled = wavefile.mean_phase(phases[-SETTLED_READINGS:])

    # wake-up, from the last reading outside the band
    outside = np.flatnonzero(np.abs(wavefile.difference(phases, settled)) > BAND_DEG)
    if len(outside) and outside[-1] == len(phases) - 1:
        raise WaveError(f"{path}: output phase has not settled by the end of the run")
    first = outside[-1] + 1 if len(outside) else 0

    return {
        "phase_deg": settled,
        "phase_err_deg": abs(float(wavefile.difference(settled, TARGET_DEG))),
        "wakeup_us": (times[first] - release) * 1e6,
    }


if __name__ == "__main__":
    wavefile.main(measure)
