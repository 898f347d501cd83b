EPIQR small-signal response at Vd = 40, 126.5 and 400 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

.include benches/ac_sweep.inc
.end
