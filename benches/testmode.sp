EPIQR test mode, comparators and XOR at 40 kHz
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

* Vd = 126.5 mV puts f90 near 20 kHz, so the phase at 40 kHz is near -127
* degrees. A phase away from 90 keeps a dead output from passing.
.param ftone=40k

vsrcp srcp incm dc 0 sin(0 0.25 {ftone})
vsrcn srcn incm dc 0 sin(0 -0.25 {ftone})
* The run starts in power-down, whose operating point is found directly; with
* the shifter on, the extracted core's operating point fell back to ngspice's
* transient solution and once failed there. Wake-up is over long before the
* last two periods that are read.
vpd pd 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
vcmp_en cmp_en 0 pwl(0 0 1u 0 1.01u {vddd})

xxor xor cmp_in_q cmp_out_q vddd vssa sg13g2_xor2_1
cxor xor 0 5f

.option method=gear reltol=1e-4

.control
save v(inp) v(inn) v(outp) v(outn) v(xor)
tran 10n 200u 0 20n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata testmode.dat vin vout xor
.endc
.end
