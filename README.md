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
       |                     [ CMFB ] <-- vcm 0.9 V <-- [ bias ]  (vcm pin, the driver's reference)
       +-->[ comparator in  ]--> cmp_in_q    (test mode, vddd)
  outp,outn ->[ comparator out ]--> cmp_out_q
```

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | analog | 3.3 V nominal, 3.0 to 3.6 V |
| vddd | supply | logic | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | in | analog | common mode at vcm (within 50 mV), 1 Vpp differential full scale, about 120 kOhm and 4.7 pF per side |
| outp, outn | out | analog | common mode at vcm, loaded by 1 pF per side in the testbenches |
| vcm | out | analog | 0.9 V common-mode reference for the input driver, about 67 kOhm, gate loads only, held at vssa in power-down |
| vctrlp, vctrln | in | analog | 2.6 V mean, vctrlp - vctrln = 40 to 400 mV, gate load only |
| pd | in | vdda logic | power-down, high = off |
| cmp_en | in | vdda logic | comparators on (test mode) |
| cmp_in_q, cmp_out_q | out | vddd logic | squared input and output, low when cmp_en is low or pd is high |

Every block is a hand-written ngspice subcircuit on the kit's sg13_hv MOS, cap_cmim and poly resistors (cells/). The architecture, the loop with the real quads and the tuning plan are explained in doc/datasheet.md.

## Quick start

```
make sweep
make test
```

The first command installs the Python packages (requirements.txt) and runs the main job: an AC sweep of the whole schematic at tt over the VCTRL range, plotted to doc/sweep.png. The second runs the tests of the project's own measurement scripts.

The project needs these tools, which come with the machine image and not from a package registry: ngspice 45 with OSDI, KLayout 0.30, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, and `signoff`, the sign-off command. `signoff run signoff/epiqr.toml` (or `make signoff`) runs every bench at the four corners and the fixed-seed mismatch set, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `make layout` draws the core to build/gds/core.gds, which both sign-off configurations read, and `signoff run signoff/core.toml` checks DRC, LVS, the layout fault and the core-alone row on it. `make flow` takes the phase meter through the OpenROAD flow into build/flow, in about 3 minutes on 2 threads, and prints its violations and slack (the bench `flow` does the same in its own run folder). `make flow-png` redraws doc/phase_meter_layout.png from that run. The flow's KLayout DRC also runs the kit's global and windowed density rules, which a block without fill can't meet. Those items are listed in the output but not counted as violations, because density is checked on the whole chip after fill. One bench at one corner runs with `make tran CORNER=ss_hot`; design-review runs outside CI are in benches/review.toml.

## Results

From `signoff run signoff/epiqr.toml` (SIGNOFF PASS) and `signoff run signoff/core.toml` (SIGNOFF PASS) on 2026-12-24, from their spec/table.md. The view says what was simulated. "Extracted core" is the core extracted from its layout, with the bias block and the comparators still schematic (signoff's table calls these rows "met on the schematic" because those two blocks are not drawn). "Schematic" is a block as schematic with estimated wire loads, "model" the real-number model in Icarus, "RTL" the phase meter in Icarus and "routed block" the phase meter after the OpenROAD flow.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| f90 at VCTRL = 40 mV | at most 10 kHz | 8.62 kHz | ff_cold | extracted core |
| f90 at VCTRL = 400 mV | at least 40 kHz | 46.02 kHz | ss_hot | extracted core |
| f90 at VCTRL = 400 mV, core alone | at least 40 kHz | 45.74 kHz | ss_hot | extracted core |
| gain deviation, 0.1 to 10 f90, 30 mismatch samples | at most 1 dB | 0.601 dB | tt sample 25 | extracted core |
| gain deviation at VCTRL = 40 mV, input common mode at vcm +-50 mV (own row) | at most 1 dB | 0.359 dB | ss_hot | extracted core |
| output common mode against the vcm pin (own row) | at most 20 mV | 7.17 mV | ss_cold | extracted core |
| THD at f90, VCTRL = 40 mV | at most -40 dBc | -50.09 dBc | ss_cold | extracted core |
| THD at f90, VCTRL = 400 mV | at most -40 dBc | -51.78 dBc | ss_cold | extracted core |
| THD stretch (both ends) | at most -55 dBc | -50.09 dBc (missed) | ss_cold | extracted core |
| phase error at 20 kHz, typical | at most 2 deg | 0.71 deg | tt | extracted core |
| phase error at 20 kHz, every corner | at most 2 deg | 1.10 deg | ss_cold | extracted core |
| wake-up | at most 100 us | 38.6 us | ss_cold | extracted core |
| active supply current | at most 120 uA | 93.8 uA | tt | extracted core |
| power-down current at 85 C (stretch) | at most 20 nA | 1.86 nA | ff_cold | extracted core |
| OTA loop phase margin | at least 55 deg | 81.0 deg | ff_cold | extracted core |
| CMFB loop phase margin | at least 55 deg | 73.5 deg | ff_cold | extracted core |
| bias start-up | at most 20 us | 0.13 us | ss_cold | schematic (bias block) |
| comparator and XOR phase at 40 kHz | at most 3 deg | 0.00 deg | tt | extracted core |
| core DRC and LVS | clean, match | clean, match | | layout |
| model against transistors on f90, VCTRL = 40, 126.5 and 400 mV | at most 4 % | 0.36 % | ss_cold | model against extracted core |
| phase-meter testbench against the model | no failure | 0 failures in 19 cases | | RTL and model |
| 64-period phase code against the model phase | at most 3 deg | 0.032 deg | | RTL and model |
| outputs unknown after reset | none | 0 | | RTL |
| routing and DRC violations | none | 0 (14 chip-level density items not counted) | | routed block |
| setup slack, slow Liberty corner, 5 % derate | at least 0 | 4.623 ns | | routed block |
| hold slack, fast Liberty corner, 5 % derate | at least 0 | 0.095 ns | | routed block |

THD at 1 Vpp on the extracted core, at 40 and 400 mV of control, is -53.54 and -55.41 dBc at tt, -54.75 and -56.40 dBc at ss_hot, -50.09 and -51.78 dBc at ss_cold and -52.62 and -54.70 dBc at ff_cold, so the -55 dBc stretch is met only at 400 mV at tt and ss_hot (`signoff sim signoff/epiqr.toml thd --corner CORNER`, 2026-12-24).

The three planted faults are caught: the bias start-up opened (spec:bias_startup), the C2 unit drawn 29.6 um where the design has 26.9 um (spec:gain_flat, 1.71 dB; the model bench, run by hand on a patched copy at tt, reads C2 as 5.29 pF in place of 4.37 pF) and the phase meter's window closing on 63 periods (spec:logic_bench, 18 failures); the core's open quad gate is caught by LVS in signoff/core.toml. signoff/pending lists what is open: the THD stretch, with its source and three recorded attempts (design review record, Distortion of the quads), and the bias block and the comparators, which are not drawn yet. The model's parameters, the way its bench reads them and its f90 against VCTRL at every corner are in the datasheet; `make model-params` writes the tt parameter file model/params_tt.txt. Noise, supply rejection (`make datasheet-noise`, `make datasheet-psrr`, benches/datasheet.toml) and the gain over the mismatch samples (`make mismatch-plot`) are datasheet runs outside CI. The crossings of the specification's ranges are run outside CI by `make crossings` (benches/crossings.toml, schematic); their table is in doc/design_review.rst.

`.ci/run` on a clean clone, with an empty HOME, took 7 min 24 s on 8 cores on 2026-12-24 (both configurations SIGNOFF PASS, 270 tests passed), against a budget of 20 minutes. The input driver takes its common mode from the vcm pin in every bench. The largest output load, the input common-mode tolerance and the control requirements are in the datasheet.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | subcircuits: mrc, ota, cmfb, bias, comparator, core, epiqr |
| rtl/ | the test-mode phase meter |
| tb/ | every SystemVerilog testbench: the phase meter's against the model, its Icarus reset test, their runner, and the model bench's tone and wake-up testbenches |
| layout/ | the core's layout script (core.py with one module per group), its picture and our own rule checks |
| benches/ | ngspice decks, the measurement scripts they call, the sweep, the crossing configuration and the model bench |
| model/ | the real-number model of the shifter and its generated tt parameter file |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| flow/ | the phase meter's OpenROAD flow: settings, constraints, step hooks, report reader and layout picture |
| tests/ | tests of the measurement scripts and of the rule checks, planted faults (faults/), own inputs (cases/) |
| doc/ | datasheet, design review record, failure notes, plots |

## Packages

Python packages come from PyPI (numpy, matplotlib, pytest, and klayout for the rule checks). .ci/run installs make and patch from Debian where they are missing and fails at once if ngspice, signoff or the kit is absent.
