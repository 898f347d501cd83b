# EPIQR datasheet

EPIQR is a fully balanced first-order all-pass filter whose 90-degree frequency is set by a differential control voltage. It gives a unit-gain copy of its input that lags by exactly 90 degrees at f90, which the control tunes from 10 kHz to 40 kHz at every corner. The shifter core (both quads, the capacitor array, the OTA and the CMFB) is drawn, and the figures of the whole IP below are simulated with the core extracted from that layout, while the bias block and the two comparators are still schematic with estimated wire loads. Each table names its view and its run. No figure comes from the real-number model, which is not built yet.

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
| inp, inn | in | analog | 0.9 V common mode, 1 Vpp differential full scale, about 120 kOhm and 4.7 pF per side |
| outp, outn | out | analog | 0.9 V common mode, loaded by 1 pF per side in the testbenches |
| vctrlp, vctrln | in | analog | 2.6 V mean, vctrlp - vctrln = 40 to 400 mV, gate load only |
| pd | in | vdda logic | power-down, high = off |
| cmp_en | in | vdda logic | comparators on (test mode) |
| cmp_in_q, cmp_out_q | out | vddd logic | squared input and output, low when cmp_en is low or pd is high |

The input pins load the source with the quad's self-conductance, which does not depend on the control. The driver must stay at or below 300 Ohm per side to hold the gain error under 0.03 dB. Gain is defined at the pins.

## Modes

| pd | cmp_en | Mode | State |
|---|---|---|---|
| 1 | x | power-down | bias, OTA, CMFB and comparators off, OTA inputs and outputs shorted differentially, comparator outputs low |
| 0 | 0 | normal | shifter on, comparators off with outputs low |
| 0 | 1 | test | comparators square the input and the output for the phase meter |

## Characteristics

From `signoff run signoff/epiqr.toml` on 2026-12-24, at tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C). The core is the extracted layout; the bias block and the comparators are schematic. The tt column comes from the same run's tt folders (build/signoff/epiqr/spec/BENCH/tt/).

| Parameter | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| f90 | VCTRL = 40 mV | 5.43 kHz | 8.71 kHz (ff_cold) | at most 10 kHz |
| f90 | VCTRL = 400 mV | 72.5 kHz | 45.9 kHz (ss_hot) | at least 40 kHz |
| gain deviation | 0.1 to 10 f90, 30 mismatch samples | 0.096 dB nominal | 0.533 dB | at most 1 dB |
| THD | 1 Vpp at f90, VCTRL = 40 mV | -53.5 dBc | -50.3 dBc (ss_cold) | at most -40 dBc |
| THD | 1 Vpp at f90, VCTRL = 400 mV | -55.4 dBc | -52.1 dBc (ss_cold) | at most -40 dBc |
| phase error | 1 Vpp at 20 kHz, VCTRL set for 20 kHz | 0.67 deg | 1.02 deg (ss_cold) | at most 2 deg |
| wake-up | pd release to phase within 2 deg | 37.7 us | 37.7 us (ss_cold) | at most 100 us |
| supply current | active, comparators off | 91.3 uA | | at most 120 uA |
| supply current | power-down, 85 C | | 1.71 nA (ff_cold) | at most 20 nA (stretch) |
| OTA loop phase margin | VCTRL = 40 and 400 mV | 82.2 deg | 80.8 deg (ff_cold) | at least 55 deg |
| CMFB loop phase margin | VCTRL = 40 and 400 mV | 75.5 deg | 73.9 deg (ff_cold) | at least 55 deg |
| bias start-up | pd release and 1 ms supply ramp | 0.15 us | 0.15 us (tt) | at most 20 us |
| test-mode phase error | comparators and XOR, 40 kHz | 0.00 deg | | at most 3 deg |

The THD stretch target of -55 dBc is met only at ss_hot at both ends and at tt at 400 mV; it is missed at ss_cold (-50.3 and -52.1 dBc), ff_cold (-52.4 and -54.4 dBc) and at tt at 40 mV (-53.5 dBc). Over 30 mismatch samples on the extracted core, f90 at 40 mV stays at or below 8.80 kHz at ff_cold and f90 at 400 mV at or above 45.67 kHz at ss_hot (`signoff sim signoff/epiqr.toml ac --corner ff_cold --samples 30`, and the same at ss_hot).

The drawn core alone, driven with the bias block's nominal 2.5 uA and 0.9 V from the testbench (`signoff run signoff/core.toml`, benches/core_ac.sp), gives f90 at 400 mV of at least 45.7 kHz (ss_hot) and at 40 mV of at most 8.79 kHz (ff_cold). The same run passes DRC and LVS on the core.

![Phase and gain against frequency over the VCTRL range](sweep.png)

The plot is made by `make sweep` (benches/sweep.py) from the schematic at tt.

## OTA

From the schematic OTA loaded with the core's quads and capacitors (`signoff sim benches/review.toml ota_loaded --corner tt --samples 30`), and from the stability bench on the extracted core.

| Figure | Value | Run |
|---|---|---|
| loaded DC gain, VCTRL = 40 mV | 116.5 to 117.3 dB | ota_loaded, tt, 30 samples |
| loaded unity-gain frequency | 12.2 to 12.5 MHz | ota_loaded, tt, 30 samples |
| input offset sigma | 0.42 mV | ota_loaded, tt, 30 samples |
| loop gain at 0.1 f90, VCTRL = 40 mV | 48.2 dB | stab, tt, extracted core |
| smallest vds - vdsat of the saturated devices, 1 Vpp plus offset | 152 mV (tt), 125 mV (ss_cold) | headroom, schematic |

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
