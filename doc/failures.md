# Design failures

Each note gives the symptom, the cause and the fix, block by block. Figures are from the block's
own bench at the corner named, on the schematic with estimated wire loads until 2026-12-23, and
with the oscillator cell as extracted from its layout from 2026-12-24.

## Whole loop

**Output half periods of 452 ps at the start of a preset change (tt, loop run b).**
When `pre` rose with the filter already at 0.507 V, vctrl and vc1 jumped to 0.70 V before settling
at vpre. The ring was still on its old band, so it ran at 1.06 GHz for tens of nanoseconds. The
precharge driver switched its 1.5 mA boost on and closed its output switches at the same moment,
and its loop around the 120 pF load could not balance the boost in time. Fix: the boost comes on
first and the switches close once the driver's output has settled; on release the switches open
first.

**Loop runs of 36 and 60 minutes at tt.** About 1040 transistors at 27 ms a time point, where a run
must stay within 20 minutes. The divider's ratio retiming in standard cells (214 transistors), a
band DAC of transmission gates with decode at every tap (158) and static sampling flip-flops in the
detector were the largest parts. Fix: the sequencer changes the ratio only while the divider is
held in reset, so the retiming went; the DAC uses NMOS switches onto four sub-buses; the detector's
samplers are single-phase flip-flops; and the runs were shortened to what settling needs.

**Run (a)'s 1 ns phase step read -661 ps at the first edge, and run (b) started 0.72 ns off lock
(tt).** The bench placed the reference against the first fb edge of a short run of the same deck,
but the reference's breakpoints change ngspice's time steps, and with them the ring's phase by
about 0.5 ns over the 80 ns before the divider's first edge. Fix: the reference stays low until
after the divider's release in the short run and in the main run alike, so both are the same
deck up to that point.

**Loop runs of 17.5 and 33.7 minutes at tt, against a budget of 10.** About 1000 transistors at
19 ms a time point, 51 points a second. A maximum step of 40 or 100 ps instead of 50 ps gave
more points, not fewer (100 ps doubled the rejected steps). Fix so far: KLU, a fifth faster on
the same deck, and the locked window of run (b) cut from 1 us to the specification's 0.5 us. The
runs are still over budget; see the README's cost table.

**Run (t)'s pump charge follows ngspice's step tolerances (tt, loop bench on the circuits of
e6cfb39).** To cut run (t)'s cost, chgtol 3e-14 (against ngspice's 1e-14) took a third of its
Newton iterations but moved its static phase error from -54 to -14 ps and the pump charge against
phase error over its first ten cycles from 9.5 to 6.9 uA; chgtol 1e-13 left the phase error sitting
at +125 ps with no correction, and moved run (a)'s peak from 1029 to 1091 ps and its settling from
0.721 to 0.621 us; reltol 2e-3 gave +101 ps. Tighter is not steadier: chgtol 5e-15 gave -76 ps and
10.5 uA, and reltol 5e-4 corrected about 100 ps a cycle where the default corrects 30, overshot to
-339 ps and was still outside 100 ps of its mean in the last 25 cycles. Cause: the pump's pulses
last a few hundred picoseconds and the step's error control decides how much of their charge a run
counts, so the locked figures of run (t) (static_phase, its lock_error, spur, duty) are not
converged in the time step. The settling run (behavioural ring) at 3e-14 kept its figures at tt
(lock_error 22.60 against 23.27 ps) but not at ss_hot (46.27 against 30.18 ps) or ff_cold (42.31
against 13.68 ps, relock 1.457 against 1.437 us). Open: every run of the loop bench keeps ngspice's
default tolerances.

**A 350 ps phase kick when the gear ended (tt, loop run b).** The gear switch across half of R
(40 um, L = 0.15) gave its channel and overlap charge to vc1 and, through R/2, to vctrl at each
edge, 46 to 82 mV ns of vctrl over three corners, which the ring turns into 300 to 400 ps.
Fix: a dummy on gearb on each side of the switch, 18 um each (0.9 of half the switch), now 12 to
17 mV ns (`benches/cp/gear_kick.sp`). The filter gained a vdd pin for the dummies' inverter.

**out_en stuck high in run (b) with the lock count in XSPICE gates.** The count toggled (its
digital nodes were right), but the dac_bridge left `out_en` at vdd. With `.option klu` ngspice 45
does not load the bridge's output, and without KLU run (b) took a fifth longer. Fix: the lock
count moved into the deck's ngspice commands (a stop at every ref edge, `alter` of a series
source at lock), so the deck has no XSPICE element and keeps KLU.

