EPIQR control DAC: transfer, mean, settling, supply current and the quads' V0
.include cells/shifter.sp
.include cells/select2.sp
.include cells/select16.sp
.include cells/vdac_fine.sp
.include cells/vdac_side.sp
.include cells/vdac.sp
.include cells/mrc.sp

* The run goes through the modes in turn (times in us):
*   0 to 20     off, the pins driven from outside at 2.6 V +- 60 mV
*   20 to 40    held mode in power-down, lines clamped
*   40 to 390   on: pd release at code 0, then codes 255, 0, 127, 128, 127;
*               at codes 0, 255 and 128 vdda steps to 3.0 and 3.6 V and back
*   390 to 510  pd pulses with codes 128 and 255 set while powered down
*   520 to 2056 every code from 0 to 255, 6 us each
.param hold=6u
.param sweep=520u
.csparam hold=6u
.csparam sweep=520u

vvdda vdda 0 pwl(0 {vdd} 70u {vdd} 71u 3.0 85u 3.0 86u 3.6 100u 3.6 101u {vdd}
+ 150u {vdd} 151u 3.0 165u 3.0 166u 3.6 180u 3.6 181u {vdd}
+ 310u {vdd} 311u 3.0 325u 3.0 326u 3.6 340u 3.6 341u {vdd})
vvddd vddd 0 {vddd}
vvssa vssa 0 0

* modes
vint vctrl_int 0 pwl(0 0 20u 0 20.01u {vddd})
* pd edges take 100 ns, as from the IP's input stage; with 10 ns edges ngspice
* stopped on a too small timestep at the release.
vpd pd 0 pwl(0 0 18u 0 18.1u {vdd} 40u {vdd} 40.1u 0
+ 390u 0 390.1u {vdd} 410u {vdd} 410.1u 0 450u 0 450.1u {vdd} 470u {vdd} 470.1u 0)

* vcm from a replica of the bias block's unit diode, off in power-down
icm 0 vcm pwl(0 2.5u 18u 2.5u 18.1u 0 40u 0 42u 2.5u
+ 390u 2.5u 390.1u 0 410u 0 412u 2.5u 450u 2.5u 450.1u 0 470u 0 472u 2.5u)
xmn_vcm vcm vcm vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1

* codes
* Each bit is the sum of a test pattern (0, 255, 0, 127, 128, 127, then 128
* and 255 in power-down) and a binary count that starts at the sweep.
vtest7 test7 0 pwl(0 0 110u 0 110.01u {vddd} 190u {vddd} 190.01u 0 270u 0 270.01u {vddd}
+ 350u {vddd} 350.01u 0 395u 0 395.01u {vddd} 512u {vddd} 512.01u 0)
vtest6 test6 0 pwl(0 0 110u 0 110.01u {vddd} 190u {vddd} 190.01u 0 230u 0 230.01u {vddd}
+ 270u {vddd} 270.01u 0 350u 0 350.01u {vddd} 395u {vddd} 395.01u 0 455u 0 455.01u {vddd}
+ 512u {vddd} 512.01u 0)
vcount7 code7 test7 pulse(0 {vddd} {sweep+128*hold} 10n 10n {128*hold-10n} {256*hold})
vcount6 code6 test6 pulse(0 {vddd} {sweep+64*hold} 10n 10n {64*hold-10n} {128*hold})
vcount5 code5 test6 pulse(0 {vddd} {sweep+32*hold} 10n 10n {32*hold-10n} {64*hold})
vcount4 code4 test6 pulse(0 {vddd} {sweep+16*hold} 10n 10n {16*hold-10n} {32*hold})
vcount3 code3 test6 pulse(0 {vddd} {sweep+8*hold} 10n 10n {8*hold-10n} {16*hold})
vcount2 code2 test6 pulse(0 {vddd} {sweep+4*hold} 10n 10n {4*hold-10n} {8*hold})
vcount1 code1 test6 pulse(0 {vddd} {sweep+2*hold} 10n 10n {2*hold-10n} {4*hold})
vcount0 code0 test6 pulse(0 {vddd} {sweep+hold} 10n 10n {hold-10n} {2*hold})

* lines, and the pins' own drivers while the vdac is off
cp vctrlp 0 6p
cn vctrln 0 6p
vextp extp 0 2.66
vextn extn 0 2.54
vdrive drive 0 pwl(0 1 20u 1 20.01u 0)
sextp vctrlp extp drive 0 pin_driver
sextn vctrln extn drive 0 pin_driver
.model pin_driver sw vt=0.5 vh=0.1 ron=1k roff=1e15

xdut code7 code6 code5 code4 code3 code2 code1 code0 vctrl_int pd vctrlp vctrln vcm vdda vddd vssa vdac

* one feedback quad with its channel at 0.9 V, for V0
vqa qa 0 0.9005
vqb qb 0 0.8995
vqxa qxa 0 0.9
vqxb qxb 0 0.9
vqd qd 0 0
eqc1 qc1 0 vol={2.6 + v(qd)/2}
eqc2 qc2 0 vol={2.6 - v(qd)/2}
xquad qa qb qxa qxb qc1 qc2 vssa mrc w1=3.7u w2=3.75u

.option method=gear reltol=1e-5 trtol=1

.control
set num_threads=1

* quad V0, where the transfer current crosses zero
dc vqd 0 0.03 0.25m
let transfer = i(vqxa) - i(vqxb)
let v0 = -1
meas dc v0 when transfer=0
let v0_mv = v0*1000
echo "v0_mv = $&v0_mv"
set v0_volts = "$&v0"

