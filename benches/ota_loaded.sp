OTA open-loop gain with the core's quads and capacitors as load

.include cells/core.sp

vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 0
vcm vcm 0 0.9
vcp vctrlp 0 2.62
vcn vctrln 0 2.58
iota ib_ota 0 2.5u
icmfb ib_cmfb 0 2.5u

vinp sp 0 0.9
vinn sn 0 0.9
rsp sp inp 100
rsn sn inn 100

* load per output
.param cload=1p
clp outp 0 {cload}
cln outn 0 {cload}

xcore inp inn outp outn vctrlp vctrln sump sumn gatep gaten cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core

* The core loop stays closed for the operating point. The series sources put
* the test signal on the OTA gates, and the gain is taken from gate to output,
* which holds whatever the rest of the loop does.
vtp gatep sump dc 0 ac 0.5
vtn gaten sumn dc 0 ac 0.5 180

* Nodesets on every OTA and CMFB node. At Vd = 40 mV the loop's DC feedback
* is only 1/110 and Newton otherwise leaves its basin and falls back to a
* transient operating point, which the all-pass time constant leaves unsettled.
* The inner nodes are named as extracted: the deck runs on the drawn core.
* The gates get none, as a nodeset on both ends of the series source fights
* it (as in the stab deck).
.include benches/core_nodeset.inc
.nodeset v(ib_ota)={vdd-0.83} v(ib_cmfb)={vdd-0.95}

.option method=gear reltol=1e-4
.control
set num_threads=1
op
* the OTA input pins carry the offset, since the loop nulls its output
let offset = 1000*(v(gatep) - v(gaten))
echo "ota_offset_mv = $&offset"
let out_cm = (v(outp) + v(outn))/2
echo "ota_out_cm_v = $&out_cm"
ac dec 20 0.01 1g
let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
meas ac a0 find gain_db at=1
meas ac ugf when gain_db=0
meas ac ph_ugf find gain_ph when gain_db=0
let ugf_mhz = ugf/1e6
let pm = 180 + ph_ugf
echo "ota_dc_gain_db = $&a0"
echo "ota_ugf_mhz = $&ugf_mhz"
echo "ota_pm_deg = $&pm"
.endc
.end
