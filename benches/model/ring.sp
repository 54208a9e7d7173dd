Pomrel model bench: loaded ring frequency and output pulses against the ring supply, at three temperatures
* stimulus.spice holds the supply ramp (a source on vring) and the temperatures, written by the bench

Vdd vdd 0 {vdd}

Xosc vring clk vdd 0 osc_core
Cw_clk clk 0 20f
Xout clk vdd vdd clk_out vdd 0 outbuf
Cwire_out clk_out 0 50f
Vload vload 0 {vdd}
Xload clk_out 0 0 vload vload tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f
Xprescale clk vdd f1 vdd 0 div2_tspc
Cf1 f1 0 5f

.ic v(xosc.r1)=0
.option method=trap klu

.include stimulus.spice
.end
