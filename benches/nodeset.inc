* Operating-point nodesets for a deck whose IP instance is xdut
* At Vd = 40 mV the loop's DC feedback is only 1/110, and Newton can leave
* its basin and fall back to a transient operating point, which the all-pass
* time constant leaves unsettled.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.xcore.xota.tail)=1.53
.nodeset v(xdut.xcore.xota.foldp)=0.43 v(xdut.xcore.xota.foldn)=0.43
.nodeset v(xdut.xcore.xota.o1p)={vdd-0.82} v(xdut.xcore.xota.o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota.midp)={vdd-0.82} v(xdut.xcore.xota.midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota.loadp)={vdd-0.31} v(xdut.xcore.xota.loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota.nbias)=0.88 v(xdut.xcore.xota.ncas)=1.18 v(xdut.xcore.xota.pcas)={vdd-1.15}
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95} v(xdut.vcm)=0.9
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0 v(xdut.xbias.xw)=1.35
.nodeset v(xdut.xcore.xcmfb.sense)=0.9 v(xdut.xcore.xcmfb.tail)=2.0 v(xdut.xcore.xcmfb.dump)=0.9
