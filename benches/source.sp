EPIQR gain against source impedance, Vd = 126.5 mV
* The input pins load the source with 2 K Vov per side, so the gain at
* low frequency falls as 20 log(1 + 2 Rs K Vov). Compare with gs_us of the
* quad bench.
.include benches/fixture.inc
.include benches/nodeset.inc

vsrcp srcp incm dc 0 ac 0.5
vsrcn srcn incm dc 0 ac 0.5 180
vpd pd 0 0
vcmp_en cmp_en 0 0

.control
foreach rs 100 1000 10000
  alterparam rsrc = $rs
  reset
  ac dec 20 2k 2k
  let g_src = db((v(outp)-v(outn))/(v(srcp)-v(srcn)))
  let g_pin = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  echo "gain_src_{$rs}ohm_db = $&g_src"
  echo "gain_pin_{$rs}ohm_db = $&g_pin"
end
.endc
.end
