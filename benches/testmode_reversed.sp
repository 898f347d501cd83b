EPIQR test mode with VCTRL reversed, comparators and XOR at 40 kHz
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

* Same drive as the testmode bench, with Vd = -126.5 mV throughout. The
* figures are those the phase meter acts on, read over the last four input
* periods (100 to 200 us): rising edges of cmp_out_q, and cmp_out_q at each
* rising edge of cmp_in_q.
.param ftone=40k

vsrcp srcp incm dc 0 sin(0 0.25 {ftone})
vsrcn srcn incm dc 0 sin(0 -0.25 {ftone})
vpd pd 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
vcmp_en cmp_en 0 pwl(0 0 1u 0 1.01u {vddd})

xxor xor cmp_in_q cmp_out_q vddd vssa sg13g2_xor2_1
cxor xor 0 5f

.option method=gear reltol=1e-4

.control
alterparam vd = -0.1265
reset
save v(inp) v(inn) v(outp) v(outn) v(xor) v(cmp_in_q) v(cmp_out_q) v(vddd) v(vctrlp) v(vctrln)
tran 10n 200u 0 20n

let vd_mv = 1000 * (v(vctrlp)[0] - v(vctrln)[0])
echo "vd_mv = $&vd_mv"
let half = v(vddd)[0] / 2
let vout = v(outp) - v(outn)
meas tran vout_mean avg vout from=100u to=200u
meas tran vout_min min vout from=100u to=200u
meas tran vout_max max vout from=100u to=200u
meas tran xor_avg avg v(xor) from=100u to=200u
meas tran out_level avg v(cmp_out_q) from=100u to=200u
let xor_phase_deg = xor_avg / v(vddd)[0] * 180
let cmp_out_high_share = out_level / v(vddd)[0]
echo "vout_mean_v = $&vout_mean"
let vout_pp = vout_max - vout_min
echo "vout_pp_v = $&vout_pp"
echo "xor_phase_deg = $&xor_phase_deg"
echo "cmp_out_high_share = $&cmp_out_high_share"

* Rising edges counted sample by sample, so that no measure can fail when a
* comparator output stops toggling
let count = length(time) - 1
let late = time[1,count] gt 100u
let in_high = v(cmp_in_q) gt half
let out_high = v(cmp_out_q) gt half
let in_rise = late * (in_high[1,count] gt in_high[0,count-1])
let out_rise = late * (out_high[1,count] gt out_high[0,count-1])
let in_rises = mean(in_rise) * count
let out_rises = mean(out_rise) * count
let out_high_at_in_rises = mean(in_rise * out_high[1,count]) * count
echo "cmp_in_rises = $&in_rises"
echo "cmp_out_rises = $&out_rises"
echo "cmp_out_high_at_in_rises = $&out_high_at_in_rises"
.endc
.end
