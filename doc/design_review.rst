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
     - Logic bench (``signoff sim signoff/epiqr.toml logic --corner tt``, the phase-meter RTL around the model in Icarus, 2026-12-24): cmp_out stuck low raises no_output at 10 and 40 kHz, stuck high raises no_output and leading, and inverted raises leading. None of the six frames comes without a flag, and the bench prints failures = 0. The transistor run with VCTRL = -126.5 mV latches the OTA (differential output near -3.2 V), so cmp_out_q stops toggling while the XOR reads 90.02 degrees over the last two periods; that is the stuck-output case of the logic bench, where no_output is raised. benches/xorphase.py refuses that run (too few output crossings).

Cases that were worked through and held in the review include the wake-up, supply ramps, overload, the input common mode and the CPU time of the longest run. Two of them now have runs:

- Reversed control. ``reverse`` swaps VCTRL to -126.5 mV from 100 to 200 us during a 1 Vpp 20 kHz tone. The OTA latches with the differential output at -3.2 V, and after the control is restored the phase settles to -90.47 degrees within 62.6 us, inside the 100 us wake-up time.
- Wake-up. The ``wakeup`` row reads 37.7 us at every corner against the plan's estimate of about 80 us.

Corners and the drawn core
==========================

The first landing met every row on the schematic, but with thin margins where the drawing would cost them. A review of that landing found the four faults below, and a fifth showed up in the runs that fixed them. Each was mended before the core was drawn, and the runs were then repeated on the extracted core. "Schematic" results use ``benches/review.toml``, ``benches/crossings.toml`` or ``signoff sim signoff/epiqr.toml --schematic``; "extracted" results use ``signoff/epiqr.toml`` and ``signoff/core.toml``, whose core is the extracted layout while the bias block and the comparators stay schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 22 18 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 8
     - OTA PMOS branch headroom. o1p sits one Vsg of the output PMOS below vdda, and that Vsg (0.54 V at ff, 3.0 V, 85 C with a 120/0.5 um device in weak inversion) had to hold the PMOS load and its cascode. The cascode was 7 mV from triode there, and the load 70 mV at ss_cold.
     - high
     - PMOS unit 42/7 um (Vov near 0.13 V) for the loads, tail and references; output PMOS 20/0.5 um, which raises its Vsg by about 0.15 V; Rz 20 kOhm to put the zero back on the lower output pole.
     - ``headroom`` (review bench, new) prints the smallest vds - vdsat of every device meant to be saturated, balanced and at +-0.66 V differential (1 Vpp plus 80 mV of offset per side); it also runs at every crossing.
     - Schematic: smallest margin 152, 165, 125 and 146 mV at tt, ss_hot, ss_cold and ff_cold, and 123 mV at worst over the crossings (ff_cold_wcs, the PMOS load). Over 30 samples at tt (``ota_loaded``): loaded DC gain 116.5 to 117.3 dB, unity-gain frequency 12.2 to 12.5 MHz, OTA offset sigma 0.42 mV.
   * - 9
     - Tuning margin. f90 at 400 mV was 40.8 kHz at ss_hot (2 percent) and at 40 mV 9.35 kHz at ff_cold, before any drawn capacitance.
     - high
     - The vctrln-gated quad devices are 3.75 um against 3.7 um (1.35 percent), for V0 near 11 mV, and C2 is four 26.9 um unit cap_cmim (4.36 pF), C1 four 27.3 um units (4.49 pF).
     - ``quad`` at tt, ss_hot, ff_cold; ``ac`` at every corner and crossing; ``signoff sim signoff/epiqr.toml ac --corner ff_cold --samples 30`` and the same at ss_hot.
     - V0 = 11.0, 11.5 and 10.5 mV, K = 5.33, 3.69 and 7.66 uA/V2 (tt, ss_hot, ff_cold), V0 sigma 0.41 mV over 30 samples. Schematic: f90 at 40 mV at most 8.73 kHz (ff_cold) and at 400 mV at least 46.0 kHz (ss_hot); over the crossings 7.57 kHz and 52.4 kHz; worst of 30 samples 8.95 kHz (ff_cold) and 45.75 kHz (ss_hot); gain_flat worst of 30 at tt 0.395 dB. Extracted: worst of 30 samples 8.80 kHz and 45.67 kHz; gain_flat worst of 30 at tt 0.533 dB. THD after the change in the sign-off run below.
   * - 10
     - The ``probe`` parameter of core and epiqr was a test switch in the product, and an extracted core has no ``.if``.
     - medium
     - The OTA gates (gatep, gaten) and the CMFB sink gates (cmfb_gate) are ports of their own on the drawn core, labelled beside the summing-node and CMFB pins; epiqr joins them to sump, sumn and cmfb. They are separate ports, so LVS matches them as such and no ``joined`` entry is needed. ``probe`` is gone.
     - ``stab`` opens both loops at those ports, on the extracted core.
     - Extracted: OTA loop phase margin at least 80.8 deg, CMFB loop at least 73.9 deg (ff_cold).
   * - 11
     - The ac deck needed ``.option rshunt=1e12`` at ss_cold. The start-up pull-up of the bias block (0.3/500 um) carried a few nanoamperes at ss, 3.0 V, -20 C, so x and xw were set by leakage; after the OTA change the operating point failed at every control setting there. In power-down the OTA's fold and load nodes and the comparators' diode loads were held by nothing, the enable NOR's middle node floated in normal mode, and the comparator pair's well on vdda put 3 V of reverse body bias on the off pair.
     - medium
     - Pull-up 0.3/200 um (about 150 nA); power-down switches on the fold and load nodes and enable switches on the comparator loads; the NOR's pd-gated PMOS on top; the comparator pair's well on its tail. The option is removed.
     - ``ac`` at ss_cold without the option; ``supply`` and ``tran``, which start in power-down.
     - The ac deck runs without the option at every corner. Some operating points with the drawn core still fall back to ngspice's transient solution (see the failure notes); the sign-off run notes them.
   * - 12
     - A transient fallback solution takes the sources' time-zero values. The control sources carry a pwl beside their dc value, and the ac deck altered only the dc one, so at ss_cold it once linearised the circuit at Vd = 126.5 mV for all three settings and printed f90 = 24.1 kHz three times.
     - high
     - The ac sweep alters the pwl with the dc value and stops the run if the operating point holds another Vd; the test-mode deck starts in power-down.
     - ``ac`` at every corner.
     - The ac rows read the intended control at every operating point.

