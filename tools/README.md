# Measurement tools

The whole-loop bench runs ngspice and then hands its waveforms to three small C++ programs: `locktime` for the phase error at the detector inputs, `spur` for the reference spur at the output and `pulses` for runts, swing and duty cycle. `dnl` works on the band DAC instead and takes the feedback fraction at each code. Each one prints its figures on stdout as `name = number` lines and exits 0. On any error it prints a single line starting with `error:` on stderr, prints no figure and exits 1. A figure that cannot be computed is never replaced by 0. Remarks that do not stop the measurement (for example a reference frequency that falls between FFT bins) go to stderr as `note:` lines.

## Building

FFTW3 (`libfftw3-dev`, found with pkg-config) is the only dependency.

```
cmake -S tools -B build/tools && cmake --build build/tools && ctest --test-dir build/tools --output-on-failure
```

## Input

The tools read what `wrdata` writes after `set wr_singlescale` and `set wr_vecnames`, for example:

```
 time            v(ref)          v(fb)           v(out)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
```

The first line that is not blank or a `#` comment names the columns, and time must come first. Every later row must have exactly one number per column, and time must increase strictly. A column is given by its full name (`v(ref)`) or by its node (`ref`).

## Crossings

A crossing time is found by linear interpolation between the two samples around the threshold. We only accept a crossing once the signal has gone 5 % of its swing past the threshold on the far side, and we then take the last pass through the threshold before that point. Ringing around the threshold therefore gives one edge, not several. The swing is the column's full range for `locktime`, its range inside the window for `spur`, and the supply for `pulses`.

## locktime

```
locktime --wave FILE --ref COL --fb COL --vth V [--from T] [--window N] [--band PS] [--drift PS]
         [--final PS] [--series CSV]
locktime --samples CSV [--from T] [--window N] [--band PS] [--drift PS] [--final PS]
```

Every rising edge of fb is paired with the nearest rising edge of ref, provided it lies within half a reference period (the median ref period). The phase error is e = t_fb - t_ref, so a late feedback edge gives a positive error. A sample is counted as being at its ref edge time, and only samples at or after `--from` (default the start of the record) are used. The settled value is the mean of e over the last N samples (`--window`, default 25), and at least N + 1 samples are needed.

| Figure | Meaning |
| --- | --- |
| `lock_error_ps` | largest \|e - mean\| over the last N samples |
| `static_phase_ps` | the mean itself |
| `peak_error_ps` | largest \|e - mean\| after `--from` |
| `settle_us` | from `--from` to the first sample after which e stays within `--band` (default 100 ps) of the mean |
| `tail_drift_ps` | change of the straight line fitted to the last N samples, from the first to the last |
| `cycles` | number of paired samples after `--from` |

A record whose last N samples are not settled is refused: the tool fails if any of them lies outside the band, or if the fitted line moves by more than `--drift` (default half the band) across them. A slow tail cut short can sit inside the band and still give a mean that is far from the settled one (a 300 ns decay cut at 0.85 us reads 111 ps against 37 ps in `tests/cases/lock_drifting.txt`).

If e is still outside the band within the last N samples, the loop has not settled and the run is an error. `--series` writes every paired sample of the record (not only those after `--from`) as `time_s,error_ps` rows. The file is written before the settling check, so a loop that fails to settle can still be plotted.

`--samples` reads such rows (a `time_s,error_ps` header, further columns ignored, `#` lines before it skipped) in place of a wave, which is how the loop bench reads the model's `--series`. `--final` gives the settled value instead of the record's own mean for `peak_error_ps`, `settle_us` and the check that the last N samples lie within the band, so that two runs can be read about the same final phase. `static_phase_ps`, `lock_error_ps` and the drift check stay on the record's own mean.

## spur

```
spur --wave FILE --node COL --vth V --fref HZ --from T --to T
```

