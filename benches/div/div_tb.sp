Feedback divider ratios 8 to 16 at 400, 800 and 50 MHz, fb pulse, reset latency, current and top frequency
.include ../../spice/div2_tspc.spice
.include ../../spice/mmd23.spice
.include ../../spice/divider.spice

.param fclk=800e6 mv=8 trel=3.3n

* supplies, the divider on its own source
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* clock, 60 ps edges into two kit inverters as the oscillator cell would drive it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd ckd sky130_fd_sc_hd__inv_4
Vprobe ckd clk 0

* wire from the oscillator cell, estimated until drawn, ahead of the probe
Cclk ckd 0 20f

* reset and ratio bits from the logic, 100 ps edges through 100 ohm
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rsts rst 100
Vm0 m0s 0 {vdd*(mv-2*floor(mv/2))}
Vm1 m1s 0 {vdd*(floor(mv/2)-2*floor(mv/4))}
Vm2 m2s 0 {vdd*(floor(mv/4)-2*floor(mv/8))}
Vm3 m3s 0 {vdd*floor(mv/8)}
Rm0 m0s m0 100
Rm1 m1s m1 100
Rm2 m2s m2 100
Rm3 m3s m3 100

Xdiv clk m0 m1 m2 m3 rst fb vddd 0 divider

* fb load: detector input 5 fF, counter 10 fF, wire 30 fF
Cfb fb 0 45f

.option method=trap

.control
set ratio_error = 0
set high_min = 100
set high_min_ps = 1e6
set first_error = 0
set delay_max = 0

* ratio runs, release mid clk low, then five fb periods after the first
foreach f 400e6 800e6 50e6
  foreach m 4 5 6 7 8
    let skip = 0
    if $f = 50e6 and $m ne 8
      let skip = 1
    end
    if skip = 0
      let trel = 0.9e-9 + 2.75/$f
      alterparam fclk=$f
      alterparam mv=$m
      alterparam trel=$&trel
      reset
      let tstop = trel + (16 + 12*$m)/$f
      let tmax = 0.02/$f
      if $f = 50e6
        let tmax = 200e-12
      end
      tran $&tmax $&tstop 0 $&tmax

      let vd = v(vdd)[0]
      let period = 1/$f
      let nratio = 2*$m
      let trel = 0.9e-9 + 2.75*period
      let x = v(fb) gt vd/2
      let n = length(x)
      let d = x[1,n-1] - x[0,n-2]
      let rises = mean(d gt 0.5)*(n-1)
      if rises lt 6
        echo "ratio check failed: only $&rises fb rises at $f Hz, m $m"
        set ratio_error = 100
      else
        meas tran tfb1 when v(fb)=vd/2 rise=1 > /dev/null
        meas tran tfb2 when v(fb)=vd/2 rise=2 > /dev/null
        meas tran tfb6 when v(fb)=vd/2 rise=6 > /dev/null
        * fb rests high in reset, so its first fall comes before its first rise
        meas tran tfall2 when v(fb)=vd/2 fall=3 > /dev/null
        let tpin = trel + 50e-12
        meas tran tclk1 when v(clk)=vd/2 rise=1 td=$&tpin > /dev/null
        let ratio = (tfb6 - tfb2)/(4*period)
        let error = max($ratio_error, abs(ratio - nratio))
        set ratio_error = "$&error"
        let high = min($high_min, (tfall2 - tfb2)/period)
        set high_min = "$&high"
        let latency = (tfb1 - tclk1)/period
        let edges = floor(latency) + 1
        if $f = 800e6
          let delay = max($delay_max, (latency - floor(latency))*period)
          set delay_max = "$&delay"
          let high_ps = min($high_min_ps, (tfall2 - tfb2)*1e12)
          set high_min_ps = "$&high_ps"
        end
        let error = max($first_error, abs(edges - nratio))
        set first_error = "$&error"
        let ratio_print = floor(ratio*1000 + 0.5)/1000
        let mhz = $f/1e6
        echo "n_{$&nratio}_{$&mhz}mhz = $&ratio_print"

        * supply current and clock input charge at the 800 MHz point
        if $f = 800e6 and $m = 8
          meas tran idd avg i(Vddd) from=$&tfb2 to=$&tfb6 > /dev/null
          let idd_ua = -idd*1e6
          echo "idd_800mhz_ua = $&idd_ua"
          let tq1 = 0.9e-9 + 20*period
          let tq2 = tq1 + 0.5*period
          let tq3 = tq1 + period
          let tq4 = tq3 + 0.5*period
          meas tran qrise1 integ i(Vprobe) from=$&tq1 to=$&tq2 > /dev/null
          meas tran qrise2 integ i(Vprobe) from=$&tq3 to=$&tq4 > /dev/null
          let cin_ff = (qrise1 + qrise2)/(2*vd)*1e15
          echo "cin_ff = $&cin_ff"
        end
      end
    end
  end
