Pomrel band calibration: ring frequency and divider latency, loop open
* The band, control voltage and divider ratio come from stimulus.spice, written for each trial.

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* control voltage from a source behind the filter's resistor
Vctrl vctrl_src 0 {vctrl}
Rctrl vctrl_src vctrl 4k
Cctrl vctrl 0 4p

Xvco vctrl vring clk s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vco

* the ring's loads: output buffer into the next stage, and the divider
Xout clk out_en vdd clk_out vdd 0 outbuf
Cwire_out clk_out 0 50f
Vload vload 0 {vdd}
Xload clk_out 0 0 vload vload tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f
Xdiv clk m0 m1 m2 m3 div_rst fb vdd 0 divider
Cfb fb 0 30f

* reference through the receiver, for the delay to the detector
Rsrc refsrc refpin 50
Cpin refpin 0 0.5p
Xrx refpin ref vdd 0 ref_rx
Cref ref 0 30f

.include stimulus.spice
.end
