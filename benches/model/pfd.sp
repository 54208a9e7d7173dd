Pomrel model bench: detector reset width and the late flag's sampling delay
* stimulus.spice holds the run, written by the bench

Vdd vdd 0 {vdd}

* ref and fb aligned at the detector, 100 ps edges through 100 ohm
Vref refs 0 pulse(0 {vdd} 5n 125p 125p 9.875n 20n)
Rref refs ref 100
Vfb fbs 0 pulse(0 {vdd} 5n 125p 125p 9.875n 20n)
Rfb fbs fb 100
Vrst rsts 0 pulse(0 {vdd} 0 100p 100p 1n 1)
Rrst rsts rst 100

Xpfd ref fb rst up upb dn dnb late vdd 0 pfd

* pump switch gates and wire, the logic on late
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
Clate late 0 5f
Cref ref 0 30f
Cfb fb 0 30f

.option method=trap

.include stimulus.spice
.end
