Ring-supply regulator with the ring as load: band sweep, vctrl steps, band steps and supply ripple
.include ../../spice/reg_ea.spice
.include ../../spice/reg_pass.spice
.include ../../spice/band_dac.spice
.include ../../spice/vreg.spice
.include ../../spice/osc_core.spice
.include ../../spice/bias_bm.spice

* mode 0 walks the bands 0 to 31, one every hold, and raises vctrl by dv from ts after each
* band change until the next; mode 1 starts at band 31, drops all lines to band 0 at t0 and
* raises them again tband later. Single points alter the sources in place.
.param vc=0.4 dv=0.01 mode=0 hold=40n t0=40n ts=20n tr=100p tband=190n

* supply, with a 1 MHz ripple when asked, and bias from the same rail
Vdd vdd 0 sin({vdd} 0 1meg 20n)
XBIAS vdd 0 pb nb bias_bm

* band lines, 100 ohm drivers with 100 ps edges
Vs0 s0d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+4*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs1 s1d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+8*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs2 s2d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+12*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs3 s3d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+16*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs4 s4d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+20*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs5 s5d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+24*hold} {tr} {tr} {mode ? tband : 1} 2)
Vs6 s6d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+28*hold} {tr} {tr} {mode ? tband : 1} 2)
Vb0 b0d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+hold} {tr} {tr} {mode ? tband : hold-tr} {mode ? 2 : 2*hold})
Vb1 b1d 0 pulse({mode*vdd} {(1-mode)*vdd} {mode ? t0 : t0+2*hold} {tr} {tr} {mode ? tband : 2*hold-tr} {mode ? 2 : 4*hold})
Rs0 s0d s0 100
Rs1 s1d s1 100
Rs2 s2d s2 100
Rs3 s3d s3 100
Rs4 s4d s4 100
Rs5 s5d s5 100
Rs6 s6d s6 100
Rb0 b0d b0 100
Rb1 b1d b1 100

* vctrl as the loop filter presents it: 4 kohm (R) with 4 pF (C2) at the node
* The source boosts each edge to 5.1 times the step for its first 4 ns, so the node settles
* in 4 ns rather than the filter's 16 ns. In the walks vctrl drops back with each band
* change, so every band's step starts from rest at the nominal level.
Vc1 vcs1 0 pulse({vc} {vc+dv} {t0+ts} 0.5n 0.5n {hold-ts-0.5n} {hold})
Vc2 vcs2 vcs1 pulse(0 {4.1*dv} {t0+ts} 0.5n 0.5n 3n {hold})
Vc3 vcs vcs2 pulse(0 {-4.1*dv} {t0+hold} 0.5n 0.5n 3n {hold})
Rc vcs vctrl 4k
Cc vctrl 0 4p

* regulator, with zero-volt sources to split its supply current from the ring current
Vreg vdd vddreg 0
XREG vctrl vring s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vddreg 0 vreg
Vring vring vringo 0

* load: the ring, its clock into the divider and output buffer inputs (15 fF) and wire (20 fF)
XRING vringo clk vdd 0 osc_core
Cclk clk 0 35f
.ic v(xring.r1)=0

* Two 1 ns poles on both vring and vctrl smooth the ring's own ripple. They are identical
* and linear, so they drop out of the delay of vring behind vctrl that sets the pole.
Ev1 ev1 0 vring 0 1
Rv1 ev1 fv1 1k
Cv1 fv1 0 1p
Ev2 ev2 0 fv1 0 1
Rv2 ev2 vrf 1k
Cv2 vrf 0 1p
Eu1 eu1 0 vctrl 0 1
Ru1 eu1 fu1 1k
Cu1 fu1 0 1p
Eu2 eu2 0 fu1 0 1
Ru2 eu2 vcf 1k
Cu2 vcf 0 1p

.option method=trap klu

.control
set dt = 20e-12