Crossings
---------

Each block's shortest bench ran once at the crossings of the specification's ranges with ``make crossings`` on 2026-12-24: ``signoff run benches/crossings.toml`` on the drawn core, bias block and comparators as extracted (SIGNOFF PASS, every row of the crossing limits met, no operating point by the transient fallback), then the headroom deck at each crossing on the schematic, since it reads devices under their schematic names. The configuration holds the specification's rows and the design targets f90 at most 9.0 kHz at 40 mV and at least 44 kHz at 400 mV. An earlier version of this table, on the schematic before the vcm pin, is replaced.

.. list-table::
   :header-rows: 1

   * - Corner
     - f90, 40 mV
     - f90, 400 mV
     - Gain deviation
     - OTA PM
     - CMFB PM
     - Phase error
     - Wake-up
     - Start-up
     - Current
     - Saturation margin
   * - ss, 3.6 V, -20 C
     - 6.40 kHz
     - 79.3 kHz
     - 0.138 dB
     - 83.3 deg
     - 77.0 deg
     - 1.12 deg
     - 38.6 us
     - 0.13 us
     - 75.1 uA
     - 127 mV
   * - ff, 3.0 V, 85 C
     - 4.42 kHz
     - 64.1 kHz
     - 0.093 dB
     - 80.5 deg
     - 74.3 deg
     - 0.40 deg
     - 38.1 us
     - 0.06 us
     - 121.0 uA
     - 178 mV
   * - sf, 3.0 V, 85 C
     - 3.88 kHz
     - 52.4 kHz
     - 0.140 dB
     - 82.0 deg
     - 75.9 deg
     - 0.57 deg
     - 38.1 us
     - 0.07 us
     - 106.6 uA
     - 177 mV
   * - fs, 3.6 V, -20 C
     - 7.48 kHz
     - 98.8 kHz
     - 0.181 dB
     - 81.7 deg
     - 75.3 deg
     - 0.90 deg
     - 38.5 us
     - 0.13 us
     - 83.6 uA
     - 135 mV
   * - tt MOS, res and cap wcs
     - 4.81 kHz
     - 65.4 kHz
     - 0.158 dB
     - 83.5 deg
     - 76.9 deg
     - 0.67 deg
     - 38.5 us
     - 0.12 us
     - 79.3 uA
     - 139 mV
   * - ss MOS, 3.0 V, 85 C, bcs
     - 4.44 kHz
     - 57.0 kHz
     - 0.257 dB
     - 78.7 deg
     - 75.0 deg
     - 0.71 deg
     - 38.1 us
     - 0.15 us
     - 128.7 uA
     - 200 mV
   * - ff MOS, 3.6 V, -20 C, wcs
     - 6.76 kHz
     - 92.9 kHz
     - 0.313 dB
     - 84.0 deg
     - 76.4 deg
     - 0.76 deg
     - 38.6 us
     - 0.13 us
     - 71.1 uA
     - 123 mV

No block stopped working at a crossing, and every row of the specification that applies there holds. Two figures follow the beta multiplier and are recorded rather than mended. The active current reaches 128.7 uA with slow MOS at 85 C and bcs resistors and 121.0 uA at ff, 3.0 V, 85 C; the specification's 120 uA binds at typical only, where it is 93.8 uA. The common-mode reference vcm spans 0.824 V (ff MOS, -20 C, wcs) to 0.993 V (ss MOS, 85 C, bcs). Since every bench drives its input common mode from the vcm pin, the gain deviation stays at or below 0.313 dB at the crossings (ff MOS, -20 C, wcs), and at or below 0.436 dB with the input 50 mV off vcm.

Model and phase meter
=====================

