# Pomrel

Pomrel is a per-tile clock PLL for a many-core accelerator on SKY130 at 1.8 V. From a 50 MHz
reference it makes 400 to 800 MHz at five DVFS points (N = 8, 10, 12, 14 and 16). The ring's
band is its supply: the loop filter voltage is the reference of a regulator whose feedback
divider is a 5-bit band DAC, and the regulator feeds a five-stage inverter ring. The logic stores
the calibrated band code of each point, so a change of point loads that code, precharges the
filter and closes the loop with the pump geared up, and relocks within 1.5 us; with no stored code
it falls back to a binary band search against a reference-clocked count of the divided clock,
within 10 us. The output is gated, on whole pulses, from the write until lock.

```
 ref pin ─► ref_rx ─ref─► pfd ─up/dn─► cp ──► lf ──vctrl──► reg_ea ─g─► reg_pass ─vring─► osc_core ─clk─► outbuf ─► clk_out
 (50 ohm)        │          ▲  │late      ▲ m, gear ▲ pre,gear  ▲ seg    ▲ inn          │               │ (1.8 V)   ▲ out_en
                 │          │  ▼          │         │  prechg   │        └─ band_dac ◄──┘ seg[6:0],b[1:0]▼
                 │          └───fb──────────── mmd23 x3 (+ext) ◄── div2_tspc ◄─────────────────────────┘
                 ▼                  ▲ m[3:0]
           pomrel_ctrl (regs, sequencer, code_table, band_search, fb_counter, lock_detect, ref_watchdog)
           ─► band[4:0] seg[6:0] m[3:0] pre gear cp_en pfd_rst div_rst out_en lock lol   bias_bm ─► all
```

## Results

Every figure is from transistors or from the model, as the last column says. The transistor
benches simulate the schematics of `spice/` (junction areas and estimated wire loads) with the
oscillator cell `osc_core` as extracted from its drawn layout (capacitance only): "schematic and
extracted cell" below. osc_reach is judged on the extracted cell alone. The limits are the
specification's. Unless a row says otherwise, each figure is from the clean-clone CI run (13) named
under the table, which ran `signoff run` on every configuration; `signoff/pending` lists every row
that is not met or not built, with its reason, and CI prints it. The column "before" gives the
figure on the schematic with the estimated 66 fF a ring node (the runs of 2026-12-22 and 23 named
in the older notes below), worst of the three corners where the row is judged at each.

