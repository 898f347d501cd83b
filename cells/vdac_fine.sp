* vdac_fine: geometric fine string of the vdac, t0 at the segment end nearer the mean

* Tap i sits at the fraction (r^i - 1)/(r^16 - 1) of its segment, which
* carries the coarse ratio r = 12^(1/255) down to single codes. The near and
* far trees each add four switches in series (rho, about 6.4 kOhm against the
* string's 500 kOhm), which would pull the taps together and leave a jump at
* every segment boundary. We stretch the fifteen lower resistors by k and give
* the remainder to the last one, which puts the taps back on the law.
.subckt vdac_fine t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 far vssa
.param lf=975u
.param rho=0.0125
.param r={12**(1/255)}
.param k={(1 + (r**16 - 1)*rho)/(1 - 2*rho)}
.param lu={lf*k*(r - 1)/(r**16 - 1)}
xr0 t0 t1 vssa rppd w=0.5u l={lu}
xr1 t1 t2 vssa rppd w=0.5u l={lu*r}
xr2 t2 t3 vssa rppd w=0.5u l={lu*r**2}
xr3 t3 t4 vssa rppd w=0.5u l={lu*r**3}
xr4 t4 t5 vssa rppd w=0.5u l={lu*r**4}
xr5 t5 t6 vssa rppd w=0.5u l={lu*r**5}
xr6 t6 t7 vssa rppd w=0.5u l={lu*r**6}
xr7 t7 t8 vssa rppd w=0.5u l={lu*r**7}
xr8 t8 t9 vssa rppd w=0.5u l={lu*r**8}
xr9 t9 t10 vssa rppd w=0.5u l={lu*r**9}
xr10 t10 t11 vssa rppd w=0.5u l={lu*r**10}
xr11 t11 t12 vssa rppd w=0.5u l={lu*r**11}
xr12 t12 t13 vssa rppd w=0.5u l={lu*r**12}
xr13 t13 t14 vssa rppd w=0.5u l={lu*r**13}
xr14 t14 t15 vssa rppd w=0.5u l={lu*r**14}
xr15 t15 far vssa rppd w=0.5u l={lf - lu*(r**15 - 1)/(r - 1)}
.ends vdac_fine
