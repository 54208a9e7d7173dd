Pomrel pfdcp bench, detector and pump: ripple on vctrl while locked, and the late flag's window
.param v0=0.5 shift=1

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* reference, 50 ohm source with 0.5 ns edges (10-90 %) into 0.5 pF of pin and wire
Vref ref_src 0 pulse(0 {vdd} 2n 0.625n 0.625n 9.375n 20n)
Rref ref_src ref_pin 50
Cpin ref_pin 0 0.5p
Xrx ref_pin ref vdd 0 ref_rx
Cclk ref 0 20f

* fb from the same generator through an identical path, so the two edges meet the detector
* together. Vskew adds the phase errors of the window run, cycle by cycle from 22 ns: fb late
* 0.3 ns, late 1.5 ns, early 0.3 ns, early 1.5 ns, late 0.3 ns. With shift = 1 s it moves
* them past the end of the run, so a locked run has a single source and no extra breakpoints.
Vskew fb_src ref_src pwl(0 0
+ {22e-9+shift} 0 {22.3e-9+shift} {-0.48*vdd} {22.625e-9+shift} {-0.48*vdd} {22.925e-9+shift} 0
+ {32e-9+shift} 0 {32.3e-9+shift} {0.48*vdd} {32.625e-9+shift} {0.48*vdd} {32.925e-9+shift} 0
+ {42e-9+shift} 0 {42.625e-9+shift} {-1*vdd} {43.5e-9+shift} {-1*vdd} {44.125e-9+shift} 0
+ {52e-9+shift} 0 {52.625e-9+shift} {1*vdd} {53.5e-9+shift} {1*vdd} {54.125e-9+shift} 0
+ {61.7e-9+shift} 0 {62e-9+shift} {0.48*vdd} {62.325e-9+shift} {0.48*vdd} {62.625e-9+shift} 0
+ {71.7e-9+shift} 0 {72e-9+shift} {-0.48*vdd} {72.325e-9+shift} {-0.48*vdd} {72.625e-9+shift} 0
+ {80.5e-9+shift} 0 {81.125e-9+shift} {1*vdd} {82e-9+shift} {1*vdd} {82.625e-9+shift} 0
+ {90.5e-9+shift} 0 {91.125e-9+shift} {-1*vdd} {92e-9+shift} {-1*vdd} {92.625e-9+shift} 0
+ {102e-9+shift} 0 {102.3e-9+shift} {-0.48*vdd} {102.625e-9+shift} {-0.48*vdd}
+ {102.925e-9+shift} 0 {112e-9+shift} 0 {112.3e-9+shift} {0.48*vdd}
+ {112.625e-9+shift} {0.48*vdd} {112.925e-9+shift} 0)
Rfb fb_src fb_pin 50
Cfb_pin fb_pin 0 0.5p
Xrx_fb fb_pin fb vdd 0 ref_rx
Cfb fb 0 20f

* pfd_rst from the logic, a 1 ns pulse at the start
Vrst rst_src 0 pulse(0 {vdd} 0 100p 100p 1n 1)
Rrst rst_src rst 100

Xpfd ref fb rst up upb dn dnb late vdd 0 pfd
Clate late 0 5f

* pump at N = 16, the largest current, loop closed, gear off, controls through 100 ohm
Ven ens 0 {vdd}
Ren ens en 100
Vgear gear 0 0
Vm3 m3s 0 {vdd}
Rm3 m3s m3 100
Xcp up upb dn dnb en gear 0 0 0 m3 vctrl pb nb vdd 0 cp

* filter as in the loop, and the next stage on vctrl (the regulator's input pair and
* the precharge switch, estimated)
Xlf vctrl vc1 gear vdd 0 lf
Cnext vctrl 0 200f

.ic v(vctrl)={v0} v(vc1)={v0} v(xcp.dump)={v0}
.option method=trap klu

.control
save v(vctrl) v(late)
let vd = 0
let wrong = 0
let reading = 0
let k = 0

* Ripple at three control voltages, each from its operating point with the pump's dump node
* preset to the filter's level, where its buffer holds it. Four reference cycles settle the
* pattern and the next two are used. At tt the 50 MHz component then reads 3 to 3.5 % below
* its value after six cycles, and after only two it reads 10 to 28 % above, so the settling
* is not shortened. The drift is the mean change over one cycle, from the pump's small
* mismatch moving C1, and is taken out before the 50 MHz component is found, because a
* straight-line fit would also take in the sawtooth's own slope. The step is held to 25 ps.
* That component reads 2 to 6 % above a 12.5 ps run and 13 to 29 % below a 50 ps one at tt.
set levels = ( 0.35 0.50 0.65 )
set tags = ( v035 v050 v065 )
let k = 1
while k le 3
  alterparam v0=$levels[$&k]
  reset
  tran 2p 122n 0 25p
  let vd = v(vdd)[0]
  linearize v(vctrl) v(late)
  let w = time ge 82n
  let n = mean(w) * length(w)
  let tw = time[length(time) - n, length(time) - 1]
  let vw = v(vctrl)[length(time) - n, length(time) - 1]
  let cycle = floor(20n / (time[1] - time[0]) + 0.5)
  let slope = mean(vw[cycle, 2 * cycle - 1] - vw[0, cycle - 1]) / 20n
  let tm = mean(tw)
  let vm = mean(vw)
  let rest = vw - vm - slope * (tw - tm)
  let omega = 2 * pi * 50e6
  let re = 2 * mean(rest * cos(omega * tw))
  let im = 2 * mean(rest * sin(omega * tw))
  let a50 = 1e3 * sqrt(re * re + im * im)
  let pp = 1e3 * (vecmax(rest) - vecmin(rest))
  let drift = 1e-3 * slope
  echo "ripple_pp_mv_at_$tags[$&k] = $&pp"
  echo "ripple_50mhz_mv_at_$tags[$&k] = $&a50"
  echo "drift_mv_per_us_at_$tags[$&k] = $&drift"

  * locked, late must read 0 before every reference edge
  foreach at 21n 41n 61n 81n 101n 121n
    meas tran late_v find v(late) at=$at
    let reading = late_v gt vd/2
    if reading
      echo "late reads 1 at $at with vctrl at $tags[$&k], locked"
    end
    let wrong = wrong + reading
  end
  destroy all
  let k = k + 1
end

* window run, late read before each reference edge for the error of the cycle before. The
* flag is a logic level read 1 ns before the edge, so this run takes steps of up to 50 ps; the
* 25 ps limit above is for the ripple's 50 MHz component.
alterparam v0=0.5
alterparam shift=0
reset
tran 2p 122n 0 50p
let vd = v(vdd)[0]
set errors = ( zero fb_late_300ps fb_late_1500ps fb_early_300ps fb_early_1500ps fb_late_300ps_again )
set expected = ( 0 0 1 0 1 0 )
let k = 1
foreach at 21n 41n 61n 81n 101n 121n
  meas tran late_v find v(late) at=$at
  let reading = late_v gt vd/2
  echo "late_$errors[$&k] = $&reading"
  let wrong = wrong + (reading ne $expected[$&k])
  let k = k + 1
end
echo "window_errors = $&wrong"
.endc
.end
