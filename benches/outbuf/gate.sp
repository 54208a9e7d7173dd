Output gate at 800 MHz with out_en switched at 20 phases across a clock cycle
.include ../../spice/outbuf.spice

* supplies: the buffer, and the next stage, which is not counted
Vdd vdd 0 {vdd}
Vnext vnext 0 {vdd}

* ring clock, 60 ps edges into two kit inverters as the oscillator cell would drive it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd in sky130_fd_sc_hd__inv_4

* reset released at 3 ns
Vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})
Rrst rsts rstb 100

* out_en from the logic. Its period is 12 clock cycles and 62.5 ps, so 20 periods put the
* rising edges at 20 phases across one clock cycle, and the falling edges halfway between.
Ven ens 0 pulse(0 {vdd} 10n 100p 100p 7.43125n 15.0625n)
Ren ens en 100

Xob in en rstb out vdd 0 outbuf

* next stage: 50 fF of wire and a kit clkbuf_16 driving 500 fF
Cwire out 0 50f
Xnext out 0 0 vnext vnext tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.option method=trap
.tran 10p 312n 0 10p

.control
run
let vd = v(vdd)[0]

* every high and low time at the output, between crossings of half supply
let x = v(out) gt vd/2
let n = length(x)
let d = x[1,n-1] - x[0,n-2]
let crossings = mean(abs(d) gt 0.5)*(n-1)
let rises = mean(d gt 0.5)*(n-1)
let pulse_min = 1
let k = 1
meas tran tprev when v(out)=vd/2 cross=1 > /dev/null
while k lt crossings
  let k = k + 1
  meas tran tnow when v(out)=vd/2 cross=$&k > /dev/null
  let pulse_min = min(pulse_min, tnow - tprev)
  let tprev = tnow
end
let gate_pulse_min_ps = pulse_min*1e12

* excursions past a tenth of the supply that never reach nine tenths
let low_cross = v(out) gt 0.1*vd
let dl = low_cross[1,n-1] - low_cross[0,n-2]
let high_cross = v(out) gt 0.9*vd
let dh = high_cross[1,n-1] - high_cross[0,n-2]
let gate_runts = mean(dl gt 0.5)*(n-1) - mean(dh gt 0.5)*(n-1)

* Twenty openings of six cycles each give about 120 pulses. Far fewer means the gate never
* opened and the shortest pulse above would say nothing.
if rises lt 100
  echo "error: only $&rises output pulses, the gate did not open"
  quit 1
end
echo "gate_pulse_min_ps = $&gate_pulse_min_ps"
echo "gate_runts = $&gate_runts"
echo "gate_pulses = $&rises"
.endc
.end
