# Design failures

Each entry is a failure met while building EPIQR, with its cause and the fix.

## Quad segments wired gate to drain

The first quad gave a transfer conductance near 0.4 nS instead of 0.5 uS, and its operating point needed gmin and source stepping before it fell back to a transient one. Each segment had been written with the kit's pins in the order d s g b, so the gates sat on the stack's inner nodes. The kit's MOS subcircuits take d g s b, and the segments now follow it. The quad bench (benches/quad.sp) prints K and V0 and catches this at once.

## Bias start-up pull-up drew 0.3 uA

The first start-up pull-up (0.3/100 um with its gate on pd) drew 0.3 uA for good, three percent of the bias budget, and a longer device with its gate on pd was slow to form its channel after release. The pull-up is now 0.3/500 um with its gate grounded and a pd switch at its drain, so it carries about 60 nA and its channel is already formed when pd falls.

## Comparator rising and falling delays 30 ns apart

The first two-stage comparator took 86 ns to rise and 116 ns to fall at tt, because its first-stage output swung from 0 to 2.3 V, unevenly around the trip point of the second stage. The comparator now has diode loads on its input pair, a push-pull gain stage that slews with the same current both ways, and a vdda buffer sized to trip at the balance point of that stage. The delays now differ by 1.4 ns at tt.

## Deck parameters inside .control

`{vddd}` is not substituted inside a `.control` block, and `meas` cannot trigger on a voltage difference written as `v(inp,inn)`. The decks read supplies from node vectors and build differences with `let` first.

## THD floor of linear resampling

Resampling the adaptive-step transient onto a uniform grid by linear interpolation left a distortion floor near -66 dBc, too close to the -55 dBc stretch row. benches/thd.py resamples with a cubic and drops samples closer than a tenth of the mean step, which brings the floor below -95 dBc at 33 points a period.

## Operating point lost at Vd = 40 mV and at ss_cold

At Vd = 40 mV the loop's DC feedback is only 1/110, and in some mismatch samples Newton left its basin and ngspice fell back to a transient operating point without an error, which gave output offsets such as -7.2 mV against a true 0.55 mV. The benches now carry nodesets on every OTA, CMFB and bias node, and the ac deck steps the control with `alter` and no `reset`, so that each operating point starts from the last.

At ss_cold the ac, thd and stab decks still fell back to a transient operating point, and the ac deck once stopped with "Transient op failed, timestep too small" and NaN on every node. The cause was the disabled comparator: with en low its tail node was held by nothing but leakage. The comparator now pulls its tail to vssa when off, which removed the fallback from thd. The ac deck also needs a 1 TOhm shunt on every node (`.option rshunt`) at ss_cold and Vd = 400 mV, and the stab deck converges with ngspice's default reltol but not with reltol = 1e-4. The sign-off run notes every bench whose operating point needed the fallback.

## PMOS load and cascode out of saturation at fast and hot corners

The first stage's output o1p sits one Vsg of the output PMOS below vdda, and that one Vsg has to hold the PMOS load and its cascode. With the output device at 120/0.5 um in weak inversion, Vsg was only 0.54 V at ff, 3.0 V, 85 C, and the cascode was 7 mV from triode there, while at ss, 3.0 V, -20 C the load was 70 mV from it. The PMOS unit is now 42/7 um (Vov near 0.13 V) and the output device 20/0.5 um, which raises its Vsg by about 0.15 V. Rz went from 10 to 20 kOhm to keep the zero on the lower output pole. The review bench benches/headroom.sp prints the smallest vds - vdsat; it reads at least 123 mV at every corner and crossing.

## Operating point lost at ss_cold through the bias start-up

Without `.option rshunt=1e12` the ac deck's operating point at ss_cold fell back to the transient solution, and after the OTA was re-biased it failed at every control setting. The start-up pull-up of the bias block (0.3/500 um) carried only a few nanoamperes at ss, 3.0 V, -20 C, so the start-up nodes x and xw were set by leakage, and Newton stepped across the multiplier's zero-current state. The pull-up is now 0.3/200 um (about 150 nA) and the option is gone from the ac deck. The nodeset file also starts the multiplier in its on state.

