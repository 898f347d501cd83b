bias start-up after power-down release and after a slow supply ramp

.option method=gear reltol=1e-4

* Case 1 releases pd at 5 us with vdda steady and the comparator sinks off.
* Case 2 ramps vdda from 0 over 1 ms with pd low and cmp_en following vdda,
* so every sink is on. Each client is a diode-connected PMOS of the size the
* comparator uses, fed from its own supply so the block current stays apart.

* case 1, pd release
vdda1 vdda1 0 {vdd}
vload1 vload1 0 {vdd}
vpd1 pd1 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
ven1 en1 0 0
xbias1 ota1 cmfb1 cmp1_1 cmp2_1 vcm1 on1 pd1 en1 vdda1 0 bias
vm_ota1 d_ota1 ota1 0
vm_cmfb1 d_cmfb1 cmfb1 0
vm_cmp1_1 d_cmp1_1 cmp1_1 0
vm_cmp2_1 d_cmp2_1 cmp2_1 0
xl_ota1 d_ota1 d_ota1 vload1 vload1 sg13_hv_pmos w=2u l=4u ng=1
xl_cmfb1 d_cmfb1 d_cmfb1 vload1 vload1 sg13_hv_pmos w=2u l=4u ng=1
xl_cmp1_1 d_cmp1_1 d_cmp1_1 vload1 vload1 sg13_hv_pmos w=2u l=4u ng=1
xl_cmp2_1 d_cmp2_1 d_cmp2_1 vload1 vload1 sg13_hv_pmos w=2u l=4u ng=1
cg_vcm1 vcm1 0 0.2p

* case 2, vdda ramp
vdda2 vdda2 0 pwl(0 0 1m {vdd})
vpd2 pd2 0 0
xbias2 ota2 cmfb2 cmp1_2 cmp2_2 vcm2 on2 pd2 vdda2 vdda2 0 bias
vm_ota2 d_ota2 ota2 0
vm_cmfb2 d_cmfb2 cmfb2 0
vm_cmp1_2 d_cmp1_2 cmp1_2 0
vm_cmp2_2 d_cmp2_2 cmp2_2 0
xl_ota2 d_ota2 d_ota2 vdda2 vdda2 sg13_hv_pmos w=2u l=4u ng=1
xl_cmfb2 d_cmfb2 d_cmfb2 vdda2 vdda2 sg13_hv_pmos w=2u l=4u ng=1
xl_cmp1_2 d_cmp1_2 d_cmp1_2 vdda2 vdda2 sg13_hv_pmos w=2u l=4u ng=1
xl_cmp2_2 d_cmp2_2 d_cmp2_2 vdda2 vdda2 sg13_hv_pmos w=2u l=4u ng=1
cg_vcm2 vcm2 0 0.2p

.control
set num_threads=1
save i(vm_ota1) i(vm_cmfb1) i(vm_cmp1_1) i(vm_cmp2_1) i(vdda1) v(vcm1)
save i(vm_ota2) i(vm_cmp1_2) v(vcm2)
tran 10n 1.1m 0 50n

* Start time is the last sample outside +-10 % of the current at the end of
* the run, taken from pd release (5 us) or from vdda at 90 % (0.9 ms). A
* current that never starts, or still drifts, reads 1000 us.

* case 1
let i1 = i(vm_ota1)
let n1 = length(i1) - 1
let i1_end = i1[n1]
meas tran i1_late find i(vm_ota1) at=1.05m
let out1 = abs(i1 - i1_end) gt 0.1 * abs(i1_end)
let start1 = vecmax(time * out1) - 5u
if start1 lt 0
  let start1 = 0
end
if (i1_end lt 0.5u) or (abs(i1_late - i1_end) gt 0.01 * i1_end)
  let start1 = 1000u
end
let start1_us = start1 * 1e6
echo "start_us = $&start1_us"

* case 2
let i2 = i(vm_ota2)
let n2 = length(i2) - 1
let i2_end = i2[n2]
meas tran i2_late find i(vm_ota2) at=1.05m
let out2 = abs(i2 - i2_end) gt 0.1 * abs(i2_end)
let start2 = vecmax(time * out2) - 0.9m
if start2 lt 0
  let start2 = 0
end
if (i2_end lt 0.5u) or (abs(i2_late - i2_end) gt 0.01 * i2_end)
  let start2 = 1000u
end
let start2_us = start2 * 1e6
echo "start_us = $&start2_us"

* settled values, case 1
let vcm = v(vcm1)
let vcm_v = vcm[n1]
echo "vcm_v = $&vcm_v"
let i_ref_ua = i1_end * 1e6
echo "i_ref_ua = $&i_ref_ua"

* block current in normal mode, sinks included
let i_block = -i(vdda1) + i(vm_ota1) + i(vm_cmfb1) + i(vm_cmp1_1) + i(vm_cmp2_1)
let i_block_ua = i_block[n1] * 1e6
echo "i_block_ua = $&i_block_ua"
let i_cmp = i(vm_cmp1_1)
let i_cmp_off_na = i_cmp[n1] * 1e9
echo "i_cmp_off_na = $&i_cmp_off_na"
meas tran i_pd find i(vdda1) at=4u
let i_pd_na = -i_pd * 1e9
echo "i_pd_na = $&i_pd_na"

* test-mode sink and vcm after the ramp
let i_cmp_on = i(vm_cmp1_2)
let i_cmp_on_ua = i_cmp_on[n2] * 1e6
echo "i_cmp_on_ua = $&i_cmp_on_ua"
let vcm_ramp = v(vcm2)
let vcm_ramp_v = vcm_ramp[n2]
echo "vcm_ramp_v = $&vcm_ramp_v"
.endc

.end
