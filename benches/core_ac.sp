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

* Nodesets on the drawn core's inner nodes, named as extracted (xota.n
* becomes xota_n); those that hang from vdda follow the supply. A {}
* expression on a node that does not exist is a syntax error, so the deck runs
* on the drawn core and not --schematic.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.9
.nodeset v(xcore.xota_tail)=1.53 v(xcore.xota_foldp)=0.43 v(xcore.xota_foldn)=0.43
.nodeset v(xcore.xota_o1p)={vdd-0.82} v(xcore.xota_o1n)={vdd-0.82}
.nodeset v(xcore.xota_midp)={vdd-0.82} v(xcore.xota_midn)={vdd-0.82}
.nodeset v(xcore.xota_loadp)={vdd-0.31} v(xcore.xota_loadn)={vdd-0.31}
.nodeset v(xcore.xota_pcas)={vdd-1.15} v(xcore.xota_nbias)=0.88 v(xcore.xota_ncas)=1.18
.nodeset v(xcore.xcmfb_sense)=0.9 v(xcore.xcmfb_tail)=2.0 v(xcore.xcmfb_dump)=0.9

.include benches/ac_sweep.inc
.end
