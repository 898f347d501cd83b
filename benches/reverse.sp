EPIQR control reversed and then restored, 1 Vpp at 20 kHz
* VCTRL is swapped to -126.5 mV from 100 us to 200 us, which turns the DC
* feedback positive and latches the OTA. The phase is read after the
* control is restored at 200 us; pd stands in as the marker of that edge.
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm sin(0 0.25 20k)
vsrcn srcn incm sin(0 -0.25 20k)
vpd pd 0 0
vcmp_en cmp_en 0 0
vmark mark 0 pwl(0 {vdd} 200u {vdd} 200.01u 0)

.option method=gear reltol=1e-4

.control
alter @vctrlp[pwl] = [ 0 2.66325 100u 2.66325 100.1u 2.53675 200u 2.53675 200.1u 2.66325 ]
alter @vctrln[pwl] = [ 0 2.53675 100u 2.53675 100.1u 2.66325 200u 2.66325 200.1u 2.53675 ]
tran 20n 500u 0 100n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let pd = v(mark)
let vout_at_190us = 0
meas tran vout_at_190us find vout at=190u
echo "vout_reversed_v = $&vout_at_190us"
set wr_singlescale
set wr_vecnames
wrdata tran.dat vin vout pd
.endc
.end
