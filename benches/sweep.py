#!/usr/bin/env python3
"""Phase and gain of EPIQR against frequency over the VCTRL range, at tt, to a PNG."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import wavefile  # noqa: E402

VD_MV = [40, 63, 100, 126.5, 160, 250, 400]
KIT_LIBS = [
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
]
CELLS = ["mrc", "ota", "cmfb", "bias", "comparator", "core", "epiqr"]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("sweep: PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models").is_dir():
        sys.exit(f"sweep: no ihp-sg13g2 ngspice models under {pdk_root}")
    return kit


def write_deck(run_dir, kit):
    models = kit / "models"
    lines = ["EPIQR VCTRL sweep at tt, 3.3 V, 27 C"]
    lines += [f".lib {models / name} {section}" for name, section in KIT_LIBS]
    lines += [".temp 27", ".param vdd=3.3", ".param vddd=1.2"]
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in CELLS]
    fixture = (ROOT / "benches" / "fixture.inc").read_text()
    lines += [line for line in fixture.splitlines() if not line.startswith(".include")]
    lines += [
        "vsrcp srcp 0 dc 0.9 ac 0.5",
        "vsrcn srcn 0 dc 0.9 ac 0.5 180",
        "vpd pd 0 0",
        "vcmp_en cmp_en 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for vd in VD_MV:
        lines += [
            f"alterparam vd = {vd / 1000}",
            "reset",
            "ac dec 40 500 5meg",
            "let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))",
            "let phase_deg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))",
            f"wrdata sweep_{vd:g}.dat gain_db phase_deg",
        ]
    lines += [".endc", ".end"]
    (run_dir / "sweep.sp").write_text("\n".join(lines) + "\n")


def f90_of(freq, phase):
    """Frequency where the phase first falls through -90 degrees (log interpolation)."""
    below = np.nonzero(phase <= -90.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the phase does not cross -90 degrees in the sweep")
    k = below[0]
    x0, x1 = np.log10(freq[k - 1]), np.log10(freq[k])
    p0, p1 = phase[k - 1], phase[k]
    return 10 ** (x0 + (-90.0 - p0) * (x1 - x0) / (p1 - p0))


def read_sweep(path):
    columns = wavefile.read(path, ["gain_db", "phase_deg"], scale="frequency")
    return columns["frequency"], columns["gain_db"], columns["phase_deg"]


def plot(run_dir, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax_phase, ax_gain) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=100)
    for vd in VD_MV:
        freq, gain, phase = read_sweep(run_dir / f"sweep_{vd:g}.dat")
        f90 = f90_of(freq, phase)
        label = f"{vd:g} mV, f90 {f90 / 1e3:.1f} kHz"
        ax_phase.semilogx(freq, phase, label=label)
        ax_gain.semilogx(freq, gain)
        print(f"f90_{vd:g}mv_khz = {f90 / 1e3:.4g}")
    ax_phase.axhline(-90, color="grey", linewidth=0.6)
    ax_phase.set_ylabel("phase (deg)")
    ax_phase.legend(fontsize=7, title="VCTRL", title_fontsize=7)
    ax_gain.set_ylabel("gain (dB)")
    ax_gain.set_ylim(-2, 2)
    ax_gain.set_xlabel("frequency (Hz)")
    fig.suptitle("EPIQR schematic at tt (3.3 V, 27 C), 100 Ohm source, 1 pF load", fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "sweep.png"))
    args = parser.parse_args()

    run_dir = Path(args.run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kit = kit_root()
    write_deck(run_dir, kit)
    shutil.copy(kit / ".spiceinit", run_dir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run_dir, env=env,
                            stdout=open(run_dir / "sweep.log", "w"), stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"sweep: ngspice failed, see {run_dir / 'sweep.log'}")
    plot(run_dir, Path(args.png))


if __name__ == "__main__":
    main()
