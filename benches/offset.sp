EPIQR output DC offset against Vd, from 400 mV down to 20 mV
.include benches/fixture.inc
.include benches/nodeset_extracted.inc

vsrcp srcp 0 dc 0.9
vsrcn srcn 0 dc 0.9
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
* Vd falls step by step and each operating point starts from the last one,
* because near V0 the DC feedback is too weak for Newton to start cold.
compose vds values 0.4 0.2 0.1265 0.06 0.04 0.035 0.03 0.025 0.02
let index = 0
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

  * room left to the 0.5 V floor and 1.3 V ceiling of a side with a 1 Vpp
  * differential tone on top (0.25 V peak a side)
  let offset_mv = 1000*(v(outp) - v(outn))
  let below = v(outp)
  let above = v(outn)
  if v(outn) lt v(outp)
    let below = v(outn)
    let above = v(outp)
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
