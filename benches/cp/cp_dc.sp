Charge pump DC: up and dn current against vctrl, N = 8 and 16, gear off and on
.param pup=0 pdn=0 pm2=0 pm3=0 pgear=0 pen=1

.include ../../spice/bias_bm.spice
.include ../../spice/cp.spice

Vsup vdd 0 {vdd}
Vbias vbias 0 {vdd}

* bias from bias_bm on its own supply, so iq counts the pump alone
XBIAS vbias 0 pb nb bias_bm

* static controls through 100 ohm, N = 2 M with M on m3..m0, m1 and m0 held low
Vup ups 0 {pup*vdd}
Rup ups up 100
Vupb upbs 0 {(1-pup)*vdd}
Rupb upbs upb 100
Vdn dns 0 {pdn*vdd}
Rdn dns dn 100
Vdnb dnbs 0 {(1-pdn)*vdd}
Rdnb dnbs dnb 100
Ven ens 0 {pen*vdd}
Ren ens en 100
Vgear gears 0 {pgear*vdd}
Rgear gears gear 100
Vm2 m2s 0 {pm2*vdd}
Rm2 m2s m2 100
Vm3 m3s 0 {pm3*vdd}
Rm3 m3s m3 100

* output held by a source
Vout vctrl 0 0.5

XCP up upb dn dnb en gear 0 0 m2 m3 vctrl pb nb vdd 0 cp

.control
let worst = 0
foreach g 0 1
  foreach n 8 16
    if $n = 8
      alterparam pm2=1
      alterparam pm3=0
    else
      alterparam pm2=0
      alterparam pm3=1
    end
    alterparam pgear=$g
    alterparam pup=1
    alterparam pdn=0
    reset
    dc Vout 0.2 0.8 0.01
    let iup = i(vout)
    set upplot = $curplot
    alterparam pup=0
    alterparam pdn=1
    reset
    dc Vout 0.2 0.8 0.01
    let iup = {$upplot}.iup
    let idn = -i(vout)
    let mis = 100 * (iup - idn) / (0.5 * (iup + idn))
    let window = mis[15,45]
    let mis_max = vecmax(abs(window))
    let up035 = 1e6 * iup[15]
    let up050 = 1e6 * iup[30]
    let up065 = 1e6 * iup[45]
    let dn035 = 1e6 * idn[15]
    let dn050 = 1e6 * idn[30]
    let dn065 = 1e6 * idn[45]
    echo "icp_up_n{$n}_gear{$g}_v035_ua = $&up035"
    echo "icp_up_n{$n}_gear{$g}_v050_ua = $&up050"
    echo "icp_up_n{$n}_gear{$g}_v065_ua = $&up065"
    echo "icp_dn_n{$n}_gear{$g}_v035_ua = $&dn035"
    echo "icp_dn_n{$n}_gear{$g}_v050_ua = $&dn050"
    echo "icp_dn_n{$n}_gear{$g}_v065_ua = $&dn065"
    echo "mismatch_n{$n}_gear{$g}_pct = $&mis_max"
    if mis_max > worst
      let worst = mis_max
    end
    if $n = 16
      if $g = 0
        * unit current per volt of vctrl, Icp being 7 units at N = 16 (2.9 uA/V at tt, 1 / (4 R_b)),
        * and the floor below the window
        let iu035 = up035 / (7 * 0.35)
        let iu050 = up050 / (7 * 0.50)
        let iu065 = up065 / (7 * 0.65)
        let up020 = 1e6 * iup[0]
        echo "iu_v035_ua_per_v = $&iu035"
        echo "iu_v050_ua_per_v = $&iu050"
        echo "iu_v065_ua_per_v = $&iu065"
        echo "icp_up_n16_gear0_v020_ua = $&up020"
      end
    end
  end
end
echo "mismatch_max_pct = $&worst"

* quiescent supply current, N = 16, both sides on dump
alterparam pm2=0
alterparam pm3=1
alterparam pgear=0
alterparam pup=0
alterparam pdn=0
reset
op
let iq = -1e6 * i(vsup)
echo "iq_ua = $&iq"

* loop open: en low with both up and dn asserted, nothing may reach vctrl
alterparam pup=1
alterparam pdn=1
alterparam pen=0
reset
op
let ioff = 1e9 * i(vout)
echo "i_en_low_na = $&ioff"
.endc
.end
