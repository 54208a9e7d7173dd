Pomrel model bench: band DAC feedback fraction at every band
* stimulus.spice holds the sweep, written by the bench

.param band=0 vtop=1.0

Vdd vdd 0 {vdd}
Vtop top 0 {vtop}

* thermometer segment lines and binary lines of the band code
Vs0 s0 0 {vdd*(floor(band/4) > 0)}
Vs1 s1 0 {vdd*(floor(band/4) > 1)}
Vs2 s2 0 {vdd*(floor(band/4) > 2)}
Vs3 s3 0 {vdd*(floor(band/4) > 3)}
Vs4 s4 0 {vdd*(floor(band/4) > 4)}
Vs5 s5 0 {vdd*(floor(band/4) > 5)}
Vs6 s6 0 {vdd*(floor(band/4) > 6)}
Vb0 b0 0 {vdd*(band - 2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2) - 2*floor(band/4))}

Xdac top fb s0 s1 s2 s3 s4 s5 s6 b0 b1 vdd 0 band_dac

.include stimulus.spice
.end