We take the rising edges inside the window and fit t_k = t0 + kT by least squares. From the edge count we choose the longest record that covers a whole number of reference periods (at least 4), refit the line over that record and form the phase deviation phi_k = 2 pi (t_k - t0 - kT)/T. Its amplitude A at fref comes from an FFT of the record with a rectangular window, and the spur is 20 log10(A/2) in dBc because each narrow-band PM sideband carries A/2 of the carrier. The output also includes `f_out_mhz`, which is 1/T.

The record floor is the rms amplitude of the bins that are not harmonics of fref, bounded below by one least-significant bit of the edge times. If the component at fref does not rise above it, the floor is printed and a note says so. When fref does not fall on a bin, the nearest bin is used and noted.

Note that the line fit over a short record absorbs a little of a sine-phased modulation. Over the 8 reference periods of the test cases this reads about 0.06 dB low and, at -30 dBc, shifts `f_out_mhz` by about 16 ppm. Both errors shrink with the square of the record length.

## pulses

```
pulses --wave FILE --node COL --vdd V [--from T] [--to T] [--duty-from T]
```

Crossings are taken at vdd/2 inside the window (default the whole record). Each interval between two consecutive crossings is one pulse, high or low, and the partial pulses before the first crossing and after the last one are ignored. At least three crossings are needed.

| Figure | Meaning |
| --- | --- |
| `pulse_min_ps` | shortest high or low pulse |
| `swing_min_pct` | smallest excursion of any pulse as a share of vdd (a high pulse's maximum over vdd, a low pulse's (vdd - minimum) over vdd) |
| `duty_min_pct`, `duty_max_pct` | lowest and highest high-time share of each full period, rising edge to rising edge, from `--duty-from` (default `--from`) to `--to` |

A glitch that crosses vdd/2 by less than 5 % of vdd and returns is not a pulse. It only lengthens the pulse around it and does not show in `swing_min_pct`.

## dnl

```
dnl --codes FILE [--bits B]
```

The file has one `code fraction` line for each of the 2^B codes (B defaults to 5), in any order, with blank lines and `#` comments allowed. Every code must appear exactly once with a finite fraction. We measure each step against the straight line through the two end codes, with the average step a = (f(2^B - 1) - f(0)) / (2^B - 1). The sign of a follows the transfer, so a falling DAC gives the same figures as its rising mirror image. Codes 0 and 2^B - 1 must give different fractions.

| Figure | Meaning |
| --- | --- |
| `dnl_max_lsb` | largest \|DNL_k\| with DNL_k = (f(k+1) - f(k)) / a - 1 |
| `dnl_worst_code` | lower code k of that step (the lowest k on a tie) |
| `inl_max_lsb` | largest \|INL_k\| with INL_k = (f(k) - f(0)) / a - k |
| `codes` | 2^B |

Because the line runs through the end points, the DNL of all steps sums to zero. A single step 1.4 a wide therefore takes 0.4 LSB from the others.

## Tests

The cases in `tests/cases/` are written by `tests/cases/make_cases.py`, and the expected values follow from how that script builds them. Each test checks one figure against a range narrow enough to catch a factor of 2, the wrong edge or the wrong sign of the phase error. A failing case must exit non-zero with a single `error:` line and nothing on stdout.

