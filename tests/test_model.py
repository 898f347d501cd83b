import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import BenchError  # noqa: E402
from wavefile import WaveError  # noqa: E402

K = 5.0e-6
V0 = 0.011
C = 4.4e-12

# an ideal all-pass: C1 = C2 and an OTA far faster than the loop
IDEAL = {"k": K, "v0": V0, "vov": 0.8, "c1": C, "c2": C, "ctot": 2.2 * C,
         "a0": 1e9, "wt": 1e11, "t_bias": 0.0, "vd0": 0.035, "vdac_ratio": 12 ** (1 / 255)}


def ideal_f90(vd):
    return K * (vd - V0) / (2 * math.pi * C)


def sum_log(k=K, v0=V0, vov=0.8, c1=4.5e-12, c2=4.4e-12, ctot=12.9e-12, flip=False):
    found = {}
    for index, vd in enumerate([0.04, 0.07, 0.1265, 0.225, 0.4]):
        conductance = k * (vd - v0)
        found.update({
            f"vd_{index}": vd,
            f"y_in_g_{index}": conductance if flip else -conductance,
            f"y_in_c_{index}": c1,
            f"y_fb_g_{index}": conductance,
            f"y_fb_c_{index}": c2,
            f"y_self_g_{index}": 4 * k * vov,
            f"y_self_c_{index}": ctot,
        })
    return found


def write_params(path, params, drop=None, extra=()):
    lines = ["# test parameters"]
    lines += [f"{name} {value:.9e}" for name, value in params.items() if name != drop]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


# quad and summing node

def test_quad_fit_known_answer():
    vd = np.array([0.04, 0.1265, 0.4])
    k, v0, residual = model.fit_quad(vd, K * (vd - V0))
    assert k == pytest.approx(K, rel=1e-9)
    assert v0 == pytest.approx(V0, rel=1e-9)
    assert residual < 1e-9


def test_quad_fit_rejects_a_reversed_quad():
    with pytest.raises(BenchError):
        model.fit_quad([0.04, 0.4], [-1e-7, -2e-6])


def test_summing_node_known_answer():
    params, extra = model.summing_node(sum_log())
    assert params["k"] == pytest.approx(K, rel=1e-9)
    assert params["v0"] == pytest.approx(V0, rel=1e-9)
    assert params["vov"] == pytest.approx(0.8, rel=1e-9)
    assert params["c1"] == pytest.approx(4.5e-12)
    assert params["c2"] == pytest.approx(4.4e-12)
    assert params["ctot"] == pytest.approx(12.9e-12)
    assert extra["g_self_us"] == pytest.approx(4 * K * 0.8 * 1e6)


def test_summing_node_rejects_an_input_quad_of_the_wrong_sign():
    with pytest.raises(BenchError, match="designed sign"):
        model.summing_node(sum_log(flip=True))


def test_summing_node_missing_figure():
    found = sum_log()
    del found["y_self_c_3"]
    with pytest.raises(BenchError, match="y_self_c_3"):
        model.summing_node(found)


OTA_LOG = {"in_cm_v": 0.9, "out_cm_v": 0.87, "sum_cm_v": 0.885, "ota_f0_hz": 0.01, "ota_a0": 7e5,
           "ota_gbw_10k_rad_s": 9.6e7, "ota_gbw_100k_rad_s": 9.7e7, "ota_ugf_hz": 3e7}


def test_loaded_ota():
    params, extra = model.loaded_ota(OTA_LOG)
    assert params == {"a0": 7e5, "wt": 9.7e7}
    assert extra["ota_ugf_mhz"] == pytest.approx(30)


@pytest.mark.parametrize("name, value, message", [
    ("ota_ugf_hz", None, "ota_ugf_hz"),
    ("out_cm_v", 1.6, "out_cm_v"),
    ("ota_f0_hz", 1.0, "read at"),
])
def test_loaded_ota_rejects(name, value, message):
    found = dict(OTA_LOG)
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(BenchError, match=message):
        model.loaded_ota(found)


# log reading

def test_figures_takes_echo_lines_only():
    text = "f90                 =  7.249337e+04\nf90_hi_khz = 72.4934\nnote = text here\n"
    assert model.figures(text) == {"f90_hi_khz": 72.4934}


