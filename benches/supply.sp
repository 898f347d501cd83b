EPIQR supply current of vdda and vddd together, in power-down and active, comparators off
.include benches/fixture.inc
.include benches/nodeset.inc
.param pd_start=1

vsrcp srcp incm 0
vsrcn srcn incm 0
vpd pd 0 pwl(0 {vddd} 150u {vddd} 150.01u 0)
vcmp_en cmp_en 0 0

* trtol = 1, as in the tran deck: without it the pd release at ff_cold
* stopped ngspice on a too small timestep.
.option method=gear reltol=1e-4 trtol=1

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

* Power-down with every code pin low, then with every one high. The code
* pins rise inside the run, because Newton did not always find the held-mode
* point at codes 254 and 255 from the nodesets.
* At 85 C the fixture's 1 TOhm shunts carry several nanoamperes, but the
* held-mode point (pins released, lines clamped) needs them: without them it
* failed at the 3.0 V, 85 C crossings. The held mode therefore runs with the
* shunts, and their current, read as the external mode's with the shunts
* less without them, is taken off. Where the held mode converged without
* the shunts (tt, ss_hot and ff_cold at 85 C), this read 0.11 to 0.14 nA high,
* which is most of the held figure in the cold.
* runs: 0 external, 1 held, both with the shunts, 2 external without them
alterparam vddd = $vddd_given
alterparam code = 0
foreach run 0 1 2
  if $run = 1
    alterparam vctrl_int = 1
  else
    alterparam vctrl_int = 0
  end
  if $run = 2
    alterparam shunt = 0
  end
  reset
  alter vpd pwl = [ 0 $vddd_given 1 $vddd_given ]
  foreach pin 7 6 5 4 3 2 1 0
    alter vcode$pin pwl = [ 0 0 100u 0 100.002u $vddd_given 1 $vddd_given ]
  end
  tran 20n 200u 0 200n

  * the levels must show the case, or alterparam missed a parameter
  meas tran int_level find v(vctrl_int) at=200u
  meas tran msb_low find v(code7) at=100u
  meas tran lsb_low find v(code0) at=100u
  meas tran msb_high find v(code7) at=200u
  meas tran lsb_high find v(code0) at=200u
  let level_err = abs(int_level - ($run = 1)*$vddd_given) + abs(msb_low) + abs(lsb_low) + abs(msb_high - $vddd_given) + abs(lsb_high - $vddd_given)
  if level_err > 0.01
    echo "error: power-down run $run at vctrl_int $&int_level V, code7 $&msb_low and $&msb_high V, code0 $&lsb_low and $&lsb_high V"
    quit 1
  end

  let idd = -i(vvdda) - i(vvddd)
  meas tran i_low avg idd from=50u to=100u
  meas tran i_high avg idd from=150u to=200u
  let low_na = i_low*1e9
  let high_na = i_high*1e9
  set low$run = "$&low_na"
  set high$run = "$&high_na"
  echo "power-down run $run: code 0 $&low_na nA, code 255 $&high_na nA"
end

let ext_low = $low2
let ext_high = $high2
let held_low = $low1 - ($low0 - $low2)
let held_high = $high1 - ($high0 - $high2)
echo "held power-down without the shunts: code 0 $&held_low nA, code 255 $&held_high nA"
let i_pd_held_na = held_low
if held_high > i_pd_held_na
  let i_pd_held_na = held_high
end
let i_pd_external_na = ext_low
if ext_high > i_pd_external_na
  let i_pd_external_na = ext_high
end
let i_pd_na = i_pd_held_na
if i_pd_external_na > i_pd_na
  let i_pd_na = i_pd_external_na
end
echo "i_pd_na = $&i_pd_na"
echo "i_pd_external_na = $&i_pd_external_na"
echo "i_pd_held_na = $&i_pd_held_na"
.endc
.end
