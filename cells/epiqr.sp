* epiqr: top level, core with bias and the two test-mode comparators

.subckt epiqr inp inn outp outn vctrlp vctrln pd cmp_en cmp_in_q cmp_out_q vdda vddd vssa probe=0

* probe=1 opens the loops for the stability bench only (see core)
xcore inp inn outp outn vctrlp vctrln ib_ota ib_cmfb vcm pd vdda vssa core probe={probe}
xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm pd cmp_en vdda vssa bias

* comparators run only in test mode and never in power-down
xnor_pd   cmp_en_b pd cmp_on vdda vssa epiqr_nor2
xinv_en   cmp_en cmp_en_b vdda vssa epiqr_inv

xcmp_in  inp  inn  cmp_in_q  ib_cmp1 cmp_on vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_cmp2 cmp_on vdda vddd vssa comparator

xwon cmp_on vssa cparasitic c=10f
.ends epiqr

* enable glue on vdda, minimum hv devices
.subckt epiqr_inv a y vdda vssa
xmp y a vdda vdda sg13_hv_pmos w=0.6u l=0.45u ng=1
xmn y a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends epiqr_inv

.subckt epiqr_nor2 a b y vdda vssa
xmpa mid a vdda vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xmpb y   b mid  vdda sg13_hv_pmos w=1.2u l=0.45u ng=1
xmna y   a vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
xmnb y   b vssa vssa sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends epiqr_nor2
