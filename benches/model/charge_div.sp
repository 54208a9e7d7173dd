Pomrel model bench: the detector and pump held at zero phase error with the divider's own fb edges, charge into the filter a cycle
* stimulus.spice holds the fb source and the ratio sweep, written by the bench.
* charge.sp drives fb from an ideal source through 100 ohm. In the loop fb is the divider's
* output, and its edges move the charge at zero error, which sets the locked phase. Here fb
* replays the rise and fall of the divider's first fb pulse in div.sp (on its own load there), so
* the source sits on fb directly, with each rise on a ref edge.

.param pm0=0 pm1=0 pm2=0 pm3=1 vhold=0.5

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* ref as in charge.sp, the detector held in reset until 2.5 ns
Vref refs 0 pulse(0 {vdd} 5n 125p 125p 9.875n 20n)
Rref refs ref 100
Cref ref 0 30f
Vrst rsts 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
Rrst rsts rst 100

Xpfd ref fb rst up upb dn dnb late vdd 0 pfd
Clate late 0 5f

* pump enabled, gear off, ratio static through 200 ohm
Ven ens 0 {vdd}
Ren ens en 200
Vgear gear 0 0
Vm0 m0s 0 {pm0*vdd}
Rm0 m0s m0 200
Vm1 m1s 0 {pm1*vdd}
Rm1 m1s m1 200
Vm2 m2s 0 {pm2*vdd}
Rm2 m2s m2 200
Vm3 m3s 0 {pm3*vdd}
Rm3 m3s m3 200

Xcp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd 0 cp

* the loop filter with C1 held, as in charge.sp
Xlf vctrl vc1 gear vdd 0 lf
Vhold vc1 0 {vhold}
Cw_vctrl vctrl 0 30f

.option method=gear

.include stimulus.spice
.end
