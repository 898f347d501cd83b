* select2: 2:1 PMOS pass select, in1 when s is high

* With the vdac off the string sits at vssa and both PMOS are off, so off
* grounds the output to keep the node defined.
.subckt select2 in0 in1 out s s_b off vdda vssa
xmp_in0 out s in0 vdda sg13_hv_pmos w=4u l=0.45u ng=1
xmp_in1 out s_b in1 vdda sg13_hv_pmos w=4u l=0.45u ng=1
xmn_off out off vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
.ends select2
