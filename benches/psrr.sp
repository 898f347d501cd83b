EPIQR supply rejection, differential and common mode, at 1 kHz, f90 and 1 MHz for Vd = 40, 126.5 and 400 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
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
  let vctrl_p = 2.6 + $vdv/2
  let vctrl_n = 2.6 - $vdv/2
  alter @vctrlp[dc] = vctrl_p
  alter @vctrln[dc] = vctrl_n
  alter @vctrlp[pwl] = [ 0 $&vctrl_p 1 $&vctrl_p ]
  alter @vctrln[pwl] = [ 0 $&vctrl_n 1 $&vctrl_n ]

  op
  let vd_op = v(vctrlp) - v(vctrln)
  if abs(vd_op - $vdv) gt 1e-4
    echo "error: the operating point holds Vd = $&vd_op V, not $vdv V"
    quit 1
  end

  * f90 from the signal path
  alter @vsrcp[acmag] = 0.5
  alter @vsrcn[acmag] = 0.5
  alter @vvdda[acmag] = 0
  ac dec 50 100 20meg
  let h = (v(outp)-v(outn))/(v(inp)-v(inn))
  let phdeg = 180/pi*cph(h)
  let f90 = -1
  meas ac f90 when phdeg=-90
  if f90 le 0
    echo "error: no 90-degree crossing at vd = $vdv"
    quit 1
  end
  let f90_khz = f90/1000
  echo "f90_{$tag}_khz = $&f90_khz"
  set f90 = $&f90

  * 1 V on vdda alone; the signal gain is 0 dB, so rejection is minus the supply gain
  alter @vsrcp[acmag] = 0
  alter @vsrcn[acmag] = 0
  alter @vvdda[acmag] = 1
  ac dec 50 100 20meg
  let dm_db = -db(v(outp)-v(outn))
  let cm_db = -db((v(outp)+v(outn))/2)
  meas ac dm_1k find dm_db at=1k
  meas ac dm_f90 find dm_db at=$f90
  meas ac dm_1meg find dm_db at=1meg
  meas ac cm_1k find cm_db at=1k
  meas ac cm_f90 find cm_db at=$f90
  meas ac cm_1meg find cm_db at=1meg
  echo "psrr_dm_{$tag}_1k_db = $&dm_1k"
  echo "psrr_dm_{$tag}_f90_db = $&dm_f90"
  echo "psrr_dm_{$tag}_1meg_db = $&dm_1meg"
  echo "psrr_cm_{$tag}_1k_db = $&cm_1k"
  echo "psrr_cm_{$tag}_f90_db = $&cm_f90"
  echo "psrr_cm_{$tag}_1meg_db = $&cm_1meg"
end
.endc
.end
