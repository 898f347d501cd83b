* cmfb: resistive common-mode sense and PMOS error pair for the OTA

.subckt cmfb outp outn vcm cmfb ib pd vdda vssa

* sense
* 1 MOhm a side loads the 100 kOhm quad terminal by 10 percent, and the bypass
* caps keep the sense node flat above the R C corner
xrsp outp sense vssa rhigh w=0.5u l=30.05u b=11
xrsn outn sense vssa rhigh w=0.5u l=30.05u b=11
xcsp outp sense cap_cmim w=11.5u l=11.5u
xcsn outn sense cap_cmim w=11.5u l=11.5u

* bias and tail, 5 uA
xmref ib   ib vdda vdda sg13_hv_pmos w=14u l=7u ng=1
xmt1  tail ib vdda vdda sg13_hv_pmos w=14u l=7u ng=1
xmt2  tail ib vdda vdda sg13_hv_pmos w=14u l=7u ng=1

* error pair
* A high output common mode lowers the sense side's current, and so the
* fold sinks' current, which lets the first stage outputs rise. The small
* W/L keeps the common-mode crossover near 0.4 MHz, below the cmfb node pole.
xmsense cmfb sense tail tail sg13_hv_pmos w=3u l=3u ng=1
xmvcm   dump vcm   tail tail sg13_hv_pmos w=3u l=3u ng=1

* diode loads
* Each is two OTA half units, so cmfb mirrors 1.25 uA into each fold sink at balance.
xmd1 cmfb cmfb vssa vssa sg13_hv_nmos w=4u l=14u ng=1
xmd2 cmfb cmfb vssa vssa sg13_hv_nmos w=4u l=14u ng=1
xmd3 dump dump vssa vssa sg13_hv_nmos w=4u l=14u ng=1
xmd4 dump dump vssa vssa sg13_hv_nmos w=4u l=14u ng=1

* power-down
* The pair's tail goes low, not high: a high tail would drive the pair's
* current into the pulled-down drains.
xmpdp pdb pd vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xmpdn pdb pd vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmsref  ib   pdb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xmstail tail pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmscmfb cmfb pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1
xmsdump dump pd  vssa vssa sg13_hv_nmos w=1u l=0.45u ng=1

.ends cmfb
