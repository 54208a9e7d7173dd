Pomrel model bench: divider latency from the reset release, fb delay behind its clock edge, fb high time
* stimulus.spice holds the clock and the ratio sweep, written by the bench

.param mv=8 fclk=800e6 trel=3.3n

Vdd vdd 0 {vdd}

* clock as the oscillator cell drives it, through two kit inverters
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Cclk clk 0 20f

* reset and ratio from the logic, 100 ps edges through 200 ohm
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rsts rst 200
Vm0 m0s 0 {vdd*(mv-2*floor(mv/2))}
Vm1 m1s 0 {vdd*(floor(mv/2)-2*floor(mv/4))}
Vm2 m2s 0 {vdd*(floor(mv/4)-2*floor(mv/8))}
Vm3 m3s 0 {vdd*floor(mv/8)}
Rm0 m0s m0 200
Rm1 m1s m1 200
Rm2 m2s m2 200
Rm3 m3s m3 200

Xdiv clk m0 m1 m2 m3 rst fb vdd 0 divider

* fb load: detector, logic and wire
Cfb fb 0 40f

.option method=trap

.include stimulus.spice
.end
