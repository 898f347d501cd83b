* Servo-mode operating-point start, after benches/nodeset.inc
* The comparators run in servo mode, so their enable lines start at their on
* levels. Started off, as nodeset.inc has them, the operating point fell back
* to a transient one.
.nodeset v(xdut.cmp_on)={vdd} v(xdut.xbias.cmp_en_b)=0 v(xdut.xbias.vgc)=0.87
.nodeset v(xdut.xcmp_in.en_b)=0 v(xdut.xcmp_out.en_b)=0
