* inputs: the IP's vddd-level controls to vdda, power-down held while vddd is absent

.subckt inputs pd cmp_en servo_en pd_h en_h vdda vddd vssa

* The gates on vddd are thick oxide, because thin oxide leaks nanoamperes at
* ff and 85 C.

* power-down
* A cross-coupled shifter would keep its last state when vddd falls away, so
* pd takes a single pull-down against a weak pull-up instead: with no vddd
* the pull-down is off and the IP reads power-down. The pull-up is the one
* standing current, and it flows only while the IP is on.
* The pd inverter is wide for a fast edge: at 1/0.3 um the held-mode pd
* release at ff_cold stopped ngspice at the control DAC's pnp.
xmp_pdinv pd_b pd vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1
xmn_pdinv pd_b pd vssa vssa sg13_hv_nmos w=1.2u l=0.45u ng=1
xmn_pdon pd_w pd_b vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmp_pdweak pd_w vssa vdda vdda sg13_hv_pmos w=0.3u l=200u ng=1 $ about 150 nA, long like the bias block's pull-up
xmp_pdbuf1 pd_wb pd_w vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_pdbuf1 pd_wb pd_w vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_pdbuf2 pd_h pd_wb vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_pdbuf2 pd_h pd_wb vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1

* comparator enable, in test mode or in servo mode
xmp_ora or_mid cmp_en vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 $ two in series
xmp_orb en_n servo_en or_mid vddd sg13_hv_pmos w=2u l=0.45u ng=1
xmn_ora en_n cmp_en vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmn_orb en_n servo_en vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xen en_n en_hb en_h vdda vddd vssa shifter

.ends inputs
