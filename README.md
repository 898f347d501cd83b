# EPIQR

EPIQR is a voltage-tunable 90-degree all-pass phase shifter on IHP SG13G2. It makes the quadrature reference of a duty-cycled bioimpedance front end: the output follows the input with unit gain and lags it by exactly 90 degrees at a frequency f90 that the differential control VCTRL tunes from 10 kHz to 40 kHz.

The shifter is a fully balanced first-order all-pass built from MOS resistive circuits (MRCs). An OTA closes the loop around two Czarnul quads and four cap_cmim. The feedback quad gets the control in one polarity and the input quad gets it reversed, so the input quad transfers a negative conductance -G that mirrors the loop's pole into a right-half-plane zero:

    H(s) = (G - s C1) / (G + s C2),   G = K (Vd - V0),   f90 = G / (2 pi C)

```
 code, vctrl_int -->[ vdac: bandgap-held string, 8 bits geometric ]
                        | (held and servo modes; pins otherwise)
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
| vctrlp, vctrln | in | analog | 2.6 V mean, vctrlp - vctrln = 40 to 400 mV, gate load only; driven by the control DAC when vctrl_int is high |
| pd | in | vddd logic | power-down, high = off; held while vddd is absent |
| cmp_en | in | vddd logic | comparators on (test mode) |
| servo_en | in | vddd logic | comparators on for the servo (servo mode) |
| vctrl_int | in | vddd logic | the control DAC drives vctrlp and vctrln (held and servo modes) |
| code7 to code0 | in | vddd logic | control DAC code, Vd = 35 mV x 12^(code/255) |
| cmp_in_q, cmp_out_q | out | vddd logic | squared input and output, low when cmp_en is low or pd is high |

Every block is a hand-written ngspice subcircuit on the kit's sg13_hv MOS, cap_cmim and poly resistors (cells/). The architecture, the loop with the real quads and the tuning plan are explained in doc/datasheet.md.

## Quick start

```
make sweep
make test
```

The first command installs the Python packages (requirements.txt) and runs the main job: an AC sweep of the whole schematic at tt over the VCTRL range, plotted to doc/sweep.png. The second runs the tests of the project's own measurement scripts.

The project needs these tools, which come with the machine image and not from a package registry: ngspice 45 with OSDI, KLayout 0.30, Icarus Verilog 13, the IHP SG13G2 kit under $PDK_ROOT, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, and `signoff`, the sign-off command. `signoff run signoff/epiqr.toml` (or `make signoff`) runs every bench at the four corners and the fixed-seed mismatch set, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `make layout` draws the three blocks of the IP, the core, the bias block (with the enable glue) and the comparator, to build/gds/, and every sign-off configuration reads them. `signoff run signoff/core.toml`, `signoff/bias.toml` and `signoff/comparator.toml` check DRC, LVS, the layout fault and the block-alone row of each, and `make rules` runs our own LU.b and wide-metal spacing measurement (layout/rules.py) and the kit's antenna deck (layout/antenna.py) on all three, since signoff checks no antennas. The kit's XOR cell sg13g2_xor2_1, which the comparator benches use for the phase, is simulated from the kit's own layout, extracted by signoff like the drawn blocks. `make flow` takes the phase meter through the OpenROAD flow into build/flow, in about 3 minutes on 2 threads, and prints its violations and slack (the bench `flow` does the same in its own run folder). `make flow-png` redraws doc/phase_meter_layout.png from that run. The flow's KLayout DRC also runs the kit's global and windowed density rules, which a block without fill can't meet. Those items are listed in the output but not counted as violations, because density is checked on the whole chip after fill. `make vdac-plot` reruns the control DAC's bench at tt and draws doc/vdac_transfer.png. One bench at one corner runs with `make tran CORNER=ss_hot`; design-review runs outside CI are in benches/review.toml.

## Results

From `signoff run` of signoff/epiqr.toml (SIGNOFF OPEN: what fails is on signoff/pending), core.toml, bias.toml and comparator.toml (each SIGNOFF PASS), on 2026-12-25, from their spec/table.md. The control DAC and the input level shifters are simulated from their schematics (not drawn yet). The view says what was simulated. "Extracted IP" is the core, the bias block (with the enable glue) and the two comparators, each extracted from its layout, with the kit's XOR extracted from the kit's layout and estimated wire loads between the blocks; no transistor of the IP is simulated from its schematic. "Model" is the real-number model in Icarus, "RTL" the phase meter in Icarus and "routed block" the phase meter after the OpenROAD flow. No operating point of these runs converged by ngspice's transient fallback. The supply rows (active, held and power-down current) count vdda and vddd together and are from `signoff sim signoff/epiqr.toml supply` on 2026-12-25, on the present design.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| f90 at VCTRL = 40 mV | at most 10 kHz | 8.61 kHz | ff_cold | extracted IP |
| f90 at VCTRL = 400 mV | at least 40 kHz | 45.99 kHz | ss_hot | extracted IP |
| f90 at VCTRL = 400 mV, core alone | at least 40 kHz | 45.74 kHz | ss_hot | extracted core, ideal references |
| gain deviation, 0.1 to 10 f90, 30 mismatch samples | at most 1 dB | 0.531 dB | tt sample 25 | extracted IP |
| gain deviation at VCTRL = 40 mV, input common mode at vcm +-50 mV (own row) | at most 1 dB | 0.361 dB | ss_hot | extracted IP |
| output common mode against the vcm pin (own row) | at most 20 mV | 7.20 mV | ss_cold | extracted IP |
| THD at f90, VCTRL = 40 mV | at most -40 dBc | -50.12 dBc | ss_cold | extracted IP |
| THD at f90, VCTRL = 400 mV | at most -40 dBc | -51.81 dBc | ss_cold | extracted IP |
| THD stretch (both ends) | at most -55 dBc | -50.12 dBc (missed) | ss_cold | extracted IP |
| phase error at 20 kHz, typical | at most 2 deg | 0.70 deg | tt | extracted IP |
| phase error at 20 kHz, every corner | at most 2 deg | 1.12 deg | ss_cold | extracted IP |
| wake-up | at most 100 us | 38.6 us | ss_cold | extracted IP |
| active supply current | at most 120 uA | 92.6 uA | tt | extracted IP |
| power-down current at 85 C (stretch) | at most 20 nA | 11.4 nA (held power-down, code 255) | ff_cold | extracted IP, DAC and shifters schematic |
| OTA loop phase margin | at least 55 deg | 80.8 deg | ff_cold | extracted IP |
| CMFB loop phase margin | at least 55 deg | 73.5 deg | ff_cold | extracted IP |
| bias start-up | at most 20 us | 0.11 us | ff_cold | extracted IP |
| bias start-up, bias block alone | at most 20 us | 0.11 us | ff_cold | extracted bias block |
| comparator and XOR phase at 40 kHz | at most 3 deg | 0.002 deg | tt | extracted IP |
| comparator and XOR phase at 40 kHz, from ideal tones | at most 3 deg | 0.001 deg | tt | extracted comparators and XOR |
| DRC and LVS of the core, bias block and comparator | clean, match | clean, match | | layout |
| model against transistors on f90, VCTRL = 40, 126.5 and 400 mV | at most 4 % | 0.35 % | ss_cold | model against extracted IP |
| phase-meter testbench against the model | no failure | 0 failures in 19 cases | | RTL and model |
| 64-period phase code against the model phase | at most 3 deg | 0.032 deg | | RTL and model |
| outputs unknown after reset | none | 0 | | RTL |
| routing and DRC violations | none | 0 (14 chip-level density items not counted) | | routed block |
| setup slack, slow Liberty corner, 5 % derate | at least 0 | 4.623 ns | | routed block |
| hold slack, fast Liberty corner, 5 % derate | at least 0 | 0.095 ns | | routed block |
| control DAC monotonic, smallest step (own row) | above 0 | 0.336 mV; not run at ss_hot and ss_cold (open) | ff_cold | DAC schematic |
| control DAC step as a share of f90 (own row) | at most 2 % | 1.50 %; not run at ss_hot and ss_cold (open) | tt | DAC schematic |
| control DAC mean against 2.6 V (own row) | at most 100 mV | 282 mV (missed, open) | ff_cold | DAC schematic |
| control DAC settling after a code change (own row) | at most 10 us | 10.4 us (missed, open) | tt | DAC schematic |
| control DAC settling after pd release (own row) | at most 20 us | 30.0 us (missed, open) | ff_cold | DAC schematic |
| control DAC current (own row) | at most 8 uA | 4.66 uA; not run at ss_hot and ss_cold (open) | ff_cold | DAC schematic |
| lock, trim search at 10, 20 and 40 kHz (own row) | at most 1 deg | 0.37 deg | tt | extracted IP, DAC schematic |
| THD in held mode at codes 0 and 255 (own rows) | at most -40 dBc | -49.40 dBc | ss_cold | extracted IP, DAC schematic |
| supply current in held mode (own row) | at most 120 uA | 96.9 uA | tt | extracted IP, DAC schematic |
| power-down current at 85 C, held mode (own row) | at most 20 nA | 11.4 nA | ff_cold | extracted IP, DAC and shifters schematic |
| power-down current at 85 C with vddd absent (own row) | at most 20 nA | 11.4 uA (missed, open) | ff_cold | extracted IP, DAC schematic |
| phase error and wake-up in held mode (own rows) | 2 deg, 100 us | 1.42 deg, 41.5 us; no figure at tt (open) | ss_cold | extracted IP, DAC schematic |
| model against transistors on f90 at code 128 (own row) | at most 4 % | 1.04 % | ss_hot | model against extracted IP |

THD at 1 Vpp on the extracted IP, at 40 and 400 mV of control, is -53.58 and -55.47 dBc at tt, -54.80 and -56.46 dBc at ss_hot, -50.12 and -51.81 dBc at ss_cold and -52.65 and -54.75 dBc at ff_cold, so the -55 dBc stretch is met only at 400 mV at tt and ss_hot (same run).

The drawn blocks measure 400.7 by 310 um (core, 0.124 mm2), 203.7 by 27.5 um (bias block, 5923 um2) and 34.0 by 51.0 um (one comparator, 1732 um2); their pictures and pin lists are in the datasheet (Layout). The blocks are not yet joined in one top cell. The planted faults are caught: the bias start-up opened in the schematic and the layout (spec:bias_startup), the C2 unit drawn 29.6 um where the design has 26.9 um (spec:gain_flat) and the phase meter's window closing on 63 periods (spec:logic_bench) in signoff/epiqr.toml, the control DAC's fine tree with its first select swapped (vdac_monotonic: a smallest step of -4.04 mV at tt, run by hand, since signoff cannot judge the fault while its row is open at ss_hot and ss_cold), and by LVS the core's open quad gate, the bias block's PMOS mirror gates left open and one half of the comparator's input pair cut off from inp, in the configuration of each block. signoff/pending lists what is open: the THD stretch, with its source and three recorded attempts (design review record, Distortion of the quads), the control DAC's rows that are missed or that its bench cannot yet simulate, the IP's current without vddd, the held-mode wake-up, and the servo logic, its closed loop with the transistors and the DAC's layout, which are not built yet (datasheet, Control DAC and held mode). The benches start the operating point from benches/nodeset.inc; the datasheet (Operating point in a chip-level run) gives those starting values for an integrator's own run, and the design review record (Operating points on the drawn blocks) why they are needed. The model's parameters, the way its bench reads them and its f90 against VCTRL at every corner are in the datasheet; `make model-params` writes the tt parameter file model/params_tt.txt. Noise, supply rejection (`make datasheet-noise`, `make datasheet-psrr`, benches/datasheet.toml) and the gain over the mismatch samples (`make mismatch-plot`) are datasheet runs outside CI. The crossings of the specification's ranges are run outside CI by `make crossings` (benches/crossings.toml on the drawn blocks, then the headroom deck on the schematic, since it reads devices by their schematic names); their table is in doc/design_review.rst.

`.ci/run` on a clean clone of 6fabc65, with an empty HOME, took 74 min 12 s on 8 cores on 2026-12-25 and passed, far over the budget of 30 minutes: the control DAC's bench (2 ms of transient) runs at four corners and again at each corner under its planted fault, and at ss_cold it ran into signoff's 30-minute limit. The core, bias block and comparator ended SIGNOFF PASS, the epiqr rows SIGNOFF OPEN with everything that failed on signoff/pending, and `make test` gave 354 passed. The input driver takes its common mode from the vcm pin in every bench. The largest output load, the input common-mode tolerance and the control requirements are in the datasheet.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | subcircuits: mrc, ota, cmfb, bias, comparator, core, shifter, inputs, the control DAC (vdac with select2, select16, vdac_fine and vdac_side), epiqr |
| rtl/ | the test-mode phase meter |
| tb/ | every SystemVerilog testbench: the phase meter's against the model, its Icarus reset test, their runner, and the model bench's tone and wake-up testbenches |
| layout/ | the layout scripts of the drawn blocks (core.py with one module per group, bias.py, comparator.py), their picture script, our own rule checks and the antenna-deck runner |
| benches/ | ngspice decks, the measurement scripts they call, the sweep, the crossing configuration and the model bench |
| model/ | the real-number model of the shifter and its generated tt parameter file |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| flow/ | the phase meter's OpenROAD flow: settings, constraints, step hooks, report reader and layout picture |
| tests/ | tests of the measurement scripts and of the rule checks, planted faults (faults/), own inputs (cases/) |
| doc/ | datasheet, design review record, failure notes, plots |

## Packages

Python packages come from PyPI (numpy, matplotlib, pytest, and klayout for the rule checks). .ci/run installs make and patch from Debian where they are missing and fails at once if ngspice, signoff or the kit is absent.
