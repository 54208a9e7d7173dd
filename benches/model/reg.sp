Pomrel model bench: ring-supply regulator with the ring running, vctrl steps at every band and the downward slew
* stimulus.spice holds the band lines, vctrl and the run length, written for each sweep

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

Xreg vctrl vring s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vreg

* the ring with its loads in the loop: output buffer into the next stage, the divider's first stage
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
