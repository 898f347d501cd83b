EPIQR saturation margin of every device meant to be saturated, pd low
.include benches/fixture.inc

vsrcp srcp 0 dc 0.9
vsrcn srcn 0 dc 0.9
vpd pd 0 0
vcmp_en cmp_en 0 0

* The margin is vds - vdsat from the PSP operating point (magnitudes for
* PMOS too). It is read with the input balanced and at the differential
* peaks of a 1 Vpp input plus the 80 mV per side offset budget (+-0.66 V),
* as DC: the all-pass has unit gain at DC and its capacitor currents at f90
* are well under a microampere.

.control
set pmos = ( xota.xmbn xota.xmbc xota.xmt1 xota.xmt2 xota.xmt3 xota.xmt4 xota.xmip xota.xmin xota.xmcpp xota.xmcpn xota.xmlp xota.xmln xota.xmop xota.xmon xcmfb.xmt1 xcmfb.xmt2 xcmfb.xmsense xcmfb.xmvcm )
set nmos = ( xota.xmbp xota.xmfp1 xota.xmfp2 xota.xmfp3 xota.xmfp4 xota.xmfn1 xota.xmfn2 xota.xmfn3 xota.xmfn4 xota.xmcnp xota.xmcnn xota.xmsp xota.xmsn )

let worst = 10
set worst_device = none
foreach vid 0 0.66 -0.66
  alter @vsrcp[dc] = 0.9 + $vid/2
  alter @vsrcn[dc] = 0.9 - $vid/2
  op
  echo "case: differential input $vid V"
  foreach dev $pmos
    let margin = @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vds] - @n.xdut.xcore.{$dev}.nsg13_hv_pmos[vdss]
    let margin_mv = 1000*margin
    echo "  $dev $&margin_mv mV"
    if margin lt worst
      let worst = margin
      set worst_device = "$dev at $vid V"
    end
  end
  foreach dev $nmos
    let margin = @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.xcore.{$dev}.nsg13_hv_nmos[vdss]
    let margin_mv = 1000*margin
    echo "  $dev $&margin_mv mV"
    if margin lt worst
      let worst = margin
      set worst_device = "$dev at $vid V"
    end
  end
end

* no device read leaves worst at 10 V
if worst gt 9
  echo "error: no saturation margin was read"
  quit 1
end
let worst_mv = 1000*worst
echo "smallest margin: $worst_device"
echo "headroom_min_mv = $&worst_mv"
.endc
.end