**Preset relocks of 1.8 to 2.5 us with the 16-cycle gear of x4 and R / 2 (loop model, tt, ss_hot
and ff_cold).** The worst stored code (one band and the search's count resolution high) took 2.0,
2.5 and 1.4 us, and the drift relocks 2.5, 3.2 and 1.7 us. The gear ended while the phase error was
still 0.2 to 1 ns, and the normal loop's tail (its zero at R C1, about 480 ns) then set the time. A
longer gear alone was not enough: 32 and 40 cycles of x4 and R / 2 gave 1.66 and 1.56 us at tt. A
stronger gear with the zero moved up (pump x7, R x 0.3, 40 cycles) reached 0.72 us for the searched
codes but 1.14 us for the worst code, because the gear switch's charge at the end of the gear
(about 15 fC on C1, 11 mV ns on vctrl) moved the phase by 90 ps at N = 8. Fix: pump x6 (6.3 as
measured) and R x 0.31 for 48 cycles, and the filter's switch cut to 12 um with its two dummies
sized apart (3.3 um on the middle node, 8.85 um on vc1), which leaves 3 to 5 fC. Worst code 0.92,
0.96 and 0.86 us, drift 1.08, 1.22 and 1.16 us, phase margin while geared 50, 53 and 47 degrees
(tt, ss_hot, ff_cold). The model's relocks now also sweep the ring's phase at the divider's release
over its cycle, because a single walk of the pairs left the worst first phase error to chance.

**The model relocked in 0.74 us where the settling run took 1.52 us (model_match_relock 51 %,
tt, loop bench at c3ffe1a).** Both agreed until the gear ended; then the transistor run's phase
error jumped to +336 ps and swung to -470 ps, and only settled within 100 ps 0.22 us later. At the
gear's end vctrl fell 5.6 mV at once, about -24 fC in all on C1 and C2, where the gear bench (pump
idle) measures -4 fC. Cause: in the loop the gear falls one logic delay after a ref edge, while the
detector's pulses steer the pump to vctrl. The gear units switched at their source keep the charge
on their source nodes (sgu, switches of 33 to 267 um) and pass it to vctrl through the up
pulses of the next five cycles: with ref and fb aligned, -8 fC in the edge's own cycle, then 9.5,
10.4, 11.2, 6.3 and 1.7 fC at N = 16 (`benches/model/gear_pulse.sp`, tt); in gear each cycle also
leaves 5.5 fC more than the static currents over the pulses. Fix in the model: the gear-end run
is one of the model bench's block runs, and the model adds each cycle's measured extra charge as
the pulses end. The model now relocks that change in 1.497 us against 1.477 us on transistors
(1.4 %). The pump's gear was then rebuilt (see the charge pump's entry below).

**Run (t) started 0.05 % fast (tt, loop bench at 0d83410).** Calibrated on the ring with its
divider and output loads in a deck of its own, the control voltage gave 799.47 MHz there, and a
secant step took it to 800 MHz. In the loop's deck the same voltage ran the ring 0.040 to 0.052 %
fast, before and after the divider's release, against the 0.03 % that a run started in lock may be
off. The loads were meant to be the same, so we take the cause to be ngspice's time steps, which
differ between the decks and move the ring's frequency by more than that (0.5 % between maximum
steps of 20 and 50 ps); it was not tested further. Fix: the trials run in the loop's own deck with the loop still open, and the
last trial gives the main run's alignment; run (t) then started 0.012 % slow. At ff_cold it
started 0.033 % slow (loop bench at 6cf26c2) with the trials 0.006 % fast before the release:
closing the loop slows the ring by 0.02 % at tt and 0.04 % at ff_cold, so the trials now read the
ring from the closing to the first fb edge.

**Run (t) read +0.043 % at tt over its first ten fb periods (loop bench at 85638fb).** The start
check had read the ring over the 20 ns from the release to the first ref edge, which ngspice's
step jitter left 0.03 % uncertain (ff_cold read -0.033 %). Read over the first ten fb periods and
referred to the calibrated control voltage by the ring's slope, ss_hot read +0.002 % and ff_cold
+0.017 %, but tt +0.043 %, while its last calibration trial had read -0.011 % over the loop's
closing. The trials' short window is the cause. Fix (79de761, not yet run at any corner): a
closed-loop trial of run (t)'s first ten periods, whose referred reading corrects the control
voltage once more by the slope before run (t) itself.

**The stop's CI of b926408 failed after 84 minutes, SIGNOFF FAIL on pomrel's spec.** The same
benches had ended SIGNOFF OPEN in 60 minutes in the clean-clone run of fdb3efd on this machine,
with the loop bench at 33.9 to 40.9 minutes wall against its time-out of 60; the commits between
change comments, the README, pending and CI's CPU count only. Only the log's tail was kept, which
named no failed item, so the cause is inferred, not read: the run was 1.4 times slower in all, and
the loop bench's time-out the likeliest to be passed. Fix: the model bench's block runs are made
once a corner and shared with the loop bench (9 to 15 CPU minutes a corner fewer), the loop
bench's time-out is 90 minutes, under CI's hard stop of 120, and CI prints at its end every item
that failed and is not on signoff/pending, read from each sign-off's report. The loop bench
alone at tt still takes 70.3 core-minutes and 47.1 minutes (7f5ae23, two workers; the ngspice
runs of the whole loop make about 42 time points a second), against its budget of 25.

**At N = 8 the step's slow tail is slower on transistors than in the model (tt, loop bench at
15ba728, model_match 38 %).** Run (a) at N = 8 halves the ring's edges and would cost about half.
Its peak matched (1126.5 against 1071.1 ps), but after the peak the transistor loop's phase error
stayed near +180 ps until 0.7 us and was 142 ps at 1.2 us and 107 ps at 1.6 us, where the model's
was 79 and 60 ps. The settled mean over the last 25 cycles was higher, so the transistor run
settled within 100 ps of it at 0.420 us against the model's 0.581. At N = 12 the two agree (3.2 %
at tt on the same pump), so run (a) stays at N = 12. Open: what slows the tail at N = 8.