* Vectors that must outlive each run live in the constants plot, so they are all made
* here, before the first analysis.
let vddv = 0
let pole_min = 1e4
let os_max = -100
let err_max = 0
let not_regulating = 0
let stopped = 0
let rerun = 0
let slow = vector(64)*0
let slow_vc = vector(64)*0
let slow_band = vector(64)*0
let slow_g = vector(64)*0
let nslow = 0
let k = 0
let j = 0
let tb = 0
let ia = 0
let ib = 0
let ie = 0
let i0 = 0
let i1 = 0
let j1 = 0
let j2 = 0
let y0 = 0
let u0 = 0
let vr = 0
let err = 0
let g = 0
let du = 0.01
let w = 20e-9
let au = 0
let ay = 0
let rest = 0
let tau = 0
let pole = 0
let os = 0
let edges = 0
let spacing = 0
let nbox = 1
let swing = 0
let running = 0
let regulating = 0
let ibx = 0
let iex = 0
let first = 0
let last = 0
let m = 0
let lev = 0
let band_now = 0
let settle = 0
let step_min = 1e4
let glitch_max = -100
let vprev = 0
let step = 0
let dip = 0
let f_ring = vector(32)*0
let worst_ripple = -200
let dvfs_bands = vector(5)*0
let fd = 0
let best = 0
let pick = 0
let segment = 0
let line = 0
let pairs = 0
let jm = 0

