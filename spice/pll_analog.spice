* Analog part of Pomrel, with its pins to the logic
.subckt pll_analog refpin ref fb late clk_out s0 s1 s2 s3 s4 s5 s6 b0 b1 m0 m1 m2 m3
+ pre gear cp_en pfd_rst div_rst out_en rst_n vdd vss

* bias and reference
Xbias vdd vss pb nb bias_bm
Xrx refpin ref vdd vss ref_rx

* detector, pump and filter
Xpfd ref fb pfd_rst up upb dn dnb late vdd vss pfd
Xcp up upb dn dnb cp_en gear m0 m1 m2 m3 vctrl pb nb vdd vss cp
Xlf vctrl vc1 gear vdd vss lf
Xpre pre vctrl vc1 pb nb vdd vss prechg

* regulated ring
Xvco vctrl vring clk s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd vss vco

* output and feedback divider
Xout clk out_en rst_n clk_out vdd vss outbuf
Xdiv clk m0 m1 m2 m3 div_rst fb vdd vss divider

* wires between blocks, estimated until drawn
Cw_vctrl vctrl vss 30f
Cw_clk clk vss 20f
Cw_ref ref vss 20f
Cw_fb fb vss 20f
Cw_up up vss 5f
Cw_upb upb vss 5f
Cw_dn dn vss 5f
Cw_dnb dnb vss 5f

.ends pll_analog
