"""THD and HD3 of wrdata records (time, vin, vout), and the law of HD3 against input amplitude."""

import math
import sys

import numpy as np

import thd
import wavefile
from wavefile import WaveError

# a law needs this spread of amplitude to mean anything
MIN_LAW_SPAN_DB = 1.0


def parse(arguments):
    law = "--law" in arguments
    stems = [argument for argument in arguments if argument != "--law"]
    if not stems:
        raise WaveError("usage: python3 benches/harmonics.py [--law] STEM ...")
    unknown = [stem for stem in stems if stem.startswith("-")]
    if unknown:
        raise WaveError(f"unknown option {unknown[0]}")
    if len(set(stems)) != len(stems):
        raise WaveError("a record is named twice")
    return law, stems


def record_figures(path):
    vin, vout = thd.spectrum(path)
    return {
        "thd_dbc": thd.thd_of(vout),
        "hd3_dbc": 20 * math.log10(max(vout[3] / vout[1], 1e-15)),
        "vin_vpp": 2 * vin,
    }


def law_slope(levels_db, hd3_dbc):
    levels_db, hd3_dbc = np.asarray(levels_db), np.asarray(hd3_dbc)
    if len(levels_db) < 3:
        raise WaveError(f"--law needs at least 3 records, got {len(levels_db)}")
    if np.ptp(levels_db) < MIN_LAW_SPAN_DB:
        raise WaveError(f"the input amplitudes span {np.ptp(levels_db):.2f} dB, "
                        f"need {MIN_LAW_SPAN_DB} dB for a law")
    return float(np.polyfit(levels_db, hd3_dbc, 1)[0])


def measure(folder, law, stems):
    figures = {}
    levels, hd3 = [], []
    for stem in stems:
        for name, value in record_figures(folder / f"{stem}.dat").items():
            figures[f"{stem}_{name}"] = value
        levels.append(20 * math.log10(figures[f"{stem}_vin_vpp"]))
        hd3.append(figures[f"{stem}_hd3_dbc"])
    if law:
        figures["hd3_law_db_per_db"] = law_slope(levels, hd3)
    return figures


def main():
    wavefile.main(lambda folder: measure(folder, *parse(sys.argv[1:])),
                  folder=lambda: wavefile.run_dir([]))


if __name__ == "__main__":
    main()
