import math

import numpy as np
import pytest

HERTZ = 40e3
PERIOD = 1 / HERTZ
EDGE = 50e-9
VDDD = 1.2


def record(waves, path, lag, input_delay=0.0, output_delay=0.0, periods=6.3):
    """Sines lagging by lag degrees and the XOR of their comparators, each with its own delay."""
    stop = periods * PERIOD
    shift = lag / 360 * PERIOD
    omega = 2 * math.pi * HERTZ

    # samples on every comparator edge and its ramp ends
    halves = np.arange(-2, 2 * periods + 2) * PERIOD / 2
    edges = np.concatenate([halves + input_delay, halves + shift + output_delay])
    edges = np.concatenate([edges - EDGE / 2, edges, edges + EDGE / 2])
    time = np.union1d(waves.uneven_time(stop, PERIOD / 200), edges[(edges > 0) & (edges < stop)])

    # comparators with a linear ramp of EDGE through each zero crossing
    def comparator(delay):
        return np.clip(0.5 + np.sin(omega * (time - delay)) / (omega * EDGE), 0, 1)

    first, second = comparator(input_delay), comparator(shift + output_delay)
    waves.write(path, {
        "time": time,
        "vin": 0.5 * np.sin(omega * time),
        "vout": 0.5 * np.sin(omega * time - math.radians(lag)),
        "xor": VDDD * (first + second - 2 * first * second),
    })


def degrees_to_seconds(degrees):
    return degrees / 360 * PERIOD


@pytest.mark.parametrize("lag, delays, analog, xor", [
    (45, {}, 45, 45),
    (135, {}, 135, 135),
    (45, {"output_delay": degrees_to_seconds(2)}, 45, 47),
    (45, {"input_delay": degrees_to_seconds(2)}, 45, 43),
    (135, {"output_delay": degrees_to_seconds(2)}, 135, 137),
    (135, {"input_delay": degrees_to_seconds(2)}, 135, 133),
    (-60, {}, 60, 60),
])
def test_known_phase(waves, tmp_path, lag, delays, analog, xor):
    record(waves, tmp_path / "testmode.dat", lag, **delays)
    result = waves.run("xorphase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["phase_analog_deg"] == pytest.approx(analog, abs=0.01)
    assert result.figures["phase_xor_deg"] == pytest.approx(xor, abs=0.01)
    assert result.figures["xor_err_deg"] == pytest.approx(abs(xor - analog), abs=0.01)


def test_uses_last_two_periods(waves, tmp_path):
    # the output lag moves from 90 to 45 more than two input periods before the end
    periods = 6.3
    change = (periods - 2.9) * PERIOD
    record(waves, tmp_path / "late.dat", 45, periods=periods)
    record(waves, tmp_path / "early.dat", 90, periods=periods)
    late = np.loadtxt(tmp_path / "late.dat", skiprows=1)
    early = np.loadtxt(tmp_path / "early.dat", skiprows=1)
    header = (tmp_path / "late.dat").read_text().splitlines()[0]
    early = early[early[:, 0] < change]
    late = late[late[:, 0] >= change]
    merged = np.vstack([early, late])
    waves.write(tmp_path / "testmode.dat", {name: merged[:, index]
                                            for index, name in enumerate(header.split())})
    result = waves.run("xorphase", tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["phase_analog_deg"] == pytest.approx(45, abs=0.01)
    assert result.figures["phase_xor_deg"] == pytest.approx(45, abs=0.01)


def test_xor_never_high_fails(waves, tmp_path):
    record(waves, tmp_path / "testmode.dat", 45)
    data = np.loadtxt(tmp_path / "testmode.dat", skiprows=1)
    waves.write(tmp_path / "testmode.dat", {"time": data[:, 0], "vin": data[:, 1],
                                            "vout": data[:, 2], "xor": 0 * data[:, 3]})
    assert waves.run("xorphase", tmp_path).failed()


def test_too_short_fails(waves, tmp_path):
    record(waves, tmp_path / "testmode.dat", 45, periods=1.5)
    assert waves.run("xorphase", tmp_path).failed()


def test_missing_file(waves, tmp_path):
    result = waves.run("xorphase", tmp_path)
    assert result.failed()
    assert "testmode.dat" in result.stderr


def test_missing_column(waves, tmp_path):
    record(waves, tmp_path / "testmode.dat", 45)
    waves.drop_column(tmp_path / "testmode.dat", "xor")
    result = waves.run("xorphase", tmp_path)
    assert result.failed()
    assert "xor" in result.stderr


def test_garbled_line(waves, tmp_path):
    record(waves, tmp_path / "testmode.dat", 45)
    waves.garble(tmp_path / "testmode.dat", line=700, text="1.0e-05  0.1  0.2  nan")
    result = waves.run("xorphase", tmp_path)
    assert result.failed()
    assert "testmode.dat:701" in result.stderr
