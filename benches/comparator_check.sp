comparator pair into the phase XOR at 40 kHz, 90 degrees apart

.option method=gear reltol=1e-4

* 1 Vpp differential around 0.9 V through 100 Ohm per side. The second pair
* lags the first by 90 degrees, as the shifter output does at f90.
.param freq=40k
vsp_in src_inp 0 sin(0.9 0.25 {freq} 0 0 0)
vsn_in src_inn 0 sin(0.9 -0.25 {freq} 0 0 0)
vsp_out src_outp 0 sin(0.9 0.25 {freq} 0 0 -90)
vsn_out src_outn 0 sin(0.9 -0.25 {freq} 0 0 -90)
rsp_in src_inp inp 100
rsn_in src_inn inn 100
rsp_out src_outp outp 100
rsn_out src_outn outn 100

* supplies, comparators apart from the bias block
vdda vdda 0 {vdd}
vdda_cmp vdda_cmp 0 {vdd}
vddd_cmp vddd_cmp 0 {vddd}
vddd_xor vddd_xor 0 {vddd}

* comparators on for two periods after settling, then off
ven cmp_en 0 pwl(0 {vdd} 80u {vdd} 80.01u 0)
vpd pd 0 0

xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm cmp_on pd cmp_en vdda 0 bias
xcmp_in inp inn q_in ib_cmp1 cmp_en vdda_cmp vddd_cmp 0 comparator
xcmp_out outp outn q_out ib_cmp2 cmp_en vdda_cmp vddd_cmp 0 comparator
xxor phase q_in q_out vddd_xor 0 sg13g2_xor2_1
cl_phase phase 0 5f

* always-on sinks into client-sized diodes
xl_ota ib_ota ib_ota vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xl_cmfb ib_cmfb ib_cmfb vdda vdda sg13_hv_pmos w=2u l=4u ng=1

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(q_in) v(q_out) v(phase)
save i(vdda_cmp) i(vddd_cmp) v(vddd_xor)
tran 2n 100u 0 5n

* Delays run from the differential zero crossing at the pins to the output
* crossing half of vddd, on the first edges after 30 us. Each measure is
* preset to 1 s so that one that fails reads as a huge delay.
let in_rise = 1
let in_fall = 1
let out_rise = 1
let out_fall = 1
let din = v(inp) - v(inn)
let dout = v(outp) - v(outn)
let vlogic = v(vddd_xor)
let half = vlogic[0] / 2
meas tran in_rise trig din val=0 rise=1 td=30u targ v(q_in) val=$&half rise=1 td=30u
meas tran in_fall trig din val=0 fall=1 td=30u targ v(q_in) val=$&half fall=1 td=30u
meas tran out_rise trig dout val=0 rise=1 td=30u targ v(q_out) val=$&half rise=1 td=30u
meas tran out_fall trig dout val=0 fall=1 td=30u targ v(q_out) val=$&half fall=1 td=30u
meas tran phase_avg avg v(phase) from=30u to=80u
meas tran ia_on avg i(vdda_cmp) from=55u to=80u
meas tran id_on avg i(vddd_cmp) from=55u to=80u
meas tran ia_off find i(vdda_cmp) at=99u
meas tran id_off find i(vddd_cmp) at=99u

let delay_in = (in_rise + in_fall) / 2
let delay_out = (out_rise + out_fall) / 2
let delay_in_ns = delay_in * 1e9
let delay_out_ns = delay_out * 1e9
let delay_diff_ns = (delay_out - delay_in) * 1e9
let rise_fall_in_ns = (in_rise - in_fall) * 1e9
let rise_fall_out_ns = (out_rise - out_fall) * 1e9
let xor_phase_deg = phase_avg / vlogic[0] * 180
let i_on_vdda_ua = -ia_on * 1e6
let i_on_vddd_ua = -id_on * 1e6
let i_off_vdda_na = -ia_off * 1e9
let i_off_vddd_na = -id_off * 1e9
echo "delay_in_ns = $&delay_in_ns"
echo "delay_out_ns = $&delay_out_ns"
echo "delay_diff_ns = $&delay_diff_ns"
echo "rise_fall_in_ns = $&rise_fall_in_ns"
echo "rise_fall_out_ns = $&rise_fall_out_ns"
echo "xor_phase_deg = $&xor_phase_deg"
echo "i_on_vdda_ua = $&i_on_vdda_ua"
echo "i_on_vddd_ua = $&i_on_vddd_ua"
echo "i_off_vdda_na = $&i_off_vdda_na"
echo "i_off_vddd_na = $&i_off_vddd_na"
.endc

.end
