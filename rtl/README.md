# Control logic

`pomrel_ctrl` runs every change of DVFS point on the received reference: the preset from a stored
band code, the binary band search when there is none, lock and loss of lock, and the write port.
Only the fb counter and the reference watchdog run partly on fb. `pomrel_cosim` wraps it in one
input and one output vector for ngspice's d_cosim, and its bit order is fixed by the loop deck.

| port | direction | meaning |
|---|---|---|
| `clk_ref_i`, `rst_ni` | in | received reference, IP reset (asserted low, released on a ref edge inside) |
| `fb_i`, `late_i` | in | divider output, detector's late level |
| `wr_en_i`, `wr_addr_i[2:0]`, `wr_data_i[7:0]` | in | write port |
| `band_o[4:0]`, `seg_o[6:0]`, `bin_o[1:0]` | out | band, and its thermometer and binary lines to the DAC |
| `m_o[3:0]` | out | N/2 |
| `pre_o`, `gear_o`, `cp_en_o`, `pfd_rst_o`, `div_rst_o` | out | loop controls |
| `out_en_o`, `lock_o`, `lol_o` | out | output gate, lock, loss of lock |

## Lock

Lock counts 24 consecutive ref cycles with `late` low, and it counts only in a preset's closed
loop (`cp_en` high, `pfd_rst` and `div_rst` low). The count starts at the release and runs
through the gear, but lock cannot rise until 4 cycles after the gear has ended, so the gear's end
is always inside a clean count. With the 48-cycle gear the earliest rise, and so the earliest
`out_en`, comes 66 ref cycles (1.32 us) after the edge on which the point write takes effect,
which is 1.377 us after `wr_en` rises. A search trial and a failed calibration never count,
because the detector is held in reset there and `late` stays low whatever the ring does.

The count was 32 at first. In the model at ss_hot, with codes stored at 105 C and a relock to
point 0 at -40 C, the phase only enters the lock window about 0.85 us after the write, so 32
clean cycles put the first pulse at the tile 1.524 us after it. With 24 (480 ns in the window,
several of the loop's time constants) that case opens at the earliest rise as every other does.

A code written to a point's address while that point is being changed stays in the table. The
search's result is then used for the preset that follows it but is not stored, and a failed
calibration does not clear the written code.

## Lost reference

The ref-domain logic stops with the reference, so `ref_watchdog` watches it from the fb domain. A
4-bit Gray count of ref rises crosses into the fb domain through two flops, and 8 fb rises with
no change in it flag the reference as lost. The flag drops `lock` and raises `lol` at once, and
the output runs on while the ring slows. We use a Gray count rather than a toggle because fb runs
below ref in slow search trials, where a toggle sampled after an even number of ref rises looks
still. The count looks still only at a multiple of 16 ref rises to an fb period, and fb up to
about 6 x ref never reaches 8 idle rises, so the watchdog does not trip with the reference
present (fb reaches about 4.5 x ref at N = 8 on the fastest ring of the tt figures).

The flag holds until the ref domain has seen it through two flops and acknowledged it back
through two fb flops, so it cannot be missed when the reference returns. On seeing it the ref
domain treats it as a loss of lock: `lol` is held until the next point write or reset, lock is
cleared, and a locked point searches again if search on loss of lock is enabled. `out_en` is left
as it was. The fb-domain flops are reset with the rest, and `div_rst` holds fb still through the
power-up wait.

## Bench

`rtl_bench.sh` is the sign-off bench `rtl`. It lints every module with `verilator --lint-only -Wall`
(a warning counts as a failed check), builds `tb/rtl_bench.cpp` against the loop model's sources
in `model/`, runs the scenarios, and runs the Icarus reset test (`reset_test.sh`). It prints
`failures`, `scenarios` and `reset_unknowns`, and lists each scenario that missed by name. The
reset test checks every output for unknowns after reset at power-up, in a search, in a preset's
gear, with the reference stopped while locked, and with reset asserted while it is stopped.

The scenarios close the loop around the Verilated logic in the event-driven model, on the tt
block figures in `tests/cases/blocks_tt.json`. The ref edges and reset come from the model, and
outputs are read 6 ns after each edge. We drive the write port ourselves rather than through the
model's `write`, so that every write's edges can be drawn inside the synchroniser's window.

| group | scenarios |
|---|---|
| searches | a search at each point, its code then preset on return |
| presets | every ordered pair of points from stored codes (20) |
| calibration failures | every band too slow, every band too fast, a preset that never locks (pump currents set to zero) |
| fb | a dead ring, dead bands below the searched one, fb at 2.4 x ref on the first trial |
| writes | points 5 to 7, address 7, a code without its valid bit, forget all codes |
| writes during a change | a search (stored and unstored point), a preset at cycles 6 to 40, 7 cycles before lock, on the lock edge, one cycle after it |
| reset | during power-up, search, preset, while locked, after a failed calibration |
| reset with the gate open | at every point; the gate must shut with no pulse under 500 ps at the tile |
| loss of lock | an 8 ns step of the reference's phase, with and without search on loss |
| lost reference | the reference stopped for 3 us while locked at every point |
| no lock outside a preset | a flat ring on points 1 and 3, on the point and 0.4 % above and below it; a preset that settles just after its time-out (pump at x0.13, where x0.135 locks 139 cycles after the release) |
| codes during a search | a code written to the searched point, with a search that succeeds and one that fails |
| minimum writes | the whole write sequence at 20 phases across a ref cycle |

Scenarios that need a dead, slow, fast or flat ring or a weaker pump change a copy of the block
figures in memory. Every ref cycle of every scenario is checked for the following:

- `out_en` is low from the edge on which a point write takes effect until `lock` rises, rises only
  with `lock`, and is high only with the loop closed.
- `lock` rises only in a preset, after 24 cycles with `cp_en` high and `pre`, `pfd_rst` and
  `div_rst` low, and with `gear` low for at least the 6 samples before (4 cycles plus the `late`
  synchroniser).
- a point write clears `lock` and `lol` and opens the loop, and any other write leaves a locked
  point alone.
- `lol` falls only at a point write or reset.
- the thermometer and binary band lines agree with `band`, and the analog part sees the same band,
  ratio, `cp_en`, `pfd_rst`, `div_rst` and `out_en` as the logic drives.

A write takes effect two edges after the edge on which the first synchroniser flop takes
`wr_en`. Where a change of `wr_en` lands within 150 ps before or 50 ps after a ref edge, a seeded
draw decides whether the flop takes it at that edge or the next. Only the sweep's first phase
(0.05 ns ahead of the edge) falls in that window, and it has 36 such draws.

A search is judged against the ring's curve. The kept band must run no more than 1.5 counts in
32 above the target, and the band above it no more than 1.5 counts below.

With the reference stopped, `lol` must rise and `lock` fall within 13 fb rises of the last ref
edge, the gate must stay open with no pulse under 500 ps at the tile, and after the reference
returns `lol` must hold until the next point write, which must relock. In the tt run the flag came
after 11 fb rises at every point, and the ring had slowed to an fb period of 76 to 137 ns by the
end of the stop.
