EPIQR output DC offset against Vd, from 400 mV down to 20 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0
vsrcn srcn incm dc 0
vpd pd 0 0
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
* Vd falls step by step from 400 mV. Near V0 at ss_cold the operating point
* can fall back to ngspice's transient solution, which leaves the offset
* far from its DC value (24.6 mV in place of 122.5 mV for one sample at
* 30 mV), so each point is held for 1 ms in a transient, about ten of the
* all-pass time constants 1 / (2 pi f90) at 20 mV, and read at its end.
compose vds values 0.4 0.2 0.1265 0.06 0.04 0.035 0.03 0.025 0.02
let index = 0
let offset_mv = 0
let drift_mv = 0
let room_mv = 0
let below = 0
let above = 0
let last = 0
foreach tag vd400 vd200 vd126p5 vd60 vd40 vd35 vd30 vd25 vd20
  let vdv = vds[index]
  let index = index + 1
  let vctrl_p = 2.6 + vdv/2
  let vctrl_n = 2.6 - vdv/2
  alter @vctrlp[dc] = vctrl_p
  alter @vctrln[dc] = vctrl_n
  alter @vctrlp[pwl] = [ 0 $&vctrl_p 1 $&vctrl_p ]
  alter @vctrln[pwl] = [ 0 $&vctrl_n 1 $&vctrl_n ]

  op
  let vd_op = v(vctrlp) - v(vctrln)
  if abs(vd_op - vdv) gt 1e-4
    echo "error: the operating point holds Vd = $&vd_op V, not $&vdv V"
    quit 1
  end

  tran 2u 1m
  let vout = v(outp) - v(outn)
  let last = length(vout) - 1
  let offset_mv = 1000*vout[last]
  meas tran early find vout at=0.8m
  let drift_mv = offset_mv - 1000*early
  if abs(drift_mv) gt 0.5
    echo "error: the offset still moves by $&drift_mv mV over the last 0.2 ms at Vd = $&vdv V"
    quit 1
  end

  * room left to the 0.5 V floor and 1.3 V ceiling of a side with a 1 Vpp
  * differential tone on top (0.25 V peak a side)
  let below = v(outp)[last]
  let above = v(outn)[last]
  if above lt below
    let below = v(outn)[last]
    let above = v(outp)[last]
  end
  let room_mv = 1000*(below - 0.25 - 0.5)
  if 1000*(1.3 - above - 0.25) lt room_mv
    let room_mv = 1000*(1.3 - above - 0.25)
  end
  echo "offset_{$tag}_mv = $&offset_mv"
  echo "room_{$tag}_mv = $&room_mv"
end
.endc
.end
