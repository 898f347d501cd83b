import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wavefile  # noqa: E402
from wavefile import WaveError  # noqa: E402

GOOD = """ time            vin             vout            pd
 0.00000000e+00  0.00000000e+00  1.00000000e-01  3.30000000e+00
 1.00000000e-09  6.28318529e-05  1.00000000e-01  3.30000000e+00
 3.50000000e-09  2.19911486e-04 -2.50000000e-01  0.00000000e+00

"""


def write(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    wave = wavefile.read(write(tmp_path, GOOD), ["vout", "vin"])
    assert set(wave) == {"time", "vin", "vout"}
    assert wave["time"] == pytest.approx([0, 1e-9, 3.5e-9])
    assert wave["vout"] == pytest.approx([0.1, 0.1, -0.25])


def replace(line, old, new):
    lines = GOOD.splitlines()
    lines[line] = lines[line].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD.splitlines()[0] + "\n", "data rows"),
    (replace(0, "time", "frequency"), "'time'"),
    (replace(0, "vout", "vx"), "no column 'vout'"),
    (replace(2, "  3.30000000e+00", ""), ":3: 3 values"),
    (replace(2, "3.30000000e+00", "3.3 1.0"), ":3: 5 values"),
    (replace(2, "6.28318529e-05", "6.28318529e-0S"), ":3: not a number"),
    (replace(3, "-2.50000000e-01", "nan"), ":4: NaN"),
    (replace(3, "-2.50000000e-01", "inf"), ":4: NaN"),
    (replace(3, "3.50000000e-09", "1.00000000e-09"), ":4: time does not increase"),
    (replace(3, "3.50000000e-09", "5.00000000e-10"), ":4: time does not increase"),
])
def test_rejects(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        wavefile.read(write(tmp_path, text), ["vin", "vout"])


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        wavefile.read(tmp_path / "none.dat", ["vin"])


def test_crossings_on_uneven_steps(waves):
    hertz = 20e3
    time = waves.uneven_time(5 / hertz, 1 / hertz / 100)
    rising, falling = wavefile.crossings(time, 0.3 + np.sin(2 * math.pi * hertz * time))
    shift = math.asin(0.3) / (2 * math.pi * hertz)

    # linear interpolation off the inflection point is good to a few ns here
    assert rising == pytest.approx(np.arange(1, 6) / hertz - shift, abs=5e-9)
    assert falling == pytest.approx((np.arange(0, 5) + 0.5) / hertz + shift, abs=5e-9)
    assert wavefile.frequency(time, np.sin(2 * math.pi * hertz * time)) == pytest.approx(hertz, rel=1e-6)


def test_wrap_and_mean():
    assert wavefile.wrap([0, -360, 10, -725, -90]) == pytest.approx([0, 0, -350, -5, -90])
    assert wavefile.mean_phase([-359, -1, -358, -2]) == pytest.approx(0, abs=1e-9)
    assert wavefile.mean_phase([-88, -92, -89, -91]) == pytest.approx(-90)
    assert wavefile.difference(-359, -1) == pytest.approx(2)


def test_bad_input_fails_each_script(waves, tmp_path):
    (tmp_path / "thd_lo.dat").write_text(replace(3, "-2.50000000e-01", "nan"))
    (tmp_path / "thd_hi.dat").write_text(GOOD)
    (tmp_path / "tran.dat").write_text(replace(3, "3.50000000e-09", "1.00000000e-09"))
    (tmp_path / "testmode.dat").write_text(GOOD)
    for script in ["thd", "phase", "xorphase"]:
        result = waves.run(script, tmp_path)
        assert result.failed(), script


def folder_with_thd(waves, folder, amplitude):
    hertz = 20e3
    time = waves.uneven_time(6 / hertz, 1 / hertz / 100)
    angle = 2 * math.pi * hertz * time
    wave = {"time": time, "vin": np.sin(angle), "vout": np.sin(angle) + amplitude * np.sin(3 * angle)}
    folder.mkdir()
    waves.write(folder / "thd_lo.dat", wave)
    waves.write(folder / "thd_hi.dat", wave)


def test_folder_choice(waves, tmp_path):
    folder_with_thd(waves, tmp_path / "argument", 0.01)
    folder_with_thd(waves, tmp_path / "environment", 0.1)
    folder_with_thd(waves, tmp_path / "current", 0.001)
    environment = {"SIGNOFF_DIR": str(tmp_path / "environment")}

    chosen = waves.run("thd", tmp_path / "argument", environment=environment)
    assert chosen.figures["thd_lo_dbc"] == pytest.approx(-40, abs=0.1)
    chosen = waves.run("thd", environment=environment, cwd=tmp_path / "current")
    assert chosen.figures["thd_lo_dbc"] == pytest.approx(-20, abs=0.1)
    chosen = waves.run("thd", cwd=tmp_path / "current")
    assert chosen.figures["thd_lo_dbc"] == pytest.approx(-60, abs=0.1)


def test_demodulated_phase_ignores_offset_and_harmonics(waves):
    hertz = 20e3
    time = waves.uneven_time(6 / hertz, 1 / hertz / 300)
    angle = 2 * math.pi * hertz * time
    vin = 0.5 * np.sin(angle)
    vout = 0.03 + 0.5 * np.sin(angle - math.radians(100)) + 0.05 * np.sin(3 * angle + 1.0)
    centres, phases, gains = wavefile.demodulated_phase(time, vin, vout, hertz, 0.7 / hertz, 8)

    # windows of one period from 0.7 periods, one eighth apart, ending by the last sample
    assert len(centres) == 35
    assert centres[0] == pytest.approx(1.2 / hertz)
    assert centres[-1] + 0.5 / hertz <= time[-1]
    assert np.diff(centres) == pytest.approx(np.full(34, 0.125 / hertz))
    assert phases == pytest.approx(np.full(35, -100.0), abs=0.01)
    assert gains == pytest.approx(np.ones(35), rel=1e-3)


def test_demodulated_phase_at_window_centre(waves):
    # the output steps from 30 to 70 degrees of lag at 3 periods; the window centred
    # on the step reads the mean of the two, those wholly either side read each
    hertz = 20e3
    step = 3 / hertz
    time = waves.uneven_time(6 / hertz, 1 / hertz / 400)
    angle = 2 * math.pi * hertz * time
    lag = np.radians(np.where(time < step, 30.0, 70.0))
    centres, phases, _ = wavefile.demodulated_phase(
        time, np.sin(angle), np.sin(angle - lag), hertz, 1 / hertz, 16)
    assert phases[np.isclose(centres, step)] == pytest.approx(-50.0, abs=0.2)
    assert phases[centres <= step - 0.5 / hertz] == pytest.approx(-30.0, abs=0.01)
    assert phases[centres >= step + 0.5 / hertz] == pytest.approx(-70.0, abs=0.01)


def test_demodulated_phase_short_record(waves):
    hertz = 20e3
    time = waves.uneven_time(2 / hertz, 1 / hertz / 200)
    wave = np.sin(2 * math.pi * hertz * time)
    centres, phases, gains = wavefile.demodulated_phase(time, wave, wave, hertz, 1.1 / hertz)
    assert len(centres) == len(phases) == len(gains) == 0
