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
