* The core as drawn (cells/core.sp) on the core fixture, with ideal 2.5 uA
* references for the OTA and the CMFB, and its operating-point nodesets under
* the drawn core's extracted names (decks that include it run on the drawn core)
.include cells/core.sp

iota ib_ota 0 2.5u
icmfb ib_cmfb 0 2.5u

xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core

.include benches/core_nodeset.inc
.nodeset v(ib_ota)={vdd-0.83} v(ib_cmfb)={vdd-0.95}
