EPIQR vcm pin: output resistance, and the pin and output common mode with 100 nA drawn
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0
vsrcn srcn incm dc 0 ac 0
vpd pd 0 0
vcmp_en cmp_en 0 0
iload vcm 0 dc 0 ac 1

.control
op
let vcm_v = v(vcm)
let cm_v = (v(outp)+v(outn))/2
echo "vcm_v = $&vcm_v"
set vcm0 = "$&vcm_v"
set cm0 = "$&cm_v"

* small-signal resistance, 1 A of ac current into the pin
ac lin 1 1k 1k
let r_kohm = abs(v(vcm))/1000
echo "vcm_r_kohm = $&r_kohm"

* 100 nA drawn from the pin
alter @iload[dc] = 100e-9
op
let dvcm_mv = 1000*(v(vcm) - $vcm0)
let dcm_mv = 1000*((v(outp)+v(outn))/2 - $cm0)
echo "vcm_shift_100na_mv = $&dvcm_mv"
echo "out_cm_shift_100na_mv = $&dcm_mv"
.endc
.end
