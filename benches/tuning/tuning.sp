Pomrel tuning: the usable frequency range of every band in the lock window
.include ../../spice/bias_bm.spice
.include ../../spice/reg_ea.spice
.include ../../spice/reg_pass.spice
.include ../../spice/band_dac.spice
.include ../../spice/vreg.spice
.include ../../spice/osc_core.spice
.include ../../spice/outbuf.spice
.include ../../spice/div2_tspc.spice

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* control voltage behind the filter's resistor, with C2 at the node
Vctrl vctrl_src 0 0.5
Rctrl vctrl_src vctrl 4k
Cctrl vctrl 0 4p

* band lines from 100 ohm drivers, set by the commands below
Vs0 s0d 0 0
Vs1 s1d 0 0
Vs2 s2d 0 0
Vs3 s3d 0 0
Vs4 s4d 0 0
Vs5 s5d 0 0
Vs6 s6d 0 0
Vb0 b0d 0 0
Vb1 b1d 0 0
Rs0 s0d s0 100
Rs1 s1d s1 100
Rs2 s2d s2 100
Rs3 s3d s3 100
Rs4 s4d s4 100
Rs5 s5d s5 100
Rs6 s6d s6 100
Rb0 b0d b0 100
Rb1 b1d b1 100

* regulator and oscillator cell, with a probe for the ring current
Xreg vctrl vring s0 s1 s2 s3 s4 s5 s6 b0 b1 pb nb vdd 0 vreg
Vprobe vring vring_osc 0
Xosc vring_osc clk vdd 0 osc_core
Cwclk clk 0 20f

* Start-up aid, zero 10 ps into every run. The operating point holds one ring node low,
* so the ring draws a current there unlike its running one. For the operating point only,
* this source makes up the difference expected at the point, so the regulator starts at
* its running state instead of spending 25 ns recovering from a load step.
Ipre vring 0 pulse(0 0 0 10p 10p 1 2)

* reset of the divider and the output gate's flops, released at 2 ns
Vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst_src rstb 100

* divider's first stage, into the first 2/3 cell and its wire
Xdiv clk rstb q vdd 0 div2_tspc
Cq q 0 5f

* output stage with out_en low, as during the band search, into the next stage
Ven en_src 0 0
Ren en_src en 100
Xout clk en rstb out vdd 0 outbuf
Cwire out 0 50f
Vnext vnext 0 {vdd}
Xnext out 0 0 vnext vnext tile_clk sky130_fd_sc_hd__clkbuf_16
Ctile tile_clk 0 500f

* The ring starts from r1 held low in the operating point. Holding r3 low as well leaves
* no ring node to settle by itself, so the operating point has one ring state.
.ic v(xosc.r1)=0 v(xosc.r3)=0

* keeps the operating point off the regulator's collapsed solution near 0 V
.nodeset v(vring)=1.0

* operating-point guesses for the bias and the amplifier, from tt
.nodeset v(pb)=0.42 v(nb)=0.84 v(xbias.pc)=0.91 v(xbias.nc)=0.64 v(xbias.rs)=0.06
.nodeset v(xreg.g)=0.85 v(xreg.xea.tail)=1.28 v(xreg.xea.f1)=0.27 v(xreg.xea.f2)=0.27
.nodeset v(xreg.xea.o2)=0.7 v(xreg.xea.vcn)=0.96 v(xreg.xea.vcp)=0.84 v(xreg.xea.x1)=1.46
.nodeset v(xreg.xea.x2)=1.46 v(xreg.xea.pl)=1.1 v(xreg.xpass.nl)=0.8

* Newton gets 400 iterations at the operating point before gmin stepping, which it needs
* at 27 C; cold, where it fails in any case, the run drops back to 100.
.option method=trap klu bypass=1 itl1=400

.control
save v(clk) v(vctrl) v(xreg.fb) v(vring) i(vprobe) v(xosc.r1)