def test_figures_garbled_value():
    with pytest.raises(BenchError, match="not a number"):
        model.figures("vd_0 = 0.0x4\n")


def test_worst_both_orders():
    assert model.worst({"lo": 1.0, "mid": -3.0, "hi": 2.0}) == ("mid", 3.0)
    assert model.worst({"lo": 2.0, "mid": -1.0, "hi": 3.0}) == ("hi", 3.0)
    assert model.worst({"lo": -3.0, "mid": 1.0, "hi": 2.0}) == ("lo", 3.0)


def test_crossing_known_answer():
    f90 = 21.7e3
    grid = [f90 / 2.1 * 3 ** (step / 4) for step in range(9)]
    phases = [-2 * math.degrees(math.atan(hertz / f90)) for hertz in grid]
    assert model.crossing(grid, phases) == pytest.approx(f90, rel=0.005)
    fine = [f90 * 1.004 * (1 + 0.01 * step) for step in range(-2, 3)]
    phases = [-2 * math.degrees(math.atan(hertz / f90)) for hertz in fine]
    assert model.crossing(fine, phases) == pytest.approx(f90, rel=1e-5)


def test_crossing_absent():
    with pytest.raises(BenchError):
        model.crossing([1e3, 2e3, 4e3], [-10.0, -20.0, -40.0])


def test_tone_readings_unsettled():
    text = ("tone 0 window 0 vd 0.1 hertz 1e4 phase_deg -80.0 gain 1.0\n"
            "tone 0 window 1 vd 0.1 hertz 1e4 phase_deg -80.5 gain 1.0\n")
    with pytest.raises(BenchError, match="not settled"):
        model.tone_readings(text, 1)


def test_tone_readings_missing_tone():
    text = ("tone 0 window 0 vd 0.1 hertz 1e4 phase_deg -80.0 gain 1.0\n"
            "tone 0 window 1 vd 0.1 hertz 1e4 phase_deg -80.0 gain 1.0\n")
    assert model.tone_readings(text, 1) == [(-80.0, 1.0)]
    with pytest.raises(BenchError, match="tone 1"):
        model.tone_readings(text, 2)


# bias delay

def bias_record(waves, path, delay, tau, release=2e-6, stop=30e-6, final=0.2):
    time = waves.uneven_time(stop, 20e-9)
    running = time - release - delay
    vout = np.where(running > 0, final * (1 - np.exp(-np.clip(running, 0, None) / tau)), 0.0)
    pd = np.interp(time, [0, release, release + 10e-9, 1], [3.3, 3.3, 0, 0])
    waves.write(path, {"time": time, "vin": 0.2 + 0 * time, "vout": vout, "pd": pd})


def test_bias_delay_known_answer(waves, tmp_path):
    bias_record(waves, tmp_path / "bias.dat", 1.5e-6, 2e-6)
    delay, tau = model.bias_delay(tmp_path / "bias.dat")
    assert delay == pytest.approx(1.5e-6 + 5e-9, abs=30e-9)
    assert tau == pytest.approx(2e-6, rel=0.01)


def test_bias_delay_unsettled(waves, tmp_path):
    bias_record(waves, tmp_path / "bias.dat", 1.5e-6, 20e-6)
    with pytest.raises(WaveError, match="settled"):
        model.bias_delay(tmp_path / "bias.dat")


def test_bias_delay_missing_and_garbled(waves, tmp_path):
    with pytest.raises(WaveError):
        model.bias_delay(tmp_path / "bias.dat")
    bias_record(waves, tmp_path / "bias.dat", 1.5e-6, 2e-6)
    waves.garble(tmp_path / "bias.dat", text="1.0e-06  0.2  0.3x1  3.3")
    with pytest.raises(WaveError, match="not a number"):
        model.bias_delay(tmp_path / "bias.dat")


# decks and ngspice

def test_inline_keeps_the_extracted_core():
    text = "\n".join(model.inline(ROOT / "benches" / "ac.sp"))
    assert "cells/core.sp" not in text
    assert f"{ROOT / 'cells' / 'epiqr.sp'}" in text
    assert "foreach vdv" in text


