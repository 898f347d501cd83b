* core: balanced first-order all-pass, two quads, four cap_cmim, OTA and CMFB

.subckt core inp inn outp outn vctrlp vctrln sump sumn gatep gaten cmfb cmfb_gate ib_ota ib_cmfb vcm pd vdda vssa

* Summing nodes: sumn collects inp and outp and goes to the OTA's inverting
* input, sump collects inn and outn and goes to the non-inverting one.

* input quad, control reversed; the pair on vctrln (vc1 here) is the wider one
xmrc_in inp inn sumn sump vctrln vctrlp vssa mrc w1=3.75u w2=3.7u

* feedback quad, control direct; the pair on vctrln (vc2 here) is the wider one
xmrc_fb outp outn sumn sump vctrlp vctrln vssa mrc w1=3.7u w2=3.75u

* Capacitors are four unit cap_cmim each, as drawn in the common-centroid
* array. The top plate (first pin) is on the summing node and the bottom
* plate on the driven side, so the bottom plate's substrate capacitance
* never loads a summing node.

* C2 = 4.36 pF sets f90 = G / (2 pi C2) with the quads' K
xc2p1 sumn outp cap_cmim w=26.9u l=26.9u
xc2p2 sumn outp cap_cmim w=26.9u l=26.9u
xc2p3 sumn outp cap_cmim w=26.9u l=26.9u
xc2p4 sumn outp cap_cmim w=26.9u l=26.9u
xc2n1 sump outn cap_cmim w=26.9u l=26.9u
xc2n2 sump outn cap_cmim w=26.9u l=26.9u
xc2n3 sump outn cap_cmim w=26.9u l=26.9u
xc2n4 sump outn cap_cmim w=26.9u l=26.9u

* C1 = C2 + 4 K Vov / omega_t cancels the OTA's flat high-frequency loss,
* which acts as extra C2. At the loaded omega_t near 12 MHz that is 0.13 pF.
xc1p1 sumn inp cap_cmim w=27.3u l=27.3u
xc1p2 sumn inp cap_cmim w=27.3u l=27.3u
xc1p3 sumn inp cap_cmim w=27.3u l=27.3u
xc1p4 sumn inp cap_cmim w=27.3u l=27.3u
xc1n1 sump inn cap_cmim w=27.3u l=27.3u
xc1n2 sump inn cap_cmim w=27.3u l=27.3u
xc1n3 sump inn cap_cmim w=27.3u l=27.3u
xc1n4 sump inn cap_cmim w=27.3u l=27.3u

* The OTA gates (gatep, gaten) and its CMFB sink gates (cmfb_gate) are
* pieces of their own, which the level above joins to sump, sumn and cmfb.
* The stability bench opens the loops there.
xota gatep gaten outp outn cmfb_gate ib_ota pd vdda vssa ota
xcmfb outp outn vcm cmfb ib_cmfb pd vdda vssa cmfb

.ends core
