EPIQR model bench: f90 of the whole IP with its control DAC at one code
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
alterparam vctrl_int = 1
alterparam code = @CODE@
reset
ac dec 100 1k 200k
let phdeg = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
let f90 = -1
meas ac f90 when phdeg=-90
if f90 le 0
  echo "error: no 90-degree crossing at code @CODE@"
  quit 1
end
let f90_code_khz = f90/1000
echo "f90_code_khz = $&f90_code_khz"
.endc
.end
