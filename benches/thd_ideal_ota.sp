EPIQR core distortion with an ideal fully differential OTA, 1 Vpp differential at f90
.include benches/core_fixture.inc
.include benches/core_network.inc

* Quads and capacitors as in cells/core.sp. The OTA is one pole with
* the loaded DC gain and gain-bandwidth that model_ota measures in the whole
* IP, and its outputs sit on vcm with no CMFB.
.subckt core_ideal_ota inp inn outp outn vctrlp vctrln sump sumn vcm vssa
xnetwork inp inn outp outn vctrlp vctrln sump sumn vssa core_network

* corner code: 1 at tt, 2 at ss_cold, 0 elsewhere (no OTA figures there)
bcorner corner 0 v = (abs(temper-27) < 1 && vdd > 3.2 && vdd < 3.4) ? 1 : ((abs(temper+20) < 1 && vdd < 3.1) ? 2 : 0)
rcorner corner 0 1meg

* A0 and omega_t (rad/s): tt 6.947e5 and 9.713e7, ss_cold 1.645e6 and 8.289e7
bgm 0 dm i = (v(corner) > 1.5 ? 8.289e7 : 9.713e7)*1n*(v(sump)-v(sumn))
cint dm 0 1n
bleak dm 0 i = v(dm)*(v(corner) > 1.5 ? 8.289e7/1.645e6 : 9.713e7/6.947e5)*1n
boutp outp 0 v = v(vcm) + 0.5*v(dm)
boutn outn 0 v = v(vcm) - 0.5*v(dm)
.ends core_ideal_ota

xcore inp inn outp outn vctrlp vctrln sump sumn vcm vssa core_ideal_ota

.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(xcore.dm)=0

.option method=gear reltol=1e-4

.control
op
let code = v(xcore.corner)
if code eq 0
  echo "error: the ideal OTA has figures for tt and ss_cold only"
  quit 1
end
echo "ideal_ota_corner_code = $&code"
.endc
.include benches/thd_sweep.inc
.end