**On the extracted oscillator cell the loop bench stopped at ff_cold: run (t)'s ring ran +0.0420 %
off 800 MHz over its first ten fb periods, against 0.03 % (clean-clone CI run of 14c63e3).** The
lock trial before run (t) reads the ring's offset over the same ten periods and corrects the
control voltage once, by the slope of the block curves. It left +0.054 % at tt and +0.027 % at
ss_hot before their corrections, which run (t) then met; at ff_cold, where the drawn ring's curve
is steepest, one correction was not enough. Not fixed yet: a second trial, or the slope read
between the two trials, is the fix to try, at the cost of one more short run at N = 16.

**CI took 102 to 104 minutes wall and 571 to 605 core-minutes on 8 cores (clean-clone runs of
14c63e3 and 79b2caa).** The loop bench simulated about 4.2 us of the whole transistor loop a
corner (trials, run (a) of 2 us, run (t) of 1 us) at 0.40 s a ns, and up to 24 ngspice processes
shared the 8 cores, which cost 1.5 to 2.5 times the CPU of the same runs alone. Fix: the loop's
rows in the specification's two-run form (the settling run, the step on its deck, ten cycles on
transistors), the whole-transistor runs as `make loop-transistors`, no store shared between
benches, and `make test` gives signoff `-j` the cores less the slots that the benches' further
ngspice processes take (`scripts/benchlib.py`). The pfdcp bench runs its decks one after another.

**The step on the settling deck spiked by up to 120 ps in single cycles at ff_cold (loop bench
at c915845, 0.25 ns steps).** Its lock error over the last 25 cycles read 107.9 ps and locktime
refused the record. The fitted divider's fb edge (about 45 ps) fell between time points, so the
detector and the reading both saw it late or early by a fraction of a step. At 0.1 ns steps the
spikes were 40 ps and at 50 ps the lock error read 10.9 ps, at 2.4 times the CPU of 0.25 ns. Fix:
the step and its trials run at 50 ps. The settling run keeps 0.25 ns (lock error 6 to 27 ps).

**model_match read 67.8 % at tt when both settling times were first read about the run's final
phase (loop bench at c915845 on the model bench before 2b6686f).** The model settled in 0.161 us
against the deck's 0.501 us, because its locked phase sat tens of ps from the deck's and the
deck's record was spiky (above). Fix: the pump's charge table measured to +-1 ns and at zero error
with fb replaying the divider's own edge (model bench), and the step at 50 ps. model_match then
read 12.93 % at tt (3df62b1), 0.06 % at ss_hot and 11.44 % at ff_cold (2443876), against 21.16 %
at tt before, when each run was read about its own mean and the transistor step started 0.045 to
0.1 % off frequency.

**Run (t) started 0.118 % and 0.099 % fast at ss_hot and ff_cold after two open trials (loop
bench at 3df62b1).** Each open trial reads the ring from the loop's closing to the first fb edge,
and at these corners that read about 0.1 % slower than the first ten fb periods of a run closed
from lock, referred to the same control voltage. Fix: the second trial is four reference cycles
closed from lock, whose referred offset sets the last correction; run (t) then started -0.039 %
(ss_hot) and +0.034 % (ff_cold) off, within the 0.075 % that ten cycles need.

**The whole-transistor locked run at tt stopped at its start check, +0.046 % against 0.03 %
(`make loop-transistors CORNER=tt` on the bench of 3df62b1, run in a worktree, 2026-12-24).** That
bench still took run (l)'s voltage from the open trials. The step of the same run had finished.
Fix: run (l) takes its voltage from the closed trial like run (t), and keeps its 0.03 % check;
not yet run again.

**transistor_cycles read 1 at ss_hot and at ff_cold (bench of 2443876).** Every fb period held 16
ring cycles and the fit of charge against error was good, but one cycle at each corner, 28.8 and
-25.7 ps from the zero-charge error, read -0.07 and +0.16 fC where the fit expects +0.23 and
-0.41 fC. The charge a cycle is read from C1 x vc1 + C2 x vctrl at half a reference period either
side of the edge, and its residual about the fit is 0.1 to 0.3 fC, so the reading may be the
cause and not the pump. Not fixed yet: the next attempt reads the pump's own output charge.

**The settling run takes 14 to 17 core-minutes with its ring clocking the output buffer (loop
bench at 3df62b1 and 2443876).** Without the clock it took about 5. Over the 1.5 us the clock
runs, the run takes 47 time points a ns, where the same clock and buffer in a deck of their own
take 17, and a quarter of the points are rejected. The cause is not yet found; the loop bench is
30.6 to 39.4 core-minutes a corner against its 25 (pending: loop_run_cost).

## Oscillator cell

**Ring stuck at its metastable point in early decks.** `.ic` with `uic` left every node equal, a
symmetric solution. Fix: `.ic` on one ring node without `uic`, so the operating point holds r1 low.

**740 to 780 MHz at ss_cold and 1.25 V once the wire loads halved the ring.** The plain pfet is weak
when cold, and narrow fingers are slower. Fix: low-vt pull-down, plain and low-vt pull-ups in
parallel, 5 to 6 um fingers. The loaded ring now makes 855 MHz there.

**Duty cycle of 43 to 47 % at clk with one mirror-loaded shifter.** The shifter's skew added to the
ring's own edge asymmetry. Fix: two mirror-image shifters with cross-coupled keepers, and narrower
gates on r1 to centre the duty cycle (47.3 to 52.0 % over seven corners).

