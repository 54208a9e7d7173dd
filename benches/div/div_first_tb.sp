Feedback divider, first fb cycle after the reset release, ratios 8 to 16
.include ../../spice/div2_tspc.spice
.include ../../spice/mmd23.spice
.include ../../spice/divider.spice

.param fclk=800e6 mv=8 trel=3.3n

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* clock through two kit inverters, as the oscillator cell drives it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Cclk clk 0 20f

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
Cfb fb 0 45f

.option method=trap

.control
set first_error = 0

* release in clk low and in clk high, both at 800 MHz, in clk high at 400 MHz
foreach fr 800e6 400e6
  foreach phase 0.7 0.2
    foreach m 4 5 6 7 8
      let skip = 0
      if $fr = 400e6 and $phase = 0.7
        let skip = 1
      end
      if skip = 0
        let period = 1/$fr
        let trel = 1e-9 + (6 + $phase)*period
        alterparam fclk=$fr
        alterparam mv=$m
        alterparam trel=$&trel
        reset
        let tstop = trel + (4 + 6*$m)*period
        let tmax = 0.02*period
        tran $&tmax $&tstop 0 $&tmax

        let vd = v(vdd)[0]
        let nratio = 2*$m
        let tprobe = trel - 0.2e-9
        meas tran p0 find v(xdiv.p0) at=$&tprobe > /dev/null
        meas tran p1 find v(xdiv.p1) at=$&tprobe > /dev/null
        meas tran p3 find v(xdiv.p3) at=$&tprobe > /dev/null
        meas tran hold find v(xdiv.hold) at=$&tprobe > /dev/null
        meas tran fbrst find v(fb) at=$&tprobe > /dev/null
        meas tran tclk0 when v(clk)=vd/2 rise=last from=0 to=$&trel > /dev/null
        meas tran tfb1 when v(fb)=vd/2 rise=1 td=$&trel > /dev/null
        meas tran tfb2 when v(fb)=vd/2 rise=2 td=$&trel > /dev/null
        meas tran tfb3 when v(fb)=vd/2 rise=3 td=$&trel > /dev/null
        let first = (tfb1 - tclk0)/period
        let second = (tfb2 - tfb1)/period
        let third = (tfb3 - tfb2)/period
        let mhz = $fr/1e6
        let pv = (p0 gt vd/2) + 2*(p1 gt vd/2) + 8*(p3 gt vd/2)
        echo "n $&nratio at $&mhz MHz, release $phase: first $&first, then $&second and $&third clk periods; in reset p = $&pv, hold $&hold V, fb $&fbrst V"
        let error = max($first_error, abs(floor(first) - nratio))
        set first_error = "$&error"
      end
    end
  end
end

* first cycle counted from the last clk rise before the release, in whole clk periods
echo "first_cycle_error_max = $first_error"
.endc
.end
