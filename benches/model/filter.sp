Pomrel model bench: loop filter impedance at vctrl, gear off and on
* stimulus.spice holds the sweeps, written by the bench

.param pgear=0 vbias=0.5

Vdd vdd 0 {vdd}
Vgear gear 0 {pgear*vdd}
Xlf vctrl vc1 gear vdd 0 lf

* wire to the pump and the regulator, as in pll_analog
Cw_vctrl vctrl 0 30f

* operating point through a resistor too large to show, and the test current
Vop op 0 {vbias}
Rop op vctrl 1e12
Iac 0 vctrl dc 0 ac 1

.include stimulus.spice
.end
