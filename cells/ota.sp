* ota: PMOS-input folded cascode, common-source output stage on each side

.subckt ota inp inn outp outn cmfb ib pd vdda vssa

* bias from the 2.5 uA reference
* PMOS unit: w=42u l=7u at 2.5 uA, Vov near 0.13 V. The low Vov leaves room for
* the load and its cascode below o1p (see the output stage), and the large W L
* keeps the load mismatch near 0.1 mV at the input.
xmref  ib    ib    vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmbn   nbias ib    vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmdn   nbias nbias vssa vssa sg13_hv_nmos w=10u l=18u ng=1  $ NMOS unit, 2.5 uA at Vov near 0.3 V
xmbc   ncas  ib    vdda vdda sg13_hv_pmos w=21u l=7u ng=1    $ half unit, 1.25 uA
xmdc   ncas  ncas  vssa vssa sg13_hv_nmos w=1u l=12u ng=1   $ low W/L puts the fold nodes near 0.43 V
xmbp   pcas  nbias vssa vssa sg13_hv_nmos w=5u l=18u ng=1   $ half unit, 1.25 uA
xmdp   pcas  pcas  vdda vdda sg13_hv_pmos w=2u l=5.5u ng=1  $ low W/L leaves 0.3 V across the loads

* tail, 10 uA
xmt1 tail ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmt2 tail ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmt3 tail ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmt4 tail ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1

* input pair
* W L = 600 um2 holds the pair's offset sigma near 0.26 mV, and W/L = 150
* gives gm/Id near 20
xmip foldp inp tail tail sg13_hv_pmos w=300u l=2u ng=1
xmin foldn inn tail tail sg13_hv_pmos w=300u l=2u ng=1

* fold sinks, 7.5 uA a side
* Two and a half units on nbias and a half unit on the CMFB line. Long L keeps
* their mismatch near 0.17 mV at the input. The third device is 3 percent wide
* so that the CMFB pair sits balanced at tt (output common mode on vcm).
xmfp1 foldp nbias vssa vssa sg13_hv_nmos w=10u l=18u ng=1
xmfp2 foldp nbias vssa vssa sg13_hv_nmos w=10u l=18u ng=1
xmfp3 foldp nbias vssa vssa sg13_hv_nmos w=5.15u l=18u ng=1
xmfp4 foldp cmfb  vssa vssa sg13_hv_nmos w=4u l=14u ng=1
xmfn1 foldn nbias vssa vssa sg13_hv_nmos w=10u l=18u ng=1
xmfn2 foldn nbias vssa vssa sg13_hv_nmos w=10u l=18u ng=1
xmfn3 foldn nbias vssa vssa sg13_hv_nmos w=5.15u l=18u ng=1
xmfn4 foldn cmfb  vssa vssa sg13_hv_nmos w=4u l=14u ng=1

* cascodes and loads, 2.5 uA a side
xmcnp o1p ncas foldp vssa sg13_hv_nmos w=10u l=1u ng=1
xmcnn o1n ncas foldn vssa sg13_hv_nmos w=10u l=1u ng=1
xmcpp o1p pcas loadp vdda sg13_hv_pmos w=20u l=1u ng=1
xmcpn o1n pcas loadn vdda sg13_hv_pmos w=20u l=1u ng=1
xmlp  loadp ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1
xmln  loadn ib vdda vdda sg13_hv_pmos w=42u l=7u ng=1

* output stages, 30 uA a side
* o1p sits one Vsg of xmop below vdda, and that Vsg must hold the PMOS load
* and its cascode, each 100 mV clear of saturation. W 20 um keeps Vsg at or
* above 0.65 V even at ff, 3.0 V, 85 C, for a gm near 0.24 mS.
xmop outp o1p vdda vdda sg13_hv_pmos w=20u l=0.5u ng=1
xmon outn o1n vdda vdda sg13_hv_pmos w=20u l=0.5u ng=1
xmsp outp nbias vssa vssa sg13_hv_nmos w=20u l=3u ng=1   $ Vdsat near 0.25 V for the 0.5 V floor
xmsn outn nbias vssa vssa sg13_hv_nmos w=20u l=3u ng=1

* Miller compensation
* Rz near 20 kOhm, about (1 + CL/Cc)/gm of the output stage, puts the zero on
* the output pole
xrzp o1p midp vssa rppd w=1u l=76u
xrzn o1n midn vssa rppd w=1u l=76u
xccp midp outp cap_cmim w=25.8u l=25.8u         $ 1.0 pF sets omega_t with gm of the pair
xccn midn outn cap_cmim w=25.8u l=25.8u

* power-down
xmpdp pdb pd vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xmpdn pdb pd vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmsref  ib    pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmspcas pcas  pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmstail tail  pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmso1p  o1p   pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmso1n  o1n   pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmslp   loadp pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 $ between two off devices in power-down
xmsln   loadn pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmsfp   foldp pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1 $ likewise, with the pair and sinks off
xmsfn   foldn pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmsnb   nbias pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmsncas ncas  pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmsout  outp  pd  outn vssa sg13_hv_nmos w=2u l=0.45u ng=1
xmsin   inp   pd  inn  vssa sg13_hv_nmos w=2u l=0.45u ng=1

.ends ota