## Nodes floating in power-down and in normal mode

In power-down the fold nodes and the PMOS load nodes of the OTA sat between devices that were all off, and the disabled comparators' diode loads carried no current. Each now has a switch to its rail. The enable NOR put the cmp_en-gated PMOS on top of its stack, so the stack's middle node floated whenever the IP was on; the pd-gated PMOS is now on top. The comparator's input pair had its well on vdda, which held the off pair 3 V into reverse body bias and stalled the operating point at ss, 3.0 V, -20 C; its well is now on its tail.

## AC at the wrong control voltage after a transient fallback

When an operating point falls back to ngspice's transient solution, the sources take their time-zero values. The fixture's control sources carry a pwl beside their dc value, and the ac deck altered only the dc value, so one fallback at ss_cold linearised the circuit at Vd = 126.5 mV for all three settings and printed f90 = 24.1 kHz three times. The ac sweep (benches/ac_sweep.inc) now alters the pwl too and stops the run if the operating point holds another Vd.

## Nodesets on the extracted core

The extracted core names its inner nets xota_foldp where the schematic has xota.foldp, and ngspice stops with a syntax error on a nodeset with a {} expression on a node that does not exist. benches/nodeset.inc therefore lists the inner nodes under both names with plain numbers at 3.3 V, and keeps expressions for nodes outside the core.

## Operating points that still fall back

With the drawn core, some operating points of the ac, stab, thd and tran decks at ss_cold, ss_hot, ff_cold and once at tt still fall back to ngspice's transient solution, which the sign-off run notes. No node floats there: each block converges on its own, and small changes (the sparse or KLU solver, a nodeset, one device removed) move the failure to another corner. The fallback solutions agree with converged ones within 0.1 mV at the outputs, the ac sweep checks its control voltage at every operating point, and the test-mode deck now starts in power-down, whose operating point converges directly; before that it failed outright at tt once. The datasheet's ac run at ss_cold over 30 mismatch samples (`signoff sim signoff/epiqr.toml ac --corner ss_cold`, 2026-12-24) found no operating point at all at Vd = 400 mV in samples 6 and 10: gmin and source stepping failed, and the transient fallback stopped with "timestep too small" at the bench's vcm copy. The sign-off runs the mismatch samples at tt only, where all 30 converge. The cause is not found yet and stays open with the fallbacks above.

## First assembly of the drawn core

Two faults showed in the first LVS of the assembled core. The sump branch to its pin beside the OTA gates had its via above the end of the vertical Metal4 run, so the pin sat on a piece of its own. And the OTA's vssa pin reached the other groups' ties only through the substrate, which LVS refuses; a Metal2 track just above the OTA now joins the OTA, the CMFB and the capacitor array's upper tie.

## A start held through reset began a measurement

