EPIQR analog supply current in power-down and active, comparators off
.include benches/fixture.inc

vsrcp srcp 0 0.9
vsrcn srcn 0 0.9
vpd pd 0 pwl(0 {vdd} 150u {vdd} 150.01u 0)
vcmp_en cmp_en 0 0

.option method=gear reltol=1e-4

.control
save i(vvdda) i(vvddd)
tran 20n 300u 0 200n
let idda = -i(vvdda)
meas tran i_pd avg idda from=100u to=150u
meas tran i_on avg idda from=250u to=300u
let i_pd_na = i_pd*1e9
let i_active_ua = i_on*1e6
echo "i_pd_na = $&i_pd_na"
echo "i_active_ua = $&i_active_ua"
.endc
.end
