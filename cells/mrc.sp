* mrc: Czarnul MOS resistive circuit quad

* One quad device: ten segments in series (10 um each as built), each its own
* instance so that every segment draws its own mismatch (an m= copy would share
* one draw).
.subckt mrc_leg d g s b w=3u l=10u
xs1  d  g n1 b sg13_hv_nmos w={w} l={l} ng=1
xs2  n1 g n2 b sg13_hv_nmos w={w} l={l} ng=1
xs3  n2 g n3 b sg13_hv_nmos w={w} l={l} ng=1
xs4  n3 g n4 b sg13_hv_nmos w={w} l={l} ng=1
xs5  n4 g n5 b sg13_hv_nmos w={w} l={l} ng=1
xs6  n5 g n6 b sg13_hv_nmos w={w} l={l} ng=1
xs7  n6 g n7 b sg13_hv_nmos w={w} l={l} ng=1
xs8  n7 g n8 b sg13_hv_nmos w={w} l={l} ng=1
xs9  n8 g n9 b sg13_hv_nmos w={w} l={l} ng=1
xs10 n9 g s  b sg13_hv_nmos w={w} l={l} ng=1
.ends mrc_leg

* (i(xa) - i(xb)) / (v(a) - v(b)) = K (vc1 - vc2). The pair gated by the
* vctrln line is made wider by epsilon = 1.35 percent, which puts the designed
* offset V0 = epsilon Vov (about 10 mV) into G = K (Vd - V0). The caller sets
* w1 or w2 so that the wider pair follows vctrln in both quads.
.subckt mrc a b xa xb vc1 vc2 vssa w1=3.7u w2=3.7u l=10u
* W 3.7 um, L 100 um: K near 5.2 uA/V2 centres f90 on 20 kHz with 4.36 pF,
* and W L = 370 um2 keeps the quad offset sigma under 0.6 mV
xa_xa a  vc1 xa vssa mrc_leg w={w1} l={l}
xa_xb a  vc2 xb vssa mrc_leg w={w2} l={l}
xb_xa b  vc2 xa vssa mrc_leg w={w2} l={l}
xb_xb b  vc1 xb vssa mrc_leg w={w1} l={l}
.ends mrc
