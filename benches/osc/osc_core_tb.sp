Oscillator cell osc_core: clk frequency, duty cycle, swing and supply currents against the ring supply
.param vr=1.0

.include ../../spice/osc_core.spice
.include ../../spice/div2_tspc.spice
.include ../../spice/outbuf.spice

Vdd vdd 0 {vdd}

* regulator stand-in, 1 ohm output
Vreg vset 0 {vr}
Rreg vset vring 1

Xosc vring clk vdd 0 osc_core

* clk load: the divider's first stage, on its own supply so that i(vdd) is the cell alone
Vdiv vddiv 0 {vdd}
Rrstb vddiv rstb 100
Xdiv clk rstb q vddiv 0 div2_tspc

* divider output into the first mmd23 cell and its wire, estimated
Cq q 0 5f

* output buffer into the next stage, on its own supply, and the wire to both
Vob vob 0 {vdd}
Xout clk vob vob out vob 0 outbuf
Cout out 0 50f
Xnext out 0 0 vob vob tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f
Cwire clk 0 20f

* ring starts from this node held low in the operating point
.ic v(xosc.r1)=0

.option method=trap trtol=1

.control
set noaskquit
let points = 25
let vring_v = vector(points) * 0.05 + 0.4
let f_mhz = vector(points) * 0
let duty_pct = vector(points) * 0
let swing_v = vector(points) * 0
let rise_ps = vector(points) * 0
let fall_ps = vector(points) * 0
let i_ring_ua = vector(points) * 0
let i_vdd_ua = vector(points) * 0

let k = 0
while k < points
  let vnow = vring_v[k]
  let half = vnow / 2
  alterparam vr = $&vnow
  reset

  * ring period at r1, each try ten times longer than the last
  let period = 0
  let window = 40e-9
  let tries = 0
  while tries < 4
    if period eq 0
      let step = window / 2000
      save v(xosc.r1)
      tran $&step $&window 0 $&step
      let above = v(xosc.r1) gt half
      let last = length(above) - 1
      let ahead = last - 1
      let ups = above[1,$&last] - above[0,$&ahead]
      let edges = mean(ups gt 0.5) * length(ups)
      if edges ge 8
        meas tran probe_a when v(xosc.r1)=half rise=3
        meas tran probe_b when v(xosc.r1)=half rise=8
        let period = (probe_b - probe_a) / 5
      end
      destroy all
    end
    let window = window * 10
    let tries = tries + 1
  end

  * settle, then 20 clk cycles at a step of period/50
  if period gt 0
    let settle = 5e-9 + 5 * period
    let stop = settle + 26 * period
    let step = period / 50
    save v(clk) v(vdd) i(vreg) i(vdd)
    tran $&step $&stop 0 $&step
    let supply = v(vdd)
    let threshold = supply[0] / 2

    * count clk rises first so that no measurement below can fail
    let late = time gt settle
    let above = (v(clk) gt threshold) * late
    let last = length(above) - 1
    let ahead = last - 1
    let ups = above[1,$&last] - above[0,$&ahead]
    let edges = mean(ups gt 0.5) * length(ups)
    if edges ge 23
      meas tran clk_a when v(clk)=threshold rise=1 from=settle
      meas tran clk_b when v(clk)=threshold rise=21 from=settle
      meas tran fall_a when v(clk)=threshold fall=1 from=clk_a
      meas tran rise_c when v(clk)=threshold rise=20 from=settle
      meas tran fall_c when v(clk)=threshold fall=1 from=rise_c
      let low = 0.2 * supply[0]
      let high = 0.8 * supply[0]
      meas tran rise_time trig v(clk) val=low rise=1 from=fall_a targ v(clk) val=high rise=1 from=fall_a
      meas tran fall_time trig v(clk) val=high fall=1 from=clk_a targ v(clk) val=low fall=1 from=clk_a
      meas tran top max v(clk) from=clk_a to=clk_b
      meas tran bottom min v(clk) from=clk_a to=clk_b
      meas tran ring_mean avg i(vreg) from=clk_a to=clk_b
      meas tran vdd_mean avg i(vdd) from=clk_a to=clk_b
      let cycle = (clk_b - clk_a) / 20
      let f_mhz[k] = 1e-6 / cycle
      let duty_pct[k] = 50 * ((fall_a - clk_a) + (fall_c - rise_c)) / cycle
      let swing_v[k] = top - bottom
      let rise_ps[k] = 1e12 * rise_time
      let fall_ps[k] = 1e12 * fall_time
      let i_ring_ua[k] = -1e6 * ring_mean
      let i_vdd_ua[k] = -1e6 * vdd_mean
    else
      meas tran top max v(clk) from=settle
      meas tran bottom min v(clk) from=settle
      let swing_v[k] = top - bottom
    end
    destroy all
  end
  let k = k + 1
