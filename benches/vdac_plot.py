"""Plots the control DAC's transfer from the vdac bench's vdac_transfer.dat."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import wavefile  # noqa: E402
from wavefile import WaveError  # noqa: E402

CODES = 256


def transfer(path):
    """Vd in mV for every code, checked for a whole and increasing code column."""
    columns = wavefile.read(path, ["vd_mv"], scale="code")
    code, vd = np.asarray(columns["code"]), np.asarray(columns["vd_mv"])
    if len(code) != CODES or np.any(code != np.arange(CODES)):
        raise WaveError(f"{path}: expected codes 0 to {CODES - 1}")
    if not np.all(np.isfinite(vd)) or np.any(vd <= 0):
        raise WaveError(f"{path}: Vd is not positive at every code")
    return code, vd


def plot(path, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    code, vd = transfer(path)
    steps = np.diff(vd)
    fig, (law, step) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    law.semilogy(code, vd, label="DAC schematic")
    law.semilogy(code, 35 * 12 ** (code / 255), "--", label="35 mV x 12^(code/255)")
    law.set_ylabel("Vd (mV)")
    law.legend()
    law.grid(True, which="both", alpha=0.3)
    law.set_title(title)
    step.plot(code[1:], 100 * steps / vd[:-1])
    step.set_ylabel("step (% of Vd)")
    step.set_xlabel("code")
    step.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="control DAC transfer")
    args = parser.parse_args()
    try:
        plot(args.data, args.png, args.title)
    except WaveError as error:
        sys.exit(f"vdac_plot: {error}")


if __name__ == "__main__":
    main()
