Pomrel loop settling run: analog blocks in transistors, ring and divider behavioural
* The ring and the feedback divider are the only stand-ins, fitted at the corner: a supply
* current drawn from vring and a ring frequency, both functions of vring (ring_current and
* ring_freq in stimulus.spice), and a divider whose phase counts ring cycles over N and starts
* after the measured first-edge latency. The logic (or the held lines), reference, writes and
* run length come from logic.spice and stimulus.spice.

Vdd vdd 0 {vdd}

* reference through 50 ohm into the pin
Rsrc refsrc refpin 50
Cpin refpin 0 0.5p

* bias and reference receiver
Xbias vdd 0 pb nb bias_bm
Xrx refpin ref vdd 0 ref_rx

* detector, pump, filter and precharge
Xpfd ref fb pfd_rst up upb dn dnb late vdd 0 pfd
Xcp up upb dn dnb cp_en gear m0 m1 m2 m3 vctrl pb nb vdd 0 cp
Xlf vctrl vc1 gear vdd 0 lf
Xpre pre vctrl vc1 pb nb vdd 0 prechg

* ring-supply regulator with its band DAC
Xreg vctrl vring s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vreg

* ring: its supply current, and the divided phase in cycles of fb
Bring vring 0 I = ring_current(v(vring))
Cpsi psi 0 1n
Rpsi psi 0 1e12
Bpsi 0 psi I = 1n*((1 - u(v(div_rst) - {vdd/2}))*ring_freq(v(vring))/ratio(v(m0), v(m1), v(m2), v(m3))
+ - u(v(div_rst) - {vdd/2})*(v(psi) - first_phase(v(m0), v(m1), v(m2), v(m3)))/0.2n)

* fb: rises at every whole cycle of psi from 0 on, with edges of about 50 ps, and held low in
* reset while psi runs back through its cycles
Bfb fb_drive 0 V = {vdd}*0.25*(1 + tanh(140*sin(2*pi*v(psi))))*(1 + tanh(40*(v(psi) + 0.25)))
+ *(1 - u(v(div_rst) - {vdd/2}))
Rfb fb_drive fb 100

* The ring's clock, only while clk_run is at 1 V: its phase in ring cycles drives an edge of
* about 45 ps at 800 MHz into the output buffer. The script runs it around a DVFS change alone,
* because its edges cost the run about ten time points a ring cycle.
Vclk_run clk_run 0 0
Cphi phi 0 1n
Rphi phi 0 1e12
Bphi 0 phi I = 1n*v(clk_run)*ring_freq(v(vring))
Bclk clk_drive 0 V = {vdd}*0.5*(1 + tanh(10*sin(2*pi*(v(phi) - 0.25))))
* about the drive of the cell's 6/3 um clock buffer
Rclk clk_drive clk 400
Cdiv_in clk 0 4f

* the ring's frequency in GHz, for the script's start readings
Bfring fring 0 V = 1e-9*ring_freq(v(vring))

* output buffer and the next-stage load on its own supply
Xout clk out_en rst_n clk_out vdd 0 outbuf
Vload vload 0 {vdd}
Cwire_out clk_out 0 50f
Xload clk_out 0 0 vload vload tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

* wires between blocks, as in pll_analog
Cw_vctrl vctrl 0 30f
Cw_clk clk 0 20f
Cw_ref ref 0 20f
Cw_fb fb 0 20f
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f

* the logic's inputs on ref, fb and late
Cref_logic ref 0 10f
Cfb_logic fb 0 10f
Clate_logic late 0 5f

* the analog pins that the logic drives, loaded as in the transistor deck
Rrst rst_src rst_n 200
Crst rst_n 0 20f
Cout_en out_en 0 20f

.include logic.spice
.include stimulus.spice
.end
