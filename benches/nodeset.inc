* Operating-point start for a deck whose IP instance is xdut, on the drawn
* blocks (extracted bias, comparators and core)
* Newton from ngspice's zero start does not reach the IP's operating point,
* and gmin and source stepping both fail after it (design review, Operating
* points on the drawn blocks). These nodesets start it near the solution.
* The nodes that hang from vdda follow the supply: the plain 3.3 V numbers
* that they had before sat 0.3 V off at 3.0 V. The start-up node xw has no
* nodeset: it follows x through the pd_b pass device. Nor has the beta
* multiplier's vgn, which spreads from 0.87 to 0.93 V over the corners: a fixed
* start there held the multiplier's current off its value at ss_cold, and a
* sample fell back. The logic nodes start at their levels with pd and cmp_en
* low; from 0 V the inverted pd lines would start every power-down switch of
* the OTA and the CMFB closed.
* The core's inner nodes are named as extracted (xota.n becomes xota_n). A {}
* expression on a node that does not exist is a syntax error in ngspice, so a
* deck that includes this file runs on the drawn blocks and not --schematic.
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95}
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0
.nodeset v(xdut.xcore.xota_tail)=1.53 v(xdut.xcore.xota_foldp)=0.43 v(xdut.xcore.xota_foldn)=0.43
.nodeset v(xdut.xcore.xota_o1p)={vdd-0.82} v(xdut.xcore.xota_o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota_midp)={vdd-0.82} v(xdut.xcore.xota_midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota_loadp)={vdd-0.31} v(xdut.xcore.xota_loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota_pcas)={vdd-1.15} v(xdut.xcore.xota_nbias)=0.88 v(xdut.xcore.xota_ncas)=1.18
.nodeset v(xdut.xcore.xcmfb_sense)=0.9 v(xdut.xcore.xcmfb_tail)=2.0 v(xdut.xcore.xcmfb_dump)=0.9
.nodeset v(xdut.xcore.xota_pdb)={vdd} v(xdut.xcore.xcmfb_pdb)={vdd} v(xdut.xbias.pd_b)={vdd}
.nodeset v(xdut.xbias.cmp_en_b)={vdd} v(xdut.xbias.on_mid)={vdd} v(xdut.cmp_on)=0 v(xdut.xbias.vgc)=0
.nodeset v(xdut.xcmp_in.en_b)={vdd} v(xdut.xcmp_out.en_b)={vdd}
