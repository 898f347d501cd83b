EPIQR quad DC characteristics: K, V0 and offset
* One quad with the feedback widths (vctrln pair wider), terminals at the
* core's 0.9 V. G = K (Vd - V0) from two control settings; the offset is
* the control that nulls the transfer, read against an ideal balanced quad.

vvssa vssa 0 0
* the quad has no supply pin; vdda only marks the corner
vvdda vdda 0 {vdd}
rvdda vdda 0 1meg
vc1 vc1 0 {2.6+vdq/2}
vc2 vc2 0 {2.6-vdq/2}
.param vdq=0.1
va a 0 0.91
vb b 0 0.89
vxa xa 0 0.9
vxb xb 0 0.9
xquad a b xa xb vc1 vc2 vssa mrc w1=3.7u w2=3.75u

.control
let gq = vector(3)
let vq = vector(3)
let k = 0
foreach v 0.04 0.1265 0.4
  alterparam vdq = $v
  reset
  op
  let gq[k] = (i(vxa) - i(vxb))/0.02
  let vq[k] = $v
  let k = k + 1
end
let kq = (gq[2] - gq[0])/(vq[2] - vq[0])
let v0 = vq[0] - gq[0]/kq
let k_ua_v2 = kq*1e6
let v0_mv = v0*1000
let g40_ns = gq[0]*1e9
let g400_ns = gq[2]*1e9
echo "k_ua_v2 = $&k_ua_v2"
echo "v0_mv = $&v0_mv"
echo "g_40mv_ns = $&g40_ns"
echo "g_400mv_ns = $&g400_ns"

* self-conductance of one terminal, both of its devices
alter va dc=0.92
alter vb dc=0.9
op
let gs_us = (i(vxa) + i(vxb))/0.02*1e6
echo "gs_us = $&gs_us"
.endc
.end
