EPIQR output noise at Vd = 40, 126.5 and 400 mV, after a check of the poly resistors' thermal noise
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

* poly resistors of the OTA and CMFB, driven by a test current
ippd 0 nppd dc 0 ac 1
xrppd nppd 0 0 rppd w=1u l=76u
ihigh 0 nhigh dc 0 ac 1
xrhigh nhigh 0 0 rhigh w=0.5u l=30.05u b=11
btemp ntemp 0 v=temper

* KLU gives wrong .noise results in this ngspice
.option sparse

.control
let sel = 0
op
let kelvin = v(ntemp) + 273.15
let four_kt = 4*1.380649e-23*kelvin
set four_kt = $&four_kt

* resistor check: the noise density must equal sqrt(4 k T R)
foreach res ppd high
  ac lin 1 1k 1k
  let ohms = mag(v(n$res))
  set ohms = $&ohms
  noise v(n$res) i$res lin 1 1k 1k
  let ratio = onoise_spectrum/sqrt($four_kt*$ohms)
  echo "r{$res}_noise_ratio = $&ratio"
end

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

  * density at f90, then integrated from 100 Hz to 1 MHz
  noise v(outp,outn) vsrcp lin 1 $&f90 $&f90
  let density_nv = 1e9*onoise_spectrum
  echo "noise_{$tag}_f90_nv = $&density_nv"
  noise v(outp,outn) vsrcp dec 50 100 1meg
  let total_uv = 1e6*onoise_total
  echo "noise_{$tag}_rms_uv = $&total_uv"
end
.endc
.end
