import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402


def response(path, f90, gain_db):
    freq = np.logspace(2, 7, 300)
    phase = -2 * np.degrees(np.arctan(freq / f90))
    # a gain bump of gain_db centred on f90, flat elsewhere
    gain = gain_db * np.exp(-np.log10(freq / f90) ** 2 / 0.1)
    rows = [" frequency gdb phdeg"]
    rows += [f"{f:.8e} {g:.8e} {p:.8e}" for f, g, p in zip(freq, gain, phase)]
    path.write_text("\n".join(rows) + "\n")


def samples(tmp_path, bumps):
    for number, bump in enumerate(bumps, 1):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        for tag, f90 in (("lo", 6e3), ("mid", 22e3), ("hi", 70e3)):
            response(folder / f"response_{tag}.dat", f90, bump)
    return tmp_path


@pytest.mark.parametrize("bumps", [[0.3, -0.5], [-0.5, 0.3]])
def test_worst_of_unequal_samples_in_both_orders(tmp_path, bumps):
    curves, worst = mismatch.collect(samples(tmp_path, bumps))
    assert len(curves["mid"]) == 2
    for tag in ("lo", "mid", "hi"):
        assert worst[tag] == pytest.approx(0.5, abs=0.01)


def test_frequency_is_normalised_by_each_f90(tmp_path):
    curves, _ = mismatch.collect(samples(tmp_path, [0.2]))
    ratio, gain = curves["hi"][0]
    assert ratio[np.argmax(gain)] == pytest.approx(1.0, rel=0.05)


def test_deviation_ignores_the_gain_outside_the_band():
    freq = np.logspace(2, 7, 400)
    phase = -2 * np.degrees(np.arctan(freq / 10e3))
    gain = np.where(freq > 200e3, -3.0, 0.1)
    f90, dev = mismatch.deviation(freq, gain, phase)
    assert f90 == pytest.approx(10e3, rel=2e-3)
    assert dev == pytest.approx(0.1)


def test_no_sample_folders_fails(tmp_path):
    with pytest.raises(mismatch.wavefile.WaveError):
        mismatch.collect(tmp_path)


def test_missing_response_fails(tmp_path):
    folder = samples(tmp_path, [0.1, 0.2])
    (folder / "tt_sample_2" / "response_hi.dat").unlink()
    with pytest.raises(mismatch.wavefile.WaveError):
        mismatch.collect(folder)


def test_garbled_response_fails(tmp_path):
    folder = samples(tmp_path, [0.1])
    path = folder / "tt_sample_1" / "response_lo.dat"
    lines = path.read_text().splitlines()
    lines[7] = "1.0e+03 nan-ish -10"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mismatch.wavefile.WaveError):
        mismatch.collect(folder)
