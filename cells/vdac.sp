* vdac: 8-bit geometric control DAC, vctrlp and vctrln about a bandgap-held mean

.subckt vdac code7 code6 code5 code4 code3 code2 code1 code0 vctrl_int pd vctrlp vctrln vcm vdda vddd vssa

* level shifters
xsh7 code7 s7 s7_b vdda vddd vssa shifter
xsh6 code6 s6 s6_b vdda vddd vssa shifter
xsh5 code5 s5 s5_b vdda vddd vssa shifter
xsh4 code4 s4 s4_b vdda vddd vssa shifter
xsh3 code3 s3 s3_b vdda vddd vssa shifter
xsh2 code2 s2 s2_b vdda vddd vssa shifter
xsh1 code1 s1 s1_b vdda vddd vssa shifter
xsh0 code0 s0 s0_b vdda vddd vssa shifter
xsh_int vctrl_int int int_b vdda vddd vssa shifter

* mode
* on = int and not pd, hold = int and pd
xmp_pdinv pd_b pd vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_pdinv pd_b pd vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_on1 on_mid pd vdda vdda sg13_hv_pmos w=1.2u l=0.5u ng=1
xmp_on2 on int_b on_mid vdda sg13_hv_pmos w=1.2u l=0.5u ng=1
xmn_on1 on int_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_on2 on pd vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_oninv on_b on vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_oninv on_b on vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_hold1 hold_mid pd_b vdda vdda sg13_hv_pmos w=1.2u l=0.5u ng=1
xmp_hold2 hold int_b hold_mid vdda sg13_hv_pmos w=1.2u l=0.5u ng=1
xmn_hold1 hold int_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_hold2 hold pd_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_holdinv hold_b hold vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_holdinv hold_b hold vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1

* string
* The mid resistors share the coarse segments' length, and their width
* makes each one the drop of half the code-0 span.
xupper upper0 top vctrlp s7 s7_b s6 s6_b s5 s5_b s4 s4_b s3 s3_b s2 s2_b s1 s1_b s0 s0_b
+ on_b vdda vssa vdac_side
xrmid_up upper0 mid vssa rppd w={0.506u*(12**(16/255) - 1)*12**(240/255) - 0.006u} l=15.45u
xrmid_low mid lower0 vssa rppd w={0.506u*(12**(16/255) - 1)*12**(240/255) - 0.006u} l=15.45u
xlower lower0 lower16 vctrln s7 s7_b s6 s6_b s5 s5_b s4 s4_b s3 s3_b s2 s2_b s1 s1_b s0 s0_b
+ on_b vdda vssa vdac_side
xrdiv lower16 base vssa rppd w=0.5u l=236u $ 121 kOhm, sets the mean

* reference
* Kuijk cell with the string as its upper resistor. The amplifier holds
* ref_a and ref_b equal, so the branches carry equal currents and the 1:8
* pnp pair puts VT ln 8 across xrptat. The ra resistors add a VBE current,
* which cancels the PTAT slope at mid (2.6 V). The rs resistors lift both
* inputs by about 0.3 V, because an NMOS pair cannot sit at VBE at 85 C.
xr1a base ref_a vssa rppd w=0.5u l=973u $ 500 kOhm
xr1b base ref_b vssa rppd w=0.5u l=973u
xraa ref_a vssa vssa rppd w=0.5u l=1441.7u $ 741 kOhm, tuned with xrptat for the flattest mean over -20 to 85 C
xrab ref_b vssa vssa rppd w=0.5u l=1441.7u
xrsa ref_a e1 vssa rppd w=0.5u l=975u $ 501 kOhm
xrsb ref_b ptat vssa rppd w=0.5u l=975u
xrptat ptat e8 vssa rppd w=0.5u l=201.8u $ 104 kOhm, 0.52 uA a pnp at 27 C
xq1 vssa vssa e1 pnpMPA
xq8_1 vssa vssa e8 pnpMPA
xq8_2 vssa vssa e8 pnpMPA
xq8_3 vssa vssa e8 pnpMPA
xq8_4 vssa vssa e8 pnpMPA
xq8_5 vssa vssa e8 pnpMPA
xq8_6 vssa vssa e8 pnpMPA
xq8_7 vssa vssa e8 pnpMPA
xq8_8 vssa vssa e8 pnpMPA

* amplifier
* The tail copies the bias block's vcm diode at about a sixth of its W/L, near
* 0.4 uA.
xmn_bias tail_g on vcm vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_biasoff tail_g on_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_tail tail tail_g vssa vssa sg13_hv_nmos w=2u l=20u ng=1
xmn_tailoff tail on_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_inb mirror ref_b tail vssa sg13_hv_nmos w=2u l=2u ng=1
xmn_ina gate ref_a tail vssa sg13_hv_nmos w=2u l=2u ng=1
xmp_mirror mirror mirror vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xmp_load gate mirror vdda vdda sg13_hv_pmos w=1u l=4u ng=1

* pass device
* Miller capacitance from top to the gate holds top stiff above the loop's
* first pole. With the capacitance from the gate to vdda instead, the two
* 6 pF lines hanging on the string gave a second pole near 20 kHz and 16
* degrees of phase margin.
xmp_pass top gate vdda vdda sg13_hv_pmos w=9u l=1u ng=1
xmp_gateoff gate on vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xcc top gate cap_cmim w=10u l=10u

* start-up
* With the string at vssa the NMOS pair is off and the loop can rest at zero
* current. alive is low while the pair carries less than the dead sink, and
* the kick then feeds top from vdda. Both are off when the vdac is off.
xmp_alive alive mirror vdda vdda sg13_hv_pmos w=1u l=4u ng=1
xmn_dead alive tail_g vssa vssa sg13_hv_nmos w=0.3u l=20u ng=1
xmp_aliveoff alive on vdda vdda sg13_hv_pmos w=0.3u l=0.5u ng=1
xmp_kick top alive vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1

* held-mode clamps
* In power-down with vctrl_int high the lines go to the rails, so that Vd
* comes down onto the code from above at the release and never passes
* under the quads' V0.
xmp_clamp vctrlp hold_b vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1
xmn_clamp vctrln hold vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1

* off-state ties
* Off, the pnp emitters and the string's foot are tied to vssa rather than
* left on their resistors alone.
xmn_offe1 e1 on_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_offe8 e8 on_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_offbase base on_b vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1

.ends vdac
