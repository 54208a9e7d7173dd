Feedback divider ratio changes while running, every ordered pair of ratios 8 to 16 at 800 MHz
.include ../../spice/div2_tspc.spice
.include ../../spice/mmd23.spice
.include ../../spice/divider.spice

.param fclk=800e6 seg=66.9n

Vdd vdd 0 {vdd}

* clock, 60 ps edges into two kit inverters as the oscillator cell would drive it
Vclk src 0 pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk src ck0 100
Xck1 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__inv_2
Xck2 ck1 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* wire from the oscillator cell, estimated until drawn
Cclk clk 0 20f

* reset released once, then m walks 4 5 4 6 4 7 4 8 5 6 5 7 5 8 6 7 6 8 7 8 4, one step every seg
Vrst rsts 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Rrst rsts rst 100
Vm0 m0s 0 pwl(0 0 {1*seg} 0 {1*seg+100p} {vdd} {2*seg} {vdd} {2*seg+100p} 0 {5*seg} 0
+ {5*seg+100p} {vdd} {6*seg} {vdd} {6*seg+100p} 0 {8*seg} 0 {8*seg+100p} {vdd} {9*seg} {vdd}
+ {9*seg+100p} 0 {10*seg} 0 {10*seg+100p} {vdd} {13*seg} {vdd} {13*seg+100p} 0 {15*seg} 0
+ {15*seg+100p} {vdd} {16*seg} {vdd} {16*seg+100p} 0 {18*seg} 0 {18*seg+100p} {vdd} {19*seg}
+ {vdd} {19*seg+100p} 0)
Vm1 m1s 0 pwl(0 0 {3*seg} 0 {3*seg+100p} {vdd} {4*seg} {vdd} {4*seg+100p} 0 {5*seg} 0
+ {5*seg+100p} {vdd} {6*seg} {vdd} {6*seg+100p} 0 {9*seg} 0 {9*seg+100p} {vdd} {10*seg} {vdd}
+ {10*seg+100p} 0 {11*seg} 0 {11*seg+100p} {vdd} {12*seg} {vdd} {12*seg+100p} 0 {14*seg} 0
+ {14*seg+100p} {vdd} {17*seg} {vdd} {17*seg+100p} 0 {18*seg} 0 {18*seg+100p} {vdd} {19*seg}
+ {vdd} {19*seg+100p} 0)
Vm2 m2s 0 pwl(0 {vdd} {7*seg} {vdd} {7*seg+100p} 0 {8*seg} 0 {8*seg+100p} {vdd} {13*seg} {vdd}
+ {13*seg+100p} 0 {14*seg} 0 {14*seg+100p} {vdd} {17*seg} {vdd} {17*seg+100p} 0 {18*seg} 0
+ {18*seg+100p} {vdd} {19*seg} {vdd} {19*seg+100p} 0 {20*seg} 0 {20*seg+100p} {vdd})
Vm3 m3s 0 pwl(0 0 {7*seg} 0 {7*seg+100p} {vdd} {8*seg} {vdd} {8*seg+100p} 0 {13*seg} 0
+ {13*seg+100p} {vdd} {14*seg} {vdd} {14*seg+100p} 0 {17*seg} 0 {17*seg+100p} {vdd} {18*seg}
+ {vdd} {18*seg+100p} 0 {19*seg} 0 {19*seg+100p} {vdd} {20*seg} {vdd} {20*seg+100p} 0)
Rm0 m0s m0 100
Rm1 m1s m1 100
Rm2 m2s m2 100
Rm3 m3s m3 100

Xdiv clk m0 m1 m2 m3 rst fb vdd 0 divider

* fb load: detector input 5 fF, counter 10 fF, wire 30 fF
Cfb fb 0 45f

.option method=trap

.control
set short_min = 100
set long_max = -100
set checked = 0

* three step lengths, so each change lands at a different point of the output cycle,
* and every step is longer than 36 clk periods and one cycle
foreach s 66.9e-9 72.4e-9 78.1e-9
  alterparam seg=$s
  reset
  let tstop = 21*$s + 10e-9
  tran 25p $&tstop 0 25p

  let vd = v(vdd)[0]
  let period = 1/800e6
  compose seq values 4 5 4 6 4 7 4 8 5 6 5 7 5 8 6 7 6 8 7 8 4
  let x = v(fb) gt vd/2
  let n = length(x)
  let d = x[1,n-1] - x[0,n-2]
  let rises = mean(d gt 0.5)*(n-1)

  * A new m reaches the cells within two output cycles, so each cycle is held against
  * the ratios in force from 36 clk periods before its start to its end.
  let k = 3
  meas tran tprev when v(fb)=vd/2 rise=2 > /dev/null
  while k le rises
    meas tran tnow when v(fb)=vd/2 rise=$&k > /dev/null
    let cycle = (tnow - tprev)/period
    let ia = max(min(floor((tprev - 36*period)/$s), 20), 0)
    let ib = min(floor(tnow/$s), 20)
    let na = 2*seq[ia]
    let nb = 2*seq[ib]
    let short = min($short_min, floor((cycle - min(na, nb))*100 + 0.5)/100)
    let long = max($long_max, floor((cycle - max(na, nb))*100 + 0.5)/100)
    set short_min = "$&short"
    set long_max = "$&long"
    let tprev = tnow
    let k = k + 1
  end
  let total = $checked + rises - 2
  set checked = "$&total"
end

echo "switch_cycles = $checked"
echo "switch_short_min_clk = $short_min"
echo "switch_long_max_clk = $long_max"
.endc
.end
