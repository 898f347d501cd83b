# The XOR ahead of the synchroniser is the same gate as in the transistor
# benches, so the resizer must leave it alone. Global connection skips an
# instance marked do-not-touch, so its supplies are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells u_xor]
