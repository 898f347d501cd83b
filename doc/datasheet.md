# EPIQR datasheet

EPIQR is a fully balanced first-order all-pass filter whose 90-degree frequency is set by a differential control voltage. It gives a unit-gain copy of its input that lags by exactly 90 degrees at f90, which the control tunes from 10 kHz to 40 kHz at every corner. Every figure on this page comes from the schematic with estimated wire loads, simulated by the sign-off run named with it. None comes from an extracted layout or from the real-number model, which are not built yet.

## Operation

Each MRC is a Czarnul quad of four sg13_hv_nmos in triode, two gated by vc1 and two by vc2. The quad passes a differential transfer conductance G = K (vc1 - vc2), in which the threshold, the body effect and the even-order terms of the channel cancel. The feedback quad gets vc1 = vctrlp, and the input quad gets the control reversed, so it transfers -G. With C1 = C2 = C the loop gives

    H(s) = (G - s C) / (G + s C),   phase = -2 atan(2 pi f C / G),   f90 = G / (2 pi C)

Each node of a quad also sees its two devices as a self-conductance 2 K Vov, about 120 kOhm at tt. The OTA's summing nodes therefore carry a real shunt of 4 K Vov, and the DC feedback factor is (Vd - V0) / (4 Vov), about 1/110 at Vd = 40 mV. That is why the OTA has a common-source output stage after its folded cascode (117 dB of loaded DC gain), why C1 is made larger than C2 (5.13 pF against 5.0 pF) to cancel the flat loss 4 K Vov / (C2 omega_t) above f90, and why the OTA's offset must be small: it reaches the output multiplied by about 110 at the low end of the control range.

K/C spreads by about 2.5 between ss_hot and ff_cold. A 10:1 control range alone would leave no margin on the 4:1 frequency range, so both quads carry a designed offset V0 of about 4 mV: the devices gated by vctrln are 0.5 percent wider, in both quads, which gives G = K (Vd - V0) and stretches the frequency ratio to 11. Because the input quad has its gates swapped, the wider pair follows the control line and not the port.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| quad K | 5.30 uA/V2 | 3.67 uA/V2 | 7.63 uA/V2 | benches/quad.sp |
| quad V0 | 4.26 mV | 4.51 mV | 4.03 mV | benches/quad.sp |
| quad self-conductance, one terminal | 8.28 uS | 5.99 uS | 11.4 uS | benches/quad.sp |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda, vssa | supply | analog | 3.3 V nominal, 3.0 to 3.6 V |
| vddd | supply | logic | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | in | analog | 0.9 V common mode, 1 Vpp differential full scale, about 120 kOhm and 5.2 pF per side |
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

From `signoff run signoff/epiqr.toml` on 2026-12-24, schematic, at tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C).

| Parameter | Condition | tt | Worst | Limit |
|---|---|---|---|---|
| f90 | VCTRL = 40 mV | 5.85 kHz | 9.35 kHz (ff_cold) | at most 10 kHz |
| f90 | VCTRL = 400 mV | 64.5 kHz | 40.8 kHz (ss_hot) | at least 40 kHz |
| gain deviation | 0.1 to 10 f90, 30 mismatch samples | 0.089 dB nominal | 0.243 dB | at most 1 dB |
| THD | 1 Vpp at f90, VCTRL = 40 mV | -55.4 dBc | -52.0 dBc (ss_cold) | at most -40 dBc |
| THD | 1 Vpp at f90, VCTRL = 400 mV | -55.6 dBc | -52.3 dBc (ss_cold) | at most -40 dBc |
| phase error | 1 Vpp at 20 kHz, VCTRL set for 20 kHz | 0.63 deg | 0.95 deg (ss_cold) | at most 2 deg |
| wake-up | pd release to phase within 2 deg | 37.7 us | 37.7 us (ss_cold) | at most 100 us |
| supply current | active, comparators off | 92.3 uA | | at most 120 uA |
| supply current | power-down, 85 C | | 3.92 nA (ff_cold) | at most 20 nA (stretch) |
| OTA loop phase margin | VCTRL = 40 and 400 mV | 74.3 deg | 72.2 deg (ff_cold) | at least 55 deg |
| CMFB loop phase margin | VCTRL = 40 and 400 mV | 75.5 deg | 74.0 deg (ff_cold) | at least 55 deg |
| bias start-up | pd release and 1 ms supply ramp | 0.17 us | 0.19 us (ss_cold) | at most 20 us |
| test-mode phase error | comparators and XOR, 40 kHz | 0.00 deg | | at most 3 deg |

The THD stretch target of -55 dBc is met at tt and ss_hot and missed at ss_cold (-52.0 dBc) and ff_cold (-54.3 dBc). The tt values come from the same run's tt folder (build/signoff/epiqr/spec/BENCH/tt/run.log).

![Phase and gain against frequency over the VCTRL range](sweep.png)

The plot is made by `make sweep` (benches/sweep.py) from the schematic at tt.

## OTA

| Figure | Value | Run |
|---|---|---|
| loaded DC gain, VCTRL = 40 mV | 117.0 dB | benches/ota_loaded.sp, tt |
| loaded unity-gain frequency | 11.9 MHz | benches/ota_loaded.sp, tt |
| input offset sigma, 30 samples | 0.40 mV | benches/ota_loaded.sp, tt, 30 samples |
| loop gain at 0.1 f90, VCTRL = 40 mV | 49.4 dB | benches/stab.sp, tt |
| current, OTA and CMFB with their references | 87.2 uA | benches/core_check.sp, tt |
