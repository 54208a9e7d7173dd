Output gate at 800 MHz: out_en and reset switched at 20 phases across a clock cycle, and a clock stopped in reset
.include ../../spice/outbuf.spice

* supplies: the buffer, and the next stage, which is not counted
Vdd vdd 0 {vdd}
Vnext vnext 0 {vdd}

* Ring clock, 60 ps edges into two kit inverters as the oscillator cell would drive it. It stops
* high from 631.3 to 661.3 ns and low from 690.7 to 720.7 ns, and runs at 400 MHz from 741 ns.
* Every switch falls on a plateau of both waves, so the edges stay those of the pulse sources.
Vc800 c800 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
Vc400 c400 0 pulse(0 {vdd} 741n 60p 60p 1.19n 2.5n)
Bclk src 0 v = time < 631.3n ? v(c800) : time < 661.3n ? v(vdd) : time < 690.7n ? v(c800) :
+ time < 720.7n ? 0 : time < 740.7n ? v(c800) : v(c400)
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd in sky130_fd_sc_hd__inv_4

* out_en sweep, 10 to 310 ns. Its period is 12 clock cycles and 62.5 ps, so 20 periods put the
* rising edges at 20 phases across one clock cycle, and the falling edges halfway between.
Vena ena 0 pulse(0 {vdd} 10n 100p 100p 7.43125n 15.0625n)
Vrsta rsta 0 pwl(0 0 3n 0 3.1n {vdd})

* Reset sweep, 310 to 616 ns, on the same period. rstb and en fall together at 320.5625 ns and
* every 15.0625 ns after, as the logic's flops reset at once, rstb rises 5 ns later, and en
* returns 1.5 ns after that, as the logic enables the output again.
Vrstb rstb_sweep 0 pulse({vdd} 0 320.5625n 100p 100p 4.9n 15.0625n)
Venb enb 0 pulse(0 {vdd} 312n 100p 100p 8.4625n 15.0625n)

* Stopped clock, from 616 ns. Reset falls 0.2 ns before a clock rise and the clock stops high
* after it, then falls after a rise and the clock stops low after the next fall. Both times the
* clock runs again in reset before the release, and en returns 2 ns after it. The last reset
* falls on the 400 MHz clock.
Vrstc rstc 0 pwl(0 {vdd} 630.8n {vdd} 630.9n 0 670n 0 670.1n {vdd} 690.2n {vdd} 690.3n 0
+ 730n 0 730.1n {vdd} 750n {vdd} 750.1n 0)
Venc enc 0 pwl(0 {vdd} 630.8n {vdd} 630.9n 0 672n 0 672.1n {vdd} 690.2n {vdd} 690.3n 0
+ 732n 0 732.1n {vdd} 750n {vdd} 750.1n 0)

* Each switch between the parts falls where the waves it joins are equal.
Brst rsts 0 v = time < 310n ? v(rsta) : time < 616n ? v(rstb_sweep) : v(rstc)
Ben ens 0 v = time < 310n ? v(ena) : time < 616n ? v(enb) : v(enc)
Rrst rsts rstb 100
Ren ens en 100

Xob in en rstb out vdd 0 outbuf

* next stage: 50 fF of wire and a kit clkbuf_16 driving 500 fF
Cwire out 0 50f
Xnext out 0 0 vnext vnext tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.option method=trap
.tran 10p 770n 0 10p

.control
run
let vd = v(vdd)[0]

* every high and low time at the output, between crossings of half supply
let x = v(out) gt vd/2
let n = length(x)
let d = x[1,n-1] - x[0,n-2]
let crossings = mean(abs(d) gt 0.5)*(n-1)
let rises = mean(d gt 0.5)*(n-1)
let sweep = (d gt 0.5) and (time[1,n-1] gt 310e-9) and (time[1,n-1] lt 616e-9)
let reset_rises = mean(sweep)*(n-1)
let pulse_min = 1
let reset_min = 1
let k = 1
meas tran tprev when v(out)=vd/2 cross=1 > /dev/null
while k lt crossings
  let k = k + 1
  meas tran tnow when v(out)=vd/2 cross=$&k > /dev/null
  let pulse_min = min(pulse_min, tnow - tprev)
  if tprev gt 310e-9 and tnow lt 616e-9
    let reset_min = min(reset_min, tnow - tprev)
  end
  let tprev = tnow
end
let gate_pulse_min_ps = pulse_min*1e12
let reset_pulse_min_ps = reset_min*1e12

* excursions past a tenth of the supply that never reach nine tenths
let low_cross = v(out) gt 0.1*vd
let dl = low_cross[1,n-1] - low_cross[0,n-2]
let high_cross = v(out) gt 0.9*vd
let dh = high_cross[1,n-1] - high_cross[0,n-2]
let gate_runts = mean(dl gt 0.5)*(n-1) - mean(dh gt 0.5)*(n-1)

* clock stopped high: reset to the output's fall, and the clock's last rise to it
meas tran t_stop_fall when v(out)=vd/2 fall=1 td=630.8n > /dev/null
meas tran t_last_rise when v(in)=vd/2 rise=1 td=630.9n > /dev/null
let stop_clear_ns = (t_stop_fall - 630.8e-9)*1e9
let stop_timeout_ns = (t_stop_fall - t_last_rise)*1e9
let t_from = t_stop_fall + 0.2e-9
meas tran stop_high_peak max v(out) from=$&t_from to=673n > /dev/null

* clock stopped low: the output must stay low through the stop, the restart and the release
meas tran stop_low_peak max v(out) from=691n to=733n > /dev/null

* The time-out must not fire while the clock runs in reset, at 800 MHz in the reset sweep and
* at 400 MHz at the end.
meas tran clear_sweep max v(xob.clr) from=310n to=616n > /dev/null
meas tran clear_400 max v(xob.clr) from=750n to=770n > /dev/null
meas tran t_clear_low when v(xob.clr)=vd/2 rise=1 td=690.7n > /dev/null
meas tran t_last_fall when v(in)=vd/2 fall=1 td=690.2n > /dev/null
let stop_timeout_low_ns = (t_clear_low - t_last_fall)*1e9

* Twenty openings of six cycles each give about 120 pulses in each sweep. Far fewer means the
* gate never opened and the shortest pulse above would say nothing.
let failed = 0
if rises - reset_rises lt 100
  echo "error: only $&rises output pulses, the gate did not open in the out_en sweep"
  let failed = 1
end
if reset_rises lt 100
  echo "error: only $&reset_rises output pulses in the reset sweep, the gate did not open"
  let failed = 1
end
if t_stop_fall gt 661.3e-9 or stop_high_peak gt vd/2
  echo "error: with the clock stopped high in reset the output did not go low and stay low"
  let failed = 1
end
if stop_low_peak gt vd/2
  echo "error: with the clock stopped low in reset the output did not stay low"
  let failed = 1
end
if clear_sweep gt vd/2 or clear_400 gt vd/2
  echo "error: the stopped-clock time-out fired on a running clock"
  let failed = 1
end
if failed gt 0
  quit 1
end
echo "gate_pulse_min_ps = $&gate_pulse_min_ps"
echo "reset_pulse_min_ps = $&reset_pulse_min_ps"
echo "gate_runts = $&gate_runts"
echo "gate_pulses = $&rises"
echo "stop_clear_ns = $&stop_clear_ns"
echo "stop_timeout_ns = $&stop_timeout_ns"
echo "stop_timeout_low_ns = $&stop_timeout_low_ns"
.endc
.end
