EPIQR whole circuit, 1 Vpp at 20 kHz, power-down released during the tone
.include benches/fixture.inc
.include benches/nodeset.inc

.param ftone=20k
.param trelease=50u
.param pdinit=1
.param pd_start={pdinit}

vsrcp srcp incm dc 0 ac 0.5 sin(0 0.25 {ftone})
vsrcn srcn incm dc 0 ac 0.5 180 sin(0 -0.25 {ftone})
vpd pd 0 pwl(0 {pdinit*vddd} {trelease} {pdinit*vddd} {trelease+100n} 0)
vcmp_en cmp_en 0 0

* A tighter truncation limit: at ff_cold the pd release otherwise stopped on
* a too small timestep at the control DAC's idle pnp.
.option method=gear reltol=1e-4 trtol=1

.csparam held = {vctrl_int}

.control
alterparam pdinit = 0
let target = 20e3

* With the control DAC driving (held mode), its code for f90 = 20 kHz by
* successive approximation on the AC phase, from the MSB.
* Search variables live in the const plot, where every later analysis finds them.
let code = 0
let weight = 128
let trial = 0
let best = 0
let last = 0
let fa = 0
if held gt 0.5
  while weight ge 1
    let trial = code + weight
    alterparam code = $&trial
    reset
    ac dec 40 1k 200k
    let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
    let f90 = -1
    meas ac f90 when phdeg=-90
    if f90 le 0
      echo "error: no 90-degree crossing in the code search"
      quit 1
    end
    if f90 le target
      let code = trial
    end
    let weight = weight/2
  end

  * the search leaves f90 at or below 20 kHz; the code above may be nearer
  let fa = 0
  let best = code
  let last = code + 1
  if last gt 255
    let last = 255
  end
  let trial = code
  while trial le last
    alterparam code = $&trial
    reset
    ac dec 40 1k 200k
    let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
    let f90 = -1
    meas ac f90 when phdeg=-90
    if f90 le 0
      echo "error: no 90-degree crossing at the found code"
      quit 1
    end
    if abs(f90 - target) lt abs(fa - target)
      let fa = f90
      let best = trial
    end
    let trial = trial + 1
  end
  let code = best
  alterparam code = $&code
  let vda = 0
  echo "code_20k = $&code"
else

* Vd for f90 = 20 kHz, by secant steps on the AC phase with pd low. f90
* is nearly proportional to Vd - V0, so three steps are plenty.
let vda = 0.1
let vdb = 0.16
let fa = 0
let fb = 0
let step = 0
while step lt 5
  if step eq 0
    alterparam vd = $&vda
  else
    alterparam vd = $&vdb
  end
  reset
  ac dec 40 1k 200k
  let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
  let f90 = -1
  meas ac f90 when phdeg=-90
  if f90 le 0
    echo "error: no 90-degree crossing in the control search"
    quit 1
  end
  if step eq 0
    let fa = f90
  else
    let fb = f90
    let vdnext = vdb
    * stop moving once within 1 Hz, which also keeps fb - fa away from zero
    if abs(fb - target) gt 1
      let vdnext = vdb + (target - fb)*(vdb - vda)/(fb - fa)
    end
    let vda = vdb
    let fa = fb
    let vdb = vdnext
  end
  let step = step + 1
end
let vd_mv = 1000*vda
echo "vd_20k_mv = $&vd_mv"
end
let f90_khz = fa/1000
echo "f90_set_khz = $&f90_khz"

* Tone with the release of pd. benches/phase.py demodulates vin and vout at
* the tone over one-period windows that slide in sixteenths of a period after
* the release, and places each reading at its window's centre. The settled
* phase is the mean over the last two periods, and wakeup_us is the time from
* the release to the last exit from 2 degrees around it.
alterparam vd = $&vda
alterparam pdinit = 1
reset
tran 20n 350u 0 100n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.dat vin vout pd
.endc
.end
