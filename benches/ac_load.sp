EPIQR small-signal response with load added to the fixture's 1 pF per output
.include benches/fixture.inc

vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

* added load per output
.param cextra=4p
cextrap outp 0 {cextra}
cextran outn 0 {cextra}

.include benches/ac_sweep.inc
.end
