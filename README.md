# EPIQR

EPIQR is a voltage-tunable 90-degree all-pass phase shifter on IHP SG13G2. It makes the quadrature reference of a duty-cycled bioimpedance front end: the output follows the input with unit gain and lags it by exactly 90 degrees at a frequency f90 that the differential control VCTRL tunes from 10 kHz to 40 kHz.

The shifter is a fully balanced first-order all-pass built from MOS resistive circuits (MRCs). An OTA closes the loop around two Czarnul quads and four cap_cmim. The feedback quad gets the control in one polarity and the input quad gets it reversed, so the input quad transfers a negative conductance -G that mirrors the loop's pole into a right-half-plane zero:

    H(s) = (G - s C1) / (G + s C2),   G = K (Vd - V0),   f90 = G / (2 pi C)

```
 vctrlp,vctrln ---------+--------------------------+
                        | reversed                 | direct
 inp --+-- C1 --+-[ mrc_in ]-+ sumn,sump +-[ mrc_fb ]-+-- C2 --+-- outp
 inn --+        +------------+-----+-----+------------+        +-- outn
       |                     [ OTA: folded cascode + output stages ]
       |                     [ CMFB ] <- vcm 0.9 V      [ bias ]
       +-->[ comparator in  ]--> cmp_in_q    (test mode, vddd)
  outp,outn ->[ comparator out ]--> cmp_out_q
```

Every block is a hand-written ngspice subcircuit on the kit's sg13_hv MOS, cap_cmim and poly resistors (cells/). The architecture, the loop with the real quads and the tuning plan are explained in doc/datasheet.md.

## Quick start

```
make sweep
make test
```

The first command installs the Python packages (requirements.txt) and runs the main job: an AC sweep of the whole schematic at tt over the VCTRL range, plotted to doc/sweep.png. The second runs the tests of the project's own measurement scripts.

The project needs these tools, which come with the machine image and not from a package registry: ngspice 45 with OSDI, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command. `signoff run signoff/epiqr.toml` (or `make signoff`) runs every bench at the four corners and the fixed-seed mismatch set, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. One bench at one corner runs with `make tran CORNER=ss_hot`; design-review runs outside CI are in benches/review.toml.

## Results

From `signoff run signoff/epiqr.toml` on 2026-12-24 (its spec/table.md), on the schematic with estimated wire loads. No figure here comes from an extracted layout or from the model yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| f90 at VCTRL = 40 mV | at most 10 kHz | 9.35 kHz | ff_cold | schematic |
| f90 at VCTRL = 400 mV | at least 40 kHz | 40.79 kHz | ss_hot | schematic |
| gain deviation, 0.1 to 10 f90, 30 mismatch samples | at most 1 dB | 0.243 dB | tt sample 7 | schematic |
| THD at f90, VCTRL = 40 mV | at most -40 dBc | -51.95 dBc | ss_cold | schematic |
| THD at f90, VCTRL = 400 mV | at most -40 dBc | -52.28 dBc | ss_cold | schematic |
| THD stretch (both ends) | at most -55 dBc | -51.95 dBc (missed) | ss_cold | schematic |
| phase error at 20 kHz, typical | at most 2 deg | 0.63 deg | tt | schematic |
| phase error at 20 kHz, every corner | at most 2 deg | 0.95 deg | ss_cold | schematic |
| wake-up | at most 100 us | 37.7 us | ss_cold | schematic |
| active supply current | at most 120 uA | 92.3 uA | tt | schematic |
| power-down current at 85 C (stretch) | at most 20 nA | 3.92 nA | ff_cold | schematic |
| OTA loop phase margin | at least 55 deg | 72.2 deg | ff_cold | schematic |
| CMFB loop phase margin | at least 55 deg | 74.0 deg | ff_cold | schematic |
| bias start-up | at most 20 us | 0.19 us | ss_cold | schematic |
| comparator and XOR phase at 40 kHz | at most 3 deg | 0.00 deg | tt | schematic |
| model against transistors on f90 | at most 4 % | not built | | |
| phase-meter logic, reset test and flow | | not built | | |

The core layout, the real-number model and the phase-meter logic are not built yet and stand in signoff/pending, as do the faults that wait for them.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | subcircuits: mrc, ota, cmfb, bias, comparator, core, epiqr |
| benches/ | ngspice decks, the measurement scripts they call, the sweep |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | tests of the measurement scripts, planted faults (faults/), own inputs (cases/) |
| doc/ | datasheet, design review record, failure notes, plots |

## Packages

Python packages come from PyPI (numpy, matplotlib, pytest). .ci/run installs make and patch from Debian where they are missing and fails at once if ngspice, signoff or the kit is absent.
