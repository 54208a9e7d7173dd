Pomrel pump bench: dump against vctrl over the control window, gear off and on
.param v0=0.5 pgear=0 pup=0 pdn=0

Vdd vdd 0 {vdd}
Xbias vdd 0 pb nb bias_bm

* pump enabled at N = 16, controls through 100 ohm with 100 ps edges; the pulse run steers one
* side to vctrl for 10 ns at 5 ns, so the buffer takes the other side's current alone. The run
* starts from its operating point, so the pulse needs no idle time ahead of it.
Vup ups 0 pwl(0 0 5n 0 5.1n {pup*vdd} 15n {pup*vdd} 15.1n 0)
Rup ups up 100
Vupb upbs 0 pwl(0 {vdd} 5n {vdd} 5.1n {(1-pup)*vdd} 15n {(1-pup)*vdd} 15.1n {vdd})
Rupb upbs upb 100
Vdn dns 0 pwl(0 0 5n 0 5.1n {pdn*vdd} 15n {pdn*vdd} 15.1n 0)
Rdn dns dn 100
Vdnb dnbs 0 pwl(0 {vdd} 5n {vdd} 5.1n {(1-pdn)*vdd} 15n {(1-pdn)*vdd} 15.1n {vdd})
Rdnb dnbs dnb 100
Ven ens 0 {vdd}
Ren ens en 100
Vgear gears 0 {pgear*vdd}
Rgear gears gear 100
Vm3 m3s 0 {vdd}
Rm3 m3s m3 100

Vctrl vctrl 0 {v0}
Xcp up upb dn dnb en gear 0 0 0 m3 vctrl pb nb vdd 0 cp

.option method=trap klu

.control
* idle offset of dump at three control voltages, gear off and on
set levels = ( 0.35 0.50 0.65 )
set tags = ( v035 v050 v065 )
let worst = 0
foreach g 0 1
  alterparam pgear=$g
  let k = 1
  while k le 3
    alterparam v0=$levels[$&k]
    reset
    op
    let offset = 1e3 * (v(xcp.dump) - v(vctrl))
    echo "dump_offset_mv_gear{$g}_$tags[$&k] = $&offset"
    if abs(offset) > worst
      let worst = abs(offset)
    end
    destroy all
    let k = k + 1
  end
end
echo "dump_offset_max_mv = $&worst"

* one side steered to vctrl for 10 ns in gear at 0.65 V: the largest excursion of dump and what
* is left 10 ns after the pulse. Dump swings back past zero after the pulse, so the peak is
* sought until 30 ns after it.
alterparam pgear=1
alterparam v0=0.65
foreach up 0 1
  alterparam pup=$up
  if $up = 1
    alterparam pdn=0
    set side = up
  else
    alterparam pdn=1
    set side = dn
  end
  reset
  tran 20p 45n
  let error = 1e3 * (v(xcp.dump) - v(vctrl))
  meas tran peak_pos max error from=4n to=45n
  meas tran peak_neg min error from=4n to=45n
  meas tran left find error at=25n
  let peak = peak_pos
  if abs(peak_neg) > peak_pos
    let peak = peak_neg
  end
  echo "dump_pulse_peak_mv_$side = $&peak"
  echo "dump_pulse_left_mv_$side = $&left"
  destroy all
end
.endc
.end