* Vectors that must outlive each run live in the constants plot, so they are all made
* here, before the first analysis. Names set by meas are never made here, so that a
* failed measure leaves nothing behind to be read.
let vd = @vdd[dc]
let half = vd/2
let low = 0.1*vd
let high = 0.9*vd
let vpre = 0.5*vd/1.8
let vpre_done = 0
let f_vpre_1 = 0
let f_vpre_30 = 0
let f_lo = vector(32)*0
let f_hi = vector(32)*0
let v_lo = vector(32)*0
let v_hi = vector(32)*0
let r_lo = vector(32)*0
let r_hi = vector(32)*0
let e_lo = vector(32)*0
let e_hi = vector(32)*0
let d_lo = vector(32)*0
let d_hi = vector(32)*0
let c_lo = vector(32)*0
let c_hi = vector(32)*0
let c_min = 0
let usable = vector(32)*0
let filled = vector(32)*0
let fill_pass = 0
let filling = 0
let h_vr = vector(400)*0
let h_period = vector(400)*0
let h_irun = vector(400)*0
let h_iop = vector(400)*0
let nh = 0
let gain_fix = 1
let phase = 1
let pending = 1
let pk = 31
let plevel = 0.6
let pmode = 1
let stage = 0
let k = 31
let good_level = 0
let bad_level = 0
let search_f = 0
let search_vr = 0
let search_err = 0
let search_steps = 0
let search_up_from = 0
let top_ok = 0
let bottom_ok = 0
let checks = 0
let direct = 0
let stopped_points = 0
let redone = 0
let drift_max = 0
let steps_total = 0
let ok = 0
let running = 0
let swing_ok = 0
let period = 0
let f = 0
let vr = 0
let err_mv = 0
let irun = 0
let iop = 0
let drift = 0
let est = 0
let vt = 0
let ipre = 0
let ncyc = 0
let need = 0
let spc = 0
let tset = 4e-9
let again = 0
let coarse = 0
let v0 = 0
let tlast_stop = -1
let good_start = 0
let bad_starts = 0
let no_bypass = 0
let bypass_on = 1
let tmax = 0
let tend = 0
let tlimit = 0
let going = 0
let rises = 0
let trise = 0
let seen = 0
let rlast = 0
let attempt = 0
let restart = 0
let shrink = 1
let stuck = 0
let nprev = 0
let tprev = 0
let jp = 0
let back = 0
let unconverged = 0
let lowest_band = -1
let holes = 0
let f_low = 0
let f_high = 0
let overlap_min = 0
let low_band = 0
let high_band = 0
let pair_band = 0
let share = 0
let ring_rises = 0
let span = 0
let j = 0
let j1 = 0
let j2 = 0
let x = 0
let y = 0
let d1 = 0
let d2 = 0
let x2 = 0
let slope = 0
let segment = 0
let line = 0