The start synchroniser and its edge register reset to zero, so a start input that was high while rst_n was low looked like a rising edge two clocks after the release, and the meter began a measurement nobody asked for (busy for 195 clocks in the logic bench's start_held_at_reset case). They now reset to one, so only a real rising edge after the release starts the meter.

## Kept XOR cell without supplies in the flow

The flow marks u_xor, the sg13g2_xor2_1 ahead of the synchronisers, as do-not-touch so that synthesis and repair keep the gate of the transistor benches. Global connection skips such an instance, so the first routed block had u_xor without VDD and VSS. flow/keep.tcl now connects its supplies before it protects the instance.

## Model wake-up kicked by the input

The first model started the loop from an empty history after t_bias, so the input present at that moment looked like a step and kicked the output by -(C1/C2) vin. In the transistors, C1 follows the input through power-down while the OTA holds the summing nodes and outputs in balance. The model now starts with the present input in its history and the output at zero, and its wake-up agrees with the extracted IP within 0.1 us. Its release was also taken from an event on pd, which could fall in the same time slot as a model step in either order and skip t_bias; it is now taken at the first step that sees pd low.

## Model parameters at the wrong common mode

The quads' designed offset V0 = epsilon Vov follows their channel potential, and the CMFB puts the outputs 34 mV below 0.9 V at ff_cold and 27 mV above it at ss_hot. With every pin of the block run at 0.9 V the model missed f90 at 40 mV by 1.3 percent at those corners. benches/model_sum.sp now holds the pins at the common modes that the whole IP has in benches/model_ota.sp.

## THD operating point with a vcm-referenced driver

With the bench driver's common mode taken from the vcm pin, the thd deck's operating point at Vd = 400 mV failed at ss_hot and ss_cold, and ngspice's transient fallback failed too ("timestep too small"). The cause was the OTA's nodesets in benches/nodeset.inc. They are plain numbers for 3.3 V, and at 3.0 V they sit 0.3 V off on the output-stage and cascode nodes, so Newton starts outside its basin and gmin and source stepping fail at both control settings. The other decks on the extracted core override them with the supply-relative lines of benches/nodeset_extracted.inc, and the thd deck did not include that file. With it, the deck drives from the vcm pin and converges directly at every corner (that file has since been merged into benches/nodeset.inc). Without any nodeset, the operating point at Vd = 400 mV fails as well, so the lines are needed and not only harmless.

## Lone-quad operating point at tight tolerances

The lone-quad distortion deck (benches/quad_hd3.sp) first ran at abstol 1e-16 and vntol 1e-10, where Newton could not meet the tolerance and ngspice fell back to a transient operating point at every corner. At abstol 1e-14 and vntol 1e-8 it converges directly, and the third harmonic agrees with the tighter run to 0.001 dB.

## THD stretch, first attempt: quad bulks on vcm

The THD stretch (-55 dBc at both ends of the control) is missed on the extracted core at ss_cold, ff_cold and at tt at the low end, and the third harmonic comes from the quads (design review, Distortion of the quads). The first attempt tied the bulk of both quads to vcm in place of vssa, which removes the body effect of a 0.9 V channel over a grounded bulk. On the schematic core with ideal bias (thd_core), the THD went from -53.53/-55.39 to -56.30/-59.30 dBc at tt (low/high end), -50.43/-52.31 to -51.98/-54.81 at ss_cold and -52.24/-54.19 to -54.35/-57.28 at ff_cold: ss_cold and ff_cold still miss at the low end. It also costs the rows margin: gain_flat rose to 0.555 dB (ss_hot), gain_incm to 0.595 dB, the CMFB phase margin fell from 74.5 to 65.3 degrees under the wells' load on vcm, and f90_low moved to 7.64 kHz. Its patch is benches/attempts/thd_attempt1_bulk_vcm.patch. The cause of the miss is the quads' offset V0 = epsilon Vov: the residual of the width imbalance grows as V0 / (Vd - V0) at the low end, and the bulk does not touch it. Not kept.

## THD stretch, second attempt: bulks on vcm with a smaller epsilon

The second attempt kept the bulks on vcm and cut epsilon from 1.35 to 0.95 percent (3.7 and 3.735 um). THD on the schematic core with ideal bias: -57.72/-59.38 dBc at tt, -53.22/-54.90 at ss_cold and -55.72/-57.36 at ff_cold, still missed at ss_cold. f90_low rose to 9.01 kHz at ff_cold, which leaves 1 kHz to the 10 kHz limit, so epsilon cannot fall further: V0 is what holds f90 at the low end of the control under 10 kHz at ff_cold. gain_flat 0.446 dB, gain_incm 0.404 dB, CMFB phase margin 65.3 degrees. Its patch is benches/attempts/thd_attempt2_epsilon.patch. Not kept.

## THD stretch, third attempt: equal devices with a level-shifted control

The third attempt made both pairs of each quad equal (epsilon = 0, bulks on vcm) and put V0 into the control line instead: an ideal 10 mV level shift between the vctrln pin and the gates that it drives in both quads. THD on the schematic core with ideal bias: -60.39/-59.71 dBc at tt, -55.71/-55.20 at ss_cold and -58.36/-57.66 at ff_cold, which meets the stretch with 0.7 and 0.2 dB to spare. f90_low 9.15 kHz (ff_cold), f90_high 46.35 kHz (ss_hot), gain_flat 0.472 dB, gain_incm 0.309 dB, current 95.0 uA at tt, OTA phase margin 80.1 and CMFB phase margin 65.4 degrees. Its patch is benches/attempts/thd_attempt3_level_shift.patch. It was not kept. Its level shift is an ideal source: a real one is a current through a resistor, whose mismatch and temperature drift enter V0 directly, and its bias current flows into the control pins, which today carry gate load only. The bulks on vcm need each quad in an isolated p-well in its own deep n-well, which changes the drawn quad array, and their junctions load vcm and take 9 degrees of the CMFB phase margin. With 0.2 dB of margin on ideal stand-ins, the real parts would have to add almost nothing. The stretch stays open (signoff/pending).

## Resistor segments too close for the salicide block

The first drawing of the bias block stacked the eight segments of xr_deg and their two dummies at a pitch of 1.8 um. The rppd cell draws its SalBlock 0.2 um beyond the poly on each side, so neighbouring segments left 0.40 um of SalBlock space against the 0.42 um of Sal.b, and DRC flagged nine gaps. The pitch is now 1.85 um.

## Start-up fault hidden by the extracted bias block

tests/faults/bias_startup_open.patch opened the kick device's drain in cells/bias.sp only. Once the bias block got its layout key in signoff/epiqr.toml, the benches simulated the extracted layout, which the patch left untouched, and the bias row still read 0.14 us at tt with the fault in place (signoff sim signoff/epiqr.toml bias --corner tt on a patched copy, extracted bias block). The patch now opens the same drain in layout/bias.py as well, and the fault rebuilds the GDS with make layout. The two views then still match, and the pd-release case never starts (start_us = 1000 in the same run on a copy with the new patch).

## Comparator layout: a shared track stretched over its neighbour

To keep the comparator's rows short, nets whose Metal2 spans do not overlap share one track. In the load mirror row, left and stage2 first shared a track, and the call that gives the left and right tracks equal length stretched every left track to the span of the left gate track, across stage2. LVS found left and stage2 joined. stage2 now shares its track with turn, which the equal-length call leaves alone.

## Comparator layout: the inverter's gate track reached into the rows

The vddd inverter sits beside the load mirror row, and its stage3 gate track first ran left to a trunk inside the rows, where it touched the mirror row's dummy gate track on vssa (centres 0.4 um apart, so the two 0.4 um tracks met). LVS found stage3 on vssa. The stage3 trunk now runs beside the vddd well, so that the inverter's tracks stay outside the rows.

## Operating points on the drawn blocks: nodesets for 3.3 V at 3.0 V

With the bias block and the comparators extracted as well, `signoff sim signoff/epiqr.toml ac --corner ss_cold` (2026-12-24) fell back to ngspice's transient operating point in all 34 of its runs, and in samples 7 and 28 the transient fallback failed too, so gain_flat was not measured there. The run took 5 min 20 s on 4 threads. The cause was benches/nodeset.inc. It named the core's inner nodes twice, under the schematic names and under the extracted ones, and both sets were plain numbers for 3.3 V, because a {} expression on a node that does not exist is a syntax error in ngspice. At 3.0 V they sat 0.3 V off on the OTA's output-stage, load and cascode nodes (o1 at 2.48 V against 2.12 V, the loads at 2.99 V against 2.74 V), and Newton started outside its basin. Only the control, modulation, thd and offset decks added the supply-relative lines of a second file. The nodesets are needed and not only harmless: without any, the extracted IP fails Newton, gmin stepping and source stepping at ss_cold as well (design review, Operating points on the drawn blocks). Now that every block is drawn, benches/nodeset.inc names the extracted nodes only, with the supply-relative values, and every deck on the drawn blocks includes it. The same ac run converges directly in all 34 runs, in 18 s on 7 threads. The headroom deck, which reads devices under their schematic names, carries its own nodesets under those names and runs with --schematic.

## Stability deck: nodesets on both ends of an injection source

After that repair, `signoff sim signoff/epiqr.toml stab --corner ss_cold` still fell back once, at its first operating point. The deck set nodesets on the summing and CMFB nodes and also on the OTA and CMFB gate nodes, which 0 V injection sources join to them. With both ends of a voltage source held, the first Newton pass fought the source. With the gate-side nodesets dropped (either side alone converges), stab converges directly at tt, ss_hot, ss_cold and ff_cold.

## Start-up pull-up switch held its node at a threshold

The start-up pull-up of the bias block fed x through a PMOS switch gated by pd, so in operation the node xw between the pull-up and the switch sat at the switch's own threshold: 1.36 V at ss, 3.0 V, -20 C and 1.53 V at ss, 3.6 V, -20 C. Its nodeset of 1.35 V then made the ac, tran and stab benches fall back at the crossing ss, 3.6 V, -20 C (`make crossings`, 2026-12-24), and without a nodeset on xw the ac bench fell back in sample 18 at tt and samples 8 and 20 at ff_cold, and the stab bench at ff_cold. The switch is now an NMOS pass gated by pd_b, which passes the low x with no threshold drop, so xw follows x within a millivolt and needs no nodeset. In power-down the pull-up still holds xw at vdda with its channel formed. Those four runs converge directly with the pass device (the decks rerun by hand with the new extracted bias block), and the bias start-up row holds at every corner (`signoff run signoff/bias.toml`, SIGNOFF PASS).

## Nodesets on the beta multiplier and none on the logic nodes

With the pass device in place, the ac bench still fell back in one mismatch sample at ss_cold (sample 4, then sample 11 after the next change, both at Vd = 40 mV). Two things in the nodesets caused it. The beta multiplier's vgn was set to 0.9 V, while it spreads from 0.87 to 0.93 V over the corners, so the first Newton pass held the multiplier's current away from its value; the sample converges directly without that nodeset. And the logic nodes had none, so Newton started the inverted pd lines of the OTA and the CMFB at 0 V, which closes every power-down switch they drive; sample 4 converges directly once they start at their levels. benches/nodeset.inc now sets the logic nodes to their levels and leaves vgn free, and no run of the ac, tran, thd, supply, stab and bias benches at tt, ss_hot, ss_cold and ff_cold, testmode at tt, the model bench at the four corners or `make crossings` falls back (`signoff sim signoff/epiqr.toml BENCH --corner CORNER`, 2026-12-24). The ota_loaded review deck had the stab deck's fault, nodesets on both ends of its series sources, and fell back at tt; it no longer does at any of the four corners.

## Held-mode operating point with the control DAC

With the DAC on, the whole IP's operating point failed Newton, gmin and source stepping at code 128 at tt and fell back to ngspice's transient solution, while code 0 converged directly. The DAC's tree and fine-string nodes started at 0 V, where every PMOS switch is off. benches/vdac_nodeset.inc (written by benches/vdac_nodeset.py) now starts them on the DAC's law, and the shifters' latches start on their own sides; codes 77, 128 and 200 then converge directly by hand, and no sign-off run falls back.

## The DAC's idle pnp stopped the tran bench

With the DAC present but off, `signoff sim signoff/epiqr.toml tran --corner ff_cold` stopped on a too small timestep at the reference's pnp a few nanoseconds into the pd release, so the phase and wake-up rows of the specification had no figure at ff_cold. A slower pd edge (100 ns) alone did not help. The tran deck now runs with gear integration and trtol = 1, and gives 0.83 deg and 38.4 us there.

## The DAC's pnp stops its own bench and the held-mode release

The vdac bench stops on a too small timestep at the reference's pnp during the code sweep at ss_hot and ss_cold, and the held-mode tran bench at the pd release at tt, ss_hot and ss_cold. rshunt = 1e12 lets the DAC start alone and the held-mode supply bench run, but tighter truncation and tolerances, capacitors on the pnp emitters, slower enable edges inside the DAC (20 um long inverters) and off-state ties on the emitters did not mend every case. Those rows stay open (signoff/pending). With the thick-oxide input gates (Thin-oxide gates on vddd leaked in power-down) the held-mode release stops at tt only, and the vdac bench at ss_cold runs on past 574 us but did not finish within signoff's 30 minutes in the clean-clone CI run.

## The DAC's mode latch without vddd

With vddd absent, the supply bench found the DAC's cross-coupled vctrl_int latch in held mode, and its clamps drove vctrlp to vdda against the fixture's pin source: 7.1 uA at tt and 85 C. Two leakage biases on the latch, an off NMOS on its output and an off PMOS on its complement (first 2 um, then 10 um wide), moved the figures but with the 10 um pair the bench still read 21 nA at best and 15.9 uA at worst over the corners, so they were not kept. Without them it reads 3.4 to 11.4 uA at 85 C. The row stays open.

## Thin-oxide gates on vddd leaked in power-down

The input inverter of each level shifter (the eight code bits, vctrl_int and the comparator enable) and the pd inverter and enable NOR of the input block were sg13_lv devices of minimum length on vddd. At ff and 85 C each such inverter leaks about 0.6 nA with its input low and 2.9 nA with it high, and the input block 7.1 nA with pd high. The supply bench averaged the vdda current alone and held the code at 128, so nothing showed it, while the power-down current that the specification limits counts every supply pin. Counted with vddd at ff_cold taken to 85 C, the IP drew 23.06 nA in power-down at code 0 and 41.24 nA at code 255, and 25.41 and 43.60 nA in held power-down, against 20 nA, of which vdda drew 10.76 to 10.85 nA (the supply bench with the shunts off in every case, `signoff sim signoff/epiqr.toml supply --corner ff_cold --at temp=85`, 2026-12-25).

Three attempts were run, each a change to cells/shifter.sp and cells/inputs.sp:

1. Thick oxide (sg13_hv, 0.45 um long), PMOS 1 um and NMOS 0.3 um. The same supply run gave 10.88 and 10.93 nA in power-down and 10.97 and 11.02 nA in held power-down. But in `signoff run` two listed misses got worse at ff_cold, where they had run with the thin-oxide gates: the control DAC's bench stopped on a too small timestep at the code7 shifter (694 us), and the held-mode tran bench at the DAC's pnp at the pd release. Not kept.
2. Thin oxide 1 um long. In benches/shifter_check.sp (one shifter and the input block, ff_cold taken to 85 C) the vddd current with pd high rose from 7.63 to 20.19 nA, since gate tunnelling grows with the gate area. Not kept.
3. Thick oxide with the shifter's input inverter and the pd inverter at 4 um and 1.2 um, for edges near the thin-oxide ones (2 um and 0.6 um mended the DAC's bench at ff_cold but not the held-mode tran). Kept. The DAC's bench at ff_cold gives its old figures again (0.336 mV, 8.71 us, 29.95 us), the held-mode tran at ff_cold 0.867 deg and 38.9 us, and at tt the DAC's settling is 10.41 and 25.34 us against 10.3 and 24.8 us. The supply bench gives 11.44 nA at ff_cold and 85 C (held power-down, code 255, vdda and vddd together). shifter_check reads 0.11 nA from vddd at ff_cold, 85 C with pd high, and at ss_cold with vddd at 1.08 V the shifter's output rises in 22.6 ns and falls in 7.3 ns (22.6 and 6.7 ns with thin oxide).

With the third, the supply bench at ff_cold's own -20 C stopped on a too small timestep at the pd release, as the tran deck once had (design review, finding 39), so the supply deck runs with trtol = 1 as the tran deck does.

The supply bench now reads vdda and vddd together, at codes 0 and 255, in the external and held modes. Two things about ngspice shaped it. At 85 C the fixture's 1 TOhm shunts carry several nanoamperes (16.6 nA from vdda at ff_cold against 10.8 nA without them), so they must come off, but without them the held-mode operating point failed Newton, gmin and source stepping at the 3.0 V, 85 C crossings (ff, sf and ss with bcs passives), with every gmin and pivtol tried; with the pins driven at the clamps' levels it failed too, and with vctrln driven at 1 V it converged. The held mode therefore runs with the shunts, and the external mode's shunt current at the same code is taken off. Against direct runs without the shunts at tt, ss_hot and ff_cold at 85 C this reads 0.11 to 0.14 nA high. And Newton did not find the held-mode point at codes 254 and 255 at tt from the nodesets, with or without the shunts, nor did an `op` after raising one code pin start from the last solution, so each mode starts at code 0 and its code pins rise inside the transient.
