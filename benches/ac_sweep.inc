* AC sweep at Vd = 40, 126.5 and 400 mV: f90, gain flatness and output offset
* The deck names its control sources vctrlp and vctrln (each with a dc value
* and a pwl), and its pins inp, inn, outp, outn and vcm.
.control
let sel = 0
foreach vdv 0.04 0.1265 0.4
  let sel = sel + 1
  if sel eq 1
    set tag = lo
  end
  if sel eq 2
    set tag = mid
  end
  if sel eq 3
    set tag = hi
  end
  * A reset would restore the netlist's Vd, so the control is only altered.
  * Each op starts over from its initial guess, with the same stepping at a
  * given Vd in either order, so the three settings do not depend on each other.
  let vctrl_p = 2.6 + $vdv/2
  let vctrl_n = 2.6 - $vdv/2
  alter @vctrlp[dc] = vctrl_p
  alter @vctrln[dc] = vctrl_n
  alter @vctrlp[pwl] = [ 0 $&vctrl_p 1 $&vctrl_p ]
  alter @vctrln[pwl] = [ 0 $&vctrl_n 1 $&vctrl_n ]

  * An operating point that falls back to ngspice's transient solution takes
  * the sources' time-zero values, so the control is checked there too.
  op
  let vd_op = v(vctrlp) - v(vctrln)
  if abs(vd_op - $vdv) gt 1e-4
    echo "error: the operating point holds Vd = $&vd_op V, not $vdv V"
    quit 1
  end
  let offset_mv = 1000*(v(outp)-v(outn))
  echo "offset_{$tag}_mv = $&offset_mv"
  let out_cm_err_mv = 1000*abs((v(outp)+v(outn))/2 - v(vcm))
  echo "out_cm_err_mv = $&out_cm_err_mv"

  ac dec 50 100 20meg
  let h = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gdb = db(h)
  let phdeg = 180/pi*cph(h)
  set wr_singlescale
  set wr_vecnames
  wrdata response_{$tag}.dat gdb phdeg

  * the phase starts near 0 and falls through -90 at f90
  let f90 = -1
  meas ac f90 when phdeg=-90
  if f90 le 0
    echo "error: no 90-degree crossing at vd = $vdv"
    quit 1
  end
  let f90_khz = f90/1000
  let fstart = f90/10
  let fstop = f90*10
  meas ac gmax max gdb from=$&fstart to=$&fstop
  meas ac gmin min gdb from=$&fstart to=$&fstop
  meas ac g_0p1 find gdb at=$&fstart
  meas ac g_1 find gdb at=$&f90
  meas ac g_10 find gdb at=$&fstop
  let dev = abs(gmax)
  if abs(gmin) gt dev
    let dev = abs(gmin)
  end
  echo "f90_{$tag}_khz = $&f90_khz"
  echo "gain_dev_db = $&dev"
  echo "gain_dev_{$tag}_db = $&dev"
  echo "gain_{$tag}_0p1f90_db = $&g_0p1"
  echo "gain_{$tag}_1f90_db = $&g_1"
  echo "gain_{$tag}_10f90_db = $&g_10"
end
.endc
