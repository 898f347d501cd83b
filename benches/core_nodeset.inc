* Operating-point nodesets for a deck whose core instance is xcore, on the
* drawn core: its inner nodes named as extracted (xota.n becomes xota_n), those
* that hang from vdda following the supply, as in benches/nodeset.inc. A {}
* expression on a node that does not exist is a syntax error, so a deck that
* includes this file runs on the drawn core and not --schematic.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.9
.nodeset v(xcore.xota_tail)=1.53 v(xcore.xota_foldp)=0.43 v(xcore.xota_foldn)=0.43
.nodeset v(xcore.xota_o1p)={vdd-0.82} v(xcore.xota_o1n)={vdd-0.82}
.nodeset v(xcore.xota_midp)={vdd-0.82} v(xcore.xota_midn)={vdd-0.82}
.nodeset v(xcore.xota_loadp)={vdd-0.31} v(xcore.xota_loadn)={vdd-0.31}
.nodeset v(xcore.xota_pcas)={vdd-1.15} v(xcore.xota_nbias)=0.88 v(xcore.xota_ncas)=1.18
.nodeset v(xcore.xcmfb_sense)=0.9 v(xcore.xcmfb_tail)=2.0 v(xcore.xcmfb_dump)=0.9
