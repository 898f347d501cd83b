* The core as drawn (cells/core.sp) on the core fixture, with ideal 2.5 uA
* references for the OTA and the CMFB, and its operating-point nodesets under
* the drawn core's extracted names (decks that include it run on the drawn core)
.include cells/core.sp

iota ib_ota 0 2.5u
icmfb ib_cmfb 0 2.5u

xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core

.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.9
.nodeset v(xcore.xota_foldp)=0.43 v(xcore.xota_foldn)=0.43 v(xcore.xota_tail)=1.53
.nodeset v(xcore.xota_o1p)={vdd-0.82} v(xcore.xota_o1n)={vdd-0.82}
.nodeset v(xcore.xota_midp)={vdd-0.82} v(xcore.xota_midn)={vdd-0.82}
.nodeset v(xcore.xota_loadp)={vdd-0.31} v(xcore.xota_loadn)={vdd-0.31}
.nodeset v(xcore.xota_nbias)=0.88 v(xcore.xota_ncas)=1.18 v(xcore.xota_pcas)={vdd-1.15}
.nodeset v(ib_ota)={vdd-0.83} v(ib_cmfb)={vdd-0.95}
.nodeset v(xcore.xcmfb_sense)=0.9 v(xcore.xcmfb_tail)=2.0 v(xcore.xcmfb_dump)=0.9