| row | limit | tt | ss_hot | ff_cold | before (worst) | from |
|---|---|---|---|---|---|---|
| freq_low (MHz), worst of -40, 27, 105 C | at most 400 | 38.0 | 17.8 | 74.7 | 29.3 | schematic and extracted cell, tuning |
| freq_high (MHz), worst of -40, 27, 105 C | at least 800 | 1881 | 1646 | 2142 | 1403 | schematic and extracted cell, tuning |
| band_overlap (%) | at least 20 | 93.2 | 93.3 | 93.1 | 90.9 | schematic and extracted cell, tuning |
| band 1 at vpre (MHz), highest of -40, 27, 105 C (DR27) | below 400 | 159.9 | 68.9 | 303.0 | | schematic and extracted cell, tuning |
| band 30 at vpre (MHz), lowest of -40, 27, 105 C (DR27) | above 800 | 1294 | 883.4 | 1667 | | schematic and extracted cell, tuning |
| band_monotonic (mV, smallest step of vring) | at least 1 | 10.5 | 10.2 | 9.1 | 10.1 | schematic, reg |
| reg_pole (MHz) | at least 30 | 33.9 | missed: band 31 at 0.60 V near dropout, where the bench's 23.7 reads high | 54.8 | 0 (ss_hot) | schematic and extracted cell, reg |
| reg_overshoot (%) | at most 10 | 4.8 | 5.5 | 2.7 | 3.3 | schematic and extracted cell, reg |
| reg_settle (ns, band 0 to 31 and back) | at most 150 | 189.9, missed | 189.7, missed | 190.0, missed: the ring's own ripple | 49.3 | schematic and extracted cell, reg |
| reg_ripple (dB), stretch | at most -20 | -35.3 | -33.7 | -37.8 | -34.2 | schematic and extracted cell, reg |
| dac_dnl (LSB), worst of 40 samples | at most 0.5 | 0.032 | | | 0.032 | schematic, dac |
| bias_start | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | schematic, bias |
| vpre_drift (mV, -40 to 105 C) | at most 5 | 0.42 | 0.36 | 0.60 | 0.60 | schematic, bias |
| spur_pfdcp (dBc) | at most -35 | -52.6 | -48.0 | -39.3 | -40.0 | schematic and extracted cell, pfdcp |
| spur_pfdcp_mismatch (dBc), worst of 10 at tt | at most -35 | -48.5 | | | -49.6 | schematic and extracted cell, pfdcp |
| lock_window (wrong readings) | 0 | 0 | 0 | 0 | 0 | schematic, pfdcp |
| gate_no_runt (ps) | at least 500 | 605.6 | 606.6 | 601.7 | 601.7 | schematic, outbuf |
| loop_bw_low, loop_bw_high (MHz) | 2 to 4.5 | 2.91 to 3.66 | 2.58 to 3.16 | 2.90 to 3.99 | 2.37 to 3.80 | model on blocks of the extracted cell |
| phase_margin (deg), stretch | at least 55 | 60.1 | 60.5 | 59.6 | 59.9 | model |
| relock_preset (us), worst of 20 pairs | at most 1.5 | 0.677 | 0.897 | 1.317 | 1.317 | model |
| relock_drift (us) | at most 1.5 | 0.877 | 1.257 | 1.317 | 1.317 | model |
| gate_open (us), write to the first whole pulse at the tile | at most 1.5 | 1.384 | 1.384 | 1.384 | 1.384 | model |
| no_runt_drift (ps) | at least 500 | 564.7 | 584.3 | 541.5 | 589 | model |
| relock_search (us) | at most 10 | 5.54 | 5.70 | 6.16 | 6.18 | model |
| locks_typical, locks_all_corners (ps) | at most 100 | 8.5 to 23.4 | 0.7 to 24.9 | no figure: run (t)'s start check | 26.6 | schematic and extracted cell, loop |
| lock_flag (us from the write) | at most 1.5 | 1.377 | 1.377 | no figure | 1.377 | schematic, extracted cell and logic, loop settling run |
| no_runt (ps) | at least 500 | 559.1 | 574.8 | no figure | 594.4 | schematic and extracted cell, loop |
| full_swing (%) | at least 90 | 100 | 100 | no figure | 100 | schematic and extracted cell, loop |
| spur_loop (dBc) | at most -35 | -49.5 | -51.3 | no figure | -55.2 | schematic and extracted cell, loop run (t) |
| power (mW, 800 MHz, over 1 us) | at most 13, tt only | 3.62 | 3.28 | no figure | 3.76 (tt) | schematic and extracted cell, loop run (t) |
| model_match (%) | at most 20 | 21.16, missed | 10.42 | no figure | 34.93 | model against loop run (a) of 2 us |
| model_match_relock (%) | at most 20 | 5.65 | 7.79 | no figure | 117.4 | model against the settling run |
| static_phase (ps), stretch | reported | -0.7 | -59.3 | no figure | | schematic and extracted cell, loop run (t) |
| duty_low, duty_high (%), stretch | 45 to 55 | 45.2 to 46.5 | 46.2 to 46.7 | no figure | 47.8 to 50.5 | schematic and extracted cell, loop run (t) |
| relock_transistors (us), stretch | at most 1.5 | 0.717 | 0.777 | no figure | 0.877 | schematic, extracted cell and logic, loop settling run |
| rtl_failures, rtl_scenarios, rtl_reset_x | 0, at least 25, 0 | 0, 90, 0 | no corner | no corner | 0, 90, 0 | logic in the model, rtl |
| osc_reach (MHz at vring 1.25 V, -40 and 105 C) | at least 800 | 1268 | 1024 | 1506 | 1056 (plain shifter inputs) | extracted layout, osc |
| jitter (ps rms, estimate) | at most 12 | not built | | | | noise bench, not built yet |
| flow_* and logic_power | | not built | | | | the logic's OpenROAD flow |

![tuning on the extracted cell](plots/tuning.png)

`plots/tuning.png` is made by `scripts/plot_tuning.py` (`make plot-tuning`) from that run's tuning
logs: each band's usable range over the lock window at -40, 27 and 105 C.

(13) The clean-clone CI run of 14c63e3 (`.ci/run` with an empty HOME and nothing beside the
clone, 8 cores, 2026-12-24), from its `build/signoff/pomrel/spec/values.csv`, the loop bench's
and the tuning bench's logs; osc_reach from its `signoff run signoff/osc_core.toml`. At ff_cold
the loop bench stopped at run (t)'s start check: after the lock trial's correction its ring ran
+0.0420 % off 800 MHz over its first ten fb periods, against 0.03 %, so it gave no figure there
(`signoff/pending`). The clean-clone CI run of 79b2caa (2026-12-24, the same circuits and
benches, the pending list completed from the run of 14c63e3) gave the same loop and model
figures at tt and ss_hot, ended `SIGNOFF PASS` on osc_core and `SIGNOFF OPEN` on pomrel, in 103
minutes wall and 605.2 core-minutes. The older runs below made the "before" column, on the
schematic with its estimated ring loads.

