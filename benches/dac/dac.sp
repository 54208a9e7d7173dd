Pomrel dac bench: band DAC feedback fraction at each of the 32 codes, for the dnl tool
.include ../../spice/band_dac.spice

* top held at 1.0 V through 1 ohm, as the regulator holds vring
Vtop topd 0 1.0
Rtop topd top 1

* band lines from 100 ohm drivers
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

Vdd vdd 0 {vdd}
XDAC top fb s0 s1 s2 s3 s4 s5 s6 b0 b1 vdd 0 band_dac

* next stage: the error amplifier's input gate, as a capacitor
Cin fb 0 70f

.control
op
set hi = $&v(vdd)
echo "# code fraction" > dac_codes.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let seg = floor($k/4)
  let l0 = $hi*(seg gt 0)
  let l1 = $hi*(seg gt 1)
  let l2 = $hi*(seg gt 2)
  let l3 = $hi*(seg gt 3)
  let l4 = $hi*(seg gt 4)
  let l5 = $hi*(seg gt 5)
  let l6 = $hi*(seg gt 6)
  let b0 = $hi*($k - 2*floor($k/2))
  let b1 = $hi*(floor($k/2) - 2*floor($k/4))
  alter vs0 dc = $&l0
  alter vs1 dc = $&l1
  alter vs2 dc = $&l2
  alter vs3 dc = $&l3
  alter vs4 dc = $&l4
  alter vs5 dc = $&l5
  alter vs6 dc = $&l6
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  op
  let fraction = v(fb)/v(top)
  echo "$k $&fraction" >> dac_codes.txt
end
.endc
.end