def test_write_deck_needs_every_value(tmp_path):
    with pytest.raises(BenchError, match="@SUM_CM@"):
        model.write_deck(tmp_path, "sum", "model_sum.sp", "header.spice", "cells.spice",
                         {"IN_CM": "0.9", "OUT_CM": "0.9"})


def test_ngspice_figures_and_failure(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet a = 2*3\necho \"six = $&a\"\n"
                    ".endc\n.end\n")
    assert model.ngspice(tmp_path, good) == {"six": 6.0}
    bad = tmp_path / "bad.sp"
    bad.write_text("bad\n.control\necho \"error: no crossing\"\nquit 1\n.endc\n.end\n")
    with pytest.raises(BenchError):
        model.ngspice(tmp_path, bad)


def test_command_without_signoff_environment(waves, tmp_path):
    result = waves.run("model", cwd=tmp_path)
    assert result.failed()
    assert "SIGNOFF_" in result.stderr


# the model in Icarus

def test_model_f90_and_gain_known_answer(tmp_path):
    params = write_params(tmp_path / "params.txt", IDEAL)
    bench = model.Model(tmp_path, params, IDEAL)
    vd = 0.1
    f90 = bench.f90("test", vd, 2.2 * ideal_f90(vd))
    assert f90 == pytest.approx(ideal_f90(vd), rel=2e-4)
    gains = bench.gains("test", vd, f90)
    assert gains == pytest.approx([0, 0, 0], abs=0.01)


def test_model_flat_loss_lowers_f90(tmp_path):
    # A slow OTA adds 4 K Vov / wt to C2, here 10 percent, which pulls the pole down.
    params = dict(IDEAL, wt=4 * K * 0.8 / (0.1 * C))
    path = write_params(tmp_path / "params.txt", params)
    f90 = model.Model(tmp_path, path, params).f90("test", 0.1, ideal_f90(0.1))
    assert 0.93 * ideal_f90(0.1) < f90 < 0.97 * ideal_f90(0.1)


def test_model_output_held_for_t_bias(tmp_path):
    params = dict(IDEAL, t_bias=5e-6)
    path = write_params(tmp_path / "params.txt", params)
    record = model.Model(tmp_path, path, params).wake_record(0.1, 20e3, 0.5, 10e-6, 30e-6)
    data = np.loadtxt(record, skiprows=1)
    time, vout = data[:, 0], data[:, 2]
    assert np.all(vout[time < 15e-6 - 1e-9] == 0)
    assert np.all(vout[(time > 15.2e-6) & (time < 20e-6)] != 0)


def test_model_code_drives_it_like_the_pins(tmp_path):
    params = write_params(tmp_path / "params.txt", IDEAL)
    bench = model.Model(tmp_path, params, IDEAL)
    for code in (0, 200):
        vd = IDEAL["vd0"] * IDEAL["vdac_ratio"] ** code
        f90 = bench.f90("code", 0.0, 1.3 * ideal_f90(vd), code)
        assert f90 == pytest.approx(ideal_f90(vd), rel=2e-4)
    # the pins' Vd is ignored while the code drives
    assert bench.tones("code", 0.3, [1e4], 0)[0][0] == pytest.approx(
        bench.tones("pins", 0.035, [1e4])[0][0], abs=1e-3)


def test_model_rejects_a_code_out_of_range(tmp_path):
    params = write_params(tmp_path / "params.txt", IDEAL)
    with pytest.raises(BenchError, match="expected 'vd hertz settle_s periods"):
        model.Model(tmp_path, params, IDEAL).tones("test", 0.1, [1e4], 256)


@pytest.mark.parametrize("drop, extra, message", [
    ("wt", (), "has no wt"),
    ("vdac_ratio", ("vdac_ratio 0.99",), "vdac_ratio"),
    ("vd0", (), "has no vd0"),
    (None, ("k 1e-6",), "k given twice"),
    (None, ("c2 4.4e-12x",), "expected 'name value'"),
    (None, ("gain 3",), "unknown parameter"),
    ("ctot", ("ctot 1e-12",), "ctot"),
])
def test_model_rejects_a_bad_parameter_file(tmp_path, drop, extra, message):
    path = write_params(tmp_path / "params.txt", IDEAL, drop, extra)
    with pytest.raises(BenchError, match=message):
        model.Model(tmp_path, path, IDEAL).tones("test", 0.1, [1e4])