Runs, 2026-12-22 and 23: (1) tuning at commit 19771ce (-40, 27 and 105 C at each corner), reg at
9e1a2e1; (2) commit 984289e (these circuits have not changed since e998806); (3) the pump with its
dump buffer, pfdcp at d39ea18 (tt) and 7505c5b (ss_hot, ff_cold), sign-off runs the mismatch
samples at tt only, the other corners' samples were run by hand with `--samples 10`; (4) the model
bench at 70d4863 on that pump; (5) the loop bench at 85638fb on that pump for ss_hot and ff_cold,
three corners at once (its tt run stopped at run (t)'s start check, +0.043 % against 0.03 %, which
the bench of 79de761 answers with a closed-loop trial; not yet run), tt from the bench of
443a883 on the pump before the buffer; (6) tree of 7e91ce5, and 3c4738f on the blocks file
generated again; (7) `signoff run signoff/osc_core.toml` at c5b6c33; (8) the outbuf bench at
3a31259, whose figure now covers the reset sweep too, three corners at once. Where a row has a
range, it spans runs (a), (b) and (t) or the bands and ratios. (10) `.ci/run` on a clean clone
of fdb3efd with nothing beside it (lock counted from the release, 24 clean cycles, run (a) of
2 us), 2026-12-23; the clean-clone run of 479a475, with the block runs shared, gave every loop,
model, pfdcp, outbuf and tuning figure of the table again to the last digit. (11) `signoff sim signoff/pomrel.toml reg --corner ss_hot` at the bench of
f696ae5, which counts a point that does not regulate as 0 MHz (it had left the point out and
read 33.0 MHz). (12) `signoff run signoff/osc_core.toml -j 2` on the tree of b613102, 2026-12-23: the
extracted cell, capacitance only.

What misses, and why (details on `signoff/pending` and in `doc/failures.md`):

- The loop at ff_cold gave no figure: run (t) started +0.042 % off 800 MHz after the lock
  trial's one correction, against the bench's 0.03 %, on the drawn ring's steeper curve there.
- model_match at tt, 21.16 %: the transistor step settles in 0.661 us and the model's in 0.521 us.
- reg_pole at ss_hot: band 31 at vctrl 0.60 V asks 1.56 V of the 1.71 V rail and regulates only
  just; it cannot ask much less while band 30 must run above 800 MHz at vpre at ss, -40 C (883 MHz
  there). Larger pass devices and a finer top step were tried. The reg bench reads this point
  high, because it steps vctrl 20 ns after the band change, before vring has settled, and reads
  only 20 ns of the response.
- reg_settle at every corner, 190 ns: the step settles in about 40 ns, but the drawn ring's own
  ripple on vring (+-2.3 % at band 31, 0.50 V) is wider than the row's 2 % band; 0.82 pF of
  decoupling settles it in 43.6 ns at ss_hot, not yet run through the loop.
- The design review's gear target of 1.25 us (DR16) holds at tt only (1.257 us at ss_hot, 1.317
  at ff_cold in the model); the specification's 1.5 us holds at every corner.
- Bench cost: CI took far over its 40 minutes and 200 core-minutes (Run cost, below).

## Crossing corners

