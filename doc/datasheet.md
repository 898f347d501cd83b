# EPIQR datasheet

EPIQR is a fully balanced first-order all-pass filter whose 90-degree frequency is set by a differential control voltage. It gives a unit-gain copy of its input that lags by exactly 90 degrees at f90, which the control tunes from 10 kHz to 40 kHz at every corner. Every block of the IP is drawn: the shifter core (both quads, the capacitor array, the OTA and the CMFB), the bias block with the enable glue, and the comparator. The sign-off simulates all three as extracted from their layouts, with estimated wire loads between them, and the phase XOR from the kit's own layout. Each table names its view and its run; tables made before the bias block and the comparators were drawn say so. The figures of the real-number model, and the transistor figures that it is compared with, are in their own section.

## Operation

Each MRC is a Czarnul quad of four sg13_hv_nmos in triode, two gated by vc1 and two by vc2. The quad passes a differential transfer conductance G = K (vc1 - vc2), in which the threshold, the body effect and the even-order terms of the channel cancel. The feedback quad gets vc1 = vctrlp, and the input quad gets the control reversed, so it transfers -G. With C1 = C2 = C the loop gives

    H(s) = (G - s C) / (G + s C),   phase = -2 atan(2 pi f C / G),   f90 = G / (2 pi C)

Each node of a quad also sees its two devices as a self-conductance 2 K Vov, about 120 kOhm at tt. The OTA's summing nodes therefore carry a real shunt of 4 K Vov, and the DC feedback factor is (Vd - V0) / (4 Vov), about 1/110 at Vd = 40 mV. That is why the OTA has a common-source output stage after its folded cascode (117 dB of loaded DC gain), why C1 is made larger than C2 (4.49 pF against 4.36 pF) to cancel the flat loss 4 K Vov / (C2 omega_t) above f90, and why the OTA's offset must be small: it reaches the output multiplied by more than 100 at the low end of the control range.

K/C spreads by about 2.5 between ss_hot and ff_cold. A 10:1 control range alone would leave no margin on the 4:1 frequency range, so both quads carry a designed offset V0 of about 11 mV: the devices gated by vctrln are 1.35 percent wider (3.75 um against 3.7 um), in both quads, which gives G = K (Vd - V0) and stretches the frequency ratio to about 13. Because the input quad has its gates swapped, the wider pair follows the control line and not the port. The offset and C2 are set so that f90 stays 10 percent inside both limits at every corner, which leaves room for the drawn capacitance.

The figures in this table are from the schematic quad, `signoff sim benches/review.toml quad --corner CORNER`; the V0 sigma is over 30 samples at tt.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| quad K | 5.33 uA/V2 | 3.69 uA/V2 | 7.66 uA/V2 |
| quad V0 | 11.0 mV | 11.5 mV | 10.5 mV |
| quad V0 sigma | 0.41 mV | | |
| quad self-conductance, one terminal | 8.31 uS | 6.01 uS | 11.5 uS |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | analog | 3.3 V nominal, 3.0 to 3.6 V |
| vddd | supply | logic | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | in | analog | common mode at vcm within 50 mV, 1 Vpp differential full scale, about 120 kOhm and 4.7 pF per side |
| outp, outn | out | analog | common mode at vcm, at most 10 pF per side (1 pF in the testbenches) |
| vcm | out | analog | 0.9 V common-mode reference for the input driver, about 67 kOhm, gate loads only, at vssa in power-down |
| vctrlp, vctrln | in (out in held and servo modes) | analog | 2.6 V mean, vctrlp - vctrln = 40 to 400 mV, gate load only; released to the control DAC when vctrl_int is high, where the pins must be left undriven |
| pd | in | vddd logic | power-down, high = off; the IP stays powered down while vddd is absent |
| cmp_en | in | vddd logic | comparators on (test mode) |
| servo_en | in | vddd logic | comparators on for the servo of the logic (servo mode) |
| vctrl_int | in | vddd logic | the control DAC drives vctrlp and vctrln (held and servo modes) |
| code7 to code0 | in | vddd logic | control DAC code, code7 the MSB |
| cmp_in_q, cmp_out_q | out | vddd logic | squared input and output, low when cmp_en is low or pd is high |

The input pins load the source with the quad's self-conductance, which does not depend on the control. The driver must stay at or below 300 Ohm per side to hold the gain error under 0.03 dB. Gain is defined at the pins.

## Common mode and the vcm pin

The output common mode is held by the CMFB at vcm, which is a pin. The input driver must take its output common mode from vcm, as a fully differential ADC driver takes its VOCM. The reason is the quads: the input quad's channel sits at the input common mode and the feedback quad's at the output common mode, and the designed offset V0 = epsilon Vov and K both follow the channel potential. A difference between the two common modes therefore unbalances G_in against G_fb, and at Vd = 40 mV that shows directly in the gain. vcm comes from the beta multiplier and moves by up to 100 mV over process, supply and temperature, so a driver held at a fixed 0.9 V would spend much of the 1 dB gain budget.

We chose the pin over a CMFB that copies the input common mode. With the pin, an AC-coupled input biases itself to vcm through the quads, and the output common mode, on which the OTA's headroom is designed, stays fixed. A CMFB tied to the input would leave an AC-coupled input with no common mode at all.

A replica of the bias block's unit branch drives vcm, so a load on the pin moves vcm alone and never the reference currents. Load it with gates only. 100 nA drawn moves vcm, and the output common mode with it, by 6.8 mV at tt. In power-down the pin is held at vssa, so a driver that references it swings around 0 V unless it is powered down too.

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| vcm | 0.900 V | 0.929 V | 0.935 V | 0.870 V | vcm_pin, schematic |
| vcm output resistance | 67 kOhm | 77 kOhm | 73 kOhm | 58 kOhm | vcm_pin, schematic |
| gain deviation at 40 mV, input at vcm +-50 mV | 0.33 dB | 0.36 dB | 0.19 dB | 0.30 dB | ac, extracted core |
| gain deviation at 40 mV, input at vcm +-100 mV | 0.75 dB | 0.78 dB | 0.46 dB | 0.67 dB | ac, extracted core |
| output common mode against vcm | 4.2 mV | 2.4 mV | 7.2 mV | 4.7 mV | ac, extracted core |

The input common mode must stay within 50 mV of vcm, where the nominal gain deviation stays under 0.36 dB, and together with the 0.53 dB of the worst mismatch sample at tt (sign-off run of 2026-12-25) within the 1 dB limit. The rows gain_incm and out_cm_err hold this at every corner. The vcm_pin figures are from `signoff sim benches/review.toml vcm_pin`, and the ac figures from `signoff sim signoff/epiqr.toml ac` with `--at incm_offset=...`, run 2026-12-24.

