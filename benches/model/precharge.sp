Pomrel model bench: precharge level at three temperatures and the filter's precharge from both ends of the lock window
* stimulus.spice holds the runs, written by the bench

.param vstart=0.4

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* pre from the logic, high for 200 ns from 20 ns, 100 ps edges through 200 ohm
Vpre pres 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0)
Rpre pres pre 200

Xpre pre vctrl vc1 pb nb vdd 0 prechg
Xlf vctrl vc1 0 vdd 0 lf
Cw_vctrl vctrl 0 30f
.ic v(vc1)={vstart} v(vctrl)={vstart}

.option method=trap

.include stimulus.spice
.end
