Pomrel model bench: the detector and pump held at a fixed phase error, charge into the filter a cycle
* stimulus.spice holds the ratio and phase error sweep, written by the bench.
* fb runs a fixed time behind ref (de, negative when it leads) for a few cycles, and the charge
* the pump leaves in the filter over the next cycles is what the held vc1 takes.

.param pm0=0 pm1=0 pm2=0 pm3=1 vhold=0.5 de=0

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* ref and fb at the detector through 100 ohm with 125 ps edges, as in the detector's own run
Vref refs 0 pulse(0 {vdd} 5n 125p 125p 9.875n 20n)
Vfb fbs 0 pulse(0 {vdd} {5n+de} 125p 125p 9.875n 20n)
Rref refs ref 100
Rfb fbs fb 100
* The detector is held in reset until 2.5 ns, ahead of the earliest fb edge (4 ns). Its flops
* can leave the operating point with up high (ff_cold), and fb 1 ns early then slipped a cycle.
Vrst rsts 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
Rrst rsts rst 100

Xpfd ref fb rst up upb dn dnb late vdd 0 pfd
Cref ref 0 30f
Cfb fb 0 30f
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

* the loop filter with C1 held: vctrl moves with each pulse as in the loop (C2 and R), and the
* charge into the source is the pump's, cycle by cycle once the pulses repeat
Xlf vctrl vc1 gear vdd 0 lf
Vhold vc1 0 {vhold}
Cw_vctrl vctrl 0 30f

* Gear integration: with trap the switch nodes ring from step to step, which moved the charge a
* cycle by up to 0.6 fC from one error to the next (tt, 50 ps steps); gear gives a smooth curve.
.option method=gear

.include stimulus.spice
.end
