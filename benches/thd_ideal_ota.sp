EPIQR core distortion with an ideal fully differential OTA, 1 Vpp differential at f90
.include benches/core_fixture.inc

* Quads and capacitors exactly as in cells/core.sp. The OTA is one pole with
* the loaded DC gain and gain-bandwidth that model_ota measures in the whole
* IP, and its outputs sit on vcm with no CMFB.
.subckt core_ideal_ota inp inn outp outn vctrlp vctrln sump sumn vcm vssa
xmrc_in inp inn sumn sump vctrln vctrlp vssa mrc w1=3.75u w2=3.7u
xmrc_fb outp outn sumn sump vctrlp vctrln vssa mrc w1=3.7u w2=3.75u

xc2p1 sumn outp cap_cmim w=26.9u l=26.9u
xc2p2 sumn outp cap_cmim w=26.9u l=26.9u
xc2p3 sumn outp cap_cmim w=26.9u l=26.9u
xc2p4 sumn outp cap_cmim w=26.9u l=26.9u
xc2n1 sump outn cap_cmim w=26.9u l=26.9u
xc2n2 sump outn cap_cmim w=26.9u l=26.9u
xc2n3 sump outn cap_cmim w=26.9u l=26.9u
xc2n4 sump outn cap_cmim w=26.9u l=26.9u
xc1p1 sumn inp cap_cmim w=27.3u l=27.3u
xc1p2 sumn inp cap_cmim w=27.3u l=27.3u
xc1p3 sumn inp cap_cmim w=27.3u l=27.3u
xc1p4 sumn inp cap_cmim w=27.3u l=27.3u
xc1n1 sump inn cap_cmim w=27.3u l=27.3u
xc1n2 sump inn cap_cmim w=27.3u l=27.3u
xc1n3 sump inn cap_cmim w=27.3u l=27.3u
xc1n4 sump inn cap_cmim w=27.3u l=27.3u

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
