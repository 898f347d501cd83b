* epiqr: top level, core with bias, the two test-mode comparators, the control DAC and the input shifters

.subckt epiqr inp inn outp outn vctrlp vctrln pd cmp_en servo_en vctrl_int
+ code7 code6 code5 code4 code3 code2 code1 code0 cmp_in_q cmp_out_q vcm vdda vddd vssa

* the OTA gates and the CMFB sink gates join their nets here
xcore inp inn outp outn vctrlp vctrln sump sumn sump sumn cmfb cmfb ib_ota ib_cmfb vcm pd_h vdda vssa core
xbias ib_ota ib_cmfb ib_cmp1 ib_cmp2 vcm cmp_on pd_h en_h vdda vssa bias

* test-mode comparators, enabled by the bias block's cmp_on
xcmp_in  inp  inn  cmp_in_q  ib_cmp1 cmp_on vdda vddd vssa comparator
xcmp_out outp outn cmp_out_q ib_cmp2 cmp_on vdda vddd vssa comparator

* vddd controls to vdda, and the control DAC
xinputs pd cmp_en servo_en pd_h en_h vdda vddd vssa inputs
xvdac code7 code6 code5 code4 code3 code2 code1 code0 vctrl_int pd_h vctrlp vctrln vcm vdda vddd vssa vdac

xwon cmp_on vssa cparasitic c=10f
xwvcm vcm vssa cparasitic c=20f
xwpd pd_h vssa cparasitic c=30f
xwen en_h vssa cparasitic c=10f
.ends epiqr
