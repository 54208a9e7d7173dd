Output buffer at 800 MHz into a kit clkbuf_16, en toggled around the clock edges
.include ../../spice/outbuf.spice

.param fclk=800e6

* supplies: drivers, the buffer, and the next stage, which is not counted
Vdd vdd 0 {vdd}
Vob vob 0 {vdd}
Vnext vnext 0 {vdd}

* clock, 60 ps edges into two kit inverters as the oscillator cell would drive it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd ckd sky130_fd_sc_hd__inv_4
Vprobe ckd in 0

* en from the logic: on for a steady stretch, then 80 toggles at -100 to +335 ps from a
* clock edge, stepping 5.5 ps, both directions at both edges, three cycles apart
Ven ens 0 pwl(0 0 6.85n 0 6.95n {vdd} 38.4n {vdd} 38.5n 0 42.7805n 0 42.8805n {vdd} 46.536n
+ {vdd} 46.636n 0 49.6665n 0 49.7665n {vdd} 53.422n {vdd} 53.522n 0 57.8025n 0 57.9025n {vdd}
+ 61.558n {vdd} 61.658n 0 64.6885n 0 64.7885n {vdd} 68.444n {vdd} 68.544n 0 72.8245n 0 72.9245n
+ {vdd} 76.58n {vdd} 76.68n 0 79.7105n 0 79.8105n {vdd} 83.466n {vdd} 83.566n 0 87.8465n 0
+ 87.9465n {vdd} 91.602n {vdd} 91.702n 0 94.7325n 0 94.8325n {vdd} 98.488n {vdd} 98.588n 0
+ 102.8685n 0 102.9685n {vdd} 106.624n {vdd} 106.724n 0 109.7545n 0 109.8545n {vdd} 113.51n
+ {vdd} 113.61n 0 117.8905n 0 117.9905n {vdd} 121.646n {vdd} 121.746n 0 124.7765n 0 124.8765n
+ {vdd} 128.532n {vdd} 128.632n 0 132.9125n 0 133.0125n {vdd} 136.668n {vdd} 136.768n 0
+ 139.7985n 0 139.8985n {vdd} 143.554n {vdd} 143.654n 0 147.9345n 0 148.0345n {vdd} 151.69n
+ {vdd} 151.79n 0 154.8205n 0 154.9205n {vdd} 158.576n {vdd} 158.676n 0 162.9565n 0 163.0565n
+ {vdd} 166.712n {vdd} 166.812n 0 169.8425n 0 169.9425n {vdd} 173.598n {vdd} 173.698n 0
+ 177.9785n 0 178.0785n {vdd} 181.734n {vdd} 181.834n 0 184.8645n 0 184.9645n {vdd} 188.62n
+ {vdd} 188.72n 0 193.0005n 0 193.1005n {vdd} 196.756n {vdd} 196.856n 0 199.8865n 0 199.9865n
+ {vdd} 203.642n {vdd} 203.742n 0 208.0225n 0 208.1225n {vdd} 211.778n {vdd} 211.878n 0
+ 214.9085n 0 215.0085n {vdd} 218.664n {vdd} 218.764n 0 223.0445n 0 223.1445n {vdd} 226.8n
+ {vdd} 226.9n 0 229.9305n 0 230.0305n {vdd} 233.686n {vdd} 233.786n 0 238.0665n 0 238.1665n
+ {vdd} 241.822n {vdd} 241.922n 0 244.9525n 0 245.0525n {vdd} 248.708n {vdd} 248.808n 0
+ 253.0885n 0 253.1885n {vdd} 256.844n {vdd} 256.944n 0 259.9745n 0 260.0745n {vdd} 263.73n
+ {vdd} 263.83n 0 268.1105n 0 268.2105n {vdd} 271.866n {vdd} 271.966n 0 274.9965n 0 275.0965n
+ {vdd} 278.752n {vdd} 278.852n 0 283.1325n 0 283.2325n {vdd} 286.888n {vdd} 286.988n 0
+ 290.0185n 0 290.1185n {vdd} 293.774n {vdd} 293.874n 0 298.1545n 0 298.2545n {vdd} 301.91n
+ {vdd} 302.01n 0 305.0405n 0 305.1405n {vdd} 308.796n {vdd} 308.896n 0 313.1765n 0 313.2765n
+ {vdd} 316.932n {vdd} 317.032n 0 320.0625n 0 320.1625n {vdd} 323.818n {vdd} 323.918n 0
+ 328.1985n 0 328.2985n {vdd} 331.954n {vdd} 332.054n 0 335.0845n 0 335.1845n {vdd})
Ren ens en 100

