* f90 by AC, then eight periods at f90, Vd = 40 and 400 mV (or, with the
* control DAC driving, its codes 0 and 255); writes thd_lo.dat and thd_hi.dat
.control
set wr_singlescale
set wr_vecnames
* The loop counter must live in the const plot, because every analysis below
* switches the current plot and a deck may have run one before.
setplot const
let sel = 0
foreach vdv 0.04 0.4
  let sel = sel + 1
  if sel eq 1
    set tag = lo
    alterparam code = 0
  else
    set tag = hi
    alterparam code = 255
  end
  alterparam vd = $vdv
  reset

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

  * the last four of eight periods are analysed, 256 steps a period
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
