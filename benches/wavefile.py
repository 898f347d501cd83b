"""Reader for ngspice wrdata files and the crossing helpers shared by the post scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def run_dir(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        raise WaveError("usage: python3 benches/SCRIPT.py [DIR]")
    if arguments:
        return Path(arguments[0])
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def read(path, names, scale="time"):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # header
    header_line, header = lines[0]
    if header[0] != scale:
        raise WaveError(f"{path}:{header_line}: first column is '{header[0]}', expected '{scale}'")
    for name in names:
        if name not in header:
            raise WaveError(f"{path}: no column '{name}' (has {' '.join(header)})")

    # rows
    width = len(header)
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} values, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}:{lines[1 + first][0]}: {scale} does not increase")

    return {name: data[:, header.index(name)] for name in [scale, *names]}


def crossings(time, values, level=0.0):
    """Rising and falling crossing times of level, by linear interpolation."""
    above = values >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    start, stop = values[change], values[change + 1]
    when = time[change] + (level - start) / (stop - start) * (time[change + 1] - time[change])
    rising = above[change + 1]
    return when[rising], when[~rising]


def frequency(time, values, what="vin"):
    rising, falling = crossings(time, values)
    if len(rising) < 2 or len(falling) < 2:
        raise WaveError(f"{what} has too few zero crossings to give its frequency")
    periods = len(rising) - 1 + len(falling) - 1
    return periods / (rising[-1] - rising[0] + falling[-1] - falling[0])


def wrap(phase):
    """Phase in degrees, wrapped into (-360, 0]."""
    phase = -np.mod(-np.asarray(phase, dtype=float), 360.0)
    return np.where(phase <= -360.0, phase + 360.0, phase) + 0.0


def difference(phase, reference):
    """Signed phase difference in degrees, wrapped into [-180, 180)."""
    return np.mod(np.asarray(phase) - reference + 180.0, 360.0) - 180.0


def mean_phase(phases):
    # Average on the circle so readings either side of a wrap point do not cancel.
    radians = np.radians(phases)
    return float(wrap(math.degrees(math.atan2(np.mean(np.sin(radians)), np.mean(np.cos(radians))))))


def phase_readings(time, vin, vout, hertz):
    """Output phase against the input at every output zero crossing, as (times, degrees)."""
    times, phases = [], []
    for inputs, outputs in zip(crossings(time, vin), crossings(time, vout)):
        latest = np.searchsorted(inputs, outputs, side="right") - 1
        known = latest >= 0
        times.append(outputs[known])
        phases.append(wrap(-360.0 * hertz * (outputs[known] - inputs[latest[known]])))
    times, phases = np.concatenate(times), np.concatenate(phases)
    order = np.argsort(times, kind="stable")
    return times[order], phases[order]


def running_integral(time, values):
    """Trapezoidal integral of values from the first sample to each sample."""
    return np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])


def integral_at(time, values, cumulative, at):
    """Integral of the linearly interpolated values from the first sample to each time in at."""
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    left = time[index]
    share = at - left
    slope = (values[index + 1] - values[index]) / (time[index + 1] - left)
    return cumulative[index] + share * (values[index] + 0.5 * slope * share)


def fundamental(time, values, hertz, starts):
    """Complex amplitude of the fundamental over one period of hertz from each start."""
    angle = 2 * math.pi * hertz * time
    stops = starts + 1 / hertz
    parts = []
    for carrier in (np.cos(angle), np.sin(angle)):
        product = values * carrier
        cumulative = running_integral(time, product)
        parts.append(integral_at(time, product, cumulative, stops)
                     - integral_at(time, product, cumulative, starts))
    return 2 * hertz * (parts[0] - 1j * parts[1])


def demodulated_phase(time, vin, vout, hertz, start, steps_per_period=16):
    """Phase of the fundamental of vout against that of vin over one-period
    windows from start on, as (centres, degrees, gains). The windows slide by
    1 / steps_per_period of a period and end by the last sample."""
    period = 1 / hertz
    step = period / steps_per_period
    count = int(math.floor((time[-1] - start - period) / step * (1 + 1e-12))) + 1
    if count < 1:
        return np.empty(0), np.empty(0), np.empty(0)
    starts = start + step * np.arange(count)
    inputs = fundamental(time, vin, hertz, starts)
    outputs = fundamental(time, vout, hertz, starts)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = outputs / inputs
    return starts + 0.5 * period, wrap(np.degrees(np.angle(ratio))), np.abs(ratio)


def main(measure, folder=run_dir):
    """Run measure(folder()) and print its figures, or exit non-zero with no figure at all."""
    script = Path(sys.argv[0]).stem
    try:
        figures = measure(folder())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise WaveError(f"{name} is not a finite number")
    except WaveError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
