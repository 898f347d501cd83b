* Operating-point nodesets for a deck whose IP instance is xdut, on the drawn
* blocks (extracted bias, comparators and core)
* Newton from ngspice's zero start does not reach the IP's operating point,
* and gmin and source stepping both fail on the way (design review, Operating
* points on the drawn blocks). These nodesets start it near the solution. The
* nodes that hang from vdda follow the supply: the plain 3.3 V numbers that
* they had before sat 0.3 V off at 3.0 V, and at ss, 3.0 V, -20 C Newton then
* failed and ngspice fell back to its transient operating point.
* The core's inner nodes are named as extracted (xota.n becomes xota_n). A {}
* expression on a node that does not exist is a syntax error in ngspice, so a
* deck that includes this file runs on the drawn blocks and not --schematic.
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9 v(xdut.xbias.vgn)=0.9
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95}
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0 v(xdut.xbias.xw)=1.35
.nodeset v(xdut.xcore.xota_tail)=1.53 v(xdut.xcore.xota_foldp)=0.43 v(xdut.xcore.xota_foldn)=0.43
.nodeset v(xdut.xcore.xota_o1p)={vdd-0.82} v(xdut.xcore.xota_o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota_midp)={vdd-0.82} v(xdut.xcore.xota_midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota_loadp)={vdd-0.31} v(xdut.xcore.xota_loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota_pcas)={vdd-1.15} v(xdut.xcore.xota_nbias)=0.88 v(xdut.xcore.xota_ncas)=1.18
.nodeset v(xdut.xcore.xcmfb_sense)=0.9 v(xdut.xcore.xcmfb_tail)=2.0 v(xdut.xcore.xcmfb_dump)=0.9
