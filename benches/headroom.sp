EPIQR saturation margin of every device meant to be saturated, pd low
.include benches/fixture.inc

vsrcp srcp incm dc 0
vsrcn srcn incm dc 0
vpd pd 0 0
vcmp_en cmp_en 0 0

* The deck reads devices under their schematic names, so it runs on the
* schematic only (--schematic), with the nodesets of benches/nodeset.inc under
* the schematic names.
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95}
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0
.nodeset v(xdut.xcore.xota.tail)=1.53 v(xdut.xcore.xota.foldp)=0.43 v(xdut.xcore.xota.foldn)=0.43
.nodeset v(xdut.xcore.xota.o1p)={vdd-0.82} v(xdut.xcore.xota.o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota.midp)={vdd-0.82} v(xdut.xcore.xota.midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota.loadp)={vdd-0.31} v(xdut.xcore.xota.loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota.pcas)={vdd-1.15} v(xdut.xcore.xota.nbias)=0.88 v(xdut.xcore.xota.ncas)=1.18
.nodeset v(xdut.xcore.xcmfb.sense)=0.9 v(xdut.xcore.xcmfb.tail)=2.0 v(xdut.xcore.xcmfb.dump)=0.9
.nodeset v(xdut.xcore.xota.pdb)={vdd} v(xdut.xcore.xcmfb.pdb)={vdd} v(xdut.xbias.pd_b)={vdd}
.nodeset v(xdut.xbias.cmp_en_b)={vdd} v(xdut.xbias.on_mid)={vdd} v(xdut.cmp_on)=0 v(xdut.xbias.vgc)=0
.nodeset v(xdut.xcmp_in.en_b)={vdd} v(xdut.xcmp_out.en_b)={vdd}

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
  alter @vsrcp[dc] = $vid/2
  alter @vsrcn[dc] = -$vid/2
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
