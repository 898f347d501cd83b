EPIQR analog supply current in power-down and active, comparators off
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

vsrcp srcp incm 0
vsrcn srcn incm 0
vpd pd 0 pwl(0 {vddd} 150u {vddd} 150.01u 0)
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
save i(vvdda) i(vvddd) v(outp) v(outn) v(vcm)
tran 20n 300u 0 200n
let idda = -i(vvdda)
meas tran i_pd avg idda from=100u to=150u
meas tran i_on avg idda from=250u to=300u
let out_cm = (v(outp)+v(outn))/2
meas tran out_cm_avg avg out_cm from=250u to=300u
meas tran vcm_avg avg v(vcm) from=250u to=300u
let out_cm_v = out_cm_avg
let vcm_v = vcm_avg
let out_cm_err_mv = 1000*(out_cm_avg - vcm_avg)
let i_pd_na = i_pd*1e9
let i_active_ua = i_on*1e6
echo "i_pd_na = $&i_pd_na"
echo "i_active_ua = $&i_active_ua"
echo "out_cm_v = $&out_cm_v"
echo "vcm_v = $&vcm_v"
echo "out_cm_err_mv = $&out_cm_err_mv"

* With vddd absent every logic input is low too, pd included, and the IP
* must stay in power-down.
alterparam vddd = 0
reset
tran 20n 100u 0 200n
let idda = -i(vvdda)
meas tran i_novddd avg idda from=50u to=100u
let i_pd_novddd_na = i_novddd*1e9
echo "i_pd_novddd_na = $&i_pd_novddd_na"
.endc
.end
