* Core-level fixture for the distortion review: ideal bias and vcm, 100 Ohm driver
* The deck instantiates the core (or a variant of it) on these nets and
* feeds its bias currents.

.param vd=0.1265
.param vmean=2.6
.param ftone=20k
.param amplitude=1.0
.param cload=1p

vvdda vdda 0 {vdd}
vvssa vssa 0 0
vpd pd 0 0
vvcm vcm 0 0.9
vctrlp vctrlp 0 {vmean+vd/2}
vctrln vctrln 0 {vmean-vd/2}

vsrcp srcp 0 dc 0.9 ac 0.5 sin(0.9 {amplitude/4} {ftone})
vsrcn srcn 0 dc 0.9 ac 0.5 180 sin(0.9 {-amplitude/4} {ftone})
rsrcp srcp inp 100
rsrcn srcn inn 100

cloadp outp 0 {cload}
cloadn outn 0 {cload}
