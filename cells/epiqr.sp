* epiqr: top level, core with bias and the two test-mode comparators

.subckt epiqr inp inn outp outn vctrlp vctrln pd cmp_en cmp_in_q cmp_out_q vcm vdda vddd vssa

* the OTA gates and the CMFB sink gates join their nets here
xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd vdda vssa core
xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm cmp_on pd cmp_en vdda vssa bias

* test-mode comparators, enabled by the bias block's cmp_on
xcmp_in  inp  inn  cmp_in_q  ib_cmp1 cmp_on vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_cmp2 cmp_on vdda vddd vssa comparator

xwon cmp_on vssa cparasitic c=10f
xwvcm vcm vssa cparasitic c=20f
.ends epiqr
