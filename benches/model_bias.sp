EPIQR model bench: DC input held through power-down and its release, Vd = 400 mV
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

* 0.2 V differential, present before the release
vsrcp srcp incm dc 0.1
vsrcn srcn incm dc -0.1
vpd pd 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4
.control
set num_threads=1
alterparam vd = 0.4
reset
tran 10n 30u 0 20n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata bias.dat vin vout pd
.endc
.end
