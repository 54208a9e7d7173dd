Pomrel model bench: the detector and pump in lock across a gear end, charge into the filter each cycle
* stimulus.spice holds ref, fb and the gear line, and the ratio sweep, written by the bench.
* gear.sp measures the gear edges with the pump idle. In the loop the gear ends one logic delay
* after a ref edge while the pump pulses every cycle, which this run adds.

.param pm0=0 pm1=0 pm2=0 pm3=1 vhold=0.5 pclk=1

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* ref and fb at the detector through 100 ohm, as in the detector's own run
Rref refs ref 100
Rfb fbs fb 100
* the idle run holds the detector in reset: with no edges its flops keep whatever state the
* operating point gave them, and a dn left high drew up to 60 uA from vctrl at ff_cold
Vrst rsts 0 {(1-pclk)*vdd}
Rrst rsts rst 100

Xpfd ref fb rst up upb dn dnb late vdd 0 pfd
Cref ref 0 30f
Cfb fb 0 30f
Clate late 0 5f

* pump enabled, ratio static and the gear line from the stimulus, through 200 ohm
Ven ens 0 {vdd}
Ren ens en 200
Rgear gears gear 200
Vm0 m0s 0 {pm0*vdd}
Rm0 m0s m0 200
Vm1 m1s 0 {pm1*vdd}
Rm1 m1s m1 200
Vm2 m2s 0 {pm2*vdd}
Rm2 m2s m2 200
Vm3 m3s 0 {pm3*vdd}
Rm3 m3s m3 200

Xcp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd 0 cp

* the filter node held through 10 ohm (an ideal source on the switches stalls the time step);
* the charge into it is the integral of the source's current
Vout vhs 0 {vhold}
Rout vhs vctrl 10
Cw_vctrl vctrl 0 30f

* gear integration: with trap the charge a cycle rang by up to 1 fC from cycle to cycle at ff_cold
.option method=gear

.include stimulus.spice
.end