save v(vctrlp) v(vctrln) i(vvdda) i(vextp) i(vextn)
tran 20n 2056u 0 1u
let vd = v(vctrlp) - v(vctrln)
let mean = (v(vctrlp) + v(vctrln))/2
let idd = -i(vvdda)

* transfer, read at the end of each code
let code = vector(256)
let vdk = vector(256)
let k = 0
while k lt 256
  let t = sweep + (k + 1)*hold - 0.1u
  let vd_at = -1
  meas tran vd_at find vd at=$&t
  if vd_at le -1
    echo "sweep measure failed at code $&k"
  end
  let vdk[k] = vd_at
  let k = k + 1
end
let vd_min_mv = vdk[0]*1000
let vd_max_mv = vdk[255]*1000
echo "vd_min_mv = $&vd_min_mv"
echo "vd_max_mv = $&vd_max_mv"

* steps, and the step of f90 against Vd - V0
let step = vdk[1,255] - vdk[0,254]
let step_min_mv = vecmin(step)*1000
let step_pct = 100*step/(vdk[0,254] - $v0_volts)
let step_max_pct = vecmax(step_pct)
echo "step_min_mv = $&step_min_mv"
echo "step_max_pct = $&step_max_pct"

* fit Vd = vd0 ratio^code
let logvd = ln(vdk)
let code_mean = mean(code)
let log_mean = mean(logvd)
let slope = mean((code - code_mean)*(logvd - log_mean))/mean((code - code_mean)^2)
let vd0_mv = 1000*exp(log_mean - slope*code_mean)
let vdac_ratio = exp(slope)
echo "vd0_mv = $&vd0_mv"
echo "vdac_ratio = $&vdac_ratio"

* mean at codes 0, 255 and 128, vdda at the corner's value, 3.0 and 3.6 V
let mean_err_mv = 0
foreach t 69.9u 84.9u 99.9u 149.9u 164.9u 179.9u 309.9u 324.9u 339.9u
  let mean_at = -1
  meas tran mean_at find mean at=$t
  if mean_at le -1
    echo "mean measure failed at $t"
  end
  let err = 1000*abs(mean_at - 2.6)
  if err gt mean_err_mv
    let mean_err_mv = err
  end
end
echo "mean_err_mv = $&mean_err_mv"

* settling to a tenth of the final code's step
* The first four events are code changes, the last three pd releases.
compose start values 110u 190u 270u 350u 40u 410u 470u
compose stop values 150u 230u 310u 390u 70u 450u 510u
compose final_code values 255 0 128 127 0 128 255
let settle_code_us = 0
let settle_pd_us = 0
let n = 0
while n lt 7
  let c = final_code[n]
  let final = vdk[c]
  if c eq 0
    let tol = 0.1*(vdk[1] - vdk[0])
  else
    let tol = 0.1*(vdk[c] - vdk[c - 1])
  end
  let outside = (time gt start[n])*(time lt stop[n])*(abs(vd - final) gt tol)
  let settle_us = 1e6*(vecmax(time*outside) - start[n])
  if settle_us lt 0
    let settle_us = 0
  end
  if n lt 4
    if settle_us gt settle_code_us
      let settle_code_us = settle_us
    end
  else
    if settle_us gt settle_pd_us
      let settle_pd_us = settle_us
    end
  end
  let n = n + 1
end
echo "settle_code_us = $&settle_code_us"
echo "settle_pd_us = $&settle_pd_us"

* vdda current: on at every settled code, in held power-down and off
compose on_from values 60u 140u 220u 260u 300u 380u
compose on_to values 70u 150u 230u 270u 310u 390u
let i_on_ua = 0
let n = 0
while n lt 6
  let t0 = on_from[n]
  let t1 = on_to[n]
  let i_at = -1
  meas tran i_at avg idd from=$&t0 to=$&t1
  if i_at le -1
    echo "current measure failed at $&t0"
  end
  if 1e6*i_at gt i_on_ua
    let i_on_ua = 1e6*i_at
  end
  let n = n + 1
end
echo "i_on_ua = $&i_on_ua"

compose pd_from values 30u 400u 460u
let i_pd_na = 0
let n = 0
while n lt 3
  let t0 = pd_from[n]
  let t1 = pd_from[n] + 10u
  let i_at = -1
  meas tran i_at avg idd from=$&t0 to=$&t1
  if i_at le -1
    echo "current measure failed at $&t0"
  end
  if 1e9*abs(i_at) gt i_pd_na
    let i_pd_na = 1e9*abs(i_at)
  end
  let n = n + 1
end
echo "i_pd_na = $&i_pd_na"

let i_off = -1
meas tran i_off avg idd from=8u to=16u
let i_off_na = 1e9*abs(i_off)
echo "i_off_na = $&i_off_na"

* what the off vdac draws from the pins' drivers
let i_pin_p = -1
let i_pin_n = -1
meas tran i_pin_p avg i(vextp) from=8u to=16u
meas tran i_pin_n avg i(vextn) from=8u to=16u
let i_pin_off_na = 1e9*abs(i_pin_p)
if abs(i_pin_n) gt abs(i_pin_p)
  let i_pin_off_na = 1e9*abs(i_pin_n)
end
echo "i_pin_off_na = $&i_pin_off_na"

* transfer for the datasheet's plot, in a plot of its own whose scale is the code
let transfer_mv = 1000*vdk
setplot new
let code = vector(256)
let vd_mv = tran1.transfer_mv
set wr_singlescale
set wr_vecnames
wrdata vdac_transfer.dat vd_mv
.endc
.end
