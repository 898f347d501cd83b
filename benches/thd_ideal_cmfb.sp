EPIQR core distortion with the real OTA and an ideal common-mode loop, 1 Vpp differential at f90
.include benches/core_fixture.inc
.include benches/core_network.inc

iota ib_ota 0 2.5u

* Quads, capacitors and OTA exactly as in cells/core.sp, with no CMFB cell.
* An ideal sense drives the OTA's cmfb node through a PI controller: the
* integrator holds the output common mode exactly on vcm, and the proportional
* gain of 0.3 puts the crossover near the real CMFB's 0.4 MHz.
.subckt core_ideal_cmfb inp inn outp outn vctrlp vctrln sump sumn vcm ib_ota pd vdda vssa
xnetwork inp inn outp outn vctrlp vctrln sump sumn vssa core_network

xota sump sumn outp outn cmfb ib_ota pd vdda vssa ota

* ideal common-mode loop, zero near 20 kHz
bsense sense 0 v = 0.5*(v(outp) + v(outn))
gerror 0 pi vcm sense 100u
rzero pi hold 3k
czero hold 0 2.65n
ecmfb cmfb 0 pi 0 1
.ends core_ideal_cmfb

xcore inp inn outp outn vctrlp vctrln sump sumn vcm ib_ota pd vdda vssa core_ideal_cmfb

.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9
.nodeset v(xcore.cmfb)=0.9 v(xcore.pi)=0.9 v(xcore.hold)=0.9
.nodeset v(xcore.xota.foldp)=0.43 v(xcore.xota.foldn)=0.43 v(xcore.xota.tail)=1.53
.nodeset v(xcore.xota.o1p)={vdd-0.82} v(xcore.xota.o1n)={vdd-0.82}
.nodeset v(xcore.xota.midp)={vdd-0.82} v(xcore.xota.midn)={vdd-0.82}
.nodeset v(xcore.xota.loadp)={vdd-0.31} v(xcore.xota.loadn)={vdd-0.31}
.nodeset v(xcore.xota.nbias)=0.88 v(xcore.xota.ncas)=1.18 v(xcore.xota.pcas)={vdd-1.15}
.nodeset v(ib_ota)={vdd-0.83}

.option method=gear reltol=1e-4

.control
op
let out_cm = (v(outp) + v(outn))/2
let cmfb_v = v(xcore.cmfb)
echo "ideal_cmfb_out_cm_v = $&out_cm"
echo "ideal_cmfb_gate_v = $&cmfb_v"
.endc
.include benches/thd_sweep.inc
.end