* Every point is its own transient from the operating point, so its time step can follow
* its own period. Checks (mode 1) read 2 cycles at 20 steps a cycle, enough to rank the
* points and to judge them usable. Direct measurements (mode 2) read 20 cycles at 50
* steps a cycle, and are made at every point that sets a figure.
while phase lt 3

  if pending
    * ---- band lines, thermometer segment s0..s6 and binary b0, b1
    let segment = floor(pk/4)
    let line = vd*(segment gt 0)
    alter vs0 dc = $&line
    let line = vd*(segment gt 1)
    alter vs1 dc = $&line
    let line = vd*(segment gt 2)
    alter vs2 dc = $&line
    let line = vd*(segment gt 3)
    alter vs3 dc = $&line
    let line = vd*(segment gt 4)
    alter vs4 dc = $&line
    let line = vd*(segment gt 5)
    alter vs5 dc = $&line
    let line = vd*(segment gt 6)
    alter vs6 dc = $&line
    let line = vd*(pk - 2*floor(pk/2))
    alter vb0 dc = $&line
    let line = vd*(floor(pk/2) - 2*floor(pk/4))
    alter vb1 dc = $&line
    alter vctrl dc = $&plevel

    * ---- period and currents expected at this point, from the two points nearest in
    * ring supply measured so far (log-log), the ring supply from the band's nominal gain
    let vt = plevel*78/(61 - pk)*gain_fix
    let est = 0.5e-9
    let ipre = 0
    if nh gt 0
      let j1 = 0
      let j2 = -1
      let d1 = 1e9
      let d2 = 1e9
      let j = 0
      while j lt nh
        let x = abs(ln(h_vr[j]/vt))
        if x lt d1
          let d2 = d1
          let j2 = j1
          let d1 = x
          let j1 = j
        else
          if x lt d2
            let d2 = x
            let j2 = j
          end
        end
        let j = j + 1
      end
      let x = ln(vt/h_vr[j1])
      let y = 0
      if j2 ge 0
        let y = ln(h_vr[j2]/h_vr[j1])
      end
      * A point whose operating point was not its own keeps no current (0 in the
      * history), and gives no start-up aid to its neighbours.
      let x2 = min(h_irun[j1], h_iop[j1])
      if j2 ge 0
        let x2 = min(x2, min(h_irun[j2], h_iop[j2]))
      end
      if abs(y) gt 1e-3
        let slope = ln(h_period[j2]/h_period[j1])/y
        let est = h_period[j1]*exp(min(max(slope*x, -1.6), 1.6))
        if x2 gt 0
          let slope = ln(h_irun[j2]/h_irun[j1])/y
          let ipre = h_irun[j1]*exp(min(max(slope*x, -1.6), 1.6))
          let slope = ln(h_iop[j2]/h_iop[j1])/y
          let ipre = ipre - h_iop[j1]*exp(min(max(slope*x, -1.6), 1.6))
        end
      else
        let est = h_period[j1]*exp(-2*x)
        if x2 gt 0
          let ipre = (h_irun[j1] - h_iop[j1])*exp(2.5*x)
        end
      end
    end
    * Without an estimate the regulator settles 20 ns of its own, enough for band 31 at
    * 0.60 V to regulate within 1.5 mV. A check that fails only by its amplifier inputs is
    * repeated with 40 ns before it counts.
    let tset = 1.5e-9
    if abs(ipre) eq 0
      let tset = 20e-9
    end
    let again = 1
    while again
    let again = 0

    * ---- the transient, extended until it holds enough clk rises after tset
    let ncyc = 1
    let spc = 20
    if pmode ge 2
      let ncyc = 20
      let spc = 50
    end
    let need = ncyc + 1
    let coarse = 1.5
    if pmode ge 2
      let coarse = 1.02
    end
    let attempt = 0
    let shrink = 1
    let bypass_on = 1 - no_bypass
    let restart = 1
    while restart
      let restart = 0
      let attempt = attempt + 1
      let tlimit = tset + 5e-6 + (need + 1)*est
      let tmax = est/spc/shrink
      let tend = tset + (need + 0.75)*est
      if bypass_on
        option bypass=1
      else
        option bypass=0
      end
      if no_bypass
        option itl1=100
      end
      alter @ipre[pulse] = [ $&ipre 0 0 10p 10p 1 2 ]
      destroy all
      delete all
      stop when time > 1p
      tran $&tmax 1m 0 $&tmax
      let nprev = 0
      let tprev = 0
      let tlast_stop = -1
      let going = 1
      let running = 0

      * With device bypass the operating point can land on a collapsed solution, vring near
      * 0.2 V and the bias off its working point, at every point when cold. The transient
      * pauses at its first step to look. Such a point runs again without bypass, which
      * finds the working point; after three such points the run drops bypass.
      * Without bypass a collapsed point runs without the start-up aid and settles 40 ns,
      * the time the transient takes to climb out of it.
      let v0 = v(vring)[0]
      let good_start = abs(v0/vt - 1) lt 0.05
      if good_start lt 1
        let bad_starts = bad_starts + 1
        if bypass_on
          let bypass_on = 0
          let no_bypass = bad_starts ge 3
          let attempt = attempt - 1
          let restart = 1
          let going = 0
        else
          let tset = max(tset, 40e-9)
          let tlimit = tset + 5e-6 + (need + 1)*est
          if abs(ipre) gt 0
            let ipre = 0
            let restart = 1
            let going = 0
          end
        end
      end
      if going
        delete all
        stop when time > $&tend
        resume
      end
      while going
        let n = length(time)
        let last = n - 1
        let ahead = n - 2
        let above = v(clk) gt half
        let ups = (above[1,$&last] - above[0,$&ahead]) gt 0.5
        let tafter = time[0,$&ahead] ge tset
        let rises = mean(ups*tafter)*length(ups)
        let tnow = time[$&last]
        let going = 0

        * A transient that gave up before its stop time did not converge. One that failed
        * just as it paused starts again from 0 at the next resume, so its vectors no
        * longer hold the time where it paused. Either way the point runs again from its
        * operating point without device bypass and with half the step.
        let back = vecmin(time[1,$&last] - time[0,$&ahead])
        let stuck = ((tnow lt tend) + (back le 0) + (n le nprev)) gt 0
        if nprev gt 0
          if n gt nprev
            let jp = nprev - 1
            let stuck = stuck + (abs(time[$&jp] - tprev) gt 1e-15) gt 0
          end
        end
        if stuck
          let unconverged = unconverged + 1
          if attempt ge 4
            echo "Error: band $&pk at $&plevel V, the transient does not converge"
            quit 1
          end
          let shrink = 2*shrink
          let bypass_on = 0
          let restart = 1
          let rises = 0
        end
        if stuck lt 1
          let trise = vecmax(time[1,$&last]*ups)
          if rises ge 2
            let tfirst = vecmin(time[1,$&last] + 1*(1 - ups*tafter))
            let seen = (trise - tfirst)/(rises - 1)
          end
          if (rises ge need)*(tnow - trise gt 0.6*seen)
            let running = 1
          else
            if rises ge 2
              * a running ring's limit follows its measured period, not the estimate
              let tlimit = max(tlimit, tset + 5e-6 + (need + 1)*seen)
              let tend = trise + (max(need - rises, 0) + 0.75)*seen
              let going = tend lt tlimit
            else
              * No rise yet: either the ring is slow for this step, or it is stopped, or
              * it runs and the level shifter does not follow it (at the top of the range
              * when cold). The last counts as stopped once the ring has made four cycles.
              * A slow ring is restarted with a ten times longer estimate, so that its
              * step grows too; past 5 us the point counts as stopped.
              let above = v(xosc.r1) gt v(vring)/2
              let ring_rises = mean(((above[1,$&last] - above[0,$&ahead]) gt 0.5)*tafter)*length(ups)
              if ring_rises ge 4
                let restart = 0
              else
              if tnow - tset lt 6*est
                let tend = tset + 6*est
                let going = 1
              else
                let est = 10*est
                let restart = (tset + 6*est) lt tlimit
              end
              end
            end
            if going
              if tnow le tlast_stop
                echo "Error: band $&pk at $&plevel V, the transient stopped at $&tnow s"
                quit 1
              end
              let tlast_stop = tnow
              let nprev = n
              let tprev = tnow
              delete all
              stop when time > $&tend
              resume
            end
          end
        end
      end
      if running
        * the step must not be coarser than a spc-th of the period found
        meas tran m_ta when v(clk)=$&half rise=1 from=$&tset
        meas tran m_tb when v(clk)=$&half rise=$&rises from=$&tset
        let seen = (m_tb - m_ta)/(rises - 1)

        * Rises out of order come from a transient that failed as it paused and ran
        * again from 0 at its resume. The point runs again as above.
        if seen le 0
          let unconverged = unconverged + 1
          if attempt ge 4
            echo "Error: band $&pk at $&plevel V, its clk rises read out of order"
            quit 1
          end
          let shrink = 2*shrink
          let bypass_on = 0
          let running = 0
          let restart = 1
          let seen = tmax*spc
        end
        if tmax gt coarse*seen/spc
          if attempt lt 4
            let est = seen
            let restart = 1
          end
        end
      end
    end
    let steps_total = steps_total + length(time)

    * ---- the point's figures over its last ncyc cycles
    let period = 0
    let f = 0
    let vr = 0
    let err_mv = 1e3
    let swing_ok = 0
    let irun = 0
    let drift = 0
    if running
      let rlast = rises
      let j1 = rlast - ncyc
      let j2 = rlast - ncyc/2
      meas tran m_t1 when v(clk)=$&half rise=$&j1 from=$&tset
      meas tran m_tm when v(clk)=$&half rise=$&j2 from=$&tset
      meas tran m_t2 when v(clk)=$&half rise=$&rlast from=$&tset
      let period = (m_t2 - m_t1)/ncyc
      if period le 0
        echo "Error: band $&pk at $&plevel V, its last clk rises read out of order"
        quit 1
      end
      let f = 1e-6/period
      let drift = 100*((m_t2 - m_tm) - (m_tm - m_t1))/(m_t2 - m_t1)
      let diff = v(vctrl) - v(xreg.fb)
      meas tran m_err avg diff from=$&m_t1 to=$&m_t2
      meas tran m_vr avg v(vring) from=$&m_t1 to=$&m_t2
      meas tran m_irun avg i(vprobe) from=$&m_t1 to=$&m_t2
      let err_mv = 1e3*m_err
      let vr = m_vr
      let irun = m_irun
      let iop = i(vprobe)[0]

      * Full swing: every cycle passes 10 % and 90 % of the supply. The window is shifted
      * by half a period so that no edge lies near its ends.
      let inside = (time[1,$&last] gt m_t1 + period/2)*(time[1,$&last] le m_t2 + period/2)
      let above = v(clk) gt low
      let crossed_low = mean(((above[1,$&last] - above[0,$&ahead]) gt 0.5)*inside)*length(inside)
      let above = v(clk) gt high
      let crossed_high = mean(((above[1,$&last] - above[0,$&ahead]) gt 0.5)*inside)*length(inside)
      let swing_ok = (crossed_low ge ncyc - 0.5)*(crossed_high ge ncyc - 0.5)

      * history for the next estimates
      if nh lt 400
        if good_start lt 1
          let iop = 0
        end
        let h_vr[nh] = vr
        let h_period[nh] = period
        let h_irun[nh] = irun
        let h_iop[nh] = iop
        let nh = nh + 1
      end
      if abs(err_mv) lt 5
        let gain_fix = vr/(plevel*78/(61 - pk))
      end
    else
      let stopped_points = stopped_points + 1
    end
    let ok = running*swing_ok*(abs(err_mv) lt 5)
    if running*swing_ok*(1 - ok)*(tset lt 39e-9)
      let tset = 40e-9
      let again = 1
      let redone = redone + 1
    end
    end
    if pmode eq 1
      let checks = checks + 1
    else
      let direct = direct + 1
      let drift_max = max(drift_max, abs(drift))
    end
    echo "point mode $&pmode band $&pk vctrl_v $&plevel running $&running f_mhz $&f vring_v $&vr err_mv $&err_mv full_swing $&swing_ok usable $&ok drift_pct $&drift ring_ma $&irun ipre $&ipre iop $&iop est $&est vt $&vt tset $&tset bypass $&bypass_on steps $&steps_total"
    let pending = 0
  end

  * ---- checks: each band from the top, each end of the window first
  * stage 0: 0.60 V, 1: 0.40 V, 2: 0.50 V when both ends failed, 3: search down from a
  * good level for the lowest usable one, 4: search up for the highest
  if phase eq 1
    if stage eq 0
      let top_ok = ok
      if ok
        let f_hi[k] = f
        let v_hi[k] = 0.6
        let r_hi[k] = vr
        let e_hi[k] = err_mv
      end
      let stage = 1
      let plevel = 0.4
      let pending = 1
    else
      if stage eq 1
        let bottom_ok = ok
        if ok
          let f_lo[k] = f
          let v_lo[k] = 0.4
          let r_lo[k] = vr
          let e_lo[k] = err_mv
        end
        let usable[k] = (top_ok + bottom_ok) gt 0
        let stage = 9
        if top_ok*(1 - bottom_ok)
          let good_level = 0.6
          let bad_level = 0.4
          let search_steps = 0
          let stage = 3
        end
        if (1 - top_ok)*bottom_ok
          let good_level = 0.4
          let bad_level = 0.6
          let search_steps = 0
          let stage = 4
        end
        if (1 - top_ok)*(1 - bottom_ok)
          let stage = 2
          let plevel = 0.5
          let pending = 1
        end
      else
        if stage eq 2
          let stage = 9
          if ok
            let usable[k] = 1
            let f_lo[k] = f
            let f_hi[k] = f
            let v_lo[k] = 0.5
            let v_hi[k] = 0.5
            let r_lo[k] = vr
            let r_hi[k] = vr
            let e_lo[k] = err_mv
            let e_hi[k] = err_mv
            let good_level = 0.5
            let bad_level = 0.4
            let search_steps = 0
            let stage = 3
            let search_up_from = 1
          end
        else
          * a search step: keep the level if it is usable
          if ok
            let good_level = plevel
            if stage eq 3
              let f_lo[k] = f
              let v_lo[k] = plevel
              let r_lo[k] = vr
              let e_lo[k] = err_mv
            else
              let f_hi[k] = f
              let v_hi[k] = plevel
              let r_hi[k] = vr
              let e_hi[k] = err_mv
            end
          else
            let bad_level = plevel
          end
          let search_steps = search_steps + 1
        end
      end
    end

      * Three halvings, down to 25 mV. A band that was usable only at 0.50 V searches
      * down, then up.
      if stage eq 3
        if search_steps ge 3
          let stage = 9
          if search_up_from
            let search_up_from = 0
            let good_level = 0.5
            let bad_level = 0.6
            let search_steps = 0
            let stage = 4
          end
        end
      end
      if stage eq 4
        if search_steps ge 3
          let stage = 9
        end
      end
      if stage ge 3
        if stage lt 9
          let plevel = (good_level + bad_level)/2
          let pending = 1
        end
      end
      if stage eq 9
        let flo = f_lo[k]
        let fhi = f_hi[k]
        let vlo = v_lo[k]
        let vhi = v_hi[k]
        let use = usable[k]
        echo "band $&k usable $&use f_lo_mhz $&flo f_hi_mhz $&fhi vctrl_lo_v $&vlo vctrl_hi_v $&vhi checked 1"
        let c_lo[k] = flo
        let c_hi[k] = fhi

        * Bands 31 and the even ones are checked first, then the odd ones in between.
        * An odd band whose neighbours are both usable over the whole window lies
        * between them in ring supply, load and amplifier segment, so it takes their
        * geometric mean. Any other odd band is checked like the rest. A point that
        * sets a figure is measured directly in any case.
        if fill_pass
          let k = k - 2
        else
          let k = k - 1 - (k lt 31)
          if k lt 0
            let fill_pass = 1
            let k = 29
          end
        end
        let filling = fill_pass
        while filling
          let filling = 0
          if k ge 1
            let x = usable[k - 1]*usable[k + 1]
            let x = x*(abs(v_hi[k - 1] - 0.6) lt 1e-6)*(abs(v_hi[k + 1] - 0.6) lt 1e-6)
            let x = x*(abs(v_lo[k - 1] - 0.4) lt 1e-6)*(abs(v_lo[k + 1] - 0.4) lt 1e-6)
            if x
              let usable[k] = 1
              let filled[k] = 1
              let f_hi[k] = sqrt(f_hi[k - 1]*f_hi[k + 1])
              let f_lo[k] = sqrt(f_lo[k - 1]*f_lo[k + 1])
              let r_hi[k] = sqrt(r_hi[k - 1]*r_hi[k + 1])
              let r_lo[k] = sqrt(r_lo[k - 1]*r_lo[k + 1])
              let v_hi[k] = 0.6
              let v_lo[k] = 0.4
              let flo = f_lo[k]
              let fhi = f_hi[k]
              echo "band $&k usable 1 f_lo_mhz $&flo f_hi_mhz $&fhi vctrl_lo_v 0.4 vctrl_hi_v 0.6 checked 0"
              let c_lo[k] = flo
              let c_hi[k] = fhi
              let k = k - 2
              let filling = 1
            end
          end
        end
        let stage = 0
        let plevel = 0.6
        let pending = 1
        if k lt 0
          let phase = 2
          let pending = 0
        end
      end
      let pk = k
      let pmode = 1
  else

      * ---- band 1 and band 30 at vpre, measured directly once the figures are set
      if pmode eq 3
        if vpre_done lt 1
          let f_vpre_1 = f*running*swing_ok
        else
          let f_vpre_30 = f*running*swing_ok
        end
        let vpre_done = vpre_done + 1
        let pmode = 0
      end

      * ---- a direct measurement replaces the check's figure at its point
      if pmode eq 2
        if ok lt 1
          echo "Error: band $&pk at $&plevel V, usable by its check or its neighbours, fails over 20 cycles"
          quit 1
        end
        if abs(plevel - v_lo[pk]) lt 1e-6
          if d_lo[pk] lt 1
            let f_lo[pk] = f
            let r_lo[pk] = vr
            let e_lo[pk] = err_mv
            let d_lo[pk] = 1
          end
        end
        if abs(plevel - v_hi[pk]) lt 1e-6
          if d_hi[pk] lt 1
            let f_hi[pk] = f
            let r_hi[pk] = vr
            let e_hi[pk] = err_mv
            let d_hi[pk] = 1
          end
        end
        let pmode = 0
      end

      * ---- figures from the values so far
      * A band with no usable point is allowed only below every usable band. Above one it
      * is a hole, and the overlap is 0.
      let lowest_band = -1
      let j = 31
      while j ge 0
        if usable[j]
          let lowest_band = j
        end
        let j = j - 1
      end
      if lowest_band lt 0
        echo "Error: no band has a usable point"
        quit 1
      end
      let holes = 0
      let f_low = 1e9
      let f_high = 0
      let overlap_min = 1e9
      let j = lowest_band
      while j lt 32
        if usable[j]
          if f_lo[j] lt f_low
            let f_low = f_lo[j]
            let low_band = j
          end
          if f_hi[j] gt f_high
            let f_high = f_hi[j]
            let high_band = j
          end
          if j lt 31
            if usable[j + 1]
              let span = f_hi[j] - f_lo[j]
              let share = 100*(f_hi[j] - f_lo[j + 1])/span
              if span le 0
                let share = 0
              end
              if share lt overlap_min
                let overlap_min = share
                let pair_band = j
              end
            end
          end
        else
          let holes = holes + 1
        end
        let j = j + 1
      end

      * the next point that sets a figure and has only its check
      let pending = 1
      let plevel = -1
      if d_lo[low_band] lt 1
        let pk = low_band
        let plevel = v_lo[pk]
      else
        if d_hi[high_band] lt 1
          let pk = high_band
          let plevel = v_hi[pk]
        else
          if holes eq 0
            * A check reads up to about 1 % low, and the top and bottom of the window by
            * different amounts, which moves an overlap by up to about a point. So every
            * pair within a point of the smallest by the checks alone is measured directly,
            * then the pair that sets the figure.
            let c_min = 1e9
            let j = lowest_band
            while j lt 31
              if usable[j]*usable[j + 1]
                let span = c_hi[j] - c_lo[j]
                let share = 0
                if span gt 0
                  let share = 100*(c_hi[j] - c_lo[j + 1])/span
                end
                let c_min = min(c_min, share)
              end
              let j = j + 1
            end
            let j = 30
            while j ge lowest_band
              if (plevel lt 0)*usable[j]*usable[j + 1]
                let span = c_hi[j] - c_lo[j]
                let share = 0
                if span gt 0
                  let share = 100*(c_hi[j] - c_lo[j + 1])/span
                end
                if share le c_min + 1
                  if d_hi[j] lt 1
                    let pk = j
                    let plevel = v_hi[pk]
                  else
                    if d_lo[j] lt 1
                      let pk = j
                      let plevel = v_lo[pk]
                    else
                      if d_lo[j + 1] lt 1
                        let pk = j + 1
                        let plevel = v_lo[pk]
                      end
                    end
                  end
                end
              end
              let j = j - 1
            end
          end
          if (holes eq 0)*(plevel lt 0)
            if d_hi[pair_band] lt 1
              let pk = pair_band
              let plevel = v_hi[pk]
            else
              if d_lo[pair_band] lt 1
                let pk = pair_band
                let plevel = v_lo[pk]
              else
                if d_lo[pair_band + 1] lt 1
                  let pk = pair_band + 1
                  let plevel = v_lo[pk]
                end
              end
            end
          end
        end
      end
      if plevel lt 0
        * The search decides at vpre (0.50 V x vdd / 1.8), so band 1 must run below 400 MHz
        * there and band 30 above 800 MHz, one band spare at each end (0 when a point gives
        * no full clock)
        let pending = 1
        let pmode = 3
        let plevel = vpre
        let pk = 1 + 29*vpre_done
        if vpre_done gt 1
          let pending = 0
          let phase = 3
        end
      else
        let pmode = 2
      end
  end
end

* figures
if holes gt 0
  let overlap_min = 0
end
let usable_count = mean(usable)*32
echo "usable_bands = $&usable_count"
let filled_count = mean(filled)*32
echo "bands_between_neighbours = $&filled_count"
echo "lowest_usable_band = $&lowest_band"
echo "holes = $&holes"
echo "checked_points = $&checks"
echo "direct_points = $&direct"
echo "stopped_points = $&stopped_points"
echo "checks_repeated = $&redone"
echo "collapsed_starts = $&bad_starts"
echo "unconverged_runs = $&unconverged"
echo "time_points = $&steps_total"
echo "period_drift_max_pct = $&drift_max"
echo "f_low_band = $&low_band"
echo "f_high_band = $&high_band"
echo "overlap_min_band = $&pair_band"
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "overlap_min_pct = $&overlap_min"
echo "vpre_v = $&vpre"
echo "f_band1_vpre_mhz = $&f_vpre_1"
echo "f_band30_vpre_mhz = $&f_vpre_30"
.endc
.end
