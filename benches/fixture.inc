* EPIQR bench fixture: supplies, 100 Ohm sources, output loads, control
* The deck drives srcp and srcn against incm, and pd and cmp_en at vddd
* levels, and may alter vd (volts), incm_offset (volts), code, vctrl_int and
* servo_en.

.param vd=0.1265
.param vmean=2.6
.param rsrc=100
.param incm_offset=0
.param cload=1p
.param code=128
.param vctrl_int=0
.param servo_en=0
.param pd_start=0

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvssa vssa 0 0

* The control pins are released to the control DAC in held and servo modes.
vctrlp vctrlp_pin 0 dc {vmean+vd/2} pwl(0 {vmean+vd/2} 1 {vmean+vd/2})
vctrln vctrln_pin 0 dc {vmean-vd/2} pwl(0 {vmean-vd/2} 1 {vmean-vd/2})
rctrlp vctrlp_pin vctrlp {1m + vctrl_int*1e15}
rctrln vctrln_pin vctrln {1m + vctrl_int*1e15}

* DAC code and modes, vddd logic. A deck may step a code pin within a run
* through its pwl.
.param level7={vddd*(floor(code/128)-2*floor(code/256))}
.param level6={vddd*(floor(code/64)-2*floor(code/128))}
.param level5={vddd*(floor(code/32)-2*floor(code/64))}
.param level4={vddd*(floor(code/16)-2*floor(code/32))}
.param level3={vddd*(floor(code/8)-2*floor(code/16))}
.param level2={vddd*(floor(code/4)-2*floor(code/8))}
.param level1={vddd*(floor(code/2)-2*floor(code/4))}
.param level0={vddd*(code-2*floor(code/2))}
vcode7 code7 0 dc {level7} pwl(0 {level7} 1 {level7})
vcode6 code6 0 dc {level6} pwl(0 {level6} 1 {level6})
vcode5 code5 0 dc {level5} pwl(0 {level5} 1 {level5})
vcode4 code4 0 dc {level4} pwl(0 {level4} 1 {level4})
vcode3 code3 0 dc {level3} pwl(0 {level3} 1 {level3})
vcode2 code2 0 dc {level2} pwl(0 {level2} 1 {level2})
vcode1 code1 0 dc {level1} pwl(0 {level1} 1 {level1})
vcode0 code0 0 dc {level0} pwl(0 {level0} 1 {level0})
vvctrl_int vctrl_int 0 {vddd*vctrl_int}
vservo_en servo_en 0 {vddd*servo_en}

* The driver's common mode is the IP's vcm pin plus incm_offset, as a fully
* differential driver's output common-mode input copies it. The pin also
* carries that input's capacitance.
ecm vcm_copy 0 vcm 0 1
vincm incm vcm_copy dc {incm_offset}
cvcm vcm 0 2p

rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}

cloadp outp 0 {cload}
cloadn outn 0 {cload}

xdut inp inn outp outn vctrlp vctrln pd cmp_en servo_en vctrl_int
+ code7 code6 code5 code4 code3 code2 code1 code0 cmp_in_q cmp_out_q vcm vdda vddd vssa epiqr

.include cells/core.sp
.include cells/shifter.sp
.include cells/inputs.sp
.include cells/select2.sp
.include cells/select16.sp
.include cells/vdac_fine.sp
.include cells/vdac_side.sp
.include cells/vdac.sp
.include cells/epiqr.sp

* Every node gets 1 TOhm to ground. Without it the control DAC's turn-on at
* pd release stopped on a too small timestep at its pnp, and its held-mode
* operating point had floating tree nodes. A deck may take them off through
* shunt.
.param shunt=1e12
.option rshunt={shunt}

.nodeset v(xdut.sump)=0.9 v(xdut.sumn)=0.9 v(xdut.cmfb)=0.9
