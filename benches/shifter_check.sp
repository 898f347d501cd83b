EPIQR input level shifter and input block alone: switching and supply leakage

.option method=gear reltol=1e-4

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* A code bit from a vddd gate, 2 ns edges. Each shifter output drives up to
* 32 tree switches of 4/0.45 um, about 200 fF.
vcode code 0 pwl(0 0 20u 0 20.002u {vddd} 60u {vddd} 60.002u 0)
xsh code s s_b vdda vddd 0 shifter
cs s 0 200f
cs_b s_b 0 200f

* pd and the comparator enable through the input block
vpd pd 0 pwl(0 {vddd} 20u {vddd} 20.002u 0 40u 0 40.002u {vddd})
ven cmp_en 0 pwl(0 0 20u 0 20.002u {vddd} 40u {vddd} 40.002u 0)
vservo servo_en 0 0
xin pd cmp_en servo_en pd_h en_h vdda vddd 0 inputs
cpd pd_h 0 30f
cen en_h 0 10f

.include cells/shifter.sp
.include cells/inputs.sp

.control
save v(vdda) v(vddd) v(code) v(s) v(s_b) v(pd) v(pd_h) v(cmp_en) v(en_h) i(vvdda) i(vvddd)
tran 1n 80u 0 10n

* delays from the vddd input's midpoint to the vdda output's
meas tran vdda_level find v(vdda) at=1u
meas tran vddd_level find v(vddd) at=1u
let in_mid = vddd_level/2
let out_mid = vdda_level/2
meas tran s_rise_s trig v(code) val=in_mid rise=1 targ v(s) val=out_mid rise=1
meas tran s_fall_s trig v(code) val=in_mid fall=1 targ v(s) val=out_mid fall=1
meas tran pd_release_s trig v(pd) val=in_mid fall=1 targ v(pd_h) val=out_mid fall=1
meas tran pd_assert_s trig v(pd) val=in_mid rise=1 targ v(pd_h) val=out_mid rise=1
meas tran en_rise_s trig v(cmp_en) val=in_mid rise=1 targ v(en_h) val=out_mid rise=1
meas tran en_fall_s trig v(cmp_en) val=in_mid fall=1 targ v(en_h) val=out_mid fall=1

* static levels and currents: pd high with the code low, pd low with the
* code and the enable high, pd high with the code high
meas tran s_low find v(s) at=18u
meas tran s_high find v(s) at=38u
meas tran pd_h_high find v(pd_h) at=18u
meas tran en_h_high find v(en_h) at=38u
let idd = -i(vvdda) - i(vvddd)
let iddd = -i(vvddd)
meas tran i_off avg idd from=10u to=18u
meas tran iddd_off avg iddd from=10u to=18u
meas tran i_on avg idd from=30u to=38u
meas tran i_pd_code_high avg idd from=50u to=58u

let s_rise_ns = s_rise_s*1e9
let s_fall_ns = s_fall_s*1e9
let pd_release_ns = pd_release_s*1e9
let pd_assert_ns = pd_assert_s*1e9
let en_rise_ns = en_rise_s*1e9
let en_fall_ns = en_fall_s*1e9
let i_pd_code_low_na = i_off*1e9
let iddd_pd_code_low_na = iddd_off*1e9
let i_pd_code_high_na = i_pd_code_high*1e9
let i_on_na = i_on*1e9
echo "s_rise_ns = $&s_rise_ns"
echo "s_fall_ns = $&s_fall_ns"
echo "pd_release_ns = $&pd_release_ns"
echo "pd_assert_ns = $&pd_assert_ns"
echo "en_rise_ns = $&en_rise_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "s_low_v = $&s_low"
echo "s_high_v = $&s_high"
echo "pd_h_high_v = $&pd_h_high"
echo "en_h_high_v = $&en_h_high"
echo "i_pd_code_low_na = $&i_pd_code_low_na"
echo "iddd_pd_code_low_na = $&iddd_pd_code_low_na"
echo "i_pd_code_high_na = $&i_pd_code_high_na"
echo "i_on_na = $&i_on_na"
.endc
.end
