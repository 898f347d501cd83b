EPIQR model bench: the control DAC's law, read on the whole IP in held mode at codes 0 and 255
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm 0
vsrcn srcn incm 0
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
alterparam vctrl_int = 1
alterparam code = 0
reset
op
let vd_low_mv = 1000*(v(vctrlp) - v(vctrln))
echo "vd_low_mv = $&vd_low_mv"
alterparam code = 255
reset
op
let vd_high_mv = 1000*(v(vctrlp) - v(vctrln))
echo "vd_high_mv = $&vd_high_mv"
.endc
.end
