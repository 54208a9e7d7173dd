Oscillator cell reach: clock frequency with the ring supply held at 1.25 V

Vdd vdd 0 {vdd}

* ring supply from a stiff source, as the regulator holds it
Vreg vset 0 1.25
Rreg vset vring 1

Xosc vring clk vdd 0 osc_core

* first divider stage, reset released
Rrstb vdd rstb 100
Xdiv clk rstb q vdd 0 div2_tspc
Cq q 0 5f

* output buffer into the next-stage load
Ren vdd en 100
Xout clk en rstb out vdd 0 outbuf
Cout out 0 50f
Xnext out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.ic v(xosc.r1)=0
.option method=trap

* 50 steps a cycle at 1 GHz; twenty cycles after 10 ns of start-up
.tran 20p 40n

.control
run
let half = v(vdd)[0] / 2
meas tran t_a when v(clk)=half rise=1 from=10n
meas tran t_b when v(clk)=half rise=21 from=10n
let f_1v25_mhz = 20 / (t_b - t_a) / 1e6
print f_1v25_mhz
.endc
.end
