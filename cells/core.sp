* core: balanced first-order all-pass, two quads, four cap_cmim, OTA and CMFB

.subckt core inp inn outp outn vctrlp vctrln ib_ota ib_cmfb vcm pd vdda vssa probe=0

* Summing nodes: sumn collects inp and outp and goes to the OTA's inverting
* input, sump collects inn and outn and goes to the non-inverting one.

* input quad, control reversed; the pair on vctrln (vc1 here) is the wider one
xmrc_in inp inn sumn sump vctrln vctrlp vssa mrc w1=3.72u w2=3.7u

* feedback quad, control direct; the pair on vctrln (vc2 here) is the wider one
xmrc_fb outp outn sumn sump vctrlp vctrln vssa mrc w1=3.7u w2=3.72u

* C2 = 5.0 pF sets f90 = G / (2 pi C2) with the quads' K
xc2p outp sumn cap_cmim w=57.7u l=57.7u
xc2n outn sump cap_cmim w=57.7u l=57.7u

* C1 = C2 + 4 K Vov / omega_t cancels the OTA's flat high-frequency loss,
* which acts as extra C2. At the loaded omega_t near 12 MHz that is 0.13 pF.
xc1p inp sumn cap_cmim w=58.45u l=58.45u
xc1n inn sump cap_cmim w=58.45u l=58.45u

* With probe=1 the OTA gates (gatep, gaten) and the gates of its CMFB sinks
* (cmfb_gate) come off their nets, so that a testbench can break the
* differential and the common-mode loop exactly. The default is the real core.
.if (probe == 1)
xota gatep gaten outp outn cmfb_gate ib_ota pd vdda vssa ota
.else
xota sump sumn outp outn cmfb ib_ota pd vdda vssa ota
.endif
xcmfb outp outn vcm cmfb ib_cmfb pd vdda vssa cmfb

* wire loads until the core is drawn
xwsump sump vssa cparasitic c=30f
xwsumn sumn vssa cparasitic c=30f
xwoutp outp vssa cparasitic c=40f
xwoutn outn vssa cparasitic c=40f
xwinp  inp  vssa cparasitic c=40f
xwinn  inn  vssa cparasitic c=40f

.ends core