The real-number model, the phase meter, its testbenches and its flow were built last, against the extracted core. The findings of that step are below. Every result is from ``signoff run signoff/epiqr.toml`` on 2026-12-24 unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 22 18 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 13
     - A start input held high through reset looked like a rising edge two clocks after the release, because the start synchroniser reset to zero. The meter then began a measurement that nobody had asked for.
     - medium
     - The start synchroniser and its edge register reset to one.
     - Logic bench case start_held_at_reset.
     - No measurement after the release; the following frame reads 127.10 degrees against the model's 127.07.
   * - 14
     - The flow protects the kept XOR (u_xor) from synthesis and repair, and global connection skips a protected instance, so the first routed block had u_xor without supplies.
     - high
     - flow/keep.tcl connects its supplies before it protects it.
     - ``flow`` bench; the pins of u_xor read from the sign-off run's final database (6_final.odb) with OpenROAD.
     - Connected; violations 0.
   * - 15
     - The model's quad parameters taken with every pin at 0.9 V missed f90 at 40 mV by 1.3 percent at ss_hot and ff_cold, where the CMFB puts the outputs 27 mV above and 34 mV below 0.9 V and V0 follows the channel potential.
     - medium
     - benches/model_sum.sp holds the pins at the common modes of the whole IP in benches/model_ota.sp.
     - ``model`` at every corner.
     - f90_err_pct 0.21, 0.14, 0.32 and 0.26 percent at tt, ss_hot, ss_cold and ff_cold.
   * - 16
     - The model has one V0 for both quads, while the two sit at different channel potentials, so it cannot show the gain error that follows. The extracted IP reads up to +0.18 dB (ff_cold) and -0.20 dB (ss_hot) at 0.1 f90 and 40 mV, where the model stays within 0.14 dB.
     - low
     - Not mended: the gain is printed by the model bench but not held to a limit. A second V0 would need a new parameter and a block run for each quad.
     - ``model`` at every corner.
     - Recorded in the datasheet's model section.
   * - 17
     - The flow's KLayout DRC runs the kit's global and windowed density rules, which a block without fill cannot meet (14 items).
     - low
     - Not counted as violations, because density is checked on the whole chip after fill. The flow bench prints the items by rule.
     - ``flow``.
     - 14 density items printed, 0 other violations.

Integration robustness
======================

A review of the landed IP read it as an integrator would and found five faults, numbered on from 22 in the architecture's record. The runs are on 2026-12-24. "Extracted" runs use ``signoff/epiqr.toml`` or ``benches/datasheet.toml`` (core extracted, bias block and comparators schematic); "schematic" runs use ``benches/review.toml`` or ``benches/crossings.toml``. Run folders are named where a figure is not from the CI sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 23
     - The low-end gain follows the input common mode, while the output common mode follows vcm. At Vd = 40 mV the gain at 0.1 f90 moved by -0.74 dB with the input 100 mV below the output, and vcm spreads from 0.83 to 1.00 V over the crossings.
     - high
     - vcm is an output pin that the driver references. A replica of the bias block's unit branch drives it, so a load on the pin moves vcm alone and not the reference currents. The CMFB takes its target from the pin. Every bench drives its input common mode from the pin; the thd deck followed later (finding 30).
     - Own rows ``gain_incm`` and ``out_cm_err`` (``ac`` with incm_offset = -50, 0 and +50 mV, every corner); ``ac`` with +-100 mV; ``vcm_pin`` review bench; crossings.
     - Extracted: gain deviation at 40 mV with +-50 mV of 0.33, 0.36, 0.19 and 0.30 dB at tt, ss_hot, ss_cold and ff_cold, and with +-100 mV of 0.75, 0.78, 0.46 and 0.67 dB. Output common mode within 7.2 mV of vcm. vcm pin 67 kOhm at tt (58 to 77 kOhm), 6.8 mV lower with 100 nA drawn. Crossings (schematic): gain deviation nominal at most 0.30 dB (0.63 dB before), with +-50 mV at most 0.43 dB, output common mode within 6.4 mV.
   * - 24
     - The wake-up reading took one phase per output zero crossing, so a DC output offset of 20 mV (about 12 mV sigma is expected) made rising and falling readings disagree and the output read as never settled.
     - high
     - benches/phase.py demodulates vin and vout at the tone over one-period windows sliding in sixteenths of a period, each reading placed at its window's centre. A whole period removes the offset.
     - Tests with 20 mV of offset on a known settling; ``tran`` over 30 samples at tt.
     - Over 30 samples at tt (offsets -21 to +31 mV): phase error 0.68 to 0.74 deg, wake-up 38.1 to 38.5 us (``signoff sim signoff/epiqr.toml tran --corner tt --samples 30``, rerun with the pin). The zero-crossing reading had given no settling in 4 of those samples before the pin. Corners with the pin: wake-up 38.2 to 38.6 us (``tran`` at each corner).
   * - 25
     - Stability was signed off with 1 pF per output only.
     - medium
     - None needed: both loops keep 55 deg up to 10 pF per side at every corner. The stab deck takes the load as the parameter cload.
     - ``stab --at cload=1p,5p,10p,11p,12p,20p`` at every corner, extracted.
     - OTA loop worst 80.8, 66.4, 56.4, 54.9 and 45.8 deg at 1, 5, 10, 11 and 20 pF (ff_cold); CMFB loop at least 62.1 deg at 20 pF. The OTA's loaded unity-gain frequency at tt falls from 12.3 MHz at 1 pF to 8.7 MHz at 5 pF (schematic), so the architecture's 10 MHz target holds only up to 3 pF.
   * - 26
     - Below V0 the DC feedback turns positive, and near V0 the output offset grows as 4 Vov / (Vd - V0). Neither limit was stated.
     - medium
     - The datasheet states the smallest Vd and the start-up order.
     - ``offset`` over 30 samples at tt; ``recover`` (pd released with Vd = 0, then Vd = 126.5 mV) at every corner; both in ``benches/datasheet.toml``, rerun with the driver on the vcm pin (finding 33).
     - Worst output offset of 30 samples: 7.9, 26.6, 62.9, 107, 130, 165 and 226 mV at Vd = 400, 126.5, 60, 40, 35, 30 and 25 mV. With Vd = 0 the output sits at +1.74 to +1.80 V differential and recovers 37 to 64 us after Vd is set (64 us at ss_hot).
   * - 27
     - The datasheet gave no requirement on VCTRL.
     - medium
     - The datasheet states the control accuracy and mean tolerance for 1 deg at f90.
     - ``control`` at every corner (``benches/datasheet.toml``, driver on the vcm pin).
     - Phase at f90 per mV of Vd: 1.85 to 2.00 deg at 40 mV, 0.49 to 0.50 deg at 126.5 mV, 0.145 to 0.147 deg at 400 mV. Vd error for 1 deg at tt: 0.50, 2.0 and 6.8 mV. Mean error for 1 deg at 40 mV: 21 to 31 mV.

