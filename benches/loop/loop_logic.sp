Pomrel whole loop in transistors with the logic co-simulated
* Reference, reset, register writes and run length come from stimulus.spice, which the loop
* script writes for each run; the logic and its bridges from logic.spice.

Vdd vdd 0 {vdd}

* reference through 50 ohm into the pin
Rsrc refsrc refpin 50
Cpin refpin 0 0.5p

Xdut refpin ref fb late clk_out s0 s1 s2 s3 s4 s5 s6 b0 b1 m0 m1 m2 m3
+ pre gear cp_en pfd_rst div_rst out_en rst_n vdd 0 pll_analog

* reset through 200 ohm, to the analog part and the logic
Rrst rst_src rst_n 200

* the logic's inputs on ref, fb and late
Cref_logic ref 0 10f
Cfb_logic fb 0 10f
Clate_logic late 0 5f

* next-stage load on its own supply
Vload vload 0 {vdd}
Cwire_out clk_out 0 50f
Xload clk_out 0 0 vload vload tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.include logic.spice
.include stimulus.spice
.end
