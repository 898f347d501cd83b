EPIQR distortion, 1 Vpp differential at f90, Vd = 40 and 400 mV
.include benches/fixture.inc
.include benches/nodeset.inc

.param ftone=20k

* The driver's common mode is the vcm pin, as in every bench.
vsrcp srcp incm dc 0 ac 0.5 sin(0 0.25 {ftone})
vsrcn srcn incm dc 0 ac 0.5 180 sin(0 -0.25 {ftone})
vpd pd 0 0
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4
.include benches/thd_sweep.inc
.end
