quad probe
vg1 vc1 0 2.65
vg2 vc2 0 2.55
va a 0 dc 0.91
vb b 0 dc 0.89
vxa xa 0 0.9
vxb xb 0 0.9
x1 a b xa xb vc1 vc2 0 mrc w1=3.7u w2=3.72u
.control
op
let g = (i(vxa) - i(vxb))/0.02
echo "g_us = $&g"
.endc
.end
