# Loop model

The model is an event-driven simulation of the Pomrel loop around the Verilated `pomrel_ctrl`.
Every analog figure it uses comes from `blocks.json`, which the model bench
(`scripts/model_bench.py`) measures at the corner in the same run. The model itself takes under
a second for all the scenarios of a corner.

## How it works

Between two events the pump current is constant, and the filter, regulator and ring are solved
in closed form from the state at the start of the stretch.

- Filter: the charge on C1 + C2 grows with the pump current, and the voltage across R relaxes to
  I R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2). In gear the measured geared R
  and pump tables are used. While `pre` is high both nodes relax to the precharge level with the
  measured time constant.
- Regulator: vring follows its band's target, the level and gain measured at 0.5 V, through the
  pole pair fitted to the band's step response (ring running). The response to the filter's
  exponential-plus-ramp is exact. When the linear response would fall faster than the measured
  discharge rate of vring, vring falls at that rate instead, because the pass device only
  sources. The amplifier takes over again once the pole pair can decelerate from that slope.
- Ring: the frequency against vring is the loaded ring's measured curve at the run's
  temperature, zero below its lowest point. The phase is its integral (5-point Gauss-Legendre
  over steps of at most 0.5 ns), and each ring edge the divider or the output gate needs is
  found by Newton's method on that integral.
- Pump current is taken from the measured up and dn tables (per N, normal and gear) at the
  vctrl of the moment, again every 0.2 ns while a pulse lasts.

At the edges:

