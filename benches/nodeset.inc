* Operating-point start for a deck whose IP instance is xdut, on the drawn
* blocks (extracted bias, comparators and core)
* Newton from ngspice's zero start does not reach the IP's operating point,
* and gmin and source stepping both fail after it (design review, Operating
* points on the drawn blocks). These nodesets start it near the solution.
* The nodes that hang from vdda follow the supply: the plain 3.3 V numbers
* that they had before sat 0.3 V off at 3.0 V. The start-up node xw has no
* nodeset: it follows x through the pd_b pass device. Nor has the beta
* multiplier's vgn, which spreads from 0.87 to 0.93 V over the corners: a fixed
* start there held the multiplier's current off its value at ss_cold, and a
* sample fell back. The logic nodes start at their levels with pd and cmp_en
* low; from 0 V the inverted pd lines would start every power-down switch of
* the OTA and the CMFB closed.
* The core's inner nodes are named as extracted (xota.n becomes xota_n). A {}
* expression on a node that does not exist is a syntax error in ngspice, so a
* deck that includes this file runs on the drawn blocks and not --schematic.
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9
.nodeset v(xdut.ib_ota)={vdd-0.83} v(xdut.ib_cmfb)={vdd-0.95}
.nodeset v(xdut.xbias.vpg)={vdd-1.22} v(xdut.xbias.nr)=0.13 v(xdut.xbias.x)=0
.nodeset v(xdut.xcore.xota_tail)=1.53 v(xdut.xcore.xota_foldp)=0.43 v(xdut.xcore.xota_foldn)=0.43
.nodeset v(xdut.xcore.xota_o1p)={vdd-0.82} v(xdut.xcore.xota_o1n)={vdd-0.82}
.nodeset v(xdut.xcore.xota_midp)={vdd-0.82} v(xdut.xcore.xota_midn)={vdd-0.82}
.nodeset v(xdut.xcore.xota_loadp)={vdd-0.31} v(xdut.xcore.xota_loadn)={vdd-0.31}
.nodeset v(xdut.xcore.xota_pcas)={vdd-1.15} v(xdut.xcore.xota_nbias)=0.88 v(xdut.xcore.xota_ncas)=1.18
.nodeset v(xdut.xcore.xcmfb_sense)=0.9 v(xdut.xcore.xcmfb_tail)=2.0 v(xdut.xcore.xcmfb_dump)=0.9
.nodeset v(xdut.xcore.xota_pdb)={vdd} v(xdut.xcore.xcmfb_pdb)={vdd} v(xdut.xbias.pd_b)={vdd}
.nodeset v(xdut.xbias.cmp_en_b)={vdd} v(xdut.xbias.on_mid)={vdd} v(xdut.cmp_on)=0 v(xdut.xbias.vgc)=0
.nodeset v(xdut.xcmp_in.en_b)={vdd} v(xdut.xcmp_out.en_b)={vdd}

* Input shifters and the control DAC's logic, at the levels of the deck's pd
* at the start (pd_start), code and mode. Each shifter's latch starts on its
* own side; from 0 V on both sides Newton had to resolve every latch at once
* and failed.
.param bit7={floor(code/128)-2*floor(code/256)} bit6={floor(code/64)-2*floor(code/128)}
.param bit5={floor(code/32)-2*floor(code/64)} bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param enable={max(cmp_en_level, servo_en)*(1-pd_start)}
.param cmp_en_level=0
.param dac_on={vctrl_int*(1-pd_start)} clamped={vctrl_int*pd_start}
.nodeset v(xdut.pd_h)={vdd*pd_start} v(xdut.xinputs.pd_b)={vddd*(1-pd_start)}
.nodeset v(xdut.xinputs.pd_w)={vdd*pd_start} v(xdut.xinputs.pd_wb)={vdd*(1-pd_start)}
.nodeset v(xdut.xinputs.en_n)={vddd*(1-enable)} v(xdut.xinputs.xen.in_b)={vddd*enable}
.nodeset v(xdut.en_h)={vdd*enable} v(xdut.xinputs.en_hb)={vdd*(1-enable)}
.nodeset v(xdut.xvdac.s7)={vdd*bit7} v(xdut.xvdac.s7_b)={vdd*(1-bit7)} v(xdut.xvdac.xsh7.in_b)={vddd*(1-bit7)}
.nodeset v(xdut.xvdac.s6)={vdd*bit6} v(xdut.xvdac.s6_b)={vdd*(1-bit6)} v(xdut.xvdac.xsh6.in_b)={vddd*(1-bit6)}
.nodeset v(xdut.xvdac.s5)={vdd*bit5} v(xdut.xvdac.s5_b)={vdd*(1-bit5)} v(xdut.xvdac.xsh5.in_b)={vddd*(1-bit5)}
.nodeset v(xdut.xvdac.s4)={vdd*bit4} v(xdut.xvdac.s4_b)={vdd*(1-bit4)} v(xdut.xvdac.xsh4.in_b)={vddd*(1-bit4)}
.nodeset v(xdut.xvdac.s3)={vdd*bit3} v(xdut.xvdac.s3_b)={vdd*(1-bit3)} v(xdut.xvdac.xsh3.in_b)={vddd*(1-bit3)}
.nodeset v(xdut.xvdac.s2)={vdd*bit2} v(xdut.xvdac.s2_b)={vdd*(1-bit2)} v(xdut.xvdac.xsh2.in_b)={vddd*(1-bit2)}
.nodeset v(xdut.xvdac.s1)={vdd*bit1} v(xdut.xvdac.s1_b)={vdd*(1-bit1)} v(xdut.xvdac.xsh1.in_b)={vddd*(1-bit1)}
.nodeset v(xdut.xvdac.s0)={vdd*bit0} v(xdut.xvdac.s0_b)={vdd*(1-bit0)} v(xdut.xvdac.xsh0.in_b)={vddd*(1-bit0)}
.nodeset v(xdut.xvdac.int)={vdd*vctrl_int} v(xdut.xvdac.int_b)={vdd*(1-vctrl_int)} v(xdut.xvdac.xsh_int.in_b)={vddd*(1-vctrl_int)}
.nodeset v(xdut.xvdac.pd_b)={vdd*(1-pd_start)}
.nodeset v(xdut.xvdac.on)={vdd*dac_on} v(xdut.xvdac.on_b)={vdd*(1-dac_on)}
.nodeset v(xdut.xvdac.hold)={vdd*clamped} v(xdut.xvdac.hold_b)={vdd*(1-clamped)}

* The control DAC's reference and string, on in held and servo modes and at
* vssa when off. Its lines start on the DAC's law, at the rails where the
* held mode clamps them in power-down, and the pins' lines on theirs.
.include benches/vdac_nodeset.inc
.nodeset v(vctrlp)={dac_on*(2.594+vd_dac/2)+clamped*vdd+(1-vctrl_int)*(vmean+vd/2)}
.nodeset v(vctrln)={dac_on*(2.594-vd_dac/2)+(1-vctrl_int)*(vmean-vd/2)}
.nodeset v(xdut.xvdac.top)={dac_on*2.805} v(xdut.xvdac.gate)={vdd-dac_on*0.79}
.nodeset v(xdut.xvdac.base)={dac_on*1.93} v(xdut.xvdac.ref_a)={dac_on*0.99} v(xdut.xvdac.ref_b)={dac_on*0.99}
.nodeset v(xdut.xvdac.e1)={dac_on*0.72} v(xdut.xvdac.e8)={dac_on*0.67} v(xdut.xvdac.ptat)={dac_on*0.72}
.nodeset v(xdut.xvdac.mid)={dac_on*2.594}
