Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the requirement and
the plan, each working concrete cases through it at the worst corner. The table keeps what they
could show, the fix now in the design, and the test or run that covers it. Severity is high where
a binding row would fail or pass falsely, medium where a budget or a run would break. A later
reading of the plan added DR12. Where the covering bench is still to come, the last column says
what will bring it, and the row is on ``signoff/pending`` until then.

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
     - tuning bench and the logic's bench with fb stopped (pending)
   * - DR3
     - A preset relock leaves up to one band plus the search's count resolution on C1, which the
       pump removes only through phase error, about 1.4 to 1.9 us from the write.
     - high
     - ``gear`` input on ``cp`` and ``lf``: Icp x 4 and R / 2 for the first 16 reference cycles
       after the loop closes.
     - loop run (b), the write from N = 8 to 16 with a code one band high (``relock_us``); the
       model's relock rows (pending)
   * - DR4
     - With a fixed pump current the loop gain follows Kvco = vring K_ring / vctrl, so the -3 dB
       bandwidth spans about 1.8 to 6.8 MHz over bands and corners.
     - high
     - The pump's unit current follows the control voltage, I_u = k vctrl / R_b, with R_b in
       res_high_po like the filter's R, so the loop gain is (R / R_b) vring K_ring.
     - ``cp`` bench of Icp against vctrl; the model's bandwidth rows (pending)
   * - DR5
     - The detector and pump bench converts ripple with the corner's largest oscillator gain, so
       0.8 mV of ripple gives about -31 dBc.
     - high
     - Ripple budget 0.4 mV peak at the largest measured gain.
     - ``cp`` ripple bench; loop run (b) ``spur_dbc``; the pfdcp bench (pending)
   * - DR6
     - vpre made as a bias current into a resistor moves from 0.40 to 0.61 V between -40 and
       105 C, so a code calibrated hot precharges 0.1 V off when cold.
     - high
     - vpre comes from a filtered res_high_po divider of vdd, a ratio.
     - ``prechg`` bench over temperature; the bias bench's ``vpre_drift`` (pending)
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
     - ``pfd`` bench's window readings; the pfdcp bench's ``lock_window`` and the loop's
       ``lock_flag`` (pending)
   * - DR10
     - During the search fb runs at up to 2.35 times ref at ff, and a 6-bit counter wraps.
     - medium
     - 8-bit saturating counter in the fb domain.
     - logic bench case with fb at 2.4 times ref (pending)
   * - DR11
     - Benches share no results and the whole loop takes 20 to 100 minutes a corner, so CI would
       not fit.
     - medium
     - One ngspice process a bench, loop runs started from preset codes and voltages, the two
       runs side by side, the two-run form where a run would pass 30 minutes.
     - the README's cost table, from the loop runs
   * - DR12
     - Codes stored at the temperature end where the ring is slow. At the other end the same code
       gives up to 25 % more frequency, so after the precharge of a preset change the ring starts
       near 1000 MHz for an 800 MHz point: half periods of 450 to 500 ps reach the tile, and the
       tile is overclocked until the loop pulls in. No row saw it, because loop run (b) uses a
       code one band off and ``relock_drift`` measures only time.
     - high
     - Not built yet. The rule for the sequencer: a preset change must never put a pulse under
       500 ps on the output, whatever the drift since calibration.
     - a model case with codes stored at one temperature end and the change at the other, with
       the output's shortest pulse as a row (pending, with the logic and the model)
