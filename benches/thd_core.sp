EPIQR core distortion with ideal bias currents and vcm, 1 Vpp differential at f90
.include benches/core_fixture.inc
.include benches/core_real.inc

.option method=gear reltol=1e-4
.include benches/thd_sweep.inc
.end
