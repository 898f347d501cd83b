EPIQR released from power-down with Vd = 0, then Vd set to 126.5 mV, 1 Vpp at 20 kHz
* pd falls at 20 us with both control lines at the 2.6 V mean. Below V0 the
* DC feedback is positive, and the output runs away with a time constant of
* C / (K V0), near 75 us at tt, so Vd stays at 0 until 500 us to let the OTA
* latch. Vd then steps to 126.5 mV and the phase is read from there on. The
* mark source stands in for pd in tran.dat, so that benches/phase.py times
* the recovery from the step.
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

vsrcp srcp incm sin(0 0.25 20k)
vsrcn srcn incm sin(0 -0.25 20k)
vpd pd 0 pwl(0 {vddd} 20u {vddd} 20.01u 0)
vcmp_en cmp_en 0 0
vmark mark 0 pwl(0 {vdd} 500u {vdd} 500.01u 0)

.option method=gear reltol=1e-4

.control
let vp_on = 2.6 + 0.1265/2
let vn_on = 2.6 - 0.1265/2
alter @vctrlp[dc] = 2.6
alter @vctrln[dc] = 2.6
alter @vctrlp[pwl] = [ 0 2.6 500u 2.6 500.1u $&vp_on 1 $&vp_on ]
alter @vctrln[pwl] = [ 0 2.6 500u 2.6 500.1u $&vn_on 1 $&vn_on ]

op
let vd_op = v(vctrlp) - v(vctrln)
if abs(vd_op) gt 1e-6
  echo "error: the operating point holds Vd = $&vd_op V, not 0"
  quit 1
end

tran 20n 750u 0 100n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let pd = v(mark)

* output over the last tone period before the step, with Vd = 0
let vout_vd0_v = 0
let vd0_low = 0
let vd0_high = 0
meas tran vout_vd0_v avg vout from=450u to=500u
meas tran vd0_low min vout from=450u to=500u
meas tran vd0_high max vout from=450u to=500u
let vout_vd0_pp_v = vd0_high - vd0_low
echo "vout_vd0_pp_v = $&vout_vd0_pp_v"

set wr_singlescale
set wr_vecnames
wrdata tran.dat vin vout pd
.endc
.end