Xob in en vob out vob 0 outbuf

* next stage: 50 fF of wire and a kit clkbuf_16 driving 500 fF
Cwire out 0 50f
Xnext out 0 0 vnext vnext tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.option method=trap
.tran 25p 339.6n 0 25p

.control
run
let vd = v(vdd)[0]
let period = 1/800e6

* steady stretch, cycles 12 to 22
let ta = 1e-9 + 12*period - 0.2*period
let tb = ta + 10*period
meas tran t_in when v(in)=vd/2 rise=1 td=$&ta > /dev/null
meas tran t_out when v(out)=vd/2 rise=1 td=$&ta > /dev/null
meas tran t_in_fall when v(in)=vd/2 fall=1 td=$&ta > /dev/null
meas tran t_out_fall when v(out)=vd/2 fall=1 td=$&ta > /dev/null
let delay_ps = (t_out - t_in)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
meas tran out_high avg v(out) from=$&ta to=$&tb > /dev/null
meas tran idd avg i(Vob) from=$&ta to=$&tb > /dev/null
let idd_800mhz_ua = -idd*1e6

* duty from the time above half supply over the ten cycles
let above = v(out) gt vd/2
meas tran high_time integ above from=$&ta to=$&tb > /dev/null
let duty_pct = high_time/(10*period)*100
let in_above = v(in) gt vd/2
meas tran in_high_time integ in_above from=$&ta to=$&tb > /dev/null
let duty_in_pct = in_high_time/(10*period)*100

* input charge on two rising edges
let tq1 = 1e-9 + 14*period
let tq2 = tq1 + 0.5*period
let tq3 = tq1 + period
let tq4 = tq3 + 0.5*period
meas tran qrise1 integ i(Vprobe) from=$&tq1 to=$&tq2 > /dev/null
meas tran qrise2 integ i(Vprobe) from=$&tq3 to=$&tq4 > /dev/null
let cin_ff = (qrise1 + qrise2)/(2*vd)*1e15

* current with the output stopped, cycles 20 to 28 after the first toggle
let tc = 38.5e-9 + 1.5*period
let td = tc + 2*period
meas tran idd_stop avg i(Vob) from=$&tc to=$&td > /dev/null
let idd_stopped_ua = -idd_stop*1e6

* every pulse over the run, between crossings of half supply
let x = v(out) gt vd/2
let n = length(x)
let d = x[1,n-1] - x[0,n-2]
let crossings = mean(abs(d) gt 0.5)*(n-1)
let rises = mean(d gt 0.5)*(n-1)
let pulse_min = 1
let swing_min = 1
let k = 1
meas tran tprev when v(out)=vd/2 cross=1 > /dev/null
while k lt crossings
  let k = k + 1
  meas tran tnow when v(out)=vd/2 cross=$&k > /dev/null
  let pulse_min = min(pulse_min, tnow - tprev)
  meas tran vtop max v(out) from=$&tprev to=$&tnow > /dev/null
  meas tran vbottom min v(out) from=$&tprev to=$&tnow > /dev/null
  let swing = max(vtop/vd, 1 - vbottom/vd)
  let swing_min = min(swing_min, swing)
  let tprev = tnow
end
let pulse_min_ps = pulse_min*1e12
let swing_min_pct = swing_min*100

* partial pulses that never reach half supply
let low_cross = v(out) gt 0.1*vd
let dl = low_cross[1,n-1] - low_cross[0,n-2]
let high_cross = v(out) gt 0.9*vd
let dh = high_cross[1,n-1] - high_cross[0,n-2]
let runts = mean(dl gt 0.5)*(n-1) - mean(dh gt 0.5)*(n-1)

echo "pulse_min_ps = $&pulse_min_ps"
echo "swing_min_pct = $&swing_min_pct"
echo "runts = $&runts"
echo "pulses = $&rises"
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "cin_ff = $&cin_ff"
echo "idd_800mhz_ua = $&idd_800mhz_ua"
echo "idd_stopped_ua = $&idd_stopped_ua"
.endc
.end