## Output load

Both loops keep at least 55 degrees of phase margin at every corner with up to 10 pF per output (`signoff sim signoff/epiqr.toml stab --at cload=...`, extracted core). The OTA loop sets the limit, with 56.4 degrees at 10 pF and 54.9 degrees at 11 pF at ff_cold. A heavier load also raises the gain above f90 (at ff_cold from +0.12 dB at 10 f90 with 1 pF to +0.44 dB with 10 pF); f90 does not move.

| Load per side | OTA loop PM, worst | CMFB loop PM, worst | OTA loop crossover, tt |
|---|---|---|---|
| 1 pF | 80.8 deg (ff_cold) | 73.9 deg (ff_cold) | 5.0 MHz |
| 5 pF | 66.4 deg (ff_cold) | 71.2 deg (ff_cold) | 4.1 MHz |
| 10 pF | 56.4 deg (ff_cold) | 68.0 deg (ff_cold) | 3.5 MHz |
| 20 pF | 45.8 deg (ff_cold) | 62.1 deg (ff_cold) | 2.7 MHz |

## Control requirements

The control must be set for each part and temperature, because f90 per volt of Vd - V0 spreads by 2.5 between corners. Below V0 the DC feedback turns positive and latches the OTA, and near V0 the output offset grows as 4 Vov / (Vd - V0). The smallest Vd is 35 mV, where the worst of 30 mismatch samples at tt has 130 mV of output offset and still leaves 75 mV to the output stage's floor and ceiling with a 1 Vpp tone. At 30 mV the offset reaches 165 mV. At start-up VCTRL must be settled before pd falls. Released with Vd = 0, the output latches at +1.74 to +1.80 V differential (the mean over the last tone period, with 0.59 to 0.85 Vpp of the tone still on it) and recovers 37 to 64 us after Vd is set (64 us at ss_hot).

The phase at f90 moves with the control error as below (tt). The other corners agree within 7.2 percent on Vd, ss_cold at 40 mV being the furthest, but the mean error for 1 degree spreads much more.

| Vd | Phase per mV of Vd | Vd error for 1 deg | Mean error for 1 deg |
|---|---|---|---|
| 40 mV | 1.99 deg | 0.50 mV | 22 mV (21 to 31 mV over the corners) |
| 126.5 mV | 0.50 deg | 2.0 mV | 48 mV (47 to 83 mV over the corners) |
| 400 mV | 0.15 deg | 6.8 mV | 69 mV (67 to 158 mV over the corners) |

Noise on Vd below f90 reaches the phase by the same slope, so for 0.1 degree rms at the low end the control noise must stay under 0.05 mV rms. These figures are from `signoff sim benches/datasheet.toml offset --corner tt --samples 30 -j 3`, and from `signoff sim benches/datasheet.toml recover` and `control` at tt, ss_hot, ss_cold and ff_cold, run 2026-12-24 on the extracted core with the bias block and comparators as schematic.

## Operating point in a chip-level run

From ngspice's zero start, Newton does not reach the IP's operating point at ss, 3.0 V, -20 C, and gmin and source stepping fail too: the core follows the beta multiplier as it turns on during gmin stepping, and source stepping passes a second state of the OTA below 1.85 V of supply (design review, Operating points on the drawn blocks). ngspice then falls back to its transient operating point, which a chip-level run would meet as well. The benches start from the nodesets of benches/nodeset.inc and converge directly at every corner, mismatch sample and crossing. An integrator should give the same starting values, under the names of the netlist in use (the extracted core names xota.n as xota_n):

| Node | Start |
|---|---|
| outp, outn, vcm, summing nodes, cmfb, CMFB sense and dump | 0.9 V |
| ib_ota, ib_cmfb | vdda - 0.83 V, vdda - 0.95 V |
| bias vpg, nr, x | vdda - 1.22 V, 0.13 V, 0 V |
| OTA tail, fold nodes, nbias, ncas | 1.53 V, 0.43 V, 0.88 V, 1.18 V |
| OTA o1p, o1n, midp, midn | vdda - 0.82 V |
| OTA loadp, loadn, pcas | vdda - 0.31 V, vdda - 1.15 V |
| CMFB tail | 2.0 V |
| inverted pd lines (OTA and CMFB pdb, bias pd_b), bias cmp_en_b and on_mid, comparator en_b | vdda |
| cmp_on, bias vgc | 0 V |

The input shifters' and the control DAC's latches should start on the side that the inputs select, and with the DAC on, its string, fine taps and tree nodes on its law (benches/vdac_nodeset.inc lists them all, from benches/vdac_nodeset.py). Values that follow vdda matter: the same nodes set to their 3.3 V values fail at 3.0 V. The beta multiplier's vgn is best left without a start, since it moves by 60 mV over the corners, and no nodeset should sit on both ends of a voltage source.

## Modes

| pd | cmp_en | servo_en | vctrl_int | Mode | State |
|---|---|---|---|---|---|
| 1 | x | x | 0 | power-down | bias, OTA, CMFB, comparators and control DAC off, OTA inputs and outputs shorted differentially, comparator outputs low |
| 1 | x | x | 1 | held, powered down | as power-down, with vctrlp clamped to vdda and vctrln to vssa |
| 0 | 0 | 0 | 0 | external (normal) | shifter on, VCTRL from the pins, comparators off with outputs low, control DAC off with its switches open |
| 0 | 1 | 0 | 0 | test | comparators square the input and the output for the phase meter |
| 0 | 0 | 0 | 1 | held | the control DAC drives VCTRL from the code, comparators off |
| 0 | x | 1 | 1 | servo | the control DAC drives VCTRL, the comparators run for the servo of the logic |

Every logic input takes vddd levels. A level shifter in front of each gives its vdda level inside the IP (cells/shifter.sp and cells/inputs.sp). pd has a single pull-down against a weak pull-up in place of a latch, so the IP reads power-down whenever vddd is absent. Its pull-up draws about 0.13 uA while the IP is on and nothing in power-down. The control DAC's mode latch (vctrl_int) has no such default. Without vddd it keeps its state, and it may power up in held mode, where its clamps meet the pins' driver (see Control DAC and held mode).

## Control DAC and held mode

In held and servo modes EPIQR sets VCTRL itself from an 8-bit code, so the SoC no longer needs its own 2.6 V source and control DAC. The control DAC (cells/vdac.sp) is a resistor string whose two halves give vctrlp and vctrln symmetrically about a mean M held at 2.6 V:

    Vd(code) = 35 mV x 12^(code/255),   vctrlp = M + Vd/2,   vctrln = M - Vd/2

