* epiqr: top level, core with bias and the two test-mode comparators

.subckt epiqr inp inn outp outn vctrlp vctrln pd cmp_en cmp_in_q cmp_out_q vcm vdda vddd vssa

* the OTA gates and the CMFB sink gates join their nets here
xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core
xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm pd cmp_en vdda vssa bias

* comparators run only in test mode and never in power-down
xnor_pd   cmp_en_b pd cmp_on vdda vssa epiqr_nor2
xinv_en   cmp_en cmp_en_b vdda vssa epiqr_inv

xcmp_in  inp  inn  cmp_in_q  ib_cmp1 cmp_on vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_cmp2 cmp_on vdda vddd vssa comparator

xwon cmp_on vssa cparasitic c=10f
xwvcm vcm vssa cparasitic c=20f
.ends epiqr

* enable glue on vdda, minimum hv devices
.subckt epiqr_inv a y vdda vssa
xmp y a vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xmn y a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends epiqr_inv

* The b input (pd) drives the upper PMOS, so the stack's middle node is held
* at vdda whenever the IP is on. With a on top it floated in normal mode and
* stalled the operating point at ss, 3.0 V, -20 C.
.subckt epiqr_nor2 a b y vdda vssa
xmpb mid b vdda vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xmpa y   a mid  vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xmna y   a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmnb y   b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends epiqr_nor2
