EPIQR core distortion against amplitude, 0.6 to 1.2 Vpp differential at f90, Vd = 40 mV
* The core with ideal bias currents and vcm, as in thd_core, which gives the
* whole IP's THD within 0.3 dB.
.include benches/core_fixture.inc
.include benches/core_real.inc

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
alterparam vd = 0.04
reset

ac dec 40 500 500k
let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
let f90 = -1
meas ac f90 when phdeg=-90
if f90 le 0
  echo "error: no 90-degree crossing at vd = 0.04"
  quit 1
end
let f90_khz = f90/1000
echo "f90_lo_khz = $&f90_khz"

* Steps are kept as strings, because each tran below leaves the plot that
* holds the vectors. Tags are the amplitude in hundredths of a volt.
let tstop = 8/f90
let tmax = 1/(256*f90)
set tstop = "$&tstop"
set tmax = "$&tmax"
set tone = "$&f90"
foreach tag 060 075 090 100 120
  let vpp = $tag/100
  alterparam amplitude = $&vpp
  alterparam ftone = $tone
  reset
  tran $tmax $tstop 0 $tmax
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata amp_{$tag}.dat vin vout
end
.endc
.end