The law is geometric because f90 follows Vd - V0. A linear DAC with the same step everywhere would need 10 bits to keep the bottom of the span (where Vd - V0 is only 24 mV) under 2 percent of f90 a step. With a constant ratio of 1.0098 each code moves f90 by about 1 percent at the top and 1.5 percent at the bottom, so 8 bits cover 35 to 420 mV, which holds 10 kHz at ff_cold (about 44 mV) and 40 kHz at ss_hot (about 350 mV) with margin. The servo's reset code is 128 (Vd about 121 mV), well above V0.

Each half of the string has 16 coarse segments whose drops grow by 12^(16/255) from one to the next, and a 500 kOhm fine string of 16 geometric resistors that two 16:1 PMOS trees switch across the segment picked by code[7:4]. A third tree picks the fine tap from code[3:0]. Every tap is a node of one series string and the fine string always spans two neighbouring coarse nodes, so the output rises with the code whatever the switch resistance and loading: the DAC is monotonic by construction. The mean comes from a bandgap built into the string. Two pnpMPA branches (1 and 8 units) hang from the foot of the string, an amplifier holds their tops equal and drives the PMOS that feeds the string's top, and the resistor ratios put the zero temperature coefficient at the string's mid. The DAC draws 4.3 uA at tt. Off, its amplifier and string carry no current and its trees and output switches are open, so the pins drive vctrlp and vctrln as before. In held mode during power-down, vctrlp is clamped to vdda and vctrln to vssa, so that Vd at the release is far above V0 and never the reversed control that latches the OTA.

Released to the DAC, the pins must be left undriven; they then show VCTRL, which helps in test.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Vd at code 0 and 255 | 34.9 / 417.5 mV | not run | not run | 34.3 / 410.3 mV | 35 / 420 mV |
| smallest step | 0.341 mV | not run | not run | 0.336 mV | above 0 |
| largest step, share of f90 (V0 of a quad) | 1.50 % | not run | not run | 1.45 % | 2 % |
| mean against 2.6 V, codes 0, 128, 255, vdda at the corner, 3.0 and 3.6 V | 6.1 mV | not run | not run | 282 mV | 100 mV |
| settling to 0.1 step after a code change (0 and 255, 127 and 128) | 10.4 us | not run | not run | 8.7 us | 10 us |
| settling after pd release, held mode | 25.3 us | not run | not run | 30.0 us | 20 us |
| current, on | 4.30 uA | not run | not run | 4.66 uA | 8 uA |

These figures come from `signoff run signoff/epiqr.toml` on 2026-12-25 (the vdac bench, benches/vdac.sp, on the DAC's schematic into 6 pF per line). At ss_hot the bench stops in ngspice on a too small timestep at the reference's pnp during its code sweep (538 us into the run), and at ss_cold it did not finish within signoff's 30 minutes in the clean-clone CI run, so it gives no figures there. The mean at ff_cold, the code settling at tt and the release settling at tt and ff_cold miss their limits. These are open (signoff/pending) and the DAC is not yet fit for use at every corner. The transfer at tt, from `make vdac-plot`, is below.

![Control DAC transfer at tt](vdac_transfer.png)

On the whole IP the DAC does its job at every corner. The trim search (benches/trim.py, on the extracted core, bias block and comparators with the DAC's schematic) runs the servo's successive approximation: the first six decisions from the AC phase at the tone, the last two and the final reading from the zero crossings of a 1 Vpp transient, then a tracking step to the nearer side of 90 degrees. The lock error is the zero-crossing lag minus 90 degrees at the code found, with a pure tone.

| Corner | Code at 10 / 20 / 40 kHz | Lock error at 10 / 20 / 40 kHz | AC-only code at 20 kHz |
|---|---|---|---|
| tt | 63 / 125 / 192 | 0.37 / 0.25 / 0.10 deg | 124 |
| ss_hot | 101 / 166 / 235 | 0.03 / 0.11 / 0.02 deg | 165 |
| ss_cold | 55 / 118 / 186 | 0.14 / 0.14 / 0.27 deg | 116 |
| ff_cold | 28 / 85 / 149 | 0.08 / 0.17 / 0.09 deg | 84 |

A search on the AC phase alone stops one or two codes low, because the zero-crossing phase at 1 Vpp lags the AC phase by up to about 1 degree, so the last decisions must come from transients. The tone is assumed pure: a third harmonic of -40 dBc moves the crossings by up to 1 degree.

| Held mode, extracted IP with the DAC's schematic | Figure | Where | Limit |
|---|---|---|---|
| THD at f90, code 0 | -49.4 dBc | ss_cold | -40 dBc |
| THD at f90, code 255 | -51.0 dBc | ss_cold | -40 dBc |
| supply current, vdda and vddd, comparators off | 96.9 uA | tt | 120 uA |
| power-down current at 85 C, vdda and vddd | 11.4 nA | ff_cold | 20 nA |
| model against transistors, f90 at code 128 | 1.04 % | ss_hot | 4 % |
| phase error at 20 kHz and wake-up across pd release | 1.42 deg, 41.5 us | ss_cold; no figure at tt | 2 deg, 100 us |

The two supply rows are from `signoff sim signoff/epiqr.toml supply` on 2026-12-25, the others from the sign-off run (the held-mode tran row from the clean-clone CI run of the same day).

The held-mode tran bench stops in ngspice 3 ns into the pd release at tt (the reference's pnp again), so the held-mode rows stay open. At ss_hot, ss_cold and ff_cold it gives 0.73, 1.42 and 0.87 deg and wake-ups of 36.5, 41.5 and 38.9 us. With vddd absent, the DAC's mode latch has no default state and may come up in held mode, where its clamps meet the pins' drivers (3.4 to 11.4 uA at 85 C in the supply bench). That too is open.

Power-down figures count vdda and vddd together and carry none of the current of ngspice's 1 TOhm shunts, which the supply bench takes off (in the held mode by subtracting the external mode's shunt current, which reads 0.11 to 0.14 nA high).

## Characteristics

The table is from `signoff run signoff/epiqr.toml` in .ci/run on a clean clone on 2026-12-25 (SIGNOFF PASS), which runs every bench at tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C) on the drawn core, bias block and comparators as extracted, and the 30 mismatch samples of the gain row at tt. The worst sample at the other corners is from `signoff sim signoff/epiqr.toml ac --corner CORNER`, which runs the samples at that corner, on 2026-12-25 with the same netlists. The phase-meter rows are from the logic, reset and flow benches of the same sign-off run. The power-down row is from `signoff sim signoff/epiqr.toml supply` on 2026-12-25, with the control DAC and the input shifters on their schematics.

| Parameter | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| f90 | VCTRL = 40 mV | 5.42 kHz | 8.61 kHz (ff_cold) | at most 10 kHz |
| f90 | VCTRL = 400 mV | 72.4 kHz | 46.0 kHz (ss_hot) | at least 40 kHz |
| gain deviation | 0.1 to 10 f90, 30 mismatch samples | 0.098 dB nominal, 0.531 dB worst sample | 0.543 dB (ss_hot sample 25) | at most 1 dB |
| THD | 1 Vpp at f90, VCTRL = 40 mV | -53.6 dBc | -50.1 dBc (ss_cold) | at most -40 dBc |
| THD | 1 Vpp at f90, VCTRL = 400 mV | -55.5 dBc | -51.8 dBc (ss_cold) | at most -40 dBc |
| phase error | 1 Vpp at 20 kHz, VCTRL set for 20 kHz | 0.70 deg | 1.15 deg (ss_cold) | at most 2 deg |
| wake-up | pd release to phase within 2 deg | 38.4 us | 38.6 us (ss_cold) | at most 100 us |
| supply current | active, comparators off | 92.5 uA | | at most 120 uA |
| supply current | power-down, 85 C, vdda and vddd | | 11.4 nA (ff_cold) | at most 20 nA (stretch) |
| OTA loop phase margin | VCTRL = 40 and 400 mV | 82.0 deg | 80.8 deg (ff_cold) | at least 55 deg |
| CMFB loop phase margin | VCTRL = 40 and 400 mV | 75.6 deg | 73.5 deg (ff_cold) | at least 55 deg |
| bias start-up | pd release and 1 ms supply ramp | 0.11 us | 0.11 us (ff_cold) | at most 20 us |
| test-mode phase error | comparators and XOR, 40 kHz | 0.002 deg | (typical corner only) | at most 3 deg |
| model f90 against the extracted IP | VCTRL = 40, 126.5 and 400 mV | 0.20 % | 0.35 % (ss_cold) | at most 4 % |
| phase-meter testbench | 19 cases against the model | 0 failures | | none |
| phase code against the model | 64 periods, 12 cases that read a phase | 0.032 deg | | at most 3 deg |
| phase meter in Icarus | outputs unknown after reset | 0 bits | | none |
| phase meter through OpenROAD | routing and DRC violations | 0 | | none |
| phase meter through OpenROAD | setup slack, slow Liberty corner, 5 % derate | 4.62 ns | | at least 0 |
| phase meter through OpenROAD | hold slack, fast Liberty corner, 5 % derate | 0.095 ns | | at least 0 |

Every operating point of these runs, over every corner, sample and input common mode, converges without ngspice's transient fallback (see Operating point in a chip-level run). The model row compares the real-number model with the extracted IP (see the model's section). The phase-meter rows are RTL in Icarus (testbench and reset test) and the routed block from the stock OpenROAD flow on sg13g2_stdcell, which times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

