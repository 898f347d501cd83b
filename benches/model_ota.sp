EPIQR model bench: OTA gain in the closed loop, loaded as in the IP, Vd = 40 mV
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
set num_threads=1
let vp = 2.6 + 0.04/2
let vn = 2.6 - 0.04/2
alter @vctrlp[dc] = vp
alter @vctrln[dc] = vn
alter @vctrlp[pwl] = [ 0 $&vp 1 $&vp ]
alter @vctrln[pwl] = [ 0 $&vn 1 $&vn ]
op
let vd_op = v(vctrlp) - v(vctrln)
if abs(vd_op - 0.04) gt 1e-4
  echo "error: the operating point holds Vd = $&vd_op V, not 0.04 V"
  quit 1
end

* common modes of the pins, where model_sum then holds the quads
let in_cm = (v(inp) + v(inn))/2
let out_cm = (v(outp) + v(outn))/2
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "sum_cm_v = $&sum_cm"

* The input drives the closed loop, and the OTA's gain is read from its own
* gates (the summing nodes) to its outputs, with every load of the IP on them.
ac dec 10 0.01 1g
let a = (v(outp) - v(outn))/(v(xdut.sump) - v(xdut.sumn))
let amag = mag(a)
let a0 = amag[0]
let f0 = frequency[0]
echo "ota_f0_hz = $&f0"
echo "ota_a0 = $&a0"
let a10k = -1
let a100k = -1
let ugf = -1
meas ac a10k find amag at=10k
meas ac a100k find amag at=100k
meas ac ugf when amag=1
if a10k le 0
  echo "error: no OTA gain at 10 kHz"
  quit 1
end
if a100k le 0
  echo "error: no OTA gain at 100 kHz"
  quit 1
end
if ugf le 0
  echo "error: no unity-gain crossing of the OTA"
  quit 1
end
let gbw_10k = a10k*2*pi*10e3
let gbw_100k = a100k*2*pi*100e3
echo "ota_gbw_10k_rad_s = $&gbw_10k"
echo "ota_gbw_100k_rad_s = $&gbw_100k"
echo "ota_ugf_hz = $&ugf"
.endc
.end
