import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from model import BenchError  # noqa: E402
from wavefile import WaveError  # noqa: E402

# about 0.6 degrees a code near lock, as the vdac's geometric law gives
SLOPE = 0.6


def law(crossing, slope=SLOPE):
    """Lag falling with the code through 90 degrees at code crossing, with every call kept."""
    def measure(code):
        measure.calls.append(code)
        return 90.0 + slope * (crossing - code)
    measure.calls = []
    return measure


def test_decision_directions():
    assert trim.keeps(90.1)
    assert not trim.keeps(89.9)


@pytest.mark.parametrize("crossing, code", [(100.3, 100), (100.7, 100), (0.5, 0), (254.9, 254)])
def test_approximation_finds_the_last_code_over_90(crossing, code):
    measure = law(crossing)
    found, decisions = trim.approximate(measure)
    assert found == code
    assert measure.calls[0] == 128
    assert [bit for bit, *_ in decisions] == list(range(7, -1, -1))


def test_approximation_at_the_ends():
    assert trim.approximate(lambda code: 120.0)[0] == 255
    assert trim.approximate(lambda code: 60.0)[0] == 0


def test_approximation_of_the_low_bits_keeps_the_high_ones():
    measure = law(100.3)
    code, decisions = trim.approximate(measure, code=96, top=1, count=2)
    assert measure.calls == [98, 99]
    assert code == 99
    assert [kept for *_, kept in decisions] == [True, True]


def test_first_decision_both_ways():
    # bit 7 kept when the lag at 128 is over 90, cleared when under
    assert trim.approximate(law(200.0), count=1)[0] == 128
    assert trim.approximate(law(60.0), count=1)[0] == 0


@pytest.mark.parametrize("crossing, code", [(100.3, 100), (100.7, 101), (99.6, 100), (99.4, 99)])
def test_tracking_keeps_the_nearer_neighbour(crossing, code):
    start = int(crossing)
    found, lag = trim.track(law(crossing), start)
    assert found == code
    assert lag == pytest.approx(90 + SLOPE * (crossing - code))


def test_tracking_walks_down_and_up():
    measure = law(97.2)
    assert trim.track(measure, 100)[0] == 97
    assert measure.calls == [100, 99, 98, 97]
    measure = law(103.8)
    assert trim.track(measure, 100)[0] == 104
    assert measure.calls == [100, 101, 102, 103, 104]


def test_tracking_stops_at_the_ends():
    assert trim.track(law(300.0), 255) == (255, pytest.approx(90 + SLOPE * 45))
    assert trim.track(law(-5.0), 0)[0] == 0


def test_tracking_too_far_fails():
    with pytest.raises(BenchError, match="without crossing"):
        trim.track(law(130.0), 100)


def test_search_ends_on_the_transient_law():
    # the AC law crosses at 100.3, the zero crossings 1.1 codes lower
    ac, tran = law(100.3), law(99.2)
    code, lag, decisions = trim.search(ac, tran)
    assert ac.calls == [128, 64, 96, 112, 104, 100]
    assert tran.calls[:2] == [102, 101]
    assert code == 99
    assert lag == pytest.approx(90 + SLOPE * 0.2)
    assert len(decisions) == 8


def results(errors, codes=(64, 125, 192), code_ac=124):
    return {tag: {"code": code, "lag": 90 + error, "code_ac": code_ac}
            for tag, code, error in zip(trim.TONES, codes, errors)}


@pytest.mark.parametrize("errors, worst", [((0.3, -0.5, 0.1), 0.5), ((-0.1, 0.2, -0.9), 0.9),
                                           ((1.2, 0.4, -0.3), 1.2)])
def test_summary_takes_the_worst(errors, worst):
    printed = trim.summary(results(errors))
    assert printed["lock_err_deg"] == pytest.approx(worst)
    assert printed["lock_err_20k_deg"] == pytest.approx(abs(errors[1]))
    assert (printed["code_10k"], printed["code_20k"], printed["code_40k"]) == (64, 125, 192)
    assert printed["code_ac_20k"] == 124


@pytest.mark.parametrize("line", ["Note: Transient op started", "tran simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-05"])
def test_fallback_in_the_log_fails(line):
    with pytest.raises(BenchError, match="run.log"):
        trim.check_log(f"Circuit: x\n{line}\nlag_deg = 90.1\n", "run.log")


def test_clean_log_passes():
    trim.check_log("Note: Dynamic gmin stepping completed\nlag_deg = 90.1\n", "run.log")


class FakeBench(trim.Bench):
    """Writes the log or wave that a run would leave, in place of ngspice."""

    def __init__(self, folder, log, wave=None):
        super().__init__(folder, folder / "header.spice", folder / "netlist.spice")
        self.log, self.wave = log, wave

    def simulate(self, name, template, values):
        (self.folder / f"{name}.log").write_text(self.log)
        trim.check_log(self.log, f"{name}.log")
        if self.wave:
            self.wave(self.folder / values["WAVE"])
        return trim.model.figures(self.log)


def test_vdac_law():
    assert trim.vdac_law(0) == pytest.approx(0.035)
    assert trim.vdac_law(255) == pytest.approx(0.42)
    assert trim.vdac_law(128) == pytest.approx(0.1218, abs=1e-4)


def test_mode_as_applied():
    trim.check_mode({"vd_v": 0.1183, "cmp_swing": 1.0}, 125, "run.log")


@pytest.mark.parametrize("code, found, message", [
    # the pins' 126.5 mV where the vdac gives 58.6 mV at code 64
    (64, {"vd_v": 0.1265, "cmp_swing": 1.0}, "Vd is 126.50 mV"),
    (125, {"vd_v": -0.1183, "cmp_swing": 1.0}, "Vd is"),
    (125, {"vd_v": 0.1183, "cmp_swing": 0.01}, "comparators are off"),
    (125, {"cmp_swing": 1.0}, "no vd_v"),
])
def test_mode_not_applied_fails(code, found, message):
    with pytest.raises(BenchError, match=message):
        trim.check_mode(found, code, "run.log")


def test_ac_reading_is_wrapped_about_90(tmp_path):
    bench = FakeBench(tmp_path, "lag_deg = -170.5\n")
    assert bench.ac_lag("20k", 100) == pytest.approx(189.5)


def test_ac_reading_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="no lag_deg"):
        FakeBench(tmp_path, "no figure here\n").ac_lag("20k", 100)


def test_tran_reading_without_a_wave_fails(tmp_path):
    with pytest.raises(WaveError, match="tran_20k_100.dat"):
        FakeBench(tmp_path, "vd_v = 0.0914\ncmp_swing = 1.0\n").tran_lag("20k", 100)


def test_tran_reading_of_a_wave(tmp_path, waves):
    def wave(path):
        time = waves.uneven_time(trim.PERIODS / 20e3, 1 / 20e3 / 250)
        angle = 2 * np.pi * 20e3 * time
        waves.write(path, {"time": time, "vin": 0.5 * np.sin(angle),
                           "vout": 0.01 + 0.5 * np.sin(angle - np.radians(90.4))})
    bench = FakeBench(tmp_path, "vd_v = 0.0914\ncmp_swing = 1.0\n", wave)
    assert bench.tran_lag("20k", 100) == pytest.approx(90.4, abs=0.01)
    assert ("tran", "20k", 100, pytest.approx(90.4, abs=0.01)) in bench.record


def test_bench_without_signoff_fails(waves, tmp_path):
    result = waves.run("trim", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "",
                                            "SIGNOFF_NETLIST": ""})
    assert result.failed()
    assert "SIGNOFF_HEADER" in result.stderr