The wake-up is the time from the pd release until the phase of the output's fundamental, read over a sliding window of one input period and placed at the window's centre, stays within 2 degrees of its final value (benches/phase.py). The windows start at the release and slide in sixteenths of a period, and the settled phase is the mean over the last two periods. A whole period of integration removes any DC output offset. Over the 30 mismatch samples at tt, with DC output offsets from -21 to +31 mV (the mean of the differential output over the last two periods of each record), the phase error stays between 0.68 and 0.74 degrees and the wake-up between 38.1 and 38.5 us (`signoff sim signoff/epiqr.toml tran --corner tt --samples 30 -j 3`, 2026-12-24). The first reading falls half a period after the release, so no wake-up under 25 us can be read at 20 kHz. Most of the wake-up is the all-pass's own decay with a time constant of 1/(2 pi f90), which is why the figure is nearly the same at every corner.

Every harmonic of the output is the third, and it comes from the quads: their mobility falls with the gate field, which the cross-coupling does not cancel, and the width imbalance that sets V0 adds to it at the low end of the control. It grows as the square of the swing, so a smaller tone buys it back at 2 dB per dB (at tt and 40 mV on the schematic core, -58.5 dBc at 0.75 Vpp and -53.5 dBc at 1 Vpp, `signoff sim benches/review.toml thd_amplitude`). The stretch target of -55 dBc is met only at 400 mV at tt and ss_hot. The design review record (Distortion of the quads) gives the analysis and three attempts at the target.

| THD at 1 Vpp and f90 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VCTRL = 40 mV | -53.6 dBc | -54.8 dBc | -50.1 dBc | -52.7 dBc |
| VCTRL = 400 mV | -55.5 dBc | -56.5 dBc | -51.8 dBc | -54.8 dBc |

These are from the thd bench of the same sign-off run, on the drawn blocks as extracted.

Over 30 mismatch samples on the extracted core, with the bias block and comparators then schematic, f90 at 40 mV stays at or below 8.73 kHz at ff_cold and f90 at 400 mV at or above 45.81 kHz at ss_hot (`signoff sim signoff/epiqr.toml ac --corner ff_cold --samples 30 -j 3` and `signoff sim signoff/epiqr.toml ac --corner ss_hot --samples 30 -j 4`, 2026-12-24).

The drawn core alone, driven with the bias block's nominal 2.5 uA and 0.9 V from the testbench (`signoff run signoff/core.toml`, benches/core_ac.sp), gives f90 at 400 mV of at least 45.7 kHz (ss_hot) and at 40 mV of at most 8.79 kHz (ff_cold). The same run passes DRC and LVS on the core.

![Phase and gain against frequency over the VCTRL range](sweep.png)

The plot is made by `make sweep` (benches/sweep.py) from the schematic at tt.

![Gain over the 30 mismatch samples at tt](gain_mismatch.png)

The gain of each of the 30 mismatch samples of the gain_flat row, on the extracted core at tt, against frequency over each sample's own f90, is made by `make mismatch-plot` (benches/mismatch.py reading the ac bench's responses). The present picture comes from that target's two commands, run on 2026-12-24 with four cores: `signoff sim signoff/epiqr.toml ac --corner tt --samples 30 -j 4 --out build/mismatch` and `python3 benches/mismatch.py build/mismatch/spec/ac --png doc/gain_mismatch.png`. The spread at 40 mV and low frequency comes from the offsets of the two quads. A difference dV0 between them sets the low-frequency gain to about 1 + dV0 / (Vd - V0), and Vd - V0 is only 29 mV at the low end of the control range. The worst samples reach 0.60 dB at 40 mV, 0.17 dB at 126.5 mV and 0.12 dB at 400 mV, and the ac bench's own figures of the same run give the same three values.