end

echo "ratio_error_max = $ratio_error"
echo "fb_high_min_clk = $high_min"
echo "fb_high_min_800mhz_ps = $high_min_ps"
* first fb rise on clk rise N after the release, counted from the first after it
echo "first_cycle_error_max = $first_error"
let delay_ps = $delay_max*1e12
echo "fb_delay_800mhz_ps = $&delay_ps"

* top frequency at N = 14, raising clk in 100 MHz steps until the prescaler fails.
* The divider's top is the last step before its first failure; above it the cells can
* come right again for a while, when a late modin meets the next edge instead.
alterparam mv=7
alterparam trel=2.3e-9
set f_top = 0
set f_top_div = 0
set divider_ok = 1
let fnow = 1e9
set f_try = "$&fnow"
while $f_try lt 8e9
  alterparam fclk=$f_try
  reset
  let tstop = 3.5e-9 + 80/$f_try
  let tmax = 0.02/$f_try
  tran $&tmax $&tstop 0 $&tmax

  let vd = v(vdd)[0]
  let period = 1/$f_try
  let tw = 3.5e-9 + 20*period
  let x = v(xdiv.f1) gt vd/2
  let n = length(x)
  let d = x[1,n-1] - x[0,n-2]
  let w = time[1,n-1] gt tw
  let rises = mean((d gt 0.5) and w)*(n-1)
  meas tran qmax max v(xdiv.f1) from=$&tw to=$&tstop > /dev/null
  meas tran qmin min v(xdiv.f1) from=$&tw to=$&tstop > /dev/null
  let pass = 0
  if rises ge 21 and qmax gt 0.9*vd and qmin lt 0.1*vd
    meas tran tq1 when v(xdiv.f1)=vd/2 rise=1 td=$&tw > /dev/null
    meas tran tq2 when v(xdiv.f1)=vd/2 rise=21 td=$&tw > /dev/null
    if abs((tq2 - tq1)/(20*period) - 2) lt 0.002
      let pass = 1
    end
  end
  if pass = 0
    break
  end
  set f_top = $f_try

  let x = v(fb) gt vd/2
  let d = x[1,n-1] - x[0,n-2]
  let rises = mean((d gt 0.5) and w)*(n-1)
  let pass_div = 0
  if rises ge 3
    meas tran tb1 when v(fb)=vd/2 rise=1 td=$&tw > /dev/null
    meas tran tb3 when v(fb)=vd/2 rise=3 td=$&tw > /dev/null
    if abs((tb3 - tb1)/(2*period) - 14) lt 0.01
      let pass_div = 1
    end
  end
  if pass_div = 0
    set divider_ok = 0
  end
  if $divider_ok = 1
    set f_top_div = $f_try
  end
  let fnow = $f_try + 0.1e9
  set f_try = "$&fnow"
end
let mhz = $f_top/1e6
echo "f_max_mhz = $&mhz"
let mhz = $f_top_div/1e6
echo "f_max_divider_mhz = $&mhz"
.endc
.end
