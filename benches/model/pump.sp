Pomrel model bench: pump current against vctrl for every ratio, gear off and on
* stimulus.spice holds the sweeps, written by the bench

.param pup=0 pdn=0 pm0=0 pm1=0 pm2=1 pm3=0 pgear=0

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* static controls through 200 ohm
Vup ups 0 {pup*vdd}
Rup ups up 200
Vupb upbs 0 {(1-pup)*vdd}
Rupb upbs upb 200
Vdn dns 0 {pdn*vdd}
Rdn dns dn 200
Vdnb dnbs 0 {(1-pdn)*vdd}
Rdnb dnbs dnb 200
Ven ens 0 {vdd}
Ren ens en 200
Vgear gears 0 {pgear*vdd}
Rgear gears gear 200
Vm0 m0s 0 {pm0*vdd}
Rm0 m0s m0 200
Vm1 m1s 0 {pm1*vdd}
Rm1 m1s m1 200
Vm2 m2s 0 {pm2*vdd}
Rm2 m2s m2 200
Vm3 m3s 0 {pm3*vdd}
Rm3 m3s m3 200

* the filter node held by a source
Vout vctrl 0 0.5

Xcp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd 0 cp

.include stimulus.spice
.end