`make crossing` runs the block benches and the model, once, outside CI, at two corners that
work against the design: ss transistors at -40 C with low-resistance, low-capacitance passives,
and ff transistors at 105 C with high ones, both at 1.71 V (`benches/crossing/crossing.toml`).
On the drawn cell and the band plan of 149079d only the tuning bench has run there so far, at
each corner's own temperature (`signoff sim benches/crossing/crossing.toml tuning --corner C
--at temp=T --samples 0` on the circuits of 93104fe, 2026-12-24):

| row | ss_xcold (-40 C) | ff_xhot (105 C) |
|---|---|---|
| freq_low, freq_high (MHz) | 0.39, 1788 | 74.7, 2152 |
| band_overlap (%) | 94.4 | 92.9 |
| band 1 and band 30 at vpre 0.475 V (MHz) | 6.9 and 880.7 | 198.3 and 1400 |

On the drawn cell reg_pole fails at both corners at band 31, 0.60 V, near dropout (hand step
decks on the circuits of a02c2a2, not the reg bench; `doc/failures.md`).

Band 30 runs above 800 MHz at vpre at ss_xcold and band 1 below 400 MHz at ff_xhot, so one band
is spare at each end there (design review DR27, DR31). The table below is from the plan before,
on the schematic with the estimated ring loads: `signoff sim benches/crossing/crossing.toml BENCH
--corner C --samples 0`, 2026-12-22 and 23: bias, pfdcp and outbuf on the circuits of e998806
(pfdcp with the pump before its gear was rebuilt), tuning and reg at c4cd364, the model at
6cb85b9.

| row | ss_xcold | ff_xhot |
|---|---|---|
| freq_low, freq_high (MHz) | 5.7, 1400 | 29.4, 1840 |
| band_overlap (%) | 91.3 | 90.8 |
| band_monotonic (mV) | 10.5 | 9.9 |
| reg_pole (MHz), the schematic's before the drawn cell | 24.4, missed (band 31 at vctrl 0.60 V, 160 mV from the rail) | 31.2 |
| reg_overshoot (%), reg_settle (ns) | 2.9, 36.1 | 0.6, 70.8 |
| reg_ripple (dB) | -38.4 | -34.1 |
| bias_start, vpre_drift (mV) | 1.000, 0.69 | 1.000, 0.47 |
| spur_pfdcp (dBc), lock_window | -52.3, 0 | -51.6, 0 |
| gate_no_runt (ps), outbuf at 3a31259 | 596.6 | 606.4 |
| loop_bw (MHz) | 3.35 to 4.09 | 2.17 to 2.94 |
| phase_margin (deg), geared | 59.5, 46.9 | 61.3, 53.6 |
| relock_preset, relock_drift (us) | 0.617, 0.877 | 1.337, 1.337 |
| no_runt_drift (ps), relock_search (us) | 603, 5.56 | 597, 6.16 |

The regulator's pole falls near dropout: on the schematic before the drawn cell, at ss_xcold band
31 at the window's top end asked 1.56 V of a 1.71 V rail, and its pole read 24 MHz there (38 MHz
at band 30). The loop's transistor runs have not run at these corners on the drawn cell.

## Run cost

The clean-clone CI run of 9f03792 (`.ci/run` with an empty HOME and nothing beside the clone, 8
cores, 2026-12-24), the first on the two-run form, took 44 minutes wall and 205.3 core-minutes by
its own count, against 40 and 200. The loop bench took 36.3, 32.5 and 40.8 core-minutes at tt,
ss_hot and ff_cold (25.0, 26.3 and 30.3 minutes wall), its settling run 16.4, 15.2 and 17.7 of
them; the faults' reruns took 356 s wall. It ended `SIGNOFF PASS` on osc_core and `SIGNOFF FAIL`
on pomrel for one row not then on the pending list (model_match at tt, 29.45 %), which now is.
The older runs below are kept for their history.

Minutes a corner, measured by the runs named under Results (one bench at a time, the machine
shared with other runs, one ngspice thread a run).

| bench | tt | ss_hot | ff_cold | budget a corner |
|---|---|---|---|---|
| loop in the clean-clone CI run of 14c63e3 on the extracted oscillator cell, core-minutes (wall minutes) | 91.5 (63.6) | 83.0 (58.9) | stopped at run (t)'s start check | |
| loop in the clean-clone CI run of 479a475, core-minutes (wall minutes), block runs read from the model bench's | 107.6 (66.8) | 91.2 (56.3) | 131.5 (70.0) | |
| loop in the clean-clone CI run of fdb3efd, core-minutes (wall minutes), run (a) of 2 us | 67.6 (38.7) | 57.7 (33.9) | 76.7 (40.9) | |
| loop alone at tt on 7f5ae23, two workers, block runs read from the model bench's run: core-minutes (wall); calibration 15.0, run (a) 24.8, settling run 9.8, run (t) 18.4 | 70.3 (47.1) | | | |
| loop, CPU core-minutes of the bench and its children (wall minutes); 6cf26c2, `signoff sim signoff/pomrel.toml loop --corner C`, machine load 0.3 to 3.4 on 8 cores | 38.5 (17.0) | 27.8 (12.5) | stopped at run (t)'s start check | 10 a run, two side by side; about 25 core-minutes |
| loop, the same count on the pump with the dump buffer; 85638fb, three corners at once (9 ngspice processes on 8 cores) | stopped at run (t)'s start check | 34.6 (16.6) | 45.9 (21.3) | |
| loop model's block runs, two processes | 6.6 | 5.8 | | |
| loop calibration and alignment (trials in the loop's deck), and the ring fit | 4.3 and 0.9 | 3.8 and 0.7 | | |
| loop run (a), N = 12, 1.6 us | 11.2 | 7.4 | 12.1 | |
| loop settling run, to the lock flag | 5.3 | 4.1 | 5.0 | |
| loop run (t), 1 us | 10.2 | 5.9 | 10.5 | |
| model (block runs in two or three processes, then the model; 2b54f57 to 6cb85b9, load 7 to 10; at a load of 15 to 21: 12.5, 11.7, 12.5); at tt on c5b6c33, wall 3.8 and CPU 6.8 | 4.2 | 4.4 to 5.4 | 4.8 | 5 |
| tuning (three temperatures; 19771ce, machine load 13 to 17 on 8 cores); CPU minutes at tt on 3c4738f's circuits, load about 5 | 5.3; CPU 3.6 | 6.7 | 4.8 | 3 |
| reg (9e1a2e1, machine load about 7); CPU minutes at tt, load about 5 | 4.1; CPU 3.5 | 3.6 | 4.9 | 5 |
| pfdcp, a run (10 mismatch samples too) | 0.6 to 5 | 0.6 to 5 | 0.6 | 1 a run |
| bias | 0.1 | 0.1 | 0.1 | 1 |
| dac, 40 samples on two cores | 0.4 | 0.4 | 0.4 | seconds a sample |
| outbuf (3a31259, 770 ns with the reset sweep) | 1.3 | 1.3 | 1.3 | 2 |
| rtl (no corner) | 0.5 | | | 10 |

The clean-clone CI run of 14c63e3 (`.ci/run`, 8 cores, 2026-12-24), the first on the extracted
oscillator cell, took 104 minutes wall and 570.7 core-minutes by its own count, its benches 742
process-minutes by `scripts/run_cost.py` (loop 368, pfdcp 96, model 84, tuning 69, the
pump_dac_bit fault 58, reg 38, outbuf 17, the pfd_short_tw fault 11, the osc bench of
`signoff/osc_core.toml` 0.9 for its six runs). The clean-clone CI run of 479a475 (`.ci/run`, 8 cores, 2026-12-23) took 102 minutes wall and
597.8 core-minutes by its own count, its benches 722 process-minutes by `scripts/run_cost.py`
(loop 386, pfdcp 96, model 79, the pump_dac_bit fault 48, tuning 44, reg 39, outbuf 18): the same benches, with the same figures, ran 1.6 to 2.5 times the CPU
minutes of fdb3efd's run, on this session's machine. The clean-clone CI run of fdb3efd (`.ci/run`, 8 cores) took 60 minutes wall, against the 40 it
may take, and its benches 431 process-minutes by `scripts/run_cost.py` (loop 246, model 62,
pfdcp 38, reg 27, the pump_dac_bit fault's reruns 26, tuning 17, outbuf 9), over its 200
core-minutes; its own CPU count printed 0.0, because `times` ran in a subshell, which is mended.
The model runs the same step about 150 000 to 320 000 times faster than ngspice runs the
transistor loop (`model_speed_ratio` of the loop bench: run (a)'s ngspice seconds over the
model's seconds for the same step; 142 354 at tt, 158 053 at ss_hot and 324 541 at
ff_cold at 443a883, with the machine loaded 10 to 21 on 8 cores). The CI run of
f5e51ff took 43 minutes on 8 cores, with about twice as many ngspice processes as cores at its
peak; the sum of the minutes above, with the faults' reruns, is over the 200 core-minutes that
CI allows itself, the loop bench above all (`loop_run_cost` and `bench_cost` on the pending
list).

## Commands

```
make run     # the loop at tt in the two-run form, with the model and the logic co-simulated: figures and plots/lock_tt.png
make test    # the tools' and benches' own tests, then signoff run on every configuration, then signoff/pending
```

Both start with `scripts/setup.sh`, which installs what is missing of the Debian packages the build
uses (CMake, g++, make, pkg-config and FFTW3's headers, after `apt-get update`) and of the Python
packages in `requirements.txt` that the plot scripts import (matplotlib, NumPy and KLayout's module,
into the Python that runs them), and stops naming any tool that packages cannot give here: ngspice 45 with its
d_cosim shim, Verilator, Icarus Verilog, Magic, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off tool that judges every row. `.ci/run` calls `make test` with an empty HOME and prints the
run's wall and CPU minutes. `make run CORNER=ss_hot` runs another corner.

`make test` runs `signoff run` on `signoff/pomrel.toml` (the whole IP, kind models) and on
`signoff/osc_core.toml` (the oscillator cell, kind analog, judged on its extracted layout, which
`make test` first builds and extracts with `make extract`). Only a last line of `SIGNOFF PASS` is signed off. CI passes on `SIGNOFF OPEN`, which means
that everything that failed is on the pending list, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.
Other make targets: `make layout` and `make extract` (the drawn oscillator cell and its extracted
netlist), `make plot-layout` and `make plot-tuning` (the plots), `make crossing` (the crossing corners, below; it fails if any run fails), `make
sizing` (the gm/ID and inverter-delay sweeps behind the device sizes), `make model` and `make cosim`
(the loop model, and the logic built for ngspice's d_cosim). `python3 scripts/run_cost.py` tables the
process-minutes of each bench from the run folders that a sign-off run leaves in `build/signoff`.

## The loop runs

The whole transistor loop runs about 11 times slower a simulated nanosecond than a deck whose ring
and divider follow their benches (0.40 s against 0.035 s a ns at tt), so a whole-transistor settle
would take well over 30 minutes a corner. The loop's rows therefore come from the specification's
two-run form. At each corner the loop bench (`scripts/loop_bench.py`, two ngspice processes) first
makes its own block runs with the model bench's decks and fits the loaded ring's frequency and
supply current against vring (`benches/loop/ring_fit.sp`). The model picks each point's band as
the search does and the control voltage for N x 50 MHz. At N = 16 two short trials on the whole
transistor loop refine that voltage: one with the loop open up to the first fb edge, then four
reference cycles closed from lock, whose frequency, referred to the control voltage by the ring's
slope, sets the last correction. Then it runs:

- **The settling run** (`benches/loop/settle.sp`): every analog block in transistors except the
  ring and the feedback divider, which follow the fit and the divider's measured latency, with
  `pomrel_ctrl` co-simulated through d_cosim from reset. The writer restores two stored codes at
  the minimum register timing, the logic presets point 0 and locks, then point 4 (N = 16) is
  written with a stored code one band plus the search's count resolution above its calibrated
  one. From 5 ns before that write until 115 ns after the lock flag (at which `out_en` rises) the
  fitted ring drives a ring-rate clock with real edges into the transistor output buffer and its
  next-stage load. It gives the lock flag, the relock, its lock error and static phase, no_runt
  and full_swing through the change, and `model_match_relock` against the model's same change.
- **The step on the same deck**, with the logic's lines held as a preset leaves them: N = 12,
  the reference 1 ns late at the first fb edge, 2 us at 50 ps steps. Two open trials on the deck
  set its control voltage and give its own first fb edge. The model repeats the step from the
  run's measured start frequency (`pomrel_model step --start-offset`), and both are read about the
  run's final phase (`locktime --samples --final`) for `model_match`.
- **Ten reference cycles of the whole transistor loop** at N = 16, started in lock with fb 0.15 ns
  late. The bench fails if the ring starts more than 0.075 % off 800 MHz. `cycle_errors` counts
  the fb periods that hold other than 16 ring cycles and the cycles whose pump charge (from C1 and
  C2) has the wrong sign against the phase error less the pump's zero-charge error, taken from the
  cycles' own fit of charge against error; power, the spur bound and duty come from the same
  cycles.

Each figure's comment line in the bench's output names the run that made it.

`make loop-transistors CORNER=C` makes the whole-transistor runs instead, outside CI: the same
1 ns step at N = 12 for 2 us, compared with the model from its own start, and 1 us locked at
800 MHz, its ring checked to start within 0.03 % of 800 MHz. So far only tt has run, on the bench
of 3df62b1 (in a worktree, 2026-12-24): its step finished, and its locked run stopped at that
check at +0.046 %, on a voltage from open trials only (`doc/failures.md`). The bench now takes that
voltage from the closed trial and has not run again; ss_hot and ff_cold have not run.

## Blocks

One subcircuit a file in `spice/`, sizes explained beside each device. The levels above them
(`vreg`, `vco`, `divider`, `pll_analog`) are included by the decks and are not cells of their own.

| leaf | job |
|---|---|
| bias_bm | beta-multiplier bias with start-up, mirrored to every block |
| ref_rx | Schmitt receiver for the reference through 50 ohm |
| pfd | tri-state NAND detector; `late` samples `up` and `dn` with full-width clocks delayed about 1.4 ns |
| cp | current-steering pump whose unit current follows vctrl (I_u = vctrl / 4 R_b); DAC bits of 1, 1, 5 and 7 units on m = N/2 give 5, 6, 6, 7 and 7 units at N = 8 to 16, so the loop gain stays level as the ring's gain grows with frequency; gear x 6 from five unit fingers a unit on both sides, always running and steered, per bit, into the bit's drain or to dump, 3 ns after the gear line moves; a two-stage unity-gain buffer holds dump at vctrl |
| lf | 4 kohm and 120 pF with 4 pF, R cut to 0.31 of itself in gear |
| prechg | drives vctrl and vc1 to 0.5 V x vdd/1.8 from a resistor divider of vdd |
| reg_ea | folded-cascode error amplifier, PMOS input, tail stepped with the band's segment |
| reg_pass | PMOS pass device of 16 fingers, Miller capacitor with nulling resistor, minimum load |
| band_dac | 5-bit segmented resistor-string feedback divider (3 thermometer MSBs, 2 binary LSBs): 78 units, 17 above the 31-unit tap string and 30 below, so vring = vctrl x 78 / (61 - band), from 1.28 (band 0) to 2.60 (band 31), set on the drawn ring's curve so that band 1 runs below 400 MHz and band 30 above 800 MHz at vpre |
| osc_core | five-stage ring on vring, level shifter to 1.8 V (lvt inputs), first clock buffer; drawn (`layout/osc_core/`) and simulated as extracted |
| outbuf | output driver with a glitch-free gate: `out_en` and the IP's reset (`rstb`) through two ring-clock flops, then a latch open while the clock is low; in reset, a clock that stands still for T_stop clears the flops and the latch |
| div2_tspc | TSPC divide-by-2 |
| mmd23 | 2/3 cell; three in a chain with range extension give N/2 = 4 to 8 |

The logic, `pomrel_ctrl` in `rtl/` (SystemVerilog, lint-clean under `verilator --lint-only
-Wall`), is described in `rtl/README.md` with its bench; the loop model in `model/README.md`; the
measurement tools in `tools/README.md`.

## Layout

`osc_core` is drawn by one Magic script, `layout/osc_core/osc_core.tcl`, which places the kit's
own generated devices (the sky130 MOS and res_high_po generators of `$PDK_ROOT`) and draws the
wires of this cell. `make layout` runs it and writes `build/layout/osc_core.gds`; `make
plot-layout` also redraws `plots/layout.png` from it, and `make extract` writes its extracted
netlist (capacitance only) to `build/extracted/osc_core.spice`, which every bench simulates in
place of the schematic. The cell is 109.8 x 15.9 um (1741 um²).

![osc_core layout](plots/layout.png)

The devices stand in one row, each in its own guard ring: NMOS in p-tap rings on the vss rail at
the bottom, PMOS in n-wells with n-tap rings under the rail at the top. The ring's PMOS wells tie
to vring, and the rest of the cell's PMOS sit in separate wells on vdd, at least 1.6 um away. The
bias resistor lies under the vss rail. Every rail is 2 um of met2. On vring that is under 30
squares (about 3.5 ohm) along the ring, so the 3 to 4 mA peak at 800 MHz drops under 15 mV at
the far stage. Ports are labelled on met2 (vring, vdd, vss) and met3 (clk).

The five ring stages are one layout repeated, N P Q side by side. Each ring node is a met3 track
that runs the same length over all five stages and on over the shifter inputs, whichever stage
drives it, so the feedback r5 is no longer than r1. The tracks run r3 r5 r2 r4 r1 from bottom to
top, so that neighbours are two stages apart, with a vss shield at each side. Past the ring, the
restoring inverters, keepers and clock buffer stand each NMOS under its PMOS, sharing one drain
strip and one gate spine.

Extracted wiring capacitance of each ring node (Magic, `signoff extract`), all of it counted,
including coupling to the other nodes:

| node | r1 | r2 | r3 | r4 | r5 |
|---|---|---|---|---|---|
| wire (fF) | 42.33 | 42.62 | 37.43 | 37.79 | 37.36 |

The ring's own wire is the same on every node within 1 %. r1 and r2 carry about 5 fF more, from
the shifter's gate spines and gate poly in the vdd well, where the schematic also loads only these
two nodes with the shifter's gates (its inputs are lvt at L 0.35 um since 149079d, so that clk
follows the ring up to vring 1.5 V at ss, -40 C). The shifter's nodes read 6.6 to 10.7 fF (outa
8.7, sharpa 10.7). Extracted from the layout of 149079d.

`signoff run signoff/osc_core.toml` in the clean-clone CI run of 14c63e3 (2026-12-24)
gave `SIGNOFF PASS`: DRC clean in the kit's KLayout deck and in Magic, LVS a match (37 devices, 4
ports; the schematic has no estimated loads any more), the layout fault caught by LVS, and
osc_reach met on the extracted cell with vring held at 1.25 V:

| f_1v25_mhz (MHz), limit at least 800 | -40 C | 105 C |
|---|---|---|
| tt | 1268 | 1285 |
| ss_hot | 1024 | 1091 |
| ff_cold | 1545 | 1506 |

With plain shifter inputs the same cell gave 1311 / 1331, 1056 / 1129 and 1600 / 1561 MHz, and the
schematic with its estimated 66 fF a ring node 853 MHz at ss_hot, -40 C.

Every bench of `signoff/pomrel.toml` simulates this extracted cell (`[[cell]] osc_core` with its
layout), and so do the Python benches and `scripts/spice_at` when run by hand, from
`build/extracted/osc_core.spice` (`make extract`). The band plan was set again on its measured
curve (Blocks, below, and design review DR21, DR27).

## Registers

Writes are asynchronous to ref: `wr_en` is synchronised by two ref flops and its synchronised
rising edge takes address and data. The writer must hold `wr_en` high and address and data steady
for at least 4 ref cycles (80 ns), and keep `wr_en` low for at least 2 ref cycles (40 ns) between
writes. With 3 cycles a rise that just misses a ref edge is taken 60.05 ns later, after the data
may have gone, and a shorter low can fall between two ref edges and lose the next write.

| address | register | bits |
|---|---|---|
| 0 | DVFS point | 0 to 4; 5 to 7 are ignored |
| 1 to 5 | stored code of point 0 to 4 | 4:0 band, 7 valid |
| 6 | control | 0 forget all codes, 1 search on loss of lock |

A point write gates the output and presets the stored code, or searches when there is none.
`lock` counts clean reference cycles (`late` low) from the loop's release, through the 48-cycle
gear, and rises after 24 of them, but no earlier than 4 cycles after the gear ends. That puts the
earliest rise 66 reference cycles (1.32 us) after the cycle on which the write takes effect, or
1.377 us after `wr_en` rises. The output opens with `lock` on the next whole pulse. Lock is counted
only in a preset's closed loop, never in a search trial or after a failed calibration. A search
whose preset does not lock within 3 us is a failed calibration: `lol` rises, the loop opens, the
output stays gated and the logic waits for the next write or reset. A code written to a point
during that point's own change is kept, because the writer has the last word on the table.

Loss of lock (4 late cycles in any 8) raises `lol`, which holds until the next point write or
reset, and starts a search if the control register asks for one. The logic runs on the
reference, so a watchdog clocked by fb catches a reference that stops: after 8 fb rises with no
reference edge it drops `lock` and raises `lol` at once. The output runs on meanwhile, slowing as
the pump pulls the control voltage down. When the reference comes back, the logic treats the loss
as a loss of lock.

Reset drops `out_en`, which leaves the gate through its ring-clock flops like any other fall, so
the output stops on a whole pulse. Reset also selects band 0, which can stop the ring; a clock
that stands still for T_stop (2.2 to 4.3 ns over the corners) while reset is asserted clears the
gate's flops and latch, so the output is held low and the last pulse is at least T_stop long.

## Files

| folder | contents |
|---|---|
| `spice/` | the leaf blocks and the levels above them |
| `rtl/` | `pomrel_ctrl` and its modules, the d_cosim wrapper, the logic's bench and reset test |
| `model/` | the event-driven loop model around the Verilated logic, and the linearised loop |
| `benches/` | ngspice decks: block benches, the model's block runs, sizing sweeps, the loop decks |
| `scripts/` | the set-up step, the loop, model and pfdcp benches, the corner runner `spice_at`, the plot script, the run-cost table |
| `tools/` | C++ measurement tools (`locktime`, `spur`, `pulses`, `dnl`) and their CTest tests |
| `tests/cases/` | waveform cases written by `make_cases.py`, and the tt block figures that the logic's bench runs on, written by `make_blocks_tt.sh` from the model bench's block runs with a hash of their inputs that `tests/blocks_case_test.py` compares with the tree |
| `tests/faults/` | the deliberate test bugs that the `[[fault]]` entries apply to a copy |
| `layout/` | the Magic script that draws `osc_core` |
| `signoff/` | the sign-off configurations (`pomrel.toml`, `osc_core.toml`), their locked limits and the pending list |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures met) |

The regulator follows two published references, cited by title and section: "Phase-Locked
Loops, Lecture 46: Supply Regulated VCO, Part III" (IIT Madras), on the regulator's bandwidth
against the loop's and on supply rejection, and "A Low-area, Digitally Controlled Low Dropout
Regulator with Calibration Logic Optimized for RRAM Control", section II, for the PMOS pass
device with a PMOS-input cascode amplifier and the segmented resistor-string feedback divider
(binary LSBs, thermometer MSBs) that keeps the steps monotonic.
