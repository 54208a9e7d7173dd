Pomrel bias bench: bias start-up from a supply ramp, and vpre over temperature
.include ../../spice/bias_bm.spice
.include ../../spice/prechg.spice
.include ../../spice/lf.spice
.option method=trap

* supply, 0 V to vdd in 1 us through 1 ohm
Vsup vsrc 0 pwl(0 0 1u {vdd})
Rsup vsrc vdd 1

* bias block on its own ammeter
Vib vdd vdd_bias 0
Xbias vdd_bias 0 pb nb bias_bm

* measured unit gate on each line
Vin vdd dn 0
XMn dn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vip dp 0 0
XMp dp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the other 19 unit gates on each line, the mirrors of the analog blocks
XLn vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=38 l=2 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8
XLp 0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=76 l=2 nf=19 ad=11.6 as=11.6 pd=85.8 ps=85.8

* precharge block driving the loop filter, pre high
Vpre pre_src 0 {vdd}
Rpre pre_src pre 100
Xpre pre vctrl vc1 pb nb vdd 0 prechg
Xlf vctrl vc1 0 vdd 0 lf

.control

* supply ramp, then 2 us at the final supply
tran 2n 3u 0 5n
meas tran in_start find i(vin) at=3u
meas tran ip_start find i(vip) at=3u
meas tran vdd_final find v(vsrc) at=3u
set in_start = $&in_start
set ip_start = $&ip_start

* operating point at the same supply
alter vsup dc = $&vdd_final
op
let ratio_n = $in_start / i(vin)
let ratio_p = $ip_start / i(vip)
let start_ratio = ratio_n
if abs(ratio_p - 1) > abs(ratio_n - 1)
  let start_ratio = ratio_p
end
let ibias_ua = i(vin) * 1e6
let idd_bias_ua = i(vib) * 1e6
let vpre_mv = v(xpre.vpre) * 1e3
let vctrl_pre_mv = v(vctrl) * 1e3
echo "start_ratio_nb = $&ratio_n"
echo "start_ratio_pb = $&ratio_p"
echo "start_ratio = $&start_ratio"
echo "ibias_ua = $&ibias_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vpre_mv = $&vpre_mv"
echo "vctrl_pre_mv = $&vctrl_pre_mv"

* precharge level from -40 to 105 C in 5 C steps, this process and supply
* The drift counts what reaches the filter, so the driver's offset drift is in it along with
* the divider's.
dc temp -40 105 5
let node_drift_mv = (vecmax(v(xpre.vpre)) - vecmin(v(xpre.vpre))) * 1e3
let level = max(v(vctrl), v(vc1))
let level_low = min(v(vctrl), v(vc1))
let filter_drift_mv = (vecmax(level) - vecmin(level_low)) * 1e3
let vpre_drift_mv = max(node_drift_mv, filter_drift_mv)
let vctrl_cold_mv = v(vctrl)[0] * 1e3
let vctrl_hot_mv = v(vctrl)[29] * 1e3
echo "vctrl_cold_mv = $&vctrl_cold_mv"
echo "vctrl_hot_mv = $&vctrl_hot_mv"
echo "vpre_node_drift_mv = $&node_drift_mv"
echo "vpre_drift_mv = $&vpre_drift_mv"
.endc
.end
