Pomrel model bench: charge that each gear edge leaves on the filter, pump enabled and idle
* stimulus.spice holds the ratio sweep, written by the bench

.param pm0=0 pm1=0 pm2=0 pm3=1

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* pump enabled and idle, controls through 200 ohm with 100 ps edges
Vup ups 0 0
Rup ups up 200
Vupb upbs 0 {vdd}
Rupb upbs upb 200
Vdn dns 0 0
Rdn dns dn 200
Vdnb dnbs 0 {vdd}
Rdnb dnbs dnb 200
Ven ens 0 {vdd}
Ren ens en 200
Vm0 m0s 0 {pm0*vdd}
Rm0 m0s m0 200
Vm1 m1s 0 {pm1*vdd}
Rm1 m1s m1 200
Vm2 m2s 0 {pm2*vdd}
Rm2 m2s m2 200
Vm3 m3s 0 {pm3*vdd}
Rm3 m3s m3 200

* gear on at 50 ns, off at 200 ns
Vgear gears 0 pwl(0 0 50n 0 50.1n {vdd} 200n {vdd} 200.1n 0)
Rgear gears gear 200

Xcp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd 0 cp
Xlf vctrl vc1 gear vdd 0 lf
Cw_vctrl vctrl 0 30f

.ic v(vctrl)=0.5 v(vc1)=0.5
.option method=trap

.include stimulus.spice
.end
