Charge pump with loop filter: vctrl ripple from equal 200 ps up and dn pulses at 50 MHz
.param v0=0.5

.include ../../spice/bias_bm.spice
.include ../../spice/cp.spice
.include ../../spice/lf.spice

Vsup vdd 0 {vdd}
Vbias vbias 0 {vdd}

* bias from bias_bm on its own supply, so iq counts the pump alone
XBIAS vbias 0 pb nb bias_bm

* locked detector: up and dn together, 200 ps wide at half swing, through 100 ohm
Vup ups 0 pulse(0 {vdd} 2n 50p 50p 150p 20n)
Rup ups up 100
Vupb upbs 0 pulse({vdd} 0 2n 50p 50p 150p 20n)
Rupb upbs upb 100
Vdn dns 0 pulse(0 {vdd} 2n 50p 50p 150p 20n)
Rdn dns dn 100
Vdnb dnbs 0 pulse({vdd} 0 2n 50p 50p 150p 20n)
Rdnb dnbs dnb 100

* loop closed, gear off, N = 16
Ven ens 0 {vdd}
Ren ens en 100
Vgear gear 0 0
Vm3 m3s 0 {vdd}
Rm3 m3s m3 100

XCP up upb dn dnb en gear 0 0 0 m3 vctrl pb nb vdd 0 cp
XLF vctrl vc1 gear vdd 0 lf

.ic v(vctrl)={v0} v(vc1)={v0}
.option method=trap
.tran 5p 1u 0 5p

.control
* the window is the last 400 ns (20 cycles at the 5 ps step), detrended before the figures
let worst = 0
foreach v 035 050 065
  if $v = 035
    alterparam v0=0.35
  end
  if $v = 050
    alterparam v0=0.50
  end
  if $v = 065
    alterparam v0=0.65
  end
  reset
  run
  linearize v(vctrl)
  let last = length(time) - 1
  let first = last - 80000
  let tw = time[first,last]
  let vw = v(vctrl)[first,last]
  let tm = mean(tw)
  let vm = mean(vw)
  let slope = mean((tw - tm) * (vw - vm)) / mean((tw - tm) * (tw - tm))
  let rest = vw - vm - slope * (tw - tm)
  let pp = 1e3 * (vecmax(rest) - vecmin(rest))
  let w = 2 * pi * 50e6
  let re = 2 * mean(rest * cos(w * tw))
  let im = 2 * mean(rest * sin(w * tw))
  let a50 = 1e3 * sqrt(re * re + im * im)
  let drift = 1e-3 * slope
  echo "ripple_pp_v{$v}_mv = $&pp"
  echo "ripple_50mhz_v{$v}_mv = $&a50"
  echo "drift_v{$v}_mv_per_us = $&drift"
  if a50 > worst
    let worst = a50
  end
end
echo "ripple_50mhz_max_mv = $&worst"
.endc
.end
