EPIQR phase modulation by a 1 mV sine on Vd, 1 Vpp at 20 kHz, Vd = 126.5 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5 sin(0 0.25 20k)
vsrcn srcn incm dc 0 ac 0.5 180 sin(0 -0.25 20k)
vpd pd 0 0
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
* Control noise at fm puts sidebands at 20 kHz +- fm on the output. Their
* sum over the carrier is the peak phase deviation in radians, which is
* compared with the static slope from AC at Vd +- 1 mV.
let static_deg_per_mv = 0
let ph_up = 0
let ph_down = 0
let deviation_deg_per_mv = 0
let ratio = 0
let carrier = 0
let lower = 0
let upper = 0
let lower_dbc = 0
let upper_dbc = 0
let fm = 0
let points = 0
let k = 0
let in_phase = 0
let quadrature = 0
let ftone = 20e3
let vd_mid = 0.1265
let depth = 1m
compose fms values 1k 5k 10k 15k
let index = 0

* static slope at the tone
let vctrl_p = 2.6 + (vd_mid + 1m)/2
let vctrl_n = 2.6 - (vd_mid + 1m)/2
alter @vctrlp[dc] = vctrl_p
alter @vctrln[dc] = vctrl_n
op
ac lin 1 20k 20k
let ph_up = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
let vctrl_p = 2.6 + (vd_mid - 1m)/2
let vctrl_n = 2.6 - (vd_mid - 1m)/2
alter @vctrlp[dc] = vctrl_p
alter @vctrln[dc] = vctrl_n
op
ac lin 1 20k 20k
let ph_down = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
let static_deg_per_mv = (ph_up - ph_down)/2
echo "static_deg_per_mv = $&static_deg_per_mv"

* tone with the control modulated, 40 points a modulation period
let vctrl_p = 2.6 + vd_mid/2
let vctrl_n = 2.6 - vd_mid/2
alter @vctrlp[dc] = vctrl_p
alter @vctrln[dc] = vctrl_n
foreach tag fm1k fm5k fm10k fm15k
  let fm = fms[index]
  let index = index + 1
  let when = vector(40*1.1m*fm + 1.5)/(40*fm)
  let points = length(when)
  let line_p = vctrl_p + depth/2*sin(2*pi*fm*when)
  let line_n = vctrl_n - depth/2*sin(2*pi*fm*when)
  let wave_p = vector(2*points)
  let wave_n = vector(2*points)
  let k = 0
  while k lt points
    let wave_p[2*k] = when[k]
    let wave_p[2*k+1] = line_p[k]
    let wave_n[2*k] = when[k]
    let wave_n[2*k+1] = line_n[k]
    let k = k + 1
  end
  alter @vctrlp[pwl] = wave_p
  alter @vctrln[pwl] = wave_n

  * 1 ms window after 100 us of settling, a whole number of every period
  tran 20n 1.1m 0.1m 100n
  let vout = v(outp) - v(outn)
  linearize vout
  let in_phase = mean(vout*cos(2*pi*ftone*time))
  let quadrature = mean(vout*sin(2*pi*ftone*time))
  let carrier = 2*sqrt(in_phase*in_phase + quadrature*quadrature)
  let in_phase = mean(vout*cos(2*pi*(ftone - fm)*time))
  let quadrature = mean(vout*sin(2*pi*(ftone - fm)*time))
  let lower = 2*sqrt(in_phase*in_phase + quadrature*quadrature)
  let in_phase = mean(vout*cos(2*pi*(ftone + fm)*time))
  let quadrature = mean(vout*sin(2*pi*(ftone + fm)*time))
  let upper = 2*sqrt(in_phase*in_phase + quadrature*quadrature)
  let deviation_deg_per_mv = 180/pi*(lower + upper)/carrier/(depth*1000)
  let ratio = deviation_deg_per_mv/abs(static_deg_per_mv)
  echo "deviation_{$tag}_deg_per_mv = $&deviation_deg_per_mv"
  let lower_dbc = db(lower/carrier)
  let upper_dbc = db(upper/carrier)
  echo "lower_{$tag}_dbc = $&lower_dbc"
  echo "upper_{$tag}_dbc = $&upper_dbc"
  echo "ratio_{$tag} = $&ratio"
end
.endc
.end