**Shifter tail in triode at ss_cold.** W = 8 um at L = 1 um was too small. Fix: W = 16 um.

**Bench read a 2.05 V clock swing.** Trapezoidal ringing at a step of a fiftieth of the period
against the fast clk edges. Fix: `trtol=1` in that bench, checked against a step of a two-hundredth.

**On the extracted cell the tuning bench's runs at -40 and 27 C did not finish in 20 minutes (tt,
`signoff sim signoff/pomrel.toml tuning` with osc_core as its layout, 8f56968).** The 105 C run
finished, with every band usable. Two causes, found with benches/osc/osc_core_tb.sp on the
extracted cell (vring 0.5 to 1.6 V, tt, ss and ff at -40, 27 and 105 C, 2026-12-24). The level
shifter's plain PMOS input pair took its tail out of saturation once the ring's crossings rose past
about 0.65 V, so clk stopped above vring 1.35 V at ss, -40 C, 1.40 V at ss, 27 C and 1.45 V at tt,
-40 C, while the ring itself ran on (1436 MHz at 1.40 V, ss, 27 C); the top bands ask up to 1.56 V.
And at such a point the tuning bench, seeing no clk rise, took the point for a slow ring and
simulated it again with a ten times longer estimate, up to 5 us of a ring at 1.5 GHz at a step of
its own edges. Fix: the shifter's four input devices are lvt at L 0.35 um and twice the width (clk
now runs to 1.50 V at ss, -40 C and 1.60 V at ss, 27 C, at 3 % of the ring's speed for the gate
load on r1 and r2; layout, DRC and LVS again), and the bench counts a point whose ring makes four
cycles with no clk rise as stopped at once. The tuning run at ss, -40 C then took 16 831 time
points with one point stopped (band 31 at 0.60 V, 1.56 V).

## Regulator and band DAC

**Amplifier DC gain of only 36 to 48 dB.** Low-vt PMOS loads near triode, and cascode current rising
to 28 uA as the tail stepped against fixed sinks. Fix: the mirror moved to the bottom NMOS pair with
a fixed 12 uA top (66 to 70 dB).

**Loop gain down to 37 dB at ff_hot.** An L = 0.15 um pass device needs only 0.38 V of gate drive at
the minimum load, above the amplifier's output range. Fix: pass device at L = 0.18 um, low-vt top
sources, self-cascode bias.

**Phase margin of 47 to 55 degrees at the fast corners.** Parasitic poles at the folding node, the
mirror and the tap. Fix: nulling resistor raised to 4.7 kohm, Cc 0.32 pF, larger tap switches
(at least 69 degrees).

**Wrong-way dips of up to 11 mV on vring at segment boundaries.** Each tail step kicked the tail
node, and the input pair's Cgs carried the kick into the high-impedance tap. Fix: the tail-step
inverters ramp over 2.5 ns.

**Tap pole near 100 MHz.** 1 um switches in front of about 150 fF. Fix: 2 um tap and 4 um segment
switches (245 to 600 MHz).

**Pole of 24.4 MHz at band 31, vctrl 0.60 V, at the crossing corner ss_xcold (ss, -40 C, low
passives, 1.71 V; `make crossing`, c4cd364).** The point asks 1.56 V of a 1.71 V rail; near dropout
the pass device leaves saturation and the pole falls (38 MHz at band 30, 60 MHz at band 29). At
ss_hot the same point misses the regulation test and is left out of reg_pole (26.9 MHz there), so
the sign-off figure, 33.0 MHz at band 30, has little margin. Fix: open. The ring reaches 800 MHz
far below this point (freq_high is 1385 MHz or more), so a smaller top of the band DAC's range or
a wider pass device would both serve; the range is kept until the drawn oscillator cell shows
how much of it the extracted ring needs.

**Every operating point of the tuning bench collapsed at -40 C (tt, c4cd364).** With ngspice's
device bypass the operating-point search failed at each point and gmin stepping ended at vring
0.21 V with the bias off its working point, so each point settled 40 ns from there: 36 000 time
points at -40 C against 15 000 at 105 C, and band 31's top read 1765 MHz against 1755 MHz from a
working-point start without bypass. Fix: a point whose operating point collapses runs again
without bypass, and the run drops bypass after three such points.

**The tuning bench stopped at band 0, 0.40 V, -40 C (tt, 8022318).** The point's 20-cycle run had a
time limit set from an estimated period 11 % short of the real one. Fix: a running ring's limit
follows its measured period.

**The tuning bench missed the pair of bands with the smallest overlap at ff_cold, 105 C (91.37 %
against 90.88 %, b14deb9).** The pair was picked on check readings, which run up to about 1 % low
and unevenly between the window's ends. Fix: every pair within a point of the smallest by the
checks is measured directly.


