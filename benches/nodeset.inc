* Operating-point nodesets for a deck whose IP instance is xdut
* At Vd = 40 mV the loop's DC feedback is only 1/110, and Newton can leave
* its basin and fall back to a transient operating point, which the all-pass
* time constant leaves unsettled.
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9 v(xdut.xbias.vgn)=0.9
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95}
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0 v(xdut.xbias.xw)=1.35

* Nodes inside the core, under their schematic names and under the drawn
* core's extracted names (xota.n becomes xota_n); ngspice ignores the set
* that does not exist. Plain numbers only, at 3.3 V, because a {} expression
* on a missing node is a syntax error.
.nodeset v(xdut.xcore.xota.tail)=1.53 v(xdut.xcore.xota.foldp)=0.43 v(xdut.xcore.xota.foldn)=0.43
.nodeset v(xdut.xcore.xota.o1p)=2.48 v(xdut.xcore.xota.o1n)=2.48 v(xdut.xcore.xota.midp)=2.48 v(xdut.xcore.xota.midn)=2.48
.nodeset v(xdut.xcore.xota.loadp)=2.99 v(xdut.xcore.xota.loadn)=2.99 v(xdut.xcore.xota.pcas)=2.15
.nodeset v(xdut.xcore.xota.nbias)=0.88 v(xdut.xcore.xota.ncas)=1.18
.nodeset v(xdut.xcore.xcmfb.sense)=0.9 v(xdut.xcore.xcmfb.tail)=2.0 v(xdut.xcore.xcmfb.dump)=0.9
.nodeset v(xdut.xcore.xota_tail)=1.53 v(xdut.xcore.xota_foldp)=0.43 v(xdut.xcore.xota_foldn)=0.43
.nodeset v(xdut.xcore.xota_o1p)=2.48 v(xdut.xcore.xota_o1n)=2.48 v(xdut.xcore.xota_midp)=2.48 v(xdut.xcore.xota_midn)=2.48
.nodeset v(xdut.xcore.xota_loadp)=2.99 v(xdut.xcore.xota_loadn)=2.99 v(xdut.xcore.xota_pcas)=2.15
.nodeset v(xdut.xcore.xota_nbias)=0.88 v(xdut.xcore.xota_ncas)=1.18
.nodeset v(xdut.xcore.xcmfb_sense)=0.9 v(xdut.xcore.xcmfb_tail)=2.0 v(xdut.xcore.xcmfb_dump)=0.9
