EPIQR trim search, AC phase at one code and one tone in servo mode
.include benches/fixture.inc
.include benches/nodeset.inc
.include benches/trim_nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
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
save inp inn outp outn
ac lin 1 @HERTZ@ @HERTZ@
let lag = -180/pi*ph((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "lag_deg = $&lag"
.endc
.end
