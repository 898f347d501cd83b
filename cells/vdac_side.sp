* vdac_side: one line of the vdac, coarse string, trees, fine string and output switch

.subckt vdac_side near far line s7 s7_b s6 s6_b s5 s5_b s4 s4_b s3 s3_b s2 s2_b s1 s1_b s0 s0_b
+ on_b vdda vssa
.param big={12**(16/255)}

* coarse segments
* near is the end at the mean. Segment j drops in proportion to big^j. All
* have one length and a width in proportion to their conductance, so the end
* resistance is the same fraction of each and the ratios hold at every
* resistor corner.
xrc0 near n1 vssa rppd w={0.506u*big**15 - 0.006u} l=15.45u
xrc1 n1 n2 vssa rppd w={0.506u*big**14 - 0.006u} l=15.45u
xrc2 n2 n3 vssa rppd w={0.506u*big**13 - 0.006u} l=15.45u
xrc3 n3 n4 vssa rppd w={0.506u*big**12 - 0.006u} l=15.45u
xrc4 n4 n5 vssa rppd w={0.506u*big**11 - 0.006u} l=15.45u
xrc5 n5 n6 vssa rppd w={0.506u*big**10 - 0.006u} l=15.45u
xrc6 n6 n7 vssa rppd w={0.506u*big**9 - 0.006u} l=15.45u
xrc7 n7 n8 vssa rppd w={0.506u*big**8 - 0.006u} l=15.45u
xrc8 n8 n9 vssa rppd w={0.506u*big**7 - 0.006u} l=15.45u
xrc9 n9 n10 vssa rppd w={0.506u*big**6 - 0.006u} l=15.45u
xrc10 n10 n11 vssa rppd w={0.506u*big**5 - 0.006u} l=15.45u
xrc11 n11 n12 vssa rppd w={0.506u*big**4 - 0.006u} l=15.45u
xrc12 n12 n13 vssa rppd w={0.506u*big**3 - 0.006u} l=15.45u
xrc13 n13 n14 vssa rppd w={0.506u*big**2 - 0.006u} l=15.45u
xrc14 n14 n15 vssa rppd w={0.506u*big**1 - 0.006u} l=15.45u
xrc15 n15 far vssa rppd w={0.506u*big**0 - 0.006u} l=15.45u

* segment ends and fine string
* Every tap is a node voltage of one series string, and the fine string
* always spans two adjacent coarse nodes, so the line rises with the code
* whatever the switches and the fine string load.
xnear near n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 fine0 s4 s4_b s5 s5_b s6 s6_b s7 s7_b on_b vdda vssa select16
xfar n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 far fine_far s4 s4_b s5 s5_b s6 s6_b s7 s7_b on_b vdda vssa select16
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine_far vssa vdac_fine

* tap
xtap fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 tap s0 s0_b s1 s1_b s2 s2_b s3 s3_b on_b vdda vssa select16
xmp_out line on_b tap vdda sg13_hv_pmos w=4u l=0.45u ng=1

.ends vdac_side
