Gear edges with the pump idle: the kick on vctrl and its area, which the ring turns into phase
.include ../../spice/bias_bm.spice
.include ../../spice/cp.spice
.include ../../spice/lf.spice

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* pump enabled and idle at N = 16, controls through 200 ohm with 100 ps edges
Vup ups 0 0
Rup ups up 200
Vupb upbs 0 {vdd}
Rupb upbs upb 200
Vdn dns 0 0
Rdn dns dn 200
Vdnb dnbs 0 {vdd}
Rdnb dnbs dnb 200
Ven ens 0 {vdd}
Ren ens en 200
Vm3 m3s 0 {vdd}
Rm3 m3s m3 200

* gear on at 100 ns, off at 500 ns
Vgear gears 0 pwl(0 0 100n 0 100.1n {vdd} 500n {vdd} 500.1n 0)
Rgear gears gear 200

XCP up upb dn dnb en gear 0 0 0 m3 vctrl pb nb vdd 0 cp
XLF vctrl vc1 gear vdd 0 lf

* the regulator's input and the wire
Cload vctrl 0 30f

.ic v(vctrl)=0.5 v(vc1)=0.5
.option method=trap
.tran 50p 900n

.control
run
* The step that each edge leaves on vctrl, and the area of its departure over 100 ns. With the
* ring's gain G K_ring of about 4.5 GHz/V at 800 MHz, 1 mV ns moves the clock by 5.6 ps.
meas tran before_on avg v(vctrl) from=80n to=100n
meas tran after_on avg v(vctrl) from=380n to=400n
meas tran before_off avg v(vctrl) from=480n to=500n
meas tran after_off avg v(vctrl) from=880n to=900n
let kick_on = v(vctrl) - before_on
let kick_off = v(vctrl) - before_off
meas tran area_on integ kick_on from=100n to=200n
meas tran area_off integ kick_off from=500n to=600n
let gear_on_step_mv = (after_on - before_on) * 1e3
let gear_off_step_mv = (after_off - before_off) * 1e3
let size_on = abs(kick_on)
let size_off = abs(kick_off)
meas tran peak_on max size_on from=100n to=200n
meas tran peak_off max size_off from=500n to=600n
let gear_on_peak_mv = peak_on * 1e3
let gear_off_peak_mv = peak_off * 1e3
let gear_on_area_mvns = area_on * 1e12
let gear_off_area_mvns = area_off * 1e12
print gear_on_step_mv gear_off_step_mv gear_on_peak_mv gear_off_peak_mv gear_on_area_mvns gear_off_area_mvns
.endc
.end
