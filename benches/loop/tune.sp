Pomrel band trial: regulated ring frequency at one band and control voltage
* The band and control voltage come from stimulus.spice, written for each trial.

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* control voltage from a source behind the filter's resistor
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 4k
Cctrl vctrl 0 4p

Xvco vctrl vring clk s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vco

* clk loads: the divider's first stage and the output buffer, with their wire
Cclk_load clk 0 35f

.include stimulus.spice
.end
