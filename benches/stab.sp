EPIQR loop stability, differential and common-mode loop gain in the closed loop

.include cells/core.sp
.include cells/shifter.sp
.include cells/inputs.sp
.include cells/select2.sp
.include cells/select16.sp
.include cells/vdac_fine.sp
.include cells/vdac_side.sp
.include cells/vdac.sp
.include cells/epiqr.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vpd pd 0 0
vcmp_en cmp_en 0 0
vcp vctrlp 0 2.62
vcn vctrln 0 2.58

ecm incm 0 vcm 0 1
cvcm vcm 0 2p
vinp sp incm dc 0 ac 0
vinn sn incm dc 0 ac 0 180
rsp sp inp 100
rsn sn inn 100

* load per output
.param cload=1p
clp outp 0 {cload}
cln outn 0 {cload}

* The whole IP with its two loops opened at the core's own break pins: the
* OTA gates and the CMFB sink gates are pieces of the core that epiqr joins to
* the summing nodes and to the CMFB output.
.subckt epiqr_open inp inn outp outn vctrlp vctrln pd cmp_en vcm vdda vddd vssa sump sumn gatep gaten cmfb cmfb_gate
xcore inp inn outp outn vctrlp vctrln sump sumn gatep gaten cmfb cmfb_gate ib_ota ib_cmfb vcm pd_h vdda vssa core
xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm cmp_on pd_h en_h vdda vssa bias
xcmp_in inp inn cmp_in_q ib_cmp1 cmp_on vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_cmp2 cmp_on vdda vddd vssa comparator
xinputs pd cmp_en vssa pd_h en_h vdda vddd vssa inputs
xvdac vssa vssa vssa vssa vssa vssa vssa vssa vssa pd_h vctrlp vctrln vcm vdda vddd vssa vdac
.ends epiqr_open

xdut inp inn outp outn vctrlp vctrln pd cmp_en vcm vdda vddd vssa sump sumn gatep gaten cmfb cmfb_gate epiqr_open

* Middlebrook double injection at the OTA gates (differential) and at the gates of the CMFB sinks (common mode)
vdmp gatep sump dc 0 ac 0
vdmn gaten sumn dc 0 ac 0 180
idmp 0 gatep dc 0 ac 0
idmn 0 gaten dc 0 ac 0 180
vcmi cmfb_gate cmfb dc 0 ac 0
icmi 0 cmfb_gate dc 0 ac 0

* The shared nodesets, and the summing and CMFB nodes on one side of each
* break only: nodesets on both ends of a 0 V injection source held the first
* Newton pass against the source, and at ss, 3.0 V, -20 C the operating point
* then fell back to ngspice's transient solution.
* the fixture's parameters that the nodesets read, control from the pins
.param vmean=2.6 vd=0.04 code=128 vctrl_int=0 servo_en=0 pd_start=0
.include benches/nodeset.inc
.nodeset v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.9

.option method=gear
.control
set num_threads=1
op
foreach vd 0.04 0.4
  let vp = 2.6 + $vd/2
  let vn = 2.6 - $vd/2
  alter @vcp[dc] = vp
  alter @vcn[dc] = vn

  * closed-loop response for f90
  alter @vinp[acmag] = 0.5
  alter @vinn[acmag] = 0.5
  ac dec 50 100 1meg
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let hph = 180/pi*cph(h)
  meas ac f90 when hph=-90
  set hplot = $curplot
  alter @vinp[acmag] = 0
  alter @vinn[acmag] = 0

  * differential loop, voltage then current injection
  alter @vdmp[acmag] = 0.5
  alter @vdmn[acmag] = 0.5
  ac dec 50 10 1g
  let tv = -(v(sump) - v(sumn))/(v(gatep) - v(gaten))
  set tvplot = $curplot
  alter @vdmp[acmag] = 0
  alter @vdmn[acmag] = 0
  alter @idmp[acmag] = 0.5
  alter @idmn[acmag] = 0.5
  ac dec 50 10 1g
  let ix = i(vdmp) - i(vdmn)
  let ti = ix/(1 - ix)
  let tv = {$tvplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_dm when tdb=0
  meas ac ph_dm find tph when tdb=0
  let pm_dm = 180 + ph_dm
  echo "pm_dm_deg = $&pm_dm"
  let fc_dm_mhz = fc_dm/1e6
  echo "fc_dm_mhz = $&fc_dm_mhz"
  if $vd < 0.1
    let f_low = 0.1*{$hplot}.f90
    meas ac lg_low find tdb at=f_low
    echo "loopgain_dm_db_0p1f90 = $&lg_low"
  end
  alter @idmp[acmag] = 0
  alter @idmn[acmag] = 0

  * common-mode loop, voltage then current injection
  alter @vcmi[acmag] = 1
  ac dec 50 10 1g
  let tv = -v(cmfb)/v(cmfb_gate)
  set tvplot = $curplot
  alter @vcmi[acmag] = 0
  alter @icmi[acmag] = 1
  ac dec 50 10 1g
  let ix = i(vcmi)
  let ti = ix/(1 - ix)
  let tv = {$tvplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_cm when tdb=0
  meas ac ph_cm find tph when tdb=0
  let pm_cm = 180 + ph_cm
  echo "pm_cm_deg = $&pm_cm"
  let fc_cm_mhz = fc_cm/1e6
  echo "fc_cm_mhz = $&fc_cm_mhz"
  alter @icmi[acmag] = 0
end
.endc
.end
