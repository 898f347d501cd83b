* EPIQR bench fixture: supplies, 100 Ohm sources, output loads, control
* The deck drives srcp and srcn against incm, and pd and cmp_en, and may alter
* vd (volts) and incm_offset (volts).

.param vd=0.1265
.param vmean=2.6
.param rsrc=100
.param incm_offset=0
.param cload=1p

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvssa vssa 0 0

vctrlp vctrlp 0 dc {vmean+vd/2} pwl(0 {vmean+vd/2} 1 {vmean+vd/2})
vctrln vctrln 0 dc {vmean-vd/2} pwl(0 {vmean-vd/2} 1 {vmean-vd/2})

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

xdut inp inn outp outn vctrlp vctrln pd cmp_en cmp_in_q cmp_out_q vcm vdda vddd vssa epiqr

.include cells/core.sp
.include cells/epiqr.sp

.nodeset v(xdut.sump)=0.9 v(xdut.sumn)=0.9 v(xdut.cmfb)=0.9
