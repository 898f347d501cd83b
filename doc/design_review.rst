Design review record
====================

The plan was reviewed before any circuit work, against the specification and the plan alone. Each finding below was worked through by hand on the kit's model cards, and the plan was changed. This table keeps each finding with the run that now covers it and that run's result. Every result is from the schematic with estimated wire loads, at tt (3.3 V, 27 C) unless a corner is named. The sign-off runs are ``signoff run signoff/epiqr.toml``; the other runs are benches of ``benches/review.toml``, run with ``signoff sim benches/review.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Each quad node carries a self-conductance of 2 K Vov, so the summing node sees 4 K Vov and the DC feedback factor at Vd = 40 mV is about 1/110. A single folded cascode (about 30 dB into the quad) would leave a loop gain near 0.3 at 0.1 f90 and a gain of -11 to -13 dB.
     - high
     - The loop is written with the real quads. The OTA has a common-source output stage on each side after its folded cascode, for a loaded DC gain of at least 80 dB.
     - ``ota_loaded`` (OTA with both quads and all four capacitors); ``ac`` prints the gain at 0.1, 1 and 10 f90 at each Vd; ``stab`` prints the loop gain at 0.1 f90 and Vd = 40 mV.
     - Loaded DC gain 117.0 dB, unity-gain frequency 11.9 MHz. Gain at 0.1 / 1 / 10 f90: +0.005 / -0.031 / -0.067 dB at 40 mV, +0.003 / -0.019 / -0.039 dB at 126.5 mV, +0.003 / +0.025 / +0.090 dB at 400 mV. Loop gain at 0.1 f90 and 40 mV: 49.4 dB.
   * - 2
     - Above f90 the loop gain is flat at C omega_t / (4 K Vov), so a flat loss of 6 to 7 percent at typical was missing from the systematic budget.
     - high
     - C1 is made larger than C2 by 4 K Vov / omega_t at typical (C1 = 5.13 pF, C2 = 5.0 pF, for a loaded omega_t of 2 pi 11.9 MHz).
     - ``ac`` prints the gain at 10 f90 at Vd = 40, 126.5 and 400 mV.
     - -0.067, -0.039 and +0.090 dB at tt. Worst deviation from 0 dB over the band and all four corners, nominal: 0.105 dB (ss_cold, 400 mV).
   * - 3
     - Gain flatness over 30 mismatch samples at Vd = 40 mV. Threshold mismatch alone was budgeted, but factuo and dW change K, which enters multiplied by Vov. Small quads would give a worst of 30 near 1.0 to 1.25 dB.
     - high
     - Quad devices of W 3.7 um and L 100 um (370 um2), a quad offset sigma of at most 0.6 mV, and a systematic error of at most 0.3 dB.
     - ``gain_flat`` row (30 samples at tt); ``quad`` with 30 samples prints the quad offset sigma; one 300-sample ``ac`` run outside CI.
     - Worst of 30: 0.243 dB. Quad offset (V0) sigma 0.41 mV over 30 samples. 300-sample run (``signoff sim signoff/epiqr.toml ac --corner tt --samples 300``): worst 0.502 dB (sample 229), gain at 0.1 f90 and 40 mV with a sigma of 0.17 dB against the 0.25 dB budget.
   * - 4
     - The OTA input offset reaches the output multiplied by 4 Vov / (Vd - V0), about 110 at 40 mV. A 2 mV sigma would clip the 0.5 V floor at full swing, and the thd rows run without mismatch.
     - high
     - OTA input offset sigma of at most 0.5 mV (input pair 300/2 um, long mirrors), and an output swing that carries 80 mV of offset per side.
     - ``ac`` prints the output DC offset in every mismatch sample; ``ota_loaded`` with 30 samples prints the OTA offset; the ``thd`` deck over the 30 samples, outside CI.
     - OTA offset sigma 0.40 mV. Differential output offset at 40 mV over the 30 samples of the gain_flat row: sigma about 35 mV, largest 112 mV (56 mV per side). ``signoff sim signoff/epiqr.toml thd --corner tt --samples 30``: THD at 40 mV from -55.5 to -52.5 dBc (worst sample 19), at 400 mV from -56.0 to -55.3 dBc. The 300-sample ac run gives an output offset sigma of 34.7 mV and a largest of 112 mV.
   * - 5
     - The plan gave the input a negative resistance and allowed a 35 kOhm source. The input is a positive load of 2 K Vov per side, so such a source would lose 2.5 to 3.3 dB.
     - medium
     - The port table states the input load. The driver must be at most 300 Ohm per side, the benches drive through 100 Ohm per side, and gain is measured at the pins.
     - ``source`` runs the gain at Vd = 126.5 mV and 2 kHz with 0.1, 1 and 10 kOhm sources, against 20 log(1 + Rs gs) with gs = 8.28 uS from ``quad``.
     - From the source: -0.005, -0.070 and -0.702 dB, against -0.007, -0.071 and -0.690 dB expected. At the pins: +0.003 dB in all three.
   * - 6
     - K/C spreads by about 2.5 between ss_hot and ff_cold, so with f90 proportional to Vd no centring meets both f90 rows with a 10:1 control range.
     - high
     - A designed offset V0 of about 5 mV in both quads, the vctrln-gated devices 0.5 percent wider, following the control line in both quads. K is taken from a simulated quad. The two-bit capacitor trim stays the fallback.
     - ``f90_low`` and ``f90_high`` at every corner in every CI run; ``quad`` at tt, ss_hot and ff_cold prints K and V0.
     - f90 at 40 mV: 5.85, 3.68, 6.54 and 9.35 kHz; at 400 mV: 64.5, 40.8, 70.4 and 102.6 kHz (tt, ss_hot, ss_cold, ff_cold). K = 5.30, 3.67 and 7.63 uA/V2 and V0 = 4.26, 4.51 and 4.03 mV at tt, ss_hot and ff_cold. Both rows are met with little margin (0.8 kHz at ss_hot, 0.65 kHz at ff_cold), so the trim is not used yet.
   * - 7
     - The XOR meter reads close to 90 degrees when the output is dead or inverted, because the XOR then follows cmp_in alone.
     - high
     - The meter counts the rising edges of cmp_out and samples cmp_out at each rising edge of cmp_in; the frame carries no_output and leading flags.
     - Logic bench cases with cmp_out stuck low, stuck high and inverted; a transistor ``testmode`` run with the control reversed.
     - Logic bench not yet run: the phase meter is not built. The transistor run with VCTRL = -126.5 mV latches the OTA (differential output near -3.2 V) and the XOR reads 90.02 degrees over the last two periods, which shows the hazard. benches/xorphase.py refuses that run (too few output crossings).

Cases that were worked through and held in the review include the wake-up, supply ramps, overload, the input common mode and the CPU time of the longest run. Two of them now have runs:

- Reversed control. ``reverse`` swaps VCTRL to -126.5 mV from 100 to 200 us during a 1 Vpp 20 kHz tone. The OTA latches with the differential output at -3.2 V, and after the control is restored the phase settles to -90.47 degrees within 62.6 us, inside the 100 us wake-up time.
- Wake-up. The ``wakeup`` row reads 37.7 us at every corner against the plan's estimate of about 80 us.
