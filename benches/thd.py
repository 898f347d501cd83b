"""THD of the differential output at f90, from thd_lo.dat and thd_hi.dat."""

import math

import numpy as np

import wavefile
from wavefile import WaveError

PERIODS = 4
SAMPLES_PER_PERIOD = 256
HARMONICS = range(2, 10)

# The cubic resample below is good to about -90 dBc at this density.
MIN_POINTS_PER_PERIOD = 32


def thin(time, values, gap):
    # Drop samples that crowd their neighbour (breakpoint steps), because a cubic through two
    # nearly coincident samples amplifies the solver's own noise.
    keep = [0]
    for index in range(1, len(time)):
        if time[index] - time[keep[-1]] >= gap:
            keep.append(index)
    if keep[-1] != len(time) - 1:
        keep[-1] = len(time) - 1
    return time[keep], values[keep]


def resample(time, values, grid):
    """Cubic Lagrange interpolation through the four samples around each grid point."""
    index = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = [time[index + offset] for offset in range(4)]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * values[index + j]
    return result


def spectrum(path):
    """Amplitude of vin's fundamental and amplitudes of vout at harmonics 0 to 9,
    over the last PERIODS periods of the record."""
    wave = wavefile.read(path, ["vin", "vout"])
    time = wave["time"]
    hertz = wavefile.frequency(time, wave["vin"])

    # window of whole periods at the end
    span = PERIODS / hertz
    start = time[-1] - span
    if start < time[0]:
        raise WaveError(f"{path}: record is shorter than {PERIODS} periods of vin")
    points = np.count_nonzero(time >= start)
    if points < MIN_POINTS_PER_PERIOD * PERIODS:
        raise WaveError(f"{path}: {points} samples in the last {PERIODS} periods, "
                        f"need {MIN_POINTS_PER_PERIOD * PERIODS} (lower the maximum step)")

    # uniform resample and coherent DFT, harmonic k in bin k * PERIODS
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    count = PERIODS * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(count) / count
    amplitudes = {}
    for name in ("vin", "vout"):
        local_time, local_values = thin(time[first:], wave[name][first:], 0.1 * span / points)
        amplitudes[name] = 2 * np.abs(np.fft.rfft(resample(local_time, local_values, grid))) / count

    vout = amplitudes["vout"]
    if vout[PERIODS] ** 2 <= 1e-12 * np.sum(vout ** 2):
        raise WaveError(f"{path}: no vout at the fundamental")
    return amplitudes["vin"][PERIODS], vout[[k * PERIODS for k in range(max(HARMONICS) + 1)]]


def thd_of(vout):
    """THD in dBc of harmonic amplitudes indexed by order, fundamental at 1."""
    harmonics = sum(vout[k] ** 2 for k in HARMONICS)
    return 10 * math.log10(max(harmonics / vout[1] ** 2, 1e-30))


def thd_dbc(path):
    return thd_of(spectrum(path)[1])


def measure(folder):
    return {
        "thd_lo_dbc": thd_dbc(folder / "thd_lo.dat"),
        "thd_hi_dbc": thd_dbc(folder / "thd_hi.dat"),
    }


if __name__ == "__main__":
    wavefile.main(measure)