def test_model_missing_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="cannot open"):
        model.Model(tmp_path, tmp_path / "none.txt", IDEAL).tones("test", 0.1, [1e4])


# wake-up against the transistors

WAKE_HERTZ = 20e3
WAKE_RELEASE = 50e-6


def wake_record(waves, path, tau, amplitude=0.5, stop=350e-6, start=150.0):
    """Tone through a pd release, the output lag settling from start to 90
    degrees with time constant tau."""
    time = waves.uneven_time(stop, 100e-9)
    angle = 2 * math.pi * WAKE_HERTZ * time
    running = np.clip(time - WAKE_RELEASE, 0, None)
    lag = 90 + (start - 90) * np.exp(-running / tau)
    pd = np.interp(time, [0, WAKE_RELEASE, WAKE_RELEASE + 10e-9, 1], [3.3, 3.3, 0, 0])
    waves.write(path, {"time": time, "vin": amplitude * np.sin(angle),
                       "vout": amplitude * np.sin(angle - np.radians(lag)), "pd": pd})
    return path


def test_wake_condition_known_answer(waves, tmp_path):
    path = wake_record(waves, tmp_path / "tran.dat", 10e-6, amplitude=0.49)
    condition = model.wake_condition(path)
    assert condition["hertz"] == pytest.approx(WAKE_HERTZ, rel=1e-4)
    assert condition["amplitude"] == pytest.approx(0.49, rel=1e-3)
    assert condition["release"] == pytest.approx(WAKE_RELEASE, abs=100e-9)
    assert condition["stop"] == pytest.approx(350e-6)


def test_wake_condition_missing_and_garbled(waves, tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        model.wake_condition(tmp_path / "tran.dat")
    path = wake_record(waves, tmp_path / "tran.dat", 10e-6)
    waves.garble(path, text="1.0e-06  0.2  0.3x1  3.3")
    with pytest.raises(WaveError, match="not a number"):
        model.wake_condition(path)
    wake_record(waves, path, 10e-6)
    waves.drop_column(path, "pd")
    with pytest.raises(WaveError, match="pd"):
        model.wake_condition(path)


def smeared_wakeup_us(tau):
    """Exit from 2 degrees of a 60-degree exponential step read over one-period
    windows centred on each reading, which stretch it by sinh(x) / x. The
    readings come a sixteenth of a period apart, so this holds to an eighth."""
    half = 0.5 / WAKE_HERTZ / tau
    return 1e6 * tau * math.log(30 * math.sinh(half) / half)


@pytest.mark.parametrize("tau_model, tau_transistor", [(30e-6, 40e-6), (40e-6, 30e-6)])
def test_wake_comparison_sign(waves, tmp_path, tau_model, tau_transistor):
    transistor = wake_record(waves, tmp_path / "tran.dat", tau_transistor)
    modelled = wake_record(waves, tmp_path / "model_wake.dat", tau_model)
    printed = model.wake_comparison(transistor, modelled)
    eighth = 0.125e6 / WAKE_HERTZ
    assert printed["wakeup_model_us"] == pytest.approx(smeared_wakeup_us(tau_model), abs=eighth)
    assert printed["wakeup_transistor_us"] == pytest.approx(
        smeared_wakeup_us(tau_transistor), abs=eighth)
    assert printed["wakeup_diff_us"] == pytest.approx(
        smeared_wakeup_us(tau_model) - smeared_wakeup_us(tau_transistor), abs=eighth)
    assert printed["wake_phase_model_deg"] == pytest.approx(-90, abs=0.2)


def test_wake_comparison_unsettled_transistor(waves, tmp_path):
    transistor = wake_record(waves, tmp_path / "tran.dat", 200e-6)
    modelled = wake_record(waves, tmp_path / "model_wake.dat", 10e-6)
    with pytest.raises(WaveError, match="not settled"):
        model.wake_comparison(transistor, modelled)
