EPIQR core all-pass response and wake-up from power-down

.include cells/core.sp

vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vcm vcm 0 0.9
vcp vctrlp 0 2.62
vcn vctrln 0 2.58
* the bias block's sinks are off while pd is high
iota ib_ota 0 pwl(0 0 20u 0 20.01u 2.5u)
icmfb ib_cmfb 0 pwl(0 0 20u 0 20.01u 2.5u)

* 1 Vpp differential at 20 kHz from the pd release on, for the wake-up run
vinp sp 0 dc 0.9 ac 0.5 sin(0.9 0.25 20k 20u 0 0)
vinn sn 0 dc 0.9 ac 0.5 sin(0.9 0.25 20k 20u 0 180)
rsp sp inp 100
rsn sn inn 100

* load per output
.param cload=1p
clp outp 0 {cload}
cln outn 0 {cload}

xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core

* nodesets on every OTA and CMFB node, to keep Newton in its basin at Vd = 40 mV
* (the deck runs on the drawn core)
.include benches/core_nodeset.inc
.nodeset v(ib_ota)={vdd-0.83} v(ib_cmfb)={vdd-0.95}

.option method=gear reltol=1e-4
.control
set num_threads=1

* wake-up at Vd = 126.5 mV
alter @vcp[dc] = 2.66325
alter @vcn[dc] = 2.53675
tran 20n 200u
let idd = -i(vdda)
let out_cm = (v(outp) + v(outn))/2
let out_dm = v(outp) - v(outn)
let in_dm = v(inp) - v(inn)
meas tran i_pd avg idd from=10u to=19.9u
meas tran i_active avg idd from=150u to=200u
meas tran cm_end avg out_cm from=150u to=200u
meas tran dm_max max out_dm from=150u to=200u
meas tran dm_min min out_dm from=150u to=200u
meas tran t_in when in_dm=0 rise=1 td=150u
meas tran t_out when out_dm=0 rise=1 td=t_in
let i_pd_na = i_pd*1e9
let i_active_ua = i_active*1e6
let amplitude = (dm_max - dm_min)/2
let lag_deg = (t_out - t_in)*20e3*360
echo "i_pd_na = $&i_pd_na"
echo "i_active_ua = $&i_active_ua"
echo "out_cm_end_v = $&cm_end"
echo "out_dm_amplitude_v = $&amplitude"
echo "phase_lag_20khz_deg = $&lag_deg"
let cm_err = abs(out_cm - cm_end)
meas tran t_cm when cm_err=0.01 fall=last
let wake_cm_us = (t_cm - 20u)*1e6
echo "wake_cm_us = $&wake_cm_us"
wrdata core_wake.txt out_cm out_dm in_dm idd

* all-pass at three settings, pd low
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @iota[pwl] = [ 0 2.5u 1 2.5u ]
alter @icmfb[pwl] = [ 0 2.5u 1 2.5u ]
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
foreach vd 0.04 0.1265 0.4
  let vp = 2.6 + $vd/2
  let vn = 2.6 - $vd/2
  alter @vcp[dc] = vp
  alter @vcn[dc] = vn
  op
  let out_dm_mv = 1000*(v(outp) - v(outn))
  let vd_mv = 1000*$vd
  echo "vd_mv = $&vd_mv"
  echo "out_offset_mv = $&out_dm_mv"
  ac dec 100 100 10meg
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let hdb = db(h)
  let hph = 180/pi*cph(h)
  meas ac f90 when hph=-90
  let f_lo = 0.1*f90
  let f_hi = 10*f90
  meas ac g_max max hdb from=f_lo to=f_hi
  meas ac g_min min hdb from=f_lo to=f_hi
  meas ac g_lo find hdb at=f_lo
  meas ac g_mid find hdb at=f90
  meas ac g_hi find hdb at=f_hi
  let dev = max(abs(g_max), abs(g_min))
  let f90_khz = f90/1e3
  echo "f90_khz = $&f90_khz"
  echo "gain_dev_db = $&dev"
  echo "gain_lo_db = $&g_lo"
  echo "gain_f90_db = $&g_mid"
  echo "gain_hi_db = $&g_hi"
end
.endc
.end