* ---- vctrl steps at 0.40 and 0.60 V, every band
* The regulator's own time constant is the extra delay of vring behind the vctrl node: the
* difference of the two normalised step areas (first moments add along a chain), read as
* one pole. Further poles only add delay, which lowers the figure. A vring still moving from
* the band change when vctrl steps, 20 ns after it, raises it, and so does a tail longer than
* the window: band 31 at 0.60 V at ss_hot, near dropout, reads high for both. The 20 ns window is
* corrected for any part of the step still to come, which vring repeats with the same delay.
* The ring draws its current in pulses, one at each stage's rising edge. Both signals are
* first averaged over the spacing of those edges, which takes out the ring's own ripple
* and, being the same linear filter on both, leaves the delay alone. Where that spacing
* is too long for the window (a slow ring) the point is measured again on its own, as the
* difference of a run with the step and one without, which cancels the ripple outright.
* Steps of up to 100 ps are 20 or more to the regulator's time constant; the ring's edges
* take shorter ones where it runs fast.
foreach level 0.40 0.60
  alterparam vc = $level
  alterparam dv = 0.01
  alterparam mode = 0
  alterparam hold = 40n
  reset
  tran 20p 1.33u 0 100p
  linearize v(vrf) v(vcf) v(vring) v(vctrl) v(xreg.fb) v(vdd) v(xring.r1) v(xring.r2) v(xring.r3) v(xring.r4) v(xring.r5)
  let vddv = v(vdd)[0]
  let iy = integ(v(vrf))
  let iu = integ(v(vcf))
  let ierr = integ(v(vctrl) - v(xreg.fb))
  let k = 0
  while k < 32
    let tb = 40e-9 + k*40e-9
    let ib = floor((tb + 20e-9)/$dt)
    let ie = floor((tb + 40e-9)/$dt)
    let ia = floor((tb + 14e-9)/$dt)
    let vr = mean(v(vring)[$&ia,$&ib])

    * ring edges from 3 ns after the band change to the window's end
    let i0 = floor((tb + 3e-9)/$dt)
    let i1 = ie - 1
    let j1 = ie - i0
    let j2 = j1 - 1
    let tr1 = time[$&i0,$&i1]
    let up = v(xring.r1)[$&i0,$&ie] gt 0.5*vr
    let rise = (up[1,$&j1] - up[0,$&j2]) gt 0
    let swing = vecmax(v(xring.r1)[$&i0,$&ie]) - vecmin(v(xring.r1)[$&i0,$&ie])
    let up = v(xring.r2)[$&i0,$&ie] gt 0.5*vr
    let rise = rise + ((up[1,$&j1] - up[0,$&j2]) gt 0)
    let swing = swing + vecmax(v(xring.r2)[$&i0,$&ie]) - vecmin(v(xring.r2)[$&i0,$&ie])
    let up = v(xring.r3)[$&i0,$&ie] gt 0.5*vr
    let rise = rise + ((up[1,$&j1] - up[0,$&j2]) gt 0)
    let swing = swing + vecmax(v(xring.r3)[$&i0,$&ie]) - vecmin(v(xring.r3)[$&i0,$&ie])
    let up = v(xring.r4)[$&i0,$&ie] gt 0.5*vr
    let rise = rise + ((up[1,$&j1] - up[0,$&j2]) gt 0)
    let swing = swing + vecmax(v(xring.r4)[$&i0,$&ie]) - vecmin(v(xring.r4)[$&i0,$&ie])
    let up = v(xring.r5)[$&i0,$&ie] gt 0.5*vr
    let rise = rise + ((up[1,$&j1] - up[0,$&j2]) gt 0)
    let swing = swing + vecmax(v(xring.r5)[$&i0,$&ie]) - vecmin(v(xring.r5)[$&i0,$&ie])
    let edges = mean(rise)*length(rise)

    * A stopped ring rests at its mid point, so its nodes hardly move. A slow one always
    * has a node in transition.
    let running = swing gt 0.25*vr
    let spacing = 0
    let nbox = 1
    if edges gt 1.5
      let first = vecmin(tr1 + 1*(1 - (rise gt 0)))
      let last = vecmax(tr1*(rise gt 0))
      let spacing = (last - first)/(edges - 1)
      let nbox = floor(spacing/$dt + 0.5)
    end
    let alone = running*(((edges lt 1.5) + (spacing gt 5e-9)) gt 0)

    * levels at the step, averaged over the edge spacing (at least 4 ns)
    let na = max(nbox, 200)
    let ia = ib - na
    let y0 = (iy[$&ib] - iy[$&ia])/(na*$dt)
    let u0 = (iu[$&ib] - iu[$&ia])/(na*$dt)
    let err = 1e3*abs(ierr[$&ib] - ierr[$&ia])/(na*$dt)
    let g = y0/u0
    let regulating = err lt 5

    * areas and overshoot on the averaged signals
    let ibx = ib - nbox
    let iex = ie - nbox
    let by = (iy[$&ib,$&ie] - iy[$&ibx,$&iex])/(nbox*$dt)
    let bu = (iu[$&ib,$&ie] - iu[$&ibx,$&iex])/(nbox*$dt)
    if nbox lt 2
      let by = v(vrf)[$&ib,$&ie]
      let bu = v(vcf)[$&ib,$&ie]
    end
    let au = mean(1 - (bu - u0)/du)*w
    let ay = mean(1 - (by - y0)/(g*du))*w
    let nb1 = length(bu) - 1
    let rest = 1 - (bu[$&nb1] - u0)/du
    let pole = 1e-6/(2*pi*max(ay - au, 1e-12)/(1 - rest))
    let os = 100*((vecmax(by) - y0)/(g*du) - 1)
    let os = max(os, 0)
    let tedge = 1e9*spacing
    echo "vctrl $level band $&k vring_v $&vr err_mv $&err ring_running $&running ring_edges $&edges edge_ns $&tedge pole_mhz $&pole overshoot_pct $&os alone $&alone"
    if alone
      let slow_vc[nslow] = $level
      let slow_band[nslow] = k
      let slow_g[nslow] = spacing + 20e-9*(edges lt 1.5)
      let nslow = nslow + 1
    else
      if regulating
        let err_max = max(err_max, err)
        let pole_min = min(pole_min, pole)
        let os_max = max(os_max, os)
      else
        * a point that does not regulate has no pole to speak of: it counts as 0 MHz, never
        * drops out of the row, which covers every band at both window ends
        let not_regulating = not_regulating + 1
        let pole_min = 0
      end
    end
    if running lt 1
      let stopped = stopped + 1
    end
    let k = k + 1
  end
  destroy all
