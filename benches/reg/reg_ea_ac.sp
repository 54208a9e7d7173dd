Regulator error amplifier open loop into the pass device: DC gain and beta x GBW per segment
.include ../../spice/reg_ea.spice
.include ../../spice/reg_pass.spice
.include ../../spice/bias_bm.spice

.param vin=0.5 iload=0.5m
.param s0v=0 s1v=0 s2v=0 s3v=0 s4v=0 s5v=0 s6v=0

Vdd vdd 0 {vdd}
XBIAS vdd 0 pb nb bias_bm

* thermometer lines from 100 ohm drivers
Vs0 s0d 0 {s0v*vdd}
Vs1 s1d 0 {s1v*vdd}
Vs2 s2d 0 {s2v*vdd}
Vs3 s3d 0 {s3v*vdd}
Vs4 s4d 0 {s4v*vdd}
Vs5 s5d 0 {s5v*vdd}
Vs6 s6d 0 {s6v*vdd}
Rs0 s0d s0 100
Rs1 s1d s1 100
Rs2 s2d s2 100
Rs3 s3d s3 100
Rs4 s4d s4 100
Rs5 s5d s5 100
Rs6 s6d s6 100

Vp inp 0 {vin}
XEA inp inn g s0 s1 s2 s3 s4 s5 s6 pb nb vdd 0 reg_ea

* load: the pass device with vring held at 1.0 V, so the Miller capacitor goes to AC ground
XPASS g vring vdd 0 reg_pass
Vhold vring 0 1.0

* A DC-only servo trims inn until the pass device sources iload into vring, which puts
* the gate where it sits in the loop at this corner; above 1 Hz the servo is open.
Bsense sense 0 V = 1e3*(i(Vhold) - {iload})
Lsv sense sensef 1e6
Csv sensef 0 1
Bservo innb 0 V = {vin} + v(sensef)
Vac innb inn dc 0 ac 1

.control
foreach seg 0 1 2 3 4 5 6 7
  alterparam s0v = 0
  alterparam s1v = 0
  alterparam s2v = 0
  alterparam s3v = 0
  alterparam s4v = 0
  alterparam s5v = 0
  alterparam s6v = 0
  if $seg gt 0
    alterparam s0v = 1
  end
  if $seg gt 1
    alterparam s1v = 1
  end
  if $seg gt 2
    alterparam s2v = 1
  end
  if $seg gt 3
    alterparam s3v = 1
  end
  if $seg gt 4
    alterparam s4v = 1
  end
  if $seg gt 5
    alterparam s5v = 1
  end
  if $seg gt 6
    alterparam s6v = 1
  end
  reset
  op
  echo "segment $seg gate_v $&v(g)"
  ac dec 20 1 1e9
  meas ac a0_db find vdb(g) at=10
  meas ac fu when vdb(g)=0
  * beta at the middle of the segment, (59.5 - 4 seg)/78
  let beta = (59.5 - 4*$seg)/78
  let bgbw = beta*fu/1e6
  echo "segment $seg a0_db $&a0_db beta_gbw_mhz $&bgbw"
end
.endc
.end