Review benches rerun after the OTA and tuning changes (schematic): ``source`` gives 0.007, 0.073 and 0.707 dB of source loss for 0.1, 1 and 10 kOhm against 0.007, 0.072 and 0.693 dB expected; ``reverse`` settles 55 us after the control is restored at tt with the new reading (39 to 65 us at the corners); ``comparator_check`` gives a delay difference of -0.06 to -0.09 ns; ``testmode_reversed`` latches the OTA at every corner and stops cmp_out_q, so the meter raises no_output (and leading at ss_hot). ``ota_loaded`` and ``core_check`` start from mended nodesets and converge without stepping; over 30 samples at tt the OTA gives 116.45 to 117.28 dB, 12.15 to 12.51 MHz and 0.415 mV offset sigma, and ``headroom`` 152, 165, 125 and 146 mV at tt, ss_hot, ss_cold and ff_cold. The ac sweep's comment on alter without reset was wrong: each operating point takes as many iterations whatever came before it, and the deck only avoids reset because a reset restores the netlist's Vd.

The crossing table above was redrawn when every block was drawn (Crossings). Before that, ``signoff run benches/crossings.toml`` was rerun with the pin on the schematic (SIGNOFF PASS, before the new wake-up reading); its worst figures were f90 7.50 kHz at 40 mV (fs, 3.6 V, -20 C), 52.5 kHz at 400 mV (sf, 3.0 V, 85 C), phase error 1.06 deg, OTA and CMFB phase margin 77.3 and 75.2 deg, saturation margin 123 mV, and 132.5 uA of current at ss, 85 C, bcs (2.5 uA more for the vcm replica). The stab bench fell back to the transient operating point at one crossing then.

Distortion of the quads
=======================

A review after the vcm pin found the THD stretch unexplained and four repairs to make (findings 29 to 33). The stretch asks for at most -55 dBc at 1 Vpp differential and f90, at both ends of the control. All runs below are from 2026-12-24. The whole-IP figures come from ``signoff sim signoff/epiqr.toml thd --corner CORNER`` (core extracted, bias block and comparators schematic). The separating runs come from ``signoff sim benches/review.toml BENCH --corner CORNER``, on the schematic core driven by ideal 2.5 uA references and the bias block's vcm, so that only the block under study changes between them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 29
     - The THD stretch is missed at ss_cold, ff_cold and at tt at the low end of the control, and no source or attempt was recorded.
     - high
     - Source found: the quads' gate-dependent mobility term, raised at the low end by the width imbalance that sets V0. Three circuit attempts made and recorded. None is kept, and the stretch stays open.
     - ``thd_core``, ``thd_ideal_ota``, ``thd_ideal_cmfb``, ``quad_hd3`` and ``thd_amplitude`` (review benches); each attempt as a patch on cells/core.sp in benches/attempts, run with ``thd_core`` and with the ac, stab and supply rows on the schematic.
     - Extracted, 40 / 400 mV: -53.54 / -55.41 dBc at tt, -54.75 / -56.40 at ss_hot, -50.09 / -51.78 at ss_cold, -52.62 / -54.70 at ff_cold. The tables below hold the separation and the attempts.
   * - 30
     - The thd deck kept a fixed 0.9 V driver, because with the driver on vcm its operating point failed at ss_hot and ss_cold with Vd = 400 mV.
     - medium
     - The cause was the OTA's nodesets in benches/nodeset.inc, plain values for 3.3 V that sit 0.3 V off at 3.0 V. The deck now includes the supply-relative lines of benches/nodeset_extracted.inc like the other extracted decks (since merged into benches/nodeset.inc), and drives from the vcm pin.
     - ``thd`` at every corner.
     - Converges directly at all four corners, with no transient-fallback note. Without any nodeset the operating point at 400 mV still fails, so the lines are needed.
   * - 31
     - The model bench read both wake-ups at the reading's half-period floor, so the pair compared nothing.
     - medium
     - The model bench runs the tran row's condition on both (1 Vpp tone through power-down, release at 50 us, Vd for 20 kHz) and prints the difference.
     - ``model`` at every corner.
     - Model against extracted: 38.15 / 38.33 us at tt, 38.16 / 38.22 us at ss_hot, 38.61 / 38.58 us at ss_cold, 38.30 / 38.36 us at ff_cold. The datasheet's model section states the error.
   * - 32
     - The Makefile defined the target ac twice, so ``make ac`` ran the datasheet bench.
     - low
     - The datasheet targets are named datasheet-noise, datasheet-psrr and so on.
     - ``make -n ac``.
     - No overriding-recipe warning; ``make ac`` runs the sign-off bench.
   * - 33
     - The datasheet's characteristics, model and supply tables and its control runs predate the vcm pin, and gain_flat's worst sample rose from 0.533 to 0.601 dB with the pin, unexplained.
     - low
     - Tables rerun and replaced, each naming its run. The rise is a change of mismatch draws, not of the design (below). The 18 offset and room rows of benches/datasheet.toml became one offset bench that prints every Vd point.
     - The datasheet's runs; ``ac`` over 30 samples at tt with the draws of before and after the pin.
     - See the datasheet. Sample 25 at tt: output common mode 21.0 mV above the input's with the old draws, 30.7 mV with the new.

