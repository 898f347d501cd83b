* shifter: vddd logic level to vdda, out follows in, out_b its complement

.subckt shifter in out out_b vdda vddd vssa

* input inverter on vddd
* Thick oxide, because thin oxide leaks nanoamperes at ff and 85 C. Made
* wide for an edge near the thin-oxide one: at 1/0.3 um the control DAC's
* bench stopped ngspice at this latch at ff_cold.
xmp_inv in_b in vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1
xmn_inv in_b in vssa vssa sg13_hv_nmos w=1.2u l=0.45u ng=1

* cross-coupled pair
* The hv pull-downs see only vddd of gate drive, 1.08 V at ss and -20 C, so
* each is made 25 times the W/L of the PMOS that it must overcome.
xmn_set out_b in vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmn_reset out in_b vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmp_set out out_b vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1 $ weak, the pull-downs win at 1.08 V
xmp_reset out_b out vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1

.ends shifter
