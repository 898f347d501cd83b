EPIQR model bench: admittances of the summing nodes, core pins held by sources

vvdda vdda 0 {vdd}
vvssa vssa 0 0
vpd pd 0 0
vcmp_en cmp_en 0 0
vctrlp vctrlp 0 2.62
vctrln vctrln 0 2.58

* Every pin of the quads and capacitors is held at its common mode in the
* whole IP, from the operating point of model_ota. The quads' designed offset
* V0 follows their channel potential, which the CMFB sets through vcm.
vinp inp 0 dc @IN_CM@ ac 0
vinn inn 0 dc @IN_CM@ ac 0 180
voutp outp 0 dc @OUT_CM@ ac 0
voutn outn 0 dc @OUT_CM@ ac 0 180
vsump sump 0 dc @SUM_CM@ ac 0
vsumn sumn 0 dc @SUM_CM@ ac 0 180

* The OTA is on with its gates joined to the summing nodes, so that its input
* capacitance counts in Ctot. Its outputs are held, so it runs open loop and
* its inner nodes go where they will; only its gate admittance matters here.
xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core
xbias ib_ota ib_cmfb vdda vdda vcm cmp_on pd cmp_en vdda vssa bias

.control
set num_threads=1
let k = 0
foreach vd 0.04 0.07 0.1265 0.225 0.4
  let vp = 2.6 + $vd/2
  let vn = 2.6 - $vd/2
  alter vctrlp dc = vp
  alter vctrln dc = vn
  op
  let vd_op = v(vctrlp) - v(vctrln)
  if abs(vd_op - $vd) gt 1e-6
    echo "error: the operating point holds Vd = $&vd_op V, not $vd V"
    quit 1
  end
  echo "vd_$&k = $&vd_op"

  * Differential drive of one pin pair at a time. The differential current
  * into the summing nodes, i(sumn) - i(sump), is read at 1 Hz for the
  * conductance and at 10 kHz for the capacitance.
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac dec 1 1 10k
  let y = (i(vsumn) - i(vsump))/(v(inp) - v(inn))
  let g = real(y[0])
  let c = imag(y[4])/(2*pi*frequency[4])
  echo "y_in_g_$&k = $&g"
  echo "y_in_c_$&k = $&c"
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  alter @voutp[acmag] = 0.5
  alter @voutn[acmag] = 0.5
  ac dec 1 1 10k
  let y = (i(vsumn) - i(vsump))/(v(outp) - v(outn))
  let g = real(y[0])
  let c = imag(y[4])/(2*pi*frequency[4])
  echo "y_fb_g_$&k = $&g"
  echo "y_fb_c_$&k = $&c"
  alter @voutp[acmag] = 0
  alter @voutn[acmag] = 0

  * summing nodes driven, every pin held: the self admittance
  alter @vsump[acmag] = 0.5
  alter @vsumn[acmag] = 0.5
  ac dec 1 1 10k
  let y = (i(vsumn) - i(vsump))/(v(sump) - v(sumn))
  let g = real(y[0])
  let c = imag(y[4])/(2*pi*frequency[4])
  echo "y_self_g_$&k = $&g"
  echo "y_self_c_$&k = $&c"
  alter @vsump[acmag] = 0
  alter @vsumn[acmag] = 0
  let k = k + 1
end
.endc
.end
