* comparator: continuous-time, PMOS input pair, output on vddd (out high when inp > inn)

.subckt comparator inp inn out ib en vdda vddd vssa

* reference diode and tail
xmp_ref ib ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1     $ 2.5 uA from the bias sink, long L to match the tail
xmp_tail1 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1 $ two copies, 5 uA tail
xmp_tail2 tail ib vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* input pair with diode loads
* The pair's well is on its tail. On vdda it held the off pair 3 V into
* reverse body bias, and the operating point of the whole IP then failed at
* ss, 3.0 V, -20 C.
xmp_inp left inp tail tail sg13_hv_pmos w=4u l=1u ng=1   $ small gate area on the signal pins
xmp_inn right inn tail tail sg13_hv_pmos w=4u l=1u ng=1
xmn_left left left vssa vssa sg13_hv_nmos w=1u l=2u ng=1 $ diode loads keep the first-stage swing small
xmn_right right right vssa vssa sg13_hv_nmos w=1u l=2u ng=1

* push-pull gain stage
* The right current sources stage2 through a PMOS mirror and the left current
* sinks it, so stage2 slews at the same current both ways.
xmn_copy turn right vssa vssa sg13_hv_nmos w=1u l=2u ng=1   $ 1:1 copy of the right branch
xmp_turn turn turn vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmp_src stage2 turn vdda vdda sg13_hv_pmos w=2u l=2u ng=1   $ 1:1 with xmp_turn
xmn_sink stage2 left vssa vssa sg13_hv_nmos w=1u l=2u ng=1  $ 1:1 with xmn_left

* vdda buffer
xmp_buf stage3 stage2 vdda vdda sg13_hv_pmos w=3u l=0.5u ng=1 $ W ratio puts the trip near the stage2 balance, equal rise and fall delays
xmn_buf stage3 stage2 vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1

* Output inverter on vddd. Its hv PMOS gets only vddd of gate drive, so it is
* made wide. With stage3 at vdda its gate sits above its source and it is off.
xmp_out out stage3 vddd vddd sg13_hv_pmos w=4u l=0.5u ng=1
xmn_out out stage3 vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1

* enable
* Off pulls the reference and mirror gates to vdda and the tail and stage2
* to vssa, which stops every branch, holds every node and holds out low.
xmp_eninv en_b en vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_eninv en_b en vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_offref ib en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmp_offturn turn en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmn_offstage2 stage2 en_b vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xmn_offtail tail en_b vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1   $ a floating tail stalled the operating point
xmn_offleft left en_b vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1   $ diode loads carry no current when off
xmn_offright right en_b vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1

.ends comparator
