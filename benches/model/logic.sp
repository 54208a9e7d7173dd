Pomrel model bench: ref edge to a control line through a kit flop and buffer
* stimulus.spice holds the run, written by the bench

Vdd vdd 0 {vdd}

* received reference into the logic's clock tree
Vclk clks 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk clks clk 100
Cclk clk 0 10f

* a flop toggling every cycle, then the line buffer into the analog block's inputs and wire
Xff clk d vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xinv q vss vss vdd vdd d sky130_fd_sc_hd__inv_1
Xbuf q vss vss vdd vdd line sky130_fd_sc_hd__buf_4
Cline line 0 100f
Vss vss 0 0

.option method=trap

.include stimulus.spice
.end
