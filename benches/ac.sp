EPIQR small-signal response at Vd = 40, 126.5 and 400 mV
.include benches/fixture.inc

vsrcp srcp 0 dc 0.9 ac 0.5
vsrcn srcn 0 dc 0.9 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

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
  * alter without reset, so each operating point starts from the last one
  let vctrl_p = 2.6 + $vdv/2
  let vctrl_n = 2.6 - $vdv/2
  alter @vctrlp[dc] = vctrl_p
  alter @vctrln[dc] = vctrl_n

  op
  let offset_mv = 1000*(v(outp)-v(outn))
  echo "offset_{$tag}_mv = $&offset_mv"

  ac dec 50 100 20meg
  let h = (v(outp)-v(outn))/(v(inp)-v(inn))
  let gdb = db(h)
  let phdeg = 180/pi*cph(h)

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
  echo "gain_{$tag}_0p1f90_db = $&g_0p1"
  echo "gain_{$tag}_1f90_db = $&g_1"
  echo "gain_{$tag}_10f90_db = $&g_10"
end
.endc
.end
