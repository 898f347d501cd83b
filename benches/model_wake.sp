EPIQR model bench: whole circuit, 1 Vpp at the transistor f90, Vd = 126.5 mV, power-down released
.include benches/fixture.inc

vsrcp srcp incm dc 0 sin(0 0.25 @FTONE@)
vsrcn srcn incm dc 0 sin(0 -0.25 @FTONE@)
vpd pd 0 pwl(0 {vdd} @TRELEASE@ {vdd} @TRELEASE_END@ 0)
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 20n @TSTOP@ 0 100n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vin vout pd
.endc
.end