end

* f(vring); 0 means the ring gave fewer than 8 cycles in 40 us, or clk did not toggle
echo
echo "vring_v f_mhz duty_pct swing_v rise_ps fall_ps i_ring_ua i_vdd_ua"
let k = 0
while k < points
  let c1 = vring_v[k]
  let c2 = f_mhz[k]
  let c3 = duty_pct[k]
  let c4 = swing_v[k]
  let c5 = rise_ps[k]
  let c6 = fall_ps[k]
  let c7 = i_ring_ua[k]
  let c8 = i_vdd_ua[k]
  echo "$&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8"
  let k = k + 1
end

* gain in the 400 to 800 MHz region, central differences
echo
echo "vring_v f_mhz k_ring_mhz_per_v vk_mhz"
let k = 1
while k < points - 1
  let fk = f_mhz[k]
  if fk ge 400
    if fk le 800
      let c1 = vring_v[k]
      let c3 = (f_mhz[k + 1] - f_mhz[k - 1]) / (vring_v[k + 1] - vring_v[k - 1])
      let c4 = c1 * c3
      echo "$&c1 $&fk $&c3 $&c4"
    end
  end
  let k = k + 1
end

* ring supply, gain and currents at 400, 600 and 800 MHz, interpolated in the first bracket
echo
foreach target 400 600 800
  let found = 0
  let j = 0
  while j < points - 1
    if found eq 0
      if f_mhz[j] le $target
        if f_mhz[j + 1] gt $target
          let found = 1
          let share = ($target - f_mhz[j]) / (f_mhz[j + 1] - f_mhz[j])
          let at_v = vring_v[j] + share * (vring_v[j + 1] - vring_v[j])
          let gain = (f_mhz[j + 1] - f_mhz[j]) / (vring_v[j + 1] - vring_v[j])
          let vk = at_v * gain
          let ring_ua = i_ring_ua[j] + share * (i_ring_ua[j + 1] - i_ring_ua[j])
          let vdd_ua = i_vdd_ua[j] + share * (i_vdd_ua[j + 1] - i_vdd_ua[j])
          let duty = duty_pct[j] + share * (duty_pct[j + 1] - duty_pct[j])
          echo "vring_{$target}_v = $&at_v"
          echo "k_ring_{$target}_mhz_per_v = $&gain"
          echo "vk_{$target}_mhz = $&vk"
          echo "i_ring_{$target}_ua = $&ring_ua"
          echo "i_vdd_{$target}_ua = $&vdd_ua"
          echo "duty_{$target}_pct = $&duty"
        end
      end
    end
    let j = j + 1
  end
  if found eq 0
    echo "vring_{$target}_v = 0"
  end
end

* f at 0.55 V and 1.25 V, the ends of the range
let f_055 = f_mhz[3]
let f_125 = f_mhz[17]
echo "f_vring055_mhz = $&f_055"
echo "f_vring125_mhz = $&f_125"
.endc
.end
