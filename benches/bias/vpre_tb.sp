Precharge prechg: vpre over temperature, loop filter precharge and release from eight starts, off-state leakage
.include ../../spice/bias_bm.spice
.include ../../spice/prechg.spice
.include ../../spice/lf.spice
.option method=trap
.param vstart=0 vhold=0.35

* supply and bias
Vsup vsrc 0 {vdd}
Rsup vsrc vdd 0.5
Xbias vdd 0 pb nb bias_bm

* driver under test, on its own ammeter
Vipre vdd vdd_pre 0
Xpre pre vctrl vc1 pb nb vdd_pre 0 prechg

* pre from the logic, 80 ps edges through 100 ohm, high from 20 ns to 260 ns
Vpre pre_src 0 pulse(0 {vdd} 20n 80p 80p 240n 1u)
Rpre pre_src pre 100

* loop filter, gear low
Xlf vctrl vc1 0 vdd 0 lf
.ic v(vc1)={vstart} v(vctrl)={vstart}

* second copy with pre low and its outputs held, for the leakage
Vpre_off pre_off 0 0
Vhold1 hold1 0 {vhold}
Vhold2 hold2 0 {vhold}
Vlk1 hold1 vc1_off 0
Vlk2 hold2 vctrl_off 0
Xoff pre_off vctrl_off vc1_off pb nb vdd 0 prechg

.control
set filetype=ascii

* operating point with pre low: vpre, quiescent current, leakage at 0.35 V
op
let vpre_ref = v(xpre.vpre)
set vpre_ref = $&vpre_ref
set nb_ref = $&v(nb)
let vsg_ref = v(vdd) - v(pb)
set vsg_ref = $&vsg_ref
let vpre_mv = vpre_ref * 1e3
let iq_pre_ua = i(vipre) * 1e6
let leak_lo = max(abs(i(vlk1)), abs(i(vlk2))) * 1e9
set leak_lo = $&leak_lo
echo "vpre_mv = $&vpre_mv"
echo "iq_pre_ua = $&iq_pre_ua"

* leakage with the filter at the top of its range
alterparam vhold=0.65
reset
op
let leak_hi = max(abs(i(vlk1)), abs(i(vlk2))) * 1e9
let leak_na = max($leak_lo, leak_hi)
echo "leak_lo_na = $leak_lo"
echo "leak_hi_na = $&leak_hi"
echo "leak_na = $&leak_na"

* precharge and release from each start, the last one at vpre itself
* Settling counts from the 50 % point of pre. The overshoot is the excursion of vc1 or vctrl
* past vpre on the far side from the start, and overshoot_mid_mv takes only the starts
* from 0.35 to 0.65 V. A start within 5 mV of vpre counts as a start at vpre, and for it we
* take the largest move either way. release_mv is the largest move in the 40 ns after
* pre falls. bias_kick_mv is the largest disturbance of nb, or of vdd - pb.
set worst = 0
set kick = 0
set over_all = 0
set over_mid = 0
set still = 0
set release = 0
foreach v0 0 0.35 0.45 0.5 0.55 0.65 0.8 $vpre_ref
  alterparam vstart=$v0
  reset
  tran 0.1n 300n 0 0.5n

  * settling
  let err = max(abs(v(vc1) - $vpre_ref), abs(v(vctrl) - $vpre_ref))
  let late = time * (err gt 5m) * (time lt 259n)
  let settle_ns = max((vecmax(late) - 20.04n) * 1e9, 0)
  meas tran err_high find err at=259n
  meas tran iboost find i(vipre) at=259n
  let err_end_mv = err_high * 1e3
  let iboost_ma = iboost * 1e3
  if settle_ns > $worst
    set worst = "$&settle_ns"
  end

  * overshoot
  let above = max(vecmax(v(vc1)), vecmax(v(vctrl))) - $vpre_ref
  let below = $vpre_ref - min(vecmin(v(vc1)), vecmin(v(vctrl)))
  if $v0 < $vpre_ref
    let over_mv = max(above, 0) * 1e3
  else
    let over_mv = max(below, 0) * 1e3
  end
  let offset = abs($v0 - $vpre_ref)
  if offset < 5m
    let over_mv = max(above, below) * 1e3
    if over_mv > $still
      set still = "$&over_mv"
    end
  else
    if over_mv > $over_all
      set over_all = "$&over_mv"
    end
    if $v0 > 0.3
      if $v0 < 0.7
        if over_mv > $over_mid
          set over_mid = "$&over_mv"
        end
      end
    end
  end

  * release
  meas tran vc1_fall find v(vc1) at=259n
  meas tran vctrl_fall find v(vctrl) at=259n
  let after = time gt 259n
  let moved = max(vecmax(abs(v(vc1) - vc1_fall) * after), vecmax(abs(v(vctrl) - vctrl_fall) * after))
  let moved_mv = moved * 1e3
  if moved_mv > $release
    set release = "$&moved_mv"
  end

  * bias lines
  let lines = max(vecmax(abs(v(nb) - $nb_ref)), vecmax(abs(v(vdd) - v(pb) - $vsg_ref))) * 1e3
  if lines > $kick
    set kick = "$&lines"
  end

  echo "start $v0 V: settle_ns $&settle_ns, final error mv $&err_end_mv, overshoot mv $&over_mv, release mv $&moved_mv, supply ma $&iboost_ma"
end
echo "precharge_ns = $worst"
echo "overshoot_mv = $over_all"
echo "overshoot_mid_mv = $over_mid"
echo "start_at_vpre_mv = $still"
echo "release_mv = $release"
echo "bias_kick_mv = $kick"

* vpre over temperature at this process and supply
option temp=-40
op
let vpre_cold = v(xpre.vpre)
set vpre_cold = $&vpre_cold
option temp=105
op
let vpre_hot = v(xpre.vpre)
set vpre_hot = $&vpre_hot
option temp=27
op
let vpre_room = v(xpre.vpre)
set vpre_room = $&vpre_room
let vpre_hi = max(max($vpre_cold, $vpre_hot), $vpre_room)
let vpre_lo = min(min($vpre_cold, $vpre_hot), $vpre_room)
let vpre_drift_mv = (vpre_hi - vpre_lo) * 1e3
echo "vpre_drift_mv = $&vpre_drift_mv"
.endc
.end
