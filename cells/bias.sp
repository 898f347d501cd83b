* bias: beta multiplier with start-up and power-down, reference sinks, vcm and the comparator enable

.subckt bias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm cmp_on pd cmp_en vdda vssa

* PMOS mirror
xmp_ref vgn vpg vdda vdda sg13_hv_pmos w=2u l=4u ng=1 $ long L for supply rejection
xmp_dio vpg vpg vdda vdda sg13_hv_pmos w=2u l=4u ng=1

* NMOS pair, ratio 4
* The unit diode's W/L is set for Vgs = 0.9 V at 2.5 uA, so that its replica
* below gives the common-mode reference. Over process the threshold shift is
* partly offset by the rppd spread, and over temperature by the rising overdrive.
xmn_ref vgn vgn vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1 $ Vgs 0.9 V at 2.5 uA
xmn_deg1 vpg vgn nr vssa sg13_hv_nmos w=2.2u l=4u ng=1
xmn_deg2 vpg vgn nr vssa sg13_hv_nmos w=2.2u l=4u ng=1
xmn_deg3 vpg vgn nr vssa sg13_hv_nmos w=2.2u l=4u ng=1
xmn_deg4 vpg vgn nr vssa sg13_hv_nmos w=2.2u l=4u ng=1

xr_deg nr vssa vssa rppd w=1u l=218u $ 57 kOhm, I R = Vov / 2 at ratio 4 gives 2.5 uA

* vcm replica
* vcm is a pin that the input driver references, and it sets the CMFB's
* target. A replica of the unit branch drives it, so a load on the pin moves
* vcm alone and never the multiplier or the reference currents.
xmp_rep vcm vpg vdda vdda sg13_hv_pmos w=2u l=4u ng=1 $ copy of xmp_ref
xmn_rep vcm vcm vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1 $ copy of xmn_ref, Vgs 0.9 V at 2.5 uA

* start-up
* A weak pull-up holds x high while the multiplier is off, and xmn_kick then
* pulls vpg down into vgn. Once vgn rises, xmn_sense pulls x low and the kick
* device is reverse biased. The pull-up is the only standing current, so it
* is long, with its gate grounded and a pd switch at its drain: its channel
* stays formed in power-down and it acts at once on release. At L = 500 um
* its few nanoamperes at ss, 3.0 V, -20 C left x and xw to leakage and the
* operating point failed, so L is 200 um. The switch is an NMOS pass on pd_b,
* which passes the low x with no threshold drop. A PMOS switch on pd held xw
* at its own threshold (1.36 to 1.53 V over the corners), a node on which no
* fixed start suited every corner, and operating points fell back.
xmp_weak xw vssa vdda vdda sg13_hv_pmos w=0.3u l=200u ng=1 $ about 150 nA
xmn_wsw x pd_b xw vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 $ smallest device, only 150 nA
xmn_sense x vgn vssa vssa sg13_hv_nmos w=1u l=1u ng=1 $ far stronger than the pull-up at vgn = 0.9 V
xmn_kick vpg x vgn vssa sg13_hv_nmos w=0.5u l=1u ng=1

* power-down
xmp_pdinv pd_b pd vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_pdinv pd_b pd vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmp_pdvpg vpg pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmn_pdvgn vgn pd vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xmn_pdvcm vcm pd vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xmn_pdx x pd vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1

* always-on sinks
xmn_ota ib_ota vgn vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1 $ 1:1 with xmn_ref
xmn_cmfb ib_cmfb vgn vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1

* test-mode sinks
* Their gate is switched rather than their drain, so no node is left floating
* and the mirror sees no series drop.
xmp_eninv cmp_en_b cmp_en vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1
xmn_eninv cmp_en_b cmp_en vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
xmn_pass vgc cmp_en vgn vssa sg13_hv_nmos w=1u l=0.5u ng=1
xmn_off vgc cmp_en_b vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1
xmn_cmp1 ib_cmp1 vgc vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1 $ 1:1 with xmn_ref
xmn_cmp2 ib_cmp2 vgc vssa vssa sg13_hv_nmos w=2.2u l=4u ng=1

* comparator enable
* cmp_on is cmp_en and not pd. pd drives the upper PMOS of the NOR and holds
* the middle node at vdda whenever the IP is on. With cmp_en_b on top that node
* floated in normal mode and stalled the operating point at ss, 3.0 V, -20 C.
xmp_onb on_mid pd vdda vdda sg13_hv_pmos w=1.2u l=0.45u ng=1 $ twice xmp_eninv, as two are in series
xmp_ona cmp_on cmp_en_b on_mid vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xmn_ona cmp_on cmp_en_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmn_onb cmp_on pd vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1

.ends bias
