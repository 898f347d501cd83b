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

* Nodesets on the drawn core's nodes; the deck runs on the drawn core.
.include benches/core_nodeset.inc

.include benches/ac_sweep.inc
.end