end

* ---- band sweep at 0.50 V, 20 ns a band
* The step is read on the settled levels, averaged over the ring's edge spacing where it
* runs; the dip is the largest wrong-way excursion below the previous level just after a
* code change. The ring frequency of each band picks the bands of the DVFS points.
alterparam vc = 0.5
alterparam dv = 0
alterparam mode = 0
alterparam hold = 20n
reset
tran 20p 0.69u 0 100p
linearize v(vrf) v(vring) v(vctrl) v(xreg.fb) v(xring.r1) vreg#branch vring#branch
let iy = integ(v(vrf))
let k = 0
let vprev = 0
while k < 32
  let tb = 40e-9 + k*20e-9
  let i0 = floor(tb/$dt)
  let ia = floor((tb + 10e-9)/$dt)
  let ib = floor((tb + 20e-9)/$dt)
  let vr = mean(v(vrf)[$&ia,$&ib])
  let j1 = ib - ia
  let j2 = j1 - 1
  let tr1 = time[$&ia,$&ib]
  let up = v(xring.r1)[$&ia,$&ib] gt 0.5*vr
  let rise = (up[1,$&j1] - up[0,$&j2]) gt 0
  let edges = mean(rise)*length(rise)
  let f_ring[k] = 0
  if edges gt 1.5
    let first = vecmin(tr1[1,$&j1] + 1*(1 - (rise gt 0)))
    let last = vecmax(tr1[1,$&j1]*(rise gt 0))
    let spacing = (last - first)/(edges - 1)
    let f_ring[k] = 1e-6/spacing
    let i0x = floor(first/$dt)
    let i1x = floor(last/$dt)
    let vr = (iy[$&i1x] - iy[$&i0x])/(last - first)
  end
  let err = 1e3*abs(mean(v(xreg.fb)[$&ia,$&ib]) - mean(v(vctrl)[$&ia,$&ib]))
  let iq = 1e6*(mean(vreg#branch[$&ia,$&ib]) - mean(vring#branch[$&ia,$&ib]))
  let step = 0
  let dip = 0
  if k gt 0
    let step = 1e3*(vr - vprev)
    let dip = 1e3*(vprev - vecmin(v(vrf)[$&i0,$&ia]))
    let step_min = min(step_min, step)
    let glitch_max = max(glitch_max, dip)
  end
  let fr = f_ring[k]
  echo "vctrl 0.50 band $&k vring_v $&vr step_mv $&step dip_mv $&dip err_mv $&err iq_ua $&iq ring_mhz $&fr"
  let vprev = vr
  let k = k + 1
end
destroy all

* ---- band steps 31 to 0 and 0 to 31 at 0.50 V
* Going down, the pass device turns off and only the ring, the minimum load and the
* string discharge vring.
alterparam mode = 1
reset
* Each level is held 190 ns and its final value read over the last 30 ns, so a settling
* time up to 160 ns, past the specification's limit, is read as it is, and a longer one
* reads at least that.
tran 20p 0.43u 0 100p
linearize v(vring)
let settle = 0
foreach edge 0 1
  let tstep = 40e-9 + $edge*190.1e-9
  let i0 = floor(tstep/$dt)
  let i1 = floor((tstep + 190e-9)/$dt)
  let ia = floor((tstep + 160e-9)/$dt)
  let yf = mean(v(vring)[$&ia,$&i1])
  let seg = v(vring)[$&i0,$&i1]
  let tseg = time[$&i0,$&i1] - tstep
  let outside = abs(seg - yf) gt 0.02*yf
  let last = 1e9*vecmax(outside*tseg)
  echo "band step $edge final_v $&yf settle_ns $&last"
  let settle = max(settle, last)
end
destroy all

* ---- points of slow rings, on their own
* Two runs from the same operating point, with and without the step, take the same time
* steps up to it. Their difference is the step response without the ring's ripple. The
* step speeds the ring up, so its current pulses move against the run without it, and
* the difference is averaged over the edge spacing as in the walks. The window grows by
* that spacing. The sources are altered in place from here on, since a reset costs seconds.
let j = 0
while j lt nslow
  let lev = slow_vc[j]
  let band_now = slow_band[j]
  let spacing = min(max(slow_g[j], 2e-9), 20e-9)
  let nbox = floor(spacing/$dt + 0.5)
  let tstep_at = max(15e-9, spacing + 5e-9)
  let tstop = tstep_at + 20.2e-9 + nbox*$dt
  let pairs = 0
  while pairs lt 2
    let step_dv = 0.01*pairs
    let vhigh = lev + step_dv
    let boost = 4.1*step_dv
    alter @vc1[pulse] = [ $&lev $&vhigh $&tstep_at 0.5n 0.5n 1 2 ]
    alter @vc2[pulse] = [ 0 $&boost $&tstep_at 0.5n 0.5n 3n 2 ]
    alter @vc3[pulse] = [ 0 0 $&tstep_at 0.5n 0.5n 3n 2 ]
    let segment = floor(band_now/4)
    let line = vddv*(segment gt 0)
    alter @vs0[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 1)
    alter @vs1[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 2)
    alter @vs2[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 3)
    alter @vs3[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 4)
    alter @vs4[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 5)
    alter @vs5[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 6)
    alter @vs6[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(band_now - 2*floor(band_now/2))
    alter @vb0[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(floor(band_now/2) - 2*floor(band_now/4))
    alter @vb1[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    tran 20p $&tstop 0 100p
    linearize v(vrf) v(vcf) v(vctrl) v(xreg.fb)
    if pairs eq 0
      set base = $curplot
    end
    let pairs = pairs + 1
  end
  let ib = floor(tstep_at/$dt)
  let ie = ib + floor(20e-9/$dt) + nbox
  let ia = ib - floor(10e-9/$dt)
  let y0 = mean({$base}.v(vrf)[$&ia,$&ib])
  let u0 = mean({$base}.v(vcf)[$&ia,$&ib])
  let err = 1e3*abs(mean({$base}.v(vctrl)[$&ia,$&ib]) - mean({$base}.v(xreg.fb)[$&ia,$&ib]))
  let g = y0/u0
  let regulating = err lt 5
  let dy = integ(v(vrf) - {$base}.v(vrf))
  let dx = integ(v(vcf) - {$base}.v(vcf))
  let ibx = ib - nbox
  let iex = ie - nbox
  let by = (dy[$&ib,$&ie] - dy[$&ibx,$&iex])/(nbox*$dt)
  let bu = (dx[$&ib,$&ie] - dx[$&ibx,$&iex])/(nbox*$dt)
  let wb = (ie - ib)*$dt
  let au = mean(1 - bu/du)*wb
  let ay = mean(1 - by/(g*du))*wb
  let nb1 = length(bu) - 1
  let rest = 1 - bu[$&nb1]/du
  let pole = 1e-6/(2*pi*max(ay - au, 1e-12)/(1 - rest))
  let os = 100*(vecmax(by)/(g*du) - 1)
  let os = max(os, 0)
  echo "vctrl $&lev band $&band_now on its own: err_mv $&err pole_mhz $&pole overshoot_pct $&os"
  if regulating
    let err_max = max(err_max, err)
    let pole_min = min(pole_min, pole)
    let os_max = max(os_max, os)
  else
    let not_regulating = not_regulating + 1
    let pole_min = 0
  end
  let rerun = rerun + 1
  destroy all
  let j = j + 1
end

* ---- 1 MHz, 50 mV supply ripple at the bands of the DVFS points
* The band nearest each DVFS frequency in the sweep at 0.50 V. Far below the regulator's
* crossover its loop gain holds the supply ripple off vring ("Phase-Locked Loops,
* Lecture 46: Supply Regulated VCO, Part III", IIT Madras).
let j = 0
while j lt 5
  let fd = 400 + 100*j
  let best = 1e9
  let k = 0
  while k lt 32
    if f_ring[k] gt 0
      if abs(ln(f_ring[k]/fd)) lt best
        let best = abs(ln(f_ring[k]/fd))
        let pick = k
      end
    end
    let k = k + 1
  end
  if best gt 0.2
    echo "Error: no band runs within 20 % of $&fd MHz at 0.50 V"
    quit 1
  end
  let dvfs_bands[j] = pick
  let j = j + 1
end
alter @vc1[pulse] = [ 0.5 0.5 15n 0.5n 0.5n 1 2 ]
alter @vc2[pulse] = [ 0 0 15n 0.5n 0.5n 3n 2 ]
alter @vc3[pulse] = [ 0 0 15n 0.5n 0.5n 3n 2 ]
alter @vdd[sin] = [ $&vddv 0.05 1meg 20n ]
let j = 0
while j lt 5
  let band_now = dvfs_bands[j]
  let seen = 0
  if j gt 0
    let jm = j - 1
    let seen = vecmax(dvfs_bands[0,$&jm] eq band_now)
  end
  if seen lt 1
    let segment = floor(band_now/4)
    let line = vddv*(segment gt 0)
    alter @vs0[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 1)
    alter @vs1[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 2)
    alter @vs2[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 3)
    alter @vs3[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 4)
    alter @vs4[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 5)
    alter @vs5[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(segment gt 6)
    alter @vs6[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(band_now - 2*floor(band_now/2))
    alter @vb0[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    let line = vddv*(floor(band_now/2) - 2*floor(band_now/4))
    alter @vb1[pulse] = [ $&line $&line 0 100p 100p 1 2 ]
    tran 20p 0.32u 0 100p
    linearize v(vring)

    * 1 MHz component of vring over a quarter period (70 to 320 ns), by least squares on
    * a constant, the sine and the cosine of the supply's ripple. The regulator is linear
    * at 50 mV, and against that ripple the slow tail of the start is small enough for a
    * quarter period (at tt within 0.7 dB of 10 mV over half a period, band by band).
    let i0 = floor(70e-9/$dt)
    let i1 = length(time) - 1
    let ph = 2*pi*1e6*(time[$&i0,$&i1] - 20e-9)
    let s = sin(ph)
    let c = cos(ph)
    let yr = v(vring)[$&i0,$&i1]
    let m11 = 1
    let m12 = mean(s)
    let m13 = mean(c)
    let m22 = mean(s*s)
    let m23 = mean(s*c)
    let m33 = mean(c*c)
    let r1 = mean(yr)
    let r2 = mean(yr*s)
    let r3 = mean(yr*c)
    let det = m11*(m22*m33 - m23*m23) - m12*(m12*m33 - m23*m13) + m13*(m12*m23 - m22*m13)
    let cb = (m11*(r2*m33 - m23*r3) - r1*(m12*m33 - m23*m13) + m13*(m12*r3 - r2*m13))/det
    let cc = (m11*(m22*r3 - r2*m23) - m12*(m12*r3 - r2*m13) + r1*(m12*m23 - m22*m13))/det
    let rdb = 20*log10(sqrt(cb^2 + cc^2)/0.05)
    let vr = mean(yr)
    let fd = 400 + 100*j
    echo "dvfs $&fd MHz band $&band_now vring_v $&vr ripple_db $&rdb"
    let worst_ripple = max(worst_ripple, rdb)
    destroy all
  end
  let j = j + 1
end

* figures
echo "points_ring_stopped = $&stopped"
echo "points_on_their_own = $&rerun"
echo "points_not_regulating = $&not_regulating"
echo "reg_err_max_mv = $&err_max"
echo "vring_glitch_max_mv = $&glitch_max"
echo "pole_min_mhz = $&pole_min"
echo "overshoot_max_pct = $&os_max"
echo "band_step_settle_ns = $&settle"
echo "vring_step_min_mv = $&step_min"
echo "ripple_db = $&worst_ripple"
.endc
.end