## Noise and supply rejection

Output noise is an estimate from ngspice's .noise analysis of the whole IP with the extracted core (`make datasheet-noise CORNER=...`, benches/noise.sp, run 2026-12-24 at the four corners). The same deck first drives the kit's rppd and rhigh resistors alone and compares their noise density with sqrt(4 k T R); the ratio is 1.00 for both at every corner, so the poly resistors do contribute their thermal noise. The noise is that of a 100 Ohm source per side into the differential output (outp - outn).

| Vd | Density at f90, tt | Integrated 100 Hz to 1 MHz, tt | Integrated, worst corner |
|---|---|---|---|
| 40 mV | 3.96 uV/sqrt(Hz) at 5.43 kHz | 551 uVrms | 583 uVrms (ss_hot) |
| 126.5 mV | 0.97 uV/sqrt(Hz) at 21.7 kHz | 264 uVrms | 279 uVrms (ss_hot) |
| 400 mV | 0.29 uV/sqrt(Hz) at 72.5 kHz | 148 uVrms | 159 uVrms (ss_hot) |

The noise is set by the quads. Each summing node carries the thermal noise of the self-conductance 4 K Vov, and the loop turns it into output voltage through 1 / G, so the density rises as the control falls. At Vd = 40 mV the summing node's 4 K Vov is about 110 times G. A 1 Vpp sine (354 mVrms) therefore sees a signal-to-noise ratio of about 56 dB over 100 Hz to 1 MHz at the low end of the control range and 68 dB at the high end. A narrowband receiver after the shifter sees far less.

Supply rejection is from AC analysis with 1 V on vdda and the inputs at rest (`make datasheet-psrr`, benches/psrr.sp, extracted core at tt). Because the signal gain is 0 dB, the rejection is the inverse of the gain from vdda to the output. The nominal circuit is balanced apart from the layout, so the differential figure is given as the worst of 30 mismatch samples (`signoff sim benches/datasheet.toml psrr --corner tt --samples 30`); the common-mode figure hardly moves between samples.

| Rejection | Vd | 1 kHz | f90 | 1 MHz |
|---|---|---|---|---|
| differential, worst of 30 | 40 mV | 57.0 dB | 54.5 dB | 52.9 dB |
| differential, worst of 30 | 126.5 mV | 71.2 dB | 58.6 dB | 56.0 dB |
| differential, worst of 30 | 400 mV | 82.5 dB | 59.7 dB | 55.9 dB |
| common mode | 40 mV | 45.0 dB | 37.7 dB | -0.2 dB |
| common mode | 126.5 mV | 45.0 dB | 26.3 dB | -0.2 dB |
| common mode | 400 mV | 45.0 dB | 15.9 dB | -0.2 dB |

Note that the output common mode follows vdda at high frequency. Its rejection falls from 45 dB at 1 kHz to none at 1 MHz, so a receiver that uses one output alone needs a clean vdda, while a differential receiver removes that ripple. vddd feeds the level shifters of the logic inputs and the comparator outputs, and is not part of the signal path.

## Output common mode and supply current

The output common mode follows vcm, which the bias block makes from its beta multiplier, and so does the supply current. Both are read in the supply bench (benches/supply.sp) with the comparators off, and every current counts vdda and vddd together. The active figures are averages over the last 50 us of the active phase. The power-down figures are the worse of code 0 and code 255, each averaged over 50 us, in the external mode and in the held mode; the held figures read 0.11 to 0.14 nA high (Control DAC and held mode), which is most of them in the cold. The corners are from `signoff sim signoff/epiqr.toml supply` on 2026-12-25, which gives tt and each corner taken to 85 C (at ss_cold that repeats ss_hot), and the same with `--corner ss_cold,ff_cold --at temp=-20`. The crossings are from `signoff sim benches/crossings.toml supply` on the same day. Every row is on the drawn blocks as extracted, with the control DAC and the input shifters on their schematics.

| Corner | vcm | Output common mode | Active current | Power-down, external | Power-down, held |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 0.897 V | 0.893 V | 92.6 uA | 0.158 nA | 0.285 nA |
| ss_hot, 3.0 V, 85 C, wcs | 0.927 V | 0.924 V | 92.3 uA | 0.567 nA | 0.689 nA |
| ss_cold, 3.0 V, -20 C, wcs | 0.933 V | 0.926 V | 73.3 uA | 0.0004 nA | 0.115 nA |
| ff_cold, 3.6 V, -20 C, bcs | 0.868 V | 0.863 V | 98.0 uA | 1.98 nA | 2.12 nA |
| tt at 85 C | 0.900 V | 0.899 V | 106.0 uA | 1.71 nA | 1.87 nA |
| ff_cold at 85 C | 0.874 V | 0.874 V | 123.7 uA | 11.19 nA | 11.44 nA |
| ss, 3.6 V, -20 C, wcs | 0.935 V | 0.929 V | 75.3 uA | 0.0011 nA | 0.139 nA |
| ff, 3.0 V, 85 C, bcs | 0.872 V | 0.871 V | 121.1 uA | 5.41 nA | 5.61 nA |
| sf, 3.0 V, 85 C | 0.928 V | 0.926 V | 106.8 uA | 2.22 nA | 2.38 nA |
| fs, 3.6 V, -20 C | 0.873 V | 0.867 V | 83.8 uA | 0.0088 nA | 0.147 nA |
| tt, wcs passives | 0.873 V | 0.869 V | 79.4 uA | 0.158 nA | 0.285 nA |
| ss, 3.0 V, 85 C, bcs | 0.993 V | 0.992 V | 128.8 uA | 0.567 nA | 0.689 nA |
| ff, 3.6 V, -20 C, wcs | 0.824 V | 0.819 V | 71.3 uA | 1.98 nA | 2.12 nA |

The CMFB holds the output common mode within 7.1 mV of vcm everywhere, the largest offset being at ss_cold with the output below vcm. vcm itself spans 0.824 V (ff, -20 C, wcs) to 0.993 V (ss, 85 C, bcs). The active current reaches 128.8 uA at ss, 85 C with bcs resistors, and exceeds 120 uA also at ff, 3.0 V, 85 C (121.1 uA) and at ff_cold taken to 85 C (123.7 uA). The specification's 120 uA binds at typical only, where the current is 92.6 uA. The power-down current is specified at 85 C, where it is at most 11.4 nA (ff_cold, held power-down at code 255) against the 20 nA stretch limit. Of that, vddd draws under 0.5 nA.

## Test mode and phase meter

