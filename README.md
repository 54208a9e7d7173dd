# Pomrel

Pomrel is a per-tile clock PLL for a many-core accelerator on SKY130 at 1.8 V. From a 50 MHz
reference it makes 400 to 800 MHz at five DVFS points (N = 8, 10, 12, 14 and 16). The ring's
band is its supply: the loop filter voltage is the reference of a regulator whose feedback
divider is a 5-bit band DAC, and the regulator feeds a five-stage inverter ring. The logic stores
the calibrated band code of each point, so a change of point loads that code, precharges the
filter and closes the loop with the pump geared up, which is meant to relock within 1.5 us; with
no stored code it falls back to a binary band search, meant to relock within 10 us.

```
 ref pin ─► ref_rx ─ref─► pfd ─up/dn─► cp ──► lf ──vctrl──► reg_ea ─g─► reg_pass ─vring─► osc_core ─clk─► outbuf ─► clk_out
 (50 ohm)        │          ▲  │late      ▲ m, gear ▲ pre,gear  ▲ seg    ▲ inn          │               │ (1.8 V)   ▲ out_en
                 │          │  ▼          │         │  prechg   │        └─ band_dac ◄──┘ seg[6:0],b[1:0]▼
                 │          └───fb──────────── mmd23 x3 (+ext) ◄── div2_tspc ◄─────────────────────────┘
                 ▼                  ▲ m[3:0]
           logic (sequencer, code table, band search, lock detect; ref-clocked)
           ─► band[4:0] seg[6:0] m[3:0] pre gear cp_en pfd_rst div_rst out_en lock lol   bias_bm ─► all
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads). Nothing here comes from the model or from an extracted layout yet. The limits are the
specification's. The loop figures were made by the loop bench in a clean-clone CI run of commit
b24259c on 2026-12-22, the three corners side by side. That run's bench stopped at ss_hot and
ff_cold on a check of run (b)'s window end that was too strict (fixed in afad14b), so the
ss_hot and ff_cold figures of run (b) were computed with the same tools from that run's own
waves. The `gate_no_runt` figures were made by `signoff sim signoff/pomrel.toml outbuf --corner C`
on the same circuits. Where a row has two figures they are runs (a) and (b).

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| locks_typical, locks_all_corners (ps) | at most 100 | 26.5, 31.1 | 27.5, 59.9 | 28.6, 42.9 | loop |
| no_runt (ps) | at least 500 | 792, 603 | 797, 595 | 808, 612 | loop |
| full_swing (%) | at least 90 | 100, 100 | 100, 100 | 100, 100 | loop |
| spur_loop (dBc) | at most -35 | -52.4 | -52.3 | -44.9 | loop, run (b) |
| power (mW) | at most 13, tt only | 3.37 | 3.13 | 3.75 | loop, run (b) |
| gate_no_runt (ps) | at least 500 | 605 | 607 | 601 | outbuf |
| static_phase (ps), stretch | reported | 11.7 | -158 | 137 | loop, run (b) |
| duty_low, duty_high (%), stretch | 45 to 55 | 48.2 to 49.6 | 47.6 to 48.4 | 49.1 to 50.5 | loop, run (b) |
| relock_transistors (us), stretch | at most 1.5 | 1.16 | about 1.58, missed | 1.06 | loop, run (b) |

Other figures of the same runs: run (a)'s peak phase error is 1010, 938 and 1142 ps, and it
settles within 100 ps 0.83, 0.23 and 0.81 us after the step (tt, ss_hot, ff_cold). In run (b)
`out_en` rose 1.42, 1.80 and 1.62 us into the run. At ss_hot the write time was taken as two ref
cycles before `out_en` fell, so its relock figure is approximate. The transistor relock misses the
stretch row at ss_hot, where the phase error is kicked back out when the gear ends; the gear's
length and strength are to be set in the model.

Rows not in this table are open: `signoff/pending` lists each with its reason. The logic is not
written yet, so the loop runs on timed control sources that stand in for the sequencer, and the
rows that need the logic or the model (lock flag, relock over all pairs, bandwidth, model match)
are pending.

## Commands

```
make run     # the transistor loop at tt: calibration, runs (a) and (b), figures, plots/lock_tt.png
make test    # the tools' tests, then signoff run signoff/pomrel.toml, then signoff/pending
```

`make run CORNER=ss_hot` runs another corner. `.ci/run` installs what the build needs and calls
`make test`. The project needs ngspice 45, the SKY130 PDK under `$PDK_ROOT`, CMake, a C++17
compiler, FFTW3 with its headers, Python 3 (with matplotlib and NumPy for the plots only), and
`signoff`, the sign-off tool that judges every row. Only a last line of `SIGNOFF PASS` is signed
off. CI passes on `SIGNOFF OPEN`, which means that everything that failed is on the pending list,
and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## The loop runs

The loop bench calibrates the bands it needs the way the band search will (the highest band at
vpre whose ring is at or below N x 50 MHz, then the control voltage that gives N x 50 MHz), and
then runs two transistor runs side by side, each started from those codes and voltages.

- Run (a): N = 12, the reference 1 ns late against the first fb edge after the loop closes,
  run for 1.6 us.
- Run (b): locked at N = 8, then the register write to N = 16 with a stored code one band
  above the calibrated one, in the sequencer's order: write synchronised, loop opened and
  `out_en` low, precharge, band and ratio loaded 100 ns into the precharge, loop closed on a ref
  edge with the gear on for 16 ref cycles, and `out_en` high again at lock, after 32 ref cycles
  of `late` low. The run stops 0.55 us after that, and its last 0.5 us, locked at 800 MHz, give
  power, spur and duty.

Until the logic exists, the control lines are timed PWL sources behind 200 ohm with 100 ps edges,
written by the bench. In run (b) a lock count in the deck's own ngspice commands stands in for the
logic's lock detector: the run stops at every ref edge after the gear has ended, counts the edges
at which `late` reads 0 (a 1 clears the count), and at 32 raises `out_en` through a series source.
The waveforms of the tt run are in `plots/lock_tt.png`, made by `scripts/plot_lock.py` from the
run folder:

![lock transient at tt](plots/lock_tt.png)

## Run cost

Measured on this machine (8 cores) with the three corners of the loop bench side by side, one
ngspice thread a run, in the CI run named under Results.

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop run (a), minutes | 19.2 | not logged | 24.1 |
| loop run (b), minutes | 25.7 | not logged | 30.9 |
| outbuf bench, minutes | 0.5 | 0.5 | 0.5 |

The whole CI run of b24259c took 35.2 minutes and 166 core-minutes on 8 cores (`time` of
`.ci/run`), nearly all of it the loop bench. The ss_hot bench stopped before it logged its
minutes.

The loop runs are two to three times over their budget of 10 minutes a run, which is on
`signoff/pending`; the specification's two-run form (a settling run with a fitted behavioural ring
and divider, and ten reference cycles on transistors) is the way back into the budget. The benches that run by hand took, at tt: `benches/osc/osc_core_tb.sp`
5.6 minutes, `benches/div/div_tb.sp` 15.8, `benches/div/div_switch_tb.sp` 15.5,
`benches/outbuf/outbuf_meta_tb.sp` 3.0, `benches/outbuf/outbuf_tb.sp` 0.25 and
`benches/cp/gear_kick.sp` 0.2 (each while loop runs shared the machine).

## Blocks

One subcircuit a file in `spice/`, sizes explained beside each device. The levels above them
(`vreg`, `vco`, `divider`, `pll_analog`) are included by the decks and are not cells of their own.

| leaf | job |
|---|---|
| bias_bm | beta-multiplier bias with start-up, mirrored to every block |
| ref_rx | Schmitt receiver for the reference through 50 ohm |
| pfd | tri-state NAND detector; `late` samples `up` and `dn` with full-width clocks delayed about 1.4 ns |
| cp | current-steering pump whose unit current follows vctrl (I_u = vctrl / 8 R_b), Icp = N I_u, gear x 4 |
| lf | 4 kohm and 120 pF with 4 pF, half the resistor shorted in gear |
| prechg | drives vctrl and vc1 to 0.5 V x vdd/1.8 from a resistor divider of vdd |
| reg_ea | folded-cascode error amplifier, PMOS input, tail stepped with the band's segment |
| reg_pass | PMOS pass device, Miller capacitor with nulling resistor, minimum load |
| band_dac | 5-bit segmented resistor-string feedback divider (3 thermometer MSBs, 2 binary LSBs) |
| osc_core | five-stage ring on vring, level shifter to 1.8 V, first clock buffer |
| outbuf | output driver with a glitch-free gate: `out_en` through two ring-clock flops cleared by the IP's reset (`rstb`), then a latch open while the clock is low |
| div2_tspc | TSPC divide-by-2 |
| mmd23 | 2/3 cell; three in a chain with range extension give N/2 = 4 to 8 |

## Registers

The logic that holds these is `pomrel_ctrl` in `rtl/`; it is not in the loop yet. Writes are
asynchronous to ref: `wr_en` is synchronised by two ref flops and its synchronised rising edge
takes address and data. The writer must hold `wr_en` high and address and data steady for at
least 4 ref cycles (80 ns), and keep `wr_en` low for at least 2 ref cycles (40 ns) between
writes. With 3 cycles a rise that just misses a ref edge is taken 60.05 ns later, after the data
may have gone, and a shorter low can fall between two ref edges and lose the next write.

| address | register | bits |
|---|---|---|
| 0 | DVFS point | 0 to 4; 5 to 7 are ignored |
| 1 to 5 | stored code of point 0 to 4 | 4:0 band, 7 valid |
| 6 | control | 0 forget all codes, 1 search on loss of lock |

## Files

| folder | contents |
|---|---|
| `spice/` | the leaf blocks and the levels above them |
| `benches/` | ngspice decks: block benches, sizing sweeps, the loop decks |
| `scripts/` | the loop bench, the corner runner `spice_at`, the plot script |
| `tools/` | C++ measurement tools (`locktime`, `spur`, `pulses`) and their CTest tests |
| `tests/cases/` | waveform cases for the tools, written by `tests/cases/make_cases.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures met) |

The regulator follows two published references, cited by title and section: "Phase-Locked
Loops, Lecture 46: Supply Regulated VCO, Part III" (IIT Madras), on the regulator's bandwidth
against the loop's and on supply rejection, and "A Low-area, Digitally Controlled Low Dropout
Regulator with Calibration Logic Optimized for RRAM Control", section II, for the PMOS pass
device with a PMOS-input cascode amplifier and the segmented resistor-string feedback divider
(binary LSBs, thermometer MSBs) that keeps the steps monotonic.
