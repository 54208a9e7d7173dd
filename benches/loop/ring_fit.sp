Pomrel ring fit: loaded osc_core frequency and supply current against vring
* The supply steps come from stimulus.spice. The ring carries its real loads.

Vdd vdd 0 {vdd}
Xosc vring clk vdd 0 osc_core

* divider's first stage, held running
Rrstb vdd rstb 100
Xdiv2 clk rstb q vdd 0 div2_tspc
Cq q 0 5f

* output buffer into the next stage
Vload vload 0 {vdd}
Xout clk vload vload clk_out vload 0 outbuf
Cwire_out clk_out 0 50f
Xnext clk_out 0 0 vload vload tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f
Cw_clk clk 0 20f

.ic v(xosc.r1)=0
.option method=trap

.include stimulus.spice
.end
