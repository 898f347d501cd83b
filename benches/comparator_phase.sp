EPIQR comparator pair and XOR on ideal 40 kHz tones of a known phase

* The whole IP lags near 127 degrees at 40 kHz (Vd = 126.5 mV, f90 near
* 20 kHz), so the output tones lag the input tones by that much. A phase away
* from 90 keeps a dead output from passing.
.param ftone=40k
.param lag=127
.param vcm=0.9

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvssa vssa 0 0
ven en 0 {vdd}

* 1 Vpp differential on each pair
vinp inp 0 sin({vcm} 0.25 {ftone} 0 0 0)
vinn inn 0 sin({vcm} -0.25 {ftone} 0 0 0)
voutp outp 0 sin({vcm} 0.25 {ftone} 0 0 {-lag})
voutn outn 0 sin({vcm} -0.25 {ftone} 0 0 {-lag})

* the bias block's 2.5 uA sinks
iib_in ib_in 0 2.5u
iib_out ib_out 0 2.5u

xcmp_in inp inn cmp_in_q ib_in en vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_out en vdda vddd vssa comparator
xxor xor cmp_in_q cmp_out_q vddd vssa sg13g2_xor2_1
cxor xor 0 5f

.option method=gear reltol=1e-4

.control
save v(inp) v(inn) v(outp) v(outn) v(xor)
tran 10n 100u 0 20n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat vin vout xor
.endc
.end
