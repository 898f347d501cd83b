EPIQR supply current of vdda and vddd together, in power-down and active, comparators off
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

vsrcp srcp incm 0
vsrcn srcn incm 0
vpd pd 0 pwl(0 {vddd} 150u {vddd} 150.01u 0)
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
save i(vvdda) i(vvddd) v(outp) v(outn) v(vcm) v(vddd) v(vctrl_int) v(code7) v(code0)

* active, after pd release in the deck's own mode and code
tran 20n 300u 0 200n
let idd = -i(vvdda) - i(vvddd)
meas tran i_on avg idd from=250u to=300u
meas tran vddd_level find v(vddd) at=100u
set vddd_given = "$&vddd_level"
let out_cm = (v(outp)+v(outn))/2
meas tran out_cm_avg avg out_cm from=250u to=300u
meas tran vcm_avg avg v(vcm) from=250u to=300u
let out_cm_v = out_cm_avg
let vcm_v = vcm_avg
let out_cm_err_mv = 1000*(out_cm_avg - vcm_avg)
let i_active_ua = i_on*1e6
echo "i_active_ua = $&i_active_ua"
echo "out_cm_v = $&out_cm_v"
echo "vcm_v = $&vcm_v"
echo "out_cm_err_mv = $&out_cm_err_mv"

* With vddd absent every logic input is low too, pd included, and the IP
* must stay in power-down.
alterparam vddd = 0
reset
tran 20n 100u 0 200n
let idda = -i(vvdda)
meas tran i_novddd avg idda from=50u to=100u
let i_pd_novddd_na = i_novddd*1e9
echo "i_pd_novddd_na = $&i_pd_novddd_na"

* Power-down with every code pin low and with every one high, in the
* external mode (pins driven) and the held mode (pins released). The shunts
* come off here, because at 85 C their 1 TOhm from every node carries several
* nanoamperes. Newton did not find the held-mode point at code 255 at tt from
* the nodesets, with or without the shunts, so code 255 starts from the
* solution at code 254 with code0 raised and no reset.
alterparam vddd = $vddd_given
alterparam shunt = 0
set pd_worst = 0
set pd_held_worst = 0
foreach held 0 1
  foreach code 0 255
    alterparam vctrl_int = $held
    if $code = 255
      alterparam code = 254
      reset
      tran 20n 20u 0 200n
      alter vcode0 dc = $vddd_given
    else
      alterparam code = $code
      reset
    end
    tran 20n 100u 0 200n
    let idd = -i(vvdda) - i(vvddd)
    let idda = -i(vvdda)
    meas tran i_case avg idd from=50u to=100u
    meas tran i_case_a avg idda from=50u to=100u
    meas tran int_level find v(vctrl_int) at=100u
    meas tran msb_level find v(code7) at=100u
    meas tran lsb_level find v(code0) at=100u

    * the levels must show the case, or alterparam missed a parameter
    let level_err = abs(int_level - $held*$vddd_given) + abs(msb_level - $code/255*$vddd_given) + abs(lsb_level - $code/255*$vddd_given)
    if level_err > 0.01
      echo "error: power-down case held $held code $code ran at vctrl_int $&int_level V, code7 $&msb_level V, code0 $&lsb_level V"
      quit 1
    end

    let case_na = i_case*1e9
    let case_a_na = i_case_a*1e9
    echo "power-down, held $held, code $code: $&case_na nA, vdda $&case_a_na nA"
    if case_na > $pd_worst
      set pd_worst = "$&case_na"
    end
    if $held = 1
      if case_na > $pd_held_worst
        set pd_held_worst = "$&case_na"
      end
    end
  end
end
echo "i_pd_na = $pd_worst"
echo "i_pd_held_na = $pd_held_worst"
.endc
.end