Separating the sources
----------------------

Every harmonic of the output is the third. The first table replaces one block at a time by an ideal one: the OTA by a fully differential amplifier of the same DC gain and unity-gain frequency, and the CMFB by an ideal common-mode loop (controlled sources in the bench files).

.. list-table::
   :header-rows: 1

   * - Run, 40 / 400 mV (dBc)
     - tt
     - ss_cold
     - ff_cold
   * - whole IP, extracted core (``thd``)
     - -53.54 / -55.41
     - -50.09 / -51.78
     - -52.62 / -54.70
   * - core as built (``thd_core``)
     - -53.53 / -55.39
     - -50.43 / -52.31
     - -52.24 / -54.19
   * - ideal OTA (``thd_ideal_ota``)
     - -53.48 / -55.34
     - -50.43 / -52.30
     - not run
   * - ideal CMFB (``thd_ideal_cmfb``)
     - -53.49 / -55.37
     - -50.39 / -52.27
     - not run

Neither the OTA nor the CMFB moves the figure by more than 0.05 dB, and the drawing with the real bias block by at most 0.53 dB, so the quads remain. ``quad_hd3`` holds one quad between ideal sources at the swing and potentials that it has in the loop (1 Vpp differential on the input side, the summing side at the common mode) and reads the third harmonic of its differential current. It runs four versions: as built, with epsilon = 0, with the bulk on the channel's common mode instead of vssa, and at half the length and width.

