"""Zero-crossing lag of vout against vin over whole periods, rising and falling crossings paired."""

import numpy as np

import wavefile
from wavefile import WaveError

# readings of two successive whole periods must agree this well, or the tone has not settled
SETTLED_DEG = 0.005
MIN_GAIN = 0.5


def wrap(degrees, centre):
    """Degrees wrapped into [centre - 180, centre + 180)."""
    return np.mod(np.asarray(degrees, dtype=float) - centre + 180.0, 360.0) + centre - 180.0


def matching(crossings_in, crossings_out, periods, centre):
    """Lag in degrees from each input crossing to the one output crossing of the
    same direction inside a window of one period centred on the expected lag."""
    starts = crossings_in + (centre - 180.0) / 360.0 * periods
    first = np.searchsorted(crossings_out, starts, side="left")
    last = np.searchsorted(crossings_out, starts + periods, side="left")
    if np.any(last - first != 1):
        index = int(np.flatnonzero(last - first != 1)[0])
        raise WaveError(f"vout crosses {last[index] - first[index]} times in the period after "
                        f"the vin crossing at {crossings_in[index]:.6g} s")
    return 360.0 * (crossings_out[first] - crossings_in) / periods


def period_lags(time, vin, vout, centre=90.0):
    """Lag of vout behind vin in degrees, wrapped about centre, for each whole
    period of vin from one rising crossing to the next. Each period's reading is
    the mean of its rising and its falling crossing lag, so a DC offset on vout,
    which moves the two the opposite way, cancels."""
    in_rising, in_falling = wavefile.crossings(time, vin)
    out_rising, out_falling = wavefile.crossings(time, vout)
    if len(in_rising) < 2:
        raise WaveError(f"vin has {len(in_rising)} rising zero crossings, need at least 2")
    starts, stops = in_rising[:-1], in_rising[1:]
    periods = stops - starts
    first = np.searchsorted(in_falling, starts, side="right")
    last = np.searchsorted(in_falling, stops, side="left")
    if np.any(last - first != 1):
        raise WaveError("vin does not fall exactly once in each period")
    falls = in_falling[first]

    # only periods whose windows on vout lie inside the record
    reach = (centre + 180.0) / 360.0 * periods
    inside = (starts + (centre - 180.0) / 360.0 * periods >= time[0]) & (falls + reach <= time[-1])
    if np.count_nonzero(inside) == 0:
        raise WaveError("no whole period of vin with its output crossings inside the record")
    starts, falls, periods = starts[inside], falls[inside], periods[inside]

    rising = wrap(matching(starts, out_rising, periods, centre), centre)
    falling = rising + wrap(matching(falls, out_falling, periods, centre) - rising, 0.0)
    return starts, wrap(0.5 * (rising + falling), centre)


def settled_lag(time, vin, vout, centre=90.0):
    """Lag over the last whole period, once the last two periods agree within
    SETTLED_DEG and the output swings at least MIN_GAIN of the input."""
    starts, lags = period_lags(time, vin, vout, centre)
    if len(lags) < 2:
        raise WaveError(f"{len(lags)} whole period of vin in the record, need at least 2")
    change = abs(float(lags[-1] - lags[-2]))
    if change > SETTLED_DEG:
        raise WaveError(f"not settled: the last two periods read {lags[-2]:.4f} and "
                        f"{lags[-1]:.4f} degrees")
    last = time >= starts[-2]
    gain = np.ptp(vout[last]) / np.ptp(vin[last])
    if not gain >= MIN_GAIN:
        raise WaveError(f"vout swings {gain:.3g} of vin over the last two periods")
    return float(lags[-1])


def read(path, centre=90.0):
    wave = wavefile.read(path, ["vin", "vout"])
    try:
        return settled_lag(wave["time"], wave["vin"], wave["vout"], centre)
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None