| Test | Case and expectation |
| --- | --- |
| `locktime_late_sign` | fb 37 ps late, one edge 47 ps: `static_phase_ps` 36 to 38 |
| `locktime_early_sign` | fb 25 ps early: `static_phase_ps` -26 to -24 |
| `locktime_lock_error` | same as late: `lock_error_ps` 9.4 to 9.8 (expected 9.6) |
| `locktime_cycles` | same as late: `cycles` 28 |
| `locktime_settle` | 800 ps step decaying with 100 ns time constant: `settle_us` 0.22 to 0.23 (expected 0.225) |
| `locktime_peak` | same step: `peak_error_ps` 796 to 802 |
| `locktime_unsettled` | same step with `--band 1`: fails |
| `locktime_too_few_edges` | 28 pairs with `--window 30`: fails |
| `locktime_missing_file` | no such file: fails |
| `locktime_samples_settle` | the settle case as samples: `settle_us` 0.22 to 0.23, `peak_error_ps` 796 to 802 |
| `locktime_final_settle` | the same with `--final 87`: `settle_us` 0.18 to 0.19, `peak_error_ps` 749 to 751, `static_phase_ps` still the record's 39.0 to 39.2 |
| `locktime_final_below` | `--final -13`: `settle_us` 0.28 to 0.29, `peak_error_ps` 849 to 851 |
| `locktime_samples_garbled` | a non-number in row 7: fails |
| `locktime_samples_and_wave` | both inputs given: fails |
| `locktime_samples_missing` | no such file: fails |
| `spur_minus_30` | 50 MHz PM on 800 MHz at -30 dBc: `spur_dbc` -30.5 to -29.5 |
| `spur_minus_45` | the same at -45 dBc: `spur_dbc` -45.5 to -44.5 |
| `spur_output_frequency` | -30 dBc case: `f_out_mhz` 799.95 to 800.05 |
| `spur_short_window` | 3 reference periods: fails |
| `spur_missing_column` | column absent: fails |
| `pulses_short_early` | 300 ps high pulse in cycle 2: `pulse_min_ps` 299 to 301 |
| `pulses_short_late` | the same in cycle 9: `pulse_min_ps` 299 to 301 |
| `pulses_runt_swing` | high pulse to 1.3 V: `swing_min_pct` 72.1 to 72.3 |
| `pulses_duty_min` | 30 % before `--duty-from`, then 40 % and 55 %: `duty_min_pct` 39.9 to 40.1 |
| `pulses_duty_max` | same: `duty_max_pct` 54.9 to 55.1 |
| `pulses_too_few_crossings` | two crossings in the window: fails |
| `pulses_window_outside` | `--to` past the data: fails |
| `dnl_wide_step` | falling 0.83 to 0.33, step 12 is 1.4 a wide: `dnl_max_lsb` 0.399 to 0.401, `dnl_worst_code` 12, `inl_max_lsb` 0.239 to 0.241, `codes` 32 |
| `dnl_wide_step_rising` | the same transfer mirrored to rise: the same figures |
| `dnl_narrow_step` | step 25 is 0.5 a wide: `dnl_max_lsb` 0.499 to 0.501, `dnl_worst_code` 25, `inl_max_lsb` 0.416 to 0.418 |
| `dnl_pair_small_first` | step 6 is 1.3 a and step 22 is 0.4 a wide: `dnl_max_lsb` 0.599 to 0.601, `dnl_worst_code` 22, `inl_max_lsb` 0.516 to 0.518 |
| `dnl_pair_large_first` | steps 6 and 22 swapped: `dnl_max_lsb` 0.599 to 0.601, `dnl_worst_code` 6, `inl_max_lsb` 0.537 to 0.539 |
| `dnl_three_bits` | 8 codes, step 3 is 1.7 a wide, `--bits 3`: `dnl_max_lsb` 0.699 to 0.701, `dnl_worst_code` 3, `inl_max_lsb` 0.349 to 0.351, `codes` 8 |
| `dnl_three_bits_as_five` | the 8-code file read as 5 bits: fails |
| `dnl_five_bits_as_four` | a 32-code file with `--bits 4`: fails |
| `dnl_missing_file` | no such file: fails |
| `dnl_garbled_line` | a non-number for code 9: fails |
| `dnl_missing_code` | code 17 left out: fails |
| `dnl_duplicate_code` | code 17 given twice: fails |
| `dnl_code_outside` | code 32 in a 5-bit file: fails |
| `dnl_not_finite` | `nan` for code 4: fails |
| `dnl_zero_span` | every code at 0.5: fails |
| `wave_garbled_line` | a non-number in a row: fails |
| `wave_time_backwards` | time steps back: fails |