.. list-table::
   :header-rows: 1

   * - Lone quad HD3, 40 / 400 mV (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - as built
     - -46.05 / -48.09
     - -47.99 / -49.80
     - -42.84 / -44.88
     - -44.64 / -46.95
   * - epsilon = 0
     - -49.09 / -48.38
     - -50.99 / -50.08
     - -45.73 / -45.16
     - -47.79 / -47.24
   * - bulk on the channel's common mode
     - -48.75 / -51.83
     - -51.15 / -54.29
     - -44.30 / -47.31
     - -46.62 / -49.79
   * - half length and width
     - -46.45 / -48.90
     - -48.41 / -50.69
     - -43.05 / -45.51
     - -44.96 / -47.63

In the loop the THD sits 7.2 to 7.6 dB below the lone quad's HD3 at every corner and both ends, so the loop follows the quad. ``thd_amplitude`` (the core at 40 mV, 0.6 to 1.2 Vpp) gives -62.37, -58.50, -55.35, -53.53 and -50.39 dBc at tt for 0.6, 0.75, 0.9, 1.0 and 1.2 Vpp, a slope of 1.99 dB per dB, and -59.10 to -47.40 dBc at ss_cold (1.94 dB per dB). That is a third-order law, with no sign of clipping.

Why the quad is not linear
--------------------------

The quad is linear only where its gate-independent terms cancel. Take one device in triode with its channel potential running from u = 0 at the summing node to u = v at the signal side. The two pairs differ only in their gate voltage, by Vd, so the quad's differential current is Vd times the derivative of the channel current with respect to the gate:

    i = Vd integral from 0 to v of s(u) du,   s(u) = d g(u) / d VG

where g(u) is the channel conductance per unit length at potential u. Every term of g that does not depend on the gate (the body charge, for one) drops out of s, which is the architecture's claim. With constant mobility, s is constant and i = s Vd v exactly. Mobility degradation makes g proportional to q / (1 + theta q), with q the channel charge, which falls along the channel. Then s = s0 / (1 + theta q)^2, and with s(u) = s0 (1 + a1 u + a2 u^2) the differential current of the two halves keeps only the odd terms:

    i = s0 Vd (v + a2 v^3 / 3),   HD3 = a2 A^2 / 48

for a differential peak A (0.5 V at 1 Vpp). a2 rises with the square of theta and falls slowly with the overdrive, about as 1 / (1 + theta Vov)^2. The lone quad at tt with epsilon = 0 (-49.1 dB) gives a2 near 0.68 per V^2. This form gives the scaling seen:

- Swing: HD3 grows as A^2, 2 dB per dB, as ``thd_amplitude`` shows.
- Length: none to first order, since theta is a vertical-field term. Half the length and width moves the lone quad by 0.2 to 0.9 dB.
- Overdrive: weak, through 1 + theta Vov. The review that raised finding 29 read about 1.1 dB per 100 mV of control mean at ss_cold, and the specification fixes the mean at 2.6 V.
- Epsilon: the width imbalance that sets V0 = epsilon Vov adds a term that does not cancel between the pairs, and it grows as V0 / (Vd - V0). At 40 mV it costs 2.9 to 3.2 dB, at 400 mV 0.3 dB. This is why the low end is worse.
- Temperature: theta rises and Vov falls in the cold, so ss_cold is about 5 dB worse than ss_hot for the lone quad.
- Body: with the bulk on vssa under a 0.9 V channel, the threshold moves along the channel and adds to the curvature of q. A bulk on the channel's common mode takes 1.5 to 4.5 dB off.

epsilon = 0 cannot simply be built, because V0 is what holds f90 at 40 mV below 10 kHz at ff_cold (about 11.7 kHz without it). Two more ways to get V0 were tried on the lone quad outside the tables and gave nothing: five segments of 20 um in place of the drawn quad changed nothing, and a V0 made by a bulk offset between the pairs costs as much HD3 as the width imbalance (ss_cold at 40 mV: -46.2 dB with 20 mV, -45.0 dB with 30 mV).

Attempts at the stretch
-----------------------

Each attempt is a patch on cells/core.sp in benches/attempts, applied to a copy of the project. Its THD is from ``thd_core`` (schematic core, ideal bias), and its rows from ``signoff sim signoff/epiqr.toml ac``, ``stab`` and ``supply`` with ``--schematic``, worst over the four corners. The baseline is the core as built, run the same way. The failure notes give each attempt's reasoning.

.. list-table::
   :header-rows: 1

   * - Figure
     - As built
     - 1: bulks on vcm
     - 2: bulks on vcm, epsilon 0.95 %
     - 3: epsilon 0, bulks on vcm, 10 mV level shift on vctrln
   * - THD tt, 40 / 400 mV
     - -53.53 / -55.39
     - -56.30 / -59.30
     - -57.72 / -59.38
     - -60.39 / -59.71
   * - THD ss_cold
     - -50.43 / -52.31
     - -51.98 / -54.81
     - -53.22 / -54.90
     - -55.71 / -55.20
   * - THD ff_cold
     - -52.24 / -54.19
     - -54.35 / -57.28
     - -55.72 / -57.36
     - -58.36 / -57.66
   * - f90 at 40 mV, ff_cold
     - 8.64 kHz
     - 7.64 kHz
     - 9.01 kHz
     - 9.15 kHz
   * - f90 at 400 mV, ss_hot
     - 46.11 kHz
     - 46.06 kHz
     - 46.53 kHz
     - 46.35 kHz
   * - gain_flat, worst
     - 0.355 dB
     - 0.555 dB
     - 0.446 dB
     - 0.472 dB
   * - gain_incm, worst
     - 0.358 dB
     - 0.595 dB
     - 0.404 dB
     - 0.309 dB
   * - active current, tt
     - 95.0 uA
     - 95.0 uA
     - not read
     - 95.0 uA
   * - OTA / CMFB phase margin, worst
     - 79.4 / 74.5 deg
     - 80.2 / 65.3 deg
     - 80.1 / 65.3 deg
     - 80.1 / 65.4 deg

Only the third meets -55 dBc, on the schematic with ideal stand-ins and with 0.2 dB to spare at ss_cold. It was not kept. Its level shift is an ideal source, while a real one is a current through a resistor, whose mismatch and drift enter V0 directly and whose current flows into the control pins. Its bulks on vcm need each quad in an isolated p-well over a deep n-well, which redraws the quad array, and their junctions on vcm cost 9 degrees of CMFB phase margin. A variant with the level shift but the bulks left on vssa gave -56.55 / -55.76 dBc at tt, -53.26 / -52.63 at ss_cold and -55.33 / -54.53 at ff_cold, so the level shift alone does not reach the stretch either. The stretch therefore stays on signoff/pending with the extracted figures of finding 29.

The gain_flat rise
------------------

The commit that added the vcm pin placed three devices (the replica's two and a power-down switch) in the middle of cells/bias.sp. signoff draws mismatch per device in netlist order, so every bias device after them received another draw in each sample. In sample 25 at tt the new draws put the output common mode 30.7 mV above the input common mode instead of 21.0 mV, and at Vd = 40 mV the gain moves by about 0.06 dB per 10 mV of that difference (finding 23). The pin itself, run with the old draws, raises the worst sample by 0.011 dB only (0.533 to 0.544 dB). The rise is therefore mostly a different draw for the same design and not a change in the design.

Operating points on the drawn blocks
====================================

With the bias block (with the enable glue) and the comparators drawn, every transistor of the IP is simulated from its extracted layout, and the phase XOR from the kit's own layout of sg13g2_xor2_1, extracted by signoff. The sign-off had printed "converged only by ngspice's transient fallback" for the core's ac bench at ss_cold and for the IP's ac (every input common mode), stab (tt, ss_cold, ff_cold) and tran benches at ss_cold, and for the model bench at ss_cold. The runs below are ``signoff sim CONFIG BENCH --corner CORNER`` on 2026-12-24, on the drawn blocks as extracted, with a count of the run logs that hold "Transient op started". The separating runs are single decks of those runs, cut to their operating point and run by hand with one part changed at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 34
     - benches/nodeset.inc named the core's inner nodes under the schematic and the extracted names, both as plain numbers for 3.3 V, since a {} expression on a missing node is a syntax error in ngspice. At 3.0 V they sat 0.3 V off on the OTA's output-stage, load and cascode nodes. With the bias block and comparators extracted as well, the ac bench at ss_cold fell back in all 34 of its runs and failed outright in samples 7 and 28, so gain_flat was not measured.
     - high
     - benches/nodeset.inc names the extracted nodes only, with the nodes that hang from vdda relative to the supply, and every deck on the drawn blocks includes it. The core's own decks (core_ac, core_check, ota_loaded, core_real.inc) name the extracted nodes the same way; the crossing, review and datasheet configurations run on the drawn blocks. headroom reads devices by schematic name and keeps its own nodesets under those names, run with --schematic.
     - ``ac`` at ss_cold before and after.
     - 34 of 34 runs by the fallback (5 min 20 s on 4 threads) before; none after (18 s on 7 threads).
   * - 35
     - The stab deck put nodesets on both ends of its 0 V injection sources (summing node and OTA gate, CMFB output and CMFB sink gate), and the ota_loaded review deck on both ends of its series test sources. The first Newton pass then held both ends against the source; stab fell back at ss_cold and ota_loaded at tt.
     - medium
     - Nodesets on the summing and CMFB side only. Either side alone converges (by hand, ss_cold).
     - ``stab`` and ``ota_loaded`` at the four corners.
     - Direct convergence at every corner; OTA and CMFB phase margins 82.7 and 76.9 deg at ss_cold.
   * - 36
     - The start-up pull-up fed x through a PMOS switch gated by pd, so its node xw sat at the switch's threshold, 1.36 V at ss, 3.0 V, -20 C and 1.53 V at ss, 3.6 V, -20 C. A nodeset of 1.35 V there made ac, tran and stab fall back at the crossing ss, 3.6 V, -20 C; without it, ac fell back in sample 18 at tt and samples 8 and 20 at ff_cold, and stab at ff_cold.
     - medium
     - The switch is an NMOS pass gated by pd_b, so xw follows x within a millivolt and has no nodeset. In power-down the pull-up still holds xw at vdda with its channel formed.
     - Those decks by hand with the new extracted bias block; ``signoff run signoff/bias.toml``; ``bias`` at the four corners and the crossings.
     - All converge directly. Bias start-up at most 0.15 us over the corners and crossings; SIGNOFF PASS for the bias block alone, with its planted fault caught.
   * - 37
     - The nodesets held the beta multiplier's vgn at 0.9 V, while it spreads from 0.87 to 0.93 V over the corners, and gave the logic nodes none, so the inverted pd lines of the OTA and the CMFB started at 0 V with every power-down switch they drive closed. The ac bench fell back in one sample at ss_cold (sample 4; sample 11 after the start-up change).
     - medium
     - The logic nodes start at their levels with pd and cmp_en low, and vgn has no nodeset.
     - ``ac``, ``tran``, ``thd``, ``supply``, ``stab`` and ``bias`` at the four corners, ``testmode`` at tt, ``model`` at the four corners, ``make crossings``, and every review and datasheet deck at tt.
     - No run log holds a transient operating point, over every sample and input common mode.

The nodesets are needed, and not only harmless. Without any, the extracted IP at ss_cold fails Newton from ngspice's zero start, then gmin and source stepping, and only the transient fallback finds the point. The separating runs locate two sources. Under gmin stepping the whole IP converges when the core's references are ideal 2.5 uA sources, or when the gates of the bias block's two core sinks sit on an ideal 0.933 V source, and fails with the bias block's own vgn: the core follows the beta multiplier as it turns on during the stepping. A DC sweep of vdda from 0.5 to 3.0 V and back shows a second state of the OTA between 1.4 and 1.85 V, in which the outputs sit near vdda and lift the summing nodes through the feedback quad until the PMOS input pair is cut off; the fold sinks then hold o1 low and the outputs high. Source stepping ramps every source through that range and fails there. Neither sweep finds the state above 1.85 V, and a supply rising slowly through that range leaves it at 1.85 V at ss_cold, well below the 3.0 V floor of the supply; a fast ramp was not run. Three changes were tried on the extracted netlist and not kept: a pair of 0.3/1 um NMOS clamps from vdda to o1p and o1n with their gates on the OTA's tail (also drawn; Newton then converged with no nodeset at Vd = 40 mV but not at 126.5 and 400 mV, and the low-supply state stayed), a PMOS from the tail to each fold node with its gate on pcas (the state above 1.4 V went, but the operating point still fell back), and ngspice options (gmin and source step counts, gmin factor, KLU, noopiter, itl1), each of which mended some runs and broke others. Which run falls back also moved with the order of the nodesets in the deck, which changes the solver's node order, so the margin is small; the fixes above remove the nodesets that fought the circuit rather than tune values. An integrator's chip-level run needs the same starting values; the datasheet lists them (Operating point in a chip-level run).

Control DAC and held mode
=========================

EPIQR gained its control DAC (cells/vdac.sp with select2, select16, vdac_fine and vdac_side), level shifters on every logic input (cells/shifter.sp, cells/inputs.sp) and the held mode. The architecture's second review raised findings 20 to 22 and the landed design's review findings 26 and 28 for this step. The runs are ``signoff run signoff/epiqr.toml`` on 2026-12-25 (the core, bias block and comparators extracted, the DAC and the shifters on their schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Fix
     - Run
     - Result
   * - 20
     - The mean comes from a bandgap inside the string (two pnpMPA branches, 1 and 8 units, with the string as the upper resistor), not from a ratio of vdda.
     - ``vdac`` bench (mean at codes 0, 128 and 255 with vdda at the corner, 3.0 and 3.6 V); ``thd`` in held mode at codes 0 and 255 at ss_hot and ss_cold.
     - Mean 6.1 mV off 2.6 V at tt, but 282 mV at ff_cold, and the bench stops at ss_hot and ss_cold (open). THD at the extreme codes -49.40 and -51.03 dBc at ss_cold and -54.17 and -55.81 dBc at ss_hot, against -50.12 and -51.81 dBc from the pins at ss_cold.
   * - 21
     - The trim search (benches/trim.py) takes its last two decisions and its reading from zero crossings; lock is the zero-crossing phase.
     - ``trim`` at the four corners, 10, 20 and 40 kHz.
     - Lock error at most 0.37 deg (tt, 10 kHz). At every corner the AC-only search stops one or two codes below the transient one at 20 kHz (ss_cold 116 against 118). The comparators' delay difference over mismatch is not yet run.
   * - 22
     - servo_en reaches the enable glue through the input shifters; vctrl_int hands the lines from the pins to the DAC; in held power-down the lines are clamped to vdda and vssa.
     - ``supply`` and ``tran`` with vctrl_int = 1.
     - Held-mode current 96.9 uA at tt and 11.4 nA in power-down at 85 C (ff_cold), vdda and vddd together. The held-mode tran bench stops in ngspice at the pd release at tt; at ss_hot, ss_cold and ff_cold it gives at most 1.42 deg and a 41.5 us wake-up (open).
   * - 26
     - The servo's reset code is 128 (Vd about 121 mV); the held-mode clamps start every release from a Vd far above V0.
     - as 22.
     - As 22; the wake-up in held mode is measured at every corner but tt.
   * - 28
     - Every logic input takes vddd levels through a level shifter. pd has a single pull-down against a weak pull-up, so it reads high without vddd.
     - ``supply`` with vddd and every logic input at 0 V; ``testmode`` driven at vddd levels.
     - The bias, OTA, CMFB and comparators stay off without vddd, but the DAC's mode latch may hold or come up in held mode, and its clamps then meet the pins' drivers: 3.4 to 11.4 uA at 85 C (open). The test mode reads 0.002 deg at tt.

Five faults turned up with the DAC and the input shifters.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 20 20 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 38
     - With the DAC on, Newton did not find the IP's operating point from 0 V on the DAC's tree nodes at code 128 (it did at code 0), and gmin and source stepping failed after it.
     - high
     - benches/vdac_nodeset.inc, written by benches/vdac_nodeset.py, starts every coarse node, fine tap and tree node on the DAC's law when it drives and at vssa when it is off; the shifters' latches start on their own sides.
     - The IP's held-mode operating point at tt at codes 77, 128 and 200 by hand; every sign-off run.
     - Direct convergence at those codes; no run log of the sign-off holds a transient operating point.
   * - 39
     - The tran bench stopped in ngspice on a too small timestep at the DAC's idle pnp at the pd release at ff_cold, in external mode, so the specification's phase and wake-up rows gave no figure there.
     - high
     - The tran deck runs with trtol = 1 (and gear). Tighter abstol and vntol also passed; maxord 2 and trapezoidal integration did not.
     - ``tran`` at ff_cold; every corner in the sign-off.
     - 0.83 deg and 38.4 us at ff_cold; every corner measured in external mode.
   * - 40
     - The reference's pnp stops ngspice on a too small timestep during the DAC's code sweep at ss_hot and ss_cold, and at the held-mode pd release at tt, ss_hot and ss_cold. A 1 TOhm rshunt on every node (the fixture) lets the DAC start alone and the held-mode supply bench run; trtol, abstol and vntol, capacitors on the emitters, slower edges and off-state ties on the emitters did not mend every case.
     - high
     - Not mended. The affected rows stay open.
     - ``vdac`` at the four corners; ``tran`` with vctrl_int = 1.
     - See signoff/pending.
   * - 41
     - The DAC's mode latch is a cross-coupled shifter, so it keeps its state without vddd and may come up in held mode; the clamps then drive vctrlp to vdda against an external driver. Two leakage biases on the latch (2 and 10 um wide, off) did not settle every corner (with the 10 um pair, 21 nA at best and 15.9 uA at worst).
     - medium
     - Not mended; the biases were not kept. A default-low mode input needs a detector of vddd whose standing current does not flow in power-down.
     - ``supply`` with vddd absent.
     - 3.4 to 11.4 uA at 85 C (open).
   * - 42
     - Thin-oxide vddd gates of the input shifters leaked up to 32.8 nA in power-down at ff, 85 C, unread by the supply bench.
     - low
     - Thick-oxide gates; the bench counts vddd.
     - ``supply`` at 85 C, ``shifter_check``
     - 11.4 nA at ff_cold