With pd low and cmp_en high, the two comparators square inp - inn and outp - outn onto cmp_in_q and cmp_out_q in the vddd domain. The phase meter (rtl/phase_meter.sv) is a separate logic block on sg13g2_stdcell, also on vddd, clocked at 10 MHz. It takes cmp_in_q on cmp_in and cmp_out_q on cmp_out, XORs them in one sg13g2_xor2_1 and passes the XOR and both inputs through two-flop synchronisers. A rising edge on start begins a measurement. The window opens on the next rising edge of cmp_in and closes on the 64th after it. Over the window the meter counts the clock cycles (n_period) and those with the XOR high (n_xor). It also counts the rising edges of cmp_out, and samples cmp_out at each rising edge of cmp_in, because an output that is dead or inverted would otherwise read close to 90 degrees.

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz |
| rst_n | in | reset, asserted asynchronously, released on the clock |
| start | in | a rising edge starts one measurement; ignored while busy, and a start held high through reset is not an edge |
| cmp_in, cmp_out | in | comparator outputs, asynchronous |
| busy | out | high from start until the last frame bit |
| sdo, sdo_valid | out | 39-bit frame, MSB first, one bit a clock while sdo_valid is high |

| Frame bits | Field |
|---|---|
| 38 | timeout: the window did not close within 2^18 - 1 clocks of start |
| 37 | no_output: cmp_out rose other than 63 to 65 times in the window |
| 36 | leading: cmp_out was high at more than 32 of the 64 rising edges of cmp_in |
| 35:18 | n_period |
| 17:0 | n_xor |

To read a frame, sample sdo on every rising clock edge at which sdo_valid is high, shifting each bit in from the right. The frame holds a phase only when bits 38 to 36 are all zero. Then

    phase (degrees of lag) = 180 n_xor / n_period,   input frequency = 64 x 10 MHz / n_period

For example, n_period = 32000 and n_xor = 15520 give 87.3 degrees at 20.0 kHz. One count of n_xor is 180 / n_period degrees, 0.011 degrees at 40 kHz. Comparator offsets cancel, because they lengthen one XOR pulse of each period and shorten the other. The XOR reads the lag modulo 180 degrees, which the shifter covers from 0 at low frequency to 180 at high frequency, and the leading flag tells an output that leads (or an inverted one) from one that lags. A no_output flag means a dead or stuck output comparator. On timeout, n_period reads 2^18 - 1 and n_xor what it had counted. An input below 64 / (2^18 - 1 clocks), about 2.44 kHz, always times out, and so does a missing input. A measurement takes between 64 and 65 input periods plus a few clocks, and the frame another 40 clocks.

### Verification of the meter

The testbench (tb/logic_tb.sv, `make logic`) runs the RTL around the real-number model with the tt parameters in Icarus. The model's comparators drive cmp_in and cmp_out, and the bench measures the model's own phase from the zero crossings of vin and vout, which the 64-period code must match within 3 degrees with no flag and with n_period within 2 clocks of 64 periods. None of the tone periods is a whole number of clocks. From `signoff run signoff/epiqr.toml` on 2026-12-24 (build/signoff/epiqr/spec/logic/tt):

| Cases | Condition | Result |
|---|---|---|
| 8 phase cases | VCTRL from 40 to 400 mV, tones from 6.1 to 77.3 kHz, lag from 9.6 to 173.0 degrees | flags clear, code within 0.01 deg of the model |
| cmp_out stuck low | 10 and 40 kHz | no_output |
| cmp_out stuck high | 10 and 40 kHz | no_output and leading |
| cmp_out inverted | 10 and 40 kHz | leading |
| start while busy | 37.3 kHz | ignored, one frame |
| reset in the window, reset in the frame | 41.9 kHz | outputs clear at once, the next frame whole and within 0.03 deg |
| start held high through reset | 43.1 kHz | no measurement after the release |
| no input | cmp_en low | timeout and no_output, frame after 2^18 clocks |

All 19 cases pass (failures = 0), and the largest code error over the 12 cases that read a phase is 0.032 degrees. The Icarus reset test (tb/reset_tb.sv, `make reset`) drives the inputs unknown or random through each reset, releases it off the clock grid, and asserts it in the middle of a window and of a frame; over 37,417 clock cycles after the releases no output bit is unknown (x_outputs = 0).

### Phase meter layout

The stock OpenROAD flow (flow/, `make flow`) takes the RTL to a routed block on sg13g2_stdcell in about 2.5 minutes on 2 threads. It repairs the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 percent derate and a 10 MHz clock. The asynchronous inputs (rst_n, start, cmp_in, cmp_out) enter synchronisers and are bounded at 5 ns from their pins, with no hold check. The outputs come from registers and leave 80 percent of the period to the reader. From `signoff run signoff/epiqr.toml` on 2026-12-24 (build/signoff/epiqr/spec/flow/tt):

| Figure | Value |
|---|---|
| die | 48,349 um2 (220 by 220 um), pins on the top and bottom edges |
| standard cells | 943 without fillers, 141 of them flip-flops; 15,025 um2, 45 % of the core |
| routing and DRC violations | 0 |
| setup slack, slow corner | 4.62 ns, on the 5 ns bound of the asynchronous inputs |
| hold slack, fast corner | 0.095 ns |

The flow's KLayout DRC also runs the kit's global and windowed density rules (AFil, M1 to M5, TopMetal1 and 2). A block without fill cannot meet them, and they are checked on the whole chip after fill, so their 14 items are printed by the flow bench but not counted. No LVS of the block is run, because the flow's own LVS step fails as installed.

![Routed phase meter](phase_meter_layout.png)

The picture is made by `make flow-png` (layout/picture.py) from the flow's GDS.

## OTA

From the schematic OTA loaded with the core's quads and capacitors (`signoff sim benches/review.toml ota_loaded --corner tt --samples 30`), and from the stability bench on the extracted core.

| Figure | Value | Run |
|---|---|---|
| loaded DC gain, VCTRL = 40 mV | 116.5 to 117.3 dB | ota_loaded, tt, 30 samples |
| loaded unity-gain frequency | 12.2 to 12.5 MHz | ota_loaded, tt, 30 samples |
| input offset sigma | 0.42 mV | ota_loaded, tt, 30 samples |
| loop gain at 0.1 f90, VCTRL = 40 mV | 48.2 dB | stab, tt, extracted core |
| smallest vds - vdsat of the saturated devices, 1 Vpp plus offset | 152 mV (tt), 125 mV (ss_cold) | headroom, schematic |

## Real-number model

