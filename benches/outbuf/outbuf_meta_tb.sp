Output buffer at 800 MHz, en edge walked onto the sampling instant by bisection
.include ../../spice/outbuf.spice

* en edge centre, in ps after 6.5 ns
.param offset_ps=200

Vdd vdd 0 {vdd}
Vob vob 0 {vdd}
Vnext vnext 0 {vdd}

* clock, 60 ps edges into two kit inverters as the oscillator cell would drive it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd in sky130_fd_sc_hd__inv_4

* en from the logic rises once, swept across the rise of ckd near 7.5 ns
Ven ens 0 pwl(0 0 {6.5n + offset_ps*1p - 50p} 0 {6.5n + offset_ps*1p + 50p} {vdd})
Ren ens en 100

Xob in en vob out vob 0 outbuf

* next stage: 50 fF of wire and a kit clkbuf_16 driving 500 fF
Cwire out 0 50f
Xnext out 0 0 vnext vnext tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

.option method=trap

.control
* An early edge lets the first pulse out one cycle sooner than a late one. We bisect
* between the two until the step is below 1 fs, the precision of the offset as printed,
* and keep the narrowest first pulse and the lowest first peak seen on the way.
set early = 0
set late = 1250
set pulse_min = 1
set peak_min = 200
let step = 0
while step lt 40
  let middle = ($early + $late)/2
  alterparam offset_ps=$&middle
  reset
  tran 2p 12n 0 2p
  let vd = v(vdd)[0]

  let x = v(out) gt vd/2
  let n = length(x)
  let d = x[1,n-1] - x[0,n-2]
  let w = time[1,n-1] lt 10.4e-9
  let rises = mean((d gt 0.5) and w)*(n-1)

  * first excursion above a tenth of the supply, wherever it ends
  let y = v(out) gt 0.1*vd
  let dy = y[1,n-1] - y[0,n-2]
  let starts = mean(dy gt 0.5)*(n-1)
  if starts ge 1
    meas tran t_start when v(out)=0.1*vd rise=1 > /dev/null
    let t_end = t_start + 1.2e-9
    meas tran peak max v(out) from=$&t_start to=$&t_end > /dev/null
    let peak_pct = peak/vd*100
    let lowest = min($peak_min, peak_pct)
    set peak_min = "$&lowest"
  end
  if rises ge 1
    meas tran t_rise when v(out)=vd/2 rise=1 > /dev/null
    meas tran t_fall when v(out)=vd/2 fall=1 > /dev/null
    let narrowest = min($pulse_min, t_fall - t_rise)
    set pulse_min = "$&narrowest"
  end

  * An early en is through both flops and the gate latch for one clock rise, a late one waits a cycle more.
  if rises ge 1
    set early = "$&middle"
  else
    set late = "$&middle"
  end
  let step = step + 1
end

let first_pulse_min_ps = $pulse_min*1e12
let window_fs = ($late - $early)*1000
echo "first_pulse_min_ps = $&first_pulse_min_ps"
echo "first_peak_min_pct = $peak_min"
echo "sample_window_fs = $&window_fs"
.endc
.end
