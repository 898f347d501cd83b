EPIQR lone quad distortion, 1 Vpp differential between ideal sources, Vd = 40 and 400 mV
* Four feedback quads side by side: as built (vctrln pair 3.75 um), with
* epsilon = 0 (all four 3.7 um), as built with the bulk on the channel common
* mode in place of vssa, and at half the length and half the width (same K). Terminals a and b swing about vcm, and xa and xb
* are held at the summing-node potential as the OTA holds them in the loop.

.param vd=0.1265
.param vmean=2.6
.param ftone=10k

vvssa vssa 0 0
* the quads have no supply pin; vdda only marks the corner
vvdda vdda 0 {vdd}
rvdda vdda 0 1meg
vctrlp vctrlp 0 {vmean+vd/2}
vctrln vctrln 0 {vmean-vd/2}
vbulk bulk 0 0.9

va a 0 dc 0.9 ac 0.5 sin(0.9 0.25 {ftone})
vb b 0 dc 0.9 ac 0.5 180 sin(0.9 -0.25 {ftone})

vxa_built xa_built 0 0.9
vxb_built xb_built 0 0.9
xbuilt a b xa_built xb_built vctrlp vctrln vssa mrc w1=3.7u w2=3.75u

vxa_flat xa_flat 0 0.9
vxb_flat xb_flat 0 0.9
xflat a b xa_flat xb_flat vctrlp vctrln vssa mrc w1=3.7u w2=3.7u

vxa_body xa_body 0 0.9
vxb_body xb_body 0 0.9
xbody a b xa_body xb_body vctrlp vctrln bulk mrc w1=3.7u w2=3.75u

vxa_half xa_half 0 0.9
vxb_half xb_half 0 0.9
xhalf a b xa_half xb_half vctrlp vctrln vssa mrc w1=1.85u w2=1.875u l=5u

* The transfer current is a small difference of terminal currents about 60
* times larger, so the tolerances are tightened well past the loop decks'
* (tighter still, abstol 1e-16 and vntol 1e-10, Newton fails and ngspice falls
* back to a transient operating point; the HD3 figures agree to 0.001 dB).
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8

.control
set wr_singlescale
set wr_vecnames
let sel = 0
foreach vdv 0.04 0.4
  let sel = sel + 1
  if sel eq 1
    set tag = lo
  else
    set tag = hi
  end
  alterparam vd = $vdv
  reset

  * tone at the f90 this G gives with the nominal C2 of 4.36 pF
  ac lin 1 100 100
  let g = real(i(vxa_built) - i(vxb_built))
  let g_ns = 1e9*abs(g)
  echo "quad_g_{$tag}_ns = $&g_ns"
  if g_ns le 1
    echo "error: no transfer conductance at vd = $vdv"
    quit 1
  end
  let tone = abs(g)/(2*pi*4.36e-12)
  let tone_khz = tone/1000
  echo "quad_tone_{$tag}_khz = $&tone_khz"

  let tstop = 8/tone
  let tmax = 1/(256*tone)
  alterparam ftone = $&tone
  reset
  tran $&tmax $&tstop 0 $&tmax
  let vin = v(a)-v(b)
  let vout = i(vxa_built) - i(vxb_built)
  wrdata quad_built_{$tag}.dat vin vout
  let vout = i(vxa_flat) - i(vxb_flat)
  wrdata quad_flat_{$tag}.dat vin vout
  let vout = i(vxa_body) - i(vxb_body)
  wrdata quad_body_{$tag}.dat vin vout
  let vout = i(vxa_half) - i(vxb_half)
  wrdata quad_half_{$tag}.dat vin vout
end
.endc
.end