model/epiqr_model.sv is a SystemVerilog real-number model of the shifter, for the phase-meter testbench and for records too long for transistors. It computes the loop with the real quads and a one-pole OTA,

    H(s) = (G - s C1) / ((G + s C2) + (4 K Vov + s Ctot) / A(s)),   G = K (Vd - V0),   A(s) = A0 / (1 + s A0 / wt)

stepped with the bilinear transform every 10 ns (parameter STEP_NS). When pd falls, the output stays at zero for t_bias. The loop then starts with the output at zero and the present input already on C1, which is the state that power-down leaves in the transistors, since the OTA holds the summing nodes and the outputs in balance while the input quad keeps C1 charged. The comparators square vin and vout while cmp_en is high and pd low.

| Port | Type | Meaning |
|---|---|---|
| vin | input real | inp - inn, V |
| vctrl | input real | vctrlp - vctrln, V |
| pd, cmp_en | input bit | power-down, test mode |
| vout | output real | outp - outn, V |
| cmp_in_q, cmp_out_q | output bit | squared input and output, low when off |

The parameters are read from the file named by `+epiqr_params=FILE`, one `name value` line each in SI units, with `#` comment lines. A missing file, an unknown, repeated or missing name, anything after the value, and a value out of range (for example a Ctot below C1 + C2) stop the simulation with $fatal. model/params_tt.txt is the tt set, written by `make model-params`.

### Parameters

The model bench (`make model CORNER=tt`, command benches/model.py) takes every parameter from block runs at the same corner, on the extracted core with the bias block and comparators as schematic. Each run's deck, log and waveform stay in the bench's run folder.

| Name | Unit | Meaning | Block run |
|---|---|---|---|
| k, v0 | A/V2, V | G = K (Vd - V0) of the quads | model_sum: transfer conductance of both quads at Vd = 40, 70, 126.5, 225 and 400 mV, fitted on the relative error |
| vov | V | quad overdrive | model_sum: self-conductance of a summing node, which is 4 K Vov |
| c1, c2 | F | input and feedback capacitance | model_sum: transfer capacitance from the input pins and from the output pins, at 10 kHz |
| ctot | F | all capacitance at a summing node, OTA gates included | model_sum: self-capacitance, at 10 kHz |
| a0 | V/V | loaded OTA DC gain | model_ota: (outp - outn) / (sump - sumn) in the whole IP at 0.01 Hz, Vd = 40 mV |
| wt | rad/s | loaded OTA gain-bandwidth | model_ota: the same gain times omega at 100 kHz |
| t_bias | s | pd release until the output follows the all-pass | model_bias: DC input through the release, Vd = 400 mV |

model_sum holds every pin of the core with a source and reads the differential current into the summing nodes. The pins are held at the common modes that the whole IP has in model_ota, because the designed offset V0 = epsilon Vov follows the channel potential of the quads, and the CMFB puts the outputs 34 mV below 0.9 V at ff_cold and 27 mV above it at ss_hot. With every pin at 0.9 V the model missed f90 at 40 mV by 1.3 percent at those corners.

For t_bias, a 0.2 V differential input stays on through power-down, and after the release the output of the whole IP should rise as vin (1 - exp(-(t - t_bias) / tau)). t_bias and tau are taken from the last crossings of 50 and 90 percent of the final value. At tt the output first moves about 3.5 us after the release and then jumps onto that curve, so t_bias (2.1 us) is the delay of the equivalent rise and not the first movement.

### Model against transistors

The bench runs the whole IP in AC with the ac bench's deck (100 Ohm sources, 1 pF loads) and reads the model's f90 from tones in Icarus. It does not compute f90 from the parameters. Each tone drives its own model instance, and the phase of vout against vin is taken by correlation over whole periods after twelve time constants of the pole, in two windows that must agree within 0.01 degrees. Nine tones spread over a factor of 9 around the transistor f90 bracket the crossing of -90 degrees, five tones 1 percent apart then pin it down by interpolation in log frequency, and a last tone at the result must read -90 degrees within 0.02 degrees. The row model_f90 takes the largest of the three errors by size.

From the model bench at each corner, run 2026-12-24 by `make model-sweep` (which calls `signoff sim signoff/epiqr.toml model -j 3 --out build/model-sweep`), with the core extracted and the bias block and comparators as schematic. The tt column is the same as that of `make model-params`, which writes model/params_tt.txt.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| K (uA/V2) | 5.341 | 3.709 | 6.408 | 7.685 |
| V0 (mV) | 11.10 | 11.00 | 8.76 | 11.16 |
| Vov (V) | 0.796 | 0.790 | 0.640 | 0.800 |
| C1 (pF) | 4.497 | 4.946 | 4.944 | 4.048 |
| C2 (pF) | 4.370 | 4.804 | 4.803 | 3.936 |
| Ctot (pF) | 12.83 | 13.56 | 13.58 | 12.18 |
| A0 (dB) | 116.6 | 125.5 | 124.2 | 105.5 |
| wt / 2 pi (MHz) | 15.45 | 11.76 | 13.19 | 20.96 |
| t_bias (us) | 2.08 | 2.19 | 3.56 | 2.44 |
| f90 at 40 mV, model / extracted (kHz) | 5.433 / 5.429 | 3.454 / 3.451 | 6.404 / 6.397 | 8.631 / 8.624 |
| f90 at 126.5 mV, model / extracted (kHz) | 21.66 / 21.70 | 13.74 / 13.76 | 24.09 / 24.17 | 34.45 / 34.52 |
| f90 at 400 mV, model / extracted (kHz) | 72.64 / 72.49 | 46.10 / 46.02 | 79.59 / 79.30 | 115.5 / 115.2 |
| f90_err_pct (limit 4 %) | 0.20 | 0.17 | 0.36 | 0.22 |
| Vd for f90 = 20 kHz, extracted (mV) | 117.5 | 179.0 | 106.2 | 78.0 |
| wake-up, model / extracted (us) | 38.15 / 38.33 | 38.16 / 38.22 | 38.61 / 38.58 | 38.30 / 38.36 |
| wake-up, model minus extracted (us) | -0.18 | -0.06 | +0.02 | -0.07 |

At ss_cold the operating points of the extracted IP in the AC runs at 40 and 126.5 mV, in the search for Vd and in model_ota were reached only by ngspice's transient fallback, as the logs in the corner's folder show. The other corners converged without it.

