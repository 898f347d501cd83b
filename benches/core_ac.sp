EPIQR drawn core alone, small-signal response at Vd = 40, 126.5 and 400 mV

* The core's bias sinks and common-mode reference come from the testbench, at
* the bias block's nominal 2.5 uA and 0.9 V, so that this deck holds the core
* alone. The whole IP is run by benches/ac.sp.
.param vd=0.1265
.param vmean=2.6
vdda vdda 0 {vdd}
vssa vssa 0 0
vpd pd 0 0
vvcm vcm 0 0.9
iota ib_ota 0 2.5u
icmfb ib_cmfb 0 2.5u

vctrlp vctrlp 0 dc {vmean+vd/2} pwl(0 {vmean+vd/2} 1 {vmean+vd/2})
vctrln vctrln 0 dc {vmean-vd/2} pwl(0 {vmean-vd/2} 1 {vmean-vd/2})
vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac 0.5 180
rsrcp srcp inp 100
rsrcn srcn inn 100
cloadp outp 0 1p
cloadn outn 0 1p

xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core
.include cells/core.sp

* Nodesets under the schematic names and under the extracted core's names
* (xota.n becomes xota_n); ngspice ignores the set that does not exist.
* Plain numbers only, because a {} expression on a missing node is a syntax
* error.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.9
.nodeset v(xcore.xota.tail)=1.53 v(xcore.xota.foldp)=0.43 v(xcore.xota.foldn)=0.43
.nodeset v(xcore.xota.o1p)=2.49 v(xcore.xota.o1n)=2.49 v(xcore.xota.midp)=2.49 v(xcore.xota.midn)=2.49
.nodeset v(xcore.xota.nbias)=0.88 v(xcore.xota.ncas)=1.18
.nodeset v(xcore.xcmfb.sense)=0.9 v(xcore.xcmfb.dump)=0.9
.nodeset v(xcore.xota_tail)=1.53 v(xcore.xota_foldp)=0.43 v(xcore.xota_foldn)=0.43
.nodeset v(xcore.xota_o1p)=2.49 v(xcore.xota_o1n)=2.49 v(xcore.xota_midp)=2.49 v(xcore.xota_midn)=2.49
.nodeset v(xcore.xota_nbias)=0.88 v(xcore.xota_ncas)=1.18
.nodeset v(xcore.xcmfb_sense)=0.9 v(xcore.xcmfb_dump)=0.9

.include benches/ac_sweep.inc
.end