**On the drawn ring, the band plan of the 60-unit string left band 31 at 0.60 V at 1.565 V and
the bottom bands at 6 to 29 MHz, and the search's decision at vpre had no spare band at the top at
ss, -40 C.** The string's ends were set on the estimated ring. Fix: the ends set from the drawn
ring's curve (osc_core_tb on the extracted cell): 400 MHz needs 0.73 V at its fastest (ff, 105 C)
and 800 MHz 1.15 V at its slowest (ss, -40 C). A 78-unit string (upper leg 17, taps 31, lower
leg 30) puts band 1 at vpre at 0.68 V and band 30 at vpre at 1.19 V: band 30 read 883 MHz at vpre
at ss, -40 C (tuning at 4f69887). The drawn ring is only about 4 % faster in supply than the
estimate at ss, -40 C, because its log slope there is about 4.5, so the top cannot come down:
0.60 / 0.475 of band 30's 1.19 V is 1.50 V before band 31's step. The amplifier's tail steps
were set again for the narrower fraction range (0.782 to 0.385).

**Band 31 at 0.60 V did not regulate at ss_hot (5.15 mV at the amplifier's inputs), and once it
did, the reg bench read its pole at 23.7 MHz.** At 1.56 V the pass device of 12 fingers ran out
of gate drive at about 1.5 mA. With 16 fingers the point regulates (2.86 mV) but sits so near dropout that the
loop gain falls, and the pole with it: 23.7 MHz at band 31, 28.6 at band 30, 35.9 at band 29 (reg
at ss_hot, 4f69887). Not fixed: a larger pass device, whose gate the amplifier must then drive,
is the next attempt (pending: reg_pole). Tried on a branch of e67dcdd at ss_hot, neither taken:
24 fingers gave 24.5 MHz at band 31 and 31.5 at band 30; 24 fingers with a string of 15 + 30 1/3 +
30 units, whose last tap step is a third of a unit (three units in parallel), put band 31 at
1.507 V with band 30 still at 840.8 MHz at vpre at ss, -40 C, but band 31's pole stayed at 24.8
MHz (band 30 35.5 MHz). The bench's 10 mV step takes band 31 to 1.53 V, into dropout, so the pole
there falls faster than its settled supply says.

**The reg bench read band 31's pole at vctrl 0.60 V at ss_hot as 23.66 MHz, where the
regulator's own pole there is 7.7 to 11.3 MHz.** Hand-run step decks on the circuits of a02c2a2
(not committed): `vreg` with `bias_bm`, the extracted `osc_core` as its load and 35 fF on clk,
band 31 (s0 to s6, b0 and b1 high), vctrl stepped from a source, vring averaged over each ring
period. At ss_hot a step of 0.598 to 0.602 V gives vring / vctrl of 1.66 against the DAC's 2.60
and a pole of 8.2 MHz by the 63 % time (7.7 MHz by the first moment); 0.59 to 0.60 V gives 13.0
MHz; an AC run at 0.60 V, with the ring as its measured supply current against vring, 11.3 MHz at
-3 dB. The same 0.598 to 0.602 V step gives 4.3 MHz at ff_xhot (gain 0.78), 21.9 MHz at ss_xcold
and 36.0 MHz at tt, so the row misses at ss_hot and at both crossing corners. Cause of the high
reading: the bench's walk changes the band from 30 to 31, steps vctrl from 0.60 to 0.61 V 20 ns
later and reads the first moment of 20 ns of the response. At ss_hot vring is still 9 mV short of
its settled level at the step (a deck in the walk's order reads 23.44 MHz), so the band step's
tail counts as response; from a settled vring the same reading gives 14.65 MHz over 20 ns and 5.7
MHz over 150 ns. At tt the walk's order reads 34.6 MHz against 36.0 MHz small-signal, so no
figure read as met changes. The three attempts above were read by the same bench in the same
way. Not fixed: the bench is unchanged, and the documents give its ss_hot figure only as its
reading (pending: reg_pole).

**reg_settle read 189.7 ns at ss_hot on the drawn ring, against 49.3 on the estimated one.** The
step itself settles within 0.3 % in 20 ns, but the drawn ring's sharper edges leave a ripple of
1.266 to 1.327 V on vring about 1.300 V at band 31 and 0.50 V (a hand deck of the reg bench's
circuit, spice_at ss_hot), wider than the row's 2 % band, so the bench reads its last excursion at
the end of its window. Tried on a branch of e67dcdd, not yet taken because the loop has not run
on it: a 0.82 pF MIM capacitor from vring to vss in reg_pass settles the step in 43.6 ns at
ss_hot, with the pole unchanged (23.6 MHz) and overshoot 6.0 % (pending: reg_settle).

## Charge pump

**Floor current leaked into the control window.** Node x sat 39 mV above vctrl at 0.35 V (I_u 12 %
high) because the floor's auxiliary pair, in moderate inversion, conducted backwards. Fix: a
comparator that switches the amplifier's input from vctrl to the floor voltage.

**Net charge of -0.6 fC a cycle from the steering switches.** Break-before-make gate drive let the
steering node float. Fix: the on edges lead (a wide series pull-up in the NOR, a weak series
pull-down in the NAND).

**Gear edges kicked the bias lines by 30 to 48 mV.** Drain-switched units give their gate charge
back as they leave triode. Fix: the gear units are split 2:1 between drain and source switching (later replaced by the
steered gear, see the gear's end below).

**Up current 54 % high with gear off at ss_hot.** An off bit's floating drain fed the on bits
through reverse conduction on a shared source node. Fix: one source switch per bit.

**Up side short of current at ss_cold in gear (80 instead of 106 uA).** The up-side NMOS switches
lost overdrive near 0.8 V. Fix: low-vt switches and 4 um units.

**x 57 mV above vctrl at 0.35 V at ff_hot.** A simple PMOS-pair amplifier cannot drive its output
above its own source node. Fix: a folded cascode.

**147 nA of leakage with gear off at ff_hot.** An L = 0.15 um gear source switch. Fix: L = 0.5 um.

**The gear's end left 24 to 32 fC on vctrl over five cycles, and 0.5 us of relock.** With ref
and fb aligned, the gear end gave -8 fC in its own cycle, then 9.5, 10.4, 11.2, 6.3 and 1.7 fC
at N = 16 (`benches/model/gear_pulse.sp`, tt). Three causes, found one after another in that run
with the pump's nodes probed: (1) the source-switched gear units' source nodes floated when the
gear ended and bled through the units into du for 100 ns, which also lifted dump by 30 mV
through the steering; clamping them made it worse, since an off bit's source then fed the dump
leg. (2) Steering the gear units' current to the rails instead swung their drains by 0.5 to
1.7 V, and their gate-drain charge kicked pref by -40 mV and t by +60 mV, which took 100 ns to
settle; a 200 kohm isolation of the gear's bias only stretched that into -0.5 fC a cycle for
0.6 us. (3) The logic moves gear one gate delay after a ref edge, while the detector's pulses
steer the pump to vctrl, so the steering switches' charge went straight to vctrl (-10.7 fC at
N = 8). And in gear each cycle left 4 to 7 fC more than the static currents over the pulses,
because the up gear ran 2.2 % above the dn gear and lifted dump by 15 mV; at the gear's end that
offset of about 100 ps in phase left with it. Fix: the gear units always run and are steered,
per bit (gear and m_i), into the bit's drain or to a park node held at vctrl by its own leg
(eight reference legs into R_b / 8), so no node floats and no drain swings more than the park's
offset; the pump's gear line is delayed 3 ns by an RC so the steering moves while the pump is
idle; the up gear units are 0.89 of five units' width so the gear matches within 1 % at 0.5 V;
the dump leg is sixteen reference legs into R_b / 16, so what mismatch is left moves dump a
quarter as far (at ss_hot the gear end then leaves -0.9 to -1.2 fC, from -3.1 to -3.5 and a
five-cycle tail);
a dummy of 2/3 the width on each steering switch's bit side takes back its channel charge, which
else dropped dump by 18 mV and left -1.8, -0.8, -0.4 fC over the next cycles. The gear end now
gives -0.5 fC in its own cycle and under 0.2 fC after it, and the in-gear excess is 0.25 to
0.36 fC (the same run, tt, `scripts/model_bench.py`'s block runs driven alone). The park leg and
the always-on gear cost about 0.45 mW, the stiffer dump leg 0.12 mW.

**The gear-end run read 250 to 360 fC in the gear's cycle at ff_cold and ss_hot.** Its idle
reference run held ref and fb low, so the detector kept the state the operating point gave its
flops; with dn left high the idle run drew 50 nA from vctrl in gear and 9 to 12 nA after it,
and the difference made the model's gear end 300 fC too large there (model_match_relock 40 %
at ff_cold in the CI run of f5e51ff). Fix: the idle run holds the detector in reset.

**spur_pfdcp_mismatch missed at tt in mismatch sample 2 (-34.88 dBc against -35).** With ref
and fb aligned, vctrl drifted 2.57 mV/us at 0.65 V in that sample. Dump was held by sixteen copies
of the reference leg, which carried the follower's offset and the leg's mismatch, so dump sat
23 mV above vctrl. Every pulse switches the source nodes and the bits' drains (about 0.28 pF with
the steering dummies) from dump to vctrl, and they shared 6.4 fC a cycle with the filter. With
dump forced to vctrl by an ideal source the drift fell to -0.06 mV/us. Fix: a two-stage
unity-gain buffer drives dump from vctrl, and the parked gear units moved onto dump, so both copy
legs went. The steering dummies went too, because their edge charge now lands on a driven node,
and the up gear is five unit fingers a unit like the dn gear (gear mismatch 0.53 % against
1.35 % at tt in `benches/cp/cp_dc.sp`). Over the 10 samples at tt dump now sits -1.5 to 3.1 mV
from vctrl at 0.50 V (1.7 mV at 1 sigma), sample 2 gives -55.2 dBc with a drift of -0.89 mV/us,
and the worst sample gives -49.6 dBc (`signoff sim signoff/pomrel.toml pfdcp --corner tt`,
d39ea18). With the buffer's mirror at 18 um2 instead of 72, twelve seeds of the pump bench gave
2.6 mV at 1 sigma against 1.8. Without the dummies the gear's end leaves more on vctrl while the
buffer restores dump (0.52 and 0.27 fC in its first two cycles at N = 8, tt, against 0.29 and
0.04), so relock_preset at tt is one cycle later (0.717 us against 0.697) and one cycle sooner at
ss_hot and ff_cold (0.957 and 1.317 us). The pump draws 300 uA at tt against 307 (`signoff sim
signoff/pomrel.toml model`, 70d4863 against 588cd07; `benches/cp/cp_dc.sp`).

## Detector and receiver

**Reset width spread 1.9 times over corners (162 to 305 ps).** Narrow devices spread more, and the
minimum-width NAND4 stacks were slow. Fix: wider gates, 3 um stacks, first delay inverter 2/4 um
at L = 0.39 um (spread 1.49 times).

**Pulse on the last-arriving side 160 ps one way and 178 ps the other.** The stack order in the
NAND4. Fix: two half-stacks in opposite order.

**late read 1 at +-0.3 ns.** Tw of 0.64 ns was too short. Fix: a longer inverter line, centred
between where the pulses end at 0.3 and 1.5 ns (Tw 1.39 ns at tt).

**ref rise time of 120 ps at ss.** The first long-L delay inverter put 30 fF on ref. Fix: a normal
inverter ahead of each delay line, and a tapered buffer after the receiver's Schmitt trigger.

## Bias and precharge

**Start-up stuck on at -40 C.** The start-up sensed nc, only 0.68 V when cold. Fix: it senses nb.

**Bias current 42 % high at ff_hot.** The beta multiplier's PTAT behaviour added to the resistor's
temperature coefficient. Fix: a K = 4 core near weak inversion, with the resistor set for 9.4 uA.

**Single-stage precharge amplifier: 6.3 mV static error and 130 mV kicks on vpre.** Too little gain,
and the boosted pair's channel charge coupled into vpre. Fix: a two-stage Miller buffer whose small
first stage is always on.

**280 mV overshoot from a 0 V start.** The first stage's output collapsed while the output slewed.
Fix: a replica clamp on it while pre is high.

**48 mV kick on nb at every pre edge.** A mirror of nb was switched directly. Fix: the switched
mirror hangs on a local diode fed from pb.

**Random offset of 6 to 9 mV.** A small low-vt pair. Fix: pair W = 16 um L = 2 um, mirror W = 5 um
L = 3 um (3.6 mV sigma over 20 seeds at tt).

## Divider

**The first fb rise 7 clk periods after the release at N = 8 to 14, and 15 at N = 16 (tt,
`benches/div/div_first_tb.sp`).** The loop closed with its first fb edge up to about 9 ns early
at N = 12. The program latches were not the cause: they were open in reset and held the new
ratio (p read 0, 1, 2, 3 and 8 before the release). Every cell rested with fout and modout low,
a state that comes mid-cycle, where no cell swallows before the next fb, so the first cycle was
2 or 4 prescaler periods whatever the ratio. Fix: the divider now rests as it does just after an
fb rise, with fb high. The 2/3 cells hold modout high and the TSPC stage holds q high in reset,
each through its keeper or a cut in one stack (five transistors fewer in the divider). The prescaler's
reset ends only while clk is low, and the program latches are opened by reset, since modout is
now high there. The first fb rise comes exactly N clk periods after the last clk rise before the
release, for releases in the clock's high and low phases.

## Output buffer

**Output pulses of 155 ps when reset fell with the gate open (tt, outbuf bench, reset sweep).**
Reset cleared both ring-clock flops and the gate latch at once, so enl fell wherever the clock
stood and cut short a high pulse already under way. Over 20 reset phases across one 800 MHz cycle
the shortest pulse was 154.7 ps on the circuit of 6cc9737 (design review DR33 counted 6 pulses
under 500 ps). Fix: reset now joins `en` in an AND ahead of the first flop, so the gate shuts on
reset the way it shuts for `out_en`, on whole pulses. Because reset stops the ring at point 0, a
time-out clears the flops and the latch once the clock has stood still in reset for T_stop. Two
34 fF MOS capacitors are charged from a long pfet that conducts only in reset, one while ck is
high and one while it is low, and each is emptied by the other clock phase. With the clock stuck
high the last pulse is then at least T_stop long. The reset sweep now gives 605.7, 606.6 and
601.7 ps at tt, ss_hot and ff_cold, and T_stop (last clock rise to the output's fall) is 3.4, 4.9
and 2.6 ns.

## Loop bandwidth

**The model's -3 dB bandwidth 1.74 to 3.97 MHz over bands, ratios and corners, under the 2 MHz
floor at ss_hot (signoff sim model at tt, ss_hot and ff_cold, circuits of f602aac).** The spread
was not in the pump's resistors: I_u R was 5.5e-3 at all three corners, and at one ratio the bands
differed by a few per cent only (ss_hot's measured regulator gain at bands 16, 24 and 28 moved
them by -5 to +12 %). It came with the ratio. The pump made Icp = N I_u, but with I_u following
vctrl the loop gain goes as (Icp / N) vring K_ring, and vring K_ring = f dln f / dln vring already
grows with f = N x 50 MHz: 1.37 to 1.88 GHz from N = 8 to 16 at ss_hot, 1.52 to 2.58 at ff_cold.
The lowest was N = 8, band 16 at ss_hot, the highest N = 16, band 31 at ff_cold, where the
sampling delay also lifts the bandwidth from 1.54 to 1.76 times the crossover. Fix: the pump
DAC's bits weigh 1, 1, 5 and 7 units instead of 1, 2, 4 and 8, so Icp is 5, 6, 6, 7 and 7 units
at N = 8 to 16 (the ring's log slope falls by about 1.4 over that range), with R_b 5 % lower
(rb_len 184); the gear units follow each bit, so gear is still x6. Now 2.37 to 3.80 MHz, phase
margin at least 59.9 degrees and 47.2 while geared (signoff sim model at the three corners,
2026-12-22).

## Loop model

**The model's 1 ns step settled in 0.481 us against 0.721 us on the whole transistor loop at tt,
0.182 against 0.241 at ss_hot, and peaked 120 to 180 ps low at ss_hot and ff_cold
(model_match 33.3, 24.4 and 17.2 %, CI run of e6cfb39 on a clean clone).** The ring slope and
regulator gain agreed within 2 %. Run (a)'s own filter charge a cycle, C1 vc1 + C2 vctrl from one
ref edge to the next, showed the cause: the pump leaves about 6.7 uA a second of phase error
(tt), not the 8.7 uA of its static tables, and -0.17 fC at no error at tt, +0.74 at ss_hot and
-1.34 at ff_cold, where the model had +0.03, +1.39 and +0.23. The settled phase error, and so
the peak measured from it, moved with that offset, and the smaller slope left a larger, slower
overshoot that crossed the 100 ps band later. A detector and pump run with the node held through
10 ohm (the gear-end run's form) could not show it: with trap integration that node and the switch
lines ring from step to step, and the charge a cycle jumped by up to 1.7 fC between phase errors
20 ps apart. Fix: the model bench holds the detector and pump at seven phase errors from -400 to
400 ps (N = 8, 12, 16) behind the real filter with vc1 held, integrates four cycles with gear
integration, and the model adds the measured charge beyond the static pulses at each cycle's
error. On run (a)'s blocks with these runs on the same circuits the step gives 5.5, 16.2 and
0.7 % at tt, ss_hot and ff_cold (peaks 1051, 959 and 1153 ps against 1029, 946 and 1162; settling
0.681, 0.202 and 0.581 us against 0.721, 0.241 and 0.581). The loop bench at tt on the pump of
89a0d88 then gave 6.10 % (peak 1049 against 1084 ps, settling 0.701 against 0.661 us).

**The detector's reset width read -19.8 ns at ff_cold (model bench, CI run of e6cfb39),** so the
model ended both pump pulses at the later edge. up and dn come out of the reset at 0 high there,
and the second fall counted was the first pulse's. Fix: the edges are counted from 20 ns on, and
the bench refuses a width outside 0 to 2 ns (159 ps at ff_cold now).

**The model relocked run (b)'s change at ff_cold in 2.017 us against 1.437 us in the settling run
(model_match_relock 40.4 %, CI run of e6cfb39).** At the gear's end the model's phase error jumped
to -4150 ps, the settling run's to +155 ps: that corner's gear-end run gave -314 and +271 fC
(N = 8 and 16) for the gear end's own cycle, against -6 and -8 fC at tt, and the model put it on
C2 (75 mV on vctrl). With that cycle's charge anywhere from -8 to +5 fC the model relocks in
1.557 us (8.4 %). Fix: the detector's reset width read again (above) and the pump's steered gear
units; the gear-end run of the new pump gives +3.0 and +5.3 fC for that cycle at ff_cold.

## Logic

**The reference watchdog raised `lol` during a search trial at point 1 (logic's bench, first
version).** The watchdog first took a toggle flop on ref into the fb domain and counted fb rises
with no change of it. In a trial with fb slower than ref, a whole even number of ref rises fell in
some fb periods, so the toggle looked still at every fb rise and the count passed 8. Fix: the ref
domain sends a 4-bit Gray count, which only looks still across an fb period holding a multiple of
16 ref rises. With fb faster than ref the count of idle fb rises stays under 8 for fb up to about
6 x ref, and the fastest search trial runs at about 4.5 x ref.


**The logic's late-settling case failed on the blocks of the drawn ring (rtl bench on the blocks
of 4f69887).** The case held the pump at fixed scales, x0.135 to lock late and x0.13 to run out of
time, found on the old blocks. On the new ones the stored code lands so near the point that the
preset locked on cycle 55 from x1 down to x0.1, and lock against scale was not monotonic (x0.05
never locked, x0.02 locked on cycle 138), so the two scales tested nothing. Fix: the ring runs 2 %
fast against the stored code, the pump's boundary is found by bisection to 0.2 % (x0.0239 locks
on cycle 139 of the 150-cycle time-out), and just under it the stored preset must time out with
lock low. The search's code then lies nearer the point, and its preset may lock in time (it did,
on cycle 118); if it does not, the calibration must fail with the loop open and still, as before.

## Layout

**Magic counted 66 met1 minimum-area errors in the first osc_core layout.** The generator contacts
both ends of every finger when L is 0.35 um or more, and on a single finger, and the pads at the
end away from the spine were left alone (0.31 x 0.23 um, under 0.083 um²). Fix: the script joins
the outer pads to the spine too.

**LVS split pbias in two, the bias resistor on its own net.** The met1 from the resistor's head
ended on a track level where the bias diode's met2 spine did not reach, with no via. Fix: the via1
sits on the pbias track's own level, read from the script's level table.

**On the extracted cell clk stood still while the ring ran at 1346 MHz (tt, -40 C).** The
shifter's nets had 13 to 17 fF of wire against the 1 to 3 fF estimated, from met3 tracks up to
50 um long and met2 strips up to 8 um, and outa swung only 0.18 to 0.99 V, so the restoring
inverter never overcame its keeper and sharpa stayed above 1.58 V. Scaling those capacitors to 0.4
in the netlist was enough. Fix: the tails placed before the shifter inputs, the loads next to
them, the inverters stacked NMOS under PMOS, and in-phase nets put next to each other. The
shifter's nets now read 6.6 to 10.7 fF and osc_reach is met at every corner.