The wake-up pair is taken at the condition of the tran row, where the wake-up lies well above the reading's floor of half a period (25 us at 20 kHz). For it the bench runs the tran bench's deck on the whole IP, which finds Vd for f90 = 20 kHz by secant steps in AC, then drives a 1 Vpp tone at 20 kHz, releases pd at 50 us and records 350 us. The model then repeats the record at the same Vd, with the tone's frequency and amplitude read from the transistor record at the pins, and with the same release time and run length. Note that the model runs at the transistors' Vd and not at its own Vd for 20 kHz, so its f90 there is off by its f90 error. Both records are read by benches/phase.py exactly as the tran row reads its run: the phase of the output's fundamental over one-period windows that slide in sixteenths of a period from the release, the settled phase as the mean over the last two periods, and the wake-up as the time from the release to the last exit from 2 degrees around it. The model's largest wake-up error is -0.18 us (-0.46 percent, 38.15 against 38.33 us) at tt, and it stays within 0.07 us at the other corners (wakeup_diff_us, `make model-sweep`).

The gain agrees less well than f90. At 0.1, 1 and 10 times f90 the model stays within 0.15 dB of 0 dB, with its largest figure of -0.15 dB at ff_cold, 10 f90 and 40 mV. The extracted IP reads +0.015 to +0.025 dB at 0.1 f90 and 40 mV, and +0.10 to +0.14 dB at 10 f90 and 400 mV (ss_cold the highest). At low frequency the gain is G_in / G_fb, and in model_sum, with the pins at the common modes of the whole IP, that ratio departs from 1 by at most 0.32 percent (ff_cold) over the five control points, about 0.03 dB. The model has one K and one V0 for both quads and cannot show it. The part at 10 f90 is beyond its one-pole OTA.

![f90 against VCTRL, model and extracted IP, at the four corners](f90_corners.png)

The plot and doc/f90_corners.csv are made by `make model-sweep`: the model bench at the four corners, then the model alone at 14 control values from 25 to 500 mV with the parameters of each corner, by the same tone search. The circles are the extracted IP's points from the same runs.

## Layout

The core is drawn by layout/core.py (`make layout`, build/gds/core.gds) from the kit's PCells and measures 400.7 um by 310 um (0.124 mm2). The quad array sits under the OTA on the left, the capacitor array on the right and the CMFB above it. The eight quad devices lie one to a row in a single array with a dummy row at each end, in the order 1, 5, 6, 2, 3, 7, 8, 4, so that the vctrlp and vctrln devices of each quad and both quads share one centroid. The sixteen unit capacitors form one 4 by 4 common-centroid array inside a ring of dummies, with every bottom plate on a driven net. The OTA's input pair is four halves in ABBA order, its fold sinks are ABBA, its loads are split and cross-coupled over two rows, and the CMFB pair is in ABBA order too. `signoff run signoff/core.toml` passes DRC and LVS on it, and layout/rules.py (`make rules`) finds no LU.b or wide-metal spacing violation. The picture is made by `make layout-png`.

![Drawn core](core_layout.png)

| Pin | Layer | Place |
|---|---|---|
| inp, inn | Metal4 | left edge, bottom |
| outp, outn | Metal4 | left edge, top |
| vctrlp, vctrln | Metal2 | left edge, between the quad array and the OTA |
| sump, sumn | Metal5 | inside, below the OTA, beside gatep and gaten |
| gatep, gaten | Metal3 | inside, at the OTA's inputs |
| vdda | Metal4 | top |
| vssa, pd, ib_ota, cmfb_gate | Metal3 | top edge, over the OTA |
| vcm, cmfb, ib_cmfb | Metal3 | top edge, over the CMFB |

The OTA gates and the CMFB sink gates are pins of their own, so that a testbench can open the loops there. The level above must join gatep to sump, gaten to sumn and cmfb_gate to cmfb, as cells/epiqr.sp does; a short Metal5 strap over each pair is enough. The summing nodes are high-impedance virtual grounds, so nothing else should run near them.

### Bias block

layout/bias.py draws the bias block with the enable glue (the inverter and the NOR that make cmp_on) into build/gds/bias.gds, 203.7 um by 27.5 um (5597 um2, area from `signoff run signoff/bias.toml`). The NMOS row holds the logic devices and then the matched array of unit devices (2.2/4 um): the four degenerated devices of the beta multiplier sit one and three places either side of xmn_ref, so that their centroid is its own, the four reference sinks pair off about it, the vcm replica faces a dummy, and dummies close both ends. In the PMOS row above it, xmp_ref, xmp_dio and xmp_rep are each drawn as two halves in parallel, in the order rep, ref, dio, dio, ref, rep between two dummies. The 57 kOhm rppd resistor is eight segments of 27.25 um in series, side by side at a 1.85 um pitch, with a dummy segment below and above. The start-up pull-up xmp_weak, 200 um long, has a row of its own on top, and its length sets the block's width. `signoff run signoff/bias.toml` passes DRC and LVS on it and holds the bias start-up row on the extracted block alone; its planted fault (the vpg trunk stopped short, which leaves the PMOS mirror's gates open) fails LVS.

![Drawn bias block](bias_layout.png)

| Pin | Layer | Place |
|---|---|---|
| cmp_en, cmp_on, pd | Metal3 | bottom edge, left |
| vdda, vssa | Metal3 | bottom edge, in the gap of the NMOS row |
| vcm, ib_cmp1, ib_ota, ib_cmfb, ib_cmp2 | Metal3 | bottom edge, under the matched array |

### Comparator

layout/comparator.py draws one comparator into build/gds/comparator.gds, 34.0 um by 51.0 um (1732 um2, from `signoff run signoff/comparator.toml`); the IP uses two. The rows share one vertical axis: the input pair as ABBA halves in its own well on tail, with dummies at both ends; the diode loads and their copies in ABBA order by gate; the enable switches; the PMOS mirror of the gain stage with the buffer; and the reference diode between its two tail copies, with dummies at both ends. The hv PMOS of the output inverter sits in its own vddd well beside the rows. Twin tracks of inp and inn, and of left and right, are stretched to equal length, so that both sides see the same wire load. `signoff run signoff/comparator.toml` passes DRC and LVS on it and holds the comparator phase row with the two extracted comparators and the kit's XOR, extracted from the kit's own layout of sg13g2_xor2_1; its planted fault (one half of the input pair cut off from inp) fails LVS.

![Drawn comparator](comparator_layout.png)

| Pin | Layer | Place |
|---|---|---|
| inp, inn, vssa, out, vddd | Metal3 | bottom edge |
| en, ib, vdda | Metal3 | top edge |

The blocks are not yet assembled into one top cell. In the sign-off each is extracted on its own, and cells/epiqr.sp joins them with estimated wire loads on cmp_on and vcm. layout/rules.py and the kit's antenna deck (`make rules`, layout/antenna.py) find no LU.b, wide-metal spacing or antenna violation on any of the three blocks.
