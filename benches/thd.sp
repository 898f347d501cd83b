EPIQR distortion, 1 Vpp differential at f90, Vd = 40 and 400 mV
.include benches/fixture.inc
.include benches/nodeset_extracted.inc

.param ftone=20k

* The driver's common mode is the vcm pin, as in every bench. The OTA's
* nodesets of nodeset.inc are plain numbers for 3.3 V and sit 0.3 V off at the
* 3.0 V and 3.6 V corners: Newton fails from them, and at ss_cold and ss_hot
* with Vd = 400 mV the transient fallback fails too. The supply-relative lines
* of nodeset_extracted.inc replace them.
vsrcp srcp incm dc 0 ac 0.5 sin(0 0.25 {ftone})
vsrcn srcn incm dc 0 ac 0.5 180 sin(0 -0.25 {ftone})
vpd pd 0 0
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
let sel = 0
foreach vdv 0.04 0.4
  let sel = sel + 1
  if sel eq 1
    set tag = lo
  else
    set tag = hi
  end
  alterparam vd = $vdv
  reset

  * f90 of this control setting
  ac dec 40 500 500k
  let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
  let f90 = -1
  meas ac f90 when phdeg=-90
  if f90 le 0
    echo "error: no 90-degree crossing at vd = $vdv"
    quit 1
  end
  let f90_khz = f90/1000
  echo "f90_thd_{$tag}_khz = $&f90_khz"

  * eight periods, the last four are analysed; 256 steps a period
  let tstop = 8/f90
  let tmax = 1/(256*f90)
  alterparam ftone = $&f90
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata thd_{$tag}.dat vin vout
end
.endc
.end
