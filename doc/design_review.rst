Design review
=============

The plan was reviewed before any circuit existed, in readings that had only the requirement and
the plan and worked concrete cases through it at the worst corner. The table keeps what they could
show, the fix now in the design, and the test or run that covers it. Severity is high where a
binding row would fail or pass falsely, medium where a budget or a run would break. Later readings
added DR12 to DR18, and a review of the landed loop (its netlists, logic, model, sign-off set-up and
a start from a fresh clone) added DR19 to DR33. Where the covering bench is still to come, the last column says what will
bring it, and the row is on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - At ss_hot (1.71 V) band 31 asks 1.50 V of a regulator that tops out near 1.46 V, and
       800 MHz was budgeted 10 mV from dropout, so the tuning rows would read clipped points.
     - high
     - G runs from 1.1 to 2.6. The ring reaches 800 MHz at vring of 1.25 V or less at ss, with
       wire loads that slow it to about half of the bare schematic. A point counts only where the
       regulator regulates.
     - ``osc_core`` bench over five corners; the tuning and reg benches (next, pending)
   * - DR2
     - At ss and -40 C, band 0 at 0.35 V puts 0.42 V on the ring, which crawls, so its level
       shifter never flips and a search would wait for fb edges forever.
     - high
     - Rows judge usable points only, a dead band is allowed below the live ones, and the fb
       counter gets a time-out in the reference domain that scores a dead trial as count 0.
     - tuning bench; the logic's bench: a dead ring, dead bands below the searched one (``signoff sim signoff/pomrel.toml rtl``, commit f602aac: 71 scenarios, no failure)
   * - DR3
     - A preset relock leaves up to one band plus the search's count resolution on C1, which the
       pump removes only through phase error, about 1.4 to 1.9 us from the write.
     - high
     - ``gear`` input on ``cp`` and ``lf``: Icp x 6 and R x 0.31 for the first 48 reference cycles
       after the loop closes (sized in the model, see DR14).
     - the model's ``relock_preset`` (worst of the 20 pairs) and ``relock_drift``: 0.70, 1.00 and
       1.34 us, and 0.92, 1.30 and 1.36 us at tt, ss_hot and ff_cold (``signoff sim
       signoff/pomrel.toml model``, commit 6cb85b9), with the pump's gear rebuilt so that its end
       leaves under 1.5 fC on vctrl (89a0d88, 443a883); loop run (b)'s settling run relocks in
       0.72, 0.88 and 1.28 us at tt, ss_hot and ff_cold (``signoff sim signoff/pomrel.toml
       loop``, commit 443a883)
   * - DR4
     - With a fixed pump current the loop gain follows Kvco = vring K_ring / vctrl, so the -3 dB
       bandwidth spans about 1.8 to 6.8 MHz over bands and corners.
     - high
     - The pump's unit current follows the control voltage, I_u = k vctrl / R_b, with R_b in
       res_high_po like the filter's R, so the loop gain is (R / R_b) vring K_ring.
     - ``cp`` bench of Icp against vctrl; the model's ``loop_bw_low`` and ``loop_bw_high``: 2.75
       to 3.37, 2.37 to 3.19 and 2.76 to 3.80 MHz at tt, ss_hot and ff_cold (``signoff sim
       signoff/pomrel.toml model``, commit 2fa8135). The first pump gave 1.74 MHz at ss_hot,
       because the ring's gain vring K_ring grows with frequency; its DAC bits now weigh 1, 1, 5
       and 7 units (doc/failures.md)
   * - DR5
     - The detector and pump bench converts ripple with the corner's largest oscillator gain, so
       0.8 mV of ripple gives about -31 dBc.
     - high
     - Ripple budget 0.4 mV peak at the largest measured gain.
     - the pfdcp bench's ``spur_pfdcp`` (-52.6, -54.8 and -40.8 dBc at tt, ss_hot and ff_cold)
       and its 10 mismatch samples (-54.8 to -38.6 dBc at tt, -54.7 to -39.6 at ss_hot),
       ``signoff sim signoff/pomrel.toml pfdcp``, circuits of e998806; loop run (t) ``spur_dbc``
   * - DR6
     - vpre made as a bias current into a resistor moves from 0.40 to 0.61 V between -40 and
       105 C, so a code calibrated hot precharges 0.1 V off when cold.
     - high
     - vpre comes from a filtered res_high_po divider of vdd, a ratio.
     - the bias bench's ``vpre_drift``: 0.42, 0.36 and 0.60 mV at tt, ss_hot and ff_cold
       (``signoff sim signoff/pomrel.toml bias``, commit a35a369)
   * - DR7
     - The regulator's loop gain moves 2.5 times between band 0 and band 31, and at band 0 the
       light ring load puts the output pole near 35 MHz, so band 0 rings.
     - high
     - The amplifier's tail steps with the band's segment, a 0.2 to 0.3 mA minimum load sits on
       vring, the capacitance on vring is budgeted from gm_pass at its minimum, and the regulator
       is measured by transient steps with the ring running.
     - regulator step bench at every band; the reg bench's ``reg_pole`` and ``reg_overshoot``
       (pending)
   * - DR8
     - Loading the band while vctrl is still off vpre overshoots vring by about 120 mV and runs
       the output at 920 to 980 MHz for tens of ns. Going down, vring falls only at the load's
       pace.
     - high
     - Precharge first, load band and ratio 100 ns later. The transistor run changes N = 8 to 16
       with a code one band off.
     - loop run (b) (``pulse_min_ps``, ``swing_min_pct``); ``reg_settle`` (pending)
   * - DR9
     - ``late`` clocked by the delayed up-or-dn pulse never sees the 200 ps pulses of a locked
       loop, so lock never rises and the logic searches again and again.
     - high
     - ``up`` is sampled by ref delayed by Tw and ``dn`` by fb delayed by Tw, both full-width
       clocks.
     - the pfdcp bench's ``lock_window`` (no wrong reading at any corner or mismatch sample,
       commit a35a369) and the loop's ``lock_flag``
   * - DR10
     - During the search fb runs at up to 2.35 times ref at ff, and a 6-bit counter wraps.
     - medium
     - 8-bit saturating counter in the fb domain.
     - the logic's bench, fb at 2.4 times ref on the first trial (``signoff sim signoff/pomrel.toml rtl``, commit f602aac: 71 scenarios, no failure)
   * - DR11
     - Benches share no results and the whole loop takes 20 to 100 minutes a corner, so CI would
       not fit.
     - medium
     - One ngspice process a bench, loop runs started from preset codes and voltages, the two
       runs side by side, the two-run form where a run would pass 30 minutes.
     - the README's cost table, from the loop runs: 14 to 43 minutes a run, over the budget of
       10, on ``signoff/pending``
   * - DR12
     - Codes stored at the temperature end where the ring is slow. At the other end the same code
       gives up to 25 % more frequency, so after the precharge of a preset change the ring starts
       near 1000 MHz for an 800 MHz point: half periods of 450 to 500 ps reach the tile, and the
       tile is overclocked until the loop pulls in. Loop run (b) uses a code one band off and
       ``relock_drift`` measures only time, so neither sees it.
     - high
     - The output is gated through every change, preset too: ``out_en`` falls with the
       synchronised write and rises at lock, and the gate in ``outbuf`` stops and starts only on
       whole pulses. Loop run (b)'s settling run follows this sequence with the logic
       co-simulated through d_cosim.
     - loop run (b) ``pulse_min_ps``; the model's ``no_runt_drift``, codes stored at one
       temperature end and relocked at the other: shortest pulse 596, 600 and 589 ps at tt, ss_hot
       and ff_cold (``signoff sim signoff/pomrel.toml model`` at tt, ss_hot and ff_cold, commit f602aac)
   * - DR13
     - ``wr_en`` rises 0.05 ns before a ref edge and misses it; the two-flop synchroniser and the
       edge detector take address and data 60.05 ns later, after a writer holding them for three
       cycles has let go. Five codes restored with ``wr_en`` low for 10 ns between writes: the low
       can fall between two ref edges and a write is lost. RTL simulation has no setup window.
     - high
     - The writer holds ``wr_en``, address and data for at least 4 ref cycles (80 ns) and keeps
       ``wr_en`` low for at least 2 (40 ns) between writes. The README's register table states it.
     - the logic's bench, writes at exactly these minimums at 20 phases across a ref cycle, the
       first synchroniser flop taking or missing a change in its setup window by a seeded draw
       (``signoff sim signoff/pomrel.toml rtl``, commit f602aac: 71 scenarios, no failure)
   * - DR14
     - The behavioural loop at tt, run (b): the phase error peaks at 1.4 ns after the loop closes
       and is within 100 ps only 1.70 us after the write. The 16-cycle, four-times gear misses
       ``relock_preset`` even on ideal blocks.
     - high
     - The gear's length, strength and end are set in the model over all 20 pairs, the worst
       stored code and the drift relocks: the pump at six times its current and the filter's R at
       0.31 for 48 reference cycles, ending on a ref edge at its count. The pump moves its gear
       steering 3 ns after that edge, once the detector's pulses are over.
     - the model's relock rows (figures under DR3); loop run (b) ``relock_us`` (figures under DR3)
   * - DR15
     - ``out_en`` comes from ref-clocked logic. In lock the ring's edges sit at a fixed offset from
       ref, and where that offset meets the gate latch's aperture every opening or closing passes
       a short pulse. One loop run tries one phase a corner.
     - high
     - ``out_en`` crosses into the ring's clock through two reset-cleared ring-clock flops ahead
       of the gate latch. The flops are clocked four inverters behind the latch, so the latch has
       shut before their output moves.
     - the ``outbuf`` bench (``gate_no_runt``, ``out_en`` at 20 phases across an 800 MHz cycle:
       601 to 607 ps), ``benches/outbuf/outbuf_meta_tb.sp`` (``out_en`` walked onto the sampling
       instant, first pulse 644 ps at tt), and loop run (b)
   * - DR16
     - ``model_match`` compares only run (a)'s phase step with the gear off. A stronger gear moves
       the crossover to where the sampling delay and the regulator pole cost tens of degrees, so a
       model relock of 1.45 us can be 1.74 us on transistors and still pass.
     - high
     - The gear is tuned in the model to 1.25 us or less with 45 degrees or more while geared, run
       (b) starts from the worst stored-code error, and its relock is compared with the model's
       same change.
     - the model's phase margin while geared: 50.5, 53.4 and 47.3 degrees at tt, ss_hot and
       ff_cold, and its worst relock (preset or drift) 0.92, 1.30 and 1.36 us (``signoff sim
       signoff/pomrel.toml model``, commit 6cb85b9): 1.25 us is met at tt only, so this target
       stays open on ``signoff/pending`` (``gear_relock_margin``). At ff_cold the pump leaves
       about -1.2 fC a cycle at zero phase error, which puts the locked phase about 200 ps from
       where it sits in gear, so every relock waits for the gear's end (the model's trace of the
       preset from point 1 to 0); at ss_hot the worst are drift relocks whose first error is 5 to
       10 ns.
       ``model_match_relock`` from the loop bench: 2.85, 2.33 and 3.17 % at tt, ss_hot and
       ff_cold (commit 443a883)
   * - DR17
     - Writes may come 120 ns apart while a change is dark for about 1.3 us. Lock has counted 25
       cycles when point 4 is written, the new precharge holds ``pfd_rst`` high so ``late`` reads
       0, and lock opens the gate 140 ns later on a ring up to 25 % fast.
     - high
     - Every DVFS write clears lock and its count and restarts the preset with the latest point;
       lock counts only while ``pfd_rst`` and ``div_rst`` are low.
     - the logic's bench, a write during a preset at cycles 6 to 40, seven cycles before lock, on
       the lock edge and one after it (``signoff sim signoff/pomrel.toml rtl``, commit f602aac: 71 scenarios, no failure)
   * - DR18
     - A preset after a search that never locks times out after 3 us, searches, presets and times
       out again every 7.2 us, and the tile gets neither a clock nor a flag.
     - medium
     - The gear ends at a fixed count, and a preset after a search that does not lock within 3 us
       is a failed calibration: ``lol`` rises and the logic waits for the next write or reset.
     - the logic's bench, a preset that never locks and calibrations that can't succeed (``signoff sim signoff/pomrel.toml rtl``, commit f602aac: 71 scenarios, no failure)
   * - DR19
     - The output opens 1.92 us after every point write at every corner, while the phase settles in
       0.64 to 1.34 us, because lock counts its 32 clean cycles only after the 48-cycle gear ends.
     - high
     - Lock counts clean ``late`` cycles from the release, through the gear, and rises 4 cycles
       after the gear ends at the earliest. A model row ``gate_open`` (write to the first whole
       pulse at the tile) joins, and ``lock_flag`` is held to 1.5 us. The count is 24 cycles, not
       32: with 32 a drift relock to point 0 at ss_hot (codes from 105 C, relock at -40 C) opened
       the gate 1.524 us after the write, because its phase enters the window only about 0.85 us in.
     - the model bench (``signoff sim signoff/pomrel.toml model``, 003a7d3 at ss_hot, 8722f28 with
       the count of 32 at tt and ff_cold): ``gate_open_max_us`` 1.384 us at each corner; the loop
       bench's settling run (``signoff sim signoff/pomrel.toml loop``, 003a7d3 at ss_hot, daaf4a3 at tt
       and ff_cold): lock flag 1.377 us after the write at each corner
   * - DR20
     - The pump's dump node was held by a sixteen-fold copy of the reference leg, which carried the
       follower's offset and the leg's mismatch. In mismatch sample 2 at tt dump sat 23 mV above
       vctrl, vctrl drifted 2.57 mV/us and ``spur_pfdcp_mismatch`` read -34.88 dBc.
     - high
     - A unity-gain buffer from vctrl drives dump and sources and sinks the steered currents. The
       copy legs and the steering dummies are gone, and the up gear is built from unit fingers like
       the down gear.
     - the pfdcp bench with the pump bench of dump against vctrl (``signoff sim signoff/pomrel.toml
       pfdcp``, commits d39ea18 and 7505c5b): ``spur_pfdcp_mismatch`` -49.63 dBc worst of 10
       samples at tt (sample 2 now -55.18, its drift -0.89 mV/us), dump within 0.5 to 3.7 mV of
       vctrl over the window at the three corners, 1.73 mV sigma over the samples at tt
   * - DR21
     - Band 31 at vctrl 0.60 V asks 1.565 V of a 1.71 V rail. At ss_hot it does not regulate and
       the regulator bench leaves the point out of ``reg_pole``, and at ss, -40 C, 1.71 V the bench
       reads its pole at 24.4 MHz on the schematic. The bottom bands run at 6 to 29 MHz, far below
       any point.
     - high
     - The band plan is set again on the drawn ring's measured curve, so every band regulates at
       1.71 V with headroom at both window ends, and the unused bottom range goes to finer bands. A
       point that does not regulate counts against ``reg_pole``.
     - in part: the regulator bench counts a point that does not regulate as 0 MHz (f696ae5). The
       string's ends are set from the drawn ring's curve (149079d): 78 units, 17 above the taps and
       30 below, so G = vring / vctrl runs 1.28 to 2.60 and band 0 at 0.40 V asks 0.51 V; the pass
       device has 16 fingers and the amplifier's tail steps follow the new fractions. Every band
       regulates at ss_hot at both window ends (``signoff sim signoff/pomrel.toml reg --corner
       ss_hot`` at 4f69887), but band 31 at 0.60 V sits at 1.553 V so near dropout that it misses
       ``reg_pole`` there, where the bench's 23.7 MHz reads high, and at both crossing corners
       (``signoff/pending``); the drawn ring's ripple on vring (+-2.3 % at band 31, 0.50 V) reads
       as a settling time of 189.7 ns there (``reg_settle``); the top cannot come down while band
       30 must run above 800 MHz at vpre at ss, -40 C (DR27)
   * - DR22
     - The ring's nodes carry 66 fF estimated wire loads that halve its speed, and the band plan,
       ring gain, pump weights and regulator load rest on that guess.
     - medium
     - The estimates go when the cell is drawn, and the loop is designed again from the extracted
       ring's measured gain.
     - ``osc_core`` is drawn (``layout/osc_core/osc_core.tcl``, 37 to 43 fF of wire a ring node)
       and has no estimated loads left; every bench simulates it as extracted (``[[cell]]
       osc_core`` with its layout in ``signoff/pomrel.toml``; ``make extract`` for the benches run
       by hand). On the drawn load the shifter's plain inputs stopped clk above vring 1.35 V at
       ss, -40 C; its inputs are lvt since 149079d (clk to 1.5 V there). ``signoff run
       signoff/osc_core.toml`` passes DRC, LVS and osc_reach (1024 to 1545 MHz at 1.25 V) with
       the layout fault caught, in the clean-clone CI run of 14c63e3; the loop and model rows on
       the extracted cell are in the README's table from that run, against their values before
   * - DR23
     - The whole CI took 259 core-minutes (the loop bench about 160), past CI's 120 minutes on a
       2-core machine.
     - high
     - Budget of 200 core-minutes measured, the loop bench at 25 core-minutes a corner or less, the
       cost table from measured minutes.
     - the loop bench's own CPU count (``signoff sim signoff/pomrel.toml loop``, commit 85638fb):
       34.6 core-minutes at ss_hot and 45.9 at ff_cold, three corners at once; over the 25 aimed
       at, so ``loop_run_cost`` stays on ``signoff/pending`` with its attempts; a clean-clone CI
       run of the whole with ``.ci/run``'s CPU count is still to be recorded
   * - DR24
     - A new user's ``make run`` stopped at the tools' build (no FFTW headers) and then at the plot
       (no matplotlib), and CI checked three tools of the six the build needs.
     - high
     - ``scripts/setup.sh`` installs every package the project uses where it is missing and names
       any missing tool. ``make run``, ``make test`` and so ``.ci/run`` run it first.
     - ``scripts/setup.sh`` in a clean clone with an empty HOME (installed FFTW's headers and
       matplotlib on this machine, and matplotlib into a fresh virtual environment)
   * - DR25
     - The locked row ``osc_reach`` was never run, because there was no oscillator configuration
       and CI ran only ``pomrel.toml``.
     - medium
     - ``signoff/osc_core.toml`` judges ``osc_reach`` on the schematic until the layout exists, and
       ``make test`` runs every configuration in ``signoff/``.
     - ``signoff run signoff/osc_core.toml``: met on the schematic at every corner and both
       temperature ends, 853 to 1301 MHz (commit c5b6c33); the row stays pending until the cell is
       drawn
   * - DR26
     - The logic's bench and the model tests read a blocks file made on a tree with uncommitted
       edits and before a later change to the gear-end run, and nothing noticed.
     - medium
     - ``tests/cases/make_blocks_tt.sh`` refuses a tree with uncommitted edits to its inputs and
       records a content hash of them, and ``tests/blocks_case_test.py`` fails when the tree's
       inputs differ.
     - ``tests/blocks_case_test.py`` in ``make test``; ``tests/cases/blocks_tt.json`` generated on
       commit 22c679d
   * - DR27
     - The search decides at vpre (0.475 V at ss_hot, 0.525 V at ff_cold), so a plan trimmed only
       at the window's ends can leave band 0 above points 0 to 2 at ff_cold, or band 31 below 800
       MHz at ss_hot.
     - high
     - At every corner and both temperature ends, band 1 runs below 400 MHz and band 30 above 800
       MHz at vpre, and the tuning bench prints both.
     - the tuning bench prints ``f_band1_vpre_mhz`` and ``f_band30_vpre_mhz`` (149079d). At ss,
       -40 C band 30 runs 883 MHz at vpre (0.475 V) and band 1 7 MHz (``signoff sim
       signoff/pomrel.toml tuning --corner ss_hot --at temp=-40`` at 4f69887); at the crossing
       corners band 30 runs 880.7 MHz at ss_xcold and band 1 198.3 MHz at ff_xhot, at vpre 0.475
       V (``signoff sim benches/crossing/crossing.toml tuning --samples 0``, at -40 and 105 C
       alone, 93104fe's circuits); the three corners at both ends are in the CI run of 14c63e3
   * - DR28
     - A calibration taken only from the block runs is off by 1.8 to 2.7 MHz a millivolt of control
       error at 800 MHz, which is the whole of ``model_match``'s margin on a 1 ns step, and a run
       started in lock no longer is.
     - high
     - The block runs give the first estimate, two trials of the loaded ring refine it, and the
       bench fails if run (t) is more than 0.03 % off frequency in its first ten cycles.
     - the loop bench's start check: run (t) +0.002 % at ss_hot and +0.017 % at ff_cold (commit
       85638fb); at tt it read +0.043 % there, so a closed-loop trial of the first ten periods now
       corrects the voltage once more (commit 79de761). On the extracted oscillator cell (CI run
       of 14c63e3) run (t) met the check at tt and ss_hot and missed it at ff_cold, +0.042 %, where
       one correction by the block curves' slope falls short; the loop rows at ff_cold are on
       ``signoff/pending``
   * - DR29
     - A single transistor run at N = 16 giving the step and the locked figures would take 24 to 51
       minutes as one job.
     - medium
     - Two jobs side by side stay. The phase step runs at N = 8, each run stops at settling plus 25
       cycles, and power is read over 1 us.
     - the loop bench's own CPU count (``signoff sim signoff/pomrel.toml loop``, commit 85638fb):
       34.6 core-minutes at ss_hot and 45.9 at ff_cold, three corners at once; over the 25 aimed
       at, so ``loop_run_cost`` stays on ``signoff/pending`` with its attempts; a clean-clone CI
       run of the whole with ``.ci/run``'s CPU count is still to be recorded
   * - DR30
     - Counting lock whenever ``pfd_rst`` and ``div_rst`` are low lets lock rise after a failed
       calibration's time-out, or in a search trial whose band is within 0.44 % of the point.
     - medium
     - Lock counts only in a preset's closed loop, never in a search trial or after a failed
       calibration.
     - the logic's bench (``bash rtl/rtl_bench.sh`` on faca76a: 90 scenarios, no failure): a flat
       ring on the point and 0.4 % either side at points 1 and 3, where the search trial counts 32
       and lock never rises, and a preset after a search whose loop would settle just after the
       time-out (pump at 0.13 of its current), where lock never rises and ``lol`` holds. On the
       blocks of the drawn ring (93104fe: 90 scenarios, no failure) that pump is found by
       bisection with the ring 2 % off its stored code (x0.0239): the stored preset times out with
       lock low, and the search's preset, whose code lies nearer the point, locked in time
   * - DR31
     - At ss_xcold 800 MHz needs band 30 of 31, so no band is spare at the top, and ``model_match``
       read 25.25 % there.
     - medium
     - The spare band at each end holds at the crossing corners too, and the loop bench runs once
       at both crossing corners after the bands are set again.
     - in part: the spare band at each end holds at the crossing corners on the tuning bench
       (band 30 at vpre 880.7 MHz at ss_xcold, band 1 198.3 MHz at ff_xhot; DR27). The loop bench
       has not yet run at the crossing corners on the new band plan, and the model's reading at
       ss_xcold is not yet found (``band_plan`` on ``signoff/pending``)
   * - DR32
     - The logic runs on the received reference, so with the reference stopped while locked
       ``lock`` stays high and ``lol`` low for as long as it is away.
     - high
     - A watchdog in the fb domain raises ``lol`` and drops ``lock`` when more than a few fb edges
       pass with no reference edge.
     - the logic's bench (faca76a): the reference stopped for 3 us while locked at each point;
       the watchdog (``rtl/ref_watchdog.sv``, 8 fb rises) flagged it after 11 fb rises at every
       point, the output ran on with no pulse under 500 ps while fb slowed to 76 to 137 ns, and
       ``lol`` held until the next write, which relocked
   * - DR33
     - Reset clears the output gate at once in the circuit, which cut 6 pulses under 500 ps
       (shortest 155 ps) over 20 reset phases at 800 MHz, while the model waits for ring edges that
       never come at point 0.
     - medium
     - Reset enters the gate through the ring-clock flops like ``out_en``, with a time-out for a
       stopped ring, and the model follows the circuit.
     - the outbuf bench (``signoff sim signoff/pomrel.toml outbuf``, 3a31259): shortest pulse over
       the 20 reset phases 605.7, 606.6 and 601.7 ps at tt, ss_hot and ff_cold (154.7 ps on the
       circuit before), the clock stopped high and low in reset, T_stop 2.2 to 4.3 ns; the
       logic's bench (faca76a) with the model's gate following the circuit: reset with the gate
       open at each point, shortest pulse 633 to 1241 ps, point 0 shut by the time-out
