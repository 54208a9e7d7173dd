Pomrel pfdcp bench, oscillator: ring frequency against its supply at band 31, and that band's gain

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* Control input behind the filter's R and C2, held, then falling at 1.75 mV/ns. The ring
* passes 800 MHz 45 ns into the ramp at ss_hot and 400 MHz by 118 ns at ff_cold, so the run
* stops at 140 ns. A ramp started 17 ns later moved the gain at ss_hot by 1.4 %, because the
* control node had not yet settled into the ramp.
Vvco vco_src 0 pwl(0 0.47 15n 0.47 175n 0.19)
Rvco vco_src vctrl 4k
Cvco vctrl 0 4p

* band 31, every band line high through 100 ohm
Vband band 0 {vdd}
Rs0 band s0 100
Rs1 band s1 100
Rs2 band s2 100
Rs3 band s3 100
Rs4 band s4 100
Rs5 band s5 100
Rs6 band s6 100
Rb0 band b0 100
Rb1 band b1 100
Xvco vctrl vring clk s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vco
Cwclk clk 0 20f

* the ring's loads: the divider's first stage and the output stage, gated as in the search
Vrstb rstb_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrstb rstb_src rstb 100
Xdiv clk rstb q vdd 0 div2_tspc
Cq q 0 5f
Ven_out en_out 0 0
Xout clk en_out rstb out vdd 0 outbuf
Cwire out 0 50f

.ic v(xvco.xosc.r1)=0
.option method=trap klu

.control
save v(vring) v(clk) v(vctrl)

* the band's static gain at vctrl 0.5 V
alter vvco dc = 0.5
op
let gain = v(vring) / v(vctrl)
echo "band31_gain = $&gain"

* 25 ps steps are 50 a cycle at 800 MHz
tran 25p 140n 0 25p
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(vring) v(clk) v(vctrl)
.endc
.end
