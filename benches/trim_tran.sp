EPIQR trim search, 1 Vpp tone at one code in servo mode
.include benches/fixture.inc
.include benches/nodeset.inc
.include benches/trim_nodeset.inc

vsrcp srcp incm dc 0 sin(0 0.25 @HERTZ@)
vsrcn srcn incm dc 0 sin(0 -0.25 @HERTZ@)
vpd pd 0 0
vcmp_en cmp_en 0 0

* With the comparators on, the operating point at low codes falls back to a
* transient one unless every node has a shunt. 1 TOhm leaves the phase as it was.
.option rshunt=1e12

.control
alterparam code = @CODE@
alterparam vctrl_int = 1
alterparam servo_en = 1
reset
save inp inn outp outn vctrlp vctrln cmp_in_q vddd
tran @STEP@ @STOP@ 0 @STEP@
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)

* the mode as applied: Vd at the start and the input comparator's swing
let vd = v(vctrlp)[0]-v(vctrln)[0]
let cmp_swing = (vecmax(v(cmp_in_q))-vecmin(v(cmp_in_q)))/v(vddd)[0]
echo "vd_v = $&vd"
echo "cmp_swing = $&cmp_swing"
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ vin vout
.endc
.end