| block | what the model does |
|---|---|
| detector | up on a ref edge, dn on an fb edge, both end one reset width after the later one; `late` samples up and dn one sampling delay behind their own edges |
| divider | held with fb high (as just after an fb rise) while `div_rst` is high, armed a measured delay after it falls; the first fb rise is on the measured ring edge after arming (edge N), then every N edges, each a measured delay behind its ring edge |
| gear | the measured charge that each gear edge leaves on C2 and C1 (pump idle) is added at the edge; at a gear end in the closed loop, the extra charge that the pump's pulses carry in each of the next 16 cycles (measured with the detector and pump in lock, the gear falling one logic delay after a ref edge, less the same cycles with the pump idle) is added to C2 as each cycle's pulses end, the edge's own cycle at once |
| pulses | each cycle's charge beyond the static currents over the pulses is added to C2 as the pulses end: out of gear, the extra width measured with the detector and pump held at fixed phase errors, at the cycle's error (fb behind ref), times the mean of the up and dn currents; in gear, from the gear-end run |
| output gate | `out_en` through two flops on ring rises, whole pulses only; high and low times from the measured duty. Reset drops `out_en` like any fall, and clears the flops and latch only once the ring has made no edge for `gate_stop_timeout` (the outbuf's stopped-ring time-out); the pulse that cuts is counted from the last ring rise |
| logic | `pomrel_ctrl` clocked on every ref edge (fb and late as inputs, fb also as the fb counter's clock); its lines reach the analog part one measured flop-and-buffer delay later, and the band is read back from `seg` and `bin` as the DAC sees them. Reset is asserted and released at set times, the outputs it forces passing on one logic delay later, and the reference can be stopped over a span, with no edge at the detector or the logic |

The linear loop (`linear.cpp`) is L(s) = Icp Z(s) G P(s) K_ring exp(-s T/2) / (N s), with the
measured pump current, filter, band gain G, fitted regulator pole pair P and the ring's slope at
the operating point, for every band whose window (vctrl 0.40 to 0.60 V) holds N x 50 MHz.

## Building and running

```
cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
cmake --build build/model -j
```

`-DGEAR_CYCLES=N` builds the logic with another gear length (one build per length).

```
build/model/pomrel_model --blocks B bench                 # the bench's figures
build/model/pomrel_model --blocks B step [--ratio N] [--length S] [--band K --vctrl V] [--start-offset F]
                                          [--series CSV]
build/model/pomrel_model --blocks B calibrate [--ratio N]    # the search's band and vctrl at N
build/model/pomrel_model --blocks B relock [--from P --to Q] [--code K | --offset D] [--resolution]
                                           [--first-error PS | --phase F] [--series CSV]
build/model/pomrel_model --blocks B linear                # bandwidth and margin, every band
build/model/pomrel_model --blocks B gear                  # all pairs, searched codes and the worst code
```

`step` is the loop bench's run (a): the reference 1 ns late against the first fb edge after the
release at N = 12 (`--ratio`), run for 1.6 us after the release (`--length`, in seconds), and it
prints `peak_error_ps` and `settle_us` as `locktime` defines them. Without `--band` it uses the
band the search would keep and the vctrl that makes N x 50 MHz. `--start-offset F` starts the ring
a fraction F above N x 50 MHz instead (F = 4.5e-4 is 0.045 % fast, negative is slow), which lets the
step begin where a transistor run's ring was measured to start. Both vctrl and vc1 are moved by
F x N x 50 MHz over the model's own df/dvctrl at that band and vctrl, and F must lie within +-0.05.
`calibrate` prints the band and vctrl of the step, the band the search may keep within one count of
the target, and the ring's slope against vctrl there. The loop bench starts its calibration trials
from these.
`relock` is run (b): locked at point 0, the write to point 4 whose stored code is the searched
one plus one band, and it prints `relock_us` and `out_en_us`. `--resolution` adds the search's
count resolution to that error (see below). The ring's phase when the divider is released
decides the first phase error, and it is not reproducible between two simulators, so
`--first-error` moves it to the transistor run's value, within the one ring period that the
change can reach, and `--phase` sets it directly as a fraction of the ring's cycle.
`--gear-current` and `--gear-r` are what-if changes for sizing and are never used by the bench.

## The bench's relocks

Every relock row is the worst over the 20 ordered pairs of DVFS points, walked in one chain of
changes, and each walk is repeated with the ring's phase at the divider's release set to eight
points across its cycle. The phase moves the first fb edge over a whole ring period (2.5 ns at
N = 8), which the loop has to pull in, so a single walk would leave the figure to chance.

| figure | codes stored | relocked at |
|---|---|---|
| `relock_preset_max_us` | searched at the corner | the corner |
| `relock_code_error_max_us` | searched plus one band, with the ring sped up until the searched code makes 33/32 of the point's frequency at vpre | the corner |
| `relock_drift_max_us`, `drift_pulse_min_ps` | searched at -40 C, then at 105 C | the other end, curves of the corner's process and supply |
| `relock_search_max_us` | none (each point searched once) | the corner |

The search keeps a band whose fb count over 32 reference cycles is at most 32, so the stored
code can make up to 1/32 more than the point's frequency. One band plus that is the worst a
stored code can be off, and it is the case that the gear is sized for.

## Gear

The gear is on for `GEAR_CYCLES` = 48 reference cycles from the release, with the pump at six
times its current and the filter's R cut to 0.31 of itself (the switch shorts the 2.8 kohm part).
It was sized here against the worst stored code and the drift relocks at the three corners, with
the phase margin while geared kept above 45 degrees. A shorter gear ends while the geared loop is
still pulling in, and the end itself then kicks the phase error out again: the normal loop's tail
(its zero at R C1, about 480 ns) is what made 16 cycles of x4 and R / 2 take 1.8 to 2.5 us.

## Limits

The model is only as good as its block runs. The regulator is fitted at vctrl = 0.5 V only, and
its fits are poor where the ring is stopped (bands 0 to 8 at tt). The ring curve comes from a
supply ramp on an ideal source, so the regulator's ripple is not in it. The detector's own
delay to up and dn is common to both paths and left out. The gear kick was measured with the
pump idle at N = 8 and 16, and the gear end's pulse charge in lock (ref and fb aligned) at N = 8
and 16, with the filter node held at 0.5 V; ratios between are interpolated. The pump's charge
a cycle against the phase error comes from the detector and pump held at six errors from -1 to
1 ns, vc1 held at 0.5 V behind the real filter, at N = 8, 12 and 16 (10 and 14 interpolated, the
extra width held beyond 1 ns). The detector is held in reset until just before the first edges,
two cycles settle the filter's ripple and the third is integrated. The point at zero error is
measured with fb replaying the rise and fall of the divider's first fb pulse from the divider
run, because that edge, not an ideal one, decides where the charge crosses zero and so the locked
phase. It is not the static currents over the pulse widths, and the linear loop still takes the
static currents for Icp. The divider's first edge was measured from a fresh start at each ratio.
There is no noise.
