EPIQR phase at f90 against errors in Vd and in the control mean, Vd = 40, 126.5 and 400 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
* Each Vd is run at its nominal setting, at Vd + 1 mV and Vd - 1 mV, and
* with the mean of both lines 100 mV above and below 2.6 V. The phase is
* taken at the nominal f90 in every case.
compose vds values 0.04 0.1265 0.4

* Vectors made before the first analysis sit in the const plot and stay
* visible across the analyses; any made later are lost with their plot.
let ph_nominal = 0
let ph_vd_up = 0
let ph_vd_down = 0
let ph_mean_up = 0
let ph_mean_down = 0
let deg_per_mv = 0
let mean_up_deg = 0
let mean_down_deg = 0
let vd_for_1deg_mv = 0
let mean_worst = 0
let mean_for_1deg_mv = 0
let index = 0
foreach tag vd40 vd126p5 vd400
  let vdv = vds[index]
  let index = index + 1
  let case = 0
  foreach setting nominal vd_up vd_down mean_up mean_down
    let vdc = vdv
    let mean = 2.6
    if case eq 1
      let vdc = vdv + 1m
    end
    if case eq 2
      let vdc = vdv - 1m
    end
    if case eq 3
      let mean = 2.7
    end
    if case eq 4
      let mean = 2.5
    end
    let vctrl_p = mean + vdc/2
    let vctrl_n = mean - vdc/2
    alter @vctrlp[dc] = vctrl_p
    alter @vctrln[dc] = vctrl_n
    alter @vctrlp[pwl] = [ 0 $&vctrl_p 1 $&vctrl_p ]
    alter @vctrln[pwl] = [ 0 $&vctrl_n 1 $&vctrl_n ]

    op
    let vd_op = v(vctrlp) - v(vctrln)
    let mean_op = (v(vctrlp) + v(vctrln))/2
    if abs(vd_op - vdc) gt 1e-5 or abs(mean_op - mean) gt 1e-5
      echo "error: the operating point holds Vd = $&vd_op V and mean $&mean_op V"
      quit 1
    end

    if case eq 0
      ac dec 50 100 1meg
      let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
      let f90 = -1
      meas ac f90 when phdeg=-90
      if f90 le 0
        echo "error: no 90-degree crossing at vd = $&vdv"
        quit 1
      end
      let f90_khz = f90/1000
      echo "f90_{$tag}_khz = $&f90_khz"
      set fnominal = $&f90
    end

    ac lin 1 $fnominal $fnominal
    let phase = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
    if case eq 0
      let ph_nominal = phase
    end
    if case eq 1
      let ph_vd_up = phase
    end
    if case eq 2
      let ph_vd_down = phase
    end
    if case eq 3
      let ph_mean_up = phase
    end
    if case eq 4
      let ph_mean_down = phase
    end
    let case = case + 1
  end

  * sensitivities, and the errors that move the phase by 1 degree
  let deg_per_mv = (ph_vd_up - ph_vd_down)/2
  let mean_up_deg = ph_mean_up - ph_nominal
  let mean_down_deg = ph_mean_down - ph_nominal
  let vd_for_1deg_mv = 1/abs(deg_per_mv)
  let mean_worst = abs(mean_up_deg)
  if abs(mean_down_deg) gt mean_worst
    let mean_worst = abs(mean_down_deg)
  end
  let mean_for_1deg_mv = 100/mean_worst
  echo "phase_nominal_{$tag}_deg = $&ph_nominal"
  echo "deg_per_mv_{$tag} = $&deg_per_mv"
  echo "mean_up_{$tag}_deg = $&mean_up_deg"
  echo "mean_down_{$tag}_deg = $&mean_down_deg"
  echo "vd_for_1deg_{$tag}_mv = $&vd_for_1deg_mv"
  echo "mean_for_1deg_{$tag}_mv = $&mean_for_1deg_mv"
end
.endc
.end
